hogback core balanced loop gain at the trim and tuning extremes
.include stimulus.inc

* The control section sets the code bit by bit, and dtune, with alterparam.
.param code3=1 code2=0 code1=0 code0=0 dtune=0
.param code={8*code3+4*code2+2*code1+code0} en_initial=1

* differential test current into the core drains, ac only
itest_p 0 xvco.outp dc 0 ac 0.5
itest_n 0 xvco.outn dc 0 ac -0.5

* The dc solution is the balanced state, because Cx is open at dc and the
* circuit is symmetric. The differential admittance of one drain is the load
* conductance g at low frequency and g - gm of the pair where Cx is a short, so
* the balanced loop gain is 1 - min(Re Y)/Re Y(0).
.control
set num_threads=1
* Where the operating point fails (slow corner), ngspice's transient fallback would ramp
* for 10 us at every point and take 20 to 25 minutes; 2 ns is enough to show whether a
* balanced point exists, and the points that find none are the same.
optran 1 1 1 100p 2n 0
let gains = vector(9)
let k = 0
let ok = 1
foreach code 0 8 15
  foreach tune -0.3 0 0.3
    if $code = 0
      alterparam code3=0
      alterparam code2=0
      alterparam code1=0
      alterparam code0=0
    end
    if $code = 8
      alterparam code3=1
      alterparam code2=0
      alterparam code1=0
      alterparam code0=0
    end
    if $code = 15
      alterparam code3=1
      alterparam code2=1
      alterparam code1=1
      alterparam code0=1
    end
    alterparam dtune=$tune
    reset
    op
    let balanced = abs(v(xvco.outp)-v(xvco.outn))
    if balanced > 1e-3
      echo "balanced operating point not found at code $code, tune $tune"
      let ok = 0
    end
    ac dec 20 1e5 1e10
    let y = real(1/(v(xvco.outp)-v(xvco.outn)))
    let g0 = y[0]
    let gmin = vecmin(y)
    let gains[k] = 1 - gmin/g0
    let k = k + 1
  end
end
if ok = 1
  let gain_min = vecmin(gains)
  let gain_code8 = gains[4]
  let gain_code0_down = gains[0]
  let gain_code15_up = gains[8]
  print gain_min gain_code8 gain_code0_down gain_code15_up
end
.endc
.end
