* hogback_core: source-coupled multivibrator core
.subckt hogback_core vdd vss en vbn vbc vbl xa xb outp outn

* ad, as, pd and ps follow the drawing: drains on the inner stripes of the pair and the clamps,
* tails and cascodes drawn as two units each

* cross-coupled pair
* lvt, wide and short: weak inversion keeps the balanced gain above 2
xma outp outn xa vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=9.9 as=12.8 pd=63.96 ps=85.12
xmb outn outp xb vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=9.9 as=12.8 pd=63.96 ps=85.12

* timing capacitor, two anti-parallel halves of about 0.6 pF, sized on the extracted core
* so that code 8 sits between the centre row's limits at slow and fast (97 MHz at tt)
xcx1 xa xb sky130_fd_pr__cap_mim_m3_1 w=17.74 l=17.74
xcx2 xb xa sky130_fd_pr__cap_mim_m3_1 w=17.74 l=17.74

* timing sources: four line units, 38 uA at tt; the tuning stage adds 79 uA at zero tuning
* (the model's reference and tuning benches)
xsa xa vbc ya vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
xba ya vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=17.16 ps=17.16
xsb xb vbc yb vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
xbb yb vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=17.16 ps=17.16

* loads, the generator's 1.41 um width
xra vdd outp vss sky130_fd_pr__res_high_po_1p41 l=19.3
xrb vdd outn vss sky130_fd_pr__res_high_po_1p41 l=19.3

* clamps, gate one shifter drop below the drain
* L = 0.35 lifts the clamp's |Vgs| so that the shifter's range covers the hot corners
xca outp ga vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.35 nf=8 ad=6.96 as=10.44 pd=50.32 ps=75.48
xcb outn gb vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.35 nf=8 ad=6.96 as=10.44 pd=50.32 ps=75.48

* level shifters: followers draw no current from the drains
* Each follower sits in its own p-well over deep n-well with body at source, so its
* drop stays near the lvt threshold. The floor sink on vbn keeps about 30 uA in the
* follower at every corner; the swing loop's sink on vbl adds the drop across the
* shift resistor, and the MIM carries each edge to the clamp gate. 20 um: a 24 um MIM
* brings the core's flip within 2% of the replica's at tt too, but steepens the frequency's
* law in the current so that the trim steps pass 4% (design notes, flip_tracks_reference).
xfa vdd outp fa fa sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xfla fa vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xqa fa ga vss sky130_fd_pr__res_high_po_1p41 l=12
xlla ga vbl vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xma_g outp ga sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xfb vdd outn fb fb sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xflb fb vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xqb fb gb vss sky130_fd_pr__res_high_po_1p41 l=12
xllb gb vbl vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb_g outn gb sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* hold: en low ties xa to vdd so that side b always conducts first
xha xa en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matching dummy on xb, always off
xhb xb vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends hogback_core
