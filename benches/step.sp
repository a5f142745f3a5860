invref settling of 0.2 V steps between 0.65 and 0.85 V
.include circuits/invref.spice

vsupply vdd 0 {vdd}
vref ref 0 pulse(0.65 0.85 100n 1n 1n 149n 300n)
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

* The post script reads the second cycle: rising edge at 400 ns, falling at
* 550 ns. Steps of up to 200 ps move its settling times by up to 25 ps.
.control
save ref vout
tran 20p 700n 0 200p
wrdata step.txt v(ref) v(vout)
.endc
.end
