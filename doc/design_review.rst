Design review
=============

The plan was reviewed twice before design work, by reviewers who had only the
specification and the plan. They worked cases through it by hand and reported
the faults they could show. The table keeps each case, how serious it is, what
was done about it and which bench or row covers it. Rows are in
``signoff/hogback.toml`` (own rows) or in the locked limits. Whether a row is met
today is in the README's results table and in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 30 10 40 20

   * - Case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1. The period law counted the pair's turn-on step once, so tt ran at
       123 to 180 MHz and drifted +9 to +25%.
     - serious
     - The reference copies the whole flip: replica clamp and load, an on
       device at the pair's 2I density and a switching device at its trip
       density. The loop forces their source difference across R.
     - ``core_flip`` (flip_tracks_reference), centre_frequency, drift,
       model_agreement
   * - R2. A level shifter that sinks current from the drain lowered the off
       level and shrank the swing; a weak one lagged by 0.5 to 3 ns.
     - serious
     - The shifter is a source follower, so the drain only drives a gate. Its
       bias current sets the gate lag.
     - ``core_flip`` (drain_swing, drain_off_level, clamp_gate_settling)
   * - R3. With the clamp carrying the balance current the balanced state was
       stable (loop gain 0.95).
     - serious
     - Wide lvt pair in weak inversion, clamp in moderate inversion; balanced
       gain measured by small-signal analysis at the balanced operating point.
     - ``core_balance`` (balanced_gain) at codes 0, 8, 15 and tuning -0.3, 0,
       +0.3 V
   * - R4. Tuning reached only about +/-22%.
     - serious
     - Tail larger than the fixed source current (It = 1.43 Ic, I0 = 0.29 Ic),
       steered fraction about 0.72 at +/-0.3 V.
     - tune_up, tune_down, ``tune_block`` (tune_block_up, tune_block_down)
   * - R5. The single tuning tail had no headroom at the slow corner.
     - serious
     - lvt steering pairs with a half tail under each source and the
       degeneration resistor between them; vtune common mode fixed at 0.85 to
       1.05 V.
     - ``tune_block`` (tune_tail_headroom, tune_pair_headroom), supply_change
   * - R6. A linear trim could not give both range and step.
     - serious
     - Two cascaded stages, each line scaled by (1 + y trim1)/(1 - x trim0)
       times 1 + a trim2 + b trim3 + c trim2 trim3 (x = 3.43%, y = 7.24%,
       a = 0.153, b = 0.328, c = 0.045 as drawn), searched by bisection.
     - trim_reach
   * - R7. No R-C oscillator holds 80 to 120 MHz at both R-C corners.
     - serious, no fix
     - tt is centred near 100 MHz. The row stays binding and attempts are
       recorded in the design notes.
     - centre_frequency
   * - R8. No resistor mix cancels the drift.
     - moderate
     - The on device runs at 3/4 of the pair's density so that Vflip of the
       replica grows faster than the core's, which offsets part of R's
       coefficient.
     - ``ref_temp`` (replica_swing, reference_holds_vflip), drift
   * - R9. The CI time rested on a guess.
     - moderate
     - Fixed windows and maximum steps, one tuning staircase for the tune
       rows, bisection for trim. The README records the measured time.
     - README
   * - R10. The hold switch drew running current while disabled.
     - moderate
     - The hold pfet ties one timing node to vdd while every bias line is at
       its off rail, so there is no dc path.
     - ``en_low`` (disabled_clk_p, disabled_clk_n, disabled_current),
       ``startup`` (restart_after_pulse)
   * - R11. The core had no enable input.
     - moderate
     - The core and the buffer receive en; the reference makes en_b for its
       own pull-downs.
     - ``en_low``
   * - R12. Duty under mismatch is worst at the fast corner.
     - moderate
     - The mismatch row runs at all three corners.
     - duty_mismatch

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 10 40 20

   * - Case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1. No bench catches a core that stays in its balanced state when vdd
       rises with en high.
     - serious
     - A whole-oscillator start with en tied to a slowly ramped vdd, and the
       balanced gain at the trim and tuning extremes.
     - ``ramp_start`` (ramp_start), ``core_balance`` (balanced_gain)
   * - 2. Trim acts outside the replica loop, so the end codes cannot reach
       100 MHz.
     - serious
     - The replica clamp branch and the switching device are biased from the
       trimmed lines; only R and the on device carry the master current.
     - trim_reach
   * - 3. The vtune common-mode limits were never simulated and the headroom
       ignored the differential input.
     - serious
     - The tuning staircase also runs at 0.85 and 1.05 V common mode, and the
       block bench sweeps the common mode with +/-0.15 V on each input.
     - ``tune_cm085``, ``tune_cm105``, ``tune_block``

Third review, after the first whole circuit
-------------------------------------------

The first circuit's netlists and waveforms were read at tt, slow and fast and its
mismatch run repeated. The cases below come from that reading and from the review of
the revised plan (R13 to R24).

.. list-table::
   :header-rows: 1
   :widths: 30 10 40 20

   * - Case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R13. The drain swing fell 1.2 mV/K while the pair's step grew, so Vflip
       collapsed when hot and the fast corner's replica reached 0 V.
     - serious
     - Swing loop: the shifters' bias vbl is set so that the replica's Vflip
       equals a target that falls with temperature (0.228 V at -40 C and
       0.165 V at 125 C at tt, from the model's reference bench).
     - reference_holds_vflip, drain_swing, flip_tracks_reference, drift
   * - R14. A weak-inversion follower cannot slew the clamp gate within 0.3 ns.
     - serious
     - An 800 fF MIM from each drain to its clamp gate, a 30 uA floor in the
       follower and a 3 kohm shift resistor driven by the loop's sink.
     - clamp_gate_settling
   * - R15. The core's swing follows its timing current and the replica's does
       not, so tuning had no margin.
     - serious
     - Tuning stage with 700 ohm degeneration and lvt 20/0.25 steering devices,
       steered fraction above 0.9 at every code and corner.
     - tune rows, tune_block_up, tune_block_down, ``core_track``
       (flip_tracks_reference_extremes)
   * - R16. No clamp and shifter sizing holds the swing window.
     - serious
     - The swing loop of R13. Its target is the drop of a resistor-ratio copy
       of the master across R2 against an lvt pfet diode's Vsg, so it depends
       on neither the swing nor vdd.
     - ``swing_loop`` (swing_loop_stability, swing_loop_startup), drain_swing
   * - R17. The frequency spread from mismatch was 9.6% sigma.
     - serious
     - Larger loop-amplifier inputs (32 um2), larger trip-current and bias
       devices, R at 2.85 um width. Still open: see ``signoff/pending``.
     - frequency_mismatch
   * - R18. Resistor mismatch was missing from the spread budget.
     - serious
     - R and the ratio-mirror resistors at 2.85 um width, the res_generic_po
       at 810 um2, the tuning degeneration at 5.73 um.
     - frequency_mismatch
   * - R19. Centring tt on the two centre-frequency misses breaks trim_reach at
       slow.
     - serious
     - Code 8 near 98 MHz at tt (Cx sized on the extracted core). Stage 1
       removes a diode unit and adds a master copy in equal steps, stage 2 legs
       are built from one unit width; range 1.74, largest step 3.9 to 4.0%.
     - trim_reach, trim_step
   * - R20. Drift cancellation through the density ratios alone conflicts with
       flip tracking.
     - moderate
     - Resistor-ratio mirror: the master is degenerated by res_generic_po and
       its copies by res_high_po, so the line currents rise about 0.038 %/K.
     - drift, flip_tracks_reference
   * - R21. Start-up was shown only at the corners' own temperatures.
     - moderate
     - Start-up row at -40, 27, 85 and 125 C at every corner.
     - startup_over_temperature
   * - R22. The MIM cannot carry the clamp gate's own charge.
     - serious
     - The follower keeps a 30 uA floor from vbn at every corner; the loop's
       current is added through the shift resistor.
     - clamp_gate_settling, ``core_track``
   * - R23. Trim would move the core away from the replica's density.
     - serious, already handled
     - The replica stays on the trimmed lines, so the loop holds the core's
       flip at every code.
     - trim_reach, trim_step, ``core_track`` (codes 0 and 15)
   * - R24. A target divided from vdd puts the cold swing on the drain-swing
       floor.
     - moderate
     - The target does not follow vdd (a pfet Vsg against a resistor drop).
     - drain_swing
   * - The trip current of the pair rises with temperature (n*Ut/Rload) while a
       line current falls, so the core's flip ran 10% above the replica's at
       125 C.
     - serious
     - The replica's switching device is biased from a weak-inversion dVgs cell
       whose resistor is of the load's material.
     - flip_tracks_reference, drift
   * - The reference's phase margin was read from the overshoot of vg after a
       current step. Once the swing loop's integrator returns the master
       current to its old value the step response decays to zero, and the
       figure (-69 deg) meant nothing.
     - serious, measured
     - The reference loop's amplifier drives its own port (vg_amp). The bench
       opens the loop there by voltage and current injection (Tian's method)
       with the swing loop running, and the swing loop is opened the same way
       at vbl with this loop running (see the last row of the fifth review).
     - reference_stability, swing_loop_stability
   * - The master current was 16 to 50% off 300 ns after enable, because vbl
       climbed 0.64 to 0.84 V from zero before the swing loop could act.
     - serious, measured
     - A precharge pulls vbl up to about 0.15 V under its level after enable
       and lets go in steady state; a faster reference loop and a smaller
       swing integrator settle the rest.
     - reference_startup, swing_loop_startup

Fourth review, of the drawn core
--------------------------------

The layout script, the extracted netlist and the layout plot of the first drawing
were read, and the plan's third round (R25 to R33) was checked against them. The
rows below are that reading's findings and the two third-round cases about the
drawing (R27, R28). The other third-round cases concern the reference, the tuning
stage, the model and the trim logic.

.. list-table::
   :header-rows: 1
   :widths: 30 10 40 20

   * - Case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R27. The MIM is extracted twice: Magic's plane order leaves metal4 over
       metal3 under a MIM unshielded, 57.4 fF between xa and xb and 39.9 fF
       across each drain MIM besides the devices.
     - serious, measured
     - Shown on one 17 um MIM (26.25 fF besides a 588.2 fF device with the
       kit's technology, 2.10 fF with the MIM plane between metal3 and metal4).
       Both configurations take that copy's extraction through the
       ``extracted`` key, and Cx is sized on it.
     - ``make mim-case``; centre_frequency, trim_reach; the README names the
       netlist
   * - R28. The fast nets run on the outermost trunks (about 59 fF on each
       drain and 36 fF on each clamp gate).
     - serious, measured
     - One cluster a side beside the axis, the fast nets as metal3 spines
       within 3.8 um of it, the drain MIMs strapped from the inner edge: 49.7 /
       49.2 fF on the drains and 32.9 / 31.7 fF on the clamp gates. The
       clamp-gate settling is budgeted against the clamp, the follower and its
       current in the design notes; it is the drain's own edge and stays open.
     - ``make extract`` (wiring figures), flip_tracks_reference,
       clamp_gate_settling
   * - The drains took the outer stripes of the pair and the clamps (ad 11.6
       against the schematic's 8.7 um2).
     - moderate
     - Each pair unit has 6 fingers and each clamp unit 4, so the drains are
       the inner stripes; ad, as, pd and ps in the schematic follow the
       drawing.
     - lvs, pex (the extracted ad and pd)
   * - The xa tracks of the source and cascode rows spanned four units and the
       xb tracks two, and the loads sat about 77 um apart.
     - moderate
     - Every track of both sides spans the whole row; loads and shift
       resistors are one array across the axis with end dummies, and each
       clamp is two halves placed ABBA.
     - wiring figures of xa and xb (41.8 / 41.0 fF), duty_mismatch
   * - Sizes were typed in the script and in the schematic, so a changed nf,
       ad or as passed silently, and the flipped MIM's edge was taken from its
       metal3 extent.
     - moderate
     - The script reads w, l and nf from the schematic and names its rule
       distances; the MIMs are placed from their bodies.
     - lvs; the planted single-orientation Cx

Fifth review, of the reference and the tuning stage over temperature and supply
-------------------------------------------------------------------------------

The third round's cases about drift and supply (R25, R26, R30, R31) were worked on
the redrawn core, with the top cell's wire loads added first. Each fix was run one
bench at a time on scratch copies before it was kept, and the design notes
(Temperature and supply) hold the budget, every attempt and the figures.

.. list-table::
   :header-rows: 1
   :widths: 30 10 40 20

   * - Case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R25. The drift is the switching delay and a half-cancelled R: the
       timing current fell 22% at 125 C because the swing target fell
       0.18 %/K, and the ratio mirror removed only part of R's coefficient.
     - serious, measured
     - A current-mode PTAT sum from the trip-current cell into the target's
       resistor flattens the target to about -0.13 %/K. A flat one ran out of
       swing-loop range at 125 C (dc sweep), and one at -0.05 %/K cost the
       swing loop its phase margin at slow and the reference its start-up at
       fast, so neither was kept. The ratio was left as it was; a forcing
       amplifier was not tried, because the reference's start-up already had
       too little margin. The drift stays open with its best figure.
     - drift (five temperatures at each corner), reference_startup,
       reference_stability, swing_loop_stability
   * - R26. Closing the drift opens the centre frequency at fast: the corners
       spread 1.606:1 at 27 C against the window's 1.5:1.
     - serious
     - The budget of both rows is written in the design notes. The supply fix
       below (the fast corner runs at 1.98 V and the slow one at 1.62 V) and
       the tuning stage's dump level, which turns the frequency up when cold,
       brought f(fast, 125 C) / f(slow, -40 C) to 1.460, and Cx recentred
       both rows. The centre row is kept, and it now leaves about 2.7% for the
       drift's hot end, which the reference's loops do not yet reach.
     - centre_frequency and drift together; the budget in the design notes
   * - The trip-current cell's output device had its drain on a node that
       follows vdd, so its Vds moved 0.36 V over the supply range and
       drain-induced barrier lowering moved the cell's current. The replica's
       switching device followed vdd and the core's flip moved 1.4% against
       the replica's at fast.
     - serious, measured
     - The cell's output device is cascoded from a diode stacked on the
       cell's own diode, and the PTAT share is cascoded on vbc. The supply
       change fell from 2.10 / 2.00 / 2.37% to the figures in the README.
     - supply_change, supply_change_cold, supply_change_hot
   * - R30. The replica's on device is not at the core's drain voltage.
     - moderate, measured
     - Not built. The core's on device sits 0.26 to 0.46 V from its drain to
       its source, not 0.12 to 0.2 V, and moving the replica's down to it (a
       master copy returning the device's current into the replica's load)
       took the core's flip to 10 to 18% above the replica's, because the
       replica's larger Vds had been offsetting the core's switching
       overshoot. The supply change fell only 0.35 to 0.4 points with it.
     - flip_tracks_reference, supply_change
   * - R31. The tuning stage's split follows vdd, because each steering
       device drains from a timing node and its partner into vdd.
     - moderate
     - The dump devices drain into a pfet diode level that follows vdd at
       1 V/V and sits near the timing node's mean level, and are 20% wider to
       keep the zero-input split. Tail headroom at slow went from 4.2 to
       11.9 mV; 20 mV was reached only by steering devices that let the top
       of the tuning range fall at slow. With ideal sinks in its place the
       supply change at fast was 2.10% against 2.37%, so the stage was not
       the main term.
     - supply_change, tune_tail_headroom, tune_cm105 (monotonic up to
       +0.9 V), the crossings
   * - Each loop's margin was read with the other frozen; together they held
       28.5 to 52.7 deg.
     - serious, measured
     - Amplifiers exchange outputs: the target's sets the master current, the
       replica's sets vbl; neither loop holds the other.
     - reference_stability, swing_loop_stability, reference_startup
   * - Each sign-off corner pairs its process with its nearer temperature
       end, so the centre row held there but is missed over the range.
     - serious, measured
     - Open: documented as met at the sign-off corners only.
     - centre_frequency, drift, the crossings
   * - The trip-current cell's off state held with the master running; a
       0.5 ns en glitch left the clock 47% slow.
     - serious, measured
     - A start-up on the cell's own current pulls pd while it is off.
     - reference_cell_off_start, restart_after_glitch
