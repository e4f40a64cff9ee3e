* kanrex shunt limiter, clamps VOUT near 1.65 V
.subckt kanrex_limiter VOUT GND

* sense stack
XD1 VOUT VOUT tap GND sky130_fd_pr__nfet_01v8 w=0.42 l=6 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ about 0.3 uA at the knee
XDB tap tap GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=6 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ same as XD1
XM1 n1 tap GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ 3/8 of the stack current; at l=20 the clamp run from 0 V stops at its first time point

* reference chain
* Thick-oxide NMOS with their gates at VOUT move with the sense stack over the NMOS corners, so
* only the PMOS mirror ratio below depends on the PMOS.
XR1 rd VOUT c1 GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ five in series, 40 nA at 1.3 V
XR2 c1 VOUT c2 GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR3 c2 VOUT c3 GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR4 c3 VOUT c4 GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR5 c4 VOUT GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* chain node holds
* While VOUT rises below the chain's threshold, the thick-oxide model pushes charge into the
* floating chain nodes and drives them up to 4 V (a 7 us ramp to 1.69 V at tt_27c), past the
* stress limit. About 10 fF on each node keeps them under 0.42 V. With 30 fF the chain answered too
* slowly and the clamp ring came back.
XCc1 c1 GND sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCc2 c2 GND sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCc3 c3 GND sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCc4 c4 GND sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* reference mirror, repeated units so that the 1:1 ratio holds at every PMOS corner
XMI0 rd rd VOUT VOUT sky130_fd_pr__pfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ five units in, the ratio sets the knee
XMI1 rd rd VOUT VOUT sky130_fd_pr__pfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMI2 rd rd VOUT VOUT sky130_fd_pr__pfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMI3 rd rd VOUT VOUT sky130_fd_pr__pfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMI4 rd rd VOUT VOUT sky130_fd_pr__pfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMO0 n1 rd VOUT VOUT sky130_fd_pr__pfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ five units out
XMO1 n1 rd VOUT VOUT sky130_fd_pr__pfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMO2 n1 rd VOUT VOUT sky130_fd_pr__pfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMO3 n1 rd VOUT VOUT sky130_fd_pr__pfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMO4 n1 rd VOUT VOUT sky130_fd_pr__pfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58

* gain
XP3 n1 n1 VOUT VOUT sky130_fd_pr__pfet_01v8_hvt w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ hvt keeps the mirror output out of deep triode
XP4 sg n1 VOUT VOUT sky130_fd_pr__pfet_01v8_hvt w=12.5 l=0.5 nf=25 as=3.625 ad=3.625 ps=25.29 pd=25.29 $ gain about 50, more rings from an 8 kOhm source

* shunt mirror
XN2 sg sg GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XNB sg tap GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ bleeds the charge XCff puts on sg
Xshunt VOUT sg GND GND sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=200 as=29 ad=29 ps=200.6 pd=200.6 $ gain 200, several mA at 1.9 V

* fast path
* The comparator path is far too slow for the 20 pF output pole, so the shunt gate is coupled
* straight to VOUT. Alone, that capacitor and the comparator's integrating path ring near
* 0.7 MHz from a high-impedance source. The series resistor makes the fast path a conductance
* of about 200 / 65 kOhm above 2.5 MHz, which damps the ring.
XCff VOUT cf sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
XRff cf sg GND sky130_fd_pr__res_high_po w=0.35 l=65 $ 65 kOhm; 80 kOhm leaves the shunt loop 38 deg at sf_27c

* wire loads
Cwiretap tap GND 2f
Cwiren1 n1 GND 3f
Cwiresg sg GND 5f
Cwirerd rd GND 2f
.ends
