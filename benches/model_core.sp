invref core responses for the Verilog-A model parameters

* One part a run, chosen by the model bench through part:
*
*   part  circuit             analysis
*   1     follower            operating point, written to rest.txt
*   2     follower            AC, one run a driven port
*   3     forced copy         DC sweep of x1 (M6)
*   4     forced copy         DC sweep of d3 (mirror)
*
* Each part runs in its own ngspice, side by side with the others. The model
* bench sets the forced copy's sources to the rest point of part 1 before it
* starts parts 3 and 4.

vsupply vdd 0 {vdd}
vtest test_drive 0 0
vsel sel_drive 0 0

* Leaf blocks wired as the top level wires them, with its route loads but
* those on VOUT, VFB and VIN, which the model's top level carries, and the step
* bench's load on ATEST. M6 alone draws from stage and the mirror alone from
* mirror.
.subckt core_blocks vdd vin vfb vout stage mirror en test sel
xbias vdd 0 vbn vcn vrep pd pd_b en_v en_vb invref_bias
xota vin vfb vout stage mirror 0 vbn vcn pd_b invref_ota
xitest vdd 0 vbn vfb drain invref_itest
xtmux vdd 0 drain vrep atest en_i en_ib en_v en_vb invref_tmux
xtctl vdd 0 en test sel en_i en_ib en_v en_vb pd pd_b invref_tctl
cvbn vbn 0 24f
cvcn vcn 0 3f
cdrain drain 0 15f
cvrep vrep 0 6f
cen_i en_i 0 7f
cen_ib en_ib 0 4f
cen_v en_v 0 4f
cen_vb en_vb 0 8f
cpd pd 0 2f
cpd_b pd_b 0 8f
catest atest 0 2f
ratest atest 0 100meg
cpin atest 0 1p
.ends core_blocks

.if (part <= 2)
* small signal: the follower closed at DC through lfeedback and open at AC,
* each port held at AC ground by a 1 F capacitor through its probe
vref ref 0 0.75
rsource ref vin 5k
vstage vdd stage 0
vmirror vdd mirror 0
rtest test_drive test 10k
ren vdd en 10k
rsel sel_drive sel 10k
xac vdd vin vfb vout stage mirror en test sel core_blocks
lfeedback vout vfb 1e6
vprobe_inp vin hold_inp dc 0 ac 0
chold_inp hold_inp 0 1
vprobe_inn vfb hold_inn dc 0 ac 0
chold_inn hold_inn 0 1
vprobe_x1 xac.xota.x1 hold_x1 dc 0 ac 0
chold_x1 hold_x1 0 1
vprobe_out vout hold_out dc 0 ac 0
chold_out hold_out 0 1
imirror 0 xac.xota.d3 dc 0 ac 0

.else
* DC laws of M6 and of the mirror: in, out, x1 and d3 forced to the rest
* point of part 1, then x1 or d3 swept
rtest_forced test_drive test_forced 10k
ren_forced vdd en_forced 10k
rsel_forced sel_drive sel_forced 10k
vstage_forced vdd stage_forced 0
vmirror_forced vdd mirror_forced 0
xforced vdd in_forced out_forced out_forced stage_forced mirror_forced en_forced test_forced sel_forced core_blocks
vin_forced in_forced 0 0.75
vout_forced out_forced 0 0.75
vx1_forced xforced.xota.x1 0 0.8
vd3_forced xforced.xota.d3 0 0.8
.endif

.csparam part = {part}

.control
set numdgt=10

if part = 1
  save v(xac.xota.d3) v(xac.xota.x1) v(vout) vstage#branch vmirror#branch
  op
  let vx1 = v(xac.xota.x1)
  let vd3 = v(xac.xota.d3)
  let vout = v(vout)
  let i5 = i(vmirror)
  let i7 = i(vstage)
  echo "vx1 = $&vx1" > rest.txt
  echo "vd3 = $&vd3" >> rest.txt
  echo "vout = $&vout" >> rest.txt
  echo "i5 = $&i5" >> rest.txt
  echo "i7 = $&i7" >> rest.txt
end

if part = 2
  save vprobe_inp#branch vprobe_inn#branch vprobe_x1#branch vprobe_out#branch v(xac.xota.d3)
  alter @vprobe_inp[acmag] = 1
  ac dec 20 1k 1g
  wrdata ac_inp.txt vprobe_inp#branch vprobe_inn#branch vprobe_x1#branch vprobe_out#branch
  alter @vprobe_inp[acmag] = 0
  alter @vprobe_inn[acmag] = 1
  ac dec 20 1k 1g
  wrdata ac_inn.txt vprobe_inp#branch vprobe_inn#branch vprobe_x1#branch vprobe_out#branch
  alter @vprobe_inn[acmag] = 0
  alter @vprobe_x1[acmag] = 1
  ac dec 20 1k 1g
  wrdata ac_x1.txt vprobe_inp#branch vprobe_inn#branch vprobe_x1#branch vprobe_out#branch
  alter @vprobe_x1[acmag] = 0
  alter @vprobe_out[acmag] = 1
  ac dec 20 1k 1g
  wrdata ac_out.txt vprobe_inp#branch vprobe_inn#branch vprobe_x1#branch vprobe_out#branch
  alter @vprobe_out[acmag] = 0
  alter @imirror[acmag] = 1
  ac dec 20 1k 1g
  wrdata ac_d3.txt v(xac.xota.d3)
end

* A sweep point may need more than the default 50 iterations, and the
* fallback to gmin and source stepping is refused as a lost operating point.
if part >= 3
  save vstage_forced#branch vmirror_forced#branch
  option itl2=200
  let vx1 = @vx1_forced[dc]
  let vd3 = @vd3_forced[dc]
  let x1_low = vx1 - 0.3
  let x1_high = vx1 + 0.15
  let d3_low = vd3 - 0.15
  let d3_high = vd3 + 0.15
  set x1_low = $&x1_low
  set x1_high = $&x1_high
  set d3_low = $&d3_low
  set d3_high = $&d3_high
end
if part = 3
  dc vx1_forced $x1_low $x1_high 1m
  wrdata m6.txt vstage_forced#branch
end
if part = 4
  dc vd3_forced $d3_low $d3_high 1m
  wrdata mirror.txt vmirror_forced#branch
end
.endc
.end
