hogback tuning sweep at 1.05 V common mode
.param vcm=1.05
.include tune_sweep.inc
.end
