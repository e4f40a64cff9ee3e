# kanrex

kanrex is a dual-band RF-to-DC converter macro in SKY130 for battery-less patch sensors. It takes
433 MHz or 915 MHz from a 50 Ohm antenna through one external inductor and makes a DC rail, VOUT,
for a downstream regulator: 1 V into 100 kOhm at -13 dBm delivered at 433 MHz. The rectifier is a
three-stage differential cross-coupled stack whose gates are variably biased from the stage rails,
after the double-sided design in "A CMOS RF-to-DC Power Converter With 86% Efficiency and -19.2-dBm
Sensitivity" (IEEE Transactions on Microwave Theory and Techniques, 2018, section II-C). A MIM bank
switched by the BAND pin tunes the input, a shunt limiter holds VOUT under 1.95 V up to 0 dBm
available, and PGOOD tells the system that VOUT is up. The macro has no supply pin.

```
 50 Ohm source     L/2 each leg (Q 30)    kanrex
 (two 25 Ohm  ---+------------------+--------------------------------------------+
  halves)        |                  | RFP/RFN                                    |
                 |                  +-- kanrex_bank   MIM bank, switches to GND,  |
                 |                  |                 VG pump, BAND decode        |
                 |                  +-- kanrex_rect   3 stacked stages ----------+--> VOUT
                 |                  |      ^ 12 gate nets                         |    100k || 20p
                 |                  +-- kanrex_vbias  gate coupling and bias      |
                 |                  |   kanrex_limiter (VOUT to GND)             |
                 |                  |   kanrex_pgood  ---------------------------+--> PGOOD
                 +------------------+--------------------------------------------+
```

## Pins

| Pin | Direction | Use |
|---|---|---|
| RFP, RFN | in | differential RF, each through L/2 of the external inductor (110 nH in all) |
| BAND | in | tied to GND selects 433 MHz, left open selects 915 MHz |
| VOUT | out | rectified rail, clamped by the shunt limiter |
| PGOOD | out | high (above 0.8 VOUT) once VOUT is up, from VOUT |
| GND | | ground and substrate |

## Results

### Model

The Verilog-A model (`model/kanrex.va`, compiled by OpenVAF in the build) gives VOUT against
delivered power, frequency and load. The `model` bench fits it at each corner from its own short
runs of the five leaves driven at their pins with no tank (rectifier core and bias network
extracted), then compares it with the transistors' 1 V sensitivity from held runs that the fit
never sees. The figures below come from `signoff sim signoff/kanrex.toml model --corner CORNER`
on commit 2d5a5a5, not from a CI run.

| Row | Limit | tt_27c | ss_0c | ff_70c |
|---|---|---|---|---|
| model_agree (dB) | <= 1 | 0.49 | no value | 0.41 |
| model_span (dB) | >= 8 (tt_27c) | 6.68 | no value | 5.20 (not judged) |
| model_vout_error (mV) | <= 50 | 74.4 | no value | 55.6 |
| 1 V sensitivity at 433 MHz, model / transistors (dBm) | | -14.84 / -15.20 | | -14.46 / -14.87 |
| 1 V sensitivity at 915 MHz, model / transistors (dBm) | | -15.71 / -16.20 | | -15.05 / -15.38 |

At ss_0c the bench stops without a figure, because its 0.6 V fit runs are still drifting after
four continuations. model_span misses because of the transistors, not the fit: on the 100 kOhm
load line they give 20.8% at -17.6 dBm, and the limiter's knee ends the span near -10.2 dBm. The
planted stage-2 gate swap (`tests/faults/rect_stage2_gates_swapped.patch`) moves
model.sens_error_db at tt_27c from 0.49 to 2.23 dB on a scratch copy, but it is not yet listed as a
fault, because model_agree has no figure at ss_0c without it. All three rows and the fault are on
the pending list.

### Transistors


Every figure below comes from the CI run of `make test` on commit 3a79c43, on a clean clone with an
empty HOME (`signoff run signoff/kanrex.toml`, verdict SIGNOFF OPEN: every failing row is on the
pending list). The rectifier core and the bias network are drawn and **extracted** (capacitance
only), while the bank, the limiter and the detector are schematic with estimated wire loads, so
signoff's "met on the schematic" covers rows whose core was extracted. Each cell is the worst value
at that corner, over both bands where a row has them and over all 30 mismatch samples for
yield433. The table was printed by `python3 doc/results_table.py` from that run's
`spec/values.csv`. The model rows have no value at ss_0c and ff_70c, and model_span reads 6.98 dB
at tt_27c, from a model fitted before limiter v25 was built.

| Row | Limit | tt_27c | ss_0c | ff_70c |
|---|---|---|---|---|
| main_tt | >= 1 V | 1.374 |  |  |
| main | >= 1 V | 1.374 | 1.376 | 1.249 |
| sens433 | <= -13 dBm | -15.17 | -14.9 | -14.84 |
| sens915 | <= -11 dBm | -16.16 | -16.31 | -15.34 |
| pce433 | >= 40 % | 37.68 | 38.32 | 32.14 |
| yield433 | >= 1 V |  | 1.517 |  |
| clamp | <= 1.95 V | 1.632 | 1.725 | 1.505 |
| ilim | <= 0.2 uA | 0.08854 | 0.06228 | 0.1397 |
| iq | <= 0.5 uA | 0.232 |  |  |
| clamp_loop | >= 45 deg | 91.45 | 92.3 | 91.53 |
| coldstart | >= 1 V | 1.467 | 1.341 | 1.334 |
| pgood_start | >= 1 | 1 | 1 | 1 |
| model_span | >= 8 dB | 6.982 |  |  |
| model_agree | <= 1 dB |  |  |  |
| s11 | <= -10 dB (stretch) |  |  |  |
| pce60 | >= 60 % (stretch) | 37.68 |  |  |
| stress | <= 1.95 V | 1.8 | 1.82 | 1.651 |
| rf_gap | <= 1.95 V | 1.81 | 1.925 | 1.649 |
| rf_rise | <= 1.95 V | 1.796 | 1.816 | 1.656 |
| rf_ramp | <= 1.95 V | 1.631 | 1.717 | 1.64 |
| clamp_step | <= 0.236 |  |  |  |
| knee_loop | >= 45 deg | 57.14 | 57.98 | 60.15 |
| knee_ramp | <= 10 mV | 6.711 |  |  |
| bank_share433 | <= 25 % | 46.72 | 46.36 | 44.96 |
| bank_share915 | <= 10 % | 33.14 | 27.83 | 40.9 |
| pin_loss | <= 2.5 dB | 2.736 | 3.66 | 2.188 |
| limiter_low | <= 0.2 uA | 0.08854 | 0.06228 | 0.1397 |
| limiter_ramp | <= 1 uA | 0.3083 | 0.1334 | 0.7414 |
| limiter_edge | <= 1.95 V | 1.652 | 1.735 | 1.547 |
| limiter_edge_dc | <= 1.95 V | 1.771 | 1.841 | 1.733 |
| pgood_rise | <= 0.95 V | 0.8559 | 0.9323 | 0.743 |
| pgood_fall | >= 0.6 V | 0.7762 | 0.8516 | 0.674 |
| pgood_hysteresis | >= 0.05 V | 0.07964 | 0.08072 | 0.06898 |
| pgood_spread | <= 0.02 V | 0.001646 |  |  |
| model_vout_error | <= 50 mV |  |  |  |

In the same run the s11 stretch row (extracted core and bias network) read -6.55 dB (915 MHz) at
tt_27c, -4.28 and -4.32 dB at ss_0c, and -7.05 and -7.79 dB at ff_70c (433 and 915 MHz); at tt_27c,
433 MHz, its held run at 0.6 V was still 0.83 uA from settled after five continuations, so the row
has no value there and gates nothing. s11 reads its figure from held runs on the load line (How the
benches measure).

The PGOOD rows are taken on the pgood bench's ramp from 0 to 1.95 V in 100 us and back, about
20 mV/us. On slower ramps the rising threshold falls and the falling threshold rises, and the
hysteresis fails the 50 mV row: 32 / 32 / 23 mV on a 2 ms ramp and 25 / 25 / 16 mV on a 20 ms ramp
at tt_27c / ss_0c / ff_70c. On the 20 ms ramp PGOOD rises at 0.827 / 0.905 / 0.706 V and falls at
0.802 / 0.881 / 0.690 V, within the 0.95 V and 0.6 V limits. These slower ramps are not in CI:
`signoff sim` of the pgood bench with its ramp lengthened, schematic, cells of commit c10b66d.

The rf_gap row comes from the gap bench: the clamp run's source and load, every node from 0 V, the
RF off at 5 us, once VOUT has clamped, and back after 2 or 5 us with 10 ns edges; it reads the peak
of VOUT within 1 us of the return. The rf_rise and rf_ramp rows come from the rise bench, which
holds VOUT at 1.3 or 1.5 V in the operating point with no RF, so that the limiter sits in its DC
state below the knee, and lets it go as 0 dBm available arrives in 10 ns, or from 1.3 V with the
RF amplitude rising linearly over 3 us; it reads the peak of VOUT over the next 2 us.

The stress row is taken from the clamp run at 0 dBm available, which delivers -2.87 dBm at 433 MHz,
tt_27c. It does not hold up to 0 dBm delivered: at +3 dBm available (-0.62 dBm delivered), 433 MHz,
tt_27c, the stage-2 PMOS XMPA2 of the extracted core sees 1.965 V between its gate (GPA2) and its
RF-side terminal (P2), over the 1.95 V limit, with VOUT at 1.61 V. At 915 MHz the same source gives
1.747 V at most. Above 0 dBm available nothing was run at ss_0c or ff_70c. These runs are not in CI:
`signoff sim` of the clamp bench at tt_27c with `pav_dbm = 3`, and the clamp deck run in ngspice
at 0 and +3 dBm to read the delivered power, cells of commit c10b66d.

That CI run took 3337 s on this 8-core machine, 11 minutes over the 45-minute aim (ci_time in
`signoff/pending`); the runs of eb68d5e and d8e61cd took 3537 and 3953 s, and before the gap bench
`.ci/run` took 2568 to 2765 s (d1a3f02, 667e573, c10b66d, c35f070, f267a42). In the run of 3a79c43
the rise runs took 1,947 core-seconds of transient analysis (eighteen runs) and the gap runs 3,537
(twelve runs); the 915 MHz clamp runs grew from 11 to 13 us when their step moved from 7 to 9 us.
Of the rest, yield433 takes about 5,000 core-seconds, the clamp runs 3,000, coldstart 2,500, pce433
2,100, s11 1,800, pinload 1,200, the model 1,000, kneeramp 530 and the loop bench 170 (earlier
runs).

The knee_ramp figure at tt_27c is a steady fall of the ten-period means over the judged 4 us, from
1.6203 to 1.6136 V, with a ripple under 1 mV that dies away: the comparator's recovery once the
ramp ends, with no sustained swing.

The pinload rows come from held runs at 1 V with the first-cut bank: the bank takes 45 to 47% of
the delivered power at 433 MHz and 28 to 41% at 915 MHz, and each pin carries 263 to 267 fF of the
drawn bias network against its 120 fF budget (`doc/design_notes.md`, Bank and VG pump).

Since the CI run of c0467b7 the benches integrate trapezoidally at 30 points a period and not with
gear, whose numerical damping read the tank's output about 5% low (`doc/design_notes.md`, Benches).
That is why main, coldstart and pce433 read higher than before with the same circuit.

The rows still missed, and the parts not built yet, are in `signoff/pending`:

- pce433: 37.7 / 38.3 / 32.1% against 40% (CI run above), with the first-cut bank. A floating-switch
  bank gave 55.4% at tt_27c in the macro, but with the drawn bias network its match loses 4.2 to
  6.6 dB, so it is not in the macro yet (`doc/design_notes.md`).
- bank_share433, bank_share915 and pin_loss: the first-cut bank takes 45 to 47% (433 MHz) and 28 to
  41% (915 MHz) of the delivered power against 25 and 10%, and the match loses up to 3.66 dB
  (ss_0c, 915 MHz) against 2.5 dB, with the drawn bias network's 263 fF a pin against 120 fF.
- clamp_step: with limiter v28 the step is judged at no CI corner. At 915 MHz VOUT is still 0.21 to
  0.41 mV from settled at the 9 us step, and at 433 MHz 1.33 mV (tt_27c) and 0.94 mV (ss_0c) from
  settled at the end of the run, against the 0.2 mV the step judge needs; the compensated
  comparator recovers slowly from the start-up (`signoff sim` of the clamp bench). At
  ff_70c, 433 MHz, VOUT sits below the limiter's knee at 0 dBm and the step pulls it from 1.286 to
  1.080 V. With v25 the step moved VOUT by only 3 to 10 mV, under the 20 mV the judge needs.
- bank_pump_stress: at sf_27c (a crossing, `make crossings`) the first-cut bank's VG pump and clamp
  devices see 2.146 V in the clamp run, and 2.048 V after an RF gap at ss_0c (`make clamp-modes`),
  against the 1.95 V stress limit. That bank is to be replaced.
- the model rows (above) and the model's fault. The model was fitted on limiter v13 and has not
  been refitted on v25 to v28.
- ci_time: `.ci/run` took 3337 s (3a79c43) on this machine, 11 minutes over the 45-minute aim
  (below).
- the datasheet, which `make datasheet` writes from a CI run's signoff folder, not yet made from a
  CI run of this commit.

**Limiter v28.** The shunt limiter compares its two-diode NMOS stack against a chain of
thick-oxide NMOS through a one-unit PMOS mirror a side, and a mirror gain of about 10,000 drives the
shunt. The comparator is compensated on its own: 0.2 pF from the mirror node n1 to the shunt gate
splits its two slow poles, and 750 kOhm from the shunt gate to GND keeps them apart where the shunt
starts to conduct. Below the knee n1 rests one lvt diode drop under VOUT, and a kick idles just
under its threshold: a 0.3 us high-pass of VOUT on an lvt NMOS biased from a tenth of the reference
current. Any rise of VOUT from below the knee then pulls n1 down within a few tens of mV, and the
shunt comes on in time, whether the RF arrives in 10 ns, ramps up over microseconds or returns
after a gap. The kick and its bias are switched off once the shunt gate rises, so the loop at the
knee is the comparator's own. Measured on the limiter alone (`benches/limiter.sp`, the loop and
ilim benches, schematic) by `signoff sim` at the nine corners, with the cell as committed:

| Row | Limit | Worst of nine corners | Where |
|---|---|---|---|
| knee_loop (1.40 to 1.80 V, current feed, 1 MOhm \|\| 20 pF) | 45 deg or more | 54.3 deg | ff_0c |
| clamp_loop (1.9 V) | 45 deg or more | 88.6 deg | ss_0c_low |
| limiter_low (largest DC current, 0 to 1.3 V) | 0.2 uA or less | 0.150 uA | sf_27c |
| limiter_ramp (0 to 1.2 V at 0.1 V/us) | 1 uA or less | 0.906 uA | ff_70c_high |
| limiter_edge (8 kOhm, 20 pF, 1 MOhm, 3.2 V step) | 1.95 V or less | 1.762 V | fs_27c |
| limiter_edge_dc (the same source from 1.3 V, 10 ns or 1 us) | 1.95 V or less | 1.841 V | ss_0c, 10 ns |
| ilim | 0.2 uA or less | 0.150 uA | sf_27c |

The VOUT at which the limiter alone sinks 1 uA is 1.600 / 1.691 / 1.460 V and 0.5 mA is 1.698 /
1.767 / 1.612 V at tt_27c / ss_0c / ff_70c (`limiter.knee_1u_v` and `knee_500u_v`). In the macro
the rise bench holds VOUT at 1.3 or 1.5 V with no RF and then lets it go as 0 dBm available
arrives in 10 ns (rf_rise) or over 3 us (rf_ramp): the worst peak is 1.816 V (ss_0c, 915 MHz,
from 1.5 V), against 2.238 V with limiter v27. The table of every corner and the versions tried are
in `doc/design_notes.md` (Limiter, v27 and v28).

**Cold start against the tuned sensitivity (433 MHz, available power).** The lowest available
power from which the macro, every node at 0 V, reaches 1 V within 10 us was swept in 0.5 dB steps
by `make coldstart-power` with limiter v25 (cells of commit 66e5440, extracted blocks), beside the
sens433 bench's available power at the same corners:

| Corner | Lowest cold-start power | Tuned 1 V sensitivity | Gap |
|---|---|---|---|
| tt_27c | -12.5 dBm | -12.72 dBm | 0.22 dB |
| ss_0c | -10.5 dBm | -11.34 dBm | 0.84 dB |
| ff_70c | -12.0 dBm | -12.62 dBm | 0.62 dB |

The aim of 1 dB or less between them is met at all three corners (with limiter v13 the gaps were
2.2, 3.3 and 1.1 dB). The sweep was not rerun with limiter v26, v27 or v28.

Crossings: `make crossings` ran the limiter, ilim, loop, iq, pgood, main, coldstart and clamp
benches of the macro and each drawn block's own row at the six crossings, with limiter v25 and the
cells of commit baaec76 (rectifier core and bias network extracted, the other blocks schematic); the
table is in `doc/design_notes.md`. main, coldstart, clamp and the limiter's DC window, edge and loop
held at all six, clamp_step had one value (0.280 at ss_70c, 433 MHz), and the stress row missed at
sf_27c (2.146 V in the bank's VG pump). The macro's benches have not been run at the crossings
with limiter v26, v27 or v28; the limiter's own rows at the crossings are in
`signoff/kanrex_crossings.toml`, run in CI. Not run: per-block mismatch of the bank and the
limiter.

Other points a user should know:

| Item | Value | Source |
|---|---|---|
| PGOOD rising / falling, 100 us ramp, tt_27c | 0.856 / 0.776 V | pgood bench, same CI run |
| PGOOD rising / falling, 100 us ramp, ss_0c | 0.932 / 0.852 V | pgood bench, same CI run |
| PGOOD rising / falling, 100 us ramp, ff_70c | 0.743 / 0.674 V | pgood bench, same CI run |
| PGOOD rising threshold, 30 mismatch samples, tt_27c | sigma 1.6 mV | pgood_spread row, same CI run |
| PGOOD thresholds at the six crossings, 100 us ramp | rising 0.736 to 0.932 V, falling 0.630 to 0.863 V | `signoff/kanrex_crossings.toml`, same CI run |
| Rectifier core, drawn | 5651 um2, SIGNOFF PASS in `signoff/kanrex_rect.toml` | same CI run |
| Bias network, drawn | 13486 um2, SIGNOFF PASS in `signoff/kanrex_vbias.toml` | same CI run |
| BAND pin capacitance in the benches | 0.5 pF | `benches/fixture.inc` |

The layouts are pictured in `doc/plots/`, made by `make plots` from the built GDS.

## How the benches measure

Every RF bench drives the macro through `benches/fixture.inc`: two 25 Ohm halves in antiphase about
GND, L/2 of a 110 nH inductor in each leg with its Q = 30 loss at the band frequency, a 0 V probe at
each pin, 0.5 pF on BAND, and the load. Delivered power is 0.5 Re(VP IP* + VN IN*) at the
fundamental over the last 20 whole periods, PCE is VOUT^2/R over that power, and S11 comes from the
fundamental power into the network at the source (|S11|^2 = 1 - Pport/Pavailable). The code is in
`kanrex/measure/` and its known-answer tests are in `tests/`.

The searches (main, sens433, sens915, pce433, yield433) hold VOUT with a source to find the
operating point quickly, then confirm it in a free-running run into the load, and carry every node
voltage from one run to the next. A run counts only once it is settled: the drift of two consecutive
windows projects the error still to come, which must stay under 2 mV at VOUT. The s11 stretch row
has no free run: it reads the reflection from the held run that lies within 20 mV of the load line,
where the holding current crosses zero (at 0.05 V where the line lies lower). Held runs are held to
0.5 uA of output current. Their source drives VOUT through 10 Ohm, and each run reports the VOUT it
measured. A run that is not settled is continued from its own end, and each free-running
continuation is twice as long as the one before (up to 8 us), because a continuation restarts the RF
from rest. Every RF run integrates trapezoidally at 30 points a period (coldstart 25) with the KLU
solver. Sensitivity is bracketed on held runs and refined by regula falsi, then confirmed
free-running to within 0.5 dB. PCE is taken from free runs into 100 kOhm at -14 and -15 dBm
delivered, then one more 1 dB step beyond the grid's edge at a time until the best point has a lower
point on both sides (six points at most), and the best point is the row's figure. The 433 MHz searches start with VG at 1.4 V and every other bank node at
0 V, as in a macro that is already running. The 915 MHz searches start with every bank node at 0 V.

The pinload bench puts a 0 V probe in series with the RF pins of the rectifier, the bias network
and the bank, holds VOUT at 1 V and steps the available power until 10 uA (within 10%) leaves the
macro. From the fundamentals of each block's pin currents it prints the block's share of the
delivered power and its effective capacitance and conductance a pin, and the loss from available to
delivered power. At 433 MHz it adds a held run at 0 dBm available with VOUT at 1.3 V.

The loop bench opens the limiter's shunt loop at the shunt gate by double injection (a series
voltage probe and a shunt current source), so both sides keep their loading. It judges the loop at
1.9 V fed from 5 kOhm, 50 kOhm and a current source (clamp_loop), and across the knee from a current
source into 1 MOhm || 20 pF every 10 mV from 1.40 to 1.80 V and every 1 mV where a forced-VOUT
sweep shows 0.3 to 30 uA in the limiter (knee_loop). Each margin is the worst over every unity
crossing of the loop gain. The kneeramp bench settles the macro at -10 dBm available (433 MHz,
100 kOhm || 20 pF), raises the RF amplitude linearly to -7 dBm over 12 us, holds it for 6 us
and gives the peak to peak of ten-period means of VOUT over the last 4 us, so a sustained swing is
told from RF ripple and settling (knee_ramp).

## Use

```
make              # builds the layouts, runs every bench at tt_27c on all cores, prints one table
make layout       # draws kanrex_rect and kanrex_vbias in Magic into build/layout/
make plots        # the layout pictures in doc/plots/ (needs the klayout Python module)
make crossings    # the limiter, detector and macro benches at the six corner crossings, outside CI
make coldstart-power  # lowest available power for a cold start within 10 us at 433 MHz, outside CI
make clamp-modes  # clamp runs across a 2 us RF gap and a BAND change at ss_0c and ff_70c, outside CI
make datasheet RUN=build/signoff/kanrex  # doc/datasheet.md and its curves from that run, see below
make test         # the Python tests, then signoff run on every configuration in signoff/
```

`make datasheet` first runs its own sweeps outside CI (`make datasheet-sweeps`: the limiter's DC
I-V at the three corners, loss and S11 against frequency from held 1 V runs at tt_27c, and the
cold-start waveform at tt_27c and ss_0c, all from `sweeps/datasheet.toml` into `build/datasheet/`)
and `make model-sweeps`, then `doc/datasheet.py` reads them with the signoff run folder named by
RUN. The run's commit is taken from the checkout that holds RUN, or given as COMMIT=hash. With the
sweeps already made, `make datasheet-text RUN=...` only rewrites the document and its plots. A
missing or unreadable input stops it, and nothing is written.

`make` prints each row of the specification with its figure at typical and whether it is met,
missed or pending. A missed row does not stop it, and a simulation that fails does. The
mismatch rows are left out there, because their samples run at ss_0c (yield433) or take 30 runs.

The project needs ngspice 45, Magic 8.3 with the sky130A kit under `$PDK_ROOT`, Python 3 with
numpy, pytest and matplotlib, and the sign-off command `signoff`, which is installed on the machine
and not part of this repository. `signoff run` holds every figure to the locked limits in
`signoff/kanrex.limits.toml` at tt_27c, ss_0c and ff_70c. Only SIGNOFF PASS on its last line is
signed off. SIGNOFF OPEN means that every failing item is on the pending list in
`signoff/pending`, which CI prints.

| Configuration | Kind | What it judges |
|---|---|---|
| `signoff/kanrex.toml` | models | the whole macro against the locked specification, drawn blocks extracted |
| `signoff/kanrex_rect.toml` | analog | the drawn rectifier core: DRC, LVS, its reverse leakage, the planted layout fault |
| `signoff/kanrex_vbias.toml` | analog | the drawn bias network: DRC, LVS, its reference offset |
| `signoff/kanrex_crossings.toml` | models | the limiter and the detector at the six corner crossings |

CI (`.ci/run`) installs what is missing and calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one block a file, and the top `kanrex` |
| `layout/` | one Magic script a drawn block, and the picture script |
| `benches/` | ngspice decks and the fixture (source, split inductor with its loss, probes, load) |
| `kanrex/measure/` | raw-file reader, delivered power, PCE, S11, settling and PGOOD judges |
| `kanrex/` | the command benches (searches, loop gain) and post scripts |
| `signoff/` | configurations, locked limits, crossing corners, pending list |
| `sweeps/` | the configurations of `make crossings` (the macro, the drawn blocks alone) and of `make datasheet` |
| `tests/` | known-answer tests, their cases, planted faults |
| `doc/` | design notes, the design-review table, layout pictures |
