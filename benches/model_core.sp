hogback core with ideal timing sinks: flip voltage, capacitor slope and switching delay against current
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Ideal sinks stand in for the tuning stage here, so that the core's period law is measured alone,
* and c_load on each timing node stands for the tuning stage's drains. The node capacitance shifts the
* flip as much as it slows the ramp, so leaving it out of this bench and adding it to Cx in the
* law put the model 3.5% low.
* The first run holds sink_nominal for settle and then steps through sink_1 to sink_6, dwell each.
* The later runs hold one sink each at other temperatures and supplies, and at codes 0 and 15.
.param settle=450n dwell=60n c_load=30f
.param sink_nominal=80u sink_1=0 sink_2=16u sink_3=40u sink_4=80u sink_5=120u sink_6=160u
.param temp_a=-40 vdd_a=1.8 sink_a=80u
.param temp_b=125 vdd_b=1.8 sink_b=80u
.param temp_c=27 vdd_c=1.62 sink_c=80u
.param temp_d=27 vdd_d=1.98 sink_d=80u
.param temp_e=27 vdd_e=1.8 code_e=0 sink_e=50u
.param temp_f=27 vdd_f=1.8 code_f=15 sink_f=130u
.param code=8
.param bit3={floor(code/8)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit0={code-2*floor(code/2)}
.csparam temp_a={temp_a} vdd_a={vdd_a} sink_a={sink_a}
.csparam temp_b={temp_b} vdd_b={vdd_b} sink_b={sink_b}
.csparam temp_c={temp_c} vdd_c={vdd_c} sink_c={sink_c}
.csparam temp_d={temp_d} vdd_d={vdd_d} sink_d={sink_d}
.csparam temp_e={temp_e} vdd_e={vdd_e} code_e={code_e} sink_e={sink_e}
.csparam temp_f={temp_f} vdd_f={vdd_f} code_f={code_f} sink_f={sink_f}
.csparam settle={settle} stop={settle+6*dwell}

vsupply vdd 0 {vdd}
vload vdd_load 0 {vdd}
ven en 0 pwl(0 0 20n 0 20.1n {vdd})
etrim3 trim3 0 vdd 0 {bit3}
etrim2 trim2 0 vdd 0 {bit2}
etrim1 trim1 0 vdd 0 {bit1}
etrim0 trim0 0 vdd 0 {bit0}
xref vdd 0 en trim0 trim1 trim2 trim3 vbn vbc vbl vbt vbl vg vg hogback_ref
xcore vdd 0 en vbn vbc vbl xa xb outp outn hogback_core
xbuf vdd 0 en vbn outp outn clk_p clk_n hogback_buf
xload_p clk_p 0 0 vdd_load vdd_load load_p sky130_fd_sc_hd__inv_4
xload_n clk_n 0 0 vdd_load vdd_load load_n sky130_fd_sc_hd__inv_4
cload_p load_p 0 2f
cload_n load_n 0 2f
ctune_a xa 0 {c_load}
ctune_b xb 0 {c_load}

* sink staircase with 1 ns edges
isink_a xa 0 pwl(0 {sink_nominal} {settle} {sink_nominal}
+ {settle+1n} {sink_1} {settle+dwell} {sink_1}
+ {settle+1*dwell+1n} {sink_2} {settle+2*dwell} {sink_2}
+ {settle+2*dwell+1n} {sink_3} {settle+3*dwell} {sink_3}
+ {settle+3*dwell+1n} {sink_4} {settle+4*dwell} {sink_4}
+ {settle+4*dwell+1n} {sink_5} {settle+5*dwell} {sink_5}
+ {settle+5*dwell+1n} {sink_6})
isink_b xb 0 pwl(0 {sink_nominal} {settle} {sink_nominal}
+ {settle+1n} {sink_1} {settle+dwell} {sink_1}
+ {settle+1*dwell+1n} {sink_2} {settle+2*dwell} {sink_2}
+ {settle+2*dwell+1n} {sink_3} {settle+3*dwell} {sink_3}
+ {settle+3*dwell+1n} {sink_4} {settle+4*dwell} {sink_4}
+ {settle+4*dwell+1n} {sink_5} {settle+5*dwell} {sink_5}
+ {settle+5*dwell+1n} {sink_6})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xa) v(xb) v(outp) v(outn) v(clk_p)
let start = settle - 60n

* staircase at the corner
tran 10p $&stop $&start 50p
wrdata core_steps.txt v(xa) v(xb) v(outp) v(outn) v(clk_p)

* one level each at two other temperatures, the two other supplies, and codes 0 and 15
* Each run stops at the end of the first level, so only sink_nominal matters.
let start = settle - 50n
alterparam sink_nominal=$&sink_a
alterparam vdd=$&vdd_a
reset
option temp=$&temp_a
tran 10p $&settle $&start 50p
wrdata core_a.txt v(xa) v(xb) v(outp) v(outn) v(clk_p)

alterparam sink_nominal=$&sink_b
alterparam vdd=$&vdd_b
reset
option temp=$&temp_b
tran 10p $&settle $&start 50p
wrdata core_b.txt v(xa) v(xb) v(outp) v(outn) v(clk_p)

alterparam sink_nominal=$&sink_c
alterparam vdd=$&vdd_c
reset
option temp=$&temp_c
tran 10p $&settle $&start 50p
wrdata core_c.txt v(xa) v(xb) v(outp) v(outn) v(clk_p)

alterparam sink_nominal=$&sink_d
alterparam vdd=$&vdd_d
reset
option temp=$&temp_d
tran 10p $&settle $&start 50p
wrdata core_d.txt v(xa) v(xb) v(outp) v(outn) v(clk_p)

alterparam sink_nominal=$&sink_e
alterparam vdd=$&vdd_e
alterparam code=$&code_e
reset
option temp=$&temp_e
tran 10p $&settle $&start 50p
wrdata core_e.txt v(xa) v(xb) v(outp) v(outn) v(clk_p)

alterparam sink_nominal=$&sink_f
alterparam vdd=$&vdd_f
alterparam code=$&code_f
reset
option temp=$&temp_f
tran 10p $&settle $&start 50p
wrdata core_f.txt v(xa) v(xb) v(outp) v(outn) v(clk_p)
.endc
.end
