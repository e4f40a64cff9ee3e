gap: peak VOUT when the RF returns after a gap, 0 dBm available into 1 MOhm
.include ../cells/kanrex.spice
.options num_threads=1 method=trap reltol=1e-3 klu
* trapezoidal integration: gear damps the tank (kanrex/deck.py gives the comparison)
.param freq = {band > 0.5 ? 915e6 : 433e6}
.param pav_dbm = 0 rload = 1e6
* the RF goes off at 5 us, once VOUT has clamped, and returns after the gap, with 10 ns edges
.param gap = 2u
.param gap_start = 5u
.csparam gap_start = {gap_start}
.csparam gap_end = {gap_start + gap}
.csparam run_end = {gap_start + gap + 1u}

Venv env 0 pwl(0 1 {gap_start} 1 {gap_start + 10n} 0 {gap_start + gap} 0 {gap_start + gap + 10n} 1)
.include fixture.inc

* 30 points a period at the band, every node from 0 V; the peak comes within 0.5 us of the return
.tran {1 / freq / 30} {gap_start + gap + 1u} 0 {1 / freq / 30} uic
.control
run
rusage tranpoints trantime
meas tran clamped max v(vout) from=1u to=$&gap_start
meas tran returned min v(vout) from=$&gap_start to=$&gap_end
meas tran peak max v(vout) from=$&gap_end to=$&run_end
echo "clamped_v = $&clamped"
echo "returned_v = $&returned"
echo "peak_v = $&peak"
.endc
.end
