* hogback_buf: core drains to complementary rail-to-rail clocks
.subckt hogback_buf vdd vss en vbn inp inn clk_p clk_n

* enable inverter
xenable_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenable_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cwire_en_b en_b vss 2f

* level shift
* The followers are lvt so that their outputs still sit near 0.68 V at the slow corner, inside
* the narrow working range of the amplifiers there. W = 4 keeps each core drain under 2 fF.
xfollow_p vdd inp shift_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfollow_n vdd inn shift_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* follower sinks, 20 uA each
* Two copies of the reference device per side rather than one W = 4 device, which
* also sidesteps the model bin at w=4 l=1 nf=2 that fails its parameter check.
* The sinks draw 40 uA whenever vbn is up, so the disabled state relies on hogback_ref
* pulling vbn to vss.
xsink_p1 shift_p vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_p2 shift_p vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_n1 shift_n vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_n2 shift_n vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwire_shift_p shift_p vss 3f
cwire_shift_n shift_n vss 3f

* clk_p amplifier
* The left branch sets bias_p, which drives both tails. The pfets are about 2.7 times the
* nfets to balance the slow lvt pfets at the 0.35 um minimum length. The nfet tail stays one
* 6 um finger, because two 3 um fingers moved the fast-corner duty by 0.5%.
xleft_n_p bias_p shift_p ntail_p vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xright_n_p amp_p shift_n ntail_p vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xleft_p_p bias_p shift_p ptail_p vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xright_p_p amp_p shift_n ptail_p vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xtail_n_p ntail_p bias_p foot_p vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtail_p_p ptail_p bias_p head_p vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* en low opens the header and footer and holds amp_p low, so no path is left whatever the
* drains do. Both amplifiers carry both switches to keep their edges alike. At the slow
* corner each switch drops about 10 mV on average and 50 mV at an edge.
xfoot_p foot_p en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xhead_p head_p en_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xhold_p amp_p en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_bias_p bias_p vss 2f
cwire_amp_p amp_p vss 2f
cwire_ntail_p ntail_p vss 1f
cwire_ptail_p ptail_p vss 1f

* clk_n amplifier, the same with its inputs swapped
xleft_n_n bias_n shift_n ntail_n vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xright_n_n amp_n shift_p ntail_n vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xleft_p_n bias_n shift_n ptail_n vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xright_p_n amp_n shift_p ptail_n vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xtail_n_n ntail_n bias_n foot_n vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtail_p_n ptail_n bias_n head_n vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xfoot_n foot_n en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xhead_n head_n en_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xhold_n amp_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_bias_n bias_n vss 2f
cwire_amp_n amp_n vss 2f
cwire_ntail_n ntail_n vss 1f
cwire_ptail_n ptail_n vss 1f

* output inverters
* The first inverter is nfet-heavy. Its low threshold cancels the slower rising edge of
* the amplifier, which keeps the duty within 0.3% at every corner.
xfirst_n_p drive_p amp_p vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfirst_p_p drive_p amp_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlast_n_p clk_p drive_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlast_p_p clk_p drive_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfirst_n_n drive_n amp_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfirst_p_n drive_n amp_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlast_n_n clk_n drive_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlast_p_n clk_n drive_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_drive_p drive_p vss 2f
cwire_drive_n drive_n vss 2f

.ends hogback_buf
