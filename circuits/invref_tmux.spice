* invref_tmux: test mux to ATEST

.subckt invref_tmux vdd vss drain vbn atest en_i en_ib en_v en_vb

* copy gate
* At slow_cold the NMOS barely conducts near 0.6 V, so the wide PMOS carries
* the copy current. The drop at 6 uA is 23 mV there (4.0 kOhm) against 2 to
* 5 mV at the other corners (schematic simulation).
xm1 drain en_i atest vss sg13_lv_nmos w=4u l=0.13u ng=2
xm2 drain en_ib atest vdd sg13_lv_pmos w=24u l=0.13u ng=12

* vbn gate
* The meter draws only about 40 nA, so a small gate is enough. With ATEST held
* at 0 V and TEST low it leaks 14 nA out of vbn (0.14 % of ibias, schematic
* simulation, ff at 105 C). A longer gate only halves that at L = 4 um.
xm3 vbn en_v atest vss sg13_lv_nmos w=1u l=0.5u ng=1
xm4 vbn en_vb atest vdd sg13_lv_pmos w=1u l=0.5u ng=1
.ends invref_tmux
