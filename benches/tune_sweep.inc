* tuning staircase of the tune benches, in tune_by differential steps from tune_from to tune_to at common mode vcm
.include stimulus.inc

* The first level is held from time zero until tune_settle, and every later step lasts tune_step.
* The last tune_window of each step is measured. The hold was set while the reference still took about
* 850 ns to settle at the fast corner; it now settles within 300 ns, and the hold was kept.
* A step settles to 0.01% within 10 ns of its edge.
.param tune_from=-0.3 tune_to=0.3 tune_by=0.1 tune_settle=900n tune_step=115n tune_window=100n
.csparam vcm={vcm} tune_from={tune_from} tune_to={tune_to} tune_by={tune_by} tune_settle={tune_settle} tune_step={tune_step}
.csparam tune_window={tune_window}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* staircase with 1 ns edges, and its windows
let steps = floor((tune_to - tune_from)/tune_by + 0.5) + 1
let points_p = vector(4*steps - 2)
let points_n = vector(4*steps - 2)
let points_p[1] = vcm + tune_from/2
let points_n[1] = vcm - tune_from/2
let stop = tune_settle + (steps - 1)*tune_step
let k = 0
while k < steps
  let level = tune_from + tune_by*k
  let millivolts = floor(1000*level + 0.5)
  let end = tune_settle + k*tune_step
  let begin = end - tune_window
  if k = 0
    echo step_$&millivolts tune.txt $&begin $&end > windows.txt
  else
    echo step_$&millivolts tune.txt $&begin $&end >> windows.txt
  end
  if k > 0
    let points_p[4*k - 2] = end - tune_step
    let points_p[4*k - 1] = vcm + (level - tune_by)/2
    let points_p[4*k] = end - tune_step + 1n
    let points_p[4*k + 1] = vcm + level/2
    let points_n[4*k - 2] = end - tune_step
    let points_n[4*k - 1] = vcm - (level - tune_by)/2
    let points_n[4*k] = end - tune_step + 1n
    let points_n[4*k + 1] = vcm - level/2
  end
  let k = k + 1
end
alter @vtune_p_source[pwl] = points_p
alter @vtune_n_source[pwl] = points_n

save v(clk_p) v(clk_n) v(vdd)
let store = tune_settle - 110n
tran 10p $&stop $&store 50p
wrdata tune.txt v(clk_p) v(clk_n) v(vdd)
.endc
