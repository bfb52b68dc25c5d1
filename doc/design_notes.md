# Design notes

Failures met while designing the blocks, each with its cause and the fix. Figures are from ngspice on the schematic, at tt (1.8 V, 27 °C) unless a corner is named.

## Core

**Core ran at 223 MHz with a 95 mV flip.** The first level shifter was a regular nfet follower at L = 0.5 with a drop of about 1.15 V, so the clamp gate sat low enough for the clamp to conduct from zero swing and behave as a resistor. Fix: an lvt follower with its body tied to its source, a wider clamp (48/0.25), and Cx of about 1.9 pF.

**Clamp stiffness against balanced gain.** A pfet clamp at 280 µA runs in moderate to strong inversion, so the swing grows by about 0.13 V per unit of ln(I) and Vflip follows the current with an exponent near 0.45. A stiffer, wider clamp lowers the balanced loop gain and loads the follower. We kept the clamp at 48/0.25 and gave the tuning stage more current instead (see Tuning). Larger clamps with a bootstrap capacitor or a cross-coupled pfet pair were tried in scratch runs: the cross pair raised the balanced gain to about 4.5 but did not stiffen the swing.

**Clamp level over temperature.** The clamp's |Vt| falls faster with temperature than the lvt follower's Vgs, so the swing went from 0.45 V (slow, cold) to about 0.25 V at 125 °C and lower at fast, and the reference collapsed at fast. Scratch operating points of the clamp, follower and load alone showed that with a fixed follower current no sizing holds the swing. Fix: the swing loop. The follower (16/1, body at source) has a 30 µA floor on vbn, and a sink on vbl pulls its current through a 3 kΩ shift resistor to the clamp gate. A 48/0.35 clamp (L up from 0.25) lifts the swing at zero loop current to at least 0.44 V at every hot corner, so the loop's range covers 0.3 V from hot fast to cold slow.

**After the bias-line cascodes the drift is worst at 85 °C.** This was before the swing loop. After the line cascodes and the recentred R (see the supply note under Reference) the tt drift went from −27.2% to −37.4% in the full runs: 100.4 MHz at 27 °C, 62.9 at 85 °C and 108.2 at 125 °C (drift bench, clean-clone CI run of 2026-12-24), with 89.0 MHz at 60 °C and 75.2 at 100 °C from scratch runs of the same deck at tt, one temperature each, counted over 500 to 700 ns. The capacitor's peak-to-peak voltage falls from 0.34 V at 27 °C to 0.14 V at 85 °C and 0.064 V at 125 °C, and at 85 °C the reference is still settling in the measurement window (vbn 4 mV lower every 100 ns at 400 ns). The cascodes were kept, since they bring the supply row within limits at tt and slow; the drift stays open with the clamp-level note above.

**A loop that held the replica swing at 1.75 Vflip ran away.** Vflip is itself the swing less the pair's step, so the target moved faster than the swing. Any such loop needs a target that depends on neither the swing nor the master current. Removed.

**The swing loop's target node ran out of headroom.** With a 4/1 lvt pfet diode the target nodes sat at 0.43 V at slow and 1.62 V, and with Vflip twice its target at start-up both nodes fell into the copy's triode region, so the error reached the amplifier compressed to 60 mV and vbl took 600 ns to cross its dead zone. Fix: an 8/1 diode (0.92 V at 27 °C), which leaves 0.58 V.

**The swing loop rang, then crawled.** An undegenerated amplifier on a 1 pF integrator rang at about 7 MHz against the reference loop; 90 kΩ of degeneration made it stable but too slow to start; a larger zero resistor made it oscillate, because its proportional path crosses over above the reference loop. Fix: 7 kΩ degeneration (8 kΩ in the current netlist, set for the crossover), an integrator with a series resistor for its zero, and 200 fF at the output. The integrator was later made smaller for start-up (see the start-up note under Reference).

**The core's flip ran 10% above the replica's when hot.** Regeneration starts where the pair's gm equals the load's conductance, so the trip current is n·Ut/Rload and rises with temperature, while the replica's switching device took a line current that falls. At tt the error was 0 at −40 °C and +11% at 125 °C, and the frequency fell 5%. Raising the line current only traded the cold error for the hot one. Fix: a weak-inversion ΔVgs cell with a res_high_po_1p41 resistor biases the switching device. Scratch runs then gave the core's flip within 2% of the replica's at tt from −40 to 125 °C and at ff, and the frequency at tt within +0.2/−3.6% over temperature.

**The ΔVgs cell could not start.** With no trip current the replica gives a negative Vflip and the reference sat at zero, and a trickle from vbn could never begin. A 0.42/20 trickle device also hit a model bin that fails its parameter check at ss. Fix: the reference's own start-up signal kicks the cell.

## Reference

**Reference held at 16 to 20% of its current.** Below the clamp's knee the replica swing grows linearly with the current, so the loop has a second stable state. A start-up leg that let go once vg passed a threshold released inside that state. Fix: a comparator between a copy of the master current and a resistor's current keeps an injector on until the master passes about half its value.

**Start-up injector half on at fast.** The comparator node sat midway and the nfet injector could not overrule the loop amplifier. Fix: an inverter after the comparator and a pfet injector.

**Frequency rose 13.8% from 1.62 to 1.98 V.** A pfet_01v8 diode needs 1.2 to 1.46 V at these currents, so at 1.62 V the mirrors ran in triode, and three mirror transitions each added channel-length modulation. Fix: lvt pfet mirrors, the first trim stage as nfet legs on the master's own gate (their drains follow vdd like the master's), one pfet stage per bias line at L = 6, and a cascode on each line that holds the legs' drains about 0.45 V under vdd. Now 1.6% at tt and 1.7% at slow (`signoff sim`, bench supply).

**Trim not monotonic between codes 11 and 12.** With weights (26 + n)(1 + 0.155 trim2 + 0.385 trim3), code 11 (29 × 1.385) was above code 12 (26 × 1.54). Fix: trim3 weight 0.334, which keeps every step positive for a range of 1.66.

**Reference 1.5 to 4% short of its current 300 ns after enable.** The long pfet mirrors slowed the positive-feedback path, and the start-up comparator read the slow vbn line, so the injector overshot to 4.6 times the final current. Fix: comparator on a copy of the master, mirrors at L = 6 rather than 8.

**The reference's phase margin could not be read from a step.** The bench read the margin from the overshoot of vg after a 1 µA step into R. With the swing loop's integrator in the path the response decays to zero and the figure came out at −69°. The loop amplifier now drives its own port (vg_amp) and the bench (`ref_loop`) opens the loop there by a voltage and a current injection, combined as in Tian's method. Opening at the amplifier's R input instead gave a band-pass return ratio below 1 at dc, because the swing loop overrides the master there. The bench first held the swing loop open in ac; the next note says why that was wrong.

**The two loops crossed over in one band.** The loop amplifier (nr against s2) drove vg and the target's amplifier (ta against tb) drove vbl. The benches judged the reference loop with the swing loop held open in ac (93.1 / 92.8 / 97.5°, tt / slow / fast) and the swing loop by a voltage injection alone (67.5 / 64.1 / 63.8°). Broken at vg with the swing loop running, and at vbl by voltage and current injection, the same circuit gave 38.8 / 28.5 / 52.7° and 51.6 / 42.5 / 50.7° (worst of codes 0, 8 and 15; CI run of 0c42cf5, reference schematic), with the reference loop crossing at 10.6 to 34 MHz. The swing loop sensed the swing only through the master current, so it ran inside the reference loop, and the reference loop's target copies (xta, xtb on vg) ran through the swing loop. With X the gain around both (vg, target, swing amplifier, vbl, replica, s2, loop amplifier) and T the reference loop's own gain, the reference loop's return ratio with the swing loop running is T + X and the swing loop's is X/(1 + T). X carries both integrators, so T + X keeps its margin only where the swing loop's own return ratio is well under 1 at the reference loop's crossover: the two crossovers had to sit about five times apart. The swing loop crossed at 4.6 to 27 MHz, and its gain followed the shifter sink's gm, which is 2.8 times larger at slow (53 µA) than at fast (15 µA), so no single integrator set it five times under the reference loop at every corner.

Tried, each on a scratch copy with the reference alone (`signoff sim`, benches ref_loop, swing_loop and ref_start at tt / slow / fast; margins the worst of the three codes; start-up as the reference's error 300 ns after enable):

| change | reference loop (°) | swing loop (°) | error at 300 ns (%) |
| --- | --- | --- | --- |
| none (as in the CI run of 0c42cf5) | 38.8 / 28.5 / 52.7 | 51.6 / 42.5 / 50.7 | 0.20 / 0.02 / 0.30 |
| integrator 40 × 40 µm, zero resistor l = 2 | 66.0 / 61.3 / 77.2 | 64.2 / 71.9 / 55.7 | 4.4 / 41.8 / 10.2 |
| integrator 40 × 40 µm, zero resistor l = 5 | 61.4 / 51.3 / 75.8 | 79.0 / 87.3 / 64.1 | 7.8 / 40.3 / 10.0 |
| current-mode output, pfet converter from vdd, integrator 34 × 34 µm | 72.2 / 69.3 / 85.5 | 74.0 / 84.0 / 83.4 | 16.8 / 48.2 / 2.4 |
| the same with 12 kΩ in the converter, a 22 × 22 µm integrator and both amplifiers' tails doubled | 43.9 / 43.7 / 61.9 | 54.2 / 60.8 / 89.2 | 1.75 / 0.51 / 1.24 |
| current-mode output, lvt nfet converter, integrator 24 × 24 µm | 66.0 / 65.6 / 71.6 | 66.6 / 77.4 / 49.6 | 0.02 / 32.9 / 4.7 |
| and a start-up boost pair (integrator 34 × 34 µm) | 68.9 / 67.5 / 76.1 | 82.1 / 93.1 / 64.6 | 4.5 / 8.3 / 4.0 |
| and the start-up detector on the base line | 65.1 / 63.5 / 73.3 | 84.2 / 95.0 / 68.0 | 1.26 / 2.02 / 1.70 |
| and the boost held longer (timer 22 × 22 µm) | 65.1 / 63.5 / 73.3 | 84.2 / 95.0 / 68.0 | 0.91 / 0.20 / 1.64 |
| and the amplifier's mirror at l = 6, the detector at twice xdn | 65.9 / 64.2 / 73.8 | 83.3 / 94.2 / 65.7 | 0.86 / 0.04 / 1.73 |
| and the diode at half xrll, integrator 28 × 28 µm | 65.2 / 64.5 / 71.9 | 77.1 / 87.3 / 61.5 | 0.49 / 0.45 / 0.93 |
| and the amplifier's inputs at l = 2, integrator 32 × 32 µm | 66.1 / 64.4 / 73.8 | 79.3 / 88.9 / 64.1 | 0.53 / 0.28 / 0.78 |

The later rows of the table make the swing loop's output a current (the integrator's voltage sets the current of an lvt nfet degenerated by 30 kΩ, mirrored into a diode at vbl), whose gain moves 1.2:1 where the sink's gm moved 2.8:1, so the swing loop crossed at about 2 to 4 MHz, five times under the reference loop, and both margins cleared 60°. At that speed it could not bring the replica back within 300 ns of enable, so those rows add a start-up boost pair held on by a timer. A clean `signoff run` of a scratch copy with the last row gave 66.1 / 64.4 / 73.8° and 79.2 / 88.8 / 64.1°, but the boost lasted 0.75 to 0.8 µs after enable, past the whole-oscillator benches' windows (frequency 0.15 to 0.66% off its settled value there), switching it off moved the master current by up to 0.36%, and the trim-step row failed at tt and fast (4.02 and 4.14%). Shorter boosts missed 1% at 300 ns. An error-driven boost in its place (a second input pair on ta and tb, each half compared with a multiple of the other side's half, the excess mirrored into or out of the integrator, and held off while the start-up leg injects) was tried in 47 variants of tail, threshold and gain (`signoff sim ref_start` at the three corners): none brought the reference within 1% at 300 ns at all three corners, the best missing by 1.56% at one. The boost acts on the master current, which lags the replica by the reference loop's response, so it overshoots and rings.

Fix: the two amplifiers exchange their outputs, with the same devices and the same equilibrium (nr = s2 and ta = tb). The degenerated amplifier on ta and tb drives vg, so the master current is set against the target by a loop that holds only the master, its copies and the target. The 32 µm² amplifier on nr and s2 drives vbl, so the replica's Vflip is forced to the master's drop across R by a loop that holds only the replica. The master, the lines and the target do not depend on vbl, so neither loop runs inside the other: the reference loop's margin is its own (78.1 to 83.1°, crossing at 12 to 20 MHz) and so is the swing loop's (93.6 to 109.3°, crossing at 4 to 54 MHz as the sink's gm moves), and the reference is within 0.04 to 0.05% of its current 300 ns after enable (`signoff sim` of each bench at each corner on the sources of commit 048aa4f, reference schematic). xcc moves with the reference loop's output, and the swing loop keeps the old integrator. The old loop amplifier's systematic offset (3.2 mV at tt) no longer stands between Vflip and I·R, and code 8 ran about 1% faster (97.98 / 81.89 / 119.58 MHz with R at l = 18.3), so R is now l = 18.55 for each half. Against the clean-clone CI run of a776cf7, the reference's hold on Vflip (ref_temp) went from 1.64 / 1.84 / 1.65% to 0.50 / 0.48 / 0.63%, the supply change from 1.02 / 0.70 / 1.41% to 0.86 / 0.57 / 1.00%, at −40 and 125 °C from at most 0.70 and 1.56% to at most 0.57 and 1.21%, and the jitter estimate from 21.9 / 23.5 / 23.3 to 21.5 / 21.4 / 22.8 ps (signoff sim runs of 048aa4f).

**The trip-current cell stayed off while the reference ran.** Since the amplifiers were exchanged, the target, not the replica, sets the master current, and the cell reaches it only through the PTAT share (xtn). With the cell off the master settles 13.15 / 8.89 / 22.41% low (tt / slow / fast), above the threshold of the master's start-up, so sd stays low and xps, then the cell's only start-up, never acts. The swing loop then matches to I·R a replica whose switching device has lost xsb's current, and the core's flip no longer follows it. A short low pulse of en pulls pg to vss through xz8 without taking the master below half, which reaches that state: after a 0.5 ns high pulse into the sky130_fd_sc_hd__inv_2 that drives en (en low for 0.66 to 0.70 ns), the clock ran 47.84% slow 1 µs after en rose again at tt, 1.62 V, −40 °C and 46.6% slow at slow, and stayed there. The start-up benches began from zero current, after a slow supply ramp or after a 20 ns pulse, which discharges the master, so none of them reached the state. Two benches now do: ref_cell_off holds the cell's gate at vss for the operating point (.ic without uic) and releases it, and en_glitch drives en through the inverter (`signoff sim` of each at its corners on commit fa7380b, where both figures above come from). A minimum en pulse width in the datasheet would not have mended it, because the off state stays stable while the reference runs.

Fix: a second start-up that senses the cell's own current. xcn, an lvt nfet at half xpm's size on pg, sinks what two long lvt pfets on p1 (xcp1, xcp2) source, 0.12 to 0.13 µA. While the cell carries under about a tenth to a sixth of its 1.4 to 2.7 µA and the master runs, ck rises and xck pulls pd as xps does. Running, ck sits 5 to 8 mV above vss at each corner, codes 0, 8 and 15, both supply ends and −40 to 125 °C (dc sweeps of the reference alone, scratch), and en low holds ck at vss through xz11. After it, ref_cell_off gives 0.0002% or less at 1 µs and en_glitch 0.017% (tt, 1.62 V, −40 °C) and 0.0033% (slow). On the reference alone (scratch decks of the reference, 90 crossings: tt, ss, ff, sf and fs transistors, passives typical, high and low, −40, 27 and 125 °C, 1.62 and 1.98 V), the cell-off start and en pulses of 0.3, 0.5, 1 and 1.5 ns all end within 0.0016% of the operating point 1 µs later. The steady state does not move: drift, supply change, trim, tuning, the flip rows, both loops' margins and the model agree with the runs of 048aa4f to their printed digits, or within 0.01 point (signoff sim of each bench at each corner on the sources of commit 51e56e8). Two figures moved for other reasons. core_balance now finds the balanced point at all nine points at slow (gain 2.78), where the operating point had failed at four: with the cell's off state gone the solver no longer lands there. The mismatch rows moved because the five new devices shift the fixed-seed draws of every device after them: σ/mean of the frequency went from 0.0346 / 0.0356 / 0.0365 to 0.0317 / 0.0347 / 0.0308, and the circuit of fa7380b with the same five devices tied to the rails gives the same 0.0308 at fast (scratch, `signoff sim vco --samples 20`), so the start-up itself moves nothing, and two draws of 20 samples differ by that much.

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

**The loop amplifier's input common mode follows vdd.** Operating points at 1.62 and 1.98 V (before the cell cascode): the inputs (nr and s2) sit at 0.69 / 1.04 V at tt, 0.57 / 0.92 V at slow and 0.85 / 1.20 V at fast, and the input pair keeps at least 0.38 V from source to drain against a saturation voltage of at most 0.22 V. The amplifier's offset (nr against s2) moves 0.50 / 0.48 / 0.82 mV between the two supplies, under the 1 mV that would move Vflip by half a percent. The tail (xat) runs in its linear region at every corner (0.15 to 0.28 V against 0.29 to 0.41 V), carrying 13 to 16 µA instead of the 20 µA its ratio gives. It was left so, because its current sets the loop's crossover and the start-up margin. The systematic offset of 1.7 to 4.0 mV takes up most of the reference_holds_vflip row (1.6 to 1.8% against 2%).

**The vbl precharge stays on at code 0 when hot.** At 125 °C and the lowest trim codes the swing loop holds vbl below the level where xvd takes lb low, so lb stays high and xvu pulls on vbl_amp against the loop. Since the reference's two amplifiers were exchanged the swing loop's amplifier drives vbl, so a detector left on holds that loop open: I·R no longer equals the replica's Vflip, and the frequency moves with it. With slow transistors, low passives and 125 °C the supply-change row fails at codes 0, 1 and 2, where the detector stays on (+3.59 / +3.61 / +3.66%, lb at 1.32 to 1.38 V), and at code 8 (+2.27%, lb at 0.10 to 0.11 V) (scratch runs of the whole oscillator at 1.62 and 1.98 V on the sources of 51e56e8, extracted core). The first block had the same floor at code 0. The start-up depends on where the precharge stops, so the detector has not been moved yet. In the current-mode candidate of the note on the two loops, with the detector at half xrll (4/1) pulling vi, operating points of the reference alone at code 0 and 125 °C (scratch, tt / slow / fast processes) put lb at 0.05 / 0.82 / 0.04 V and the replica's Vflip at 174.3 / 184.4 / 162.2 mV, where the circuit of that time gave 169.7 / 173.0 / 162.4 mV with lb at 1.24 / 1.33 / 0.13 V. Listed in `signoff/pending`.

## Tuning

**Tuning reached +17 / −20%.** The clamp lets Vflip grow with the current, so a ±36% change of current gave about ±18% of frequency. Fix: tail current 1.43 times the centre timing current (100 µA half tails), fixed sources 40 µA, degeneration 2.2 kΩ. Now +26 / −32% at tt.

**Steered fraction too small at first (0.656).** Fix: L = 1 steering devices (lower Vt than L = 0.5 in this kit) and a smaller degeneration resistor.

**Steered fraction fell with the trim code.** The steered current is set by (0.3 V − ΔVgs)/R and does not grow with the tail, so at code 15 the fraction was about 0.55, which the block bench missed because it ran mid trim only. Fix: the bench steps the trim range and the degeneration is 700 Ω (5.73 µm wide). The fraction is now 0.94 to 0.98 at ±0.3 V (tune_block, tt).

**Frequency fell from +0.6 to +0.9 V at slow, 1.05 V common mode.** The vtune_p device sits in triode for most of the period, so its 0.7 pF of gate-channel capacitance loads the timing node. A MIM on vtune did not help. Fix: 40/0.5 steering devices, a quarter of the gate area. That still fell 1.3% from +0.6 to +0.9 V on the drawn core (104.8 against 106.2 MHz). lvt 20/0.25 devices halve the gate area again, and the top now rises at every step (105.32, 105.82, 106.16 and 106.31 MHz from +0.6 to +0.9 V, `signoff sim tune_cm105` at slow). 20/0.35 also met the top but left fast at +27.2% up-tuning. The cost is the tail headroom at slow, down from 37.9 to 4.2 mV (tune_block).

**The split moved with vdd.** Each steering device drains from a timing node, which sits about 0.7 to 0.9 V under vdd, and its dump partner drained into vdd, so the two saw different Vds and drain-induced barrier lowering tilted the split as vdd moved. With the stage replaced by ideal sinks of its mean current the supply change at fast was 2.10% against 2.37%. Fix: the dump devices drain into a pfet_01v8_lvt diode from vdd (10/0.5), whose drop does not change with vdd because its body sits at its source, and they are 20% wider to keep the zero-input split. An nfet level follows vdd at only 0.9 V/V through the body effect. The degeneration went from 700 to 470 Ω, which took the slow tail headroom from 4.2 to 11.9 mV; 20 mV needed steering devices (30/0.25 or 20/0.35) that let the top of the tuning range fall from +0.8 to +0.9 V at slow. The diode's drop falls faster with temperature than the timing node, so the split favours the timing node when cold (see Temperature and supply).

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
- The reference's temperature bench first stopped with an error when the voltage across R left the replica's Vflip by more than 2%, which also withheld the replica swing figure. That check is now the row reference_holds_vflip. It first failed at every corner, because the replica alone collapsed when hot (5852% at tt in the first clean-clone CI run of 2026-12-24, before the swing loop). With the swing loop it is met (1.64% at tt in the CI run of 5f0ab8b).

- The tuning staircase's first level was read while the reference was still settling, so the first step read high at every corner and tune_monotonic failed at fast (77.8 MHz at −0.3 V against 76.8 at −0.2 V). Held at fixed levels the fast corner gives 73.50 and 77.89 MHz. The first level is now held for 900 ns and later steps last 115 ns, each read over its last 100 ns.
- CI took 39 minutes on 8 cores. The whole-oscillator benches now run at a 50 ps maximum step (87.583 against 87.556 MHz and 50.54 against 50.57% duty at tt for 20 ps, 2.4 times faster), the vco bench runs 700 ns and reads 450 to 700 ns (the same frequency as 540 to 980 ns), and the reference loop bench is an ac run.

- With the trip-current cell's cascode biased from a diode stacked on the cell's own diode, the dc operating points of two benches at slow fell to ngspice's transient fallback under signoff's settings. The swing loop bench's ac point read en as 0 and every bias line at 0 V with one sizing (it failed with a loop gain of 9e-7 at 1 kHz; a plain ngspice run of the same deck converged to the working point), which a 16/1 cascode cured. core_balance still finds no balanced point at slow at one of its nine code and tuning points, so balanced_gain prints nothing at slow (clean-clone CI run of ad704c5); with the reference's amplifiers exchanged it misses four (clean-clone CI run of a6bad8d). Each failed point ramped ngspice's transient fallback for 10 µs, about 24 CPU minutes in all; the bench now stops the fallback at 2 ns (`optran`), with the same points missed and the same tt and fast figures. Starting values for the cell's nodes in the bench (.nodeset) and 1000 iterations did not help. A cascode gated from vbc converged everywhere but follows the trim code, and the largest trim step at fast went to 4.02% (clean-clone CI run of c336317); one gated from vg kept the trim steps at 3.97% but the reference missed its start-up at slow and fast (1.26 and 1.08% at 300 ns). The stacked diode was kept. With the cell's own start-up (51e56e8) core_balance finds the balanced point at all nine points at slow. Where the earlier circuit failed, the operating point had the cell off (pg at 0.11 V against 0.53 V, the master at 4% of its current, in a scratch run of core_balance at slow on fa7380b's circuit with the five new devices tied to the rails).

## Trim

**The 16-code table stepped 9% at code 3 to 4.** The second stage's legs were not binary against the first stage's. Fix: the first stage is the ratio copy into a diode of 28.5 units less n (trim0 and trim1 switch one and two units off), so the lines scale as 1/(28.5 − n) in steps of 3.6 to 3.9%, and the second stage has legs of 0.161, 0.348 and 0.056 (trim2 and trim3 in series for the last) for 1.161^m. The whole range is 1.75.

**Trim steps of 5.7 to 8.8% in the bench.** Three causes were found. The bench read each code at 350 to 450 ns while the reference was still settling (at slow the frequency was still 7 to 15% off). The source switches of stage 1 dropped 5 to 10 mV and degenerated their units, so the trim1 unit acted as 1.75 units. Stage 2's legs had different widths, and the model's threshold shift at a corner depends on the width, so the trim2 leg gave 0.1559 / 0.1592 / 0.1620 of the base leg at slow / tt / fast. The frequency also follows the current as about I^1.02 at code 0 and I^1.08 at code 15. Fix: stage 1 removes one diode unit (trim0) and adds a degenerated copy of the master (trim1) in equal steps, every switch sits in its leg's drain, every stage-2 leg is built from one unit width, sized by length, and the group steps are shaped against the core's law. The bench now reads 550 to 650 ns, because at 350 to 450 ns the lines still moved the frequency by 0.3%. Largest step 3.92 / 3.94 / 3.95% at tt / slow / fast, range 1.74 at tt (`signoff sim trim`, extracted core, before the Cx change). The margin to 4% is small, and the range is near 1.74:1 rather than the planned 1.77:1.

## Temperature and supply

**Budget of drift and centre frequency, written before the reference and the tuning stage were changed.** The centre row is judged at slow (ss, 1.62 V, −40 °C) and fast (ff, 1.98 V, 125 °C), and Cx scales both alike, so the two rows hold together only if f(fast, 125 °C) / f(slow, −40 °C) ≤ 1.5. With the top cell's wire loads added, the drift bench gives 127.54 MHz at fast and 79.41 MHz at slow at 27 °C, 1.606:1 (`signoff sim drift`, one corner each, working tree of 2026-12-25 on top of 672b460). Both rows therefore need (1 + d_fast,125) / (1 + d_slow,−40) ≤ 0.934, and the drift row allows no more than −4% and +4%. The supply change also enters, because the fast corner runs at 1.98 V and the slow one at 1.62 V: each point of supply change taken off at slow and fast narrows the ratio by about half a point.

| corner | drift at −40 °C | drift at 125 °C | supply change | centre frequency |
| --- | --- | --- | --- | --- |
| now, tt | +1.40% | −6.10% | 2.10% | 97.95 MHz |
| now, slow | +1.43% | −5.63% | 2.00% | 80.53 MHz |
| now, fast | +1.39% | −6.54% | 2.37% | 119.09 MHz |
| budget, tt | +2.5% | −3.6% | ≤ 1.0% | about 98 MHz |
| budget, slow | +2.5% | −3.6% | ≤ 1.0% | ≥ 80.4 MHz |
| budget, fast | +2.4% | −3.8% | ≤ 1.0% | ≤ 119.5 MHz |

The budget is a nearly linear coefficient of about −0.037 %/K with the supply change at 1% or less: 1.606 × (1 − 0.007 − 0.005) × 0.962 / 1.024 = 1.491. The present shape is not linear. The frequency falls 0.021 %/K below 27 °C and 0.062 %/K above it, because the switching delay grows fastest when hot. The levers and what each is expected to give at tt and 125 °C:

| lever | effect on the frequency at 125 °C | at −40 °C |
| --- | --- | --- |
| swing target flattened by a current-mode PTAT sum (timing current no longer falls 22% hot) | about +2% | about −0.5% |
| resistor ratio made more exact | up to +1.7% | up to −1.1% |
| replica's on device at the core's drain voltage | to be measured | to be measured |
| tuning stage with equal Vds in each pair | small (the tail's share is −0.55%) | small |

Every lever found so far that lifts the hot end also lowers the cold end, so the +2.5% at −40 °C has no lever yet, and the budget's cold end is the risk. If it is not reached, the two rows can still hold together only through a smaller supply change (about 0.5% at slow and fast), and otherwise the drift at fast stays open with the centre row kept, because the centre row is met and may not be given up.

**What was built.** Four changes, in this order:

1. The top cell carries an estimated wire load on every net between blocks (3.5 fF on each timing node, 3 fF on each drain, 13 fF on vbn, 5 to 7 fF on vbc, vbl and vbt, 15 fF on en), from a floorplan with the tuning stage above the core's timing-node pins, the buffer above its drain pins and the reference beside it, at about 0.1 fF per µm of metal2. Alone, they moved tt from 98.15 to 97.95 MHz.
2. The tuning stage's dump devices drain into a pfet diode level that follows vdd at 1 V/V and sits near the timing node's mean level, so both devices of a pair see about the same Vds (see Tuning).
3. The swing target is a current-mode sum: a copy of the trip-current cell's PTAT current is fed into ta beside R2, and R2 is longer, so the target falls about 0.13 %/K instead of 0.19 %/K. The swing loop's integrator (20 µm), output cap (5 µm) and zero resistor (l = 10) were resized with it.
4. The trip-current cell's output device is cascoded from a diode stacked on the cell's own diode, and the PTAT copy is cascoded on vbc. Before, xpk's drain sat on pd, which follows vdd, and drain-induced barrier lowering moved the cell's current with vdd. The replica's switching device took that current, so the replica's Vflip rose with vdd, the swing loop lowered the core's swing, and the core's flip moved against the replica's: +2.95% at 1.62 V and +1.55% at 1.98 V at fast (core_flip deck run at both supplies, scratch). The cascoded cell gives a lower current, so xsb went from 4 to 4.75 units, and Cx was recentred (17.74 µm).

The supply change was separated first, at fast and always against 2.37%: with the reference on its own fixed 1.8 V supply the change was 3.64%, with the reference and the tuning stage on it 4.89%, and with ideal sinks carrying the tuning stage's mean current (67.3 µA) in its place 2.10%. So the tuning stage was a quarter of a point and the rest was the core's flip against the replica, which the fixed-supply runs do not separate because the replica then no longer follows the core. The core_flip deck at the two supplies found the cell.

**Measured after, against the budget.** Extracted core, from the clean-clone CI run of a776cf7 (drift, supply and vco benches; `signoff sim` runs of the same benches at one corner each on the working tree gave the same figures):

| corner | drift at −40 °C | at 0 °C | 27 °C | at 85 °C | at 125 °C | supply change at the corner's temperature / −40 °C / 125 °C | centre frequency |
| --- | --- | --- | --- | --- | --- | --- | --- |
| budget, tt | +2.5% | | | | −3.6% | ≤ 1.0% | about 98 MHz |
| tt | +2.19% | +1.13% | 97.02 MHz | −3.22% | −5.80% | 1.02 / 0.57 / 1.43% | 96.98 MHz |
| budget, slow | +2.5% | | | | −3.6% | ≤ 1.0% | ≥ 80.4 MHz |
| slow | +2.43% | +1.17% | 79.14 MHz | −3.21% | −5.82% | 0.70 / 0.70 / 1.56% | 81.05 MHz |
| budget, fast | +2.4% | | | | −3.8% | ≤ 1.0% | ≤ 119.5 MHz |
| fast | +2.06% | +1.13% | 125.78 MHz | −3.32% | −5.87% | 1.41 / 0.47 / 1.41% | 118.30 MHz |

The cold end and the supply change are within about half a point of the budget, and the supply change is inside ±2% over the whole box. The hot end is 2.2 points short. The corner ratio is now f(fast, 125 °C) / f(slow, −40 °C) = 118.30 / 81.05 = 1.460, so there is room for about 2.7% more frequency at fast and 125 °C before the centre row is lost, but every way found to lift the hot end further failed another row (attempts 5 to 8 under drift below).

## Rows still open

Each row below is still missed in the run named in `signoff/pending`, which also holds its best figure. Scratch runs are copies of a signoff run's deck with the cells edited, one bench at one corner. The attempts are listed with what was changed and what it gave.

**centre_frequency (met at the three sign-off corners only; missed over the temperature range, see `signoff/pending`).** The kit's resistors and the MIM move together between the corners. Operating points of single elements at 27 °C with the slow and fast corners' resistor and capacitor settings give these spreads (high to low):

| element | spread |
| --- | --- |
| res_high_po_2p85 (R as built) | 1.323 |
| res_high_po_1p41 | 1.313 |
| res_generic_po | 1.341 |
| cap_mim_m3_1 | 1.281 |

1. R of res_generic_po: a wider spread (1.341), so R·C would spread more. Not built.
2. R of res_high_po_1p41: 0.8% narrower than R as built. Not built.
3. Cx sized on the extracted core (17 × 17 µm) so that code 8 sits on the trim window's centre: 98.3 / 81.6 / 117.9 MHz at tt / slow / fast, inside 80 to 120 MHz at the three corners, with 1.9% to spare at slow. The crossings still spread from 70.5 to 132.5 MHz (doc/crossings.md), and the smaller Cx costs duty over mismatch (below).
4. Cx sized again on the redrawn core's own extraction (17.57 × 17.57 µm): 98.15 / 80.67 / 119.43 MHz (clean-clone CI run of 930cb4e), 0.67 MHz above 80 at slow and 0.57 MHz below 120 at fast. The crossings spread from 71.1 to 131.7 MHz (`make crossings` at 8e4fa58).
5. Cx 17.74 µm after the reference and the tuning stage were changed for temperature and supply: 96.98 / 81.05 / 118.30 MHz (clean-clone CI run of a776cf7), 1.3% above 80 at slow and 1.4% below 120 at fast. The smaller supply change and the tuning stage's dump level took f(fast, 125 °C) / f(slow, −40 °C) from 1.480 to 1.460.
6. After the reference's two amplifiers were exchanged (under Reference, The two loops crossed over in one band), R at l = 18.55 for each half: 96.99 / 81.00 / 118.50 MHz (signoff sim runs of 048aa4f), 1.3% inside each limit, ratio 1.463.

**drift.** T = 4·R·Cx + 2·td, and the switching delay grows hot, more so on the drawn core (about 100 fF on each drain and 76 fF on each clamp gate). The schematic core gave −3.8% at tt and the extracted core −5.8% (`signoff sim drift` at tt, Cx at 18.5 µm).
1. The ΔVgs cell for the replica's switching device (see the Core notes): the schematic core went to +0.2 / −3.6% at tt.
2. Resistor-ratio mirror degeneration 1.5 times deeper (res_generic_po l = 405, copies l = 27.45): −5.15% at tt and −5.52% at fast, but the master ran out of headroom at 1.62 V and ref_start failed (24.6% at slow). Not kept.
3. Twice as deep (l = 540 and 36.6): −4.83% at tt; the reference loop lost its dc gain at slow. Not kept.
4. The redrawn core (shorter drain and clamp-gate wiring): −6.04 / −5.61 / −6.49% at tt / slow / fast against −6.90 / −6.40 / −7.37% (clean-clone CI run of 930cb4e; each temperature in the Layout notes).
5. A current-mode PTAT sum in the swing target, strong (PTAT copy 5 times the cell's current, about −0.07 %/K), with the old tuning stage (scratch copies, drift bench): −4.42 / −4.96 / −4.01% at 125 °C and +0.91 / +1.29 / +0.66% at −40 °C. The centre row would have gone: f(fast, 125 °C) / f(slow, −40 °C) = 123.01 / 80.37 = 1.531. The reference also missed its start-up at fast (2.32% at 300 ns).
6. The same sum at half strength (about −0.11 %/K): −4.84% at fast and −4.99% at slow, ratio 1.517, and −5.01% at tt. The reference's start-up failed at fast and slow (2.46 and 1.75%), because a target with a fixed PTAT part asks for more master current than a proportional one while the master is still low, and the swing loop's gain rose 13%, which took its margin at slow from 66° to 57°. Smaller integrator and output caps and a shorter zero resistor (20 µm, 5 µm, l = 10) gave 64° and start-up errors of 0.001 / 0.16 / 0.65%; they were kept.
7. With the new tuning stage and the cascoded trip-current cell (the present circuit): −5.80 / −5.82 / −5.87% at 125 °C and +2.19 / +2.43 / +2.06% at −40 °C. The tuning stage's dump level, a pfet diode, falls faster with temperature than the timing node, so the zero-input split favours the timing node when cold: about +1% at −40 °C and −1% at 125 °C. With xsb at 5 units instead of 4.75 the hot end read −5.44 / −5.46 / −5.49%, but the core's flip went to −2.19% of the replica's at fast.
8. The PTAT copy at 7.5 times the cell's current with R2 at l = 118 (−0.05 %/K, the replica's swing 0.394 V at 125 °C): the swing loop's margin at slow fell to 51.9° (58.9° with 11 kΩ of degeneration), and the reference's start-up error at fast rose to 2.4%. Not kept.
9. The reference's two amplifiers exchanged (under Reference, The two loops crossed over in one band; R at l = 18.55): −5.29 / −5.11 / −5.61% at 125 °C and +2.00 / +2.15 / +1.92% at −40 °C (signoff sim runs of 048aa4f, drift bench).

At the sign-off corners the drift is held by the reference's loops, not by the centre row: f(fast, 125 °C) / f(slow, −40 °C) is 1.463 (attempt 9), with room for about 2.5% more at the hot end. The next levers are a dump level whose drop follows the timing node over temperature (about one point at 125 °C, by attempt 7), and a larger PTAT share in the target, which attempts 6 and 8 gave up for the swing loop's margin and the reference's start-up with the loops as they were then; with the loops exchanged it has not been tried.

**balanced_gain.** The worst case is code 0 at −0.3 V tuning at fast. Schematic core, core_balance at fast: 1.48 as built (1.64 extracted).
1. Clamp L 0.35 → 0.5: 1.64.
2. Loads l = 19.3 → 23: 1.57.
3. Both: 1.86.
None reaches 2, and each moves the swing and the drawn core. With the trip-current cell's own start-up (51e56e8) the bench finds the balanced point at all nine points at slow, with 2.78 there (signoff sim at each corner); the fast figure is unchanged.

**supply_change (met, kept for the record).** The frequency rises with vdd at every corner, most at fast.
1. lvt pfet mirrors at L = 6 and the first trim stage on the master's gate (see the Reference notes): 13.8% down to about 2%.
2. A cascode on each bias line: 1.6% at tt and 1.7% at slow on the first drawn core.
3. Line cascodes at L = 2 instead of 1 (scratch copy of the signoff run's fast supply deck): 2.44% against 2.31%, worse. Not kept.
4. The tuning stage's dump devices on a level that follows vdd (review case R31): 1.78 / 1.53 / 2.15% (scratch runs of the supply bench on the tuning stage alone changed).
5. The replica's on device at the core's Vds (review case R30), its current returned into the replica's load by a master copy: 1.75 / 1.77 / 1.99%, but the core's flip went to +14.3 / +10.1 / +18.1% of the replica's and the reference missed its start-up at slow and fast, because the replica's larger Vds had been offsetting the core's switching overshoot. The core's on device sits 0.26 to 0.46 V from drain to source, not 0.12 to 0.2 V. Not kept.
6. The trip-current cell cascoded, with the tuning stage of attempt 4 and the PTAT target: 1.02 / 0.70 / 1.41% at each corner's temperature, 0.57 / 0.70 / 0.47% at −40 °C and 1.43 / 1.56 / 1.41% at 125 °C. Met everywhere.

**duty_mismatch (met on the redrawn core, kept for the record).** This row was met with Cx at 18.5 µm (48.39 to 52.46% over the 60 samples). With Cx at 17 µm one slow sample reads 53.17%. A mismatch between the two sides' switching delays is a larger share of a shorter period.
1. Cx 17 µm, 20/0.25 tuning devices: 53.17% at slow, sample 15.
2. Tuning devices 28/0.35 (their offset was suspected): 53.32%, so they are not the cause; the top of the tuning range at slow also fell again.
3. Cx back at 18.5 µm: 52.93% at slow, but the centre frequency (about 74 MHz) and the trim reach at slow fail.
4. The redrawn core, with its shorter switching delay and Cx at 17.57 µm: 48.31 to 52.40% over the 60 samples (clean-clone CI run of 930cb4e). Met.

**flip_tracks_reference (met now) and clamp_gate_settling.** The drawn core's drain and clamp-gate wiring delays the flip and the clamp gate. Scratch runs of core_flip at fast on the first drawing, from +4.37% and 604 ps:
1. The 800 fF drain-to-gate MIM (earlier): settling from 1706 ps to about 500 ps.
2. That MIM at 26 µm instead of 20 µm: +0.29% and 586 ps, but the drain's off level moves to 12.6 mV against 10 mV.
3. The wiring capacitance on outp, outn, ga and gb halved in the extracted netlist, as a tighter layout would give: +1.61% and 506 ps. This needed the core redrawn.

On the redrawn core (core_flip, one corner each, extracted core) the flip reads +3.04 / +1.70 / +1.53% and the settling 388 / 342 / 523 ps at tt / slow / fast, so the flip row is met at slow and fast and still missed at tt. The attempts on the redrawn core:
4. Drain MIMs at 24 µm, drawn and extracted (Cx 17.69 µm to keep code 8 near 98 MHz): +1.56 / +0.43 / −0.70% and 383 / 338 / 520 ps, the flip met at every corner with the off level at most 5.5 mV. But the largest trim step rose from 3.94 / 3.94 / 3.97% to 4.06 / 4.05 / 4.08% (every step about 0.1 point larger, so the frequency follows the current more steeply), and the larger plates put 50.7 / 50.1 fF on the drains and 36.5 / 35.3 fF on the clamp gates, over the 50 and 35 fF budgets (by the technology's metal3 area and edge figures, the plate's own capacitance to the substrate is 12.5 fF at 24 µm against 9.5 fF at 20 µm). The trim step protects trim_reach for every part, so the 20 µm MIM was kept.
5. Drain MIMs at 16 µm (scratch, fast): +3.45% and 551 ps, worse.
6. Settling budget at fast, scratch runs with the core and the replica changed together (so that the replica still copies the core): clamps halved (24/0.35 a side) 481 ps, but the flip moves to −6.8%; followers halved (8/1) 527 ps; floor sinks doubled (12/1, about twice the follower's current at fast and hot) 526 ps. Against the 523 ps of the drawn core, neither the follower nor its current matters, and the clamp's gate costs about 40 ps.
7. With the trip-current cell cascoded (see Temperature and supply), the replica's switching device runs at a lower current and the core's flip went to +4.99 / +4.22% of the replica's at tt / fast. Raising xsb from 4 to 5 units gave +0.54 / +0.33 / −2.86%, and 4.75 units gives +1.87 / +1.24 / −0.64% at tt / slow / fast, met at every corner with 0.13 points to spare at tt; with the reference's amplifiers exchanged it reads +1.82 / +1.23 / −0.61% (signoff sim runs of 048aa4f). The trip bias scales the replica's switching step, so it stands in for the core's switching overshoot, which is what the row measured.

In the fast waveform the clamp gate moves 0.88 V per volt of the drain's step and keeps to the drain's shape within a few millivolts, so the settling time is the drain's own edge: the switching current charging the drain's whole capacitance (the other pair's gate, the clamp's gate through the MIM, the wiring). What is left for 300 ps is a faster drain edge, from more switching current or a smaller swing, both outside the core; flip tracking at tt needs the replica to carry the core's switching overshoot, or the 24 µm MIM together with trim steps reshaped for the steeper law, which is the reference's part.

**trim_step (met on the redrawn core, kept for the record).** See the trim notes. Three DAC versions were built and run: units switched off at the diode (5.7 / 8.8 / 6.1%), units and a master copy with legs of one width (3.92 / 3.94 / 3.95% in scratch runs before the Cx change), and the c legs at l = 6.17 µm (3.97 / 3.98 / 4.02% in the whole run with Cx at 17 µm). On the redrawn core the same DAC gives 3.94 / 3.94 / 3.97% (clean-clone CI run of 930cb4e), and 3.93 / 3.96 / 3.95% with the reference's amplifiers exchanged (signoff sim runs of 048aa4f); with 24 µm drain MIMs it gave 4.06 / 4.05 / 4.08% (see flip_tracks_reference).

**frequency_mismatch.** 1. The first cut's 0.098 came down to 0.029 to 0.032 with larger loop-amplifier inputs, trip-current and bias devices, and R at 2.85 µm. 2. The 20/0.25 tuning devices and the smaller Cx took it to 0.035 to 0.036. 3. Swing-amplifier inputs at 16/4 instead of 4/1 (`signoff sim vco --samples 20` at tt on a scratch copy): 0.0346 against 0.0347, so their offset is not the source. 4. The reference and tuning-stage changes for temperature and supply took it to 0.045 / 0.048 / 0.044 (clean-clone CI run of a776cf7). Scratch runs of `signoff sim vco --corner slow --samples 20`, one block changed back at a time: the new tuning stage with the old reference 0.030, the old tuning stage with the new reference 0.050, the new reference without its PTAT share 0.045, and the present circuit with the trip-current cell's cascode taken out 0.036. So the cascode raised the share of the cell, whose current the frequency follows closely (the replica's switching step is set by it), and the cell's devices (8/1 and 32/1 lvt, 4/4 pfet mirror) are the next to size. 5. With the reference's two amplifiers exchanged (under Reference, The two loops crossed over in one band): 0.0346 / 0.0356 / 0.0365 at tt / slow / fast (`signoff sim vco --samples 20` at each corner on the sources of 048aa4f). Which term fell has not been separated. 6. With the trip-current cell's own start-up (under Reference, The trip-current cell stayed off while the reference ran): 0.0317 / 0.0347 / 0.0308 (`signoff sim vco --samples 20` at each corner on the sources of 51e56e8). The five new devices shift the fixed-seed draws of every device after them, so these are another 20 samples; the circuit of fa7380b with the same five devices tied to the rails gives the same 0.0308 at fast (scratch), so the start-up itself moves nothing, and the two draws differ by 3 to 16%.

**flip_tracks_reference_extremes.** The core's swing follows its own timing current and the replica's does not, so at ±0.3 V tuning the core's flip moves 40 to 70% from the replica's. 1. Tails at 1.43 times the timing current and 700 Ω degeneration (steered fraction above 0.9). 2. Steering devices 40/0.5. 3. Steering devices 20/0.25. None moves the figure, because the replica sees no tuning current by design. The tuning range (+30.3 / −32.0% at fast) is met.

## Model

The figures here come from `signoff sim` runs of the model bench on the working tree while the model was built, on top of commit 0d00475, with the core extracted.

**The model ran 3.5% slow when the tuning stage's capacitance was added to Cx.** The ac bench gives 32.5 fF on each timing node at tt, and with it added to the core bench's Cx in the period law the model read 94.9 MHz against 98.4 at zero tuning. A node capacitance to ground also shrinks the jump that the flip couples through Cx, so it shortens the ramp about as much as it slows it. Fix: the core bench loads each timing node with the measured capacitance and the law uses the capacitance that the bench's ramp shows (1.86% worst at tt after this change).

**A switching delay of Q/I + t0 left 3.5% between the core bench's own points at fast.** At fast the flip falls to 43 mV with the core's own current alone, and the delay is a quarter of the period there, so a charge and a fixed time could not follow it. The model read −6.3% at −150 mV. Fix: the switching charge is a quadratic in ln(I/I_nominal), and the staircase gained steps at 0.1 and 0.5 of the tail, where the current changes fastest with the input.

**The reference's dc sweeps converged only through gmin stepping.** Every point of a sweep failed its first Newton iterations, so the tuning stage's three input sweeps took 89 s with the reference in the deck. Fix: the reference bench reports vbt at code 8 and the tuning bench holds the tails' gates at that level (0.2 s). The reference's own sweeps use 15 °C and 60 mV steps.

**Slow corner's first tuning step held two rising edges.** At −0.3 V and slow the clock runs at 43 MHz, and a 50 ns window holds two rising edges, so the step read as stopped. The first fix, 70 ns windows on 85 ns steps, failed under the reversed-trim fault in the CI run of ca73acf: the slow corner then runs at code 1, two edges fell in 70 ns again, and the bench stopped with an error instead of failing model_agreement, so the fault counted as not caught. Fix: 100 ns windows on 115 ns steps, which read down to 20 MHz, and a step with no clock on the transistors counts as a 100% error of the model.

**The model stays about 1% slow at zero tuning.** With the real tuning stage the oscillator ran 98.13 MHz at tt. With ideal sinks carrying the stage's measured mean current (78.7 µA) and no capacitance it ran 97.26 MHz, and with the measured 32.5 fF it ran 96.93 MHz. At fast the stage's mean current in the oscillator at −0.1 V (31.5 µA) agrees with the dc sweep's 31.9 µA, so the mean is right and the share of it that flows while a node ramps is not. The model does not carry that, and it reads −1.0 to −1.4% over most of the sweep at every corner.

## Layout

The core is drawn by `layout/hogback_core.tcl` (run by `make layout`). The first drawing put the drain MIMs at the far end of the core and the fast nets on the outermost trunks; its configuration (`signoff run signoff/hogback_core.toml`, working tree of 2026-12-24, Cx at 17 µm) gave a core area of 10411 µm² and 591.2 fF of wiring. The present drawing has one cluster a side beside the axis: the timing capacitor at the bottom, then the hold devices, the tails and cascodes (ABBA), the pair (two units a side, ABBA), the clamps (two halves a side, ABBA, in one n-well), the load and shift resistors in one array across the axis with end dummies (dummy_l, xra, xrb, xqb, xqa, dummy_s), and the two followers in one deep n-well straddling the axis with the sinks beside it. xa, xb, outp, outn, ga, gb, fa and fb are metal3 spines 0.6 to 3.8 µm from the axis; only supplies and biases run on the side trunks. The drain MIMs sit beside the resistor array, their top plates strapped from the inner edge. The script reads every w, l and nf from `spice/hogback_core.spice` and names its rule distances (484 lines against 736).

Figures of the present drawing, from `signoff run signoff/hogback_core.toml --only drawn` and `make extract` on the working tree of 2026-12-25 (DRC, LVS and pex passed):

| figure | first drawing | present drawing |
| --- | --- | --- |
| core area (hogback_core.area_um2) | 10411 µm² | 7957 µm² |
| wiring capacitance (hogback_core.wiring_fF) | 591.2 fF | 354.2 fF |
| outp / outn, own extraction | about 59 fF, plus 40 fF of double-counted MIM overlap | 49.7 / 49.2 fF (budget 50) |
| ga / gb, own extraction | about 36 fF, plus the same overlap | 32.9 / 31.7 fF (budget 35) |

**The MIM was extracted twice.** Magic's sky130A technology lists the MIM plane (cap1) last in the extraction plane order, so metal4 over metal3 under a MIM is extracted between the plates besides the device. The smallest case (`make mim-case`: one generator MIM of 17 × 17 µm with its metal4 strap, extracted alone) gives a device of 588.2 fF and 26.25 fF between the plates besides it (4.46%) with the kit's technology, and 2.10 fF (0.36%, the strap's own fringe) with a copy whose only change puts cap1 between metal3 and metal4 (`layout/mim_tech.sh`). Both configurations now take that copy's C-only extraction (`make extract`, signoff's `extracted` key); `layout/wiring.py` prints, for each fast net, its wiring in both extractions and what the copy removes: 33.4 fF on each drain, 33.5 fF on each clamp gate and 51.5 fF on each timing node.

**Cx on the corrected extraction.** The same Cx of 17 µm ran 103.4 MHz at tt on the new drawing and extraction. At 17.57 µm code 8 runs 98.10 / 80.64 / 119.36 MHz at tt / slow / fast (`signoff sim vco`, one corner each, before the follower's drain track moved; 17.5 µm gave 98.72 MHz at tt).

**Resistor guard rings overlapped.** At the first array pitch the 1.41 µm resistors' guard rings (1.355 µm half width) overlapped. Fix: a 3.0 µm pitch, which leaves the rings 0.29 µm apart.

**Single gate contacts failed met1's minimum area.** A metal1 bar 0.29 µm long over one gate contact is too small. Fix: 0.38 µm for a single contact (0.29 µm beyond the end contacts when it joins several).

**The two followers' rings left a metal1 slot.** Each follower's guard ring draws its own metal1 over the shared n-well strip, and the gap between them broke met1 spacing. Fix: a metal1 strip over the n-well strip joins the two rings (both are vdd).

**Metal3 too near the timing capacitor.** The capacitor's bottom-plate straps ran past the MIM closer than capm.11 allows. Fix: the first strap row is 1.34 µm from the MIM.

**The flipped MIM's edge.** The generator's metal3 plate is not centred on the MIM in a flipped cell: xcx1's MIM runs from −18.2 to −1.2 µm and its plate from −19.86 to −1.0 µm. The script places each MIM from its body and the strap offsets (`mim_margin`, `mim_top_far`), not from the plate's extent.

**Drains on the outer stripes.** The generator's stripes alternate from source, so with an even finger count per unit (6 in each pair unit, 4 in each clamp unit) the drains take the inner stripes; the schematic's ad, as, pd and ps now follow the drawing.

**The kit's extraction marks floating capacitors.** Magic writes `$ **FLOATING` after some C lines, so the wiring parser strips that comment and then requires exactly four words on every C line, failing on anything else.

**Magic's own DRC in the script disagreed with the GDS.** On the .mag hierarchy Magic reported mcon.2 and nwell.4 errors that the flattened GDS does not hold (the contacts it flagged are 0.185 to 0.355 µm from the axis in the GDS). The script no longer runs DRC; signoff checks the GDS with the kit's KLayout deck and Magic's full rules.

**Resistors not split.** The loads and shift resistors are whole devices in one array, because hogback_ref's replica copies them unsplit and this drawing changes the core only.

**The follower's drain track ran beside the loop sink's.** The follower's vdd track at +2.5 µm and the loop sink's ga link at +2.0 µm ran side by side for about 15 µm. Moving the vdd track below the device took 0.5 fF off ga (33.4 to 32.9 fF).

**Magic's full DRC style changes the GDS output.** After `drc style drc(full)` a GDS written by Magic silently lost the resistor marker layer, and the resistors extracted as res_generic_po. The script writes the GDS with `cif ostyle gdsii` and runs no DRC.

**Before and after the redraw.** Extracted core. Before: the clean-clone CI run of 9a2aae1 (first drawing, Magic's netlist, Cx 17 µm; 5b700e8 has the same circuits), whose three drift figures `signoff sim drift` repeated on a checkout of 5b700e8. After: the present drawing and extraction, Cx 17.57 µm, from `signoff sim BENCH --corner C --samples 0`, one bench at one corner each, except the centre frequency, which is from the clean-clone CI run of 930cb4e; that run gave the same figures for the other rows.

| figure | tt before / after | slow before / after | fast before / after |
| --- | --- | --- | --- |
| centre frequency, code 8 (vco) | 98.29 / 98.15 MHz | 81.56 / 80.67 MHz | 117.86 / 119.43 MHz |
| flip against the reference's Vflip (core_flip) | +5.27 / +3.04% | +3.45 / +1.70% | +4.37 / +1.53% |
| clamp-gate settling (core_flip) | 458 / 388 ps | 409 / 342 ps | 606 / 523 ps |
| trim reach (trim) | 1.68 / 1.81% | 0.20 / 0.59% | 1.47 / 1.60% |
| largest trim step (trim) | 3.97 / 3.94% | 3.98 / 3.94% | 4.02 / 3.97% |
| drift, −40 to 125 °C (drift) | −6.90 / −6.04% | −6.40 / −5.61% | −7.37 / −6.49% |

Drift at each temperature, frequency from 27 °C (`signoff sim drift`, before on a checkout of 5b700e8, after on the present drawing; at fast the bench runs the corner's process at each temperature, so 27 °C reads 127.4 / 127.8 MHz):

| corner | −40 °C | 0 °C | 27 °C (MHz) | 85 °C | 125 °C |
| --- | --- | --- | --- | --- | --- |
| tt before | +1.92% | +1.13% | 98.33 | −3.63% | −6.90% |
| tt after | +1.38% | +0.90% | 98.19 | −3.14% | −6.04% |
| slow before | +1.94% | +1.07% | 80.02 | −3.44% | −6.40% |
| slow after | +1.41% | +0.86% | 79.56 | −2.94% | −5.61% |
| fast before | +1.93% | +1.19% | 127.36 | −3.99% | −7.37% |
| fast after | +1.36% | +0.95% | 127.82 | −3.47% | −6.49% |

The shorter delay takes about 0.9 points off the drift at 125 °C and 0.5 at −40 °C at every corner; the rest is for the reference and the tuning stage.
