hogback frequency of every trim code at zero tuning
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/stimulus.inc

* Each code starts from power-up, so every run is 450 ns and its last 100 ns are measured, after
* the reference has settled.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk_p) v(vdd)
let code = 0
while code < 16
  alterparam code = $&code
  reset
  tran 10p 450n 340n 50p
  wrdata code_$&code v(clk_p) v(vdd)
  if code = 0
    echo trim_$&code code_$&code 350n 450n > windows.txt
  else
    echo trim_$&code code_$&code 350n 450n >> windows.txt
  end
  let code = code + 1
end
.endc
.end
