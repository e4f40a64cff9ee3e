* kanrex shunt limiter, clamps VOUT near 1.6 V
.subckt kanrex_limiter VOUT GND

* sense stack
XD1 VOUT VOUT tap GND sky130_fd_pr__nfet_01v8 w=0.42 l=6 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ about 0.3 uA at the knee
XDB tap tap GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=6 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ same as XD1

* current comparator
XM1 n1 tap GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=12 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ half the stack current, saves idle current
XP1A n1 GND r1 VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ reference, sets the knee
XP1B r1 GND r2 VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XP1C r2 GND VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=11 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ knee trim
XP3 n1 n1 VOUT VOUT sky130_fd_pr__pfet_01v8_hvt w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ hvt keeps the reference out of deep triode
XP4 sg n1 VOUT VOUT sky130_fd_pr__pfet_01v8_hvt w=25 l=0.5 nf=50 as=7.25 ad=7.25 ps=50.58 pd=50.58 $ gain about 100

* reference chain hold
* A fast VOUT rise pulls the long channels' charge out of r1 and r2, which then swing
* far below GND. These small PMOS capacitors supply it from VOUT and are nearly off in use.
XCR1 VOUT r1 VOUT VOUT sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ about 35 fF when on
XCR2 VOUT r2 VOUT VOUT sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58

* shunt mirror
XN2 sg sg GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XNB sg tap GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ bleeds the charge XCff puts on sg
Xshunt VOUT sg GND GND sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=200 as=29 ad=29 ps=200.6 pd=200.6 $ gain 200, several mA at 1.9 V

* The comparator path is far too slow for the 20 pF output pole, so we couple the
* shunt gate straight to VOUT. This path takes over above a few MHz and keeps the
* loop phase margin above 90 deg. It also turns the shunt on early on a fast rise.
XCff VOUT sg sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF

* wire loads
Cwiretap tap GND 2f
Cwiren1 n1 GND 3f
Cwiresg sg GND 5f
.ends
