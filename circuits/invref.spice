* invref top level
.subckt invref vdd vss vin vfb vout en test sel atest

xbias vdd vss vbn vcn vrep pd pd_b en_v en_vb invref_bias
xota vin vfb vout vdd vdd vss vbn vcn pd_b invref_ota
xitest vdd vss vbn vfb drain invref_itest
xtmux vdd vss drain vrep atest en_i en_ib en_v en_vb invref_tmux
xtctl vdd vss en test sel en_i en_ib en_v en_vb pd pd_b invref_tctl

* estimated wire loads, 2 fF per 10 um of route
cvbn vbn vss 24f
cvcn vcn vss 24f
cdrain drain vss 6f
cvrep vrep vss 6f
cen_i en_i vss 4f
cen_ib en_ib vss 4f
cen_v en_v vss 4f
cen_vb en_vb vss 8f
cpd pd vss 6f
cpd_b pd_b vss 8f
catest atest vss 10f
cvout vout vss 10f
.ends invref
