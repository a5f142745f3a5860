# invref_ota core: the kit's generators placed and wired by hand (um throughout)

# device sizes
set pair_w 3;   set pair_l 1
set load_w 9;   set load_l 0.5;  set load_nf 12
set m6_w 9;     set m6_l 0.3;    set m6_nf 32
set unit_w 2;   set unit_l 5;    set row_nf 10
set xm7_rows 10; set xm5_rows 3; set xm8_nf 5
set rz_w 1;     set rz_l 2.41
set cc_side 22.65

# procs
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc place {name gen x y args} {
    set cell [magic::gencell_makecell sg13g2::$gen {*}$args]
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
}

# The generator centres a device on its poly, which reaches 0.37 past the
# active on the contact side and 0.18 on the other, so the active sits
# 0.095 off the origin. We place by the active's lower edge yb instead.
proc mos {name gen xc yb w l nf gate args} {
    if {$gate eq "top"} {
        set y [expr {$yb + $w / 2.0 + 0.095}]
        set contacts {topc 1 botc 0}
    } else {
        set y [expr {$yb + $w / 2.0 - 0.095}]
        set contacts {topc 0 botc 1}
    }
    place $name $gen $xc $y w $w l $l nf $nf guard 0 conn_gates 1 doports 0 {*}$contacts {*}$args
}

# diffusion column k of a device centred on xc
proc col {xc l nf k} {
    expr {$xc + ($k - $nf / 2.0) * ($l + 0.38)}
}

proc dummy {name gen xc yb w l gate} {
    mos $name $gen $xc $yb $w $l 1 $gate viasrc 0 viadrn 0 viagate 0
}

# via stack between metal levels bottom and top over one box
proc vias {x1 y1 x2 y2 bottom top} {
    for {set level $bottom} {$level <= $top} {incr level} {
        set grow [expr {$level == 6 ? 0.4 : 0.06}]
        rect m$level [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    }
    for {set level $bottom} {$level < $top} {incr level} {
        rect via$level $x1 $y1 $x2 $y2
    }
}

# via2 onto the M2 strip of column x
proc drop {x y1 y2} {
    rect via2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

# substrate tie along a 0.16 um contact strip
proc ptap {x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    sg13g2::subconn_draw
    rect m1 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
}

# n-well tie, x1..x2 by y1..y2 of active
proc ntap {x1 y1 x2 y2} {
    rect nsd $x1 $y1 $x2 $y2
    rect nsc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect m1 [expr {$x1 + 0.02}] [expr {$y1 + 0.02}] [expr {$x2 - 0.02}] [expr {$y2 - 0.02}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

drc off
file mkdir build/layout
cd build/layout

# Stale cells from an earlier run would load under the new ones.
file delete {*}[glob -nocomplain *.mag]
load invref_ota -silent

# current-source array
# Each row is one generator of unit fingers with the sources at both ends,
# and an all-vss dummy finger shares each end column.
set unit_pitch [expr {$unit_l + 0.38}]
set xc 35.28
set row_pitch 3.4
set ring_left 2.15
set ring_right 68.41
set nrows [expr {$xm7_rows + 1 + $xm5_rows}]
proc row_y {r} { expr {1.0 + $::row_pitch * $r} }
set x_first [col $xc $unit_l $row_nf 0]
set x_last [col $xc $unit_l $row_nf $row_nf]
set unit_args [list viadrn 0 viasrc 80]

for {set r 0} {$r < $nrows} {incr r} {
    set yb [row_y $r]
    if {$r == $xm7_rows} {
        # xm8 has an odd finger count, so its right end column is a drain
        # and the dummy there gets its own active 0.8 um away.
        set x8 [expr {$x_first + $xm8_nf / 2.0 * $unit_pitch}]
        mos xm8 sg13_lv_nmos $x8 $yb $unit_w $unit_l $xm8_nf top {*}$unit_args
        set x_end [col $x8 $unit_l $xm8_nf $xm8_nf]
        set x_dummy [expr {$x_end + 0.8 + $unit_pitch / 2.0}]
        set drains {}
        for {set k 1} {$k <= $xm8_nf} {incr k 2} {lappend drains [col $x8 $unit_l $xm8_nf $k]}
        set sources {}
        for {set k 0} {$k < $xm8_nf} {incr k 2} {lappend sources [col $x8 $unit_l $xm8_nf $k]}
        set ib_first [lindex $drains 0]
    } else {
        mos xu$r sg13_lv_nmos $xc $yb $unit_w $unit_l $row_nf top {*}$unit_args
        set x_end $x_last
        set x_dummy [expr {$x_last + $unit_pitch / 2.0}]
        set drains {}
        for {set k 1} {$k < $row_nf} {incr k 2} {lappend drains [col $xc $unit_l $row_nf $k]}
        set sources {}
        for {set k 0} {$k <= $row_nf} {incr k 2} {lappend sources [col $xc $unit_l $row_nf $k]}
    }
    set x_left [expr {$x_first - $unit_pitch / 2.0}]
    dummy xdl$r sg13_lv_nmos $x_left $yb $unit_w $unit_l bottom
    dummy xdr$r sg13_lv_nmos $x_dummy $yb $unit_w $unit_l bottom

    # tie below the row, dummy plates and sources down to it
    ptap [expr {$ring_left + 0.07}] [expr {$yb - 0.73}] [expr {$ring_right - 0.07}] [expr {$yb - 0.57}]
    foreach x [list [expr {$x_left - $unit_pitch / 2.0}] [expr {$x_dummy - $unit_pitch / 2.0}]] {
        rect m1 [expr {$x - 0.15}] [expr {$yb - 0.75}] [expr {$x + $unit_pitch + 0.15}] [expr {$yb + 0.6}]
    }
    foreach x $sources {
        rect m1 [expr {$x - 0.15}] [expr {$yb - 0.75}] [expr {$x + 0.15}] [expr {$yb + 0.3}]
    }

    # drain strap on M3, gate bar out to the ibias spine
    rect m3 [expr {[lindex $drains 0] - 0.3}] [expr {$yb + 0.6}] [expr {[lindex $drains end] + 0.3}] [expr {$yb + 1.4}]
    foreach x $drains {drop $x [expr {$yb + 0.695}] [expr {$yb + 1.305}]}
    rect m2 0 [expr {$yb + 2.075}] $x_first [expr {$yb + 2.365}]
}

# top tie and ring sides
set y_top [expr {[row_y $nrows] - 0.8}]
ptap 1.67 [expr {$y_top + 0.07}] [expr {$ring_right - 0.07}] [expr {$y_top + 0.23}]
foreach x [list $ring_left [expr {$ring_right - 0.3}]] {
    ptap [expr {$x + 0.07}] [expr {[row_y 0] - 0.73}] [expr {$x + 0.23}] [expr {$y_top + 0.23}]
}

# ibias spine, xm8 drains onto it
rect m2 0 0.6 0.38 [expr {[row_y [expr {$nrows - 1}]] + 2.365}]
set yb [row_y $xm7_rows]
rect m3 0 [expr {$yb + 0.6}] $ib_first [expr {$yb + 1.4}]
rect via2 0.09 [expr {$yb + 0.695}] 0.29 [expr {$yb + 1.305}]

# input pair, A B B A with drains inside and tail shared
set pair_x 6.0
set pair_y 53.0
set pair_pitch [expr {2 * ($pair_l + 0.38)}]
set pair_args [list viasrc 90 viadrn 90]
mos xm1a sg13_lv_nmos $pair_x $pair_y $pair_w $pair_l 2 bottom {*}$pair_args
mos xm2a sg13_lv_nmos [expr {$pair_x + $pair_pitch}] $pair_y $pair_w $pair_l 2 top {*}$pair_args
mos xm2b sg13_lv_nmos [expr {$pair_x + 2 * $pair_pitch}] $pair_y $pair_w $pair_l 2 top {*}$pair_args
mos xm1b sg13_lv_nmos [expr {$pair_x + 3 * $pair_pitch}] $pair_y $pair_w $pair_l 2 bottom {*}$pair_args
dummy xdp0 sg13_lv_nmos 3.33 $pair_y $pair_w $pair_l top
dummy xdp1 sg13_lv_nmos 16.95 $pair_y $pair_w $pair_l top
rect m1 1.62 55.4 4.17 56.35
rect m1 16.11 55.4 18.58 56.35

# pair ring, its sides run down to the array's top tie
ptap 1.67 [expr {$y_top + 0.07}] 1.83 56.83
ptap 18.37 [expr {$y_top + 0.07}] 18.53 56.83
ptap 1.67 51.27 18.53 51.43
ptap 1.67 56.67 18.53 56.83

# pair straps: tail, d3, x1
rect m3 4.32 53.3 15.96 53.9
foreach x {4.62 7.38 10.14 12.9 15.66} {drop $x 53.5 53.7}
rect m3 5.7 54.25 14.58 54.85
foreach x {6.0 14.28} {drop $x 54.45 54.65}
rect m3 8.46 55.2 11.82 55.8
foreach x {8.76 11.52} {drop $x 55.4 55.6}

# gates out to the left edge
rect m2 0 52.635 15.66 52.925
rect m2 0 56.075 7.38 56.365

# mirror load, one device of 12 fingers, drains A B B A A B
set load_x 10.14
set load_y 58.3
mos xm34 sg13_lv_pmos $load_x $load_y $load_w $load_l $load_nf bottom viadrn 0 viasrc 90
dummy xdm0 sg13_lv_pmos 4.42 $load_y $load_w $load_l top
dummy xdm1 sg13_lv_pmos 15.86 $load_y $load_w $load_l top
rect nwell 2.8 57.6 17.5 69.3
ntap 3.5 67.9 16.8 68.9
rect m1 3.83 66.7 5.01 68.0
rect m1 15.27 66.7 16.45 68.0
for {set k 0} {$k <= $load_nf} {incr k 2} {
    set x [col $load_x $load_l $load_nf $k]
    rect m1 [expr {$x - 0.13}] 66.7 [expr {$x + 0.13}] 68.0
}
rect m3 5.44 59.3 13.08 61.0
foreach k {1 7 9} {drop [col $load_x $load_l $load_nf $k] 59.6 60.7}
rect m3 7.2 63.0 19.6 63.8
foreach k {3 5 11} {drop [col $load_x $load_l $load_nf $k] 63.1 63.7}

# d3 up to the mirror gate and drains, x1 up to the mirror drains
rect m4 5.7 54.25 6.5 61.0
rect via3 5.9 54.45 6.3 54.65
rect m3 5.7 57.8 6.5 58.36
rect via2 5.9 57.98 6.3 58.18
rect via3 5.9 57.98 6.3 58.18
rect via3 5.9 59.6 6.3 60.7
rect m4 9.8 55.2 10.6 63.8
rect via3 10.0 55.4 10.4 55.6
rect via3 10.0 63.1 10.4 63.7

# tail from the xm5 rows
rect m4 14.0 [expr {[row_y [expr {$xm7_rows + 1}]] + 0.6}] 15.0 53.9
for {set r [expr {$xm7_rows + 1}]} {$r < $nrows} {incr r} {
    set yb [row_y $r]
    rect via3 14.3 [expr {$yb + 0.695}] 14.7 [expr {$yb + 1.305}]
}
rect via3 14.3 53.5 14.7 53.7

# output device, two rows sharing the gate contacts between them
set m6_x 31.0
set m6_y 54.2
set m6_y2 [expr {$m6_y + $m6_w + 0.44}]
mos xm6a sg13_lv_pmos $m6_x $m6_y $m6_w $m6_l $m6_nf top viadrn 0 viasrc 60
mos xm6b sg13_lv_pmos $m6_x $m6_y2 $m6_w $m6_l $m6_nf bottom viadrn 0 viasrc 60
rect nwell 19.0 52.4 43.0 74.44
ntap 19.6 52.8 42.4 53.8
ntap 19.6 73.04 42.4 74.04
rect m1 19.45 52.82 19.73 74.02
rect m1 42.27 52.82 42.55 74.02
for {set k 0} {$k <= $m6_nf} {incr k 2} {
    set x [col $m6_x $m6_l $m6_nf $k]
    rect m1 [expr {$x - 0.13}] 53.7 [expr {$x + 0.13}] 54.5
    rect m1 [expr {$x - 0.13}] 72.34 [expr {$x + 0.13}] 73.14
}
rect m3 20.5 56.7 41.5 60.7
rect m3 20.5 66.14 41.5 70.14
for {set k 1} {$k < $m6_nf} {incr k 2} {
    set x [col $m6_x $m6_l $m6_nf $k]
    drop $x 57.2 60.2
    drop $x 66.64 69.64
}

# x1 from the mirror onto the gate bar, and on to Rz
rect m2 18.9 63.275 20.12 63.565
rect via2 19.1 63.32 19.5 63.52
rect m2 41.88 63.275 45.0 63.565
rect m2 44.57 63.275 45.0 [expr {64.775 - $rz_l / 2.0 - 0.1}]

# out buses: M6 drains, xm7 drains and Cc
foreach x {25.0 35.0} {
    rect m4 $x 1.5 [expr {$x + 1.0}] 70.3
    rect via3 [expr {$x + 0.2}] 57.2 [expr {$x + 0.8}] 60.2
    rect via3 [expr {$x + 0.2}] 66.64 [expr {$x + 0.8}] 69.64
}
rect m4 55.0 0.14 57.0 50.3
for {set r 0} {$r < $xm7_rows} {incr r} {
    set yb [row_y $r]
    foreach x {25.3 35.3 55.3} {
        rect via3 $x [expr {$yb + 0.695}] [expr {$x + 0.4}] [expr {$yb + 1.305}]
    }
}

# Rz with its ring on vss, far end up to Cc's bottom plate
set rz_y 64.775
set rz_top [expr {$rz_y + $rz_l / 2.0 + 0.22}]
place xrz rppd 45.0 $rz_y w $rz_w l $rz_l bar 0
rect m1 44.7 51.25 45.3 [expr {$rz_y - $rz_l / 2.0 - 0.87}]
vias 44.8 [expr {$rz_top - 0.2}] 45.2 [expr {$rz_top + 0.2}] 2 5
rect m5 44.74 [expr {$rz_top - 0.26}] 47.6 [expr {$rz_top + 0.26}]

# Cc, top plate brought down clear of the bottom plate
place xcc cap_cmim 59.2 63.42 w $cc_side l $cc_side
rect m6 54.5 48.0 57.5 52.5
vias 54.9 48.4 57.1 50.2 4 6

# ports
pin inp m2 0 56.075 0.8 56.365
pin inn m2 0 52.635 0.8 52.925
vias 55.3 0.2 56.7 0.6 3 4
pin out m3 55.24 0 56.76 0.66
vias 30.2 73.3 31.8 73.8 1 3
pin vdd m3 30.14 73.24 31.86 75.345
vias 8.2 68.1 9.8 68.7 1 3
pin vdd1 m3 8.14 68.04 9.86 75.345
vias 20.2 0.2 21.8 0.5 1 2
pin vss m2 20.14 0 21.86 0.56
pin ibias m2 0 0.6 0.38 1.6

writeall force
gds write invref_ota
quit -noprompt
