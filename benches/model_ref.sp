hogback reference currents and replica Vflip against trim code, supply and temperature
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param probe_x=1.0 probe_tail=0.3

* en and the trim bits follow vdd, and the bits follow vcode
vsupply vdd 0 {vdd}
ven en vdd 0
vcode code 0 8
btrim3 trim3 0 v=v(vdd)*floor(v(code)/8+1e-3)
btrim2 trim2 0 v=v(vdd)*(floor(v(code)/4+1e-3)-2*floor(v(code)/8+1e-3))
btrim1 trim1 0 v=v(vdd)*(floor(v(code)/2+1e-3)-2*floor(v(code)/4+1e-3))
btrim0 trim0 0 v=v(vdd)*(floor(v(code)+1e-3)-2*floor(v(code)/2+1e-3))
xref vdd 0 en trim0 trim1 trim2 trim3 vbn vbc vbl vbt vbl vg vg hogback_ref

* probe loads: one core timing source and one tuning half tail, as drawn in their blocks
* The drains sit at the timing node's and the tail node's mean levels.
xsource probe_source vbc source_mid 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource_base source_mid vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vprobe_source probe_source 0 {probe_x}
xtail probe_tail vbt 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
vprobe_tail probe_tail 0 {probe_tail}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* trim codes, then supply, at the corner's temperature
dc vcode 0 15 1
let i_unit = -i(vprobe_source)
let i_tail = -i(vprobe_tail)
let vflip = v(xref.s1)-v(xref.s2)
wrdata ref_trim.txt i_unit i_tail vflip

* the tails' bias at code 8, for the tuning stage's bench
let vbt_8 = v(vbt)[8]
echo vbt $&vbt_8 > ref_vbt.txt

dc vsupply 1.62 1.98 0.06
let i_unit = -i(vprobe_source)
let i_tail = -i(vprobe_tail)
let vflip = v(xref.s1)-v(xref.s2)
wrdata ref_supply.txt i_unit i_tail vflip

* temperature, code 8
dc temp -40 125 15
let i_unit = -i(vprobe_source)
let i_tail = -i(vprobe_tail)
let vflip = v(xref.s1)-v(xref.s2)
wrdata ref_temperature.txt i_unit i_tail vflip
.endc
.end
