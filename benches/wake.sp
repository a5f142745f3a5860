invref wake-up from EN with the supply up, and power-down again
.include circuits/invref.spice

* EN low until 1 us, high until 4 us, then low again
vsupply vdd 0 {vdd}
ven en_drive 0 pwl(0 0 1u 0 1.001u {vdd} 4u {vdd} 4.001u 0)
ren en_drive en 10k
vref ref 0 0.75
rsource ref vin 5k
vtest test_drive 0 0
rtest test_drive test 10k
vsel sel_drive 0 0
rsel sel_drive sel 10k
xdut vdd 0 vin vout vout en test sel atest invref
cload vout 0 2p
ratest atest 0 100meg
cpin atest 0 1p

* The operating point is the powered-down macro with VOUT held at its
* starting level (0 V, VDD, or the ADC's capacitor still charged to 0.75 V);
* .ic releases VOUT when the transient starts.
.param vout_start = {min(start, vdd)}
.ic v(vout)={vout_start}

.control
save en vdd vin vout vsupply#branch xdut.xota.sink xdut.vcn
* Without a limit of its own the step would be held to the 1 ns print step.
* At 2 ns wake_us moves by under 0.5 ns and the power-down figures by under
* 0.01 mV, but wake_dip_mv from VDD reads its 3 ns wide valley 5 mV short of
* a 0.5 ns run (1 mV at 1 ns).
tran 1n 5u 0 2n
wrdata wake.txt v(en) v(vout)

* leakage over the last half of the first microsecond
meas tran standby_a avg i(vsupply) from=0.5u to=1u
let standby_ua = -standby_a*1e6
echo "standby_ua = $&standby_ua"

* through EN falling
meas tran fall_low min v(vout) from=4u to=5u
meas tran fall_high max v(vout) from=4u to=5u
meas tran fall_peak_a min i(vsupply) from=4u to=5u
meas tran fall_end_a avg i(vsupply) from=4.8u to=5u
meas tran fall_rest find v(vout) at=3.99u
meas tran fall_sink_low min v(xdut.xota.sink) from=4u to=5u
meas tran fall_vcn_low min v(xdut.vcn) from=4u to=5u
let fall_low_mv = fall_low*1e3
let fall_inner_low_mv = 1e3*min(fall_sink_low, fall_vcn_low)
let fall_move_mv = 1e3*max(vecmax(fall_high - fall_rest), vecmax(fall_rest - fall_low))
let fall_headroom_mv = (v(vdd)[0] - fall_high)*1e3
let fall_peak_ua = -fall_peak_a*1e6
let fall_end_ua = -fall_end_a*1e6
echo "fall_low_mv = $&fall_low_mv"
echo "fall_headroom_mv = $&fall_headroom_mv"
echo "fall_move_mv = $&fall_move_mv"
echo "fall_inner_low_mv = $&fall_inner_low_mv"
echo "fall_peak_ua = $&fall_peak_ua"
echo "fall_end_ua = $&fall_end_ua"
.endc
.end
