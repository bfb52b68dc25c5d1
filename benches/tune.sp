hogback tuning sweep at 0.95 V common mode
.include tune_sweep.inc
.param vcm=0.95 tune_from=-0.3 tune_to=0.3
.end
