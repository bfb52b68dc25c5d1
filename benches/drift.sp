hogback frequency from -40 C to 125 C
.include stimulus.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk_p) v(vdd)

* one run at each temperature, at the corner's process and supply
option temp=-40
tran 10p 700n 500n 50p
wrdata drift_m40.txt v(clk_p) v(vdd)

option temp=0
tran 10p 700n 500n 50p
wrdata drift_0.txt v(clk_p) v(vdd)

option temp=27
tran 10p 700n 500n 50p
wrdata drift_27.txt v(clk_p) v(vdd)

option temp=85
tran 10p 700n 500n 50p
wrdata drift_85.txt v(clk_p) v(vdd)

option temp=125
tran 10p 700n 500n 50p
wrdata drift_125.txt v(clk_p) v(vdd)

* measurement windows, read by measure.py
echo temp_m40 drift_m40.txt 540n 700n > windows.txt
echo temp_0 drift_0.txt 540n 700n >> windows.txt
echo temp_27 drift_27.txt 540n 700n >> windows.txt
echo temp_85 drift_85.txt 540n 700n >> windows.txt
echo temp_125 drift_125.txt 540n 700n >> windows.txt
.endc
.end
