* kanrex rectifier core, three stacked differential cross-coupled stages
.subckt kanrex_rect RFP RFN V1 V2 VOUT GND GNA1 GNB1 GPA1 GPB1 GNA2 GNB2 GPA2 GPB2 GNA3 GNB3 GPA3 GPB3

* stage 1, GND to V1
* NMOS bodies sit on their own stage rail, in an isolated p-well per stage, because
* with bodies on GND stage 3 collapses at ss_0c.
XCP1 P1 RFP sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14 $ 400f, droop under 50 mV at 10 uA
XCN1 N1 RFN sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14
XMNA1 P1 GNA1 GND GND sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 as=1.74 ad=1.74 ps=13.74 pd=13.74 $ lvt, 1.2 um2 for matching
XMNB1 N1 GNB1 GND GND sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 as=1.74 ad=1.74 ps=13.74 pd=13.74
XMPA1 P1 GPA1 V1 V1 sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=8 as=1.45 ad=1.45 ps=12.9 pd=12.9 $ 1 um fingers, narrow width is stronger
XMPB1 N1 GPB1 V1 V1 sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=8 as=1.45 ad=1.45 ps=12.9 pd=12.9

* stage 2, V1 to V2, sized as stage 1
XCP2 P2 RFP sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14
XCN2 N2 RFN sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14
XMNA2 P2 GNA2 V1 V1 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 as=1.74 ad=1.74 ps=13.74 pd=13.74
XMNB2 N2 GNB2 V1 V1 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 as=1.74 ad=1.74 ps=13.74 pd=13.74
XMPA2 P2 GPA2 V2 V2 sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=8 as=1.45 ad=1.45 ps=12.9 pd=12.9
XMPB2 N2 GPB2 V2 V2 sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=8 as=1.45 ad=1.45 ps=12.9 pd=12.9

* stage 3, V2 to VOUT, sized as stage 1
XCP3 P3 RFP sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14
XCN3 N3 RFN sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14
XMNA3 P3 GNA3 V2 V2 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 as=1.74 ad=1.74 ps=13.74 pd=13.74
XMNB3 N3 GNB3 V2 V2 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 as=1.74 ad=1.74 ps=13.74 pd=13.74
XMPA3 P3 GPA3 VOUT VOUT sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=8 as=1.45 ad=1.45 ps=12.9 pd=12.9
XMPB3 N3 GPB3 VOUT VOUT sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=8 as=1.45 ad=1.45 ps=12.9 pd=12.9

* stage reservoirs
* Each stage gets its own 1 pF because the stack drifts apart without it, and the
* 20 pF load alone cannot hold V1 and V2.
XCS1 V1 GND sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCS2 V2 V1 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCS3 VOUT V2 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

.ends kanrex_rect
