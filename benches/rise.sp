rise: peak VOUT when 0 dBm available arrives with VOUT settled below the limiter's knee
.include ../cells/kanrex.spice
.options num_threads=1 method=trap reltol=1e-3 klu
* trapezoidal integration: gear damps the tank (kanrex/deck.py gives the comparison)
.param freq = {band > 0.5 ? 915e6 : 433e6}
.param pav_dbm = 0 rload = 1e6
* VOUT held at v0 in the operating point with no RF, so that the limiter sits in its DC state
* below the knee; it is let go at 0 as the RF envelope rises linearly to full in rise_time
.param v0 = 1.3
.param rise_time = 10n
.csparam run_end = {rise_time + 2u}

Venv env 0 pwl(0 0 {rise_time} 1)
.include fixture.inc
.ic v(vout) = {v0}

* 30 points a period at the band; the peak comes within 2 us of full RF
.tran {1 / freq / 30} {rise_time + 2u} 0 {1 / freq / 30}
.control
run
rusage tranpoints trantime
meas tran start find v(vout) at=0
meas tran peak max v(vout) from=0 to=$&run_end
echo "start_v = $&start"
echo "peak_v = $&peak"
.endc
.end
