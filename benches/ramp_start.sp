hogback start-up with enable tied to a slowly rising supply
.include $ROOT/spice/hogback_vco.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* The supply ramps over 1 us, which is slow against the reference's 300 ns settling and every faster
* node, and keeps the run near 2 us. en and trim3 are tied to the ramp.
vsupply vdd 0 pwl(0 0 1u {vdd})
vload vdd_load 0 pwl(0 0 1u {vdd})
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* zero tuning through 10 kohm
vtune_p_source tune_p_source 0 0.95
vtune_n_source tune_n_source 0 0.95
rtune_p tune_p_source vtune_p 10k
rtune_n tune_n_source vtune_n 10k

xvco vdd 0 vdd vtune_p vtune_n trim0 trim1 trim2 vdd clk_p clk_n hogback_vco

* clock loads
xload_p clk_p 0 0 vdd_load vdd_load load_p sky130_fd_sc_hd__inv_4
xload_n clk_n 0 0 vdd_load vdd_load load_n sky130_fd_sc_hd__inv_4
cload_p load_p 0 2f
cload_n load_n 0 2f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk_p) v(clk_n) v(vdd)
tran 10p 2u 1.4u 20p
wrdata ramp_start.txt v(clk_p) v(clk_n) v(vdd)

* measurement windows, read by measure.py
echo ramp_early ramp_start.txt 1.5u 1.65u > windows.txt
echo ramp_settled ramp_start.txt 1.85u 2u >> windows.txt
.endc
.end
