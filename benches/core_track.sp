hogback core flip against the replica at the tuning and trim extremes
.include stimulus.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xvco.xa) v(xvco.xb) v(xvco.outp) v(xvco.outn) v(xvco.xref.s1) v(xvco.xref.s2)

* tuning +0.3 V and -0.3 V at mid trim, then codes 0 and 15 at zero tuning
alterparam dtune=0.3
reset
tran 10p 700n 500n 10p
wrdata track_tune_up.txt v(xvco.xa) v(xvco.xb) v(xvco.outp) v(xvco.outn) v(xvco.xref.s1) v(xvco.xref.s2)
alterparam dtune=-0.3
reset
tran 10p 700n 500n 10p
wrdata track_tune_down.txt v(xvco.xa) v(xvco.xb) v(xvco.outp) v(xvco.outn) v(xvco.xref.s1) v(xvco.xref.s2)
alterparam dtune=0
alterparam code=0
reset
tran 10p 700n 500n 10p
wrdata track_code_0.txt v(xvco.xa) v(xvco.xb) v(xvco.outp) v(xvco.outn) v(xvco.xref.s1) v(xvco.xref.s2)
alterparam code=15
reset
tran 10p 700n 500n 10p
wrdata track_code_15.txt v(xvco.xa) v(xvco.xb) v(xvco.outp) v(xvco.outn) v(xvco.xref.s1) v(xvco.xref.s2)
.endc
.end
