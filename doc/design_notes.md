# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures come from
schematic runs at the corner named, unless an entry says otherwise.

## Rectifier core and bias network

**The stack drifted apart.** V1 and V2 moved away from thirds of VOUT and one stage collapsed to
nearly 0 V. The stage rails had no storage of their own, and a gate bias taken from a stage's own
rails is positive feedback, because a stage that loses voltage also loses gate drive. Each stage now
has 1 pF of MIM across it, and the gate references do not shrink with the stage's own voltage.

**The PMOS hardly conducted with the usual cross-coupled bias.** pfet_01v8 has a threshold near
-0.9 V, so with its gate at the opposite node's midpoint it carried almost nothing at 0.26 V of swing
per pin. The PMOS gates now sit 0.15 to 0.2 V below their bottom rail, which for stage 1 needs a
level below GND (VNEG, from a small unloaded pump in `kanrex_vbias`). Likewise stage 3's NMOS gates
need VHI above VOUT.

**A diode divider on each gate did not move in 6 us.** At a swing of 0.26 V the subthreshold diodes
carry picoamps. Each gate now has a pseudo-resistor with 0.45 to 0.8 V of drive from VNEG, VHI or a
rail, which settles the gate nodes with time constants of 0.4 to 1.2 us after an RF step.

**Results looked good while the PMOS gates never moved.** A pfet pseudo-resistor 1/0.5 with its body
at VOUT carried about 10 pA, so the gate nodes kept their `.ic` values for the whole run. Short pfets
with their bodies at their own source rail carry 7 nA at 0.45 V. From then on every bias node was
checked with an RF step, and the benches judge settling from two windows.

**With NMOS bodies on GND the stack was unbalanced at ss_0c.** Body effect weakened stage 3 (3.5 uA
instead of 11.8 uA into a held 1 V at 0.29 V per pin), which costs more than 2 dB. The NMOS bodies
sit on their own stage rail, which needs three isolated p-wells in deep n-well once drawn.

**The stack collapsed near sensitivity in the macro.** With the first bias network, a free run at
tt_27c from VOUT = 1.0 V with about 0.26 V a pin (-16.4 dBm delivered) lost stage 2 within 5 us
(V1 = 0.40 V, V2 = 0.43 V, VOUT 0.66 V and falling). The pseudo-resistors were gated from VHI, VOUT
or GND and referenced to the far rail of each stage, so a shrinking stage still lost drive, and
the AC-coupled gates stayed put while their rails moved. The bias network was rebuilt so that every
gate level is set from the source rail of the device it drives: each gate pair is clamped by a small
cross-coupled switch pair to a reference about 0.28 V above the NMOS rail or 0.2 to 0.3 V below the
PMOS rail, and each reference is an unloaded RF pump on its own rail with a 400 fF hold and a diode
bleed that keeps the offset from growing with power. VNEG and VHI are gone. From unbalanced starts
(V1/V2/VOUT = 0.2/0.6/1.0 V) the stages return to balance within about 1 us at every corner. The
price is high-power efficiency (21% at -10 dBm delivered against 36% at -11.9 dBm), because the
stiffer PMOS-side references that held-VOUT recovery needs also keep more drive at high swing.

**The rebuilt references took tens of microseconds to settle.** With 8 fF pump couplings into
400 fF holds, the NMOS-side references crept about 30 mV every 2 us, and a held run's output
current was still moving after 9 us. At 0.26 V a pin the pump switches are subthreshold, and the
reference settles where the pump current meets the subthreshold bleed, so the node conductance is
tiny. Scaling pump and bleed up together keeps the level and raises that conductance: with 18 fF
couplings, 9 um bleeds and 200 fF holds, a held run at 1 V (tt_27c, -13 dBm available) settles from a
fresh start with a time constant of about 1.1 us and stays flat to 0.01 uA after 5 us. The output
current there settles at 10.5 uA. The slower cell was still at 13.7 uA and falling after 8 us, so
the cost in sensitivity is estimated, not measured, at about 0.5 dB. A 100 fF hold
with 32 fF couplings settled as fast.

**Stress above 0 dBm available.** The stress row's clamp run is at 0 dBm available, -2.87 dBm
delivered at 433 MHz, tt_27c. At +3 dBm available (-0.62 dBm delivered) the stage-2 PMOS XMPA2 of
the extracted core sees 1.965 V from its gate (GPA2) to P2, over the 1.95 V limit, with VOUT at
1.61 V; 915 MHz gave 1.747 V (clamp bench, cells of commit c10b66d, outside CI, tt_27c only). The
cause was not looked into, and nothing in the core is changed; the documents state the 0 dBm
available of the row.

**VOUT crawled at 0 dBm.** From 0 V at 0 dBm available into 1 MOhm, VOUT was only 0.85 V after
1.25 us and 1.01 V after 4 us, and the core's efficiency was 16% at -9.7 dBm delivered. The reference
offset grew with swing (NREF 0.49 V above its rail, PREF 0.57 V below at 0 dBm), so with about 0.3 V
across each stage both devices conducted through the reverse half-cycle. Each reference now has a
second bleed to its rail, gated by the pair it biases (nfet_01v8 0.42/1 on NREF, pfet_01v8 2/0.5 on
PREF). These stay nearly off at the small gate swing of the 1 V point and conduct hard at large
swing. At tt_27c the core gives 46% at -11.2 dBm (1.87 V) and VOUT reaches 1.27 V 1.25 us into a
0 dBm start. At 0.29 V a pin it still gives 63%. Wider nfet bleeds (1/1) cut the NREF offset at the
1 V point and cost 5 points of efficiency there, narrower ones (0.42/4) left 28% at high power, and
lvt pfet bleeds conducted at the low-power swing and dropped VOUT to 0.735 V.

## Limiter

The limiter's DC window was the first simulation of the macro: a DC sweep of VOUT from 1.15 V to
2.0 V on the limiter alone at tt_27c, ss_0c and ff_70c. Currents are in uA, and V(0.5 mA) is the
VOUT at which the shunt sinks 0.5 mA. Every version tried is listed, failed ones too.

| Version | tt I(1.3 V) | tt V(0.5 mA) | ss I(1.3 V) | ss V(0.5 mA) | ff I(1.3 V) | ff V(0.5 mA) | Change |
|---|---|---|---|---|---|---|---|
| v1 | 0.002 | >2.0 | 0.001 | >2.0 | 0.010 | >2.0 | three-diode stack, mirror only |
| v2 | 0.079 | 1.885 | 0.031 | >2.0 | 0.193 | 1.748 | two-diode stack, current comparator |
| v3 | 0.061 | >2.0 | 0.026 | >2.0 | 0.143 | >2.0 | comparator input halved |
| v4a | 0.062 | 1.514 | 0.026 | 1.582 | 121 | 1.448 | reference of four long PMOS |
| v4b | 329 | 1.354 | 291 | 1.365 | 428 | 1.322 | reference gate at the stack tap |
| v5 | 0.061 | 1.817 | 0.026 | 1.950 | 0.144 | 1.716 | hvt mirror, reference of two |
| v7 | 0.061 | 1.523 | 0.026 | 1.644 | 23.4 | 1.399 | mirror diode L = 1 um, reference of three |
| v8 | 0.061 | 1.758 | 0.026 | 1.928 | 0.144 | 1.599 | reference of two, L = 20 um |
| v9 | 0.061 | 1.627 | 0.026 | 1.767 | 0.150 | 1.488 | reference 20 + 20 + 8 um |
| v10b | 0.060 | 1.691 | 0.024 | 1.837 | 0.139 | 1.547 | bleeder on the shunt gate |
| v11 | 0.060 | 1.628 | 0.024 | 1.760 | 0.139 | 1.493 | trim device L = 14 um |
| v12 | 0.060 | 1.656 | 0.024 | 1.795 | 0.139 | 1.518 | trim device L = 11 um |
| v13 (cell) | 0.060 | 1.597 | 0.024 | 1.731 | 0.139 | 1.462 | bleeder gate at the stack tap |

**A diode stack and a mirror could not close the window (v1).** The stack bodies sit at GND, so body
effect added about 0.3 V, and the stack moves about 0.2 V from ss_0c to ff_70c where a current ratio
of 2500 is needed. The stack now feeds a current comparator against a weak reference of long PMOS
devices, with a gain of about 2e4 after it (a PMOS mirror of 100 and the shunt mirror of 200).

**The knee was soft (v2, v3).** The reference sat in deep triode because the comparator's diode
dropped only 0.3 V. An hvt diode raises that drop and keeps the reference near saturation.

**The shunt loop had -11 to 39 deg of phase margin (v5).** The comparator node runs at tens of nA,
so its pole sits far below the loop's crossover. A 1 pF MIM from VOUT to the shunt gate carries the
loop above a few MHz, which gives more than 94 deg.

**Idle current after a VOUT rise was twice the DC value (v9).** The 1 pF MIM charged the shunt gate
during the rise and the mirror drained it only in milliseconds, so 100 us after a ramp to 1.3 V the
limiter drew 0.32 uA at ff_70c against 0.15 uA at DC. A bleeder with its gate at the stack tap
drains the gate without loading it near the knee (v13).

**The step response overshot to 2.01 V at ss_0c (v12).** A bleeder gated from VOUT cancelled the
coupling kick. With its gate at the stack tap (v13) the peak on a 10 ns current step from 0 is
1.88 to 1.90 V at ss_0c.

**Models missing for some sizes (v7).** pfet_01v8 has no bin above L = 20 um, pfet_01v8_hvt none at
0.42/1, and fingers of 0.42 um round off. The reference is built from series 20 um devices and the
mirror uses 0.5 um fingers.

**At sf_27c the limiter draws 207 uA at 1.3 V.** The PMOS reference tracks the NMOS sense stack
at ss_0c and ff_70c, which is why it was chosen, but at the skewed corners they move apart: at
sf_27c and 1.3 V the stack carries 112 nA (81 nA at tt) and the reference 33 nA (43 nA), so half
the stack current wins, n1 falls to 0.36 V and the shunt turns on. The fault reaches down to
9.5 uA at 1.0 V. A reference of thick-oxide NMOS (nfet_g5v0d10v5) with its gates at VOUT, copied by
a PMOS mirror so that only a mirror ratio depends on the PMOS, closes the window at all nine
corners, but every version so far breaks another row:

| Version | tt I(1.3 V) / V(0.5 mA) | ss_0c | ff_70c | sf_27c | Change and result |
|---|---|---|---|---|---|
| v14 | 0.072 / 1.612 | 0.037 / 1.694 | 0.143 / 1.516 | 0.128 / 1.560 | chain of eleven thick-oxide NMOS, 1:1 mirror w=1 l=2, input quartered. clamp_loop -262 deg at ss_0c_low, because the subthreshold mirror's gm cancels XM1's above a few MHz |
| v14 with 0.2 to 0.4 pF from the mirror gate to VOUT | same | | | | loop 58 to 65 deg, but 50 us after a ramp to 1.0 V the limiter sinks 15.8 uA (tt) and 25.8 uA (sf) |
| v15 | 0.083 / 1.390 | 0.042 / 1.456 | 457 / 1.307 | | mirror output widened to w=2. Narrow and wide PMOS differ by 60 mV in threshold, so the ratio was wrong |
| v15b | 0.083 / 1.553 | 0.042 / 1.650 | 0.168 / 1.435 | | two repeated w=1 output units |
| v16 | 0.085 / 1.591 | 0.043 / 1.692 | 0.171 / 1.467 | | chain of ten. Loop 27 deg at ss_0c |
| v17 | 0.071 / 1.619 | 0.037 / 1.711 | 0.142 / 1.518 | | mirror 0.42/16 in moderate inversion, loop 91 deg or more, iq 0.217 uA. A fast rise cuts the chain's top device off for microseconds and the ss_0c clamp run never settled |
| v18 | same as v17 | | | | holds on the chain's mid-nodes. VOUT cycles between 1.49 and 1.89 V every 3.3 us |
| v19 | 0.094 / 1.619 | 0.055 / 1.718 | 0.171 / 1.497 | 0.148 / 1.549 | chain of five at twice the current, 2:1 mirror, XP4 halved. ilim met at all nine corners, clamp_loop 96 deg or more, iq 0.231 uA, clamp at ss_0c 433 MHz 1.824 V, but at 915 MHz VOUT still rings by 5 mV after 10 us, so the run never settles |

The NMOS chain closes the window, so we kept it and looked for the ring instead. Each version
below was first swept for its DC window on the limiter alone (a slow VOUT ramp from 1.1 to 2.05 V
over 1 ms, which gives the same figures as a DC sweep without its false solutions) and then stepped
in a scratch run of the limiter alone, fed from 8 kOhm, 20 pF and 1 MOhm, with its source voltage
stepped down by 1%. That scratch run, not clamp_loop, was our quick check of the ring: it gives
v13 a peak ratio of 0.20 and a period of 1.4 us, as the macro's clamp run at ss_0c shows. Ring
figures are the step judge's peak ratio (1/18 or less holds); "0.02" means that the next peak of
the same sign stayed under 2% of the largest excursion.

| Version | tt I(1.3 V) / V(0.5 mA) | ss_0c | ff_70c | sf_27c | Change and result |
|---|---|---|---|---|---|
| v20a | 0.093 / 1.555 | 0.052 / 1.628 | 0.172 / 1.463 | 0.157 / 1.500 | v19's chain of five, XM1 0.42/20, 3:2 mirror of w=1 l=2 units. Knee 0.1 V low |
| v20b | 0.094 / 1.755 | 0.054 / 1.850 | 0.173 / 1.632 | 0.159 / 1.680 | 3:3 mirror. Knee 0.1 V high |
| v20c | 0.094 / 1.628 | 0.054 / 1.709 | 0.173 / 1.525 | 0.160 / 1.567 | 5:4 mirror. The clamp run from 0 V stops at its first time point ("timestep too small") with XM1 at l=20 (also 19.5), and starts at l=16 |
| v20e | 0.097 / 1.626 | 0.055 / 1.715 | 0.181 / 1.512 | 0.166 / 1.555 | XM1 0.42/16, 5:5 mirror. clamp_loop 82 deg or more, iq 0.231 uA at tt_27c. Clamp at ss_0c, 433 MHz, extracted blocks: peak 1.861 V, and the ring after the start had not settled to 0.1 mV by 14 us. Scratch step: 0.22 |
| v20e, Cff 3 pF | same | | | | scratch step 0.21 with a slower ring. On a 0.1 V/us ramp at ss_0c the limiter then sinks 149 uA at 0.8 to 1 V |
| v20e, Cff 0.5 pF, XP4 halved | same | | | | scratch step 0.29, faster ring |
| v20e, XP4 halved | 0.097 / 1.664 | 0.055 / 1.739 | 0.181 / 1.572 | | scratch step 0.11 at ss_0c |
| v20e, XP4 quartered | 0.097 / 1.739 | 0.055 / 1.788 | 0.181 / 1.676 | 0.166 / 1.766 | scratch step 0.05 at ss_0c but 0.08 at tt_27c, and a softer knee (1.903 V at sf_27c with a gain of 12) |
| v20e, 2 pF from the shunt gate to GND | same | | | | scratch step 0.12 to 0.41, and 0.06 to 0.42 with XP4 halved |
| v21 | same as v20e | | | | 150 kOhm in series with Cff: scratch step 0.02 to 0.03 at every corner, but clamp_loop 18 to 44 deg, because at 1.9 V the shunt mirror's diode (about 0.3 mS) swamps the resistor and the fast path is lost near the 10 MHz crossover. A 0.13 or 0.3 pF MIM beside the resistor did not help (12 to 21 deg at ss_0c) |
| v22 | same as v20e, XP4 halved | | | | XP4 halved, 80 kOhm: clamp_loop 57 deg or more at the three corners but 38 deg at sf_27c; with 65 kOhm 51 deg or more at all nine, 55 kOhm scratch step 0.08 to 0.10 at ff_70c and sf_27c |
| v23 | 0.097 / 1.664 | 0.055 / 1.739 | 0.181 / 1.572 | 0.166 / 1.630 | v22 with 65 kOhm and 4 x 4 um MIM holds (about 30 fF) on the chain nodes (below). clamp_loop 92 deg or more at all nine corners, but clamp at ss_0c (extracted blocks) gave a peak ratio of 0.14 at both bands (clamp_step 2.54 and 2.58), and at tt_27c, 915 MHz, the clamp had not settled before the step. The holds slow the chain, which sits inside the loop: scratch step 0.13 to 0.17 at ss_0c |
| v24 (cell) | same as v23 | | | | 2 x 2 um holds (about 10 fF): chain nodes under 0.42 V in the start-up ramp, clamp_loop 73 deg or more at all nine corners, scratch step 0.02 to 0.04 at tt_27c and ss_0c, 0.08 to 0.09 at ff_70c and sf_27c from 30 kOhm |

**The ring comes from the limiter, not from the rectifier's bias network.** With the limiter
removed, VOUT held at 1.713 V through 10 Ohm and the macro at 0 dBm, ss_0c, 433 MHz (extracted
blocks), a 2 mV step of the held voltage moved the macro's output current by 0.25 uA within
0.1 us and then not at all, so the rectifier answers as 8 kOhm with no slow part. The limiter
alone, fed from 8 kOhm, rings as the macro does. Its comparator path integrates above about
100 kHz, so the limiter looks inductive (50 to 140 uH at the clamp current) between 0.1 and 1.5 MHz,
while below the shunt gate's own corner the 1 pF feedforward looks like 200 pF, the mirror ratio
times Cff. The two ring near 0.7 MHz. clamp_loop does not see it, because it clamps at 1.9 V with
3 to 4 mA in the shunt, where the shunt gate's corner is far higher. A resistor in series with Cff
turns the feedforward into a conductance of about 200 / Rff above 1 / (2 pi Rff Cff), which damps
the ring, and halving XP4 lowers the integrator's gain, which damps it too. Both are needed: the
resistor alone, large enough to damp, costs the shunt loop its margin at 1.9 V.

**The thick-oxide chain nodes rose to 4 V during start-up (v22).** On a 7 us ramp of VOUT from 0
to 1.69 V at tt_27c, while VOUT is still under the chain's threshold, the model pushed the floating
chain nodes up one after the other (c4 at 3.0 V when VOUT was 0.69 V, c2 at 4.4 V at 1.04 V), and
the clamp run at tt_27c, 433 MHz, printed 4.66 V of drain-source stress at XR4. Gear integration
and a tolerance of 1e-5 gave the same, so it is the model's charge, not the integration. A 4 x 4 um
MIM (about 30 fF) on each chain node kept them under 0.4 V in the same ramp (v23), but slowed the
chain enough to bring the ring back. A 2 x 2 um MIM (about 10 fF) keeps them under 0.42 V, also
with a 1 us edge to 1.8 V (v24).

**The feedforward capacitor loads a rising VOUT (open).** On a VOUT ramp of 0.1 V/us, the rate of
a cold start, the limiter alone at ss_0c sinks 26 uA at 0.7 V and 61 to 67 uA between 0.9 and 1.0 V
(v13 and v23 alike, 27 nA with Cff removed), because Cff drives its current into the shunt
mirror's diode and the shunt copies it 200 times. This loads the cold start at ss_0c, which is
still missed, and it is why Cff was not made larger here.

The cell's DC window at the nine corners (v24, schematic), from the limiter alone (ramp as above),
with iq from `signoff sim sweeps/crossings.toml iq` on the whole macro (extracted blocks). The
limiter's budget of 0.1 uA at 1.2 V holds at tt_27c (0.050 uA), and at ff_70c it takes 0.100 uA.

| Corner | I(1.2 V) (uA) | I(1.3 V) (uA) | V(0.5 mA) (V) | iq (uA) |
|---|---|---|---|---|
| tt_27c | 0.050 | 0.097 | 1.664 | 0.231 |
| ss_0c | 0.028 | 0.055 | 1.739 | 0.189 |
| ff_70c | 0.100 | 0.181 | 1.572 | 0.351 |
| ss_70c | 0.047 | 0.087 | 1.624 | 0.178 |
| ff_0c | 0.060 | 0.119 | 1.693 | 0.300 |
| sf_27c | 0.088 | 0.166 | 1.630 | 0.288 |
| fs_27c | 0.028 | 0.056 | 1.731 | 0.220 |
| ss_0c_low | 0.028 | 0.055 | 1.739 | 0.189 |
| ff_70c_high | 0.100 | 0.181 | 1.572 | 0.351 |

The clamp runs of v24 on the macro (extracted blocks, `signoff sim signoff/kanrex.toml clamp
--corner CORNER --at band=B`, step at 12 us, run 16.2 us) gave the figures below. Trantime is the
run's `rusage trantime` with three runs at once; the runs of v23 with the same deck took 648 s at
ss_0c, 433 MHz, 1316 s at ss_0c, 915 MHz, and 1359 s at tt_27c, 915 MHz.

| Corner, band | clamp (V) | stress (V) | step (mV) | first excursion (mV) | peak ratio | clamp_step | trantime (s) |
|---|---|---|---|---|---|---|---|
| tt_27c, 433 MHz | 1.690 | 1.784 | +0.367 | 3.11 | 0.0565 | 1.016 (missed) | 1090 |
| tt_27c, 915 MHz | 1.726 | 1.726 | -1.565 | 6.36 | 0.0259 | 0.466 | 1625 |
| ss_0c, 433 MHz | 1.821 | 1.823 | -0.341 | 4.02 | 0.0273 | 0.491 | 842 |
| ss_0c, 915 MHz | 1.830 | 1.830 | -0.827 | 6.63 | 0.0274 | 0.493 | 1666 |
| ff_70c, 433 MHz | no value | no value | | | | not settled before the step at 12 us (3.0 mV still to come) | 1074 |
| ff_70c, 915 MHz | not finished | | | | | | |

clamp_loop, `signoff sim signoff/kanrex.toml loop` and `signoff/kanrex_crossings.toml loop`, gave
73.0 deg at sf_27c as the worst of the nine corners (110.3, 101.0 and 105.0 deg at tt_27c, ss_0c
and ff_70c). The scratch step of v24 from a 30 kOhm source still reaches 0.08 to 0.09 at ff_70c and
sf_27c, so those corners are the ones to watch in the clamp runs at the crossings, which were not
run for v24.

**v24 is not in the macro yet.** Its DC window holds at all nine corners, and `signoff run
signoff/kanrex_crossings.toml` passed with it on commit b0753b6, but its clamp run gave no value at
ff_70c, 433 MHz, with the step at 12 us, and one 16.2 us clamp run at ss_0c, 915 MHz, took 1666 s
with eight runs at once, close to the 30 minutes that signoff allows a run. With no clamp run of
v24 settled and timed at every corner, `cells/kanrex_limiter.spice` stays at v13 and the sf_27c
case stays on the pending list. v24, the clamp run with its power step, that step judge and its
tests are in commit d3bad4f. The clamp run now steps its load instead (Benches).

### v25: nothing below the knee

v24 still coupled VOUT to the shunt gate through 1 pF at every level, and the shunt mirror copies
that current 200 times. On a 0.1 V/us ramp from 0 to 1.2 V the limiter alone sank 34, 77 and 82 uA
at tt_27c, ss_0c and ff_70c, and in the cold-start run at ss_0c it took more than the load. v25
keeps v24's DC path and changes two things.

- **One unit a side in the reference mirror.** With five units a side the mirror put about 110 fF
  of gate on rd, which a rising VOUT drags up. On a 0.1 V/us ramp the chain could not pull rd down
  fast enough, the reference current fell far below its DC value near 1.1 V, and the comparator
  tripped there at ff_70c (89 uA with the fast path removed). One unit a side keeps the same 1:1
  ratio and the same DC window, and the comparator alone then held every ramp to 0.26 uA or less
  at all nine corners.
- **The fast path is switched in by the stack's own current.** The 1 pF and its 65 kOhm now reach
  the shunt gate through an NMOS switch (XSW); while it is open the current goes to GND through
  XDUMP. XSW closes when en rises, and en rises when XMF, twice the stack current, outruns two
  reference units (XPU). That happens a little below the comparator's trip in DC. XMF looks at
  tapf, a capacitive copy of tap that follows a fast edge at once and returns to tap through XRT in
  well under a microsecond, so on an edge the switch closes before VOUT reaches the knee. The sense
  stack moved to l = 16 to pay for XMF's current at 1.3 V.

The limiter alone (`benches/limiter.sp`, `signoff sim signoff/kanrex.toml limiter --corner
CORNER` and the same bench in `signoff/kanrex_crossings.toml`, schematic) gives the rows below.
ilim and clamp_loop come from their own benches on the same cell.

| Corner | limiter_low (uA) | limiter_ramp (uA) | limiter_edge (V) | V at 1 uA (V) | V at 0.5 mA (V) | ilim (uA) | clamp_loop (deg) |
|---|---|---|---|---|---|---|---|
| tt_27c | 0.101 | 19.9 | 1.823 | 1.580 | 1.676 | 0.101 | 75.8 |
| ss_0c | 0.056 | 0.208 | 1.908 | 1.690 | 1.736 | 0.056 | 78.1 |
| ff_70c | 0.1999 | 15.2 | 1.730 | 1.430 | 1.583 | 0.1999 | 78.6 |
| ss_70c | 0.092 | 35.7 | 1.867 | 1.551 | 1.637 | 0.092 | 75.1 |
| ff_0c | 0.122 | 11.2 | 1.796 | 1.590 | 1.701 | 0.122 | 76.8 |
| sf_27c | 0.171 | 10.5 | 1.780 | 1.441 | 1.630 | 0.171 | 69.8 |
| fs_27c | 0.058 | 9.9 | 1.907 | 1.700 | 1.731 | 0.058 | 82.7 |
| ss_0c_low | 0.056 | 0.172 | 1.969 | 1.690 | 1.736 | 0.056 | 86.5 |
| ff_70c_high | 0.1999 | 20.0 | 1.693 | 1.430 | 1.583 | 0.1999 | 68.1 |

limiter_low, ilim and clamp_loop hold at all nine corners, so the sf_27c case is closed.
limiter_edge holds at eight; at ss_0c_low it reaches 1.969 V. ilim at ff_70c is 0.19987 uA, 0.13 nA
under the limit: XMF's current flows below the knee and uses up what the longer stack saved.
limiter_ramp holds only at ss_0c and ss_0c_low. At the other corners en rises on the ramp before
VOUT reaches 1.2 V: at tt_27c near 1.05 V, and at ff_70c it follows VOUT from about 0.65 V, so the
shunt draws 1.2 uA at 0.8 V and 15 uA at 1.2 V (below, Limits still missed).

**The first v25 oscillated in the clamp.** Without XFB, en followed the small dips of a clamped
VOUT near the knee and switched the fast path off and on. In the macro's clamp runs at tt_27c and
ss_0c, 433 MHz, VOUT then swung by 60 to 110 mV with a period near 2 us and never settled, and the
limiter alone fed from 8 kOhm and 2.0 to 2.2 V swung by 0.26 to 0.43 V. The 8 kOhm edge bench did
not show it, because at 3.2 V the shunt carries about 180 uA and en stays high. XFB, a weak device
from pd to GND gated by en, gives the enable a few tens of mV of hysteresis, and the 2 V runs then
settle at every corner tried (tt_27c, ss_0c, ff_70c, ss_70c, sf_27c, fs_27c). A stronger XFB
(0.42/8 um) made the DC solution of the enable path-dependent: at ff_0c it settled with en high at
1.3 V (0.206 uA), and the loop bench at fs_27c found 32 deg from an operating point with en low.

What was tried on the way, each on the limiter alone at the nine corners:

| Attempt | Result |
|---|---|
| PMOS steering pair fed by the feedforward current, tap against a copy of the reference | below 0.9 V the reference copy carries no current, so the pair steered into the shunt gate (ramp 6 to 270 uA) |
| the feedforward always on, a clamp NMOS on the shunt gate released by the detector | below about 0.7 V the clamp's gate cannot turn it on, and the feedforward lifts the shunt gate with VOUT (ramp 2 to 3 uA at 0.55 to 0.75 V) |
| release detector with a single long mirror from tap | the mirror's channel charge pumped the detector node 0.6 V above VOUT on a fast edge, and the release came at 2.2 V |
| chain holds of 8 x 8 um | ramps held, but on an edge the held chain carries five times its DC current and the enable came late (edge 2.3 to 2.75 V); after an overshoot the chain stays off and holds VOUT near 1.3 V for microseconds |
| an hvt PMOS at the enable's input | limiter_ramp held at all nine corners, limiter_edge 2.07 to 2.24 V |
| enable made regenerative (a latch) | bistable over 1.1 to 1.4 V in DC, where the latched state draws 0.1 uA more (limiter_low 0.23 to 0.37 uA) |
| a rate path (the dump current mirrored onto the enable node) | edges held, the ramp path opened at 1 uA of feedforward current |
| v25 without XFB | edge, DC window, ilim and loop at all nine corners, ramp at two, but it oscillated in the clamp (above) |
| v25 (cell) | DC window, ilim and loop at all nine corners, edge at eight, ramp at two |

### v25 in the macro

Clamp runs with v25 (`signoff sim signoff/kanrex.toml clamp --corner CORNER`, extracted rectifier
and bias network, six runs at once). The load step of 25 uA comes at 11 us at 433 MHz and at 8 us
at 915 MHz, because at ff_70c, 433 MHz, VOUT still crept by 3 mV at 8 us; the runs end 4 us later.
To save CI time the 915 MHz step was then moved to 7 us (run 11 us).
Trantime is each run's `rusage` figure, with six to eight runs on the machine.

| Corner, band | clamp (V) | stress (V) | first excursion of the step (mV) | clamp_step | trantime (s) |
|---|---|---|---|---|---|
| tt_27c, 433 MHz | 1.693 | 1.800 | no value: VOUT not settled 4 us after the step | no value | 307 to 326 |
| tt_27c, 915 MHz | 1.712 | 1.739 | 5.23 | no value (under 20 mV) | 527 to 548 |
| ss_0c, 433 MHz | 1.836 | 1.836 | 2.99 | no value (under 20 mV) | 307 to 326 |
| ss_0c, 915 MHz | 1.849 | 1.849 | 2.98 | no value (under 20 mV) | 527 to 548 |
| ff_70c, 433 MHz | 1.287 | 1.651 | no value: still 0.25 mV to come before the step | no value | 307 to 326 |
| ff_70c, 915 MHz | 1.504 | 1.621 | 9.91 | no value (under 20 mV) | 527 to 548 |

clamp and stress hold at every corner and band, and each run stays within 600 core-seconds. With the
fast path switched in, the clamped loop is stiff: 25 uA moves VOUT by 3 to 10 mV at its first
excursion, and at tt_27c, 433 MHz, the macro's surplus at 0 dBm is only about 30 uA (a 30 uA step
there pulled VOUT out of the clamp to 1.555 V), so no load step that stays in the clamp reaches the
20 mV the judge needs. At ff_70c, 433 MHz, VOUT sits at 1.29 V, below the limiter's knee, so the
limiter is not in the loop at all (the core's loss at that swing, a separate finding). clamp_step
stays on the pending list with these figures.

Cold start with v25 (`signoff sim signoff/kanrex.toml coldstart --corner CORNER`, extracted
blocks; these runs used v25 before XFB was added, which changes nothing below the knee):

| Corner | 433 MHz (V) | 915 MHz (V) | after the RF gap, 433 MHz (V) |
|---|---|---|---|
| tt_27c | 1.513 | 1.468 | 1.512 |
| ss_0c | 1.236 | 1.458 | |
| ff_70c | 1.361 | 1.335 | 1.361 |

coldstart now holds at every corner and both bands, against 0.790 and 0.865 V at ss_0c with v13.
`make coldstart-power` was not rerun, so the lowest cold-start power against the tuned
sensitivity is not known for v25.

Clamp runs across a mode change (`make clamp-modes`, `sweeps/clamp_modes.toml`, 433 MHz, 0 dBm
available, 1 MOhm, extracted blocks, outside CI): a 2 us RF gap at 5 us, and BAND open until 5 us
and grounded after. "Before" is the peak before 5 us.

| Corner, mode | peak before (V) | peak after (V) | stress (V) |
|---|---|---|---|
| ss_0c, RF gap | 1.836 | 1.840 | 2.048 (bank, xinvp and xclampshunt) |
| ss_0c, BAND change | 1.787 | 1.868 | 1.905 |
| ff_70c, RF gap | 1.269 | 1.295 | 1.655 |
| ff_70c, BAND change | 1.528 | 1.456 | 1.657 |

VOUT stays under 1.95 V in all four, but after the RF gap at ss_0c a device in the bank's VG pump
sees 2.048 V between its terminals when the RF returns, over the 1.95 V stress limit. The stress
row's own run (from 0 V) does not show it.

### The edge at ss_0c_low: a larger divider

v25 gave 1.969 V on the edge bench at ss_0c_low against 1.908 V at ss_0c. The two corners differ
only in the resistor and capacitor corners, and the limiter has three kit resistors or capacitors
on its fast path: XCff, XRff and the divider XCup and XCdown that makes tapf. A larger XCff
(24 x 24 and 26 x 26 um) moved no edge by more than 1 mV, so the feedforward's size is not what
limits the edge. The enable is. A larger XCup alone (11 x 11 um, a copy nearer 0.55 of VOUT) cut
the edge to 1.61 to 1.85 V but opened the enable on the slow ramp at ss_0c (6.2 uA). Keeping the
ratio and making both capacitors larger against the fixed gate and junction load on tapf gave the
rows below (limiter alone, schematic, `signoff sim` at the nine corners):

| Divider | limiter_edge, worst (V) | limiter_edge at ss_0c / ss_0c_low (V) | limiter_ramp at ss_0c / ss_0c_low (uA) |
|---|---|---|---|
| 10 x 10 um (v25) | 1.969 | 1.908 / 1.969 | 0.208 / 0.172 |
| 12 x 12 um | 1.907 | 1.872 / 1.907 | 0.216 / 0.182 |
| 13 x 13 um | 1.873 | 1.870 / 1.873 | 0.701 / 0.184 |

The cell now has 12 x 12 um, which keeps the ramp at ss_0c where it was. limiter_low, ilim and the
knees do not move (DC), limiter_ramp at the other seven corners stays between 10 and 36 uA, and
clamp_loop reads 72.0, 75.4 and 74.5 deg at tt_27c, ss_0c and ff_70c (75.8, 78.1 and 78.6 deg
before). Clamp runs of the macro at 433 MHz with it settle before the step at tt_27c (peak
1.692 V) and ss_0c (1.834 V, against 1.836 V with v25), so the larger copy did not bring back the
enable's oscillation in the clamp.

### v26: a compensated comparator in place of the fast path

**v25 oscillated at its knee while its fast path was off.** With the RF raised slowly from -10 to
-7 dBm available (433 MHz, tt_27c, 100 kOhm || 20 pF) the macro's VOUT swung by 289.9 mV near
1 MHz (`kneeramp`, ten-period means over the last 4 us). The loop bench of commit 9b2105a, fed
from a current source into 1 MOhm || 20 pF and judged every 10 mV from 1.40 to 1.80 V and every
1 mV where the limiter sinks 0.3 to 30 uA, on both DC branches of the enable, gave -69.3 / -82.7 / -57.7 deg at tt_27c / ss_0c / ff_70c and -44.9 to
-84.6 deg at the crossings. The enable rose only once the shunt already sank tens to hundreds of
uA, and below that only the comparator drove the shunt gate. The comparator runs on about a
ten-thousandth of the shunt current, so its mirror node n1 and the shunt gate sg are two poles
that fall with that current, and near the knee both sat under the crossover that the 20 pF output
sets. clamp_loop did not see it, because at 1.9 V the enable is high and the fast path carries the
loop.

**Fix.** A 0.2 pF MIM from n1 to sg (Miller) makes n1 the dominant pole and moves sg out to
gm(XP4) / C(sg), and 1 MOhm of xhigh_po from sg to GND keeps 1 uS on the shunt gate where the
shunt starts to conduct. The comparator is then stable on its own, so the 1 pF / 65 kOhm
feedforward, its switch and the enable (tap copy divider, XMF, XPU, XI, XEN, XFB) were removed.
The resistor takes 0.45 uA from XP4 before the shunt turns on, which moves the knees up by 25 to
30 mV, and it also drains what a slow VOUT ramp couples into sg, so limiter_ramp is now met.

The limiter alone (schematic, `signoff sim` of loop, ilim and limiter at the nine corners; ilim equals limiter_low at each):

| Corner | knee_loop (deg) | clamp_loop (deg) | ilim (uA) | limiter_ramp (uA) | limiter_edge (V) | V at 1 uA / 0.5 mA (V) |
|---|---|---|---|---|---|---|
| tt_27c | 53.8 | 82.5 | 0.074 | 0.35 | 1.649 | 1.605 / 1.695 |
| ss_0c | 54.0 | 80.3 | 0.045 | 0.23 | 1.745 | 1.714 / 1.769 |
| ff_70c | 56.5 | 84.1 | 0.124 | 0.58 | 1.539 | 1.460 / 1.605 |
| ss_70c | 57.3 | 81.5 | 0.064 | 0.48 | 1.618 | 1.579 / 1.658 |
| ff_0c | 50.9 | 83.5 | 0.089 | 0.34 | 1.693 | 1.611 / 1.719 |
| sf_27c | 56.4 | 85.0 | 0.115 | 0.32 | 1.692 | 1.465 / 1.643 |
| fs_27c | 53.5 | 79.2 | 0.045 | 0.35 | 1.755 | 1.727 / 1.777 |
| ss_0c_low | 52.8 | 80.1 | 0.045 | 0.26 | 1.780 | 1.720 / 1.780 |
| ff_70c_high | 57.3 | 83.9 | 0.124 | 0.91 | 1.529 | 1.454 / 1.596 |

In every case the worst knee point is where the limiter sinks about 1 uA. ilim at ff_70c fell from
0.19987 uA to 0.124 uA, because the enable's comparator and its leak are gone.

What was tried on the way, on the limiter alone. Up to the row marked (*) the grid was every
2 mV from 1.55 to 1.75 V and the figures are the worst of tt_27c, ss_0c, fs_27c and ff_0c; from
there on it is the grid above.

| Attempt | Result |
|---|---|
| a shunt-gate copy (1 um) pulling the enable's node pd, XFB kept | en rose below the knee, but the DC solution at 1.3 V landed with en high at ss_0c (0.114 uA) and limiter_ramp at ss_0c rose from 0.22 to 1.95 uA |
| the same, 0.5 um | ilim 0.262 uA at ff_70c from the en-high state |
| XFB removed (en single-valued in DC), XI at l = 0.5 um (12 nA less leak at ff_70c), copy 5 um | 4.1 deg at tt_27c where en sits half way, -23.7 deg at fs_27c with en still low at 0.85 uA; fed from a current source 3 uA over its load at tt_27c, VOUT swung from 1.49 to 1.68 V |
| the enable's comparator given a lead (XMF wider, or XPU three units in series) | ilim 0.220 and 0.231 uA at ff_70c |
| bleed XNB at l = 4 um, 2 pF feedforward, XP4 halved, a 20 um copy, a regenerative enable gated by sg | -12 to -21 deg at tt_27c; XP4 halved moved the 0.5 mA knee up by 75 mV |
| 0.25 or 0.5 pF from VOUT to n1 | limiter_edge 2.2 to 2.9 V |
| 1 MOhm, 500 kOhm or 250 kOhm from sg to GND | 24, 34 and 39 deg at tt_27c; 500 and 250 kOhm moved the 0.5 mA knee up by 66 and 125 mV |
| 1 MOhm and 0.1, 0.2 or 0.4 pF from n1 to sg, fast path kept | 43, 54 and 68 deg (*) |
| 1 MOhm and 0.4 pF, fast path kept | -27.1 deg at 1.609 V, tt_27c, the one 1 mV point where en sits half way; fed 2.45 uA over its load VOUT toggled en and swung 4 mV |
| the same with the switch held open, then with the fast path removed | 67.9 and 63.7 deg or more, edge 1.755 V or less |

**0.4 pF recovered too slowly.** After a fast edge the shunt turns on before VOUT reaches the
knee, and the comparator then recovers at the few tens of nA by which the reference and the stack
differ, into the Miller capacitor. Fed from 8 kOhm and a 2.2 or 3.2 V step, the limiter alone took
7.7 to 9.8 us to settle within 2 mV with 0.4 pF, and in the macro four of the six clamp runs at
the CI corners had not settled before their step (2.2 to 8.9 mV still to come). With 0.2 pF it
takes 5.3 to 5.7 us (2.2 V step), and the clamp runs at tt_27c (both bands), ss_0c and ff_70c (915 MHz)
settled: clamp 1.622, 1.629, 1.731 and 1.497 V, stress 1.800 V or less. 0.13 pF settled in 4 us
but gave 44.4 deg at ff_0c, and 0.1 pF with 500 kOhm in series settled in 3.0 to 3.6 us with 40.8
to 45.2 deg.

In the macro with 0.4 pF (`signoff sim` at the CI corners) knee_ramp read 0.18 / 1.91 / 0.22 mV
and coldstart 1.33 V or more at both bands. With 0.2 pF, in the CI run of f267a42, knee_ramp read
2.0 mV at tt_27c: the ten-period means fall steadily by 2 mV over the judged 4 us, the
comparator's recovery once the ramp ends, with no swing. The other figures of the cell as built are
those of the CI run in the README.

### v27: a kick on a fast rise

**VOUT passes 1.95 V when the RF returns after a gap.** The gap bench (`benches/gap.sp`: the clamp
run's source and load, every node from 0 V, the RF off at 5 us and back after 2 or 5 us with 10 ns
edges) gives at ss_0c, extracted core and bias network (`signoff sim signoff/kanrex.toml gap
--corner ss_0c`): 1.937 / 2.070 V at 433 MHz and 1.957 / 2.125 V at 915 MHz after 2 / 5 us.
Fed from 8 kOhm, the limiter alone stepped from its DC state at 1.3 V to 3.2 V reaches 2.636 /
2.744 / 2.488 V at tt_27c / ss_0c / ff_70c (limiter bench, schematic), against 1.649 / 1.745 /
1.539 V from 0 V. Both rows were added to the pending list with these figures (CI run of aa4d0bc,
which also gave 1.752 / 1.789 V at 433 MHz and 1.840 / 1.980 V at 915 MHz at tt_27c).

**Cause.** A direct ngspice run of the gap deck with probes on the limiter (433 MHz, ss_0c, 2 us
gap; peak 1.924 V against 1.937 V from `signoff sim`, whose start-up file also sets
ngbehavior=hsa) shows two parts. In the gap the comparator stays in its active region (VOUT less n1
0.86 to 0.92 V) and the shunt gate sg falls only from 0.67 to 0.16 V in 2 us, so the shunt drains
VOUT from 1.72 to 1.33 V. When the RF returns, n1 follows VOUT and sg follows n1 through the
0.2 pF Miller capacitor, at about 0.8 V per volt of VOUT, and the shunt takes the rectifier's
surplus only once sg is near 0.6 V, at 1.92 V. Below the knee the reference lifts n1 toward VOUT
(after 5 us, and in DC at 1.3 V where n1 sits 9 mV below VOUT), and n1 must first come about 1 V
down, pulled only by the stack copy's fraction of a microamp. From 0 V n1 starts low, which is why
the rows that start from 0 V hold.

**What was tried**, on scratch copies of the cell: the limiter bench at tt_27c, ss_0c and ff_70c,
and at ff_70c_high where limiter_ramp has least room (0.910 uA now); loop and gap benches where
named. "edge from 1.3 V" is tt_27c / ss_0c / ff_70c.

| Attempt | Result |
|---|---|
| 0.05 to 0.4 pF from VOUT to sg | edge from 1.3 V 2.43 to 2.74 V: sg's own 0.4 pF and the Miller capacitor divide the step |
| 0.8, 1.6 and 3.2 pF from VOUT to sg | edge 2.46, 2.34 and 2.22 V at tt_27c; limiter_ramp 0.69, 0.83 and 1.30 uA at ff_70c |
| 0.25 to 1 MOhm in series with the Miller capacitor | edge 2.40 to 2.56 V at tt_27c; knee_loop 42.2 deg at ss_0c with 1 MOhm |
| the stack copy's gate lifted by a high-pass of VOUT | limiter_ramp 4.9 to 2000 uA: below the knee the reference exceeds the stack copy by a small ratio |
| an lvt NMOS on n1 whose gate is a high-pass of VOUT (0.8 pF, 1 MOhm) | edge 1.95 / 2.00 / 1.89 V; in the macro it fires at start-up, holds n1 at 0 V and leaves VOUT near 1.0 V for more than 2 us (gap runs at ss_0c: VOUT at most 1.13 V before the gap) |
| the same, its gate biased from a copy of the reference | edge 1.69 to 1.75 V, but the high-pass current flows into the bias diode: limiter_ramp 660 to 5800 uA |
| a second shunt mirrored 100 times from a diode fed by 2 pF, with a 500 kOhm threshold | edge 2.25 to 2.40 V; gap at ss_0c, 433 MHz: 1.937 / 2.058 V, because the diode node must first rise by its threshold |
| an lvt kick pulling a PMOS that drives sg | edge 2.02 to 2.33 V: sg's rise lifts n1 through the Miller capacitor and the comparator lags further |
| the kick in series with a copy of the stack | edge 1.94 to 2.35 V |
| a PMOS diode biased by a stack copy, fed by a capacitor and mirrored into sg | limiter_low 0.202 uA at ff_70c, edge 1.97 to 2.42 V |
| the reference fed into n1 through a wide hvt diode, so that n1 cannot rise to VOUT | limiter_low up to 78 uA at ff_70c and the 1 uA knee 0.3 to 0.45 V lower |
| the lvt kick through an lvt diode, so that n1 stays above about 0.4 V, with the kick's gate reset by sg | edge 1.93 / 1.99 / 1.88 V; gap at ss_0c 1.903 / 1.814 V (433 MHz, 2 / 5 us) and 1.926 V (915 MHz, 2 us), but limiter_ramp 1.415 uA at ff_70c_high, and after the start-up kick VOUT recovers from 1.38 V at about 0.12 V/us (433 MHz, ss_0c, with a 4 um reset device) |
| the same with 0.39 pF and 1.5 MOhm, and 660 kOhm in place of the 1 MOhm on sg | limiter_ramp 0.904 uA at ff_70c_high, knee_loop 56.2 to 62.0 deg (tt_27c, ss_0c, ff_70c, ff_0c), edge 2.08 V at ss_0c; gap at ss_0c, 915 MHz, 2 us: 1.957 V, unchanged |

| the lvt kick through the lvt diode with a 0.39 pF / 750 kOhm high-pass, XK 10 um, and 750 kOhm on sg | limiter_ramp 0.942 uA at ff_70c_high, edge 2.034 V at ss_0c; gap at ss_0c 1.922 / 1.879 V (433 MHz) and 1.942 / 1.887 V (915 MHz); the 915 MHz clamp runs at ss_0c and tt_27c had not settled at the 7 us step (4.8 and 3.3 mV to come) |
| the same with XK's body tied to its gate (v27) | limiter_ramp 0.952 uA at ff_70c_high, edge 1.915 / 1.974 / 1.857 V; gap at ss_0c, 2 us: 1.893 V (433 MHz) and 1.909 V (915 MHz) |

A kick without a bias fires only once VOUT has risen by its threshold (0.45 to 0.6 V at ss_0c);
one biased from the reference draws from the nanoamp currents that keep the comparator off below
the knee, and fails limiter_ramp. The kick that was kept has no bias, and its high-pass is short
(0.3 us) so that a 0.1 V/us ramp lifts its gate by only 30 mV.

**v27.** A 0.39 pF MIM (XCk) and 750 kOhm (XRk) make kb a high-pass of VOUT. On a rise faster than
about 1.5 V/us kb reaches the threshold of XK, an lvt NMOS whose body is tied to its gate, and XK
pulls n1 down through XFL, an lvt diode that keeps n1 above about 0.4 V. That turns XP4 fully on
whatever state the comparator was left in, and XKX, gated by sg, resets kb once the shunt gate is
up. XFL also blocks the kick while n1 is low, as early in a cold start. The shunt-gate resistor
XRsg falls from 1 MOhm to 750 kOhm: the kick's leakage otherwise took limiter_ramp at ff_70c_high
over 1 uA (1.415 uA with a 0.8 pF / 1 MOhm high-pass), and 750 kOhm lowers it from 0.910 to
0.759 uA without the kick. With both changes the 0.5 mA knee is about 10 mV higher and knee_loop
3 to 4 deg higher.

The limiter alone with v27 (schematic, `signoff sim` of the limiter, loop and ilim benches at the
nine corners; ilim equals limiter_low at each):

| Corner | knee_loop (deg) | clamp_loop (deg) | limiter_low (uA) | limiter_ramp (uA) | limiter_edge (V) | limiter_edge_dc (V) | V at 1 uA / 0.5 mA (V) |
|---|---|---|---|---|---|---|---|
| tt_27c | 57.3 | 82.5 | 0.074 | 0.46 | 1.660 | 1.915 | 1.611 / 1.706 |
| ss_0c | 57.0 | 80.0 | 0.045 | 0.33 | 1.750 | 1.974 | 1.719 / 1.780 |
| ff_70c | 60.3 | 84.1 | 0.124 | 0.68 | 1.552 | 1.857 | 1.466 / 1.617 |
| ss_70c | 60.8 | 81.6 | 0.064 | 0.58 | 1.630 | 1.920 | 1.586 / 1.670 |
| ff_0c | 54.6 | 83.4 | 0.089 | 0.44 | 1.676 | 1.915 | 1.613 / 1.729 |
| sf_27c | 60.0 | 85.2 | 0.115 | 0.42 | 1.578 | 1.884 | 1.471 / 1.651 |
| fs_27c | 57.1 | 78.5 | 0.045 | 0.47 | 1.769 | 1.938 | 1.732 / 1.791 |
| ss_0c_low | 56.5 | 79.5 | 0.045 | 0.35 | 1.764 | 1.982 | 1.722 / 1.795 |
| ff_70c_high | 60.8 | 84.1 | 0.124 | 0.95 | 1.538 | 1.849 | 1.459 / 1.604 |

limiter_edge_dc still fails at ss_0c and ss_0c_low: its source rises at about 12 V/us, and VOUT is
near 1.7 V before the kick turns on. The macro's return after a gap rises at about 3 V/us.

At 0 dBm the kick also fires during start-up: VOUT stops near 1.4 V at 0.5 us and creeps to the
clamp level in about 4 us, about 1.5 us later than with v26 (433 MHz, ss_0c; a probe of the cell
before XK's body was tied to its gate). The 915 MHz clamp
runs then had not settled at their 7 us step (3.3 and 4.8 mV to come at tt_27c and ss_0c, with the
cell before XK's body was tied to its gate), so the 915 MHz step moved to 9 us (run 13 us); with
it the runs at tt_27c, ss_0c and ff_70c settled, with clamp 1.640 / 1.740 / 1.510 V and stress
1.739 / 1.803 / 1.620 V. coldstart at ss_0c reads 1.340 V (433 MHz) and 1.461 V (915 MHz), as
before.

### v27 settled below the knee

**0 dBm arriving below the knee passes 1.95 V.** The rise bench (`benches/rise.sp`: the clamp run's
source and load, VOUT held at v0 in the operating point with no RF, then let go as 0 dBm available
arrives) gives with v27 (`signoff sim signoff/kanrex.toml rise`, extracted core and bias network):

| Case | tt_27c 433 / 915 MHz (V) | ss_0c 433 / 915 MHz (V) | ff_70c 433 / 915 MHz (V) |
|---|---|---|---|
| from 1.3 V, 10 ns (rf_rise) | 1.798 / 1.975 | 2.007 / 1.979 | 1.547 / 1.893 |
| from 1.5 V, 10 ns (rf_rise) | 1.799 / 2.129 | 2.194 / 2.199 | 1.502 / 1.548 |
| from 1.3 V, RF amplitude rising over 3 us (rf_ramp) | 1.822 / 2.052 | 1.932 / 2.238 | 1.466 / 1.844 |

The limiter alone, fed through 8 kOhm from a source held at 1.3 V and then rising to 3.2 V over
1 us, reaches 2.092 / 2.104 / 2.016 V at tt_27c / ss_0c / ff_70c and up to 2.429 V at ss_0c_low
(limiter bench, schematic). Scratch runs of the same source rising over 3, 10 and 30 us reach
2.373, 2.163 and 2.010 V at ss_0c, so no rise rate is safe.

**Cause.** In DC below the knee the reference mirror holds n1 within 10 to 70 mV of VOUT and sg at
0 V. At ss_0c XP4 needs VOUT less n1 of about 0.95 V to drive the shunt gate, and then sg must
slew 0.6 V through the 0.2 pF Miller capacitor. Both are driven only by the stack copy's excess
over the reference, which at ss_0c is 7.7 against 30 nA at 1.3 V and 267 against 189 nA at 1.95 V:
the two branches differ by a factor of two for every 0.23 V, so at 1.95 V the comparator has
about 80 nA to work with. On the 30 us rise at ss_0c, VOUT passes the 1 uA knee (1.72 V) at about
7 us, n1 is still only 0.52 V under VOUT at 1.84 V, and sg reaches 0.5 V at 13 us with VOUT at
2.0 V. The kick fires only on rises faster than about 1.5 V/us.

### v28: a pre-biased mirror node and an idling kick

v28 changes three things in v27 and keeps the stack, the reference, the gain pair, the Miller
capacitor and the shunt mirror. The 1 uA point of the DC knee moves down by 46 mV at most
(ss_0c_low) and the 0.5 mA point by 13 mV at most.

- **n1 pre-bias.** XMO0 now feeds n1 through XPB, an lvt PMOS diode (0.42/4). Below the knee n1
  rests one lvt diode drop (0.2 to 0.6 V) under VOUT instead of within 10 to 70 mV of it, so a rise
  has less to pull down before XP4 conducts. At the knee XMO0 still has 0.13 V or more across it.
- **Kick idle bias.** XRk now returns kb to vb instead of GND. vb is an lvt diode (XKR, four times
  XK, same length and body tie) fed by XMO1, a 0.42/8 copy of the reference mirror, so kb idles
  0.1 to 0.2 V under the point where XK pulls hard and XK idles at about 2.5% of the reference
  current. The kick now fires after a few tens of mV of rise at any rate, not after 0.4 V of a rise
  faster than 1.5 V/us. XKX, now lvt and 10 um wide, holds kb at GND once sg rises, which also
  removes the idle bias while the shunt conducts, so the loop near the knee is the comparator's
  own.
- **Cold-start lift.** XCu (6 x 6 um MIM, about 80 fF) from VOUT to n1. Early in a cold start the
  reference is still weak and n1 trails VOUT by about 0.75 V at 1.2 V (0.1 V/us ramp, ff_70c), which
  leaves XP4 half on. With the kick's idle bias limiter_ramp had gone to 1.25 uA at ff_70c_high;
  XCu drags n1 up on the slow ramp and brings it to 0.91 uA. A fast edge is left to the kick.

The limiter alone with v28 (schematic, limiter bench, a scratch deck for the 3, 10 and 30 us rises
and for the rises from 1.5 V, and the loop bench, all by ngspice or `signoff sim` at the nine
corners). "1.3 V" and "1.5 V" are the DC start of the 8 kOhm source, followed by its rise time.

| Corner | limiter_low (uA) | limiter_ramp (uA) | limiter_edge (V) | 1.3 V, 10 ns / 1 us (V) | 1.3 V, 3 / 10 / 30 us (V) | 1.5 V, 10 ns / 1 us (V) | V at 1 uA / 0.5 mA (V) | knee_loop / clamp_loop (deg) |
|---|---|---|---|---|---|---|---|---|
| tt_27c | 0.088 | 0.31 | 1.651 | 1.772 / 1.652 | 1.673 / 1.703 / 1.710 | 1.857 / 1.786 | 1.600 / 1.698 | 57.1 / 91.4 |
| ss_0c | 0.062 | 0.13 | 1.735 | 1.843 / 1.735 | 1.739 / 1.743 / 1.773 | 1.896 / 1.776 | 1.691 / 1.766 | 58.0 / 92.3 |
| ff_70c | 0.139 | 0.74 | 1.547 | 1.733 / 1.661 | 1.661 / 1.661 / 1.600 | 1.744 / 1.629 | 1.460 / 1.612 | 60.2 / 91.5 |
| ss_70c | 0.076 | 0.44 | 1.619 | 1.787 / 1.672 | 1.654 / 1.686 / 1.687 | 1.898 / 1.809 | 1.571 / 1.661 | 60.6 / 92.5 |
| ff_0c | 0.106 | 0.29 | 1.668 | 1.749 / 1.668 | 1.683 / 1.733 / 1.720 | 1.837 / 1.774 | 1.593 / 1.722 | 54.3 / 90.8 |
| sf_27c | 0.149 | 0.33 | 1.606 | 1.739 / 1.605 | 1.592 / 1.606 / 1.569 | 1.726 / 1.631 | 1.452 / 1.641 | 60.0 / 91.3 |
| fs_27c | 0.057 | 0.33 | 1.762 | 1.784 / 1.762 | 1.770 / 1.796 / 1.836 | 1.897 / 1.823 | 1.711 / 1.785 | 57.5 / 91.9 |
| ss_0c_low | 0.062 | 0.12 | 1.750 | 1.823 / 1.750 | 1.761 / 1.771 / 1.793 | 1.878 / 1.788 | 1.675 / 1.781 | 57.1 / 88.6 |
| ff_70c_high | 0.139 | 0.91 | 1.533 | 1.740 / 1.644 | 1.620 / 1.645 / 1.604 | 1.721 / 1.626 | 1.452 / 1.599 | 60.4 / 94.1 |

The costs: the limiter draws 49.5 nA at 1.2 V at tt_27c (39.5 nA with v27), limiter_low at sf_27c
rose from 0.115 to 0.149 uA, and the 1 uA knee at ss_0c, fs_27c and ss_0c_low is 20 to 46 mV
lower. The
tightest edge is the 10 ns rise from 1.5 V, 1.896 to 1.898 V at ss_0c, fs_27c and ss_70c.

**What was tried**, on scratch copies of the cell with the columns above at the nine corners.
Three ways were followed at once: a kick that fires on any rise, a rest state nearer the active
one, and more comparator current where it matters.

| Attempt | Result |
|---|---|
| a long high-pass on kb (0.8 pF, 7.5 MOhm) and an n1 floor of a 0.42/1 NMOS diode | slow rises much better (3 us from 1.3 V, ss_0c: 1.84 V), fast ones worse (10 ns from 1.5 V: 2.20 V), limiter_ramp 1.66 uA |
| the same with the lvt floor, without and with a pre-bias of n1 | 10 ns from 1.5 V 2.05 V, the rest 1.98 V or less, but limiter_ramp 113 to 164 uA at ff_70c |
| NMOS floors of 0.42 to 2 um, XKX lvt or wider | limiter_ramp 1.6 to 7.1 uA at ff_70c_high |
| a pfet_01v8 diode in series with XMO0 | XMO0 stays in triode and the comparator no longer trips |
| an lvt PMOS diode in series with XMO0, 1/1 and 0.42/4 (kept) | 30 us rise at ss_0c 1.93 and 1.87 V, 10 ns from 1.5 V 2.09 V, knee 20 mV lower |
| a kick fed as a current from a copy of the reference, no resistor | slow rises 1.81 V or less, but a dead zone returns: 10 ns from 1.5 V 2.06 to 2.22 V |
| kb idling on a diode at 10% of the reference current | edges met almost everywhere, but the 1 uA knee 0.1 V lower, limiter_low up to 0.44 uA |
| kb idling at 1 to 4% of the reference current | edges 1.95 V or less, limiter_ramp 2.5 to 6.3 uA: XMO1's gate loads rd and the kick fires early in a cold ramp |
| the same with XKX lvt 10 um, XMO1 0.42/4 or 0.42/8, higher floors | the knees back on v27's, limiter_ramp still 1.1 to 2.3 uA |
| XCu from VOUT to n1, 4 x 4 um, with a 2 um NMOS floor | every row met, worst edge 1.946 V (10 ns from 1.5 V, ss_0c), knee_loop 55.0 deg or more; macro at ss_0c: rf_gap 1.893 to 1.930 V |
| the same with the lvt floor back | edges 1.891 V or less, limiter_ramp 1.25 uA |
| a 6 um NMOS floor | edges 1.901 V or less, limiter_ramp 0.992 uA |
| the lvt floor with XCu 6 x 6 um (v28) | as in the table above |
| an NMOS in series with XMO0, gate at VOUT, so n1 rests one NMOS gate drop under VOUT, kick as in v27 | 10 to 330 mV lower on every edge, but 2.183 V (1 us from 1.5 V) and 2.110 V (3 us from 1.3 V) at ss_0c; limiter_low 0.146 uA at ff_70c |
| the same with XCM 0.13 or 0.1 pF | 10 to 30 mV more off the edges; knee_loop 48.5 and 45.2 deg at ff_0c, rf_gap 1.946 V at ss_0c (915 MHz, 2 us) |
| XRsg returned to a large NMOS diode so sg rests nearer the shunt's threshold | limiter_low 0.379 uA at ff_70c, or limiter_ramp 1.2 to 3.9 uA |
| a second stack and reference copy on a small node n2, tripping 20 to 40 mV above the knee, whose PMOS lifts a second kick | 3, 10 and 30 us rises 1.923 V or less, but 10 ns and 1 us still 1.95 to 2.15 V at ss_0c and limiter_ramp 1.094 uA at ff_70c_high; with n2 tripping below the 1 uA knee knee_loop fell to -55.6 deg |

In the macro (`signoff sim signoff/kanrex.toml` of the rise, clamp, coldstart, kneeramp and
loop benches at tt_27c / ss_0c / ff_70c, extracted core and bias network, cell as committed):

| Row | tt_27c | ss_0c | ff_70c | v27 at ss_0c |
|---|---|---|---|---|
| rf_rise, from 1.3 V (433 / 915 MHz) | 1.652 / 1.674 V | 1.740 / 1.750 V | 1.546 / 1.656 V | 2.007 / 1.979 V |
| rf_rise, from 1.5 V (433 / 915 MHz) | 1.751 / 1.796 V | 1.805 / 1.816 V | 1.500 / 1.533 V | 2.194 / 2.199 V |
| rf_ramp (433 / 915 MHz) | 1.609 / 1.631 V | 1.707 / 1.717 V | 1.466 / 1.640 V | 1.932 / 2.238 V |
| clamp (worst band) | 1.632 V | 1.725 V | 1.505 V | 1.740 V |
| stress (worst band) | 1.800 V | 1.820 V | 1.651 V | 1.820 V |
| coldstart (worst band) | 1.467 V | 1.341 V | 1.334 V | 1.339 V |
| knee_loop / clamp_loop | 57.1 / 91.4 deg | 58.0 / 92.3 deg | 60.2 / 91.5 deg | 57.0 / 80.0 deg |

rf_gap (`signoff sim` of the gap bench, same cells) reads 1.733 / 1.728 V (433 MHz) and 1.810 /
1.776 V (915 MHz) at tt_27c, 1.904 / 1.885 V and 1.925 / 1.900 V at ss_0c, and 1.306 / 1.340 V and
1.649 / 1.570 V at ff_70c, after the 2 / 5 us gap. The worst, 1.925 V at ss_0c, 915 MHz, after
2 us, is 16 mV above v27's.

knee_ramp reads 6.71 mV at tt_27c (2.57 mV with v27). The ten-period means fall steadily from
1.6203 to 1.6136 V over the judged 4 us with a ripple under 1 mV that dies away, so the loop is
still settling from the ramp and does not swing.

## Bank and VG pump

**The pump stalled at 0.33 V (ss_0c) and 0.03 V (tt_27c).** nfet_03v3_nvt at L = 0.5 um has its
threshold below zero, so the pump diodes conducted both ways. At L = 0.9 um the threshold is near
0.1 V with 64 to 75 mV a decade. The weaker nfet_05v0_nvt reached only 0.37 V in 10 us.

**Ten stages stalled near 0.6 V at ss_0c.** At 0.115 V a pin, the mistuned cold-start amplitude,
ten stages of 1 um diodes gave too little open-circuit gain. The pump has 14 stages of 2 um diodes
and 27 fF couplings. Alone it lifts VG to about 0.65 V at the mistuned amplitude. Near the switch
threshold the half-closed switches retune the tank more than they damp it, so the pins jump and VG
reaches its clamp about 1 us later. From every node at 0 V with BAND grounded at -10.5 dBm
available, VG is within 5% of its clamp after 4.6 us at ss_0c and 1.9 us at tt_27c, in the bank's
own fixture with a 2.5 kOhm and 0.3 pF core stand-in.

**A diode-stack clamp was too soft.** Three diodes give about 200 mV a decade, while 0 dBm needs
about 50 times the weak-signal current within 0.15 V. The stack now sets the gate of a 480 um shunt,
which gives about 50 mV a decade. An 80 um shunt let VG reach 2.06 V at 0 dBm.

**The wide shunt held VG at 1.43 V for more than 10 us.** Its gate-drain capacitance kicked the
sense node on every fast VG rise and the sink bled it slowly. A stronger sink and small stack
devices fixed it. A 1 pF capacitor on the sense node instead made VG overshoot to 2.13 V.

**The first keeper lost the start-up race with BAND open.** A pfet_01v8 0.42/2 keeper was far
weaker than the inverter's lvt pfet, so `sw` rose with VG and the bank closed at 915 MHz. A
pfet_01v8_lvt 0.42/1 keeper wins the race when BAND carries only the cell's own capacitance.

**On-state loss is 0.85 dB at ss_0c against a 0.6 dB budget.** The lvt switch reaches Ron*Coff of
0.45 to 0.5 ps, and 0.6 dB with 1.95 pF and 2.5 kOhm a pin needs Ron = 2.2 Ohm, which would raise
the off capacitance above 0.15 pF. The loss is carried in the sensitivity figures.

**The bank took 47% of the delivered power at the 1 V point.** The first-cut bank has one switch
from each bank capacitor to GND and a 14-stage pump that burns its surplus in the VG clamp. A
rebuilt bank was designed and measured on the schematic, and is not in the macro yet (see "Limits
still missed" for why). Its netlist and search changes are in commit 3704e60. It had one floating lvt switch (480 um) between the two drain nodes, which
the differential current sees as Ron/2 a side, two 24 um switches from the drain nodes to GND for
the common mode, and a drain lift that held the drain nodes near 0.4 V with BAND open. Once the
decode had settled, the lowest pump node pairs were shorted, which left six stages at 433 MHz and
four at 915 MHz, so VG sat below the clamp's knee. Probed scratch runs of the whole macro with VOUT
held at 1 V (trapezoidal, 40 points a period) gave the rebuilt bank's share of the delivered power:

| Band, corner | Switch | Pump, clamp and decode | Total | Budget |
|---|---|---|---|---|
| 433 MHz, tt_27c | 14.6% | 5.1% | 19.6% | 25% |
| 433 MHz, ss_0c | 17.3% | 2.6% | 19.9% | 25% |
| 433 MHz, ff_70c | 11.7% | 8.7% | 20.5% | 25% |
| 915 MHz, tt_27c | 4.6% | 5.1% | 10.3% | 10% |
| 915 MHz, ss_0c | 6.1% | 4.5% | 11.3% | 10% |

The 915 MHz share was slightly over its budget. About 0.5 uW of its pump figure is reactive current
in the pair shorts and about 1 uW is the loss of the four-stage native pump itself. 915 MHz at
ff_70c was not probed. The failures below were met while building it.

**Shorting single pump nodes to GND left about 1.2 uW in the pump.** A bare six-stage pump with no
clamp still drew 1.0 to 1.2 uW at 0.295 V a pin (tt_27c), because the native diodes themselves
lose power. The pump is throttled by shorting node pairs, and its upper diodes are 1 um wide.

**A drain lift fed from BAND lost the decode race at 915 MHz.** At ss_0c BAND stayed at 9 mV, `sw`
rose to 0.55 V, the pins fell to 78 mV and coldstart at 915 MHz gave 1 mV. The lift hangs from VG
through a pfet gated by `sw`.

**Separate throttle sets for `sw` and BAND loaded the pump nodes.** Bank alone, ss_0c, 0.12 V a
pin: `sw` passed 0.5 V after 5.0 us against 2.85 us without the BAND set. One set on `thr` remains.

**`sw` lagged VG by more than 1 us.** With XINVP at 0.42 um, `sw` passed 0.5 V at 3.42 us while VG
did at 2.27 us (bank alone, ss_0c). At 1 um it passes at 2.15 us, and the open-BAND race is still
won at ss_0c with 0.5 pF on the pad. In a scratch run of the whole macro at ss_0c, -10 dBm
available, BAND grounded and every node from 0 V, `sw` passes 0.5 V at 2.08 us.

**Stress reached 2.13 V on the throttle switches at 0 dBm.** The chain of shorted pairs sat below
GND, so the gates of the upper throttle switches saw 2.13 V (433 MHz) and 1.97 V (915 MHz) at ss_0c.
Pinning the top shorted pair to GND brought the stress row to 1.836 V there.

**The main bench could not start from a cold VG.** With the rebuilt bank at ss_0c, the first held
run delivered -33.2 dBm, was judged settled because nothing had moved, and the next step left the
search's range (+9.7 dBm available). The 433 MHz searches start with VG at 1.4 V.

**The pce433 search failed at ss_0c with "inf still to come".** Extrapolating the delivered over
available ratio past the two held runs asked for -15.09 dBm available for -14 dBm delivered, and
the free run fell to 0.37 V. The ratio is now held at the nearer run outside the two held runs.
Points near the limiter's knee get 1.5 us settling windows and continuations long enough for two
of them, and the grid is placed around the measured peak.

**The off switch loses power through its drains.** AC analysis at 915 MHz, 0.3 V a pin, 400 um
switch: 0.70 uW with the drains at 0.5 V, 1.01 uW at 0 V and 0.48 uW at 1.0 V. This is why the drain
lift matters.

**The benches' integration damps the tank.** Gear integration at 25 points a period adds about
0.4% of the reactive power as loss in every capacitor and inductor. The same held run at tt_27c
gave 42.3% with gear at 25 points, 49.7% with gear at 80 points and 49.4% with trapezoidal
integration at 25 points. So coldstart (25 points) reads low, clamp (30 points) reads its peak and
stress slightly low, and the search benches (40 points) read PCE about 1.7 points low.

### The RF pin budget, measured

The pinload bench drives the macro as sens433 and sens915 do, with a 0 V probe in series with
each block's two RF pins, and holds VOUT at 1 V while it steps the available power until 10 uA
(within 10%) leaves the macro. From the fundamentals of each block's pin currents it prints the
block's share of the delivered power, its effective capacitance and conductance a pin, and the
core's efficiency (DC output over what the rectifier and bias network take). At 433 MHz it adds a
held run at 0 dBm available with VOUT at 1.3 V (figures prefixed `clamp_`). With the first-cut
bank, the extracted rectifier and the extracted bias network (scratch runs of `signoff sim
signoff/kanrex.toml pinload` on commit 4f3a055, one a corner and band):

| Corner, band | Loss | Rectifier | Bias network | Bank | Core to VOUT | 0 dBm, core to VOUT |
|---|---|---|---|---|---|---|
| tt_27c, 433 MHz | 2.45 dB | 52.8%, 84.8 fF | 0.5%, 263 fF | 46.7%, 2062 fF | 61.9% | 20.3% |
| ss_0c, 433 MHz | 3.46 dB | 53.9%, 84.6 fF | -0.2%, 264 fF | 46.3%, 2305 fF | 59.9% | 39.4% |
| ff_70c, 433 MHz | 2.12 dB | 51.9%, 91.7 fF | 3.1%, 267 fF | 45.0%, 1847 fF | 57.3% | -0.1% |
| tt_27c, 915 MHz | 2.74 dB | 66.3%, 80.9 fF | 0.5%, 263 fF | 33.1%, 238 fF | 61.9% | |
| ss_0c, 915 MHz | 3.66 dB | 72.5%, 81.1 fF | -0.3%, 264 fF | 27.8%, 257 fF | 59.7% | |
| ff_70c, 915 MHz | 2.19 dB | 55.8%, 82.2 fF | 3.4%, 267 fF | 40.9%, 223 fF | 57.7% | |

The bias network's share is within about 0.3 points of zero where it reads negative, which is
the resolution of the probe at that power. At ff_70c and 0 dBm the core delivers nothing at 1.3 V
(the holding source carries the output), which is the reverse conduction of R6-6. The bank shares
and the loss are rows (bank_share433, bank_share915, pin_loss) and are pending with these figures.

**pinload first stepped its power as the square of the output current, and never landed.** Near
1 V the output current rises faster than that (tt_27c, 433 MHz: 11.5 uA at -12.5 dBm available,
8.0 uA at -13.1 and 13.9 uA at -12.1 dBm), so the steps overshot from side to side and the bench
gave up after four held runs. After the first step it now takes the secant through the two runs
nearest the target, and lands on the third run.

**A bias network with 60 fF couplings still loads each pin with 225 fF.** All twelve gate
couplings were cut to 5.5 x 5.5 um (60 fF), the PMOS gate diodes shortened to L = 1 um and the
gate-driven NMOS bleeds made wider and shorter, and the block was drawn again (DRC, LVS and
vbias_offset passed). The pin load fell only from 263 to 225-227 fF a pin (pinload at tt_27c,
ss_0c and ff_70c, both bands). At 0 dBm the core's efficiency with VOUT held at 1.3 V rose from
-0.1 to 24.2% at ff_70c, from 20.3 to 37.4% at tt_27c and from 39.4 to 45.1% at ss_0c, with the
bias network's share at ff_70c down from 26.5 to 16.5%. At the 1 V point it stayed at 57 to 60%,
slightly below the first figures. main gave 1.344 V at tt_27c and 1.274 V at ff_70c, pce433 32.4%
at ff_70c (32.1% before), and coldstart at ss_0c, 433 MHz, 1.185 V. So the couplings are not where
most of the load sits. The drawn RF bus along the column and the reference pumps' twelve
couplings are what is left to cut. In the clamp run at ff_70c, 433 MHz, VOUT rose from 1.286 to
1.509 V (stress 1.653 V), still under the limiter's knee. This redraw is not in the macro yet.

A 0 V probe in series with each coupling of the drawn block (tt_27c, 433 MHz, drive of the 1 V
point) shows where its 263 fF a pin sits:

| Part, a pin | Extracted | Schematic |
|---|---|---|
| six gate couplings (about 20.7 fF each) | 124 fF | 90 fF |
| six reference pump couplings (about 11.6 fF each) | 70 fF | 24 fF |
| wiring on the pins (45 fF of it to substrate) | 70 fF | 0 |
| total | 264 fF | 115 fF |

Each coupling loads the pin by about the capacitance of the node it drives, not by its own size,
and the drawn wiring adds about 10 fF to every gate and pump node. The 45 fF to substrate is the
270 um RF bus (about 22 fF), the MIM bottom plates on the RF side (about 20 fF) and the pump straps.
Smaller couplings do not help much: with 20 fF couplings and 0.42 um switches each pump node swung
about 0.2 V, too little to turn the lvt switches on, so the NMOS reference sat 0.08 V above its
rail and the core gave 49% at tt_27c. From 20 through 60 to 90 fF the efficiency at the 1 V point
rises and the efficiency at 0 dBm, ff_70c, falls. What is left to cut is the wiring on the pins
(a shorter RF bus, MIM top plates on the RF side) and two pump couplings a pin, by one pump shared
between the NMOS reference of one stage and the PMOS reference of the stage below.

**The floating-switch bank with a drain-fed start pump shares 20 to 22% at 433 MHz, but detunes
both states with the drawn bias network.** A bank with one floating lvt switch, a pump fed from
the drain nodes that goes quiet once the switch is on and is opened at 915 MHz, was measured in
the whole macro (extracted core and bias network unless said otherwise). The first row comes from
an earlier version of its trim and pump than the others:

| Run | Figure |
|---|---|
| pinload, tt_27c, 433 MHz | bank 21.9% (2256 fF a pin), loss 4.19 dB |
| pinload, ss_0c, 433 MHz | bank 20.1% (2500 fF a pin), loss 6.55 dB |
| pinload, tt_27c, 915 MHz, schematic core and bias network | bank 10.03% (322 fF a pin), loss 2.72 dB |
| pce433, tt_27c | 55.4% at -15 dBm delivered |
| coldstart, ss_0c, 433 MHz | 1.087 V (switch gate past 0.5 V 2.0 us after the RF starts) |
| coldstart, tt_27c / ss_0c, 915 MHz | 1.051 V / 0.163 V |
| clamp, tt_27c / ss_0c | stress 1.768 / 1.831 V (433 MHz), 1.939 / 1.840 V (915 MHz) |
| sens915, tt_27c | not finished within signoff's 30 minutes |

Its share meets the 433 MHz row, and pce433 at tt_27c clears 40% by far, but the bank's 433 MHz
state carries 0.2 pF a pin more than the first cut, so with the drawn bias network's 263 fF the
match loses 4 to 6.5 dB, and cold start at ss_0c, 915 MHz, which starts from -10 dBm available,
fails (1.50 V in a scratch copy with the trim removed, that is tuned for today's bias network).
Its trim needs the redrawn bias network's load first. On the way, series natives with their gates at
GND between the drain nodes and the start pump cut off on the positive half-cycle and starved it
(VG stalled near 0.5 V at ss_0c), so their gates now follow `sw`; four pin-fed stages left VG at
0.8 V in the tuned 433 MHz state and a 45.7% share, so six are used; and a single native bleed on
VG slowed the cold start, so two are stacked. sens915 did not settle either: in its free
run VG crept from 1.14 to 1.29 V over five continuations and the drain lift followed it (0.96 to
1.10 V), so VG needs a defined bleed, or a lift whose level does not follow VG. The lift also sets
the 1.939 V of stress at tt_27c, 915 MHz. This bank is not in the macro.

## Power-good detector

**The thresholds sat above the plan.** The first detector rose at 1.15 V and fell at 0.99 V at
tt_27c (1.28 / 1.13 V at ss_0c, 0.94 / 0.76 V at ff_70c), so PGOOD was low at the 1 V point. Its
trip was a PMOS and an NMOS diode in series against four long lvt PMOS with their gates at GND. Both
thresholds of the stack and the lvt reference's own spread added up to 0.34 V over the corners, and
the hysteresis added 0.15 to 0.18 V, so no shift could fit rise and fall between 0.95 V and 0.6 V.
The detector was rebuilt around a single threshold: two pfet_01v8 in series, gates at GND, against a
long lvt sink with its gates at VOUT. The sink works in strong inversion, so the trip follows the
PMOS threshold alone. Measured on the pgood bench's 100 us ramp (schematic), the rising threshold is
0.856 / 0.932 / 0.743 V at tt_27c / ss_0c / ff_70c and the falling one 0.776 / 0.852 / 0.674 V, with
65 to 106 mV of hysteresis over all nine corners of `make crossings`. Most of the 0.19 V spread is
the PMOS threshold's temperature coefficient.

**The hysteresis shrinks on slow ramps.** On the pgood bench's 100 us ramp the hysteresis is 69 to
81 mV at the CI corners, but the same deck with the ramp lengthened gave 32 / 32 / 23 mV on a 2 ms
ramp and 25 / 25 / 16 mV on a 20 ms ramp at tt_27c / ss_0c / ff_70c (schematic, cells of commit
c10b66d, outside CI), under the 50 mV of pgood_hysteresis. The figures converge between 2 and
20 ms, which suggests the static hysteresis is near 25 mV and the rest of the 80 mV is the
detector's lag on the fast ramp; this was not probed further. The rising and falling thresholds
stay within their limits. No fix is in the detector yet: the rows and documents state their
100 us ramp.

**A two-device sink gave a soft and history-dependent trip.** A sink of one NMOS with its gate at
VOUT over an NMOS diode tracked the PMOS threshold almost exactly (0.78 to 0.81 V over the three
corners in a DC sweep), but it carried only about 70 pA at the trip. On the 100 us ramp the output
node could not follow VOUT down, sat above VOUT and never fell. Sizing it for several nA at the trip
would have cost over 1 uA at 1.2 V, because the sink grows e-fold every 70 mV above the trip.

**PGOOD went high between 0.54 and 0.7 V at ff_70c.** With a regular-vt sink, the sink turned off
below about 0.7 V while the wide PMOS still conducted, so the comparator had a second crossing
below the real one. An lvt sink keeps that crossing below 0.55 V at every corner.

**Device stress of 4.7 V in the clamp run.** With 16 um lvt pieces in the sink, a mid-node of the
stack was lifted to 2.5 V or more after a fast VOUT step to 1.8 V, while no node of the circuit was
above 1.8 V, which only the model's charge bookkeeping can do. The sink is now sixteen 8 um pieces,
each mid-node carries its 1 fF wire load, and the highest mid-node stays at 1.39 V in the same step.

**PGOOD rose at 0.63 V at ss_70c on the ramp.** In the transient the output node ran up to about
0.45 V at 0.62 V of VOUT before the sink took it back, which touched the first inverter's switching
point, so whether PGOOD rose there depended on the time step. The inverter is now skewed to switch
near 0.8 VOUT. Its rising threshold at ss_70c is 0.736 V and its falling one 0.630 V.

**A fast VOUT rise drove the reference chain to -7.5 V.** In the clamp run at 0 dBm, VOUT rises from
0 to 1.7 V in about 0.3 us, and the long channels pull their charge out of the chain's mid-nodes,
which hold only a few fF and have nothing keeping them above GND (r3 reached -7.47 V). The same
happened in the limiter's reference chain (6.2 V across XP1A). Each mid-node now has a small PMOS
capacitor to VOUT (w = 2, l = 2), which supplies that charge and is nearly off in normal operation.
The thresholds move by less than 1 mV and the limiter's current at 1.3 V is unchanged. On 20 ns to
300 ns edges to 1.95 V at every corner, no detector device sees more than VOUT.

**With 0.5 pF on the BAND pin, an open BAND latched into the 433 MHz state.** The open-BAND decode is
a race between the keeper charging the pin and the inverter charging `sw`, and the inverter won once
the pin carried pad capacitance: `sw` rose to 0.65 V and the 915 MHz pins collapsed to 0.07 V. A
stronger keeper did not help, because while BAND is still low `sw` floats and the switch drains lift
it through their gate-drain capacitance as they self-bias at RF (0.15 V within 50 ns at 0 dBm). A
start-up hold now clamps `sw` for about 0.3 us on a fast VG rise (an 18 fF MIM from VG, a native sink
and an lvt pull-down), and the keeper is sized to charge the pad faster than the inverter can raise
`sw`. A slow VG rise, as in a mistuned 433 MHz start, leaves the hold off, so the cold start cannot
deadlock. The price is a slower 433 MHz cold start at ss_0c (VG within 5% of its clamp after
6.5 us instead of 4.6 us, in the bank's own fixture). A stronger inverter restored 5.2 us but lost
the race with 2 pF on the pin. The fixture now carries 0.5 pF on BAND.

## Layout

The rectifier core is drawn by `layout/kanrex_rect.tcl` (5651 um2, about 77 x 73 um). The B half
mirrors the A half about the RF axis, each stage's two NMOS sit back to back on the axis in their
own isolated p-well, the three p-wells share one deep n-well tied to VOUT, and each PMOS has its own
n-well at its stage's high rail. Each side's three coupling capacitors share one met3 column, so
the RF wiring is equally long on both sides. `signoff run signoff/kanrex_rect.toml` ends SIGNOFF
PASS: no DRC error in either deck, an LVS match, and a reverse leakage at 1.95 V of 24.5 / 3.9 /
1455 pA at tt_27c / ss_0c / ff_70c on the extracted netlist. Extracted, each drain node carries
about 8 fF to ground and the rails (3 fF estimated) and 18.9 fF to its RF pin, and each RF pin
about 16.7 fF, most of it from the bottom plates.

**The RF plates were shorted to the rails.** The kit's MIM generator always draws a met3/met4
contact strip for the bottom plate 1.46 um beside the plate, and `bconnect 0` does not remove it.
On the A side the strip touched the drain straps and rail stubs. The A-side and reservoir
capacitors are flipped so the strips face outward, and the reservoir strips now carry the V1 and
V2 links.

**Three stage wells came out as separate nets.** The source trunk stopped 0.05 um short of its
via2. The trunk was extended.

**Magic found 795 via enclosure errors.** The 0.26 um vias sat on the generator's 0.23 um
source and drain strips. Met1 is now drawn 0.06 um past each via in y and met2 past it in x.

**The drawn core detunes the 915 MHz state.** With the extracted core in the macro at tt_27c,
`main` moved from 1.348 V to 1.338 V, but `sens915` needed -13.32 dBm available against -14.22 dBm
on the schematic (-15.77 against -15.86 dBm delivered), because the core's extra fixed
capacitance pulls the 915 MHz resonance down. The bank's trim is retuned against the extracted core.

The bias network is drawn by `layout/kanrex_vbias.tcl` (47.8 x 241.8 um). The three stages are
stacked and drawn by one procedure, each stage in rows of one body net, with every pair mirrored
about the stage axis. The NREF and PREF NMOS and the stage 2 and 3 low-rail NMOS sit in isolated
p-wells in a deep n-well tied to VOUT, and each PMOS body net has its own n-well. Its own
configuration ends SIGNOFF PASS. Extracted, the twin nets differ by less than 0.4 fF (GNA/GNB
14.8/14.5 fF, GPA/GPB 13.7/13.5 fF, XUN/XUP 10.2/10.1 fF, XDN/XDP 9.3/8.9 fF).

**The first routing shorted the rails.** Supply rails drawn across the 200 fF hold capacitors
joined V1, V2, VOUT and GND, which LVS showed. The rails now run outside the hold capacitors. A
wide RF plate added about 48 fF a pin, and a narrow RF bus brought that to about 37 fF.

**The drawn bias network lost the ss_0c point.** With the first drawn block extracted in the
macro, `main` gave 1.213 V at tt_27c and 1.215 V at ff_70c, but at ss_0c the search never settled:
held at 1 V with -10.5 dBm available, the macro made 9.8 uA less than the load needs, and the
reference offsets collapsed (NREF1 at -12 mV, the PREF offsets 2 to 10 mV, against +133 mV and
+330 mV on the schematic). The schematic had assumed 1 fF on each pump node and 2 fF on each gate
net, where the drawn block has 9 to 10 fF and 14 to 15 fF. Scratch held runs at ss_0c put the loss
in the pump nodes and the gate nets alike: 5 fF on each pump node alone turned +6.7 uA into
-2.3 uA, and three times the pump couplings still left -3.4 uA. The bias network was resized
against those wire loads and drawn again (49.7 x 271.4 um): the pump couplings went from 18 and
20 fF to 90 and 100 fF, each placed beside its pump devices, and the gate couplings from 60 and
75 fF to 80 and 100 fF. Held scratch runs at ss_0c (1 V, -10.5 dBm available, wire loads of the
first drawn block) led there:

| Sizes | Macro output current beyond the load's 10 uA |
|---|---|
| first sizes, no wire loads | +4.5 uA |
| first sizes, drawn wire loads | -10.1 uA |
| pumps x2, gate couplings x1.33 | -10.0 uA |
| pumps x3 (50 or 100 fF holds alike) | -7.9 to -8.6 uA after 4.5 us |
| pumps x5 | -8.8 uA |
| pumps x5, gate couplings x1.33 (taken) | -2.9 uA when settled |
| pumps x5, gate couplings x1.5 | -3.2 uA |
| taken sizes, bank capacitor retuned | +3.7 uA |

The last row showed that what remained at ss_0c was the 433 MHz match: each RF pin now carries
about 118 fF of the bias network's wiring (44 fF to GND), and the resized block adds about 44 fF a
pin against its first drawn version. With both blocks extracted, the first-cut bank's trim was cut
from 180 fF to 50 fF a pin to take that capacitance back, and `main` (signoff sim, both blocks
extracted) gave 1.361 V at ss_0c and 1.245 V at ff_70c. The stronger pumps make the references grow more
with power (NREF1 290 mV and PREF3 490 mV from their rails at -10 dBm delivered, tt_27c, against
104 and 330 mV before), which costs efficiency at high power.

## Benches

**The clamp step moves VOUT by less than its ring.** The clamp run of commit d3bad4f steps the available power down
by 1 dB in 100 ns at 12 us, once the clamp has settled, and the post judges the clamp's settling
before the step and again at the end, both to 0.1 mV. At ss_0c, 433 MHz, the settled change is
only 0.1 to 0.4 mV, while the first excursion is 2 to 4 mV, so an overshoot scaled by the change
(825 to 1209% in the clamp runs of v23 at ss_0c) says nothing about the loop. The clamp_step row therefore takes the smaller of the
overshoot over 25% of the change and the peak ratio over 1/18, and a change of 0.2 mV or less is
judged on the ratio alone. The peak ratio compares each ring peak with the one of the same sign a
period later, over lobes beyond 2% of the largest excursion, and where the ring has no such pair
it is bounded by that band over the first ring peak. The run grew from 14 to 16.2 us, because a
20 us run at 915 MHz and ss_0c took more than the 30 minutes that signoff allows a run.

**clamp_step judges a load step.** A power step moves a clamped VOUT by less than its ring, so the
clamp run now draws a further 25 uA from VOUT (`Istep`, 20 ns edge) at 11 us at 433 MHz and at
7 us at 915 MHz, and stops 4 us later (first values: 30 uA at 6 us, run to 10 us).
The post judges the settling before the step and at the end of the run, both to 0.2 mV over 2 us
windows, then follows the one-period means of VOUT against the final level. The first excursion
is the first lobe of that deviation past the final level, and the undershoot is the next lobe on the
other side, or zero where the deviation stays within 2% of the first excursion. The row holds the
undershoot over the first excursion to sqrt(1/18) = 0.236, which is a damping of 0.42 (about 45
deg) for a second-order loop, since the ratio is exp(-pi z / sqrt(1 - z^2)). A first excursion
under 20 mV gives no value, because 0.2 mV of error in the levels would then move the ratio by
more than 0.01. A response that approaches its new level from the old one and passes it by less
than 20 mV, as a first-order loop does, takes that approach as its first excursion, so a plain
approach reads 0. A step larger than the macro's surplus current would read 0 the same way,
because it pulls VOUT out of the clamp to a new level. The post therefore refuses a settled change
of more than half the first excursion. The peak and stress figures are printed whatever the step
gives, once VOUT has settled to 2 mV before the step, so that an unreadable step leaves only
clamp_step without a value.

| Figure | Meaning |
|---|---|
| vout_v | peak VOUT of the whole run (clamp row) |
| final_v | settled VOUT before the step |
| change_mv | settled VOUT after the step less final_v |
| excursion_mv | first excursion, VOUT less its final level, signed |
| undershoot_mv | first undershoot, VOUT less its final level, signed |
| step_ratio | undershoot over first excursion, as magnitudes (clamp_step row) |
| stress_v | largest of vgs_v, vgd_v and vds_v (stress row) |

ngspice ends the run itself after `max_points` time points (`stop after` in the control block,
counted on the points written, which are two fewer than rusage's tranpoints), because a run that
loses its time step can otherwise take longer than signoff allows. It still writes the raw file,
and the post then gives no value. The 360,000 points cover 30 a period over 10 us at 915 MHz with
31% to spare. The first run at tt_27c, 433 MHz (`signoff sim signoff/kanrex.toml clamp
--corner tt_27c --at band=0 -j 1`, one run alone) took 129,926 points and 198 s. It gave no value
for clamp_step, clamp or stress, because the post exits without figures when the step cannot be
read, and here VOUT peaks at 1.653 V at 5.2 us and rings until about 9 us, so it had 1.44 mV
still to come at the step. Two copies of that run with the step moved to 10 us and the run to 16 us
(207,866 points, 288 s each, two at once) gave the figures below.

| Step current | final_v | change_mv | excursion_mv | undershoot_mv | step_ratio |
|---|---|---|---|---|---|
| 30 uA | 1.5588 V | -3.97 | -55.1 | 0 | 0 |
| 100 uA | 1.5588 V | -563 | | | no value: VOUT falls out of the clamp to 0.995 V |

At 30 uA the dip comes back to within 1 mV of the final level 3.4 us after the step and never
passes it, so the loop is overdamped at tt_27c, 433 MHz.

**A settled VOUT was refused.** Near its final value the drift between windows changes sign, and
the first judge accepted only ratios between 0 and 1. A decaying ring (ratio between -1 and 0) has
the same geometric sum, so the judge now projects it as well. A 30 us exponential sampled over 5 us
is still refused.

**The PGOOD edge counted as a glitch.** Every edge passes through the band between 0.2 and 0.8 VOUT.
A pass that joins a low and a high state within 1 us now counts as the edge. A longer stay, or one
that returns to the same state, is still a glitch.

**The search ran off to +6 dBm.** At ss_0c a held run from a cold VG never retuned the bank, the
macro delivered nothing, and the next step was extrapolated from that. The searches start with VG
near its clamp, and every available power and held VOUT is checked against a range.

**The first PCE search compared unlike loads.** Its held points sat at 27 kOhm and 410 kOhm, so the
parabola had no meaning for 100 kOhm. PCE is now taken from three free-running operating points
into 100 kOhm at fixed delivered powers.

**The sensitivity bracket was too coarse at ss_0c.** The held current against power is strongly
curved there (-10 uA at -13 dBm available, +44 uA at -7 dBm), and a linear guess landed where the
macro ends at 0.58 V. The bracket is refined by regula falsi on held runs before the one
free-running confirmation.

**Held runs did not settle within the allowed continuations.** Near the sensitivity point at ss_0c
the core barely conducts and the stage balance moves slowly. Held runs only guide a search, so they
are judged against 0.5 uA of output current, while every figure that a row judges comes from a
free-running run held to 2 mV at VOUT.

**A continuation restarted the RF from rest.** With both drawn blocks extracted, sens433 at ss_0c
gave no value in the CI run of c0467b7: its confirming free run ended at 0.9996 V in two
consecutive 2 us continuations, but the judge projected 2.9 mV still to come against 2 mV. A
continuation starts from each node's mean over the last period, so the tank, the pump couplings and
the stage nodes start from rest and the RF builds up again. Rerun for 4 us from the same start
nodes, the last continuation dipped from 0.99956 V to 0.9974 V and recovered with a time constant
of about 1.4 us, up to 1.0006 V at 4 us. Every 2 us continuation therefore judged the same
recovery. Each free-running continuation now runs twice as long as the one before, up to 8 us.
In `signoff sim signoff/kanrex.toml sens433 --corner ss_0c` (extracted blocks) the second
continuation, 4 us long, settled at 1.0005 V (0.8 mV to come), and the row gave -14.86 dBm.

**Gear integration read the tank low.** The benches integrated with gear at 25 (coldstart), 30
(clamp) or 40 points a period (the searches). The same held run at tt_27c (VOUT held at 1 V,
-10.5 dBm available, extracted blocks) drove 16.09 uA into VOUT with gear at 40 points, 16.76 uA at
60 and 16.94 uA at 80, while trapezoidal integration gave 16.92 uA at 30 points and 16.96 uA at 40.
Gear's numerical damping acts as loss in every reactance of the tank. A held run at 915 MHz read
12.22 uA with trapezoidal integration at 30 points, 12.43 uA with gear at 80 and 12.63 uA with
trapezoidal at 60, so the 915 MHz rows still read about 3% of output current low. Every RF bench
now integrates trapezoidally at 30 points a period (25 for coldstart), with the KLU solver, which
gave the 433 MHz run to the last printed digit 12% faster. Single runs at the new setting
(extracted blocks): coldstart at tt_27c, 433 MHz read 1.170 V, against a row worst of 1.018 V at
tt_27c in the CI run of c0467b7, and at ss_0c it went from 0.728 to 0.790 V (433 MHz) and from 0.81
to 0.865 V (915 MHz); main at tt_27c went from 1.364 V to 1.375 V;
pce433 at ss_0c from 36.9% to 37.7%. Clamp at ss_0c, 433 MHz, read 1.8175 V with 1.8225 V of
device stress.

**Trapezoidal integration rang in the held source's current.** Run with the new integration at
the crossings, main's second held run at ff_0c and fs_27c never settled: in all five continuations
the drift between windows grew instead of shrinking, so the judge projected no end to it, while
the held current changed by only 0.03 uA from run to run. Held runs
judge the current of the ideal source that holds VOUT, and that source drives every capacitor on
VOUT directly. The trapezoidal rule leaves any start-up mismatch of a capacitor's current as an
undamped step-to-step alternation, here 20 to 40 uA peak, and the one-period means at the ends of
the judge's windows caught different parts of it (the last mean was 0.12 uA off at ff_0c). The
held source now drives VOUT through 10 Ohm, which damps the ring within a few steps and moves VOUT
by under 0.5 mV; each run reports the VOUT it measured. Rerun, the same held run settled at once
(-8.558 uA), and main gave 1.417 V at ff_0c and 1.211 V at fs_27c. main at tt_27c gave 1.3748 V
both with and without the resistor.

**The clamp runs ended inside their settling windows.** With the new integration, clamp at ss_0c,
915 MHz, gave no value: VOUT peaks at 1.81 V near 7 us as the limiter turns on, and has settled at
1.714 V by 10 us (a 16 us scratch run), but the stress post judges 2 us windows at 6, 8 and 10 us,
read the overshoot as a ring and projected 2.33 mV still to come. A 12 us run mended that case, and
in the CI run of fc02a32 the same happened at ss_0c, 433 MHz: after the same overshoot (1.816 V at 7
us) VOUT rings with a period near 1 us, 9 mV at 8.5 us and about 1 mV at 10.5 us, and the one-period
means at 8, 10 and 12 us caught the ring at different phases (drifts of -0.57 and -1.19 mV), so the
judge projected no end. The limiter's sense node rings with VOUT (0.835 to 0.885 V), so this is the
limiter loop recovering from the overshoot, which gear integration had damped. The clamp run is now
14 us long, so that the windows start after the overshoot and end after the ring has decayed below
the judge's 0.1 mV floor.

**CI took 68 minutes.** In the CI run of c0467b7 the bench runs of `signoff/kanrex.toml` added up to
about 29,200 core-seconds on 8 cores: 39% yield433 (30 samples of four or five runs each), 13%
coldstart, 10% each s11, pce433 and clamp. Eight runs at once also ran each about 1.8 times slower
than one alone. Besides the integration change, which takes 25% fewer time points than gear at 40,
and the KLU solver: the RF-gap run beside coldstart is made at 433 MHz only, because from rest the
bank already sits in its 915 MHz state and only the 433 MHz state must retune after a gap (DR2 in
`doc/design_review.rst`); and yield433 starts its held runs at 1.55 V, near where the samples end,
which saves one held run a sample. Its confirming run still lands about 0.2 dB off its delivered
power in most samples and is repeated, because near the knee the delivered over available ratio
moves with the available power as much as with VOUT. In the CI run of 0967760 the bench runs of the
macro added up to about 14,700 core-seconds (yield433 5,800, clamp 2,350, coldstart 1,680, s11
1,500, pce433 1,340), its specification check took 2146 s, and the whole CI 2215 s. Its last 218 s
ran one s11 run (ss_0c, 915 MHz) alone, because signoff runs the stretch rows last.

**A single free run did not settle s11 faster.** To cut the s11 row's cost, its two held runs were
replaced by one free-running run into the load from VOUT at 0.7 V with the bank tuned. At tt_27c,
433 MHz, -15 dBm available, VOUT fell to 0.28 V within the first 3 us and then climbed by only
about 0.1 V in the next 5 us, as the bias nodes do at cold start, so the run was far from its 20 mV
tolerance after three continuations. The held runs stay.

**The s11 free runs ended CI.** In the CI run of d5044cc (2924 s) the s11 runs started last, and
the free run at ss_0c, 915 MHz, was continued up to 8 us at a time while the bias nodes crept at
-15 dBm, so that one run took 757 s at the end. A looser guide tolerance for its held runs (2 uA,
commit 9a262de) made it worse: the first held run stopped while its current still drifted, the
load line put the free run at 0.32 V, and it ran into signoff's 30-minute limit. The row now has no
free run. A held run's current is zero on the load line, so the bench takes a secant over held
runs and reads the reflection from the held run within 20 mV of the crossing (commit 069be94).
Held runs are continued 1.5 us at a time. At ss_0c, 433 MHz, the macro gives next to nothing at
-15 dBm (0.02 uA at 0.08 V), and the line is read at 0.05 V, where the delivered power differs
from the free run's by 0.002 dB. The six runs then took about 1,500 core-seconds against about
2,600, the figures matched the free runs' (-4.28 against -4.28 dB at ss_0c, 433 MHz, -7.05 against
-7.00 dB at ff_70c, 433 MHz), and CI took 2260 s. A free run from the samples' operating point in
place of yield433's two held runs was also tried (two samples): it needed a continuation and cost
the same, about 176 core-seconds a sample.

**yield433 repeated its confirming run in most samples.** The first held run of each sample was
placed at -8.8 dBm available (a ratio guess of -3.2 dB), while the samples end near -9.25 dBm. Near
the knee the delivered over available ratio moves with the available power as much as with VOUT
(at ss_0c, sample 1: -2.75 dB at 1.55 V from -8.8 dBm, -2.89 dB at 1.50 V from -9.25 dBm), so the
ratio interpolated between the two held runs mixed both causes and the confirming run landed 0.19
to 0.22 dB off its target and was run again. With the first held run at -9.25 dBm, two samples of
`signoff sim signoff/kanrex.toml yield433 --corner ss_0c --samples 2` confirmed within 0.07 dB at
the first try and gave 1.555 and 1.575 V, against 1.556 and 1.576 V before, in three runs a sample
instead of four (about 330 instead of 500 core-seconds with four runs at once).

**pce433 stopped at the edge of its grid.** Its three points could leave the best one at the
grid's edge (33.87, 36.86 and 37.71% at -15, -14 and -13 dBm at tt_27c in an earlier run). The
grid now steps 1 dB beyond the edge on the side of the best point until that point has a lower
neighbour on both sides. In the CI run of bb0e65e it took four points at tt_27c, five at ss_0c and three
at ff_70c, and at ss_0c it found 38.08% at -12 dBm, where the three-point grid had stopped at
37.47% (-13 dBm). The added points cost about 350 core-seconds in all.

## Corner crossings

Each block's shortest bench was run at the six crossings of the specification's ranges by `make
crossings`, with the rectifier core and the bias network extracted and limiter v25 with its
12 x 12 um divider: the macro's limiter, ilim, loop, iq, pgood, main, coldstart and clamp benches
through `sweeps/crossings.toml`, and each drawn block alone through `sweeps/rect_crossings.toml`
and `sweeps/vbias_crossings.toml`. The cells are those of commit baaec76.

| Row | Limit | ss_70c | ff_0c | sf_27c | fs_27c | ss_0c, res and cap low | ff_70c, res and cap high |
|---|---|---|---|---|---|---|---|
| main (V) | >= 1 | 1.229 | 1.415 | 1.350 | 1.210 | 1.490 | 1.170 |
| coldstart, 433 / 915 MHz (V) | >= 1 | 1.097 / 1.126 | 1.490 / 1.506 | 1.468 / 1.454 | 1.234 / 1.175 | 1.357 / 1.509 | 1.152 / 1.146 |
| coldstart after the RF gap, 433 MHz (V) | | 1.075 | 1.487 | 1.457 | 1.208 | 1.311 | 1.108 |
| clamp, 433 / 915 MHz (V) | <= 1.95 | 1.682 / 1.692 | 1.370 / 1.693 | 1.505 / 1.553 | 1.715 / 1.820 | 1.833 / 1.865 | 1.514 / 1.498 |
| stress, 433 / 915 MHz (V) | <= 1.95 | 1.713 / 1.692 | 1.836 / 1.792 | **2.146 / 2.129** | 1.715 / 1.820 | 1.834 / 1.865 | 1.637 / 1.617 |
| clamp_step, 433 MHz | <= 0.236 | **0.280** | no value | no value | no value | no value | no value |
| clamp_step, 915 MHz | <= 0.236 | no value | no value | no value | no value | no value | no value |
| ilim (uA) | <= 0.2 | 0.092 | 0.122 | 0.171 | 0.058 | 0.056 | 0.1999 |
| iq (uA) | <= 0.5 | 0.181 | 0.301 | 0.290 | 0.222 | 0.190 | 0.364 |
| clamp_loop (deg) | >= 45 | 71.9 | 72.3 | 64.9 | 81.4 | 85.3 | 63.7 |
| limiter_low (uA) | <= 0.2 | 0.092 | 0.122 | 0.171 | 0.058 | 0.056 | 0.1999 |
| limiter_ramp (uA) | <= 1 | **35.5** | **11.0** | **10.2** | **12.5** | 0.182 | **21.0** |
| limiter_edge (V) | <= 1.95 | 1.808 | 1.756 | 1.713 | 1.872 | 1.907 | 1.652 |
| pgood_start | >= 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| pgood_rise (V) | <= 0.95 | 0.736 | 0.928 | 0.917 | 0.791 | 0.932 | 0.743 |
| pgood_fall (V) | >= 0.6 | 0.630 | 0.863 | 0.846 | 0.715 | 0.852 | 0.674 |
| pgood_hysteresis (V) | >= 0.05 | 0.106 | 0.065 | 0.071 | 0.076 | 0.081 | 0.069 |
| rect_leak, block alone (pA) | <= 10000 | 64.5 | 22.2 | 24.5 | 9.4 | 3.9 | 1455 |
| vbias_offset, block alone (mV) | >= 20 | 244.2 | 275.0 | 242.6 | 210.0 | 210.7 | 306.8 |

coldstart now holds at all six crossings; with limiter v13 it missed at ss_70c, fs_27c and
ss_0c_low. The limiter's DC window, its edge and its loop hold everywhere, and limiter_ramp misses
where it misses at the CI corners.

Two misses are new. At sf_27c the clamp runs put 2.146 V (433 MHz) and 2.129 V (915 MHz) across
devices of the first-cut bank's VG pump and clamp (xinvp, xhold, xclampshunt, xkeep), while VOUT
stays at 1.553 V or less. It is the same group of devices that sees 2.048 V after an RF gap at
ss_0c (`make clamp-modes`). Why sf_27c raises it was not analysed. That bank is to be replaced by the floating-switch bank, whose pump clamp must hold there, and
the case is on the pending list as `bank_pump_stress`. At ss_70c, 433 MHz, a 25 uA step moved
VOUT by 22.2 mV, so clamp_step has a value there, 0.280 against 0.236: the loop is less damped in
the one case where the step is large enough to read it. The other eleven clamp runs gave no value
(first excursions of 3 to 13 mV, the step leaving the clamp at ff_0c and fs_27c at 433 MHz, or
VOUT still moving 0.2 to 1 mV at the judge's 0.2 mV tolerance). At ff_0c, 433 MHz, VOUT stays at
1.370 V, below the limiter's knee, as at ff_70c. Each clamp run took 334 to 539
core-seconds (ngspice's own figure, seven runs at once).

## Model

`model/kanrex.va` is a DC equivalent circuit of the macro. PIN carries the delivered power in dBm,
FREQ the frequency in MHz and BAND the band state, all as voltages, and the load is whatever the
deck puts on VOUT. OpenVAF compiles it to `build/model/kanrex.osdi` (`make model`), and
`python3 -m kanrex.model` (bench `model` in `signoff/kanrex.toml`) fits it at each corner and prints
its rows. The same equations are in `kanrex/measure/fit.py`, where the fit runs, and the bench
stops if the compiled model and the Python equations differ by more than 2 mV.

### Equations as built

With Vp the swing a pin (half the differential fundamental), P the delivered power and V0 = 0.3 V:

| Part | Equation | Fitted |
|---|---|---|
| Pins | P = Vp^2 / (2 Rin) + pump Vp Icore+, Rin = rin (V0/Vp)^a | rin per band, a and pump shared |
| Open circuit | Voc = 3 (2 Vp - vd) | vd shared |
| Pump resistance | Rout = r0 (V0/Vp)^k fband/f | r0 per band, k shared |
| Core current | Icore = vx/Rout (exp((Voc - VOUT)/vx) - 1) | vx shared |
| Limiter | Ilim = 1 uA exp((VOUT - vk)/(n Vt)) | vk, n |
| Idle blocks | Iq = gq VOUT | gq |
| Output | I = Icore - Ilim - Iq | |

Icore+ is the core current where it flows out, smoothed through zero. Two equations go beyond a
plain charge pump because the transistors demanded it. Rin alone could not hold the block runs:
at tt_27c and 433 MHz a swing of 0.307 V a pin took -10.17 dBm with VOUT held at 0.6 V and
-16.36 dBm at 1.5 V, so the pump's own share (pump Vp per unit of core current, 5.0 fitted against
6 for ideal narrow conduction) is split from the shunt loss of bank and bias network. The core's
current also rises faster than linearly with its headroom, because the switches conduct below
threshold, so it is exponential in the headroom with slope 1/Rout at open circuit. A large vx gives
back (Voc - VOUT)/Rout. The core's law is shared by both bands and only rin and r0 are per band,
because 915 MHz runs cost twice as much and that band gets two fit runs. In the Verilog-A file the
swing is solved inside the model by bracketed Newton steps on ln(Vp/V0).

### Block runs and fit

The five leaves are driven at their pins from 10 Ohm a side (`benches/drive.inc`) with no tank,
VOUT held through 10 Ohm, 20 points a period (held current within 0.2% of 30 points at tt_27c).
Delivered power and swing come from the fundamentals as in `kanrex/deck.py`, and each held run is
judged to 0.5 uA of output current. Each band first gets a warm run at 1 V from the usual start
nodes (VG at 1.4 V at 433 MHz), 3 us long, repeated 30 mV higher until it drives 3 uA or more.
Every other run starts from that band's warm nodes moved to its VOUT and lasts 1 us, continued by
0.8 us until settled. The fit runs sit at 0.6 and 1.5 V at swings that put them near the 100 kOhm
load line (433 MHz two a level, 915 MHz one). The upper level and the 1.3 V held-out run stay
50 mV and 150 mV under the VOUT from which the limiter alone draws 1 uA, so at ff_70c they sit at
1.276 and 1.176 V. The limiter's current comes from a .dc of the
limiter alone, fitted in log current between 0.3 and 300 uA above its low-VOUT hump, and the idle
current from a 60 us transient of the macro with VOUT held at 0.6, 1.0 and 1.5 V and no RF.
The fit is Levenberg-Marquardt on the core's current from a grid start, with r0, rin and pump
linear. Parameters and every run's point are written to `model_parameters.json` and
`model_points.json` in the bench's run folder.

The transistors' 1 V sensitivity is interpolated between held runs at 1 V (the warm run and one
placed by a typical log slope, a third if those two do not bracket 10 uA), which the fit never
sees. The model's comes from a .dc of PIN from -25 to 0 dBm into 100 kOhm. The VOUT error row
takes the model's VOUT at the transistors' 1 V points of both bands and at a held run at 1.3 V at
433 MHz, moved to its VOUT into 100 kOhm along the model's output conductance.

### What failed on the way

**Held runs from a cold bias looked settled.** The first fit runs (1.5 us from the usual start
nodes) read -0.09 uA at 0.6 V and 0.26 V a pin, judged settled because nothing had moved yet. A
6 us run at 1 V showed the bias network needing about 3 us to build up from rest (0.24 uA at
0.5 us, 11.16 uA at 4 us and later). From a settled run, a step of swing or of VOUT settles within
about 1 us, so every run now starts from a settled warm run of its band. At ss_0c the first warm
run at 0.29 V drove -0.01 uA and looked settled too, so a warm run must drive 3 uA.

**915 MHz runs from the 433 MHz warm nodes drifted for microseconds.** The bias references settle
at other levels at 915 MHz (8.14, 6.56 then 5.78 uA in three continuations at 0.6 V), so each band
has its own warm run.

**Power-law Rout with Voc = 3 (2 Vp - Vd) did not fit.** Fitted per band to six held runs at
tt_27c (0.6 and 1.5 V, three swings each, schematic bank), the plain law read 14.66 uA for a run
that drove 20.46 uA at 0.6 V. The exponential-headroom law and an EKV law fitted those runs within
about 4%, and a log-diode switch with series resistance did as well on a wider set of runs, but
all of them read low at the held-out 1 V runs (by 28%, 30% and 16%). The law as built fits its six
runs to 4.4% rms of current and reads about 30% low at 1 V, which is what the VOUT error row shows.

**An internal node for the swing diverged.** ngspice's Newton steps from 0 V took the swing to
10^-7 V and back to 750 V, and the operating point failed. Plain Newton steps inside the model
then cycled between two values where the limited exponential turns linear. The swing is solved
in the model inside a shrinking bracket. FREQ also reads 0 V on Newton's first pass, which made
Rout infinite and every value NaN, so the frequency is floored at 1 MHz.

### Figures

Each figure is from the model bench (`signoff sim signoff/kanrex.toml model --corner CORNER`),
with the rectifier core and bias network extracted and the other leaves as schematics. Core time
is ngspice's transient analysis time summed over the bench's runs, three at a time, on a shared
machine.

| Corner | sens_error_db | pce25_span_db | vout_error_mv | 433 MHz model / transistors (dBm) | 915 MHz model / transistors (dBm) | Core s | Wall s |
|---|---|---|---|---|---|---|---|
| tt_27c | 0.49 | 6.68 | 74.4 | -14.84 / -15.20 | -15.71 / -16.20 | 995 | 513 |
| ss_0c | none | none | none | | | 936 before it stopped | 541 |
| ff_70c | 0.41 | 5.20 | 55.6 | -14.46 / -14.87 | -15.05 / -15.38 | 665 | 303 |

These come from commit 2d5a5a5 at tt_27c and ff_70c. At ss_0c the bench stopped with an error on
commit 063e682, because a fit run at 0.6 V and 433 MHz was still falling after four continuations
(11.82, 9.83, 8.53, 7.64 and 7.02 uA): at ss_0c the bias references take about 2 us to follow a
step from the 1 V warm run down to 0.6 V and a 19% smaller swing. The bench fails there, as it
must, and gives no ss_0c figure. Longer runs would settle it but would take the bench over its
1,200 core-seconds.

The transistors' 1 V sensitivity from these no-tank runs sits 0.03 dB below the sens433 bench with
the tank at tt_27c (-15.17 dBm in the CI run of fc02a32), and a held run with the tank at 1 V
(-12.72 dBm available, 6 us) took 10.03 uA at -15.17 dBm, against 11.16 uA at -14.86 dBm with no
tank and nearly the same swing.

The model's PCE span misses the specification's 8 dB at tt_27c because the transistors do: the
held run on the load line at 0.6 V (6.0 uA at -17.62 dBm, tt_27c) is at 20.8% PCE, the 1 V point
at -15.19 dBm at 33%, and above the limiter's knee (1.55 V fitted) PCE falls below 25% near
-10.2 dBm. The span therefore comes out near 6.7 dB whatever the fit.

With the planted stage-2 gate swap (`tests/faults/rect_stage2_gates_swapped.patch`, applied to a
copy of commit 2d5a5a5 with `make layout`, then the model bench at tt_27c) the transistors need
-13.13 dBm (433 MHz) and -13.73 dBm (915 MHz) for 1 V, and the model -11.97 and -11.50 dBm, so
sens_error_db is 2.23 against 0.49 without the fault and model_agree fails. The span falls to
0 dB (peak PCE 17.0%), the VOUT error rises to 199 mV, and the run took 1,090 core-seconds and
603 s. The fitted law cannot describe a stage that conducts in the wrong half-cycle, which is
what the fault is meant to expose. It is not yet a `[[fault]]` of `signoff/kanrex.toml`, because
a fault must turn a passing item into a failing one and model_agree has no figure at ss_0c
without it; the patch waits in `tests/faults/` and the fault on the pending list.

### Sweeps

`make model-sweeps` reruns the model bench at the three corners and writes
`build/model_sweeps/sweeps.csv` and `summary.txt`. Because ss_0c gives no parameters yet, the
sweep script was run on the bench folders of the tt_27c and ff_70c runs above
(`python3 -m kanrex.model_sweeps RUNS build/model_sweeps tt_27c,ff_70c`). Every transistor point
is a held run moved to its VOUT into 100 kOhm along the model's output conductance, which is an
extrapolation for the fit runs held at 0.6 and 1.5 V. At both corners the model's VOUT stays within
0.6 dB of the transistors' in power at every 1 V and 1.3 V point, but sits 33 to 87 mV low there,
so the model leaves 50 mV at 8 of 13 points at tt_27c and 5 of 12 at ff_70c. It leaves 1 dB at one
point (ff_70c, a 0.6 V fit run moved to 1.22 V, 1.80 dB), where the move itself is the larger
error.

With limiter v24 (not in the macro, see the Limiter section) the limiter's own rows were rerun at the six crossings (`signoff sim
signoff/kanrex_crossings.toml ilim loop` and `signoff sim sweeps/crossings.toml iq`): ilim 0.054 to 0.180 uA,
iq 0.178 to 0.351 uA and clamp_loop 73.0 to 105.6 deg, so v24 meets the sf_27c case. Its clamp
runs at the crossings were not made.

## Limits still missed

**clamp_step (ring index 1 or less at every corner and band).** These attempts were judged by
the power step and ring index of commit d3bad4f, which the load step and its ratio have since
replaced (Benches). Recorded attempts, all with the macro's clamp run (extracted blocks): v13
rang with a peak ratio of 0.19 at ss_0c, 433 MHz (index
3.43, from a 20 us scratch copy of the deck); v23 gave 2.54 and 2.58 at ss_0c; v24 meets it at
ss_0c on both bands and at tt_27c, 915 MHz, but misses at tt_27c, 433 MHz, by 1.6% (peak ratio
0.0565 against 1/18), and at ff_70c, 433 MHz, the clamp had not settled by the step at 12 us, so
clamp, stress and clamp_step gave no value there. A run with the step at 14 us (run 18.2 us) was not
finished, and the six crossings were not run. The damping of v24 comes from
a fixed 65 kOhm against a shunt-gate conductance that moves with the corner, and the ring at
tt_27c is its lightly damped case. The next step is a feedforward whose resistance tracks the shunt
mirror's diode (a MOS in triode biased from the same current) in place of the poly resistor.
With the load-step judge, two more runs: v25 without XFB oscillated in the clamp at tt_27c and
ss_0c, 433 MHz (never settled), and v25 settles at every corner and band, but a 15 uA step (with
XFB at 0.42/8 um) moved VOUT by 1.7 to 5.9 mV, and a 25 uA step on the cell as built by 3.0 to
9.9 mV, under the 20 mV the judge needs
(Limiter, v25 in the macro). A step that moves the stiffer loop by 20 mV would need more current
than the macro's surplus at 0 dBm at tt_27c, 433 MHz, so a step in available power was tried
next, which raises the surplus rather than drawing on it. The clamp run's envelope stepped from
0 dBm by 3 or 6 dB at the step time (tt_27c, peak and stress taken before the step):

| Band | +3 dB | +6 dB |
|---|---|---|
| 433 MHz | VOUT not settled 4 us after the step | VOUT fell from 1.588 to 1.334 V and stayed there |
| 915 MHz | first excursion -7.7 mV (VOUT fell) | first excursion 38.6 mV, no undershoot: ratio 0 |

More power gave less output at 433 MHz. A rerun with a probe on the limiter showed why: after the
+6 dB step the limiter's current fell from 26.3 to 0.23 uA while VOUT fell to 1.334 V, and the pin
swing rose from 0.69 to 1.07 V peak, so the core itself delivers less at that swing (the loss that
the bias network must stop, found at ff_70c at 0 dBm as well). A power step therefore does not
give the loop a clean current step either, and the deck keeps the load step. clamp_step stays on
the pending list; its next attempt needs a core that keeps its output current at high swing.
With limiter v26 (CI run of f267a42) the step is judged nowhere: the comparator's 5 to 6 us recovery
from the start-up edge leaves VOUT 0.44 to 0.59 mV from settled at the 915 MHz step and 1.1 to
1.5 mV from settled at the end of the 433 MHz runs, against the judge's 0.2 mV.

**limiter_edge_dc, rf_rise and rf_ramp, now met.** With v27 the limiter alone read 1.974 V at
ss_0c and 1.982 V at ss_0c_low on the 10 ns edge from 1.3 V, and up to 2.429 V on the 1 us rise,
and the macro up to 2.238 V when 0 dBm arrived below the knee, because the kick had no bias and the
comparator's rest state was far from its active one. v28 gives the kick an idle bias and rests n1
one lvt diode under VOUT (Limiter, v28), and the three rows hold at every corner they are judged
at, 1.898 V at worst on the limiter alone and 1.816 V in the macro.

**limiter_ramp (1 uA or less on a 0.1 V/us ramp from 0 to 1.2 V, limiter alone), now met.**
In limiter v28 XKX holds the kick's gate down once sg stirs, XCu keeps n1 up with VOUT, and
750 kOhm on the shunt gate drains what the ramp couples in, so it sinks 0.12 to 0.91 uA at the
nine corners (Limiter, v28).
What follows is how v25 missed it. The
fast path's enable had to stay low on a slow ramp and rise within about 20 ns on a 10 V/us edge, at every
corner, from currents of tens of nA. Every enable tried traded one against the other
(table in Limiter, v25). Four recorded attempts on the limiter alone at the nine corners:

| Attempt | limiter_ramp | limiter_edge | Why it was left |
|---|---|---|---|
| 1: detector input an hvt PMOS, tap copy at 8/18 of VOUT | 0.17 to 0.52 uA, met at all nine | 2.07 to 2.24 V | the enable comes about 100 ns late on an edge |
| 2: regenerative enable (strong feedback device) | met at ss_0c only | 1.57 to 1.84 V | bistable in DC, 0.23 to 0.37 uA at 1.3 V |
| 3: v25 as built (weak feedback, twice the stack current against two reference units) | 0.17 to 0.21 uA at ss_0c and ss_0c_low, 10 to 36 uA elsewhere | 1.69 to 1.97 V | at low VOUT neither the reference copy nor the stack copy carries current, so the enable node floats and drifts low, and en rises before 1.2 V |
| 4: the enable's comparator resized (XMF as one or two units of XM1, or 0.42/12 um; XPU at a quarter of its gate area) | 19.7 to 20.2 uA at tt_27c, unchanged at every corner | 1.65 to 2.14 V (worse with the longer XMF) | see below |

A probe of attempt 3 on the ramp at tt_27c shows why no sizing of the enable's comparator helps.
With VOUT at 1.0 V the reference mirror's gate rd sits at 0.944 V on the ramp, against 0.164 V in
DC: the chain's few nA cannot pull rd down as fast as VOUT lifts it through the mirror's gates, so
the reference carries almost nothing until about 1.1 V, and any copy of the stack current then
wins. In DC the enable is low up to the knee (pd 0.997 V and en 1.4 mV at 1.0 V). With v25 the slow rise of a cold start still passes
(coldstart), because the enable closes near 1.05 V at tt_27c, near 0.65 V at ff_70c and above
1.2 V at ss_0c, and at the cold start's own pace of 25 to 200 mV/us the fast path then takes 5 to
40 uA only once VOUT is that high.

**pce433 (at least 40% at every corner).** Each attempt was measured in the whole macro at tt_27c
by the pce433 bench:

| Attempt | Change | Peak PCE |
|---|---|---|
| 1 | rebuilt bias network (references on the source rails) | 30.3% at -12.1 dBm delivered |
| 2 | gate-driven reference bleeds for high swing | 35.7% at -12 dBm (34.1% at -14 dBm) |
| 3 | rebuilt bank (floating switch, drain lift, throttled pump), schematic core and bias network | 55.9% at -14 dBm (56.9% at ss_0c, 46.4% at ff_70c) |
| 4 | floating switch with a drain-fed start pump, extracted core and bias network (Bank and VG pump) | 55.4% at -15 dBm; its match loses 4.2 dB at 433 MHz, so it is not in the macro |

A probed run before attempt 2 (tt_27c, -13 dBm available, VOUT held at 1 V) put 13.6 uW of 28.9 uW
into the bank and 15.4 uW into the rectifier, which turned it into 10.5 uW. The bank was sized
against a 2.5 kOhm core stand-in, while the real core presents about 5 kOhm a pin near 1 V, so the
switches' share of the loss is about twice the budget. Switches of 360 and 480 um with the trim
reduced to keep the 915 MHz state were tried in one 5 us held run each. The runs had not settled
and gave no clear gain, so the 240 um switches stay.

Attempt 3 meets the row at all three corners on the schematic, and `main` gave 1.637 / 1.624 /
1.266 V, but it is not in the macro yet, for two reasons found in the same runs. At tt_27c its
sens915 search never settled (the free run was still 2.65 mV from settled after five
continuations), because the throttled four-stage pump leaves VG unloaded and VG creeps (1.131 to
1.145 V from run to run), and the drain lift follows it and slowly retunes the tank. With the drawn
core and bias network extracted, the 915 MHz state had no trim left to give up (about 9 fF a pin),
and a held sens915 run at tt_27c delivered -11.6 dBm from -5 dBm available, a loss of 6.6 dB from
available to delivered power against 2.8 dB with the first-cut bank and its trim resized (-13.8 dBm
from -11 dBm). A trial with a 300 um floating switch and a native load on VG still lost 6.4 dB
(-17.4 dBm from -11 dBm), and it was stopped before its search ended.
The next attempt needs less fixed capacitance at 915 MHz (fewer shorted pump couplings on the pins,
or a narrower floating switch with a lower-loss gate drive) and a VG that settles with the pump
throttled.

**coldstart at ss_0c (at least 1 V 10 us after RF starts), now met.** With limiter v25 the row
holds at every corner (Limiter, v25 in the macro); what follows is how it was missed before. With
the first core the macro reached
0.36 V at ss_0c (433 MHz), with the stage rails unbalanced after the bank retuned at about 4 us. The
rebuilt bias network gives 0.74 V (433 MHz) and 0.88 V (915 MHz) at ss_0c, and 1.10 V and 1.30 V or
more at tt_27c and ff_70c. At ss_0c the bank retunes only 4 to 6 us after the RF starts, which leaves
the core too little time to charge 20 pF through the 100 kOhm load. With the rebuilt bank (attempt
3 above, schematic), the switch gate passes 0.5 V 2.08 us after the RF starts, but VOUT is still
0.668 V (433 MHz) and 0.843 V (915 MHz) at ss_0c after 10 us. A 25 us scratch run shows why: once
the bank has retuned, the core's bias nodes (`gpa3`, `gna3`) climb with VOUT at about 25 mV/us, so
VOUT reaches 1 V only after about 22 us. The limit is in the core's start-up, not in the bank. With
trapezoidal integration (CI run of 0967760) the row reads 0.790 V (433 MHz) and 0.865 V (915 MHz)
at ss_0c. `make coldstart-power` on the same commit swept the available power at 433 MHz in 0.5 dB
steps: from every node at 0 V the macro reaches 1 V within 10 us from -10.5 dBm at tt_27c, -8.0 dBm
at ss_0c and -11.5 dBm at ff_70c, against a tuned 1 V sensitivity of -12.72, -11.34 and -12.62 dBm
available (sens433 in the same CI run), gaps of 2.2, 3.3 and 1.1 dB.

`make coldstart-power` with limiter v25 (cells of commit 66e5440, extracted blocks) gives the
table below. The tuned sensitivity is the sens433 bench's available power, run by the same target
at the same corners.

| Corner | Lowest cold-start power | Tuned 1 V sensitivity | Gap |
|---|---|---|---|
| tt_27c | -12.5 dBm | -12.72 dBm | 0.22 dB |
| ss_0c | -10.5 dBm | -11.34 dBm | 0.84 dB |
| ff_70c | -12.0 dBm | -12.62 dBm | 0.62 dB |

The aim of 1 dB or less is met at all three corners. At ss_0c the macro reached 0.909 V from
-11 dBm and 0.005 V from -12.5 dBm (every point is in the sweep's output). The sweep ran with
the 10 x 10 um divider of v25 and was not rerun with 12 x 12 um; the coldstart row of the CI run
judges the larger divider at -10 dBm.

**model_span (at least 8 dB at tt_27c).** Each attempt is a fit at tt_27c with the rectifier core
and bias network extracted:

| Attempt | Change | Span |
|---|---|---|
| 1 | exponential-headroom law fitted per band to twelve held runs at 0.27 to 0.35 V a pin, mostly above the load line, Python equations | 8.74 dB, reading 23% low at the held-out 1 V run |
| 2 | fit runs moved onto the 100 kOhm load line, the same law fitted per band to three runs a level, Python equations | not taken further: 28% low at 1 V |
| 3 | law shared by both bands, two fit runs a level at 433 MHz and one at 915 MHz, Verilog-A model (bench as built, commit 2d5a5a5) | 6.68 dB |

The first attempt's span came from low-power runs far from where the macro operates into
100 kOhm. Once the fit sits on the load line, the model follows the transistors, whose held run
at 0.6 V and 6.0 uA (-17.62 dBm) is at 20.8% PCE. The span is set by the circuit's PCE below
-16 dBm and by the limiter's knee, not by the model.
