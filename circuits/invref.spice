* invref top level
.subckt invref vdd vss vin vfb vout en test sel atest

xbias vdd vss vbn vcn vrep pd pd_b en_v en_vb invref_bias
xota vin vfb vout vdd vdd vss vbn vcn pd_b invref_ota
xitest vdd vss vbn vfb drain invref_itest
xtmux vdd vss drain vrep atest en_i en_ib en_v en_vb invref_tmux
xtctl vdd vss en test sel en_i en_ib en_v en_vb pd pd_b invref_tctl

* route loads of the extracted macro (doc/notes, Route loads of the extracted macro)
cvcn vcn vss 3f
cdrain drain vss 15f
cen_i en_i vss 7f
cpd pd vss 2f
catest atest vss 2f
cvout vout vss 2f
cvfb vfb vss 10f
cvin vin vss 3f

* estimates of 2 fF per 10 um of route, within half of the extracted route loads
cvbn vbn vss 24f
cvrep vrep vss 6f
cen_ib en_ib vss 4f
cen_v en_v vss 4f
cen_vb en_vb vss 8f
cpd_b pd_b vss 8f
.ends invref
