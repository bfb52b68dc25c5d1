hogback oscillator over the tuning sweep in 50 mV steps, against the model
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/tune_sweep.inc
.param vcm=0.95 tune_from=-0.3 tune_to=0.3 tune_by=0.05 tune_settle=500n tune_step=115n tune_window=100n
.end
