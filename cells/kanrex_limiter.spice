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
* keeps them under 0.42 V. Larger holds slow the chain, which sits inside the loop.
XCc1 c1 GND sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCc2 c2 GND sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCc3 c3 GND sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCc4 c4 GND sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* reference mirror
* One unit on each side. Five units a side put 110 fF of gate on rd, which VOUT dragged up on a
* 0.1 V/us ramp faster than the chain could pull it down, so the comparator tripped near 1.15 V.
XMI0 rd rd VOUT VOUT sky130_fd_pr__pfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMO0 m rd VOUT VOUT sky130_fd_pr__pfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58

* n1 pre-bias
* Below the knee XMO0 used to lift n1 to within 10 to 70 mV of VOUT, so a rise had to pull n1
* down by the whole turn-on of XP4 first. XPB in series holds n1 one lvt diode (0.2 to 0.6 V)
* under VOUT instead. At the knee XMO0 still keeps 0.13 V or more across it at every corner.
XPB m n1 n1 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ narrow and long for a larger drop at a few nA

* cold-start lift
* Early in a cold start the reference is still weak and n1 lags VOUT (by 0.75 V at 1.2 V on the
* 0.1 V/us ramp at ff_70c), which leaves XP4 half on; limiter_ramp was within 5 % of its limit.
* XCu drags n1 up with a slow ramp. A fast edge is the kick's job, which outruns it.
XCu VOUT n1 sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ about 80 fF, limiter_ramp 0.95 to 0.91 uA at ff_70c_high with the kick bias below

* gain
XP3 n1 n1 VOUT VOUT sky130_fd_pr__pfet_01v8_hvt w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ hvt keeps the mirror output out of deep triode
XP4 sg n1 VOUT VOUT sky130_fd_pr__pfet_01v8_hvt w=12.5 l=0.5 nf=25 as=3.625 ad=3.625 ps=25.29 pd=25.29 $ gain about 50

* compensation
* The comparator runs on a ten-thousandth of the shunt current, so n1 and sg are two slow poles
* that fall with it, and near the knee they sat under the crossover that the 20 pF output sets.
* XCM splits them: n1 becomes the dominant pole and sg moves out to gm(XP4) / C(sg). XRsg keeps
* 1.3 uS on sg where the shunt starts to conduct, which costs XP4 0.6 uA before the shunt turns on.
* XCM also sets how fast the comparator recovers once a fast edge has pulled VOUT under the knee:
* 0.4 pF gave more margin but took 8 to 10 us, 0.2 pF takes 5 to 6 us.
XCM n1 sg sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 0.2 pF
XRsg sg GND GND sky130_fd_pr__res_xhigh_po w=0.35 l=102 $ 750 kOhm; 1 MOhm left no room under limiter_ramp for XK's leakage

* kick on a rise
* Below the knee the stack copy alone takes n1 down too slowly on a rise, so the shunt came on
* microseconds late and VOUT overshot 1.95 V for every edge from 10 ns to 30 us. XK pulls n1 down
* through XFL and turns XP4 fully on. XCk with XRk couples the rise onto kb (0.3 us), and kb idles
* on vb, about 0.2 V and only 0.1 to 0.2 V under the point where XK pulls hard, so the kick comes
* after a few tens of mV of rise instead of 0.4 V. XK idles at about 2.5 % of the reference current.
* XKX ends the kick and removes the idle bias once sg is up, so the loop at the knee is the
* comparator's own and the idle bias does not move the knee.
XCk VOUT kb sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ about 0.39 pF, eight times XK's gate, so kb follows a fast rise
XRk kb vb GND sky130_fd_pr__res_xhigh_po w=0.35 l=102 $ 750 kOhm, 0.3 us with XCk
XMO1 vb rd VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ about a tenth of the reference current; l=20 loaded rd and slowed a cold start
XKR vb vb GND vb sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 as=11.6 ad=11.6 ps=81.16 pd=81.16 $ four times XK, same type, length and body tie, so XK idles at a quarter of XMO1
* XK's body is tied to its gate (an isolated p-well in deep n-well), so its threshold falls as kb
* rises: the kick comes about 30 mV of VOUT sooner than with its body at GND.
XK z kb GND kb sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ lvt, idles at a quarter of XMO1's current through XKR
XFL n1 n1 z GND sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ keeps n1 above about 0.4 V; no kick while n1 is that low, as early in a cold start
XKX kb sg GND GND sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ lvt and wide to hold kb down from sg near 0.25 V, also against XCk in a cold ramp

* shunt mirror
XN2 sg sg GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XNB sg tap GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ bleeds sg near the knee
Xshunt VOUT sg GND GND sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=200 as=29 ad=29 ps=200.6 pd=200.6 $ gain 200, several mA at 1.9 V

* wire loads
Cwiretap tap GND 2f
Cwiren1 n1 GND 3f
Cwiresg sg GND 5f
Cwirerd rd GND 2f
Cwirekb kb GND 2f
Cwirez z GND 1f
Cwirem m GND 2f
Cwirevb vb GND 2f
.ends
