invref model recovery from the ADC's sampling kicks at 40 MS/s
.include header.spice
.include model_params.spice
.include benches/adc_sampler.spice

.param level=0.75 charge=100f samples=4000
.param period=25n first=50n
.csparam stop_time={first + samples*period + 2n}

vsupply vdd 0 {vdd}
vref ref 0 {level}
rsource ref vin 5k
.model buffer invref_model gm1={gm1} go1={go1} c1={c1} gm3={gm3} c3={c3} cc={cc} rz={rz}
+ gm6={gm6} go2={go2} c2={c2} cin={cin} i5={i5} i7={i7}
nbuf vin vout vout 0 buffer
cload vout 0 2p

* the ammeter gives the charge of each packet
vpacket vout adc 0
xadc vdd 0 adc adc_sampler charge={charge} level={level} period={period} first={first}

.options reltol=1e-5

.control
save xadc.sample_drive ref vout vpacket#branch
tran 10p $&stop_time 0 50p
wrdata kickback.txt v(xadc.sample_drive) v(ref) v(vout) i(vpacket)
.endc
.end
