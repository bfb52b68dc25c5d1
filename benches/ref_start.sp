hogback reference start-up after enable, after an enable pulse and after a slow supply ramp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ramp = 0: vdd up, en rises at 50 ns, drops for 20 ns at 1.5 us
* ramp = 1: en tied to vdd, vdd ramps from 0 over 10 us
.param ramp=0
vsupply vdd 0 pwl(0 {vdd*(1-ramp)} 10u {vdd})
ven_step en en_ramp pwl(0 0 50n 0 50.1n {vdd*(1-ramp)} 1.5u {vdd*(1-ramp)} 1.5001u 0 1.52u 0 1.5201u {vdd*(1-ramp)})
ven_ramp en_ramp 0 pwl(0 0 10u {vdd*ramp})
vtrim3 trim3 0 {vdd}
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

xref vdd 0 en trim0 trim1 trim2 trim3 vbn vbc vbl vbt vbl vg vg hogback_ref

* gate loads of the bias lines: core sources and replica, cascodes, tuning tails,
* followers of the core and the buffer
cload_n vbn 0 350f
cload_c vbc 0 120f
cload_t vbt 0 500f
cload_l vbl 0 60f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xref.s1) v(xref.nr) v(vdd)
tran 1n 3u 0 1n
let imaster = v(xref.s1)-v(xref.nr)
wrdata ref_start_enable.txt imaster v(vdd)
alterparam ramp=1
reset
tran 2n 12u 0 2n
let imaster = v(xref.s1)-v(xref.nr)
wrdata ref_start_ramp.txt imaster v(vdd)
.endc
.end
