* hogback_ref: replica-clamp current reference, trim DAC and bias lines
.subckt hogback_ref vdd vss en trim0 trim1 trim2 trim3 vbn vbc vbl vbt

* enable inverter
xie1 en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xie2 en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* flip replica, half scale: two loads in series, half the clamp, same follower
xrr1 vdd rm vss sky130_fd_pr__res_high_po w=1 l=14
xrr2 rm rd vss sky130_fd_pr__res_high_po w=1 l=14
xrc rd rg vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.25 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xrf vdd rd rg rg sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrl rg vbl vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* sink 2*I0 = 140 uA, half of the core's on current
xrs rd vbc ry vss sky130_fd_pr__nfet_01v8 w=14 l=0.5 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xrb ry vbn vss vss sky130_fd_pr__nfet_01v8 w=28 l=1 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74

* on device: two fingers of the pair, 3/4 of its 2I density, which offsets part of R's drift
xon vdd vdd s1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* switching device: the pair's own size at its trip current
xsw vdd rd s2 vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xss s2 vbc sy vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.5 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xsb sy vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* Vflip across R sets the master current
xrm1 s1 nm vss sky130_fd_pr__res_high_po w=1 l=7.5
xrm2 nm nr vss sky130_fd_pr__res_high_po w=1 l=7.5
xset nr vg vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* loop amplifier: lvt pmos inputs, because s2 sits near 0.5 V when slow and cold
xat ot pt vdd vdd sky130_fd_pr__pfet_01v8 w=2.06 l=1 nf=1 ad=0.5974 as=0.5974 pd=4.7 ps=4.7
xap od nr ot vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xan vg s2 ot vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xad od od vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xao vg od vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcc vg vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* start-up: inject into vg until the trimmed current passes half its value
* The replica loop also has a stable state near 16% of the master current, so the
* threshold is set by a resistor, not by vg, and sits well above that state.
xsi1 sdb sd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsi2 sdb sd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* strong enough to overrule the loop amplifier at any corner
xsu vg sdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsd sd vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsr su sd vss sky130_fd_pr__res_high_po w=0.35 l=280
xsp su en_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim stage 1: pmos legs 26 + n, n = trim0 + 2*trim1
xm1 p1 vg vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xp1 p1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=1 nf=2 ad=1.885 as=3.77 pd=13.58 ps=27.16
xq0 d2 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=1 nf=2 ad=1.885 as=3.77 pd=13.58 ps=27.16
xq1 q1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xk1 q1 trim0 d2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq2 q2 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk2 q2 trim1 d2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim stage 2: nmos legs 1 + 0.155*trim2 + 0.385*trim3
xd2 d2 d2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr0 pt d2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr1 u1 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.62 l=1 nf=1 ad=0.1798 as=0.1798 pd=1.82 ps=1.82
xj1 pt trim2 u1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr2 u2 d2 vss vss sky130_fd_pr__nfet_01v8 w=1.54 l=1 nf=1 ad=0.4466 as=0.4466 pd=3.66 ps=3.66
xj2 pt trim3 u2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trimmed current, 48.5 uA at mid trim
xpt pt pt vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* bias lines, 10 uA each at mid trim
xon1 vbn pt vdd vdd sky130_fd_pr__pfet_01v8 w=2.06 l=1 nf=1 ad=0.5974 as=0.5974 pd=4.7 ps=4.7
xdn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoc1 vbc pt vdd vdd sky130_fd_pr__pfet_01v8 w=2.06 l=1 nf=1 ad=0.5974 as=0.5974 pd=4.7 ps=4.7
* long diode puts vbc one overdrive above vbn, to hold the source's bottom device just in saturation
xdc vbc vbc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xot1 vbt pt vdd vdd sky130_fd_pr__pfet_01v8 w=2.06 l=1 nf=1 ad=0.5974 as=0.5974 pd=4.7 ps=4.7
xdt vbt vbt vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xol1 vbl pt vdd vdd sky130_fd_pr__pfet_01v8 w=2.06 l=1 nf=1 ad=0.5974 as=0.5974 pd=4.7 ps=4.7
xdl vbl vbl vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* disable: every bias line to its off rail
xz1 vg en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xz2 sd en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xz3 vbn en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xz4 vbc en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xz5 vbt en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xz6 vbl en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xz7 p1 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xz8 pt en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xz9 d2 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* estimated wire loads
cw1 nr vss 5f
cw2 s2 vss 10f
cw3 rd vss 10f
cw4 vg vss 5f
cw5 pt vss 5f
.ends hogback_ref
