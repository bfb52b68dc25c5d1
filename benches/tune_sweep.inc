* tuning staircase shared by the tune benches, at common mode vcm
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

* differential steps of 0.1 V from -0.3 V, each through 10 kohm with 1 ns edges
vtune_p_source tune_p_source 0 pwl(0 {vcm-0.15}
+ 700n {vcm-0.15} 701n {vcm-0.10} 950n {vcm-0.10} 951n {vcm-0.05}
+ 1200n {vcm-0.05} 1201n {vcm} 1450n {vcm} 1451n {vcm+0.05}
+ 1700n {vcm+0.05} 1701n {vcm+0.10} 1950n {vcm+0.10} 1951n {vcm+0.15})
vtune_n_source tune_n_source 0 pwl(0 {vcm+0.15}
+ 700n {vcm+0.15} 701n {vcm+0.10} 950n {vcm+0.10} 951n {vcm+0.05}
+ 1200n {vcm+0.05} 1201n {vcm} 1450n {vcm} 1451n {vcm-0.05}
+ 1700n {vcm-0.05} 1701n {vcm-0.10} 1950n {vcm-0.10} 1951n {vcm-0.15})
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
tran 10p 2200n 500n 20p
wrdata tune.txt v(clk_p) v(vdd)

* the last 150 ns of each step
echo step_m300 tune.txt 550n 700n > windows.txt
echo step_m200 tune.txt 800n 950n >> windows.txt
echo step_m100 tune.txt 1050n 1200n >> windows.txt
echo step_0 tune.txt 1300n 1450n >> windows.txt
echo step_p100 tune.txt 1550n 1700n >> windows.txt
echo step_p200 tune.txt 1800n 1950n >> windows.txt
echo step_p300 tune.txt 2050n 2200n >> windows.txt
.endc
