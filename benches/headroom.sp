invref headroom at the ends of the input range
.include circuits/invref.spice

vsupply vdd 0 {vdd}
ven en vdd 0
vtest test 0 0
vsel sel 0 0

.subckt rest_buffer vdd en test sel vout level=0.75
vref ref 0 {level}
rsource ref vin 5k
xdut vdd 0 vin vout vout en test sel atest invref
cload vout 0 2p
ratest atest 0 100meg
.ends rest_buffer

xlow vdd en test sel out_low rest_buffer level=0.65
xhigh vdd en test sel out_high rest_buffer level=0.85

* Replicas of one finger of M5, M2, M6, M7 and its cascode, driven by voltage-controlled
* sources from the buffer's own nodes, so they read each device's saturation
* voltage without loading a node of the buffer.
eunit_g unit_g 0 xlow.xdut.vbn 0 1
eunit_d unit_d 0 xlow.xdut.xota.tail 0 1
xunit unit_d unit_g 0 0 sg13_lv_nmos w=2u l=5u ng=1

epair_g pair_g 0 xhigh.vin 0 1
epair_d pair_d 0 xhigh.xdut.xota.x1 0 1
epair_s pair_s 0 xhigh.xdut.xota.tail 0 1
xpair pair_d pair_g pair_s 0 sg13_lv_nmos w=3u l=1u ng=1

edriver_g driver_g 0 xhigh.xdut.xota.x1 0 1
edriver_d driver_d 0 out_high 0 1
xdriver driver_d driver_g vdd vdd sg13_lv_pmos w=9u l=0.3u ng=1

* sink and the cascode at the low end, where the cascode has the least VDS
esink_d sink_d 0 xlow.xdut.xota.sink 0 1
xsink sink_d unit_g 0 0 sg13_lv_nmos w=2u l=5u ng=1
ecascode_g cascode_g 0 xlow.xdut.vcn 0 1
ecascode_d cascode_d 0 out_low 0 1
xcascode cascode_d cascode_g sink_d 0 sg13_lv_nmos w=6u l=0.5u ng=1

.control
op
let bottom_mv = (v(xlow.xdut.xota.tail) - @n.xunit.nsg13_lv_nmos[vdss]) * 1e3
let top_mv = (v(xhigh.xdut.xota.x1) - v(xhigh.xdut.xota.tail) - @n.xpair.nsg13_lv_nmos[vdss]) * 1e3
let output_mv = (v(vdd) - v(out_high) - abs(@n.xdriver.nsg13_lv_pmos[vdss])) * 1e3
let sink_mv = (v(xlow.xdut.xota.sink) - @n.xsink.nsg13_lv_nmos[vdss]) * 1e3
let cascode_mv = (v(out_low) - v(xlow.xdut.xota.sink) - @n.xcascode.nsg13_lv_nmos[vdss]) * 1e3
print @n.xunit.nsg13_lv_nmos[vdss] @n.xpair.nsg13_lv_nmos[vdss] @n.xdriver.nsg13_lv_pmos[vdss] @n.xpair.nsg13_lv_nmos[ids] @n.xdriver.nsg13_lv_pmos[ids] @n.xunit.nsg13_lv_nmos[ids] @n.xsink.nsg13_lv_nmos[vdss] @n.xcascode.nsg13_lv_nmos[vdss]
if abs(v(out_low) - 0.65) < 10e-3 & abs(v(out_high) - 0.85) < 10e-3
  echo "bottom_mv = $&bottom_mv"
  echo "top_mv = $&top_mv"
  echo "output_mv = $&output_mv"
  echo "sink_mv = $&sink_mv"
  echo "cascode_mv = $&cascode_mv"
else
  echo "headroom: a follower is not tracking its input"
end
.endc
.end
