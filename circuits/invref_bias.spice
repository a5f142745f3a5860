* invref_bias: constant-gm beta multiplier with start-up, sources ibias into the OTA's M8

.subckt invref_bias vdd vss ibias vcn vrep pd pd_b en_v en_vb

* multiplier core, K = 8
xm1 vn vn vss vss sg13_lv_nmos w=2u l=1u ng=1 ; 5 uA at the current density and length of the OTA pair, so gm1 tracks 1/RB
xm2 nd vn ns vss sg13_lv_nmos w=16u l=1u ng=8 ; K = 8 fingers of the xm1 finger, a 3x3 array around xm1

* nmos cascodes
* Without them the DIBL of xm2 at L = 1 um moves ibias by 36 %/V of supply.
xm1c vc vc vn vss sg13_lv_nmos w=25.6u l=1u ng=16 ; deep weak inversion keeps vc low for xm3 at 1.08 V and -40 C
xm2c vp vc nd vss sg13_lv_nmos w=6.4u l=1u ng=4 ; 4x narrower than xm1c, so xm2c gets the spare VDS when hot

* RB, four pieces in series
xrb1 ns r1 vss rppd w=1u l=18.5u b=0 ; about 19.4 kOhm in all, sets 5 uA at typical
xrb2 r1 r2 vss rppd w=1u l=18.5u b=0
xrb3 r2 r3 vss rppd w=1u l=18.5u b=0
xrb4 r3 vss vss rppd w=1u l=18.5u b=0

* pmos mirror and output
xm3 vc vp vdd vdd sg13_lv_pmos w=32u l=4u ng=16 ; long L for mirror accuracy, W/L = 8 lifts vp for the cascode headroom when hot
xm4 vp vp vdd vdd sg13_lv_pmos w=32u l=4u ng=16
xm5 ibias vp vdd vdd sg13_lv_pmos w=64u l=4u ng=32 ; twice xm4, 10 uA into M8

* cascode gate of the OTA's M7
* A diode at the cascode's length stacked on one diode unit of the
* current-source array puts the cascode's source near vbn, so M7's margin
* follows its own saturation voltage over the corners. vcn has no
* power-down switch: pulled down with EN, it cut the cascode off some 20 ns
* before x1 turned M6 off, and a held VOUT rose by up to 0.2 V. Left alone,
* it decays through the two diodes once xm11 is off.
xm11 vcn vp vdd vdd sg13_lv_pmos w=12u l=4u ng=6 ; 6 fingers of xm5, 1.9 uA
xm12 vcn vcn ncs vss sg13_lv_nmos w=1.2u l=0.5u ng=1 ; 1.6 uA/um against the cascode's 3.3, which splits the room between M7 and the cascode
xm13 ncs ncs vss vss sg13_lv_nmos w=2u l=5u ng=1 ; one unit

* vbn replica for the test readout
* Two units of the M5/M7/M8 array at 2 uA each, the density of M8, so vrep sits
* at vbn and a meter on ATEST loads only this leg. At 4 uA the 10 MOhm meter
* moves vrep by about 1 mV. The leg keeps the 2 um finger of xm5: with 3.2 um
* fingers vrep sat 3.5 mV low at typical.
xm9 rep vp vdd vdd sg13_lv_pmos w=25.6u l=4u ng=13 ; 4 uA, 0.4 of xm5
xm10 vrep vrep vss vss sg13_lv_nmos w=4u l=5u ng=2 ; two units, diode

* The leg runs only while the readout is selected, which saves its 4 uA in
* the normal mode. The switch sits on the drain side, so its drop only takes
* VDS from xm9. It is an NMOS with its gate at VDD, since vrep sits near
* 0.4 V: a PMOS there conducted only near its threshold and took 0.2 V or
* more from xm9, which put vrep 0.4 mV lower at typical.
xs9 rep en_v vrep vss sg13_lv_nmos w=1u l=0.5u ng=1
xs10 vrep en_vb vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
* With the leg off, vp couples rep up past VDD once xs9 opens, so a
* minimum PMOS holds it at VDD until the readout is selected again.
xs11 rep en_v vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1

* start-up
* At ss, 1.32 V and -40 C with the high passives xm6 outpulls xm7, which vn
* leaves in weak inversion there, so x stays high and xm8 keeps drawing
* current from vp. The start-up does not release at that corner.
xm6 xu vss vdd vdd sg13_lv_pmos w=0.15u l=50u ; weak pull-up
* The pull-up's long gate stays on vss and a small switch between it and x
* cuts it off instead. With the gate on pd, its 7.5 um2 of gate drove x to
* -0.6 V and VDD + 0.3 V at the EN edges.
xs6 x pd xu vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
xm7 x vn vss vss sg13_lv_nmos w=0.15u l=1u ; pulls x low once vn is up, except at ss, 1.32 V and -40 C (above)
xm8 vp x vss vss sg13_lv_nmos w=0.5u l=1u ; kicks current from vp into vss while x is high

* power-down: mirror gates to vdd, NMOS gates and the kick to vss
* At 0.3 um by 0.5 um each NMOS leaks at most 8 nA in the normal mode (ff, 105 C).
xs1 vp pd_b vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
xs2 vn pd vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
xs3 vc pd vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
xs4 ibias pd vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
xs5 x pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; smallest gate, since x holds only a few fF and its channel charge lands there

.ends invref_bias
