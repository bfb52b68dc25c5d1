* the same nets with the overlap across the MIMs gone
.subckt hogback_core vdd vss outp outn ga gb xa xb fa fb
C0 outp ga 2f
C1 outp vss 20f
C2 outn gb 10f
C3 outn vss 0.045p
C4 ga vss 5000a $ **FLOATING
C5 gb vss 40f
C6 xa xb 10f
C7 xa vss 1f
C8 xb vss 2e-15
C9 fa fb 1f
X0 outp ga sky130_fd_pr__cap_mim_m3_1 l=20 w=20
.ends
