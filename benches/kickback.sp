invref recovery from the ADC's sampling kicks at 40 MS/s
.include circuits/invref.spice
.include benches/adc_sampler.spice

.param level=0.75 charge=100f samples=20
.param period=25n first=50n
.csparam stop_time={first + samples*period + 2n}

vsupply vdd 0 {vdd}
vref ref 0 {level}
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

* the ammeter gives the charge of each packet
vpacket vout adc 0
xadc vdd 0 adc adc_sampler charge={charge} level={level} period={period} first={first}

* Residuals are a few microvolts on 0.75 V, so the tolerance is tighter than
* the default.
.options reltol=1e-5

.control
save xadc.sample_drive ref vout vpacket#branch
tran 10p $&stop_time 0 50p
wrdata kickback.txt v(xadc.sample_drive) v(ref) v(vout) i(vpacket)
.endc
.end
