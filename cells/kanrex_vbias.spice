* kanrex gate bias for the rectifier core
.subckt kanrex_vbias RFP RFN V1 V2 VOUT GND GNA1 GNB1 GPA1 GPB1 GNA2 GNB2 GPA2 GPB2 GNA3 GNB3 GPA3 GPB3

* Every gate level is set from the source rail of the device it drives, never from
* the far rail of its stage. A bias taken across the stage is positive feedback: a stage
* that loses voltage loses gate drive, and the stack collapses near sensitivity.
* Each gate pair is clamped by a small cross-coupled switch pair to a reference NREFk
* (NMOS gate minimum) or PREFk (PMOS gate maximum). Each reference is a small unloaded
* pump sitting on that source rail, with a diode bleed so the offset grows little with power.
* A second bleed per reference is gated by the gate pair itself, so the offset shrinks
* once the gate swing passes the bleed threshold and the devices stay off in reverse at high power.
* NMOS in the clamps and pumps sit in isolated p-wells at their source.

* stage 1 gates
XCGNA1 GNA1 RFN sky130_fd_pr__cap_mim_m3_1 w=6.32 l=6.32 $ 80f, covers the gate wiring, small so rail steps move little charge
XCGNB1 GNB1 RFP sky130_fd_pr__cap_mim_m3_1 w=6.32 l=6.32
XCGPA1 GPA1 RFN sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ 100f, pfet gate is larger
XCGPB1 GPB1 RFP sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XKNA1 GNA1 GNB1 NREF1 NREF1 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ weak clamp, little swing loss
XKNB1 GNB1 GNA1 NREF1 NREF1 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
XKPA1 GPA1 GPB1 PREF1 PREF1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ lvt, conducts at the gate swing
XKPB1 GPB1 GPA1 PREF1 PREF1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.122 ad=0.122 ps=1.42 pd=1.42
XDNA1 GND GND GNA1 GND sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ high-power diode, off at 1 V
XDNB1 GND GND GNB1 GND sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42
XDPA1 GPA1 GPA1 V1 V1 sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ high-power diode, off at 1 V
XDPB1 GPB1 GPB1 V1 V1 sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42

* stage 2 gates
XCGNA2 GNA2 RFN sky130_fd_pr__cap_mim_m3_1 w=6.32 l=6.32
XCGNB2 GNB2 RFP sky130_fd_pr__cap_mim_m3_1 w=6.32 l=6.32
XCGPA2 GPA2 RFN sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCGPB2 GPB2 RFP sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XKNA2 GNA2 GNB2 NREF2 NREF2 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
XKNB2 GNB2 GNA2 NREF2 NREF2 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
XKPA2 GPA2 GPB2 PREF2 PREF2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.122 ad=0.122 ps=1.42 pd=1.42
XKPB2 GPB2 GPA2 PREF2 PREF2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.122 ad=0.122 ps=1.42 pd=1.42
XDNA2 V1 V1 GNA2 GND sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42
XDNB2 V1 V1 GNB2 GND sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42
XDPA2 GPA2 GPA2 V2 V2 sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42
XDPB2 GPB2 GPB2 V2 V2 sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42

* stage 3 gates
XCGNA3 GNA3 RFN sky130_fd_pr__cap_mim_m3_1 w=6.32 l=6.32
XCGNB3 GNB3 RFP sky130_fd_pr__cap_mim_m3_1 w=6.32 l=6.32
XCGPA3 GPA3 RFN sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCGPB3 GPB3 RFP sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XKNA3 GNA3 GNB3 NREF3 NREF3 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
XKNB3 GNB3 GNA3 NREF3 NREF3 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
XKPA3 GPA3 GPB3 PREF3 PREF3 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.122 ad=0.122 ps=1.42 pd=1.42
XKPB3 GPB3 GPA3 PREF3 PREF3 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.122 ad=0.122 ps=1.42 pd=1.42
XDNA3 V2 V2 GNA3 GND sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42
XDNB3 V2 V2 GNB3 GND sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42
XDPA3 GPA3 GPA3 VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42
XDPB3 GPB3 GPB3 VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42

* NMOS gate references
XCU1P XU1P RFP sky130_fd_pr__cap_mim_m3_1 w=6 l=7.5 $ 90f, keeps the pump swing against 10 fF of wiring
XCU1N XU1N RFN sky130_fd_pr__cap_mim_m3_1 w=6 l=7.5
XMU1NA XU1P XU1N GND GND sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ strong switches for a stiff reference
XMU1NB XU1N XU1P GND GND sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMU1PA XU1P XU1N NREF1 NREF1 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMU1PB XU1N XU1P NREF1 NREF1 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XCHU1 NREF1 GND sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200f, holds the offset against gate charge
XBU1 NREF1 NREF1 GND GND sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 as=2.61 ad=2.61 ps=18.58 pd=18.58 $ bleed, scaled with the pump to settle fast
XBGN1A NREF1 GNA1 GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ gate-driven bleed, weak at the 1 V point
XBGN1B NREF1 GNB1 GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42

XCU2P XU2P RFP sky130_fd_pr__cap_mim_m3_1 w=6 l=7.5
XCU2N XU2N RFN sky130_fd_pr__cap_mim_m3_1 w=6 l=7.5
XMU2NA XU2P XU2N V1 V1 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMU2NB XU2N XU2P V1 V1 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMU2PA XU2P XU2N NREF2 NREF2 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMU2PB XU2N XU2P NREF2 NREF2 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XCHU2 NREF2 V1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XBU2 NREF2 NREF2 V1 V1 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 as=2.61 ad=2.61 ps=18.58 pd=18.58
XBGN2A NREF2 GNA2 V1 V1 sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
XBGN2B NREF2 GNB2 V1 V1 sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42

XCU3P XU3P RFP sky130_fd_pr__cap_mim_m3_1 w=6 l=7.5
XCU3N XU3N RFN sky130_fd_pr__cap_mim_m3_1 w=6 l=7.5
XMU3NA XU3P XU3N V2 V2 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMU3NB XU3N XU3P V2 V2 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMU3PA XU3P XU3N NREF3 NREF3 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMU3PB XU3N XU3P NREF3 NREF3 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XCHU3 NREF3 V2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XBU3 NREF3 NREF3 V2 V2 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 as=2.61 ad=2.61 ps=18.58 pd=18.58
XBGN3A NREF3 GNA3 V2 V2 sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
XBGN3B NREF3 GNB3 V2 V2 sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42

* PMOS gate references
XCD1P XD1P RFP sky130_fd_pr__cap_mim_m3_1 w=6 l=8.34 $ 100f, stiffer, the PMOS needs the larger offset
XCD1N XD1N RFN sky130_fd_pr__cap_mim_m3_1 w=6 l=8.34
XMD1NA XD1P XD1N PREF1 PREF1 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMD1NB XD1N XD1P PREF1 PREF1 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMD1PA XD1P XD1N V1 V1 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMD1PB XD1N XD1P V1 V1 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XCHD1 V1 PREF1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XBD1 PREF1 PREF1 V1 V1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ bleed, softer than the NMOS side
XBGP1A PREF1 GPA1 V1 V1 sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ gate-driven bleed, regular vt stays off at low power
XBGP1B PREF1 GPB1 V1 V1 sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

XCD2P XD2P RFP sky130_fd_pr__cap_mim_m3_1 w=6 l=8.34
XCD2N XD2N RFN sky130_fd_pr__cap_mim_m3_1 w=6 l=8.34
XMD2NA XD2P XD2N PREF2 PREF2 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMD2NB XD2N XD2P PREF2 PREF2 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMD2PA XD2P XD2N V2 V2 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMD2PB XD2N XD2P V2 V2 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XCHD2 V2 PREF2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XBD2 PREF2 PREF2 V2 V2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
XBGP2A PREF2 GPA2 V2 V2 sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XBGP2B PREF2 GPB2 V2 V2 sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

XCD3P XD3P RFP sky130_fd_pr__cap_mim_m3_1 w=6 l=8.34
XCD3N XD3N RFN sky130_fd_pr__cap_mim_m3_1 w=6 l=8.34
XMD3NA XD3P XD3N PREF3 PREF3 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMD3NB XD3N XD3P PREF3 PREF3 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMD3PA XD3P XD3N VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMD3PB XD3N XD3P VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XCHD3 VOUT PREF3 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XBD3 PREF3 PREF3 VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
XBGP3A PREF3 GPA3 VOUT VOUT sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XBGP3B PREF3 GPB3 VOUT VOUT sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

.ends kanrex_vbias
