* invref_itest: 1:10 copy of the tail current

.subckt invref_itest vdd vss ibias sense drain

* copy, 3 units against the 30 of M5
xm9 source ibias vss vss sg13_lv_nmos w=6u l=5u ng=3

* replica cascode
* It runs at the current density and length of M1 (W1/5 at I5/10) with its
* gate on sense, so the copy's drain sits at the tail voltage and the copy
* sees the VDS of M5. Its bulk is on vss like M1's, so both see the same body
* effect.
xm10 drain sense source vss sg13_lv_nmos w=1.92u l=1u ng=1

* estimated wire load, 2 fF per 10 um of route
cw_source source vss 2f

* vdd is unused, no well or bias of this block ties to it
.ends invref_itest
