hogback core flip voltage against the reference, drain levels and clamp-gate settling
.include stimulus.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xvco.xa) v(xvco.xb) v(xvco.outp) v(xvco.outn) v(xvco.xcore.ga) v(xvco.xref.s1) v(xvco.xref.s2) v(vdd)
tran 5p 800n 500n 5p
wrdata core_flip.txt v(xvco.xa) v(xvco.xb) v(xvco.outp) v(xvco.outn) v(xvco.xcore.ga) v(xvco.xref.s1) v(xvco.xref.s2) v(vdd)
.endc
.end
