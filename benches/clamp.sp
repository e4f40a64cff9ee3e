clamp: peak VOUT and device stress from 0 V at 0 dBm available into 1 MOhm, then a 1 dB power step
.include ../cells/kanrex.spice
.options num_threads=1 method=trap reltol=1e-3 klu
* trapezoidal integration: gear damps the tank (kanrex/deck.py gives the comparison)
.param freq = {band > 0.5 ? 915e6 : 433e6}
.param pav_dbm = 0 rload = 1e6

* RF envelope, stepped down by 1 dB in 100 ns once the clamp has settled
.param step_time = 12u step_stop = 16.2u
Venv env 0 pwl(0 1 {step_time} 1 {step_time + 100n} 0.891251)
.include fixture.inc

* 30 points a period at the band, every node from 0 V. At ss_0c VOUT peaks near 7 us as the
* limiter turns on, and the post judges the settling from 8 us to the step and from the step to
* the end. The run stops 4.2 us after the step, because a 20 us run at 915 MHz and ss_0c took
* more than the 30 minutes that signoff allows a run.
.tran {1 / freq / 30} {step_stop} 0 {1 / freq / 30} uic
.control
set filetype=binary
run
rusage tranpoints trantime
write clamp.raw all
.endc
.end
