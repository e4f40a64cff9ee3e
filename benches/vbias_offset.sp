vbias_offset: reference offsets of the bias network alone at the 1 V point's RF swing
.options num_threads=1 method=gear

* rectifier gates as loads, about 15 fF each (8 um by 0.15 um devices)
.subckt gate_load g gnd
XC g gnd sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
.ends gate_load

Xdut rfp rfn v1 v2 vout 0 gna1 gnb1 gpa1 gpb1 gna2 gnb2 gpa2 gpb2 gna3 gnb3 gpa3 gpb3 kanrex_vbias
XLna1 gna1 0 gate_load
XLnb1 gnb1 0 gate_load
XLpa1 gpa1 0 gate_load
XLpb1 gpb1 0 gate_load
XLna2 gna2 0 gate_load
XLnb2 gnb2 0 gate_load
XLpa2 gpa2 0 gate_load
XLpb2 gpb2 0 gate_load
XLna3 gna3 0 gate_load
XLnb3 gnb3 0 gate_load
XLpa3 gpa3 0 gate_load
XLpb3 gpb3 0 gate_load

* split 50 Ohm source in antiphase; 0.36 V a pin is the swing of the whole
* macro held at VOUT = 1 V with -13 dBm delivered at 433 MHz (tt_27c)
Vsrcp srcp 0 sin(0 0.36 433meg)
Vsrcn srcn 0 sin(0 -0.36 433meg)
Rsrcp srcp rfp 25
Rsrcn srcn rfn 25

* rails at thirds of 1 V
Vv1 v1 0 {1 / 3}
Vv2 v2 0 {2 / 3}
Vvout vout 0 1

.save v(xdut.nref1) v(xdut.nref2) v(xdut.nref3) v(xdut.pref1) v(xdut.pref2) v(xdut.pref3)
.tran 50p 6u 5u 50p
.control
run
meas tran n1 avg v(xdut.nref1) from=5u to=6u
meas tran n2 avg v(xdut.nref2) from=5u to=6u
meas tran n3 avg v(xdut.nref3) from=5u to=6u
meas tran p1 avg v(xdut.pref1) from=5u to=6u
meas tran p2 avg v(xdut.pref2) from=5u to=6u
meas tran p3 avg v(xdut.pref3) from=5u to=6u
let nref_mv = min(min(n1, n2 - 1/3), n3 - 2/3) * 1e3
let pref_mv = min(min(1/3 - p1, 2/3 - p2), 1 - p3) * 1e3
let nref1_mv = n1 * 1e3
echo "nref1_mv = $&nref1_mv"
echo "nref_min_mv = $&nref_mv"
echo "pref_min_mv = $&pref_mv"
.endc
.end
