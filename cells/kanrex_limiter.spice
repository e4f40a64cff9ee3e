* kanrex shunt limiter, clamps VOUT near 1.65 V
.subckt kanrex_limiter VOUT GND

* sense stack
XD1 VOUT VOUT tap GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long, so the stack costs little below the knee
XDB tap tap GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ same as XD1
XM1 n1 tap GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ copies the stack current 1:1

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
* floating chain nodes and drives them up to 4 V, past the stress limit. About 10 fF on each node
* keeps them under 0.42 V. Larger holds make the chain lead a fast edge and delay the latch below.
XCc1 c1 GND sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCc2 c2 GND sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCc3 c3 GND sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCc4 c4 GND sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* reference mirror
* One unit on each side. Five units a side put 110 fF of gate on rd, which VOUT dragged up on a
* 0.1 V/us ramp faster than the chain could pull it down, so the comparator tripped near 1.15 V.
XMI0 rd rd VOUT VOUT sky130_fd_pr__pfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMO0 n1 rd VOUT VOUT sky130_fd_pr__pfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58

* gain
XP3 n1 n1 VOUT VOUT sky130_fd_pr__pfet_01v8_hvt w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ hvt keeps the mirror output out of deep triode
XP4 sg n1 VOUT VOUT sky130_fd_pr__pfet_01v8_hvt w=12.5 l=0.5 nf=25 as=3.625 ad=3.625 ps=25.29 pd=25.29 $ gain about 50

* shunt mirror
XN2 sg sg GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XNB sg tap GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ bleeds sg near the knee
Xshunt VOUT sg GND GND sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=200 as=29 ad=29 ps=200.6 pd=200.6 $ gain 200, several mA at 1.9 V

* fast path
* The comparator is far too slow for the 20 pF output pole, so above the knee the shunt gate is
* coupled to VOUT. Alone, that capacitor and the comparator's integrating path ring near 0.7 MHz;
* the series resistor makes the fast path a conductance of about 200 / 65 kOhm above 2.5 MHz.
* Below the knee XSW is open and the capacitor's current goes to GND through XDUMP.
XCff VOUT cf sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
XRff cf cg GND sky130_fd_pr__res_high_po w=0.35 l=65 $ 65 kOhm
XSW cg en sg GND sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XDUMP cg cg GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ takes about 3% once XSW is closed

* fast path enable, from the stack's own current
* XMF copies twice the stack current against two units of the reference, so en rises near
* the comparator's trip. XFB gives it a little hysteresis: without it en followed the dips of a
* clamped VOUT near the knee, and the limiter fed from 8 kOhm and 2 V oscillated by 0.26 to 0.43 V.
* XMF sees a copy of tap that follows a fast edge through a capacitive divider; XM1 keeps the
* plain tap, which does not lead a slow ramp. The divider is kept large against the gates on
* tapf: at 10 x 10 um the edge at ss_0c_low, with low MIM capacitance, reached 1.969 V.
XCup VOUT tapf sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ divider near the stack's 0.45
XCdown tapf GND sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XRT tap VOUT tapf GND sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ returns tapf to tap in well under a microsecond
XMF0 pd tapf f1 GND sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ split, so its channel charge does not pump pd on an edge
XMF1 f1 tapf GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XPU0 pd rd VOUT VOUT sky130_fd_pr__pfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ reference units, as XMI0
XPU1 pd rd VOUT VOUT sky130_fd_pr__pfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XI en pd VOUT VOUT sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XEN en tap GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XCen en GND sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 $ keeps en low against gate coupling at low VOUT
XFB pd en GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=12 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ weak, so the hysteresis stays a few tens of mV

* wire loads
* pd and en carry none: 1 fF on pd delays the enable by enough to raise the edge peak at ss_0c
* by 30 mV, so these two nodes are to be drawn as short as the devices allow
Cwiretap tap GND 2f
Cwiren1 n1 GND 3f
Cwiresg sg GND 5f
Cwirerd rd GND 2f
.ends
