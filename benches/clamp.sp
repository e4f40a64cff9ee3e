clamp: peak VOUT and device stress from 0 V at 0 dBm available into 1 MOhm, then a load step
.include ../cells/kanrex.spice
.options num_threads=1 method=trap reltol=1e-3 klu
* trapezoidal integration: gear damps the tank (kanrex/deck.py gives the comparison)
.param freq = {band > 0.5 ? 915e6 : 433e6}
.param pav_dbm = 0 rload = 1e6
.param step_ua = 25
* the step once the clamp has settled: at ff_70c, 433 MHz, VOUT still creeps 3 mV at 8 us, and at
* 915 MHz the limiter's start-up kick leaves VOUT still 3 to 5 mV from settled at 7 us
.param step_time_low = 11u step_stop_low = 15u step_time_high = 9u step_stop_high = 13u
.param step_time = {band > 0.5 ? step_time_high : step_time_low}
.param step_stop = {band > 0.5 ? step_stop_high : step_stop_low}
* the run stops after this many time points and the post then fails it: 30 points a period over
* step_stop_high at 915 MHz are 356,850 and over step_stop_low at 433 MHz 194,850
.param max_points = 400000
.csparam max_points = {max_points}

Venv env 0 1
.include fixture.inc

* load step once the clamp has settled
Istep vout 0 pwl(0 0 {step_time} 0 {step_time + 20n} {step_ua * 1u})

* 30 points a period at the band, every node from 0 V. The post judges the settling over 2 us
* windows before the step and at the end of the run, then the ring after the step.
.tran {1 / freq / 30} {step_stop} 0 {1 / freq / 30} uic
.control
set filetype=binary
stop after $&max_points
run
rusage tranpoints trantime
write clamp.raw all
.endc
.end
