clamp: peak VOUT and device stress from 0 V at 0 dBm available into 1 MOhm
.include ../cells/kanrex.spice
.options num_threads=1 method=trap reltol=1e-3 klu
* trapezoidal integration: gear damps the tank (kanrex/deck.py gives the comparison)
.param freq = {band > 0.5 ? 915e6 : 433e6}
.param pav_dbm = 0 rload = 1e6

Venv env 0 1
.include fixture.inc

* 30 points a period at the band, every node from 0 V, for 14 us: at ss_0c VOUT peaks at 1.81 V
* near 7 us as the limiter turns on, then rings with a period near 1 us (433 MHz) that has decayed
* below 0.1 mV by about 13 us; the post's 2 us settling windows must start after the overshoot
* and end after the ring
.tran {1 / freq / 30} 14u 0 {1 / freq / 30} uic
.control
set filetype=binary
run
rusage tranpoints trantime
write clamp.raw all
.endc
.end
