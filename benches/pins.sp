invref control pins: EN falling with the readout on, and inputs left at mid-rail
.include circuits/invref.spice

* One scenario a run, chosen by the rows:
*
*   scenario  EN                   TEST and SEL
*   1         high, falls at 1 us  high, ATEST on a 10 MOhm, 10 pF meter
*   2         low                  mid-rail
*   3         mid-rail             low
*
* Each pin is driven through 10 kOhm, as a tester or a floating line would.

vsupply vdd 0 {vdd}
vref ref 0 0.75
rsource ref vin 5k
ren en_drive en 10k
rtest test_drive test 10k
rsel sel_drive sel 10k
xdut vdd 0 vin vout vout en test sel atest invref
cload vout 0 2p
rmeter atest 0 10meg
cmeter atest 0 10p

.param en_start = {scenario == 1 ? vdd : (scenario == 2 ? 0 : vdd/2)}
.param en_end = {scenario == 1 ? 0 : en_start}
.param test_level = {scenario == 1 ? vdd : (scenario == 2 ? vdd/2 : 0)}
ven en_drive 0 pwl(0 {en_start} 1u {en_start} 1.001u {en_end})
vtest test_drive 0 {test_level}
vsel sel_drive 0 {test_level}

* rep peaks about 30 ns after EN falls in scenario 1, so it takes 2 ns steps.
* The others hold their inputs still and average a settled current.
.param max_step = {scenario == 1 ? 2n : 20n}
.csparam max_step = {max_step}

.control
save vdd vsupply#branch xdut.xbias.rep
tran 1n 3u 0 $&max_step

* the replica leg's drain over the power-down that follows EN falling
meas tran rep_high max v(xdut.xbias.rep) from=1u to=3u
let rep_over_mv = (rep_high - v(vdd)[0])*1e3
echo "rep_over_mv = $&rep_over_mv"

* supply current over the last microsecond
meas tran supply_a avg i(vsupply) from=2u to=3u
let supply_ua = -supply_a*1e6
echo "supply_ua = $&supply_ua"
.endc
.end
