hogback frequency from -40 C to 125 C
.include $ROOT/spice/hogback_vco.spice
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

* one run at each temperature, at the corner's process and supply
option temp=-40
tran 10p 700n 500n 20p
wrdata drift_m40.txt v(clk_p) v(vdd)

option temp=0
tran 10p 700n 500n 20p
wrdata drift_0.txt v(clk_p) v(vdd)

option temp=27
tran 10p 700n 500n 20p
wrdata drift_27.txt v(clk_p) v(vdd)

option temp=85
tran 10p 700n 500n 20p
wrdata drift_85.txt v(clk_p) v(vdd)

option temp=125
tran 10p 700n 500n 20p
wrdata drift_125.txt v(clk_p) v(vdd)

* measurement windows, read by measure.py
echo temp_m40 drift_m40.txt 540n 700n > windows.txt
echo temp_0 drift_0.txt 540n 700n >> windows.txt
echo temp_27 drift_27.txt 540n 700n >> windows.txt
echo temp_85 drift_85.txt 540n 700n >> windows.txt
echo temp_125 drift_125.txt 540n 700n >> windows.txt
.endc
.end
