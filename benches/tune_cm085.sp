hogback tuning sweep at 0.85 V common mode
.param vcm=0.85
.include tune_sweep.inc
.end
