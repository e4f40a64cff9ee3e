# kanrex datasheet

kanrex is a dual-band RF-to-DC converter macro in SKY130 for battery-less sensor patches. It takes
433 MHz or 915 MHz from a 50 Ohm antenna through one external inductor and makes a DC rail, VOUT,
for a downstream regulator. The rectifier is a three-stage differential cross-coupled stack whose
gates are biased from the stage rails, so each device conducts only in its forward half-cycle. A MIM
bank switched by the BAND pin tunes the input, a shunt limiter holds VOUT below its upper limit, and
PGOOD tells the system that VOUT is up. The macro has no supply pin: every block runs from VOUT,
except the bank's switch gates, which have their own rail pumped from the RF.

The tables and curves below were generated from the {{run}} and from the sweeps listed under
Sources.

## Block diagram

```
 50 Ohm source     L/2 each leg (Q 30)    kanrex
 (two 25 Ohm  ---+------------------+--------------------------------------------+
  halves)        |                  | RFP/RFN                                    |
                 |                  +-- kanrex_bank   MIM bank and switches,      |
                 |                  |                 VG pump, BAND decode        |
                 |                  +-- kanrex_rect   3 stacked stages ----------+--> VOUT
                 |                  |      ^ 12 gate nets                         |    load
                 |                  +-- kanrex_vbias  gate coupling and bias      |
                 |                  |   kanrex_limiter (VOUT to GND)             |
                 |                  |   kanrex_pgood  ---------------------------+--> PGOOD
                 +------------------+--------------------------------------------+
```

## Pins

| Pin | Direction | Use |
|---|---|---|
| RFP, RFN | in | differential RF, each through half of the external inductor |
| BAND | in | tied to GND selects 433 MHz, left open selects 915 MHz |
| VOUT | out | rectified rail, held below the limiter's clamp |
| PGOOD | out | high once VOUT is above the rising threshold, supplied from VOUT |
| GND | | ground and substrate |

## Operating conditions

| Item | Range |
|---|---|
| Temperature | {{temperature_range}} |
| VOUT | 0 to 1.95 V |
| Delivered power at the RF pins | -25 to 0 dBm |
| Source | 50 Ohm differential, matched by one inductor of Q 30 split over both legs |

Device stress (the stress row, every MOS within 1.95 V) is taken at 0 dBm available, which
delivers -2.87 dBm at 433 MHz, tt_27c. Near 0 dBm delivered a PMOS of the core goes past 1.95 V:
at +3 dBm available (-0.62 dBm delivered), 433 MHz, tt_27c, the stage-2 PMOS XMPA2 of the
extracted core sees 1.965 V from gate to RF-side terminal. These two figures come from runs of the
clamp bench at cells of commit c10b66d, outside CI.

Delivered power is the fundamental power into RFP and RFN, taken from transient pin voltages and
currents over whole periods. PCE is the DC output power over that delivered power. Where a power
is given as available, it is the source's available power, before the inductor and the mismatch.

## Specification

Each cell is the worst value at that corner, over both bands where a row has them and over every
mismatch sample. A row marked extracted was simulated with the drawn rectifier and bias network
from their extracted layout (capacitance only) and the other blocks as schematics. A row marked
schematic simulated schematics only, and a model row comes from the Verilog-A model. Status is
signoff's own wording for the row.

{{spec_table}}

{{pending}}

## Curves

### Efficiency and output against delivered power

![PCE and VOUT against delivered power](plots/power_sweep.png)

{{power_caption}}

### Output against load

![VOUT against load](plots/load_sweep.png)

{{load_caption}}

### Input match

The match is a compromise between the bands, because one inductor with a shunt-only bank cannot
resonate both bands at the core's input resistance. The loss is delivered over available power,
and so includes the inductor's own loss and the mismatch. S11 comes from the fundamental power
that enters the network at the source (|S11|^2 = 1 - Pport/Pavailable), not from a small-signal
analysis. VOUT is held at 1 V by a source, so the core sees the load of the 1 V point.

![Loss and S11 against frequency](plots/match.png)

{{match_caption}}

### Limiter

The limiter is a shunt from VOUT to GND. Below the knee it draws only the current of its sense
stack, and above the knee it sinks what the rectifier can give. Below the knee its comparator rests
close to turning on, and a rise of VOUT fires a biased kick, so the shunt comes on in time however
long VOUT sat below the knee, for rises from 10 ns to 30 us. With 0 dBm arriving while VOUT sits at
1.5 V, VOUT peaks at 1.816 V at ss_0c (rf_rise, extracted core and bias network, CI run of
3a79c43).

![Limiter current against VOUT](plots/limiter_iv.png)

{{limiter_caption}}

### Power-good detector

The thresholds below are taken on a VOUT ramp from 0 to 1.95 V in 100 us and back. On slower
ramps the rising threshold falls and the falling threshold rises, and the hysteresis fails the
50 mV row: 25 mV at tt_27c on a 20 ms ramp (pgood bench with its ramp lengthened, schematic, cells
of commit c10b66d, outside CI). The threshold is not trimmed, so it moves with the corners and
with mismatch.

![PGOOD thresholds](plots/pgood.png)

{{pgood_table}}

{{pgood_caption}}

### Cold start

Every node starts at 0 V, and the RF is switched on at -10 dBm available into 100 kOhm and 20 pF.
At rest the bank sits in its 915 MHz state, so at 433 MHz the switch gate must come up before the
tank is tuned.

![Cold start](plots/coldstart.png)

{{coldstart_caption}}

## Layout

The rectifier core and the bias network are drawn in Magic from the kit's device generators. The
three stages are mirror-symmetric about the RF axis.

![Rectifier core](plots/kanrex_rect_layout.png)

![Bias network](plots/kanrex_vbias_layout.png)

{{layout_caption}}

## Sources

{{sources}}
