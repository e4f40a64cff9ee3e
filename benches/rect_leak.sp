rect_leak: reverse leakage of the rectifier core into VOUT at 1.95 V, RF off
.include ../cells/kanrex_rect.spice
.options num_threads=1

* rails at thirds of VOUT, RF pins at their DC level
Vout vout 0 1.95
Vv2 v2 0 1.3
Vv1 v1 0 0.65
Rrfp rfp 0 25
Rrfn rfn 0 25

* every gate on its device's source, so each device is off
Xdut rfp rfn v1 v2 vout 0
+ 0 0 v1 v1
+ v1 v1 v2 v2
+ v2 v2 vout vout
+ kanrex_rect

.op
.control
run
let i_pa = -i(vout) * 1e12
echo "i_pa = $&i_pa"
.endc
.end
