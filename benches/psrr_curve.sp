invref supply rejection of the follower from 1 kHz to 100 MHz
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
ac dec 100 1k 200meg
let psrr = -db(v(vout))
wrdata psrr.txt psrr
meas ac psrr_1mhz_db find psrr at=1meg
meas ac psrr_10mhz_db find psrr at=10meg
meas ac psrr_40mhz_db find psrr at=40meg
meas ac psrr_100mhz_db find psrr at=100meg
echo "psrr_1mhz_db = $&psrr_1mhz_db"
echo "psrr_10mhz_db = $&psrr_10mhz_db"
echo "psrr_40mhz_db = $&psrr_40mhz_db"
echo "psrr_100mhz_db = $&psrr_100mhz_db"
.endc
.end
