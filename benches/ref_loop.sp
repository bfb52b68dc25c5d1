hogback reference loop phase margin from its closed-loop step response
.include stimulus.inc
.param step=0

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
