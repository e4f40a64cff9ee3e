# kanrex

kanrex is a dual-band RF-to-DC converter macro in SKY130 for battery-less patch sensors. It takes
433 MHz or 915 MHz from a 50 Ohm antenna through one external inductor and makes a DC rail, VOUT,
for a downstream regulator: 1 V into 100 kOhm at -13 dBm delivered at 433 MHz. The rectifier is a
three-stage differential cross-coupled stack whose gates are variably biased from the stage rails,
after the double-sided design in "A CMOS RF-to-DC Power Converter With 86% Efficiency and -19.2-dBm
Sensitivity" (IEEE Transactions on Microwave Theory and Techniques, 2018, section II-C). A MIM bank
switched by the BAND pin tunes the input, a shunt limiter keeps VOUT at or below 1.95 V, and PGOOD
tells the system that VOUT is up. The macro has no supply pin.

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
| VOUT | out | rectified rail, clamped at 1.95 V or less |
| PGOOD | out | high (above 0.8 VOUT) once VOUT is up, from VOUT |
| GND | | ground and substrate |

## Results

Every figure below comes from the CI run of `make test` on commit c0467b7, on a clean clone with an
empty HOME (`signoff run signoff/kanrex.toml`, verdict SIGNOFF FAIL because sens433 gave no value at
ss_0c, which is now on the pending list). The rectifier core and the bias network are drawn and
**extracted** (capacitance only), while the bank, the limiter and the detector are schematic
with estimated wire loads. Each cell is the worst value at that corner, over both bands where a row
has them and over all 30 mismatch samples for yield433. The table was printed by
`python3 doc/results_table.py` from that run's `spec/values.csv`, and the Verilog-A model does not
exist yet.

| Row | Limit | tt_27c | ss_0c | ff_70c |
|---|---|---|---|---|
| main_tt | >= 1 V | 1.364 |  |  |
| main | >= 1 V | 1.364 | 1.361 | 1.245 |
| sens433 | <= -13 dBm | -15.08 | no value | -14.77 |
| sens915 | <= -11 dBm | -16.11 | -16.27 | -15.3 |
| pce433 | >= 40 % | 37.12 | 36.88 | 31.63 |
| yield433 | >= 1 V |  | 1.504 |  |
| clamp | <= 1.95 V | 1.688 | 1.825 | 1.476 |
| ilim | <= 0.2 uA | 0.06021 | 0.0245 | 0.1394 |
| iq | <= 0.5 uA | 0.207 |  |  |
| clamp_loop | >= 45 deg | 98.58 | 96.89 | 100.2 |
| coldstart | >= 1 V | 1.018 | 0.7284 | 1.146 |
| pgood_start | >= 1 | 1 | 1 | 1 |
| model_span | >= 8 dB |  |  |  |
| model_agree | <= 1 dB |  |  |  |
| s11 | <= -10 dB (stretch) | -7.60 (433 MHz) | -4.23 | -6.04 |
| pce60 | >= 60 % (stretch) | 37.12 |  |  |
| stress | <= 1.95 V | 1.781 | 1.825 | 1.635 |
| pgood_rise | <= 0.95 V | 0.8559 | 0.9323 | 0.743 |
| pgood_fall | >= 0.6 V | 0.7762 | 0.8516 | 0.674 |
| pgood_hysteresis | >= 0.05 V | 0.07964 | 0.08072 | 0.06898 |
| pgood_spread | <= 0.02 V | 0.00165 (30 samples) |  |  |

The sens433 cells at tt_27c and ff_70c are from the bench's own output in the same run, because
signoff prints no row value when one corner gives none. At ss_0c the confirming free run ended at
0.9996 V with -14.85 dBm delivered, but it was judged unsettled (2.9 mV still to come against
2 mV) after its continuations, so the bench failed. s11 gave no value at 915 MHz at tt_27c (its
run did not settle), and the s11 cells are the worst of the values printed. The run took about
68 minutes on this 8-core machine, over the 45-minute aim, most of it in yield433 and the 915 MHz
runs.

The rows still missed, and the parts not built yet, are in `signoff/pending`:

- sens433 at ss_0c, as above. It was met on the schematic before the blocks were drawn (-14.67 dBm).
- pce433: 37.1 / 36.9 / 31.6% against 40%, with the first-cut bank. A rebuilt bank met it on the
  schematic (55.9 / 56.9 / 46.4%), but it is not in the macro yet (`doc/design_notes.md`).
- coldstart at ss_0c: 0.73 V (433 MHz) and 0.81 V (915 MHz) after 10 us.
- the limiter at sf_27c in `signoff/kanrex_crossings.toml`: 207 uA at 1.3 V.
- the Verilog-A model and its two rows, the circuit fault that must move a model figure, and the
  datasheet.

Not run: `make crossings` (main and coldstart at the six crossings), per-block mismatch of the bank
and the limiter, and the search for the lowest available power from which the macro starts cold
within 10 us.

Other points a user should know:

| Item | Value | Source |
|---|---|---|
| PGOOD rising / falling, tt_27c | 0.856 / 0.776 V | pgood bench, same CI run |
| PGOOD rising / falling, ss_0c | 0.932 / 0.852 V | pgood bench, same CI run |
| PGOOD rising / falling, ff_70c | 0.743 / 0.674 V | pgood bench, same CI run |
| PGOOD rising threshold, 30 mismatch samples, tt_27c | sigma 1.6 mV | pgood_spread row, same CI run |
| PGOOD thresholds at the six crossings | rising 0.736 to 0.932 V, falling 0.630 to 0.863 V | `signoff/kanrex_crossings.toml`, same CI run |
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

The searches (main, sens433, sens915, pce433, yield433, s11) hold VOUT with a source to find the
operating point quickly, then confirm it in a free-running run into the load, and carry every node
voltage from one run to the next. A run counts only once it is settled: the drift of two
consecutive windows projects the error still to come, which must stay under 2 mV at VOUT (20 mV for
the s11 stretch row). Held runs only guide a search and are held to 0.5 uA of output current.
Sensitivity is bracketed on held runs and refined by regula falsi, then confirmed free-running to
within 0.5 dB. PCE is taken from free runs into 100 kOhm at -14 and -15 dBm delivered, then at
-16 dBm if it still rose at -15 dBm or at -13 dBm if it did not, and the best point is the row's
figure. The 433 MHz searches start with VG at 1.4 V and every other bank node at 0 V, as in a
macro that is already running. The 915 MHz searches start with every bank node at 0 V.

## Use

```
make              # builds the layouts, runs every bench at tt_27c on all cores, prints one table
make layout       # draws kanrex_rect and kanrex_vbias in Magic into build/layout/
make plots        # the layout pictures in doc/plots/ (needs the klayout Python module)
make crossings    # the shortest benches at the six corner crossings, outside CI
make coldstart-power  # lowest available power for a cold start within 10 us at 433 MHz, outside CI
make test         # the Python tests, then signoff run on every configuration in signoff/
```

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
| `sweeps/` | the configurations of `make crossings` (the macro, the drawn blocks alone) |
| `tests/` | known-answer tests, their cases, planted faults |
| `doc/` | design notes, the design-review table, layout pictures |
