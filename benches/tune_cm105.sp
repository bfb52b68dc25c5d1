hogback tuning sweep over the whole input range at 1.05 V common mode
.include tune_sweep.inc
.param vcm=1.05 tune_from=-0.9 tune_to=0.9
.end
