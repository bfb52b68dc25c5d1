hogback reference loop gain, opened at the master's gate by voltage and current injection
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vinject=1 iinject=0

vsupply vdd 0 {vdd}
ven en 0 {vdd}
vtrim3 trim3 0 {vdd}
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* The amplifier's output vg_amp and the gates on vg meet through vopen, a short at dc. The
* first ac run injects a voltage there, the second a current into vg, and the post script
* combines the two ratios (Tian's method), because the amplifier's output is a current source
* and the gates are capacitive, so neither side is an ideal break.
xref vdd 0 en trim0 trim1 trim2 trim3 vbn vbc vbl vbt vbl_amp vg vg_amp hogback_ref
vopen vg vg_amp dc 0 ac {vinject}
iinject 0 vg dc 0 ac {iinject}

* The swing loop also passes through vg. It is held open in ac, with vbl at its own dc level,
* so that the loop gain is the reference loop's alone: the swing loop's own margin is
* measured with this loop closed (swing_loop), and together the two give the closed-loop poles.
lhold vbl_amp vbl 1g
chold vbl 0 1

* gate loads of the bias lines: core sources and replica, cascodes, tuning tails,
* the core's follower sinks and the buffer
cload_n vbn 0 400f
cload_c vbc 0 120f
cload_t vbt 0 500f
cload_l vbl 0 150f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac dec 40 1k 10g
let tv_re = real(-v(vg_amp)/v(vg))
let tv_im = imag(-v(vg_amp)/v(vg))
wrdata ref_loop_v.txt tv_re tv_im
alterparam vinject=0
alterparam iinject=1
reset
ac dec 40 1k 10g
let ti_re = real(i(vopen))
let ti_im = imag(i(vopen))
wrdata ref_loop_i.txt ti_re ti_im
.endc
.end
