* kanrex band-select bank, RF-powered gate pump
.subckt kanrex_bank RFP RFN BAND GND

* bank MIM side, tuned at top level
.param mim_side=31.1

* shunt bank
XCAPP RFP drainp sky130_fd_pr__cap_mim_m3_1 w={mim_side} l={mim_side}
XCAPN RFN drainn sky130_fd_pr__cap_mim_m3_1 w={mim_side} l={mim_side}
XSWP drainp sw GND GND sky130_fd_pr__nfet_01v8_lvt w=240 l=0.15 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5 $ Ron vs off cap
XSWN drainn sw GND GND sky130_fd_pr__nfet_01v8_lvt w=240 l=0.15 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5 $ Ron vs off cap
CwireDRAINP drainp GND 5f
CwireDRAINN drainn GND 5f

* fixed trim
* Sized with the extracted core and bias network in place: the off state then resonates at
* 915 MHz with 110 nH.
XTRIMP RFP GND sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50f, 915 MHz state
XTRIMN RFN GND sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* gate pump coupling
XCPUMP1 RFP pump1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ pump gain vs pin load
XCPUMP2 RFN pump2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ pump gain vs pin load
XCPUMP3 RFP pump3 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ pump gain vs pin load
XCPUMP4 RFN pump4 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ pump gain vs pin load
XCPUMP5 RFP pump5 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ pump gain vs pin load
XCPUMP6 RFN pump6 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ pump gain vs pin load
XCPUMP7 RFP pump7 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ pump gain vs pin load
XCPUMP8 RFN pump8 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ pump gain vs pin load
XCPUMP9 RFP pump9 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ pump gain vs pin load
XCPUMP10 RFN pump10 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ pump gain vs pin load
XCPUMP11 RFP pump11 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ pump gain vs pin load
XCPUMP12 RFN pump12 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ pump gain vs pin load
XCPUMP13 RFP pump13 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ pump gain vs pin load
XCPUMP14 RFN pump14 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ pump gain vs pin load

* gate pump diodes
* Native devices sit in the substrate, so body stays at GND and the upper
* diodes see body effect. At L=0.5 the native Vt is below zero and the
* diodes stop rectifying, so keep L=0.9.
XDPUMP1 GND GND pump1 GND sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L=0.9 puts Vt near 0.1 V
XDPUMP2 pump1 pump1 pump2 GND sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L=0.9 puts Vt near 0.1 V
XDPUMP3 pump2 pump2 pump3 GND sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L=0.9 puts Vt near 0.1 V
XDPUMP4 pump3 pump3 pump4 GND sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L=0.9 puts Vt near 0.1 V
XDPUMP5 pump4 pump4 pump5 GND sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L=0.9 puts Vt near 0.1 V
XDPUMP6 pump5 pump5 pump6 GND sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L=0.9 puts Vt near 0.1 V
XDPUMP7 pump6 pump6 pump7 GND sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L=0.9 puts Vt near 0.1 V
XDPUMP8 pump7 pump7 pump8 GND sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L=0.9 puts Vt near 0.1 V
XDPUMP9 pump8 pump8 pump9 GND sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L=0.9 puts Vt near 0.1 V
XDPUMP10 pump9 pump9 pump10 GND sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L=0.9 puts Vt near 0.1 V
XDPUMP11 pump10 pump10 pump11 GND sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L=0.9 puts Vt near 0.1 V
XDPUMP12 pump11 pump11 pump12 GND sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L=0.9 puts Vt near 0.1 V
XDPUMP13 pump12 pump12 pump13 GND sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L=0.9 puts Vt near 0.1 V
XDPUMP14 pump13 pump13 pump14 GND sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L=0.9 puts Vt near 0.1 V
XDPUMP15 pump14 pump14 vg GND sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L=0.9 puts Vt near 0.1 V
CwirePUMP1 pump1 GND 2f
CwirePUMP2 pump2 GND 2f
CwirePUMP3 pump3 GND 2f
CwirePUMP4 pump4 GND 2f
CwirePUMP5 pump5 GND 2f
CwirePUMP6 pump6 GND 2f
CwirePUMP7 pump7 GND 2f
CwirePUMP8 pump8 GND 2f
CwirePUMP9 pump9 GND 2f
CwirePUMP10 pump10 GND 2f
CwirePUMP11 pump11 GND 2f
CwirePUMP12 pump12 GND 2f
CwirePUMP13 pump13 GND 2f
CwirePUMP14 pump14 GND 2f

* gate rail reservoir
XCRES vg GND sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ kept small for start-up time
CwireVG vg GND 5f

* gate rail clamp
* The pfet stack and native sink only set the shunt gate, so the clamp
* turns on at one device slope. The sink is kept strong enough to bleed
* the shunt's Miller kick within a microsecond; a weaker sink holds vg low
* for tens of microseconds after each fast rise.
XCLAMPP1 clampmid clampmid vg vg sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets clamp level
XCLAMPP2 clampsense clampsense clampmid clampmid sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets clamp level
XCLAMPSINK clampsense GND GND GND sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.7 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ sink near 0.1 uA
XCLAMPSHUNT vg clampsense GND GND sky130_fd_pr__nfet_01v8 w=480 l=0.15 nf=48 ad=69.6 as=72.5 pd=493.9 ps=514.5 $ sinks pump at 0 dBm below 1.95 V
CwireCLAMPMID clampmid GND 1f
CwireCLAMPSENSE clampsense GND 1f

* band decode
* A grounded BAND lets XINVP raise sw, which turns the keeper off, so the pad
* then draws only keeper leakage. An open BAND is charged by the keeper,
* which is sized to outrun XINVP with up to 2 pF of pad on BAND.
XKEEP BAND sw vg vg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ charges pad ahead of sw
XINVP sw BAND vg vg sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slow vs keeper, tracks vg at 433 MHz start
XINVN sw BAND GND GND sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low trip point
CwireSW sw GND 5f
CwireBAND BAND GND 2f

* start-up hold
* Until the pad is charged, sw floats and the switch drains lift it through
* Cgd as they self-bias at RF. A fast vg ramp (915 MHz start) couples into
* hold and clamps sw for about 0.3 us. The slow 433 MHz cold-start ramp
* leaves hold near 0 V, because the native sink drains it.
XCHOLD vg hold sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 18f, hold on at a few V/us
XHOLDSINK hold GND GND GND sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.7 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ sink near 0.1 uA
XHOLD sw hold GND GND sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sinks the Cgd lift
CwireHOLD hold GND 1f

.ends kanrex_bank
