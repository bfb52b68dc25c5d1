hogback core flip voltage against the reference, drain levels and clamp-gate settling
.include $ROOT/spice/hogback_vco.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xvco.xa) v(xvco.xb) v(xvco.outp) v(xvco.outn) v(xvco.xcore.ga) v(xvco.xref.s1) v(xvco.xref.s2) v(vdd)
tran 5p 800n 500n 5p
wrdata core_flip.txt v(xvco.xa) v(xvco.xb) v(xvco.outp) v(xvco.outn) v(xvco.xcore.ga) v(xvco.xref.s1) v(xvco.xref.s2) v(vdd)
.endc
.end
