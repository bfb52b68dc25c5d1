hogback frequency 1 us after a 0.5 ns enable glitch from a standard inverter
.include $ROOT/benches/harness.inc

* en from a sky130_fd_sc_hd__inv_2 on the load supply: its input falls at 20 ns, enabling
* the macro, and is high for 0.5 ns (at half supply) from 1320 ns. The inverter stretches
* the pulse: en is below half supply for 0.66 to 0.70 ns at tt and slow (en_low_ps).
.param glitch_at=1320n glitch_width=0.5n
ven_in en_in 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 {glitch_at-0.05n} 0 {glitch_at+0.05n} {vdd}
+ {glitch_at+glitch_width-0.05n} {vdd} {glitch_at+glitch_width+0.05n} 0)
xen_drive en_in 0 0 vdd_load vdd_load en sky130_fd_sc_hd__inv_2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk_p) v(clk_n) v(vdd) v(en)
tran 10p 2400n 1000n 50p
* the glitch as the macro sees it: en below half supply
let unset = 1.2345e33
let en_down = unset
let en_up = unset
meas tran en_down when v(en)=0.9 fall=1 from=1000n
meas tran en_up when v(en)=0.9 rise=1 from=1000n
let en_low_ps = 1e12*(en_up - en_down)
print en_low_ps
wrdata en_glitch.txt v(clk_p) v(clk_n) v(vdd)

* a few cycles from 1 us after en rises again, and the settled frequency before the glitch
echo enable_early en_glitch.txt 1020n 1080n > windows.txt
echo enable_settled en_glitch.txt 1200n 1300n >> windows.txt
echo enable_early_again en_glitch.txt 2320n 2380n >> windows.txt
.endc
.end
