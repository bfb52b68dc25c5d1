hogback reference loop gain with the swing loop running, opened at the master's gate, trim codes 0, 8 and 15
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vinject=1 iinject=0 code=8

vsupply vdd 0 {vdd}
ven en 0 {vdd}
vtrim3 trim3 0 {vdd*floor(code/8)}
vtrim2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim0 trim0 0 {vdd*(code-2*floor(code/2))}

* The amplifier's output vg_amp and the gates on vg meet through vopen, a short at dc. The
* first ac run injects a voltage there, the second a current into vg, and the post script
* combines the two ratios (Tian's method), because the amplifier's output is a current source
* and the gates are capacitive, so neither side is an ideal break.
* vbl_amp is tied to vbl as in the top cell, so the swing loop runs while this loop is
* measured.
xref vdd 0 en trim0 trim1 trim2 trim3 vbn vbc vbl vbt vbl vg vg_amp hogback_ref
vopen vg vg_amp dc 0 ac {vinject}
iinject 0 vg dc 0 ac {iinject}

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
  let tv_re = real(-v(vg_amp)/v(vg))
  let tv_im = imag(-v(vg_amp)/v(vg))
  wrdata ref_loop_v_{$code}.txt tv_re tv_im
  alterparam vinject=0
  alterparam iinject=1
  reset
  ac dec 40 1k 10g
  let ti_re = real(i(vopen))
  let ti_im = imag(i(vopen))
  wrdata ref_loop_i_{$code}.txt ti_re ti_im
end
.endc
.end
