* one, extracted
.subckt one vdd vss in out tap
X0 tap in vss vss sg13_lv_nmos w=1u l=1u
C0 tap vss 2f
C1 tap out 0.5f
C2 out vss 1e-15
C3 in vss 1f
.ends one
