coldstart: VOUT 10 us after RF starts with every node at 0 V, then an RF-gap run at 433 MHz
.include ../cells/kanrex.spice
.options num_threads=1 method=trap reltol=1e-3 klu
* trapezoidal integration: gear damps the tank (kanrex/deck.py gives the comparison)
.param freq = {band > 0.5 ? 915e6 : 433e6}
.param pav_dbm = -10 rload = 100k
.param gap = 0
* gap_run = 0 leaves out the RF-gap run (the cold-start power sweep, outside CI)
.param gap_run = 1

* RF on from 0, with an optional 1.5 us gap at 3 us
Venv env 0 pwl(0 1 3u 1 3.01u {1 - gap} 4.5u {1 - gap} 4.51u 1)
.include fixture.inc
* the available power is printed with the result, for the cold-start power sweep
.csparam pav_run = {pav_dbm}
* the gap run is made with BAND low only: from rest the bank sits in its 915 MHz state, so only the
* 433 MHz state has to retune after a gap
.csparam with_gap = {gap_run > 0.5 && band < 0.5 ? 1 : 0}

.tran {1 / freq / 25} 10u 0 {1 / freq / 25} uic
.control
run
rusage tranpoints trantime
meas tran coldstart avg v(vout) from=9.9u to=10u
echo "vout_v = $&coldstart"
echo "pav_dbm = $&pav_run"
if with_gap > 0.5
  reset
  alterparam gap = 1
  reset
  run
  rusage tranpoints trantime
  meas tran recovered avg v(vout) from=9.9u to=10u
  echo "gap_vout_v = $&recovered"
else
  echo "no RF-gap run (915 MHz, or gap_run = 0)"
end
.endc
.end
