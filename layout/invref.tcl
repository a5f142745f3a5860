# invref macro: the four drawn blocks and the decoder's routed die, placed and
# wired with straight metal (um throughout)

source layout/devices.tcl

# wire of width w along x from x1 to x2, centred on y
proc hwire {layer x1 x2 y w} {
    rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
}

# wire of width w along y from y1 to y2, centred on x
proc vwire {layer x y1 y2 w} {
    rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
}

# via stack from metal level bottom to top, centred on x, y
proc stack {x y bottom top {half 0.2}} {
    vias [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] $bottom $top
}

proc port_pin {name layer x1 y1 x2 y2 class use} {
    pin $name $layer $x1 $y1 $x2 $y2
    select area label
    port class $class
    port use $use
    select clear
}

drc off
file mkdir build/layout/invref
cd build/layout/invref
foreach old [glob -nocomplain *.mag] { file delete $old }

# the blocks as drawn and signed off: read as they are, written back unchanged
gds readonly true
gds rescale false
foreach cell {invref_ota invref_bias invref_itest invref_tmux} {
    gds read ../$cell.gds
}
gds read ../../flow/results/ihp-sg13g2/invref_tctl/base/6_final.gds

load invref -silent
box 0 0 0 0

# floorplan
# The core sits on the bottom channel with its input pins on the left. The
# copy, mirrored so its ibias and sense pins face the core, sits left of the
# array at the height of the M5 rows, and the bias sits right of the core with
# its replica diode at that height too. The decoder and the mux fill the space
# under the bias, beside the bias's control pins.
set width 187.0
set height 109.7
set core_x 43.1;    set core_y 12.0
set copy_x 1.0;     set copy_y 36.0;    set copy_w 39.1
set bias_x 120.22;  set bias_y 32.5;    set bias_w 64.6
set tctl_x 120.22;  set tctl_y 4.5;     set tctl_h 22.68
set tmux_x 143.42;  set tmux_y 14.0;    set tmux_w 15.8;   set tmux_h 6.2

getcell invref_ota child 0 0 parent ${core_x}um ${core_y}um
identify xota
getcell invref_itest h child 0 0 parent [expr {$copy_x + $copy_w}]um ${copy_y}um
identify xitest
getcell invref_bias child 0 0 parent ${bias_x}um ${bias_y}um
identify xbias
getcell invref_tctl child 0 0 parent ${tctl_x}um ${tctl_y}um
identify xtctl
getcell invref_tmux 180 child 0 0 parent [expr {$tmux_x + $tmux_w}]um [expr {$tmux_y + $tmux_h}]um
identify xtmux

# pins of the placed blocks, in macro coordinates
proc copy_x {x} { expr {$::copy_x + $::copy_w - $x} }
proc copy_y {y} { expr {$::copy_y + $y} }
proc tmux_x {x} { expr {$::tmux_x + $::tmux_w - $x} }
proc tmux_y {y} { expr {$::tmux_y + $::tmux_h - $y} }

# supplies
# Metal3 trunks along the bottom and top edges, 3 um wide for the macro's
# 0.3 mA with a drop under 2 mV end to end. Every block's vss drops to the
# bottom trunk on Metal2 and its vdd rises to the top trunk, each as wide as
# the block's own pin.
set vss_y1 0.5;  set vss_y2 3.5
set vdd_y1 [expr {$height - 3.6}];  set vdd_y2 [expr {$height - 0.6}]
rect m3 0 $vss_y1 $width $vss_y2
rect m3 0 $vdd_y1 $width $vdd_y2

proc to_vss {x1 x2 ytop} {
    rect m2 $x1 1.0 $x2 $ytop
    vias [expr {$x1 + 0.15}] 1.2 [expr {$x2 - 0.15}] 2.8 2 3
}
proc to_vdd {layer x1 x2 ybottom} {
    rect $layer $x1 $ybottom $x2 [expr {$::vdd_y2 - 0.2}]
    if {$layer eq "m2"} {
        vias [expr {$x1 + 0.15}] [expr {$::vdd_y1 + 0.2}] [expr {$x2 - 0.15}] [expr {$::vdd_y2 - 0.2}] 2 3
    }
}

to_vss [expr {$core_x + 20.14}] [expr {$core_x + 21.86}] [expr {$core_y + 0.56}]
# The copy's pins are 10 um wide, but vss carries only the copy's 6 uA and vdd
# nothing, so 1 um of each reaches the trunks.
set copy_supply_x [copy_x 8.0]
to_vss [expr {$copy_supply_x - 0.5}] [expr {$copy_supply_x + 0.5}] [copy_y 0.56]
to_vss [expr {$bias_x + 44.0}] [expr {$bias_x + 47.0}] [expr {$bias_y + 0.7}]
# the decoder's vss strap is 0.44 um wide; it widens below the die for the vias
to_vss [expr {$tctl_x + 10.06}] [expr {$tctl_x + 11.06}] $tctl_y
to_vss [tmux_x 4.95] [tmux_x 0.62] [tmux_y 4.59]

to_vdd m3 [expr {$core_x + 30.14}] [expr {$core_x + 31.86}] [expr {$core_y + 80.04}]
to_vdd m3 [expr {$core_x + 8.14}] [expr {$core_x + 9.86}] [expr {$core_y + 74.84}]
to_vdd m3 [expr {$bias_x + 29.9}] [expr {$bias_x + 36.0}] [expr {$bias_y + 72.0}]
to_vdd m2 [expr {$copy_supply_x - 0.5}] [expr {$copy_supply_x + 0.5}] [copy_y 20.6]

# The decoder and the mux take their vdd from a Metal5 strap over the bias,
# which draws no Metal5, and a Metal4 branch under the mux and over the
# decoder's Metal1 to Metal3.
set strap_x1 170.0;  set strap_x2 172.0
set branch_y1 11.2;  set branch_y2 12.2
rect m5 $strap_x1 $branch_y1 $strap_x2 [expr {$vdd_y2 - 0.2}]
rect m4 [expr {$tctl_x + 8.3}] $branch_y1 $strap_x2 $branch_y2
vias [expr {$strap_x1 + 0.2}] [expr {$branch_y1 + 0.2}] [expr {$strap_x2 - 0.2}] [expr {$branch_y2 - 0.2}] 4 5
vias [expr {$tctl_x + 8.55}] [expr {$branch_y1 + 0.3}] [expr {$tctl_x + 8.75}] [expr {$branch_y2 - 0.3}] 2 4
rect m2 [tmux_x 14.2] $branch_y1 [tmux_x 6.7] [tmux_y 4.84]
vias [tmux_x 13.9] [expr {$branch_y1 + 0.2}] [tmux_x 7.0] [expr {$branch_y2 - 0.2}] 2 4

# vbn
# From the bias's left edge down the gap beside the core, along the bottom
# channel on Metal4 to the array's gate bus at the core's lower left corner,
# and on up to the copy's gate filter. It carries only gate current, so
# minimum-width wire is enough; the channel keeps it 3 um from the copy's
# drain route.
set vbn_gap_x 117.5
set vbn_y 8.5
set vbn_left_x 40.45
hwire m3 [expr {$vbn_gap_x - 0.2}] [expr {$bias_x + 0.6}] [expr {$bias_y + 3.35}] 0.3
stack $vbn_gap_x [expr {$bias_y + 3.35}] 2 3
vwire m2 $vbn_gap_x $vbn_y [expr {$bias_y + 3.35}] 0.3
stack $vbn_gap_x $vbn_y 2 4
hwire m4 $vbn_left_x $vbn_gap_x $vbn_y 0.4
stack $vbn_left_x $vbn_y 3 4
vwire m3 $vbn_left_x $vbn_y [copy_y 17.0] 0.3
stack $vbn_left_x [expr {$core_y + 1.1}] 2 3
hwire m2 $vbn_left_x [expr {$core_x + 0.38}] [expr {$core_y + 1.1}] 1.0
stack $vbn_left_x [copy_y 17.0] 2 3
hwire m2 [copy_x 0.5] $vbn_left_x [copy_y 17.0] 0.3

# vcn: bias's left edge up the gap to the cascode gate pin on the core's right edge
set vcn_gap_x 116.0
hwire m3 [expr {$vcn_gap_x - 0.2}] [expr {$bias_x + 0.6}] [expr {$bias_y + 6.35}] 0.3
stack $vcn_gap_x [expr {$bias_y + 6.35}] 2 3
vwire m2 $vcn_gap_x [expr {$bias_y + 6.35}] [expr {$core_y + 55.525}] 0.3
rect m2 [expr {$core_x + 70.4}] [expr {$core_y + 55.235}] [expr {$vcn_gap_x + 0.15}] [expr {$core_y + 55.525}]

# drain: copy's drain, on the left edge once mirrored, down to the bottom
# channel, along it on Metal4 and up to the mux's drain pin
set drain_y 5.5
set drain_left_x 1.3
set drain_right_x 160.2
vwire m3 $drain_left_x [expr {$drain_y - 0.2}] [copy_y 2.4] 0.4
stack $drain_left_x $drain_y 3 4
hwire m4 $drain_left_x $drain_right_x $drain_y 0.4
stack $drain_right_x $drain_y 3 4
vwire m3 $drain_right_x [expr {$drain_y - 0.2}] [tmux_y 3.1] 0.4
rect m3 [tmux_x 0.6] [tmux_y 3.8] [expr {$drain_right_x + 0.2}] [tmux_y 3.1]

# vrep: bias's right edge down the right margin to the mux's vbn pin
set vrep_x 185.8
hwire m3 [expr {$bias_x + $bias_w - 0.6}] [expr {$vrep_x + 0.2}] [expr {$bias_y + 5.75}] 0.3
stack $vrep_x [expr {$bias_y + 5.75}] 2 3
vwire m2 $vrep_x [tmux_y 2.5] [expr {$bias_y + 5.75}] 0.3
stack $vrep_x [tmux_y 2.5] 2 3
rect m3 [tmux_x 0.6] [tmux_y 2.8] [expr {$vrep_x + 0.2}] [tmux_y 2.2]

# decoder outputs
# Metal2 up from the decoder's top pins into a channel of Metal3 tracks under
# the bias, then Metal2 down to the mux's enables and up to the bias's pins.
set tctl_top [expr {$tctl_y + $tctl_h}]
set pd_x [expr {$tctl_x + 6.24}]
set pd_b_x [expr {$tctl_x + 7.2}]
set en_ib_x [expr {$tctl_x + 12.96}]
set en_v_x [expr {$tctl_x + 13.92}]
set en_vb_x [expr {$tctl_x + 14.88}]
set en_i_x [expr {$tctl_x + 15.84}]
set bias_pins_y [expr {$bias_y + 0.6}]
set mux_top [expr {$tmux_y + $tmux_h}]

# pd and pd_b straight up onto the bias's Metal4 pins
set drop_y [expr {$bias_y - 0.5}]
vwire m2 $pd_x $tctl_top $drop_y 0.2
vias [expr {$pd_x - 0.1}] [expr {$drop_y - 0.2}] [expr {$bias_x + 6.5}] [expr {$drop_y + 0.2}] 2 4
vwire m4 [expr {$bias_x + 6.4}] [expr {$drop_y - 0.2}] $bias_pins_y 0.4
vwire m2 $pd_b_x $tctl_top $drop_y 0.2
stack $pd_b_x $drop_y 2 4
vwire m4 $pd_b_x [expr {$drop_y - 0.2}] $bias_pins_y 0.4

# pd_b on to the core's top edge, up the gap on Metal4
set pd_b_track [expr {$tctl_top + 0.72}]
set pd_b_gap_x 119.0
set pd_b_over_y 96.0
stack $pd_b_x $pd_b_track 2 3
hwire m3 $pd_b_gap_x $pd_b_x $pd_b_track 0.3
stack $pd_b_gap_x $pd_b_track 3 4
vwire m4 $pd_b_gap_x $pd_b_track $pd_b_over_y 0.4
hwire m4 [expr {$core_x + 42.85}] $pd_b_gap_x $pd_b_over_y 0.4
stack [expr {$core_x + 42.85}] $pd_b_over_y 2 4
vwire m2 [expr {$core_x + 42.85}] [expr {$core_y + 81.5}] $pd_b_over_y 0.3

# decoder pin at from_x up to its track, along it and down to the mux's pin at to_x
proc to_mux {from_x to_x track} {
    vwire m2 $from_x $::tctl_top $track 0.2
    stack $from_x $track 2 3
    hwire m3 $from_x $to_x $track 0.3
    stack $to_x $track 2 3
    vwire m2 $to_x [expr {$::mux_top - 0.6}] $track 0.3
}

# en_v: bias and mux
set en_v_track [expr {$pd_b_track + 0.7}]
to_mux $en_v_x [tmux_x 2.04] $en_v_track
hwire m3 [expr {$bias_x + 8.0}] $en_v_x $en_v_track 0.3
stack [expr {$bias_x + 8.0}] $en_v_track 3 4
vwire m4 [expr {$bias_x + 8.0}] $en_v_track $bias_pins_y 0.4

# en_vb: one Metal2 line from the mux's pin up to the bias's, crossing the
# channel, with a jog onto the bias's pin 0.5 um to its left
set en_vb_track [expr {$pd_b_track + 1.4}]
set en_vb_x2 [tmux_x 13.84]
set en_vb_bias_x [expr {$bias_x + 24.58}]
to_mux $en_vb_x $en_vb_x2 $en_vb_track
rect m2 [expr {$en_vb_bias_x - 0.15}] [expr {$en_vb_track - 0.2}] [expr {$en_vb_x2 + 0.15}] [expr {$bias_y - 0.6}]
vwire m2 $en_vb_bias_x [expr {$bias_y - 0.6}] $bias_pins_y 0.3

# en_i and en_ib: mux only
to_mux $en_i_x [tmux_x 3.61] [expr {$pd_b_track + 2.1}]
to_mux $en_ib_x [tmux_x 9.61] [expr {$pd_b_track + 2.8}]

# control inputs: from the decoder's left edge down the gap to the bottom
# edge, under the vss trunk on Metal2
foreach {name pin_y x via_y} {en 9.66 119.6 4.6  test 10.5 118.9 5.4  sel 11.34 118.2 6.2} {
    set y [expr {$tctl_y + $pin_y}]
    hwire m3 [expr {$x - 0.1}] [expr {$tctl_x + 0.5}] $y 0.2
    vwire m3 $x $via_y $y 0.2
    stack $x $via_y 2 3
    vwire m2 $x 0 $via_y 0.2
    port_pin $name m2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] 0.6 input signal
}

# ATEST: mux's left pin once turned, down the gap between decoder and mux
set atest_x 142.2
rect m3 [expr {$atest_x - 0.4}] [tmux_y 3.8] [tmux_x 15.0] [tmux_y 2.2]
vwire m3 $atest_x 4.6 [tmux_y 2.2] 0.8
vias [expr {$atest_x - 0.3}] 4.7 [expr {$atest_x + 0.3}] 5.3 2 3
vwire m2 $atest_x 0 5.0 0.8
port_pin atest m2 [expr {$atest_x - 0.4}] 0 [expr {$atest_x + 0.4}] 0.6 bidirectional analog

# VOUT: the core's output pin straight down to the bottom edge, its full
# 1.52 um width for the load's charging current
set out_x1 [expr {$core_x + 55.24}]
set out_x2 [expr {$core_x + 56.76}]
rect m3 $out_x1 4.6 $out_x2 $core_y
vias [expr {$out_x1 + 0.1}] 4.7 [expr {$out_x2 - 0.1}] 5.3 2 3
rect m2 $out_x1 0 $out_x2 5.0
port_pin vout m2 $out_x1 0 $out_x2 0.6 output analog

# VIN: left edge on Metal3, over the empty corner above the copy, to the
# core's input pin
set in_via_x 41.9
set y1 [expr {$core_y + 62.875}]
set y2 [expr {$core_y + 63.165}]
rect m3 0 $y1 [expr {$in_via_x + 0.2}] $y2
stack $in_via_x [expr {($y1 + $y2) / 2.0}] 2 3
rect m2 [expr {$in_via_x - 0.2}] $y1 [expr {$core_x + 0.8}] $y2
port_pin vin m3 0 $y1 0.6 $y2 input analog

# VFB: from the core's inn pin down the gap beside the copy, where it picks
# up the copy's sense filter, and along under the core to a pin on the
# bottom edge beside VOUT, so the sense line and the output leave the macro
# together and are tied at the load
set vfb_y [expr {$core_y + 59.58}]
set vfb_under_y 10.4
set vfb_x 96.5
# The riser keeps 1.9 um from vbn's on the far side of the gap, since VFB
# moves with every step.
set vfb_riser_x 42.6
rect m2 [expr {$vfb_riser_x - 0.2}] [expr {$core_y + 59.435}] [expr {$core_x + 0.8}] [expr {$core_y + 59.725}]
stack $vfb_riser_x $vfb_y 2 3
vwire m3 $vfb_riser_x $vfb_under_y $vfb_y 0.3
set sense_y [copy_y 19.3]
hwire m2 [copy_x 0.5] $vfb_riser_x $sense_y 0.3
stack $vfb_riser_x $sense_y 2 3
hwire m3 $vfb_riser_x $vfb_x $vfb_under_y 0.3
vwire m3 $vfb_x 6.2 $vfb_under_y 0.3
stack $vfb_x 6.2 2 3
vwire m2 $vfb_x 0 6.2 0.4
port_pin vfb m2 [expr {$vfb_x - 0.2}] 0 [expr {$vfb_x + 0.2}] 0.6 input analog

# supply pins: the whole trunks on Metal3, Metal4 and Metal5, so that a grid
# can land on them from above as well as from either side
foreach {name y1 y2 use} [list vss $vss_y1 $vss_y2 ground vdd $vdd_y1 $vdd_y2 power] {
    vias 0.4 [expr {$y1 + 0.4}] [expr {$width - 0.4}] [expr {$y2 - 0.4}] 3 5
    foreach layer {m3 m4 m5} {
        port_pin $name $layer 0 $y1 $width $y2 bidirectional $use
    }
}

# outline for the abstract
box 0um 0um ${width}um ${height}um
property FIXED_BBOX [box values]
property LEFclass BLOCK
property LEFsymmetry "X Y"

writeall force invref
gds write invref
lef write invref -hide
quit -noprompt
