invref loop gain by double injection between VOUT and VFB
.include circuits/invref_bias.spice
.include circuits/invref_itest.spice
.include circuits/invref_tmux.spice
.include circuits/invref_tctl.spice
.include circuits/invref_ota.spice
.include circuits/invref.spice

vsupply vdd 0 {vdd}
vtest test_drive 0 0
vsel sel_drive 0 0

* One buffer per rest level and injection: voltage injection (v) and current
* injection (i) run in the same AC analysis, so no result crosses plots.
.subckt probe_buffer vdd test_drive sel_drive vout vfb level=0.75
vref ref 0 {level}
rsource ref vin 5k
rtest test_drive test 10k
ren vdd en 10k
rsel sel_drive sel 10k
xdut vdd 0 vin vfb vout en test sel atest invref
cload vout 0 2p
ratest atest 0 100meg
cpin atest 0 1p
.ends probe_buffer

xv065 vdd test_drive sel_drive out_v065 fb_v065 probe_buffer level=0.65
vinj_v065 fb_v065 out_v065 dc 0 ac 1
xi065 vdd test_drive sel_drive out_i065 fb_i065 probe_buffer level=0.65
vinj_i065 fb_i065 out_i065 dc 0
iinj_i065 0 fb_i065 dc 0 ac 1

xv075 vdd test_drive sel_drive out_v075 fb_v075 probe_buffer level=0.75
vinj_v075 fb_v075 out_v075 dc 0 ac 1
xi075 vdd test_drive sel_drive out_i075 fb_i075 probe_buffer level=0.75
vinj_i075 fb_i075 out_i075 dc 0
iinj_i075 0 fb_i075 dc 0 ac 1

xv085 vdd test_drive sel_drive out_v085 fb_v085 probe_buffer level=0.85
vinj_v085 fb_v085 out_v085 dc 0 ac 1
xi085 vdd test_drive sel_drive out_i085 fb_i085 probe_buffer level=0.85
vinj_i085 fb_i085 out_i085 dc 0
iinj_i085 0 fb_i085 dc 0 ac 1

.control
save out_v065 fb_v065 out_v075 fb_v075 out_v085 fb_v085 vinj_i065#branch vinj_i075#branch vinj_i085#branch
ac dec 50 1 10g

* Middlebrook's T = (Tv Ti - 1)/(Tv + Ti + 2), with Ti = iy/(1 - iy) written
* out, since iy (the injected current taken by the output) is 1 at DC
define middlebrook(tv, iy) (tv*iy + iy - 1)/(tv*(1 - iy) + 2 - iy)

let loop = middlebrook(-v(out_v075)/v(fb_v075), i(vinj_i075))
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
meas ac crossing_hz when loop_db=0
meas ac crossing_deg find loop_deg at=crossing_hz
let ugf_mhz = crossing_hz/1e6
let pm_deg = 180 + crossing_deg
let gain_db = loop_db[0]
wrdata loop.txt loop_db loop_deg

let gain_low_db = db(middlebrook(-v(out_v065)/v(fb_v065), i(vinj_i065)))[0]
let gain_high_db = db(middlebrook(-v(out_v085)/v(fb_v085), i(vinj_i085)))[0]

echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
echo "gain_db = $&gain_db"
echo "gain_low_db = $&gain_low_db"
echo "gain_high_db = $&gain_high_db"
.endc
.end
