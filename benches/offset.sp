invref follower offset at rest
.include circuits/invref.spice

vsupply vdd 0 {vdd}
vref ref 0 0.75
rsource ref vin 5k
vtest test_drive 0 0
rtest test_drive test 10k
ren vdd en 10k
vsel sel_drive 0 0
rsel sel_drive sel 10k
xdut vdd 0 vin vout vout en test sel atest invref
cload vout 0 2p
ratest atest 0 100meg

.control
op
let offset_mv = (v(vout) - v(vin))*1e3
echo "offset_mv = $&offset_mv"
.endc
.end
