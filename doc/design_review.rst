Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it at the
worst corner. Each row gives the failing case, its severity, the fix now in the design and the bench
or run that covers it. A second reading of the plan added the cold-start case (R2-1), and a review
of the first whole circuit added R3-1 to R3-8, and the runs of the macro with its drawn blocks
extracted added R4-1 to R4-4. A review of the drawn core and of the plan for the model and the
datasheet added R5-1 to R5-9, and a review of the limiter and cold-start runs of the model landing
added R6-1 to R6-6. A slow rise of the RF into the limiter's knee added R7-1, and slower detector
ramps and a source above 0 dBm available added R8-1, and the RF returning after a gap added R8-2.
0 dBm arriving while VOUT sits below the knee added R9-1.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With the bank switches driven from VOUT (1 V at the sensitivity point) the on-resistance
       wastes about 1.7 dB in a tank of loaded Q near 10.
     - Serious
     - Switch gates run from VG, a small charge pump on the RF pins clamped near 1.8 V.
     - ``sens433``, ``pce433``, ``main``
   * - DR2
     - From 0 V the switches are open, the tank sits in its 915 MHz state and 433 MHz never
       builds enough swing to close them. The same lock-up follows an RF gap.
     - Serious
     - VG comes from the RF, not from VOUT, and BAND is decoded against VG.
     - ``coldstart`` (BAND low) and its RF-gap run (``gap_vout_v``)
   * - DR3
     - A bare diode stack moves 0.4 to 0.7 V between ss_0c and ff_70c, most of the window
       between 1.3 V and 1.95 V.
     - Serious
     - The stack is biased near its zero temperature coefficient and a gain stage drives the
       shunt, which is sized for 0.5 mA.
     - ``ilim``, ``clamp``, ``loop``, limiter DC window in ``doc/design_notes.md``
   * - DR4
     - Gate bias nodes fed only through weak diodes settle in milliseconds, so short runs report
       their initial guesses.
     - Serious
     - Every bias node has a defined DC path. Runs are judged settled from the drift ratio of two
       windows, and searches carry node voltages from run to run.
     - ``tests/test_measure.py`` (30 us exponential refused), every search bench
   * - DR5
     - One inductor in one leg drives common mode, so V(RFP,RFN) I(RFP) reads 2 to 46% high.
     - Serious
     - L/2 with its loss in each leg. Delivered power is 0.5 Re(VP IP* + VN IN*) against GND.
     - ``benches/fixture.inc``, unequal three-terminal load test
   * - DR6
     - One inductor with a shunt bank cannot match both bands, and the 915 MHz cost was not
       budgeted against rows set in available power.
     - Serious
     - Mid-band inductor with a compromise match, and a 915 MHz budget that clears coldstart.
     - ``coldstart`` (BAND open), ``s11``, ``sens915``
   * - DR7
     - At 0 dBm from 0 V, VOUT overshoots before the limiter moves, and a series switch would see
       2.4 V.
     - Serious
     - The clamp row takes the peak of a run from 0 V, bank switches have their terminals at GND,
       and the peak voltage across every device is a row of its own.
     - ``clamp``, row ``stress``
   * - DR8
     - The benches need about 400 core-minutes, several hours with unsettled bias nodes.
     - Serious
     - Held-VOUT runs with a free-running confirmation, node voltages carried between runs, and
       a time-point budget per RF run.
     - CI time recorded in the README
   * - DR9
     - A PGOOD that follows VOUT passes a test of absolute levels.
     - Minor
     - High is above 0.8 VOUT, low below 0.2 VOUT, anything between above 0.6 V is a glitch.
     - ``pgood``, stuck-high and follower tests in ``tests/test_measure.py``
   * - DR10
     - A model without the limiter predicts 6.7 V at 0 dBm.
     - Minor
     - The limiter's current against VOUT is part of the model.
     - Not built yet (model on the pending list)
   * - DR11
     - Resistor corners paired with process corners ease resistor-based limiters.
     - Minor
     - The limiter and detector use MOS devices only.
     - ``ilim``, ``clamp`` at every corner
   * - DR12
     - Two fixed runs may not bracket the target.
     - Minor
     - The second run is chosen from the first run's ratio, and a third is allowed.
     - ``sens433``, ``sens915`` (``kanrex/search.py``)
   * - DR13
     - Quiescent draw at 1 V was missing from the sensitivity budget.
     - Minor
     - Budgeted. The benches include it because the whole macro is simulated.
     - ``iq``, ``sens433``
   * - DR14
     - The 915 MHz state needs the core's fixed capacitance small beside the bank.
     - Minor
     - The bank ratio is sized from the core's fixed capacitance.
     - ``sens915``, ``s11``
   * - R2-1
     - At 433 MHz with BAND grounded and every node at 0 V, the open switches leave the tank at
       915 MHz, so -10.5 dBm available gives only about 0.24 V differential peak. The pump must
       raise VG from there while feeding the pull-up, and ``main`` and ``sens433`` start from a
       charged state that cold start might never reach.
     - Serious
     - A 14-stage Dickson pump of native devices on the pins lifts VG from the mistuned swing.
       Near the switch threshold the partly closed switches retune the tank and the pins jump, so
       VG reaches its clamp. From a cold VG the first cut needed about -10.5 dBm available at
       433 MHz to retune, so every 433 MHz search (``main``, ``sens433``, ``pce433``, ``yield433``
       and ``s11`` with BAND low) starts with VG at 1.4 V and every other bank node at 0 V, as in a
       macro that is already running. ``sens915`` and ``s11`` with BAND open start with every bank
       node at 0 V, and ``coldstart`` and ``clamp`` start with every node at 0 V.
     - ``coldstart`` (BAND low, every node at 0 V, -10 dBm available) at every corner, ``main``
   * - R3-1
     - Near the 1 V point at tt_27c the bank took 13.6 of 28.9 uW: about 26 points in the two
       switches to GND and 21 in the VG pump and its clamp, so pce433 was 35.7%.
     - Serious
     - Open. A rebuilt bank (one floating switch between the drain nodes, small switches to GND,
       a pump whose lowest node pairs are shorted once the decode has settled) took 19.6 / 19.9 /
       20.5% of the delivered power at tt_27c / ss_0c / ff_70c in probed runs and met pce433 on
       the schematic, but it regressed sens915 and could not be tuned at 915 MHz with the drawn
       blocks, so the macro keeps the first-cut bank (``doc/design_notes.md``, attempt 3).
     - ``pce433`` (pending), the probed runs in ``doc/design_notes.md``
   * - R3-2
     - The floating switch's off capacitance eats the 915 MHz state's 0.55 pF a pin.
     - Serious
     - Open with R3-1. With 480 um the rebuilt bank's trim fell to about 9 fF a pin, less than the
       drawn core and bias network add. The first-cut bank's trim was cut from 180 fF to 50 fF a
       pin, which retunes its 915 MHz state with both blocks extracted.
     - ``sens915``, ``s11``, ``coldstart`` (BAND open) on the extracted blocks
   * - R3-3
     - With the drain nodes at GND the off floating switch conducts on the negative half-cycle at
       915 MHz and takes 2.85 uW at ss_0c.
     - Serious
     - Open with R3-1. The rebuilt bank's drain lift held the drain nodes near 0.4 V with BAND
       open, and its probed share at 915 MHz was 10.3% (tt_27c) and 11.3% (ss_0c) against a 10%
       budget.
     - ``sens915``, the probed runs in ``doc/design_notes.md``
   * - R3-4
     - At ss_0c the bank retuned only 4 to 6 us after the RF started, so coldstart missed.
     - Serious
     - Open. With the rebuilt bank the switch gate passed 0.5 V 2.08 us after the RF started at
       ss_0c, -10 dBm available, but VOUT still reached only 0.67 V after 10 us, because the core's
       bias nodes then climb at about 25 mV/us. The lowest available power for a cold start within
       10 us is -10.5 / -8.0 / -11.5 dBm at tt_27c / ss_0c / ff_70c, 2.2 / 3.3 / 1.1 dB above the
       tuned 1 V sensitivity (``make coldstart-power``).
     - ``coldstart`` at every corner (pending)
   * - R3-5
     - PGOOD rose at 1.15 V at tt_27c and 1.28 V at ss_0c, so at the macro's 1 V point the system
       never starts. The rising threshold spread 0.34 V over the corners and the hysteresis added
       0.15 to 0.18 V, so no shift fits rise and fall between 0.95 V and 0.6 V.
     - Serious
     - The detector was rebuilt around one PMOS threshold against a long lvt sink in strong
       inversion, with 65 to 106 mV of hysteresis. The rising threshold spreads 0.19 V over the
       three corners (0.743 to 0.932 V).
     - Rows ``pgood_rise``, ``pgood_fall`` and ``pgood_hysteresis`` at every corner,
       ``pgood_spread`` (30 samples at tt_27c), ``pgood_start``, and the same rows at the six
       crossings in ``signoff/kanrex_crossings.toml``
   * - R3-6
     - The review table said that ``main`` starts with VG at 0 V, while the searches start every
       433 MHz run with VG near its clamp.
     - Minor
     - R2-1 now says which benches start with which bank nodes set.
     - ``start_nodes`` in ``kanrex/search.py``
   * - R3-7
     - The plan named two powers for the mistuned swing at cold start.
     - Minor
     - 0.12 V a pin belongs to -10 dBm available, the ``coldstart`` row's power. The plan was
       corrected, and no circuit changed.
     - ``coldstart`` at -10 dBm available
   * - R3-8
     - The pce433 search failed at ss_0c instead of reporting, because its -10 dBm point never
       settled.
     - Minor
     - The grid is placed around the expected peak (-14 and -15 dBm, then -13 or -16 dBm), points
       near the limiter's knee get longer settling windows, and the delivered over available ratio
       is no longer extrapolated past the held runs. A point that does not settle still fails the
       bench.
     - ``pce433`` printing a value at every corner
   * - R4-1
     - A free-running continuation starts from each node's mean over the last period, so the RF
       builds up again from rest and VOUT dips by about 2 mV at ss_0c. Every 2 us continuation of
       sens433 at ss_0c judged the same recovery, and the row gave no value.
     - Serious
     - Each free-running continuation runs twice as long as the one before, up to 8 us.
     - ``sens433`` at ss_0c; the rerun of the last continuation in ``doc/design_notes.md``
   * - R4-2
     - Gear integration damped the tank: at 40 points a period a held run at tt_27c drove 5%
       less current into VOUT than the converged value, and coldstart at 25 points read lower
       still (at tt_27c, 433 MHz, 1.170 V with trapezoidal integration, where the CI run of c0467b7
       had a row worst of 1.018 V).
     - Serious
     - Every RF bench integrates trapezoidally at 30 points a period (coldstart 25). At 915 MHz a
       held run still reads about 3% of output current low against 60 points.
     - The convergence runs in ``doc/design_notes.md`` and the comment in ``kanrex/deck.py``
   * - R4-3
     - With the more exact integration, clamp at ss_0c overshot to 1.81 V near 7 us as the limiter
       turned on, then rang with a period near 1 us at 433 MHz. The post's 2 us windows at 6, 8 and
       10 us (later 8, 10 and 12 us) caught the overshoot or the ring, and the row gave no value.
     - Minor
     - The clamp run is 14 us long, so that the windows start after the overshoot and end after
       the ring.
     - ``clamp`` and ``stress`` at every corner and band
   * - R4-4
     - With trapezoidal integration the current of the ideal source that holds VOUT rang from step
       to step (20 to 40 uA peak), so held runs at ff_0c and fs_27c never settled and main gave no
       value there.
     - Serious
     - The held source drives VOUT through 10 Ohm, and each run reports the VOUT it measured.
     - ``main`` at the six crossings (``make crossings``), every search bench at every corner
   * - R5-1
     - The drawn bias network loads each RF pin with 255 fF (90 fF on the schematic), so the 915 MHz
       state, about 550 fF a pin with 55 nH a leg, has no room left for the floating-switch bank.
     - Serious
     - Open. A pin budget (rectifier 80, bias network 120, switch 200, pump 60, wiring 40 fF) is
       set, and the bias network's pin load is to come down before the floating-switch bank goes in.
     - ``pinload`` at both bands and every corner (each block's capacitance, conductance and power
       share a pin, VOUT held at 1 V), with rows ``bank_share433``, ``bank_share915`` and
       ``pin_loss``, all pending: the drawn bias network loads 263 fF a pin, and a redraw with
       60 fF couplings still 225 fF (``doc/design_notes.md``)
   * - R5-2
     - A pump throttle that shorts its couplings onto the pins adds about 136 fF a pin to the 915 MHz
       state.
     - Serious
     - Open with R5-1. The pump gets its own 60 fF line and is throttled without leaving couplings on
       the pins.
     - ``pinload`` (``bank_share915``, pending), ``sens915``, ``coldstart`` at 915 MHz; the
       floating-switch bank is not in the macro yet
   * - R5-3
     - The clamp run at ss_0c, 433 MHz, rings with a period near 1.4 us and a peak ratio near 1/5.5
       (damping about 0.27), while ``clamp_loop`` prints 97 deg.
     - Serious
     - Open. The ring comes from the limiter's comparator path, which looked inductive between 0.1
       and 1.5 MHz. Limiter v26 compensates the comparator itself (R7-1). Its clamp runs settle, but
       the load step moves VOUT too little to judge the ring (R6-3).
     - ``clamp_step`` (pending); the v24 and v25 clamp runs in ``doc/design_notes.md``
   * - R5-4
     - At sf_27c the limiter draws 207 uA at 1.3 V, because its PMOS reference and NMOS stack move
       apart.
     - Serious
     - The reference is a chain of thick-oxide NMOS with their gates at VOUT through a 1:1 PMOS
       mirror (v24, one unit a side in v25), so only a mirror ratio depends on the PMOS.
     - ``ilim`` in ``signoff/kanrex.toml`` and ``signoff/kanrex_crossings.toml`` (0.056 to
       0.1999 uA at nine corners with v25)
   * - R5-5
     - At cold start the stage 3 gate nets lag the rising rails, about 3 nA into 119 fF where 24 nA
       is needed to follow 0.2 V/us within 50 mV.
     - Serious
     - Superseded by R6-1: the nets climbed slowly because the limiter held VOUT down. The tracking
       run was not needed and was not built.
     - ``coldstart``
   * - R5-6
     - The model bench as planned (12 fit runs through the tank and 6 more a corner) costs about
       2,900 s a corner and would take CI to about 73 minutes.
     - Serious
     - The fit runs drive the five leaves at their pins with no tank, three at a time, and the
       model's transistor sensitivity comes from its own held runs.
     - ``model`` bench: 995 core-seconds at tt_27c and 665 at ff_70c (``signoff sim``); CI time not
       yet measured
   * - R5-7
     - Into 100 kOhm the model's VOUT stops at its fitted limiter knee, so model_span could pass from
       the knee alone.
     - Serious
     - The fit runs are held at 0.6 V and below the limiter's knee, and the largest VOUT error at
       held-out points has its own row.
     - ``model_vout_error`` (pending, 74.4 mV at tt_27c), ``model_span``
   * - R5-8
     - pce433 at tt_27c gave 33.87, 36.86 and 37.71% at -15, -14 and -13 dBm, so its best point sat at
       the edge of the grid.
     - Minor
     - Points are added one step beyond the grid's edge until the best point has a lower
       neighbour on both sides (six points at most, else the bench fails).
     - ``pce433`` prints ``below_pct`` and ``above_pct``; at tt_27c it gave 36.79, 37.63 and
       35.69% at -14, -13 and -12 dBm
   * - R5-9
     - CI took 2215 to 2846 s before the model bench, which adds up to 1,200 core-seconds a corner and
       its fault's rerun.
     - Serious
     - yield433 places its first held run at the samples' available power, which saves one of four
       runs a sample (about a third of its cost). The s11 stretch row reads its figure from held
       runs on the load line, with no free run: a single free run from a guessed VOUT had collapsed
       to 0.28 V at tt_27c, 433 MHz, and the free runs at ss_0c, 915 MHz, took 757 s at the end of
       CI.
     - CI time in the README, not yet measured with the model's fault
   * - R6-1
     - The limiter conducts on a rising VOUT: its 1 pF from VOUT to the shunt gate feeds a mirror
       of gain 200, so at ss_0c, 433 MHz, 6.5 us into a cold start it drew 17.5 uA while the load
       took 7 uA, and VOUT reached only 0.79 V after 10 us.
     - Serious
     - Limiter v26 has no feedforward capacitor, and 1 MOhm from the shunt gate to GND drains what a
       rising VOUT couples into it.
     - ``coldstart``, ``limiter_low``, ``limiter_ramp`` (0.91 uA or less at the nine corners)
   * - R6-2
     - With an uncompensated comparator and no fast path, the clamp overshoots by 0.16 to
       0.50 V on the 5 to 9.5 V/us edge of a 0 dBm start, and the clamp run at ss_0c never settled.
     - Serious
     - Limiter v26 compensates its comparator, which then clamps the edge without a fast path.
     - ``limiter_edge`` (1.78 V or less at the nine corners), ``clamp`` and ``stress`` at the CI
       corners; ``make crossings`` and ``make clamp-modes`` were run with v25 only (VOUT 1.868 V at
       most, but 2.048 V of stress in the bank's VG pump after an RF gap at ss_0c, pending as
       ``bank_pump_stress``)
   * - R6-3
     - A small load step while clamped moves VOUT by 0.5 to 1.4 mV, under the RF ripple, so the
       planned overshoot and peak-ratio limits cannot be read.
     - Serious
     - The clamp run steps its load once settled, VOUT is read as one-period means, and the row
       holds the first undershoot over the first excursion (20 mV or more) to 0.236.
     - ``tests/test_step.py`` (damped sines of damping 0.35 and 0.45 under 9 mV of ripple) and
       ``clamp_step``, pending: with v25 a 25 uA step moves VOUT by only 3 to 10 mV at the CI
       corners, and ``make crossings`` gives one value, 0.280 at ss_70c, 433 MHz
   * - R6-4
     - Clamp runs at 915 MHz took 1,000 to 1,666 core-seconds, and separate step runs would add six
       more.
     - Minor
     - The step is applied inside the clamp run, and ngspice stops each run after a fixed count of
       time points, which then fails its rows.
     - ``clamp`` (``max_points`` in ``benches/clamp.sp``; 307 to 548 core-seconds a run), CI time in
       the README
   * - R6-5
     - A longer diode stack cannot hold the DC window: four diodes move about 0.36 V a decade at
       70 C and 0.13 V each between ss_0c and ff_70c.
     - Minor
     - The stack stays at two diodes against a thick-oxide NMOS reference, swept at the nine
       corners before any clamp run.
     - ``ilim`` and ``limiter_low`` in ``signoff/kanrex.toml`` and ``signoff/kanrex_crossings.toml``
   * - R6-6
     - At ff_70c, 433 MHz, 0 dBm available, the clamp run settles at 1.286 V into 1 MOhm with the
       limiter drawing 0.04 uA: the rectifier and bias network take 473 uW and almost none of it
       reaches VOUT, because the core's devices conduct in their reverse half-cycle.
     - Serious
     - Open. The bias network is to hold the core's devices off at that swing. A redraw with wider
       gate-driven NMOS bleeds raised the core's efficiency at 0 dBm (VOUT held at 1.3 V) from -0.1
       to 24.2% at ff_70c, and is not in the macro yet.
     - ``pinload`` at 433 MHz (``clamp_core_pct``, printed, no row), ``clamp`` at ff_70c
   * - R7-1
     - RF raised slowly into the knee: the comparator drove the shunt gate alone, and VOUT swung
       0.29 V.
     - Serious
     - Limiter v26: Miller capacitor and 1 MOhm on the shunt gate; fast path removed.
     - ``knee_loop`` at nine corners, ``knee_ramp``
   * - R8-1
     - On VOUT ramps of 2 ms or slower PGOOD's hysteresis is 16 to 32 mV; at +3 dBm available
       XMPA2 sees 1.965 V.
     - Minor
     - Open; documents state the rows' 100 us ramp and 0 dBm available.
     - ``pgood_hysteresis``, ``stress``; longer runs outside CI
   * - R8-2
     - When the RF returns after a 2 or 5 us gap VOUT peaks at 1.96 to 2.13 V at ss_0c: the
       comparator's Miller node slews too slowly.
     - Serious
     - A high-pass of VOUT drives an NMOS that pulls n1 down on a rise (v27), biased just
       under its threshold in v28 (R9-1).
     - ``rf_gap``, ``limiter_edge_dc``
   * - R9-1
     - 0 dBm arriving with VOUT below the knee: VOUT peaks at 2.24 V at ss_0c.
     - Serious
     - v28 rests n1 one lvt diode under VOUT and biases the kick: 1.816 V at worst.
     - ``rf_rise``, ``rf_ramp``, ``limiter_edge_dc``
