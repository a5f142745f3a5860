invref entry into the vbn readout
.include circuits/invref.spice

vsupply vdd 0 {vdd}
vref ref 0 0.75
rsource ref vin 5k
vtest test_drive 0 pulse(0 {vdd} 1u 1n 1n 100u 200u)
rtest test_drive test 10k
vsel sel_drive 0 {vdd}
rsel sel_drive sel 10k
xdut vdd 0 vin vout vout test sel atest invref
cload vout 0 2p
rmeter atest 0 10meg
cmeter atest 0 10p

* the post script reads TEST rising at 1 us
.control
save xdut.vbn atest
tran 1n 11u 0 5n
wrdata testmode.txt v(xdut.vbn) v(atest)
.endc
.end
