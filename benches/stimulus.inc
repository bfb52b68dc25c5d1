* supplies, enable, trim, tuning and clock loads of the whole-oscillator benches
.include $ROOT/benches/harness.inc

* Defaults. A bench sets its own values with a .param after this include, because the last
* .param of a name wins.
.param en_initial=0 en_rise=20n en_on=1
.param en_drop=1 en_width=20n

* enable, following the supplies when ramp = 1
* en steps to en_on at en_rise, and drops for en_width at en_drop (1 s, after any run, unless set).
ven_step en en_ramp pwl(0 {en_initial*vdd*(1-ramp)} {en_rise} {en_initial*vdd*(1-ramp)}
+ {en_rise+0.1n} {en_on*vdd*(1-ramp)} {en_drop} {en_on*vdd*(1-ramp)} {en_drop+0.1n} 0
+ {en_drop+en_width} 0 {en_drop+en_width+0.1n} {en_on*vdd*(1-ramp)})
ven_ramp en_ramp 0 pwl(0 0 {ramp_time} {vdd*ramp})

