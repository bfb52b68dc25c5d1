hogback frequency 1 us after enable, from power-up and after a 20 ns enable pulse
.include $ROOT/spice/hogback_vco.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies, trim code 8, enable at 20 ns and low again from 1420 ns to 1440 ns
vsupply vdd 0 {vdd}
vload vdd_load 0 {vdd}
ven en 0 pwl(0 0 20n 0 20.1n {vdd} 1420n {vdd} 1420.1n 0 1440n 0 1440.1n {vdd})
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

* clock loads
xload_p clk_p 0 0 vdd_load vdd_load load_p sky130_fd_sc_hd__inv_4
xload_n clk_n 0 0 vdd_load vdd_load load_n sky130_fd_sc_hd__inv_4
cload_p load_p 0 2f
cload_n load_n 0 2f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk_p) v(vdd)
tran 10p 2800n 1000n 20p
wrdata startup.txt v(clk_p) v(vdd)

* a few cycles from 1 us after each rising edge of en, then the settled frequency
echo enable_early startup.txt 1020n 1080n > windows.txt
echo enable_settled startup.txt 1250n 1400n >> windows.txt
echo enable_early_again startup.txt 2440n 2500n >> windows.txt
echo enable_settled_again startup.txt 2650n 2800n >> windows.txt
.endc
.end
