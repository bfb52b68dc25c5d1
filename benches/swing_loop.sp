hogback swing loop: loop gain opened at vbl, and start-up after enable
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vsupply vdd 0 {vdd}
ven en 0 dc {vdd} pwl(0 0 50n 0 50.1n {vdd})
vtrim3 trim3 0 {vdd}
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* The amplifier's output and the line meet through vopen, which is a short at dc and in the
* transient and injects the test signal in ac. The line side is gates alone, so the ratio
* of the two sides is the loop gain.
xref vdd 0 en trim0 trim1 trim2 trim3 vbn vbc vbl vbt vbl_amp vg vg hogback_ref
vopen vbl vbl_amp dc 0 ac 1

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
let gain_re = real(-v(vbl_amp)/v(vbl))
let gain_im = imag(-v(vbl_amp)/v(vbl))
wrdata swing_ac.txt gain_re gain_im
tran 1n 1.5u 0 1n
let vflip = v(xref.s1)-v(xref.s2)
wrdata swing_start.txt vflip
.endc
.end
