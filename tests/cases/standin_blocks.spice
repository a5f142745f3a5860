* Ideal stand-ins for the leaf blocks, with known answers for the benches:
* vbn 0.4 V from 10 uA into 40 kOhm, tail 60 uA at vdd1, 100 uA more from vdd,
* a follower with +1 mV of offset and 1 % of vdd high-passed at 159 kHz,
* a copy of 6.12 uA (tail/10 + 2 %), and 100 kOhm in the vbn gate. The vbn
* replica is 10 uA into 40 kOhm as well, and runs only while en_vb is low.
* With pd_b low every current stops and the follower's output opens.
* The stand-in OTA has no cascode, so vcn only sees 100 kOhm to vss, and its
* sink sits at 0.3 V while pd_b is high.
* The power-down switching is a tanh step 20 mV wide: a sw switch read open
* in the AC analysis, and a ternary jump stalled the start-up ramp.
.subckt invref_bias vdd vss ibias vcn vrep pd pd_b en_v en_vb
rcascode vcn vss 100k
bbias vdd ibias i = 10u*0.5*(1 + tanh((v(pd_b) - 0.6)/20m))
breplica vdd vrep i = 10u*0.5*(1 - tanh((v(en_vb) - 0.6)/20m))
rreplica vrep vss 40k
.ends invref_bias

.subckt invref_ota inp inn out vdd vdd1 vss ibias vcn pd_b
rdiode ibias vss 40k
btail vdd1 vss i = 60u*0.5*(1 + tanh((v(pd_b) - 0.6)/20m))
bstage vdd vss i = v(vdd, vss)/12k*0.5*(1 + tanh((v(pd_b) - 0.6)/20m))
cpass vdd ripple 1n
rpass ripple vss 1k
efollow drive vss inp vss 1
esupply shifted drive ripple vss 0.01
voffset driven shifted dc 1m
boutput driven out i = v(driven, out)*0.5*(1 + tanh((v(pd_b) - 0.6)/20m))
bsink sink vss v = 0.3*0.5*(1 + tanh((v(pd_b) - 0.6)/20m))
.ends invref_ota

.subckt invref_itest vdd vss ibias sense drain
* the tanh keeps an open drain near 0 V instead of at a large negative level
bcopy drain vss i = 6.12u*tanh(v(drain)/10m)
.ends invref_itest

.subckt invref_tmux vdd vss drain vbn atest en_i en_ib en_v en_vb
scopy drain atest en_i vss gate
svbn vbn through en_v vss gate
rthrough through atest 100k
.model gate sw vt=0.6 vh=0.1 ron=1 roff=1e12
.ends invref_tmux

.subckt invref_tctl vdd vss en test sel en_i en_ib en_v en_vb pd pd_b
bi en_i vss v = (v(en) > 0.6 && v(test) > 0.6 && v(sel) < 0.6) ? v(vdd) : 0
bv en_v vss v = (v(en) > 0.6 && v(test) > 0.6 && v(sel) > 0.6) ? v(vdd) : 0
bib en_ib vss v = v(vdd) - v(en_i)
bvb en_vb vss v = v(vdd) - v(en_v)
bpd pd vss v = v(vdd)*0.5*(1 - tanh((v(en) - 0.6)/20m))
bpdb pd_b vss v = v(vdd) - v(pd)
.ends invref_tctl
