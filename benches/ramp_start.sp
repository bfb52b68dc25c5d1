hogback start-up with enable tied to a slowly rising supply
.include stimulus.inc

* The supply ramps over 1 us, which is slow against the reference's 300 ns settling and every faster
* node, and keeps the run near 2 us. en and the trim bits follow the ramp.
.param ramp=1 ramp_time=1u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk_p) v(clk_n) v(vdd)
tran 10p 2u 1.4u 50p
wrdata ramp_start.txt v(clk_p) v(clk_n) v(vdd)

* measurement windows, read by measure.py
echo ramp_early ramp_start.txt 1.5u 1.65u > windows.txt
echo ramp_settled ramp_start.txt 1.85u 2u >> windows.txt
.endc
.end
