* kanrex band-select bank, RF-powered gate pump
.subckt kanrex_bank RFP RFN BAND GND

* bank MIM and fixed trim sides, tuned at top level
* The trim is what is left of the 915 MHz state's 0.55 pF a pin once the off switch, the
* shorted pump couplings and the core are counted. Retune it against the extracted core.
.param mim_side=32.4 trim_side=2

* bank MIM to each drain node
XCAPP RFP drainp sky130_fd_pr__cap_mim_m3_1 w={mim_side} l={mim_side}
XCAPN RFN drainn sky130_fd_pr__cap_mim_m3_1 w={mim_side} l={mim_side}

* band switch
* The floating switch carries the differential current, so each side sees Ron/2. The small
* switches to GND only set the drain nodes' DC level and take the common mode.
XSWF drainp sw drainn GND sky130_fd_pr__nfet_01v8_lvt w=480 l=0.15 nf=48 ad=69.6 as=72.5 pd=493.9 ps=514.5 $ 433 MHz loss vs 915 MHz off capacitance
XSWGP drainp sw GND GND sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ common mode only
XSWGN drainn sw GND GND sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ common mode only
CwireDRAINP drainp GND 5f
CwireDRAINN drainn GND 5f

* drain lift
* With BAND open (sw low) the natives lift the drain nodes to about 0.4 V, so the off floating
* switch stays off on the negative half-cycle. They hang from VG through a pfet on sw rather
* than from BAND, because from BAND they load the pad and lose the decode race at 915 MHz.
XLIFTS lift sw vg vg sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off once sw is up, weak vs the GND switches
XLIFTP lift GND drainp GND sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ Vt below zero at L=0.5 sets the level
XLIFTN lift GND drainn GND sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ Vt below zero at L=0.5 sets the level
CwireLIFT lift GND 1f

* fixed trim
XTRIMP RFP GND sky130_fd_pr__cap_mim_m3_1 w={trim_side} l={trim_side}
XTRIMN RFN GND sky130_fd_pr__cap_mim_m3_1 w={trim_side} l={trim_side}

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
XDPUMP12 pump11 pump11 pump12 GND sky130_fd_pr__nfet_03v3_nvt w=1 l=0.9 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always running, even at 915 MHz, so kept small to lose less
XDPUMP13 pump12 pump12 pump13 GND sky130_fd_pr__nfet_03v3_nvt w=1 l=0.9 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always running, even at 915 MHz, so kept small to lose less
XDPUMP14 pump13 pump13 pump14 GND sky130_fd_pr__nfet_03v3_nvt w=1 l=0.9 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always running, even at 915 MHz, so kept small to lose less
XDPUMP15 pump14 pump14 vg GND sky130_fd_pr__nfet_03v3_nvt w=1 l=0.9 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always running, even at 915 MHz, so kept small to lose less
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

* pump throttle
* All 14 stages are needed to lift sw from the mistuned swing at start. Once the decode has
* settled (sw up at 433 MHz, BAND high at 915 MHz) the lowest pump node pairs are shorted,
* leaving six stages (four at 915 MHz), so VG sits below the clamp's knee and the clamp carries
* almost nothing. Each pair has one coupling to each pin, so the shorted node stays still and
* its couplings only add pin capacitance, which the trim accounts for.
XTHR1 pump1 thr pump2 GND sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ Ron vs load on the pump nodes
XTHR2 pump3 thr pump4 GND sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ Ron vs load on the pump nodes
XTHR3 pump5 thr pump6 GND sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ Ron vs load on the pump nodes
XTHR4 pump7 thr pump8 GND sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ Ron vs load on the pump nodes
XTHR5 pump9 BAND pump10 GND sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 915 MHz only, Ron vs load on the pump nodes

* Pin the top shorted pair to GND. Otherwise the pump current reaches it through the still
* pairs' diodes, which leave it several hundred mV below GND at 0 dBm and overstress the
* throttle gates.
XPIN8 pump8 thr GND GND sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ DC pump current only
XPIN10 pump10 BAND GND GND sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ DC pump current only

* throttle enable
* thr rises once sw or BAND is up. The sw input is a regular-Vt device, so the throttle follows
* the band switch instead of racing it.
XIDLEP1 idlemid sw vg vg sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, no static load
XIDLEP2 idle BAND idlemid vg sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, no static load
XIDLENS idle sw GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ regular Vt trips above the band switch's threshold
XIDLENB idle BAND GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, no static load
XTHRP thr idle vg vg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ charges the throttle gates
XTHRN thr idle GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
CwireIDLE idle GND 1f
CwireTHR thr GND 2f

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
* which is sized to outrun XINVP with the 0.5 pF pad on BAND.
XKEEP BAND sw vg vg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ charges pad ahead of sw
XINVP sw BAND vg vg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lifts sw within a few us from the mistuned swing, still slow vs keeper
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
