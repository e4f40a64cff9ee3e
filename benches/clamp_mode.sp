clamp_mode: peak VOUT and stress at 0 dBm, 433 MHz, after a 2 us RF gap or across a BAND change
.include ../cells/kanrex.spice
.options num_threads=1 method=trap reltol=1e-3 klu
* trapezoidal integration: gear damps the tank (kanrex/deck.py gives the comparison)
.param freq = 433e6
.param pav_dbm = 0 rload = 1e6
* mode 0: RF off from 5 to 7 us, BAND low throughout
* mode 1: BAND open (915 MHz state) until 5 us, then grounded by the board
.param mode = 0
.param band = {mode}
.param event_time = 5u

Venv env 0 pwl(0 1 {event_time} 1 {event_time + 10n} {mode} {event_time + 2u} {mode} {event_time + 2u + 10n} 1)
.include fixture.inc

* the board grounds the open BAND pin at event_time (mode 1 only)
Bground band 0 I = {mode} * v(band) * (time > {event_time} ? 1e3 : 0)

.tran {1 / freq / 30} 12u 0 {1 / freq / 30} uic
.control
set filetype=binary
run
rusage tranpoints trantime
write clamp.raw all
.endc
.end
