invref loop phase margin at 0.75 V against the load capacitance
.include circuits/invref.spice

.param load=2p

vsupply vdd 0 {vdd}
vtest test_drive 0 0
vsel sel_drive 0 0

* Double injection as in the loop bench, at the rest level only
.subckt probe_buffer vdd test_drive sel_drive vout vfb
vref ref 0 0.75
rsource ref vin 5k
rtest test_drive test 10k
ren vdd en 10k
rsel sel_drive sel 10k
xdut vdd 0 vin vfb vout en test sel atest invref
cload vout 0 {load}
ratest atest 0 100meg
cpin atest 0 1p
.ends probe_buffer

xv vdd test_drive sel_drive out_v fb_v probe_buffer
vinj_v fb_v out_v dc 0 ac 1
xi vdd test_drive sel_drive out_i fb_i probe_buffer
vinj_i fb_i out_i dc 0
iinj_i 0 fb_i dc 0 ac 1

.control
save out_v fb_v vinj_i#branch
ac dec 50 1 10g

define middlebrook(tv, iy) (tv*iy + iy - 1)/(tv*(1 - iy) + 2 - iy)
let loop = middlebrook(-v(out_v)/v(fb_v), i(vinj_i))
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
meas ac crossing_hz when loop_db=0
meas ac crossing_deg find loop_deg at=crossing_hz
let ugf_mhz = crossing_hz/1e6
let pm_deg = 180 + crossing_deg
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
