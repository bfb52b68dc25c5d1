# Design notes

Failures met while designing the blocks, each with its cause and the fix. Figures are from ngspice on the schematic, at tt (1.8 V, 27 °C) unless a corner is named.

## Core

**Core ran at 223 MHz with a 95 mV flip.** The first level shifter was a regular nfet follower at L = 0.5 with a drop of about 1.15 V, so the clamp gate sat low enough for the clamp to conduct from zero swing and behave as a resistor. Fix: an lvt follower with its body tied to its source, a wider clamp (48/0.25), and Cx of about 1.9 pF.

**Clamp stiffness against balanced gain.** A pfet clamp at 280 µA runs in moderate to strong inversion, so the swing grows by about 0.13 V per unit of ln(I) and Vflip follows the current with an exponent near 0.45. A stiffer, wider clamp lowers the balanced loop gain and loads the follower. We kept the clamp at 48/0.25 and gave the tuning stage more current instead (see Tuning). Larger clamps with a bootstrap capacitor or a cross-coupled pfet pair were tried in scratch runs: the cross pair raised the balanced gain to about 4.5 but did not stiffen the swing.

**Clamp level over temperature.** The clamp's |Vt| falls faster with temperature than the lvt follower's Vgs, so the swing went from 0.45 V (slow, cold) to about 0.25 V at 125 °C and lower at fast, and the reference collapsed at fast. Scratch operating points of the clamp, follower and load alone showed that with a fixed follower current no sizing holds the swing. Fix: the swing loop. The follower (16/1, body at source) has a 30 µA floor on vbn, and a sink on vbl pulls its current through a 3 kΩ shift resistor to the clamp gate. A 48/0.35 clamp (L up from 0.25) lifts the swing at zero loop current to at least 0.44 V at every hot corner, so the loop's range covers 0.3 V from hot fast to cold slow.

**After the bias-line cascodes the drift is worst at 85 °C.** After the line cascodes and the recentred R (see the supply note under Reference) the tt drift went from −27.2% to −37.4% in the full runs: 100.4 MHz at 27 °C, 62.9 at 85 °C and 108.2 at 125 °C (drift bench, clean-clone CI run of 2026-12-24), with 89.0 MHz at 60 °C and 75.2 at 100 °C from scratch runs of the same deck at tt, one temperature each, counted over 500 to 700 ns. The capacitor's peak-to-peak voltage falls from 0.34 V at 27 °C to 0.14 V at 85 °C and 0.064 V at 125 °C, and at 85 °C the reference is still settling in the measurement window (vbn 4 mV lower every 100 ns at 400 ns). The cascodes were kept, since they bring the supply row within limits at tt and slow; the drift stays open with the clamp-level note above.

**A loop that held the replica swing at 1.75 Vflip ran away.** Vflip is itself the swing less the pair's step, so the target moved faster than the swing. Any such loop needs a target that depends on neither the swing nor the master current. Removed.

**The swing loop's target node ran out of headroom.** With a 4/1 lvt pfet diode the target nodes sat at 0.43 V at slow and 1.62 V, and with Vflip twice its target at start-up both nodes fell into the copy's triode region, so the error reached the amplifier compressed to 60 mV and vbl took 600 ns to cross its dead zone. Fix: an 8/1 diode (0.92 V at 27 °C), which leaves 0.58 V.

**The swing loop rang, then crawled.** An undegenerated amplifier on a 1 pF integrator rang at about 7 MHz against the reference loop; 90 kΩ of degeneration made it stable but too slow to start; a larger zero resistor made it oscillate, because its proportional path crosses over above the reference loop. Fix: 7 kΩ degeneration, an integrator with a series resistor for its zero, and 200 fF at the output. The integrator was later made smaller for start-up (see the start-up note under Reference).

**The core's flip ran 10% above the replica's when hot.** Regeneration starts where the pair's gm equals the load's conductance, so the trip current is n·Ut/Rload and rises with temperature, while the replica's switching device took a line current that falls. At tt the error was 0 at −40 °C and +11% at 125 °C, and the frequency fell 5%. Raising the line current only traded the cold error for the hot one. Fix: a weak-inversion ΔVgs cell with a res_high_po_1p41 resistor biases the switching device. Scratch runs then gave the core's flip within 2% of the replica's at tt from −40 to 125 °C and at ff, and the frequency at tt within +0.2/−3.6% over temperature.

**The ΔVgs cell could not start.** With no trip current the replica gives a negative Vflip and the reference sat at zero, and a trickle from vbn could never begin. A 0.42/20 trickle device also hit a model bin that fails its parameter check at ss. Fix: the reference's own start-up signal kicks the cell.

## Reference

**Reference held at 16 to 20% of its current.** Below the clamp's knee the replica swing grows linearly with the current, so the loop has a second stable state. A start-up leg that let go once vg passed a threshold released inside that state. Fix: a comparator between a copy of the master current and a resistor's current keeps an injector on until the master passes about half its value.

**Start-up injector half on at fast.** The comparator node sat midway and the nfet injector could not overrule the loop amplifier. Fix: an inverter after the comparator and a pfet injector.

**Frequency rose 13.8% from 1.62 to 1.98 V.** A pfet_01v8 diode needs 1.2 to 1.46 V at these currents, so at 1.62 V the mirrors ran in triode, and three mirror transitions each added channel-length modulation. Fix: lvt pfet mirrors, the first trim stage as nfet legs on the master's own gate (their drains follow vdd like the master's), one pfet stage per bias line at L = 6, and a cascode on each line that holds the legs' drains about 0.45 V under vdd. Now 1.6% at tt and 1.7% at slow (`signoff sim`, bench supply).

**Trim not monotonic between codes 11 and 12.** With weights (26 + n)(1 + 0.155 trim2 + 0.385 trim3), code 11 (29 × 1.385) was above code 12 (26 × 1.54). Fix: trim3 weight 0.334, which keeps every step positive for a range of 1.66.

**Reference 1.5 to 4% short of its current 300 ns after enable.** The long pfet mirrors slowed the positive-feedback path, and the start-up comparator read the slow vbn line, so the injector overshot to 4.6 times the final current. Fix: comparator on a copy of the master, mirrors at L = 6 rather than 8.

**The reference's phase margin could not be read from a step.** The bench read the margin from the overshoot of vg after a 1 µA step into R. With the swing loop's integrator in the path the response decays to zero and the figure came out at −69°. The loop amplifier now drives its own port (vg_amp) and the bench (`ref_loop`) opens the loop there by a voltage and a current injection, combined as in Tian's method, with vbl held open in ac. Opened at vg with the swing loop closed, the return ratio was 50.5 / 36.8 / 65.6° (tt / slow / fast), but that mixes two loops. The characteristic equation factors into the reference loop with the swing loop open and the swing loop with the reference loop closed, so each is judged at its own break. Opening at the amplifier's R input instead gave a band-pass return ratio below 1 at dc, because the swing loop overrides the master there.

**Reference 16 to 50% off its current 300 ns after enable.** After enable vbl must climb from 0 V to 0.64 V (hot) to 0.84 V (cold) before the swing loop acts, and the master current overshot by up to 63% meanwhile. The swing amplifier's output current is set by its input swing over the degeneration (about 9 µA), not by its tail. These were tried, with the enable error at tt / slow / fast (`ref_start`, scratch copies of the reference):

| change | error at 300 ns (%) | note |
| --- | --- | --- |
| none | 15.7 / 49.6 / 37.6 | |
| swing amplifier tail doubled | 16.1 / 47.5 / 35.4 | slew set by the degeneration |
| swing integrator 21 × 21 µm | 1.4 / 49.6 / 6.0 | swing-loop margin 56 / 54 / 47° |
| vbl precharge (detector 2/1) | 1.9 / 27.2 / 3.0 | slow waits for its lines |
| and reference compensation 15 × 15 → 5 × 5 µm | 2.2 / 3.5 / 0.5 | reference crossover 3.6 → 7.2 MHz |
| and loop-amplifier tail doubled, integrator 25 × 25 µm, Rz l = 18 | 0.35 / 0.73 / 0.91 | |
| after the new trim DAC: integrator 23 × 23 µm, Rz l = 15 | 0.07 / 0.95 / 1.00 | adopted |

The precharge pulls vbl_amp up through xvu until xvd, an nfet like the loop sinks at a unit's current, takes lb low. A weaker detector (1.5/1.5, or a doubled pull-up) left lb high in steady state at ss and 125 °C, where vbl is lowest, so the 2/1 detector was kept. The margin at fast is thin, and the start-up error moves by a few tenths of a percent with every change in the reference. The doubled loop-amplifier tail also brought reference_holds_vflip to 1.62 / 1.80 / 1.63% (from 1.97 / 2.15 / 1.96%).

## Tuning

**Tuning reached +17 / −20%.** The clamp lets Vflip grow with the current, so a ±36% change of current gave about ±18% of frequency. Fix: tail current 1.43 times the centre timing current (100 µA half tails), fixed sources 40 µA, degeneration 2.2 kΩ. Now +26 / −32% at tt.

**Steered fraction too small at first (0.656).** Fix: L = 1 steering devices (lower Vt than L = 0.5 in this kit) and a smaller degeneration resistor.

**Steered fraction fell with the trim code.** The steered current is set by (0.3 V − ΔVgs)/R and does not grow with the tail, so at code 15 the fraction was about 0.55, which the block bench missed because it ran mid trim only. Fix: the bench steps the trim range and the degeneration is 700 Ω (5.73 µm wide). The fraction is now 0.94 to 0.98 at ±0.3 V (tune_block, tt).

**Frequency fell from +0.6 to +0.9 V at slow, 1.05 V common mode.** The vtune_p device sits in triode for most of the period, so its 0.7 pF of gate-channel capacitance loads the timing node. A MIM on vtune did not help. Fix: 40/0.5 steering devices, a quarter of the gate area. That still fell 1.3% from +0.6 to +0.9 V on the drawn core (104.8 against 106.2 MHz). lvt 20/0.25 devices halve the gate area again, and the top now rises at every step (105.32, 105.82, 106.16 and 106.31 MHz from +0.6 to +0.9 V, `signoff sim tune_cm105` at slow). 20/0.35 also met the top but left fast at +27.2% up-tuning. The cost is the tail headroom at slow, down from 37.9 to 4.2 mV (tune_block).

**Timing-node headroom at 1.62 V.** The vtune common mode is fixed while the timing node's low point follows vdd, so at 1.62 V the steering device keeps only tens of millivolts. Open (second review, case 3).

## Buffer

- Regular-Vt followers starved the amplifier at slow (62% duty, 3 ns delay). Fix: lvt followers.
- The amplifier's rising edge was slower at every corner (48.4% duty at slow). Fix: pfets 2.7 times the nfets and an nfet-heavy first inverter.
- A header switch in one amplifier and a footer in the other moved the two clocks' duty apart by 0.5%. Fix: both switches in both amplifiers.
- nfet_01v8 w=4 l=1 nf=2 and nfet_01v8_lvt w=4 l=0.15 nf=2 (at fast) abort with a negative model parameter. Fix: single-finger devices.

## Benches

- signoff runs ngspice with `ngbehavior=hsa`; a plain run without it gave 7% more tail current. Scratch runs use the same settings.
- The crossing detector did not take its initial state from the first sample and could lose the first edge. Fixed, with a test.
- The make target first wanted the verdict line to be exactly `SIGNOFF PASS`; the real line carries more text. It now checks the start of the line.
- The jitter estimate (28 ps at tt against the 5 ps stretch row) is dominated by the reference: the replica's follower and switching device and the bias-line diodes, inside the reference loop's bandwidth. A 100 kohm, 1 pF filter on vbn, vbc and vbt at the core and the tuning stage cut it only to 26 ps and slowed the start-up past 1% at 1 us, so it was not kept. Open.
- The reference's temperature bench first stopped with an error when the voltage across R left the replica's Vflip by more than 2%, which also withheld the replica swing figure. That check is now the row reference_holds_vflip; it fails at every corner because the replica alone collapses when hot (5852% at tt in the clean-clone CI run of 2026-12-24).

- The tuning staircase's first level was read while the reference was still settling, so the first step read high at every corner and tune_monotonic failed at fast (77.8 MHz at −0.3 V against 76.8 at −0.2 V). Held at fixed levels the fast corner gives 73.50 and 77.89 MHz. The first level is now held for 900 ns and later steps last 115 ns, each read over its last 100 ns.
- CI took 39 minutes on 8 cores. The whole-oscillator benches now run at a 50 ps maximum step (87.583 against 87.556 MHz and 50.54 against 50.57% duty at tt for 20 ps, 2.4 times faster), the vco bench runs 700 ns and reads 450 to 700 ns (the same frequency as 540 to 980 ns), and the reference loop bench is an ac run.

## Trim

**The 16-code table stepped 9% at code 3 to 4.** The second stage's legs were not binary against the first stage's. Fix: the first stage is the ratio copy into a diode of 28.5 units less n (trim0 and trim1 switch one and two units off), so the lines scale as 1/(28.5 − n) in steps of 3.6 to 3.9%, and the second stage has legs of 0.161, 0.348 and 0.056 (trim2 and trim3 in series for the last) for 1.161^m. The whole range is 1.75.


**Trim steps of 5.7 to 8.8% in the bench.** Three causes were found. The bench read each code at 350 to 450 ns while the reference was still settling (at slow the frequency was still 7 to 15% off). The source switches of stage 1 dropped 5 to 10 mV and degenerated their units, so the trim1 unit acted as 1.75 units. Stage 2's legs had different widths, and the model's threshold shift at a corner depends on the width, so the trim2 leg gave 0.1559 / 0.1592 / 0.1620 of the base leg at slow / tt / fast. The frequency also follows the current as about I^1.02 at code 0 and I^1.08 at code 15. Fix: stage 1 removes one diode unit (trim0) and adds a degenerated copy of the master (trim1) in equal steps, every switch sits in its leg's drain, every stage-2 leg is built from one unit width, sized by length, and the group steps are shaped against the core's law. The bench now reads 550 to 650 ns, because at 350 to 450 ns the lines still moved the frequency by 0.3%. Largest step 3.92 / 3.94 / 3.95% at tt / slow / fast, range 1.74 at tt (`signoff sim trim`, extracted core, before the Cx change). The margin to 4% is small, and the range is near 1.74:1 rather than the planned 1.77:1.


## Layout

The core is drawn by `layout/hogback_core.tcl` (run by `make layout`). Its first full check, `signoff run signoff/hogback_core.toml` on the working tree of 2026-12-24, passed DRC (KLayout deck and Magic's full rules), LVS and pex, and caught the planted single-orientation Cx. Figures from that run:

| figure | value |
| --- | --- |
| core area (hogback_core.area_um2) | 10530 µm² |
| wiring capacitance (hogback_core.wiring_fF) | 602.9 fF |
| core_duty, extracted core, tt / slow / fast | 50.57 / 50.64 / 50.04 % |
| frequency, extracted core, tt / slow / fast | 87.4 / 72.6 / 105.7 MHz |
| frequency, schematic core, same bench, tt / slow / fast | 99.5 / 81.5 / 124.4 MHz |

**The extracted core runs 12% slower than the schematic.** Deleting extracted capacitors from a copy of the tt deck located it: the drain and clamp-gate wiring (outp, outn, ga, gb) costs about 6.7%, and the timing nodes (67 fF between xa and xb, about 13 fF from each to vss) about 3.9%. The trim still reaches 100 MHz from the extracted core, but code 8 is no longer centred on the trim window. Open: Cx is to be reduced by about 12% and the script's Cx variable with it.

**Magic's full DRC style changes the GDS output.** After `drc style drc(full)` a GDS written by Magic silently lost the resistor marker layer, and the resistors extracted as res_generic_po. The script writes the GDS first and sets `cif ostyle gdsii`.
