hogback reference master current and replica flip over temperature
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vsupply vdd 0 {vdd}
ven en 0 {vdd}
vtrim3 trim3 0 {vdd}
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
xref vdd 0 en trim0 trim1 trim2 trim3 vbn vbc vbl vbt vbl vg vg hogback_ref

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc temp -40 125 5
let vflip = v(xref.s1)-v(xref.s2)
let vr = v(xref.s1)-v(xref.nr)
let vsw = v(vdd)-v(xref.rd)
wrdata ref_temp.txt vflip vr vsw
.endc
.end
