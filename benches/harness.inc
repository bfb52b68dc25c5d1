* supplies, trim, tuning, the macro and its clock loads of the whole-oscillator benches
* stimulus.inc adds the enable source; a bench that drives en its own way includes this alone.
.include $ROOT/spice/hogback_vco.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Defaults. A bench sets its own values with a .param after this include, because the last
* .param of a name wins.
.param code=8
.param vcm=0.95 dtune=0
.param ramp=0 ramp_time=1u

* trim bits of code
.param bit3={floor(code/8)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit0={code-2*floor(code/2)}

* supplies
* With ramp = 1 the supplies rise from 0 over ramp_time, and the trim bits follow them.
vsupply vdd 0 pwl(0 {vdd*(1-ramp)} {ramp_time} {vdd})
vload vdd_load 0 pwl(0 {vdd*(1-ramp)} {ramp_time} {vdd})

* trim code
vtrim3 trim3 0 pwl(0 {bit3*vdd*(1-ramp)} {ramp_time} {bit3*vdd})
vtrim2 trim2 0 pwl(0 {bit2*vdd*(1-ramp)} {ramp_time} {bit2*vdd})
vtrim1 trim1 0 pwl(0 {bit1*vdd*(1-ramp)} {ramp_time} {bit1*vdd})
vtrim0 trim0 0 pwl(0 {bit0*vdd*(1-ramp)} {ramp_time} {bit0*vdd})

* tuning through 10 kohm
* These are dc sources for op and ac. A staircase replaces them with alter @vtune_p_source[pwl].
vtune_p_source tune_p_source 0 {vcm+dtune/2}
vtune_n_source tune_n_source 0 {vcm-dtune/2}
rtune_p tune_p_source vtune_p 10k
rtune_n tune_n_source vtune_n 10k

xvco vdd 0 en vtune_p vtune_n trim0 trim1 trim2 trim3 clk_p clk_n hogback_vco

* clock loads, on their own supply so that vsupply carries the macro alone
xload_p clk_p 0 0 vdd_load vdd_load load_p sky130_fd_sc_hd__inv_4
xload_n clk_n 0 0 vdd_load vdd_load load_n sky130_fd_sc_hd__inv_4
cload_p load_p 0 2f
cload_n load_n 0 2f
