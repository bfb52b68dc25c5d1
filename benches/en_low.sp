hogback held off by enable low with the supply up
.include stimulus.inc

* enable held low
.param en_on=0

* The current is taken from a transient, because an operating point that fails falls back to a
* transient one silently.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk_p) v(clk_n) v(vdd) i(vsupply)
tran 10p 300n 150n 20p
wrdata en_low.txt v(clk_p) v(clk_n) v(vdd) i(vsupply)

* measurement window, read by measure.py
echo held en_low.txt 200n 300n > windows.txt
.endc
.end
