hogback reference with its trip-current cell off while the rest runs
* The cell's gate is held at vss for the operating point and released as the transient
* starts (.ic without uic). Every other node starts where the reference settles with the
* cell off. The master current must be back within 1% of the normal operating point 1 us later.
vsupply vdd 0 {vdd}
ven en 0 {vdd}
vtrim3 trim3 0 {vdd}
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

xref vdd 0 en trim0 trim1 trim2 trim3 vbn vbc vbl vbt vbl vg vg hogback_ref

* gate loads of the bias lines, as in the reference's start-up bench
cload_n vbn 0 350f
cload_c vbc 0 120f
cload_t vbt 0 500f
cload_l vbl 0 60f

.ic v(xref.pg)=0

.control
set num_threads=1
* the normal operating point: op does not apply .ic
op
let imaster_op = v(xref.s1)-v(xref.nr)
print imaster_op
save v(xref.s1) v(xref.nr) v(xref.pg)
tran 1n 1.1u 0 1n
let imaster = v(xref.s1)-v(xref.nr)
let imaster_start = imaster[0]
let unset = 1.2345e33
let imaster_1us = unset
meas tran imaster_1us find imaster at=1u
if imaster_1us = unset
  echo "the master current at 1 us was not measured"
  quit 1
end
let cell_off_start_pct = 100*(imaster_start/op1.imaster_op - 1)
let cell_off_error_pct = 100*abs(imaster_1us/op1.imaster_op - 1)
print cell_off_start_pct
print cell_off_error_pct
.endc
.end
