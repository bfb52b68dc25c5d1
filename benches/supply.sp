hogback frequency at 1.62 V and 1.98 V
.include stimulus.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk_p) v(vdd)

* low supply
alterparam vdd=1.62
reset
tran 10p 700n 500n 50p
wrdata supply_162.txt v(clk_p) v(vdd)

* high supply
alterparam vdd=1.98
reset
tran 10p 700n 500n 50p
wrdata supply_198.txt v(clk_p) v(vdd)

* measurement windows, read by measure.py
echo vdd_162 supply_162.txt 540n 700n > windows.txt
echo vdd_198 supply_198.txt 540n 700n >> windows.txt
.endc
.end
