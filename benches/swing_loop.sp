hogback swing loop gain with the reference loop running, opened at vbl, trim codes 0, 8 and 15, and start-up after enable
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vinject=1 iinject=0 code=8 step=0

vsupply vdd 0 {vdd}
* en is high throughout the ac runs, and steps up at 50 ns in the start-up run (step = 1): an
* operating point that falls back to ngspice's transient ramp reads the pwl at t = 0
ven en 0 dc {vdd} pwl(0 {vdd*(1-step)} 50n {vdd*(1-step)} 50.1n {vdd})
vtrim3 trim3 0 {vdd*floor(code/8)}
vtrim2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim0 trim0 0 {vdd*(code-2*floor(code/2))}

* The amplifier's output vbl_amp and the line vbl meet through vopen, a short at dc and in
* the transient. The first ac run injects a voltage there, the second a current into vbl,
* and the post script combines the two ratios (Tian's method): near crossover the
* amplifier's side (its output cap and zero network) and the line's gates have comparable
* impedances, so the voltage ratio alone overstates the margin.
xref vdd 0 en trim0 trim1 trim2 trim3 vbn vbc vbl vbt vbl_amp vg vg hogback_ref
vopen vbl vbl_amp dc 0 ac {vinject}
iinject 0 vbl dc 0 ac {iinject}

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
foreach code 0 8 15
  alterparam code=$code
  alterparam vinject=1
  alterparam iinject=0
  reset
  ac dec 40 1k 10g
  let tv_re = real(-v(vbl_amp)/v(vbl))
  let tv_im = imag(-v(vbl_amp)/v(vbl))
  wrdata swing_loop_v_{$code}.txt tv_re tv_im
  alterparam vinject=0
  alterparam iinject=1
  reset
  ac dec 40 1k 10g
  let ti_re = real(i(vopen))
  let ti_im = imag(i(vopen))
  wrdata swing_loop_i_{$code}.txt ti_re ti_im
end
* start-up at mid trim
alterparam code=8
alterparam iinject=0
alterparam step=1
reset
tran 1n 1.5u 0 1n
let vflip = v(xref.s1)-v(xref.s2)
wrdata swing_start.txt vflip
.endc
.end
