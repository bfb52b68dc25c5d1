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
* sink of 14 line units, half the core's on current at zero tuning
xrs rd vbc ry vss sky130_fd_pr__nfet_01v8 w=14 l=0.5 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xrb ry vbn vss vss sky130_fd_pr__nfet_01v8 w=28 l=1 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74

* on device: two fingers of the pair, 3/4 of its 2I density, which offsets part of R's drift
xon vdd vdd s1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* switching device: the pair's own size at its trip current
xsw vdd rd s2 vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xss s2 vbc sy vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.5 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xsb sy vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* Vflip across R sets the master current
xrm1 s1 nm vss sky130_fd_pr__res_high_po w=1 l=6.65
xrm2 nm nr vss sky130_fd_pr__res_high_po w=1 l=6.65
xset nr vg vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* loop amplifier: lvt pmos inputs, because s2 sits near 0.5 V when slow and cold
* tail from stage 1, 10 uA
xat ot p1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=17.1 l=6 nf=1 ad=4.959 as=4.959 pd=34.78 ps=34.78
xap od nr ot vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xan vg s2 ot vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xad od od vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xao vg od vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcc vg vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* start-up: inject into vg until the master current passes about half its value
* The replica loop also has a stable state near 16% of the master current, so the
* threshold compares a copy of the master with a resistor's current, well above that state.
xsi1 sdb sd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsi2 sdb sd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* strong enough to overrule the loop amplifier at any corner
xsu vg sdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsd sd vg vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=2 nf=1 ad=1.827 as=1.827 pd=13.18 ps=13.18
xsr su sd vss sky130_fd_pr__res_high_po w=0.35 l=280
xsp su en_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim stage 1: nmos legs 26 + n on the master's gate, n = trim0 + 2*trim1
* Their drains and the master's both sit one drop below vdd, so the copy holds over supply.
xm1 p1 vg vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xm1a p1 vg k1 vss sky130_fd_pr__nfet_01v8 w=0.77 l=2 nf=1 ad=0.2233 as=0.2233 pd=2.12 ps=2.12
xk1 k1 trim0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm1b p1 vg k2 vss sky130_fd_pr__nfet_01v8 w=1.54 l=2 nf=1 ad=0.4466 as=0.4466 pd=3.66 ps=3.66
xk2 k2 trim1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 p1 p1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=6 nf=2 ad=8.7 as=17.4 pd=60.58 ps=121.2

* trim stage 2: pmos legs 1 + 0.155*trim2 + 0.334*trim3 for each bias line, 9.6 uA at mid trim
* The trim3 weight keeps code 11 below code 12 (29*1.334 < 26*1.489). L = 6 keeps each
* line within about 1% from 1.62 to 1.98 V, the only place where a drain does not follow vdd.
xit2a trim2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xit2b trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xit3a trim3_b trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xit3b trim3_b trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* line cascodes: each leg's drain sits about 0.2 V under vdd at every supply, so the
* legs copy p1 without the channel-length error of a drain that moves with vdd
xqb qb qb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=17.1 l=6 nf=1 ad=4.959 as=4.959 pd=34.78 ps=34.78
xqr qb vpc vss sky130_fd_pr__res_high_po w=0.5 l=30
xqs vpc vg vss vss sky130_fd_pr__nfet_01v8 w=5.7 l=2 nf=1 ad=1.653 as=1.653 pd=11.98 ps=11.98
xkn vbn vpc mn vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xkc vbc vpc mc vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xkt vbt vpc mt vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xkl vbl vpc ml vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

xln0 mn p1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12.375 l=6 nf=1 ad=3.589 as=3.589 pd=25.33 ps=25.33
xln1 mn p1 hn1 vdd sky130_fd_pr__pfet_01v8_lvt w=1.92 l=6 nf=1 ad=0.5568 as=0.5568 pd=4.42 ps=4.42
xsn1 hn1 trim2_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln2 mn p1 hn2 vdd sky130_fd_pr__pfet_01v8_lvt w=4.14 l=6 nf=1 ad=1.201 as=1.201 pd=8.86 ps=8.86
xsn2 hn2 trim3_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

xlc0 mc p1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12.375 l=6 nf=1 ad=3.589 as=3.589 pd=25.33 ps=25.33
xlc1 mc p1 hc1 vdd sky130_fd_pr__pfet_01v8_lvt w=1.92 l=6 nf=1 ad=0.5568 as=0.5568 pd=4.42 ps=4.42
xsc1 hc1 trim2_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlc2 mc p1 hc2 vdd sky130_fd_pr__pfet_01v8_lvt w=4.14 l=6 nf=1 ad=1.201 as=1.201 pd=8.86 ps=8.86
xsc2 hc2 trim3_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* long diode puts vbc one overdrive above vbn, to hold the source's bottom device just in saturation
xdc vbc vbc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

xlt0 mt p1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12.375 l=6 nf=1 ad=3.589 as=3.589 pd=25.33 ps=25.33
xlt1 mt p1 ht1 vdd sky130_fd_pr__pfet_01v8_lvt w=1.92 l=6 nf=1 ad=0.5568 as=0.5568 pd=4.42 ps=4.42
xst1 ht1 trim2_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlt2 mt p1 ht2 vdd sky130_fd_pr__pfet_01v8_lvt w=4.14 l=6 nf=1 ad=1.201 as=1.201 pd=8.86 ps=8.86
xst2 ht2 trim3_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdt vbt vbt vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

xll0 ml p1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12.375 l=6 nf=1 ad=3.589 as=3.589 pd=25.33 ps=25.33
xll1 ml p1 hl1 vdd sky130_fd_pr__pfet_01v8_lvt w=1.92 l=6 nf=1 ad=0.5568 as=0.5568 pd=4.42 ps=4.42
xsl1 hl1 trim2_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xll2 ml p1 hl2 vdd sky130_fd_pr__pfet_01v8_lvt w=4.14 l=6 nf=1 ad=1.201 as=1.201 pd=8.86 ps=8.86
xsl2 hl2 trim3_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdl vbl vbl vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* disable: every bias line to its off rail
xz1 vg en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xz2 sd en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xz3 vbn en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xz4 vbc en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xz5 vbt en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xz6 vbl en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xz7 p1 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads
cw1 nr vss 5f
cw2 s2 vss 10f
cw3 rd vss 10f
cw4 vg vss 5f
.ends hogback_ref
