hogback period jitter estimate from .noise of the timing node at its switching point
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vsupply vdd 0 {vdd}
ven en 0 {vdd}
vtrim3 trim3 0 {vdd}
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vtune_p_source tune_p_source 0 0.95
vtune_n_source tune_n_source 0 0.95
rtune_p tune_p_source vtune_p 10k
rtune_n tune_n_source vtune_n 10k

xref vdd 0 en trim0 trim1 trim2 trim3 vbn vbc vbl vbt vbl vg vg hogback_ref
xcore vdd 0 en vbn vbc vbl xa xb outp outn hogback_core
xtune vdd 0 vtune_p vtune_n vbt xa xb hogback_tune

* The core is held at the instant side b trips: side a on, its drain at the
* replica's on level, and xb at the replica's switching-device source, so that
* the pair's b device runs at its trip current. The bench sources copy the
* replica's levels and carry no noise into the timing node.
bhold_p outp_hold 0 v = v(xref.rd)
bhold_s xb_hold 0 v = v(xref.s2)
vhold_p outp_hold outp 0
vhold_n outn 0 dc {vdd} ac 1
vhold_b xb_hold xb 0
vhold_a xa 0 {vdd-0.6}

* noise current into the timing node, as a voltage, by a noiseless sensor
hsense sense 0 vhold_b 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let itiming = i(vhold_b)
print itiming
wrdata jitter_op.txt itiming
noise v(sense) vhold_n dec 20 1e3 1e10
setplot noise1
wrdata jitter_noise.txt onoise_spectrum
.endc
.end
