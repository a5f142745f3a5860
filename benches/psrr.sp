invref supply rejection of the follower at 1 MHz
.include circuits/invref.spice

vsupply vdd 0 dc {vdd} ac 1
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
cpin atest 0 1p

.control
save vout
ac lin 1 1meg 1meg
let psrr_db = -db(v(vout))
echo "psrr_db = $&psrr_db"
.endc
.end
