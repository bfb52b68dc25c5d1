hogback oscillator with the drawn core: zero tuning and mid trim
.include $ROOT/spice/hogback_vco.spice
.include $ROOT/spice/hogback_ref.spice
.include $ROOT/spice/hogback_tune.spice
.include $ROOT/spice/hogback_buf.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies, enable and trim code 8
vsupply vdd 0 {vdd}
vload vdd_load 0 {vdd}
ven en 0 pwl(0 0 20n 0 20.1n {vdd})
vtrim3 trim3 0 pwl(0 0 2n 0 2.1n {vdd})
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* zero tuning through 10 kohm
vtune_p_source tune_p_source 0 0.95
vtune_n_source tune_n_source 0 0.95
rtune_p tune_p_source vtune_p 10k
rtune_n tune_n_source vtune_n 10k

xvco vdd 0 en vtune_p vtune_n trim0 trim1 trim2 trim3 clk_p clk_n hogback_vco

* clock loads, on their own supply so that vsupply carries the macro alone
xload_p clk_p 0 0 vdd_load vdd_load load_p sky130_fd_sc_hd__inv_4
xload_n clk_n 0 0 vdd_load vdd_load load_n sky130_fd_sc_hd__inv_4
cload_p load_p 0 2f
cload_n load_n 0 2f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk_p) v(clk_n) v(vdd) i(vsupply)
tran 10p 980n 500n 20p
wrdata vco.txt v(clk_p) v(clk_n) v(vdd) i(vsupply)

* measurement window, read by measure.py
echo run vco.txt 540n 980n > windows.txt
.endc
.end
