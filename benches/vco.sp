hogback whole oscillator at zero tuning and mid trim
.include stimulus.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk_p) v(clk_n) v(vdd) i(vsupply)
tran 10p 700n 400n 50p
wrdata vco.txt v(clk_p) v(clk_n) v(vdd) i(vsupply)

* measurement window, read by measure.py
echo run vco.txt 450n 700n > windows.txt
.endc
.end
