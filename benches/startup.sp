invref start-up from a supply ramp
.include circuits/invref_bias.spice
.include circuits/invref_itest.spice
.include circuits/invref_tmux.spice
.include circuits/invref_tctl.spice
.include circuits/invref_ota.spice
.include circuits/invref.spice

vsupply vdd 0 dc {vdd} pwl(0 0 {vdd_ramp} {vdd})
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

.csparam stop_time = {vdd_ramp + 20u}

* 10 ns steps after a fast ramp. Along a slow one the step is a thousandth
* of the ramp, in which the supply moves 1.2 mV, less than the 2 mV band.
.csparam max_step = {max(10n, vdd_ramp/1000)}

* The live check compares the end of the ramp run with an operating point of
* the same circuit, so a bias that never started fails even though VOUT sits
* still inside its own band.
.control
save vdd vin vout vsupply#branch
op
let supply_op = i(vsupply)
set supply_op_text = $&supply_op
tran 2n $&stop_time 0 $&max_step uic
wrdata startup.txt v(vdd) v(vout)

* the last microsecond of the run, wherever the run ended
let last = length(time) - 1
let end_time = time[last]
let quiet_from = end_time - 1u
meas tran supply_end avg i(vsupply) from=$&quiet_from to=$&end_time
let vout_end = v(vout)[last]
let vin_end = v(vin)[last]
let live_error_mv = (vout_end - vin_end)*1e3
let live_current_pct = (supply_end/$supply_op_text - 1)*100
echo "live_error_mv = $&live_error_mv"
echo "live_current_pct = $&live_current_pct"
.endc
.end
