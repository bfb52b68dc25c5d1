hogback frequency 1 us after enable, from power-up and after a 20 ns enable pulse
.include stimulus.inc

* enable low again from 1320 ns to 1340 ns
.param en_drop=1320n en_width=20n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk_p) v(vdd)
tran 10p 2400n 1000n 50p
wrdata startup.txt v(clk_p) v(vdd)

* a few cycles from 1 us after each rising edge of en, and the settled frequency before the pulse
echo enable_early startup.txt 1020n 1080n > windows.txt
echo enable_settled startup.txt 1200n 1300n >> windows.txt
echo enable_early_again startup.txt 2340n 2400n >> windows.txt
.endc
.end
