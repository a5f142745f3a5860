* invref top level
.subckt invref vdd vss vin vfb vout test sel atest

xbias vdd vss vbn vrep invref_bias
xota vin vfb vout vdd vdd vss vbn invref_ota
xitest vdd vss vbn vfb drain invref_itest
xtmux vdd vss drain vrep atest en_i en_ib en_v en_vb invref_tmux
xtctl vdd vss test sel en_i en_ib en_v en_vb invref_tctl

* estimated wire loads, 2 fF per 10 um of route
cvbn vbn vss 24f
cdrain drain vss 6f
cvrep vrep vss 6f
cen_i en_i vss 4f
cen_ib en_ib vss 4f
cen_v en_v vss 4f
cen_vb en_vb vss 4f
catest atest vss 10f
cvout vout vss 10f
.ends invref
