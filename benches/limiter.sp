limiter: the limiter alone, its DC window, a slow ramp and a fast edge from 0 V and from 1.3 V
.include ../cells/kanrex_limiter.spice
.options num_threads=1

* DC sweep
Xdc vdc 0 kanrex_limiter
Vdc vdc 0 0

* 0 to 1.2 V at 0.1 V/us, the pace of a cold start
Xramp vramp 0 kanrex_limiter
Vramp vramp 0 pwl(0 0 12u 1.2)

* 0 to 3.2 V in 10 ns through 8 kOhm into 20 pF || 1 MOhm, the clamp's fast edge
Xedge vedge 0 kanrex_limiter
Vedge edge 0 pwl(0 0 10n 3.2)
Redge edge vedge 8k
Cedge vedge 0 20p
Rload vedge 0 1meg

* the same source held at 1.3 V, where the limiter settles in DC before the run, then raised to
* 3.2 V from 1 us, in dc_rise
.param dc_rise = 10n
Xedgedc vedgedc 0 kanrex_limiter
Vedgedc edgedc 0 pwl(0 1.3 1u 1.3 {1u + dc_rise} 3.2)
Redgedc edgedc vedgedc 8k
Cedgedc vedgedc 0 20p
Rloaddc vedgedc 0 1meg

.control
* a measure that fails leaves its vector as it was, so each starts below any real answer
let low = -1
let knee_1u = -1
let knee_500u = -1
let ramp = -1
let edge = -1
let edgedc = -1

dc Vdc 0 2.2 0.005
let sunk = -i(vdc)
meas dc low max sunk from=0 to=1.3
meas dc knee_1u when sunk=1u cross=last
meas dc knee_500u when sunk=500u cross=last
tran 1n 12u 0 5n
let ramp_sunk = -i(vramp)
meas tran ramp max ramp_sunk from=0 to=12u
meas tran edge max v(vedge) from=0 to=12u
meas tran edgedc max v(vedgedc) from=0 to=12u

if low ge 0
  let low_ua = low * 1e6
  echo "low_ua = $&low_ua"
end
if knee_1u gt 0
  echo "knee_1u_v = $&knee_1u"
end
if knee_500u gt 0
  echo "knee_500u_v = $&knee_500u"
end
if ramp ge 0
  let ramp_ua = ramp * 1e6
  echo "ramp_ua = $&ramp_ua"
end
if edge ge 0
  echo "edge_v = $&edge"
end
if edgedc ge 0
  echo "edge_dc_v = $&edgedc"
end
.endc
.end
