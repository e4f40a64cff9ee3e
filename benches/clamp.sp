clamp: peak VOUT and device stress from 0 V at 0 dBm available into 1 MOhm
.include ../cells/kanrex.spice
.options num_threads=1 method=trap reltol=1e-3 klu
* trapezoidal integration: gear damps the tank (kanrex/deck.py gives the comparison)
.param freq = {band > 0.5 ? 915e6 : 433e6}
.param pav_dbm = 0 rload = 1e6

Venv env 0 1
.include fixture.inc

* 30 points a period at the band, every node from 0 V, for 12 us: at ss_0c and 915 MHz VOUT peaks
* at 1.81 V near 7 us as the limiter turns on and has settled at 1.714 V by 10 us, and the post's
* 2 us settling windows need the overshoot behind their first point
.tran {1 / freq / 30} 12u 0 {1 / freq / 30} uic
.control
set filetype=binary
run
rusage tranpoints trantime
write clamp.raw all
.endc
.end
