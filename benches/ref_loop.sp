hogback reference loop phase margin from its closed-loop step response
.include $ROOT/spice/hogback_vco.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param step=0
vsupply vdd 0 {vdd}
ven en 0 pwl(0 0 20n 0 20.1n {vdd})
vtrim3 trim3 0 {vdd}
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vtune_p_source tune_p_source 0 0.95
vtune_n_source tune_n_source 0 0.95
rtune_p tune_p_source vtune_p 10k
rtune_n tune_n_source vtune_n 10k

xvco vdd 0 en vtune_p vtune_n trim0 trim1 trim2 trim3 clk_p clk_n hogback_vco
xload_p clk_p 0 0 vdd vdd load_p sky130_fd_sc_hd__inv_4
xload_n clk_n 0 0 vdd vdd load_n sky130_fd_sc_hd__inv_4

* 1 uA into the bottom of R, about 3% of the master current
istep 0 xvco.xref.nr pwl(0 0 620n 0 621n {step})

* The core's ripple on vg is the same in both runs, so the difference of the
* two runs is the loop's own step response.
.option interp
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xvco.xref.vg)
tran 20p 900n 500n 20p
let vg_base = v(xvco.xref.vg)
alterparam step=1u
reset
tran 20p 900n 500n 20p
let vg_step = v(xvco.xref.vg)
let vg_base = tran1.vg_base
wrdata ref_loop.txt vg_base vg_step
echo 621e-9 > step_time.txt
.endc
.end
