* hogback_tune: vtune steering into both ends of Cx
.subckt hogback_tune vdd vss vtune_p vtune_n vbt xa xb

* pair A, sinks from xa
* 20/0.25 lvt devices (4 fingers of 5 um). At the top of the range the vtune_p
* device is in triode over the whole period (the timing node falls to 0.47 V at
* the slow corner), so its gate-channel capacitance and the tail nodes load the
* timing node. With 40/0.5 the frequency fell 1.3% from +0.6 to +0.9 V at the
* slow corner; a quarter of the gate area keeps it rising up to +0.9 V. The
* pair's offset (3.5 mV, one sigma) moves the zero-input sink by about 1.6%,
* twice as much as the 40/0.5 pair's.
xsteer_a xa vtune_p tail_ap vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.25 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xdump_a vdd vtune_n tail_an vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.25 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* half tails, 10 fingers of the 4/0.5 reference device, 85 uA at mid trim and tt
* The half tail is over twice the core's own source current, because the clamp lets Vflip
* grow with the current and the frequency follows only about I^0.55.
xtail_ap tail_ap vbt vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
xtail_an tail_an vbt vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48

* About 700 ohm. The steered fraction is set at trim code 15, where the half
* tail reaches 160 uA: the tail times R plus the pair's Vgs difference must stay
* under 0.3 V, and this leaves 0.91 at the fast corner. At 5.73 um the head and
* body mismatch add to about 0.3% of R.
xdegen_a tail_ap tail_an vss sky130_fd_pr__res_high_po w=5.73 l=11

* pair B, sinks from xb
xsteer_b xb vtune_p tail_bp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.25 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xdump_b vdd vtune_n tail_bn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.25 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xtail_bp tail_bp vbt vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
xtail_bn tail_bn vbt vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
xdegen_b tail_bp tail_bn vss sky130_fd_pr__res_high_po w=5.73 l=11

* wire load estimate
cwire_ap tail_ap vss 3f
cwire_an tail_an vss 3f
cwire_bp tail_bp vss 3f
cwire_bn tail_bn vss 3f

.ends hogback_tune
