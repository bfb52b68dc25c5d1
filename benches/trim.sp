hogback frequency of every trim code at zero tuning
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/stimulus.inc

* Each code starts from power-up, so every run is 650 ns and its last 100 ns are measured. At
* 350 to 450 ns the bias lines still moved the frequency by 0.3%.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk_p) v(vdd)
let code = 0
while code < 16
  alterparam code = $&code
  reset
  tran 10p 650n 540n 50p
  wrdata code_$&code v(clk_p) v(vdd)
  if code = 0
    echo trim_$&code code_$&code 550n 650n > windows.txt
  else
    echo trim_$&code code_$&code 550n 650n >> windows.txt
  end
  let code = code + 1
end
.endc
.end
