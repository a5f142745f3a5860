* Ideal stand-ins for the leaf blocks, with known answers for the benches:
* vbn 0.4 V from 10 uA into 40 kOhm, tail 60 uA at vdd1, 100 uA more from vdd,
* a follower with +1 mV of offset and 1 % of vdd high-passed at 159 kHz,
* a copy of 6.12 uA (tail/10 + 2 %), and 100 kOhm in the vbn gate. The vbn
* replica is 10 uA into 40 kOhm as well.
.subckt invref_bias vdd vss ibias vrep
ibias vdd ibias 10u
ireplica vdd vrep 10u
rreplica vrep vss 40k
.ends invref_bias

.subckt invref_ota inp inn out vdd vdd1 vss ibias
rdiode ibias vss 40k
itail vdd1 vss 60u
rstage vdd vss 12k
cpass vdd ripple 1n
rpass ripple vss 1k
efollow drive vss inp vss 1
esupply shifted drive ripple vss 0.01
voffset out shifted dc 1m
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

.subckt invref_tctl vdd vss test sel en_i en_ib en_v en_vb
bi en_i vss v = (v(test) > 0.6 && v(sel) < 0.6) ? v(vdd) : 0
bv en_v vss v = (v(test) > 0.6 && v(sel) > 0.6) ? v(vdd) : 0
bib en_ib vss v = v(vdd) - v(en_i)
bvb en_vb vss v = v(vdd) - v(en_v)
.ends invref_tctl
