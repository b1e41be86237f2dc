drc off
crashbackups stop
units microns

# SIZES
# Device sizes in um, as in circuits/bank.spice. Placement follows from them.
set unit_cap 6.1                ;# xc1 xc2
set switch_finger 6.0           ;# xs, four fingers of 6 um in two mirrored halves
set unit_res 20.0               ;# xr1 xr2, two series strips each
set fixed_cap 9.15              ;# xcf1 xcf2
set coupling_cap 19.3           ;# xcvp xcvn
set varactor_finger 7.0         ;# xvp xvn, m=16 drawn as 16 fingers
set gate_res 14.0               ;# xrgp xrgn
set top_res 44.8                ;# xrt
set bottom_res 11.0             ;# xrb
set follower_top_res 20.0       ;# xrft
set follower_bottom_res 31.0    ;# xrfb, five series strips (155 um)
set bias_res 22.65              ;# xrfs, two series strips (45.3 um)
set load_res 3.2                ;# xrfl
set follower_cap 9.8            ;# xcfg
set decap 15.7                  ;# xcft xcfl
set follower_finger 5.0         ;# xmf, four fingers (20 um)
set code_pmos_finger 4.0        ;# xip0 to xip3, 2 to 16 fingers (8 to 64 um)
set code_nmos {0.5 1.0 2.0 4.0} ;# xin0 to xin3

# FLOORPLAN
# x = 0 is the symmetry axis, p on the left and n on the right. Unit rows keep
# 1.6 um between MIM plates, so each plate is 1.34 um from foreign metal3.
set row [expr {max($unit_cap + 1.6, $switch_finger + 1.7)}]
set half_switch 2.2             ;# switch halves apart, code lines run between them
set cap_gap 3.0                 ;# axis to the unit MIM cell edge
set plate_edge [expr {$cap_gap + $unit_cap + 1.86}]
set res_gap [expr {$plate_edge + 3.34}]              ;# inner end of the unit resistors
set off_x [lmap k {4 3 2 1} {expr {-$plate_edge - 0.84 - 0.5 * $k}}]   ;# bn0 to bn3, metal2
set code_x {-0.96 -0.32 0.32 0.96}      ;# b0 to b3, metal3
set strap_half 1.5              ;# metal4 straps joining the top plates
set groups {{3 8} {2 4} {1 2} {0 1}}     ;# code and unit count, bottom row first
set band_y {-29.6 -22.4 -15.2 -8.0}     ;# code inverters b0 to b3
set nmos_x 8.0
set off_bias_x -7.0
set on_bias_x 8.84
set ring_tie_x 10.0
array set track_y {vss -33.6 off_bias -34.2 on_bias -34.8 fg -35.4 vg -36.0}
set field_top -37.0
set vdd_y -87.2
set vss_y -88.0

# HELPERS
proc snap5 {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    set left [snap5 [expr {min($x1, $x2)}]]
    set right [snap5 [expr {max($x1, $x2)}]]
    set bottom [snap5 [expr {min($y1, $y2)}]]
    set top [snap5 [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc device {type args} {
    box values 0 0 0 0
    magic::gencell sky130::$type generated {*}$args
    set cell [instance list celldef generated]
    select cell generated
    delete
    return $cell
}

proc put {cell name x y {turn ""}} {
    box values 0 0 0 0
    getcell $cell {*}$turn child 0 0 parent [snap5 $x]um [snap5 $y]um
    identify $name
}

# A MIM placed by the centre of its plate. The kit's cell is centred 0.73 um
# off the plate, with the bottom-plate contacts 1.4 um beyond it on the right,
# or on the left when flipped.
proc mim {name w x y {flip 0}} {
    set cell [device sky130_fd_pr__cap_mim_m3_1 w $w l $w]
    if {$flip} {
        put $cell $name [expr {$x - 0.73}] $y h
    } else {
        put $cell $name [expr {$x + 0.73}] $y
    }
}

proc strip_x {w x {flip 0}} {
    return [expr {$flip ? $x - $w / 2 - 1.4 : $x + $w / 2 + 1.4}]
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.16}] [expr {$x + 0.15}] [expr {$y + 0.16}]
    square m2 $x $y 0.16
    square via1 $x $y 0.13
}

# Via1 on the columns of a one-finger device, 0.44 um apart
proc via1_narrow {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square m2 $x $y 0.185
    square m3 $x $y 0.17
    square via2 $x $y 0.14
}

proc via3 {x y} {
    square m3 $x $y 0.25
    square m4 $x $y 0.21
    square via3 $x $y 0.16
}

proc mcon {x y} {
    square li $x $y 0.085
    square m1 $x $y 0.16
    square mcon $x $y 0.085
}

proc vline {layer x y1 y2 {half 0.13}} {
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc hline {layer y x1 x2 {half 0.16}} {
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc stub {x from to} {
    vline m1 $x $from $to
    via1 $x $to
}

proc label_on {layer name x y} {
    square $layer $x $y 0.1
    label $name c $layer
}

# A vertical resistor of strips joined in series, placed by its top edge. Each
# strip of the kit's cell reaches 2.28 um beyond its body, where its head is.
# Returns the x of each strip and the y of its top and bottom head centres.
proc resistor {name l count x top} {
    set cell [device sky130_fd_pr__res_high_po_0p35 l $l nx $count guard 0]
    set half [expr {$l / 2 + 2.28}]
    put $cell $name $x [expr {$top - $half}]
    set strips {}
    for {set k 0} {$k < $count} {incr k} {
        lappend strips [expr {$x + ($k - ($count - 1) / 2.0) * 0.83}]
    }
    set upper [expr {$top - 1.28}]
    set lower [expr {$top - 2 * $half + 1.28}]
    # Alternate links at the bottom and the top heads
    for {set k 0} {$k < $count - 1} {incr k} {
        set y [expr {$k % 2 ? $upper : $lower}]
        rect m1 [lindex $strips $k] [expr {$y - 1.05}] [lindex $strips $k+1] [expr {$y + 1.05}]
    }
    return [list $strips $upper $lower]
}

# UNIT CELL
# [xc1 | xs | xc2] with xr1 and xr2 outside, mirrored about x = 0. The a bar
# runs at +1.5 um and the b bar at -1.5 um, the one part that is not a mirror
# image.
cellname create bank_unit
load bank_unit

set cap_half [expr {($unit_cap + 1.86) / 2}]
set cap_x [expr {$cap_gap + $cap_half}]
set plate_x [expr {$cap_x + 0.73}]
mim xc1 $unit_cap -$plate_x 0                           ;# contacts face the switch
mim xc2 $unit_cap $plate_x 0 1

# Each half has its drain metal at the top and its source metal at the bottom,
# or the reverse, over 80 % of the finger. Staggering cuts the metal between a
# and b, the largest load on an off unit, for about 1 ohm more.
set left_half [device sky130_fd_pr__nfet_01v8 w $switch_finger l 0.15 nf 2 guard 0 viadrn -80 viasrc +80]
set right_half [device sky130_fd_pr__nfet_01v8 w $switch_finger l 0.15 nf 2 guard 0 viadrn +80 viasrc -80]
put $left_half xsl -$half_switch 0                     ;# columns a b a
put $right_half xsr $half_switch 0 h                   ;# columns b a b, equal diffusion on a and b

set res [device sky130_fd_pr__res_high_po_0p35 l $unit_res guard 0]
set res_half [expr {$unit_res / 2 + 2.28}]
set res_x [expr {$res_gap + $res_half}]
foreach y {1.5 -1.5} k {a b} {
    put $res xr1$k -$res_x $y 90                        ;# along the row, 3 um apart
    put $res xr2$k $res_x $y 270
}

# Substrate taps above and below the switch, shared with the next row, on a
# vss strap across the row. There are none beside the outer columns, which
# would load a and b.
set tap_y [expr {$row / 2}]
set edge [expr {$res_gap + 2 * $res_half + 1.0}]
foreach y [list $tap_y -$tap_y] {
    rect psd -3.0 [expr {$y - 0.15}] 3.0 [expr {$y + 0.15}]
    rect li -3.0 [expr {$y - 0.085}] 3.0 [expr {$y + 0.085}]
    rect psc -2.9 [expr {$y - 0.085}] 2.9 [expr {$y + 0.085}]
    rect mcon -2.9 [expr {$y - 0.085}] 2.9 [expr {$y + 0.085}]
    hline m1 $y -$edge $edge
}

# Switch nodes. The bias resistors take a and b from the far edge of the
# bottom plates, so no bar runs under the plates.
foreach x [list [expr {-$half_switch - 0.48}] [expr {-$half_switch + 0.48}] $half_switch] {
    via1 $x 1.5
    via1 [expr {-$x}] -1.5
}
set strip [expr {$cap_gap + 0.26}]
set head_in [expr {$res_gap + 2.335}]
set turn [expr {$plate_edge + 0.44}]
foreach side {1 -1} {
    set y [expr {1.5 * $side}]
    hline m2 $y [expr {-$side * ($strip + 0.185)}] [expr {$side * ($half_switch + 0.2)}]
    via2 [expr {-$side * $strip}] $y
    rect m3 [expr {-$side * $plate_edge}] [expr {$y - 0.3}] [expr {-$side * ($turn + 0.35)}] [expr {$y + 0.3}]
    via2 [expr {-$side * $turn}] $y
    via1 [expr {-$side * $turn}] $y
    hline m1 $y [expr {-$side * $head_in}] [expr {-$side * ($turn - 0.15)}]
    # Off end of the other strip, across the channel
    hline m1 [expr {-$y}] [expr {-$side * $head_in}] [expr {$side * ([lindex $off_x 3] + 0.15)}]
}

# Series link at the outer heads
set head_out [expr {$res_gap + 2 * $res_half - 0.23}]
foreach side {-1 1} {
    rect m1 [expr {$side * ($head_out - 2.105)}] -1.65 [expr {$side * $head_out}] 1.65
}

# Gate bars. Each switch half contacts one finger at the top and one at the bottom.
set gate_y [expr {$switch_finger / 2 + 0.32}]
hline m1 $gate_y -2.6 2.6
hline m1 -$gate_y -2.6 2.6

# BANK
cellname create bank
load bank

# UNIT ROWS
set unit_count 0
foreach group $groups {
    lassign $group code count
    for {set k 0} {$k < $count} {incr k} {
        set y [expr {$unit_count * $row}]
        set name [expr {$code == 0 ? "xu0" : "xu$code[string index abcdefgh $k]"}]
        put bank_unit $name 0 $y                        ;# groups in order, b3 nearest its inverter
        set line [lindex $code_x $code]
        foreach gy [list $gate_y [expr {-$gate_y}]] {
            via1 $line [expr {$y + $gy}]
            via2 $line [expr {$y + $gy}]
        }
        set channel [lindex $off_x $code]
        via1 $channel [expr {$y - 1.5}]
        via1 [expr {-$channel}] [expr {$y + 1.5}]
        incr unit_count
    }
    set last_row($code) [expr {$unit_count - 1}]
}
set column_top [expr {($unit_count - 0.5) * $row}]

# The startup bench probes the switch nodes of the first unit of b3, which the
# extraction can't name from the schematic, because the units of a group are
# interchangeable there.
label_on m2 xu3a_a 0 1.5
label_on m2 xu3a_b 0 -1.5

# CODE INVERTERS
# One band a code, the largest at the top, so that each off line turns in
# under the lines that still run down beside it.
set top_band [lindex $band_y 3]
foreach code {0 1 2 3} {
    set y [lindex $band_y $code]
    set fingers [expr {2 << $code}]
    set pmos [device sky130_fd_pr__pfet_01v8_lvt w $code_pmos_finger l 0.35 nf $fingers]
    put $pmos xip$code 0 $y                           ;# own n-well on off_bias
    set nmos_w [lindex $code_nmos $code]
    set nmos [device sky130_fd_pr__nfet_01v8 w $nmos_w l 0.15 nf 1]
    put $nmos xin$code $nmos_x $y                      ;# beside its PMOS, under the on_bias line

    # Gates on the code line, bottom pads joined for their metal area
    set pad_y [expr {$y + $code_pmos_finger / 2 + 0.35}]
    set line [lindex $code_x $code]
    set left [expr {min(-0.32 * $fingers - 0.2, $line - 0.3)}]
    rect m1 $left [expr {$pad_y - 0.145}] [expr {$nmos_x + 0.145}] [expr {$pad_y + 0.145}]
    set low_y [expr {2 * $y - $pad_y}]
    rect m1 [expr {-0.32 * $fingers + 0.16}] [expr {$low_y - 0.145}] [expr {0.32 * $fingers - 0.16}] [expr {$low_y + 0.145}]
    set low_pad [expr {$y - $nmos_w / 2 - 0.275}]
    rect m1 [expr {$nmos_x - 0.145}] [expr {$low_pad - 0.205}] [expr {$nmos_x + 0.145}] [expr {$low_pad + 0.115}]
    if {$code < 3} {
        # One n-well with the band above, closer than the 1.27 um between wells
        set well [expr {0.32 * $fingers + 0.835}]
        rect nwell -$well [expr {$y + 3.0}] $well [expr {[lindex $band_y $code+1] - 3.0}]
    }
    vline m1 $nmos_x [expr {$y + $nmos_w / 2 + 0.16}] $pad_y 0.145
    via1 $line $pad_y
    via2 $line $pad_y

    # Drains on the off line, sources on off_bias
    set channel [lindex $off_x $code]
    hline m2 [expr {$y + 1.0}] $channel [expr {-$channel}]
    vline m2 $channel [expr {$y + 1.0}] [expr {-$row / 2}] 0.1
    vline m2 [expr {-$channel}] [expr {$y + 1.0}] [expr {-$row / 2}] 0.1
    hline m2 [expr {$y - 1.0}] [expr {$off_bias_x - 0.185}] [expr {0.32 * $fingers + 0.16}]
    for {set k 0} {$k <= $fingers} {incr k} {
        set x [expr {($k - $fingers / 2) * 0.64}]
        via1 $x [expr {$k % 2 ? $y + 1.0 : $y - 1.0}]
    }
    set ring [expr {-0.32 * $fingers - 0.57}]
    mcon $ring [expr {$y - 1.0}]
    via1 $ring [expr {$y - 1.0}]
    via2 $off_bias_x [expr {$y - 1.0}]

    # NMOS drain up to the off line, source on on_bias, ring on vss
    via1_narrow [expr {$nmos_x - 0.22}] $y
    vline m2 [expr {$nmos_x - 0.22}] $y [expr {$y + 1.16}]
    via1_narrow [expr {$nmos_x + 0.22}] $y
    hline m2 $y [expr {$nmos_x + 0.09}] [expr {$on_bias_x + 0.185}]
    via2 $on_bias_x $y
    mcon [expr {$nmos_x + 0.79}] $y
    hline m1 $y [expr {$nmos_x + 0.79}] $ring_tie_x
    via1 $ring_tie_x $y
    via2 $ring_tie_x $y
}
vline m3 $ring_tie_x $track_y(vss) [expr {$top_band + 0.17}] 0.17
via2 $ring_tie_x $track_y(vss)

# CODE AND OFF LINES
set column_bottom [expr {-$row / 2}]
foreach code {0 1 2 3} {
    set x [lindex $code_x $code]
    vline m3 $x $vss_y [expr {$last_row($code) * $row + $gate_y + 0.17}] 0.17
    label_on m3 b$code $x [expr {$vss_y + 0.2}]
    set x [lindex $off_x $code]
    set top [expr {$last_row($code) * $row + 1.7}]
    vline m2 $x $column_bottom $top 0.1
    vline m2 [expr {-$x}] $column_bottom $top 0.1
}

# BIAS TRACKS
# Horizontal metal2 between the inverters and the resistor field. Heads reach
# them on metal1 stubs, so a stub can pass under the other tracks.
hline m2 $track_y(vss) -$edge $edge
hline m2 $track_y(off_bias) -25.2 4.45
hline m2 $track_y(on_bias) 4.9 25.2
hline m2 $track_y(fg) -11.3 16.2
hline m2 $track_y(vg) -8.3 -2.8
vline m3 $off_bias_x $track_y(off_bias) [expr {$top_band - 0.83}] 0.17
via2 $off_bias_x $track_y(off_bias)
vline m3 $on_bias_x $track_y(on_bias) [expr {$top_band + 0.17}] 0.17
via2 $on_bias_x $track_y(on_bias)

# RESISTOR FIELD
# Each resistor's top heads go to the bias tracks and its bottom head to vdd
# or vss, so no wire crosses the field.
set gap 1.0
set x -8.8
foreach {name l count top_net bottom_net} [list \
        xrt $top_res 1 vg vdd \
        xrb $bottom_res 1 vg vss \
        xrft $follower_top_res 1 fg vdd \
        xrfb $follower_bottom_res 5 fg vss \
        xrfs $bias_res 2 {off_bias on_bias} {} \
        xrfl $load_res 1 on_bias vss] {
    set width [expr {1.27 + ($count - 1) * 0.83}]
    lassign [resistor $name $l $count [expr {$x + $width / 2}] $field_top] strips upper lower
    foreach strip $strips net $top_net {
        if {$net ne ""} {
            stub $strip [expr {$upper - 1.05}] $track_y($net)
        }
    }
    if {$bottom_net eq "vdd"} {
        stub [lindex $strips end] [expr {$lower + 1.05}] $vdd_y
    } elseif {$bottom_net eq "vss"} {
        vline m1 [lindex $strips end] [expr {$lower + 1.05}] $vss_y
    }
    set x [expr {$x + $width + $gap}]
}

# FOLLOWER
set follower [device sky130_fd_pr__nfet_01v8_lvt w $follower_finger l 0.15 nf 4]
set fx -12.5
set fy -41.5
put $follower xmf $fx $fy                             ;# beside the field, under the tracks it feeds
set pad [expr {$follower_finger / 2 + 0.32}]
rect m1 [expr {$fx - 0.45}] [expr {$fy + $pad - 0.16}] [expr {$fx + 1.51}] [expr {$fy + $pad + 0.16}]
rect m1 [expr {$fx - 0.95}] [expr {$fy - $pad - 0.16}] [expr {$fx + 1.51}] [expr {$fy - $pad + 0.16}]
vline m1 [expr {$fx + 1.38}] [expr {$fy - $pad - 0.16}] $track_y(fg)
via1 [expr {$fx + 1.38}] $track_y(fg)
# Sources on off_bias, drains on vdd, ring on vss
hline m2 [expr {$fy + 1.2}] [expr {$fx - 1.75}] [expr {$fx + 1.12}]
hline m2 [expr {$fy - 1.2}] [expr {$fx - 0.64}] [expr {$fx + 2.05}]
foreach k {0 2 4} {
    via1 [expr {$fx + ($k - 2) * 0.48}] [expr {$fy + 1.2}]
}
foreach k {1 3} {
    via1 [expr {$fx + ($k - 2) * 0.48}] [expr {$fy - 1.2}]
}
via1 [expr {$fx - 1.6}] [expr {$fy + 1.2}]
stub [expr {$fx - 1.6}] [expr {$fy + 1.2}] $track_y(off_bias)
via1 [expr {$fx + 1.9}] [expr {$fy - 1.2}]
stub [expr {$fx + 1.9}] [expr {$fy - 1.2}] $vdd_y
mcon [expr {$fx - 1.53}] [expr {$fy - 1.5}]
hline m1 [expr {$fy - 1.5}] [expr {$fx - 2.4}] [expr {$fx - 1.53}]
vline m1 [expr {$fx - 2.27}] [expr {$fy - 1.5}] $vss_y

# DECOUPLING
set decap_x 25.15
mim xcft $decap -$decap_x -14.15                   ;# off_bias, beside the inverters
mim xcfl $decap $decap_x -14.15 1                  ;# on_bias, mirrored
foreach {side net} {-1 off_bias 1 on_bias} {
    set x [expr {$side * $decap_x}]
    vline m4 $x $track_y($net) -20.0 0.3
    via3 $x $track_y($net)
    via2 $x $track_y($net)
    set sx [expr {$side * [strip_x $decap -$decap_x]}]
    via2 $sx -21.0
    vline m2 $sx $track_y(vss) -21.0 0.185
}
mim xcfg $follower_cap 16.0 -44.0                  ;# follower gate
vline m4 16.0 $track_y(fg) -40.0 0.3
via3 16.0 $track_y(fg)
via2 16.0 $track_y(fg)
set sx [strip_x $follower_cap 16.0]
via2 $sx -48.0
via1 $sx -48.0
vline m1 $sx -48.0 $vss_y

# SUPPLY TRACKS
# A substrate tap runs under vss, the one net that taps the substrate.
hline m2 $vdd_y -12.4 -3.4
hline m1 $vss_y -$edge $edge
# Straps from the taps of every row down the two edges
foreach side {-1 1} {
    set x [expr {$side * ($edge - 0.2)}]
    vline m2 $x $vss_y $column_top 0.2
    for {set k 0} {$k <= $unit_count} {incr k} {
        via1 $x [expr {($k - 0.5) * $row}]
    }
    via1 $x $vss_y
}
rect psd -34.6 [expr {$vss_y - 0.25}] 34.6 [expr {$vss_y + 0.25}]
rect li -34.6 [expr {$vss_y - 0.085}] 34.6 [expr {$vss_y + 0.085}]
rect psc -34.5 [expr {$vss_y - 0.085}] 34.5 [expr {$vss_y + 0.085}]
rect mcon -34.5 [expr {$vss_y - 0.085}] 34.5 [expr {$vss_y + 0.085}]
label_on m2 vdd -8.0 $vdd_y
label_on m1 vss 0.0 $vss_y

# TANK NODES
# The top plates of a column are joined by metal4 straps, with no bus over
# them, to keep p and n light.
for {set k 0} {$k < $unit_count - 1} {incr k} {
    foreach side {-1 1} {
        set x [expr {$side * $plate_x}]
        rect m4 [expr {$x - $strap_half}] [expr {$k * $row + $unit_cap / 2 - 0.25}] [expr {$x + $strap_half}] [expr {($k + 1) * $row - $unit_cap / 2 + 0.25}]
    }
}

# FIXED CAPACITORS
# Two plates with their bottom plates on opposite sides. Each bottom plate
# reaches the other top plate on a short metal5 strap, n above p.
set column_cap_top [expr {$last_row(0) * $row + $unit_cap / 2}]
set fixed_y [expr {$column_cap_top + 1.6 + $fixed_cap / 2}]
mim xcf1 $fixed_cap -$plate_x $fixed_y                 ;# p top plate above the p column
mim xcf2 $fixed_cap $plate_x $fixed_y 1
set fixed_strip [strip_x $fixed_cap -$plate_x]
set landing [expr {$plate_x - $fixed_cap / 2 + 1.2}]
foreach side {1 -1} {
    set sx [expr {$side * $fixed_strip}]
    set lx [expr {$side * $landing}]
    set y [expr {$fixed_y + $side * 1.8}]
    rect via4 [expr {$sx - 0.59}] [expr {$y - 0.59}] [expr {$sx + 0.59}] [expr {$y + 0.59}]
    rect via4 [expr {$lx - 0.59}] [expr {$y - 0.59}] [expr {$lx + 0.59}] [expr {$y + 0.59}]
    rect m5 [expr {$sx - $side * 0.71}] [expr {$y - 0.8}] [expr {$lx + $side * 0.71}] [expr {$y + 0.8}]
}
set plate_top [expr {$last_row(0) * $row + $unit_cap / 2 - 0.25}]
foreach side {-1 1} {
    set x [expr {$side * $plate_x}]
    rect m4 [expr {$x - $strap_half}] $plate_top [expr {$x + $strap_half}] [expr {$fixed_y - $fixed_cap / 2 + 0.25}]
}

# VARACTORS
# Each varactor sits outside its coupling capacitor, on the side of the
# bottom-plate contacts, and its gate bars end at the via stack there.
set coupling_y [expr {$fixed_y + $fixed_cap / 2 + 1.6 + $coupling_cap / 2}]
set coupling_x [expr {0.8 + $coupling_cap / 2}]
mim xcvp $coupling_cap -$coupling_x $coupling_y 1     ;# gp contacts on the outer side
mim xcvn $coupling_cap $coupling_x $coupling_y
foreach side {-1 1} {
    set x [expr {$side * $plate_x}]
    rect m4 [expr {$x - $strap_half}] [expr {$fixed_y + $fixed_cap / 2 - 0.25}] [expr {$x + $strap_half}] [expr {$coupling_y - $coupling_cap / 2 + 0.25}]
}
set gp_x [strip_x $coupling_cap $coupling_x]
set varactor [device sky130_fd_pr__pfet_01v8_lvt w $varactor_finger l 0.35 nf 16]
set vx [expr {$gp_x + 1.1 + 5.955}]
set vy $coupling_y
set vctrl_y [expr {$coupling_y + $coupling_cap / 2 + 1.0}]
set gate_res_cell [device sky130_fd_pr__res_high_po_0p35 l $gate_res guard 0]
set gate_res_half [expr {$gate_res / 2 + 2.28}]
set ry [expr {$coupling_y - $coupling_cap / 2 + 1.3}]
set bar [expr {$varactor_finger / 2 + 0.35}]
foreach side {-1 1} name {p n} {
    set x [expr {$side * $vx}]
    put $varactor xv$name $x $vy                        ;# n-well on vctrl
    set gx [expr {$side * $gp_x}]
    foreach gy [list $bar -$bar] {
        hline m1 [expr {$vy + $gy}] [expr {$x + $side * 4.955}] [expr {$gx - $side * 0.15}] 0.145
    }
    vline m1 $gx [expr {$ry - 0.16}] [expr {$vy + $bar + 0.145}] 0.15
    via1 $gx $vy
    via2 $gx $vy
    for {set k 0} {$k <= 16} {incr k} {
        via1 [expr {$x + ($k - 8) * 0.64}] [expr {$vy - 0.5}]
    }
    foreach rx [list [expr {$x - 5.69}] [expr {$x + 5.69}]] {
        mcon $rx [expr {$vy - 0.5}]
        via1 $rx [expr {$vy - 0.5}]
    }
    hline m2 [expr {$vy - 0.5}] [expr {$x - 5.85}] [expr {$x + 5.85}]
    vline m2 [expr {$x + $side * 5.69}] [expr {$vy - 0.5}] $vctrl_y 0.16
    put $gate_res_cell xrg$name [expr {$side * (1.0 + $gate_res_half)}] $ry [expr {$side < 0 ? 90 : 270}]   ;# inner heads meet vg on the axis
    hline m1 $ry [expr {$gx + $side * 0.15}] [expr {$side * (1.0 + 2 * $gate_res_half - 2.335)}]
}
hline m2 $vctrl_y [expr {-$vx - 5.85}] [expr {$vx + 5.85}]
label_on m2 vctrl [expr {-$vx}] $vctrl_y

# VARACTOR GATE BIAS
hline m1 $ry -3.335 3.335
set vg_y [expr {$fixed_y + $fixed_cap / 2 - 0.1}]
vline m1 0 $vg_y $ry
via1 0 $vg_y
via2 0 $vg_y
via3 0 $vg_y
vline m4 0 [expr {$track_y(vg) + 2.6}] $vg_y 0.15
hline m4 [expr {$track_y(vg) + 2.6}] -3.15 0.15 0.15
vline m4 -3.0 $track_y(vg) [expr {$track_y(vg) + 2.75}] 0.15
via3 -3.0 $track_y(vg)
via2 -3.0 $track_y(vg)

# TANK PORTS
# Landing pads for the core and the coil, over the coupling capacitors' top plates
set port_y [expr {$coupling_y + $coupling_cap / 2 - 2.0}]
foreach side {-1 1} name {p n} {
    set x [expr {$side * $plate_x}]
    rect via4 [expr {$x - 0.59}] [expr {$port_y - 0.59}] [expr {$x + 0.59}] [expr {$port_y + 0.59}]
    rect m5 [expr {$x - 1.05}] [expr {$port_y - 1.05}] [expr {$x + 1.05}] [expr {$port_y + 1.05}]
    label_on m5 $name $x $port_y
}

file mkdir build/layout
gds write build/layout/bank.gds
quit -noprompt
