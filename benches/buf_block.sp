hogback_buf block testbench
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vsw=0.35
.param rcore=2k

* supplies
* The core stand-in and the load inverters have their own sources, so i(vdd) is the buffer alone.
vdd vdd 0 {vdd}
vcore vcore 0 {vdd}
vload vload 0 {vdd}

* enable
ven en 0 pwl(0 0 2n 0 2.1n {vdd} 120n {vdd} 120.1n 0)
ven_b en_b 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 120n 0 120.1n {vdd})
vrun run 0 pwl(0 0 2n 0 2.1n 1 120n 1 120.1n 0)

* core drains
* Each drain sits at vdd through rcore and drops by vsw while its side conducts.
vphase phase 0 pulse(0 1 5n 150p 150p 4.85n 10n)
bsrcp srcp 0 v = v(vcore) - {vsw}*v(run)*v(phase)
bsrcn srcn 0 v = v(vcore) - {vsw}*v(run)*(1 - v(phase))
rcorep srcp inp {rcore}
rcoren srcn inn {rcore}

* follower bias
* A diode copy of the reference device sets vbl, and the line is pulled to vss while disabled.
ibias vcore vbl pwl(0 0 2n 0 2.1n 10u 120n 10u 120.1n 0)
xdiode vbl vbl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclear vbl en_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* buffer and loads
xbuf vdd 0 en vbl inp inn clk_p clk_n hogback_buf
xloadp clk_p 0 0 vload vload loadp sky130_fd_sc_hd__inv_4
xloadn clk_n 0 0 vload vload loadn sky130_fd_sc_hd__inv_4
cwirep clk_p 0 5f
cwiren clk_n 0 5f

.control
set num_threads=1
save v(inp) v(inn) v(clk_p) v(clk_n) i(vdd) v(vdd)
* A failed meas keeps the value that its name had, so every name is set to unset first.
let unset = 1.2345e33

* The nominal swing runs on into the disabled state, the two swing extremes stop after 100 ns.
foreach swing 0.35 0.28 0.45
  if $swing = 0.35
    set suffix = ""
    let tstop = 300n
  else
    let tstop = 100n
    alterparam vsw = $swing
    reset
  end
  if $swing = 0.28
    set suffix = "_low_swing"
  end
  if $swing = 0.45
    set suffix = "_high_swing"
  end
  tran 10p $&tstop 0 10p
  let missing = 0
  let supply = v(vdd)[0]
  let half = 0.5*supply
  let difference = v(inp) - v(inn)

  * duty over five whole cycles after 40 ns of settling
  let duty_p = unset
  let duty_n = unset
  let t1 = unset
  let t6 = unset
  foreach side 1 2
    if $side = 1
      set clock = clk_p
    else
      set clock = clk_n
    end
    let r1 = unset
    let r6 = unset
    let f1 = unset
    meas tran r1 when v($clock)=half rise=1 td=40n
    meas tran r6 when v($clock)=half rise=6 td=40n
    meas tran f1 when v($clock)=half fall=1 td=40n
    if r1 = unset or r6 = unset or f1 = unset
      let missing = missing + 1
    else
      let skip = 0
      if f1 lt r1
        let skip = 1
      end
      let high = 0
      let k = 1
      while k le 5
        let rk = unset
        let fk = unset
        let kf = k + skip
        meas tran rk when v($clock)=half rise=$&k td=40n
        meas tran fk when v($clock)=half fall=$&kf td=40n
        if rk = unset or fk = unset
          let missing = missing + 1
        end
        let high = high + fk - rk
        let k = k + 1
      end
      if $side = 1
        let duty_p = 100*high/(r6 - r1)
        let t1 = r1
        let t6 = r6
      else
        let duty_n = 100*high/(r6 - r1)
      end
    end
  end

  * delay from the input crossing, worse of the two edges
  let inrise = unset
  let infall = unset
  let outrise = unset
  let outfall = unset
  meas tran inrise when difference=0 rise=1 td=60n
  meas tran outrise when v(clk_p)=half rise=1 td=$&inrise
  meas tran infall when difference=0 fall=1 td=60n
  meas tran outfall when v(clk_p)=half fall=1 td=$&infall
  let delay = max(outrise - inrise, outfall - infall)

  * rails reached while running
  let swing_ok = 1
  foreach clock clk_p clk_n
    let top = unset
    let bottom = unset
    meas tran top max v($clock) from=40n to=100n
    meas tran bottom min v($clock) from=40n to=100n
    if top = unset or bottom = unset
      let missing = missing + 1
    end
    if top lt 0.9*supply or bottom gt 0.1*supply
      let swing_ok = 0
    end
  end

  * running supply current over the same whole cycles
  let idd = unset
  meas tran idd avg i(vdd) from=$&t1 to=$&t6

  if inrise = unset or infall = unset or outrise = unset or outfall = unset or idd = unset
    let missing = missing + 1
  end
  if missing gt 0
    echo "measures missing: $&missing"
    let swing_ok = 0
    let duty_p = -1
    let duty_n = -1
    let delay = 1
    let idd = 1
  end
  echo "duty_p_pct$suffix = $&duty_p"
  echo "duty_n_pct$suffix = $&duty_n"
  echo "swing_ok$suffix = $&swing_ok"
  let delay_ps = delay*1e12
  echo "delay_ps$suffix = $&delay_ps"
  let idd_ua = -idd*1e6
  echo "idd_ua$suffix = $&idd_ua"

  * disabled from 120 ns, judged once settled
  if $swing = 0.35
    let leak = unset
    let p_low = unset
    let n_high = unset
    meas tran leak avg i(vdd) from=250n to=300n
    meas tran p_low max v(clk_p) from=250n to=300n
    meas tran n_high min v(clk_n) from=250n to=300n
    if leak = unset or p_low = unset or n_high = unset
      echo "disabled measures missing"
      let leak = -1
      let p_low = supply
      let n_high = 0
    end
    let leak_na = -leak*1e9
    echo "disabled_idd_na = $&leak_na"
    echo "clk_p_low_v = $&p_low"
    echo "clk_n_high_v = $&n_high"
  end
end
.endc
.end
