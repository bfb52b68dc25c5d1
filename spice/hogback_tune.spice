* hogback_tune: vtune steering into both ends of Cx
.subckt hogback_tune vdd vss vtune_p vtune_n vbt xa xb

* pair A, sinks from xa
* 20/0.25 lvt devices (4 fingers of 5 um). At the top of the range the vtune_p
* device is in triode over the whole period (the timing node falls to 0.47 V at
* the slow corner), so its gate-channel capacitance and the tail nodes load the
* timing node. With 40/0.5 the frequency fell 1.3% from +0.6 to +0.9 V at the
* slow corner. 30/0.25 and 20/0.35 would each give the tails about 10 mV more
* headroom, but both fell again from +0.8 to +0.9 V at slow and 1.05 V.
xsteer_a xa vtune_p tail_ap vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.25 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* The dump device drains into dump_a, which sits near the timing node's mean level
* and follows vdd like it, so both devices of the pair see about the same Vds and
* the split no longer moves with vdd. It is 20% wider than the steering device so
* that the zero-input sink stays near the old stage's 0.46 of the pair's current.
* That stage's dump drain sat at vdd, where drain-induced barrier lowering
* favoured the dump, and the centre frequency was set with it.
xdump_a dump_a vtune_n tail_an vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.25 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* Dump level, a pfet diode from vdd. Its body sits at its source, so its drop does
* not change with vdd. An nfet cascode from vdd follows at only 0.9 V/V through
* the body effect, and in a dc check it kept a quarter to a half of the split's
* move with vdd. At zero input dump_a sits about 0.6 V below vdd at fast and 0.95 V
* at slow, where the timing node's mean is 0.66 and 0.85 V below. A narrower diode
* drops the dump device into triode at code 15 and -0.3 V at slow (steered fraction
* 0.83 with 8/0.5).
xlevel_a dump_a dump_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* half tails, 10 fingers of the 4/0.5 reference device, 85 uA at mid trim and tt
* The half tail is over twice the core's own source current, because the clamp lets Vflip
* grow with the current and the frequency follows only about I^0.55.
xtail_ap tail_ap vbt vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
xtail_an tail_an vbt vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48

* About 470 ohm. The steered fraction is set at trim code 15, where the half
* tail reaches 160 uA: the tail times R plus the pair's Vgs difference must stay
* under 0.3 V. The slow corner's tail headroom is smallest where the off-going
* tail dips through the crossover, and a smaller R makes that dip shallower
* (about 3 mV for each micrometre of length), but each ohm less lets the pair's
* offset move the zero-input sink more (0.70%/mV here against 0.62%/mV at 700 ohm).
* At 5.73 um the head and body mismatch add to about 0.3% of R.
xdegen_a tail_ap tail_an vss sky130_fd_pr__res_high_po w=5.73 l=7

* pair B, sinks from xb
xsteer_b xb vtune_p tail_bp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.25 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xdump_b dump_b vtune_n tail_bn vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.25 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xlevel_b dump_b dump_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xtail_bp tail_bp vbt vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
xtail_bn tail_bn vbt vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
xdegen_b tail_bp tail_bn vss sky130_fd_pr__res_high_po w=5.73 l=7

* wire load estimate
cwire_ap tail_ap vss 3f
cwire_an tail_an vss 3f
cwire_bp tail_bp vss 3f
cwire_bn tail_bn vss 3f
cwire_da dump_a vss 2f
cwire_db dump_b vss 2f

.ends hogback_tune
