hogback_buf start-up testbench
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vsw=0.35
.param rcore=2k
.param ramp=10u
.param running=0
.param inp_on=1
.param enlow=1

* supply and enable
* Static runs put the enable pulse past the end, so en simply follows the supply ramp.
vdd vdd 0 pwl(0 0 {ramp} {vdd})
ven en 0 pwl(0 0 {ramp} {vdd} {enlow} {vdd} {enlow+100p} 0 {enlow+20n} 0 {enlow+20.1n} {vdd})
ben_b en_b 0 v = v(vdd) - v(en)

* core drains
* Static runs hold one drain at its on level (inp when inp_on is 1), running ones alternate.
* The phase pulse starts after a static run ends, so that its edges set no breakpoints there.
vphase phase 0 pulse(0 1 {5n + (1 - running)*1} 150p 150p 4.85n 10n)
bsrcp srcp 0 v = max(v(vdd) - {vsw}*({running}*v(phase) + (1 - {running})*{inp_on}), 0)
bsrcn srcn 0 v = max(v(vdd) - {vsw}*({running}*(1 - v(phase)) + (1 - {running})*(1 - {inp_on})), 0)
rcorep srcp inp {rcore}
rcoren srcn inn {rcore}

* follower bias
* The bench current needs 0.3 V of headroom, like the mirror in the reference, so vbl never leads the supply.
bbias vdd vbl i = 10u*min(1, max(v(vdd) - v(vbl), 0)/0.3)
xdiode vbl vbl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclear vbl en_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* buffer and loads
xbuf vdd 0 en vbl inp inn clk_p clk_n hogback_buf
xloadp clk_p 0 0 vdd vdd loadp sky130_fd_sc_hd__inv_4
xloadn clk_n 0 0 vdd vdd loadn sky130_fd_sc_hd__inv_4
cwirep clk_p 0 5f
cwiren clk_n 0 5f

.control
set num_threads=1
save v(clk_p) v(clk_n) v(vdd) v(xbuf.bias_p) v(xbuf.bias_n)
* A failed meas keeps the value that its name had, so every name is set to unset first.
let unset = 1.2345e33
let starts = 1

* slow ramp with each drain held on in turn
foreach state 1 0
  alterparam inp_on = $state
  reset
  tran 1n 11u 0 10n
  let supply = v(vdd)[length(v(vdd)) - 1]
  let p = unset
  let n = unset
  let bias_p = unset
  let bias_n = unset
  meas tran p find v(clk_p) at=10.9u
  meas tran n find v(clk_n) at=10.9u
  meas tran bias_p find v(xbuf.bias_p) at=10.9u
  meas tran bias_n find v(xbuf.bias_n) at=10.9u
  if p = unset or n = unset or bias_p = unset or bias_n = unset
    echo "static state $state: measure missing"
    let starts = 0
  else
    echo "static state $state: clk_p $&p clk_n $&n bias_p $&bias_p bias_n $&bias_n"
    * inp on means inp below inn, so clk_p low
    if $state = 1
      let p_good = p lt 0.1*supply
      let n_good = n gt 0.9*supply
    else
      let p_good = p gt 0.9*supply
      let n_good = n lt 0.1*supply
    end
    let bias_good = bias_p gt 0.1*supply and bias_p lt 0.9*supply and bias_n gt 0.1*supply and bias_n lt 0.9*supply
    if p_good = 0 or n_good = 0 or bias_good = 0
      let starts = 0
    end
  end
end

* running, en low for 20 ns from 100 ns
alterparam ramp = 50n
alterparam running = 1
alterparam enlow = 100n
reset
tran 10p 180n 0 10p
let supply = v(vdd)[length(v(vdd)) - 1]
* Each sample falls late in a half period: clk_p high after inp has gone high, low after it has gone low.
let checked = 0
let good = 0
foreach level 1 0
  if $level = 1
    set samples = ( 64.5n 74.5n 84.5n 134.5n 144.5n 154.5n 164.5n 174.5n )
  else
    set samples = ( 69.5n 79.5n 89.5n 115n 129.5n 139.5n 149.5n 159.5n 169.5n 179.5n )
  end
  foreach t $samples
    let p = unset
    let n = unset
    meas tran p find v(clk_p) at=$t
    meas tran n find v(clk_n) at=$t
    let checked = checked + 1
    if p = unset or n = unset
      echo "running sample at $t: measure missing"
    else
      if $level = 1
        let ok = p gt 0.9*supply and n lt 0.1*supply
      else
        let ok = p lt 0.1*supply and n gt 0.9*supply
      end
      let good = good + ok
      echo "running sample at $t: clk_p $&p clk_n $&n"
    end
  end
end
if good lt checked
  let starts = 0
end
echo "starts = $&starts"
.endc
.end
