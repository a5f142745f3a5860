invref supply power at rest, from a supply ramp
.include circuits/invref.spice

vsupply vdd 0 pwl(0 0 100n {vdd})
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

* Start from zero with uic: an operating point could settle in the bias's dead
* state. The figure is printed only when the follower tracks its input.
.control
save vdd vin vout vsupply#branch
tran 1n 11u 0 5n uic
meas tran supply_a avg i(vsupply) from=10u to=11u
meas tran vout_end find v(vout) at=11u
meas tran vin_end find v(vin) at=11u
meas tran supply_v find v(vdd) at=11u
let power_mw = -supply_a*supply_v*1e3
if abs(vout_end - vin_end) < 10e-3
  echo "power_mw = $&power_mw"
else
  echo "power: the follower is not tracking its input at the end of the run"
end
.endc
.end
