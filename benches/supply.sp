hogback frequency at 1.62 V and 1.98 V, at the corner's temperature and at -40 and 125 C
.include stimulus.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk_p) v(vdd)

* corner's own temperature
alterparam vdd=1.62
reset
tran 10p 700n 500n 50p
wrdata supply_162.txt v(clk_p) v(vdd)

alterparam vdd=1.98
reset
tran 10p 700n 500n 50p
wrdata supply_198.txt v(clk_p) v(vdd)

* both temperature ends at the corner's process, because a PLL sees every supply at every
* temperature. reset restores the corner's temperature, so each run sets its own after it.
alterparam vdd=1.62
reset
option temp=-40
tran 10p 700n 500n 50p
wrdata supply_162_m40.txt v(clk_p) v(vdd)

alterparam vdd=1.98
reset
option temp=-40
tran 10p 700n 500n 50p
wrdata supply_198_m40.txt v(clk_p) v(vdd)

alterparam vdd=1.62
reset
option temp=125
tran 10p 700n 500n 50p
wrdata supply_162_125.txt v(clk_p) v(vdd)

alterparam vdd=1.98
reset
option temp=125
tran 10p 700n 500n 50p
wrdata supply_198_125.txt v(clk_p) v(vdd)

* measurement windows, read by measure.py
echo vdd_162 supply_162.txt 540n 700n > windows.txt
echo vdd_198 supply_198.txt 540n 700n >> windows.txt
echo vdd_162_m40 supply_162_m40.txt 540n 700n >> windows.txt
echo vdd_198_m40 supply_198_m40.txt 540n 700n >> windows.txt
echo vdd_162_125 supply_162_125.txt 540n 700n >> windows.txt
echo vdd_198_125 supply_198_125.txt 540n 700n >> windows.txt
.endc
.end
