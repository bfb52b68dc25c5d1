hogback tuning stage: steered current against the differential input, and its load on the timing node
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param vcm=0.95 probe_x=1.0

.param vbt=0.7

* The tails' bias is held at the level that the reference gives at code 8, read from its own bench.
* With the reference in the deck every sweep point needed gmin stepping, 0.4 s a point.
vsupply vdd 0 {vdd}
vbias vbt 0 {vbt}
xtune vdd 0 vtune_p vtune_n vbt xa xb hogback_tune

* timing nodes held at a level of the core's ramp
vxa xa 0 dc {probe_x} ac 1
vxb xb 0 {probe_x}

* differential input through the 10 kohm sources
vdiff diff 0 0
etune_p tune_p_source 0 vol='vcm+v(diff)/2'
etune_n tune_n_source 0 vol='vcm-v(diff)/2'
rtune_p tune_p_source vtune_p 10k
rtune_n tune_n_source vtune_n 10k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* one sweep at each timing-node level
alter vxa dc=0.8
alter vxb dc=0.8
dc vdiff -0.9 0.9 0.025
let i_steer = -i(vxa)
wrdata tune_low.txt i_steer

alter vxa dc=1.0
alter vxb dc=1.0
dc vdiff -0.9 0.9 0.025
let i_steer = -i(vxa)
wrdata tune_mid.txt i_steer

alter vxa dc=1.2
alter vxb dc=1.2
dc vdiff -0.9 0.9 0.025
let i_steer = -i(vxa)
wrdata tune_high.txt i_steer

* capacitance of one timing node at 100 MHz, at zero input
alter vxa dc=1.0
alter vxb dc=1.0
ac lin 1 100meg 100meg
let c_node = abs(imag(i(vxa)))/(2*pi*100e6)
echo c_node $&c_node > tune_load.txt
.endc
.end
