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

Every figure below is from the schematic (transistors, MIM capacitors, estimated wire loads), made
by the CI run of `signoff run signoff/kanrex.toml` on commit 812cc4e (verdict SIGNOFF OPEN).
Each cell is the worst value at that corner, over both bands where a row has them and over all 30
mismatch samples for yield433. The table was printed by
`python3 doc/results_table.py` from that run's `spec/values.csv`. Nothing is drawn or extracted
yet, so no figure here is from a layout, and the Verilog-A model does not exist yet.

| Row | Limit | tt_27c | ss_0c | ff_70c |
|---|---|---|---|---|
| main_tt | >= 1 V | 1.348 |  |  |
| main | >= 1 V | 1.348 | 1.339 | 1.28 |
| sens433 | <= -13 dBm | -14.86 | -14.67 | -14.62 |
| sens915 | <= -11 dBm | -15.86 | -16.09 | -15.07 |
| pce433 | >= 40 % |  |  |  |
| yield433 | >= 1 V |  | 1.488 |  |
| clamp | <= 1.95 V | 1.701 | 1.833 | 1.485 |
| ilim | <= 0.2 uA | 0.06021 | 0.0245 | 0.1394 |
| iq | <= 0.5 uA | 0.1569 |  |  |
| clamp_loop | >= 45 deg | 98.58 | 96.89 | 100.2 |
| coldstart | >= 1 V | 1.103 | 0.737 | 1.296 |
| pgood_start | >= 1 | 1 | 1 | 1 |
| model_span | >= 8 dB |  |  |  |
| model_agree | <= 1 dB |  |  |  |
| s11 | <= -10 dB (stretch) | -8.082 | -4.586 | -5.874 |
| pce60 | >= 60 % (stretch) | 35.7 |  |  |
| stress | <= 1.95 V | 1.79 | 1.833 | 1.652 |

The pce433 row prints no cell because its search did not settle at ss_0c within its allowed runs.
In the same run it measured 35.7% at tt_27c (the pce60 cell) and 31.6% at ff_70c. At ss_0c it
reached 36.7% at -12 dBm before the -10 dBm point failed to settle.

The rows still missed, and the parts not built yet, are in `signoff/pending`:

- pce433: the peak is 35.7% at tt_27c, against 40%. Near the 1 V point the bank's switches take
  about 47% of the delivered power (a probed run at tt_27c, -13 dBm available, VOUT held at 1 V,
  made before the last change to the bias network: 13.6 of 28.9 uW into the bank, 15.4 uW into
  the rectifier).
- coldstart at ss_0c: VOUT is 0.74 V (433 MHz) and 0.88 V (915 MHz) 10 us after the RF starts. The
  bank retunes only after 4 to 6 us at that corner. At tt_27c and ff_70c both bands pass.
- the Verilog-A model and its two rows, the layouts of the rectifier and the bias network, the
  layout fault, the circuit fault that must move a model figure, and the datasheet.

Not run yet: the corner crossings outside CI (slow and cold, fast and hot, resistor and capacitor
corners against transistor corners), any extracted netlist, and the per-block mismatch of the bank,
limiter and detector on their own (the 30-sample run covers the whole macro at ss_0c only).

Other points a user should know:

| Item | Value | Source |
|---|---|---|
| PGOOD rising / falling, tt_27c | 1.15 / 0.99 V | pgood bench, same CI run |
| PGOOD rising / falling, ss_0c | 1.28 / 1.12 V | pgood bench, same CI run |
| PGOOD rising / falling, ff_70c | 0.94 / 0.76 V | pgood bench, same CI run |
| Retune from a cold VG at 433 MHz, held VOUT of 1 V | within 3 us at -10.5 dBm available at tt_27c, not within 3 us at ss_0c, not at -13 dBm at tt_27c | held runs of the main and sens433 benches |
| BAND pin capacitance in the benches | 0.5 pF | `benches/fixture.inc` |

The sensitivity, PCE and mismatch benches start with VG near its clamp, as in a macro that is
already running. From a cold VG, BAND grounded and -10 dBm available, the bank retunes about 2 us
(tt_27c) to 4 us (ss_0c) after the RF starts. A single run of the main bench from a cold VG at
tt_27c gave 1.285 V at -13 dBm delivered.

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
| `sweeps/` | the configuration of `make crossings` |
| `tests/` | known-answer tests, their cases, planted faults |
| `doc/` | design notes, the design-review table, layout pictures |
