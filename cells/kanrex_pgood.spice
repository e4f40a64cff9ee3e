* kanrex power-good detector with hysteresis
.subckt kanrex_pgood VOUT GND PGOOD

* threshold pair
* The trip is where the subthreshold current of the PMOS pair, gates at GND, overtakes the
* long lvt sink, gates at VOUT. Both grow with VOUT, but the PMOS grows e-fold every 35 mV and
* the sink only as the square of its overdrive, and a slow corner weakens both, so the trip
* moves with the PMOS threshold alone (about 0.2 V over the corners, mostly temperature).
* The sink is cut into 8 um pieces because with 16 um pieces the lvt model lifted a mid-node
* to 2.5 V after a fast VOUT step to 1.8 V.
XT1 t1 GND VOUT VOUT sky130_fd_pr__pfet_01v8 w=17 l=1 nf=3 as=4.93 ad=4.93 ps=35.74 pd=35.74 $ sets the trip near 0.86 V at tt
XT2 x GND t1 VOUT sky130_fd_pr__pfet_01v8 w=17 l=1 nf=3 as=4.93 ad=4.93 ps=35.74 pd=35.74
XS1 x VOUT s1 GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ 128 um of lvt channel in 8 um pieces, 0.2 uA at 1.2 V
XS2 s1 VOUT s2 GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XS3 s2 VOUT s3 GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XS4 s3 VOUT s4 GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XS5 s4 VOUT s5 GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XS6 s5 VOUT s6 GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XS7 s6 VOUT s7 GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XS8 s7 VOUT s8 GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XS9 s8 VOUT s9 GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XS10 s9 VOUT s10 GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XS11 s10 VOUT s11 GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XS12 s11 VOUT s12 GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XS13 s12 VOUT s13 GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XS14 s13 VOUT s14 GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XS15 s14 VOUT s15 GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XS16 s15 VOUT GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* hysteresis
* Once PGOOD is high, XH1 joins XT2 and strengthens the PMOS side, which lowers the
* falling trip by about 80 mV at tt on a 100 us ramp, and by about 25 mV on a 20 ms ramp.
XH1 h GND t1 VOUT sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 as=5.8 ad=5.8 ps=42.32 pd=42.32
XH2 x xb h VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* output
* On a rising ramp x runs up to about 0.7 VOUT near 0.6 V (ss_70c) before the sink takes it
* back, so the first inverter is skewed to switch near 0.8 VOUT (strong lvt pull-up, long
* pull-down) to keep PGOOD low there.
XI1P xb x VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=2 as=1.16 ad=1.16 ps=9.16 pd=9.16
XI1N xb x GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XI2P PGOOD xb VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XI2N PGOOD xb GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* wire loads
Cwirex x GND 3f
Cwiret1 t1 GND 3f
Cwirexb xb GND 2f
Cwireh h GND 2f
Cwires1 s1 GND 1f
Cwires2 s2 GND 1f
Cwires3 s3 GND 1f
Cwires4 s4 GND 1f
Cwires5 s5 GND 1f
Cwires6 s6 GND 1f
Cwires7 s7 GND 1f
Cwires8 s8 GND 1f
Cwires9 s9 GND 1f
Cwires10 s10 GND 1f
Cwires11 s11 GND 1f
Cwires12 s12 GND 1f
Cwires13 s13 GND 1f
Cwires14 s14 GND 1f
Cwires15 s15 GND 1f
.ends
