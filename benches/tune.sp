hogback tuning sweep at 0.95 V common mode
.param vcm=0.95
.include tune_sweep.inc
.end
