namespace eval band {}

# CURVES

# Band codes in rising order. Adjacent codes are compared, so a missing code
# is an error rather than a silently wider pair.
proc band::Codes {caller curves} {
    if {[catch {dict size $curves} count]} {
        return -code error "$caller: band curves are not a dictionary"
    }
    if {$count == 0} {
        return -code error "$caller: no band curves"
    }
    foreach code [dict keys $curves] {
        if {![string is digit -strict $code]} {
            return -code error "$caller: band code \"$code\" is not a whole number"
        }
    }
    set codes [lsort -integer [dict keys $curves]]
    foreach code [lrange $codes 0 end-1] next [lrange $codes 1 end] {
        if {$next != $code + 1} {
            return -code error "$caller: band codes jump from $code to $next"
        }
    }
    return $codes
}

# Points of one band sorted by vctrl.
proc band::Points {caller curves code} {
    if {![dict exists $curves $code]} {
        return -code error "$caller: no curve for band $code"
    }
    set points [dict get $curves $code]
    if {[catch {llength $points} count] || $count < 2} {
        return -code error "$caller: band $code needs at least two {vctrl freq} points"
    }
    foreach point $points {
        if {[catch {llength $point} size] || $size != 2
                || ![string is double -strict [lindex $point 0]]
                || ![string is double -strict [lindex $point 1]]} {
            return -code error "$caller: band $code has a bad point \"$point\""
        }
    }
    set points [lsort -real -index 0 $points]
    foreach previous [lrange $points 0 end-1] point [lrange $points 1 end] {
        if {[lindex $previous 0] == [lindex $point 0]} {
            return -code error "$caller: band $code has two points at vctrl [lindex $point 0]"
        }
    }
    return $points
}

proc band::Frequency {caller code points vctrl} {
    set first [lindex $points 0 0]
    set last [lindex $points end 0]
    if {$vctrl < $first || $vctrl > $last} {
        return -code error "$caller: vctrl $vctrl is outside band $code's curve \[$first, $last\]"
    }
    foreach previous [lrange $points 0 end-1] point [lrange $points 1 end] {
        lassign $previous v0 f0
        lassign $point v1 f1
        if {$vctrl <= $v1} {
            return [expr {$f0 + ($vctrl - $v0) * double($f1 - $f0) / ($v1 - $v0)}]
        }
    }
}

# Lowest and highest frequency of the piecewise-linear curve over [lo, hi].
proc band::Span {caller code points lo hi} {
    set frequencies [list [Frequency $caller $code $points $lo] [Frequency $caller $code $points $hi]]
    foreach point $points {
        lassign $point vctrl frequency
        if {$vctrl > $lo && $vctrl < $hi} {
            lappend frequencies $frequency
        }
    }
    set frequencies [lsort -real $frequencies]
    set low [lindex $frequencies 0]
    set high [lindex $frequencies end]
    if {$high <= $low} {
        return -code error "$caller: band $code does not tune over \[$lo, $hi\]"
    }
    list $low $high
}

# Slope at vctrl. On a point it is taken between its two neighbours.
proc band::Slope {points vctrl} {
    set last [expr {[llength $points] - 1}]
    for {set index 0} {$index <= $last} {incr index} {
        if {[lindex $points $index 0] == $vctrl} {
            set below [expr {max(0, $index - 1)}]
            set above [expr {min($last, $index + 1)}]
            break
        }
        if {$index > 0 && [lindex $points $index 0] > $vctrl} {
            set below [expr {$index - 1}]
            set above $index
            break
        }
    }
    lassign [lindex $points $below] v0 f0
    lassign [lindex $points $above] v1 f1
    expr {double($f1 - $f0) / ($v1 - $v0)}
}

proc band::Limits {caller lo hi} {
    if {![string is double -strict $lo] || ![string is double -strict $hi] || $lo >= $hi} {
        return -code error "$caller: bad vctrl range \[$lo, $hi\]"
    }
}

proc band::Number {caller name value} {
    if {![string is double -strict $value]} {
        return -code error "$caller: $name \"$value\" is not a number"
    }
}

# Mean spacing of f(mid) between adjacent bands.
proc band::Step {caller curves codes mid} {
    if {[llength $codes] < 2} {
        return -code error "$caller: a band step needs at least two bands"
    }
    set middles [lmap code $codes {
        Frequency $caller $code [Points $caller $curves $code] $mid
    }]
    set total 0.0
    foreach previous [lrange $middles 0 end-1] middle [lrange $middles 1 end] {
        set total [expr {$total + abs($middle - $previous)}]
    }
    expr {$total / ([llength $codes] - 1)}
}

# FIGURES

# Signed df/dvctrl in Hz/V where the band's curve passes through target.
proc band::gain {curves code target} {
    set points [Points band::gain $curves $code]
    Number band::gain target $target

    set places {}
    foreach point $points {
        if {[lindex $point 1] == $target} {
            lappend places [lindex $point 0]
        }
    }
    foreach previous [lrange $points 0 end-1] point [lrange $points 1 end] {
        lassign $previous v0 f0
        lassign $point v1 f1
        if {($f0 < $target && $target < $f1) || ($f1 < $target && $target < $f0)} {
            lappend places [expr {$v0 + ($target - $f0) * double($v1 - $v0) / ($f1 - $f0)}]
        }
    }
    if {[llength $places] == 0} {
        return -code error "band::gain: band $code does not reach $target Hz"
    }
    if {[llength $places] > 1} {
        return -code error "band::gain: band $code reaches $target Hz at vctrl [join [lsort -real $places] {, }]"
    }
    Slope $points [lindex $places 0]
}

proc band::choose {curves mid target} {
    Number band::choose mid $mid
    Number band::choose target $target
    set best {}
    foreach code [Codes band::choose $curves] {
        set distance [expr {abs([Frequency band::choose $code [Points band::choose $curves $code] $mid] - $target)}]
        if {$best eq "" || $distance < $best_distance} {
            set best $code
            set best_distance $distance
        }
    }
    return $best
}

# Distance of target inside the band's nearer edge, in band steps.
proc band::margin {curves code lo hi target} {
    Limits band::margin $lo $hi
    Number band::margin target $target
    set codes [Codes band::margin $curves]
    lassign [Span band::margin $code [Points band::margin $curves $code] $lo $hi] low high
    set step [Step band::margin $curves $codes [expr {($lo + $hi) / 2.0}]]
    expr {min($target - $low, $high - $target) / $step}
}

# Frequencies in the result are in MHz. Each band's gain_hz_per_v is taken at
# target when it is given and the band covers it (empty where it does not),
# otherwise at the band's own f(mid).
proc band::summary {curves lo hi {target ""}} {
    Limits band::summary $lo $hi
    if {$target ne ""} {
        Number band::summary target $target
    }
    set codes [Codes band::summary $curves]
    if {[llength $codes] < 2} {
        return -code error "band::summary: overlap needs at least two bands"
    }
    set mid [expr {($lo + $hi) / 2.0}]

    # per band
    set bands [dict create]
    foreach code $codes {
        set points [Points band::summary $curves $code]
        lassign [Span band::summary $code $points $lo $hi] low high
        set middle [Frequency band::summary $code $points $mid]
        if {$target eq ""} {
            set slope [Slope $points $mid]
        } elseif {$target >= $low && $target <= $high} {
            set slope [gain $curves $code $target]
        } else {
            set slope ""
        }
        dict set bands $code [dict create \
            f_lo_mhz [expr {[Frequency band::summary $code $points $lo] / 1e6}] \
            f_hi_mhz [expr {[Frequency band::summary $code $points $hi] / 1e6}] \
            fmin_mhz [expr {$low / 1e6}] \
            fmax_mhz [expr {$high / 1e6}] \
            fmid_mhz [expr {$middle / 1e6}] \
            mid_position [expr {double($middle - $low) / ($high - $low)}] \
            gain_hz_per_v $slope \
            overlap_next_pct ""]
    }

    # overlap of adjacent codes
    set worst ""
    foreach code [lrange $codes 0 end-1] next [lrange $codes 1 end] {
        set low0 [dict get $bands $code fmin_mhz]
        set high0 [dict get $bands $code fmax_mhz]
        set low1 [dict get $bands $next fmin_mhz]
        set high1 [dict get $bands $next fmax_mhz]
        set narrower [expr {min($high0 - $low0, $high1 - $low1)}]
        set overlap [expr {100.0 * (min($high0, $high1) - max($low0, $low1)) / $narrower}]
        dict set bands $code overlap_next_pct $overlap
        if {$worst eq "" || $overlap < $worst} {
            set worst $overlap
            set worst_code $code
        }
    }

    # extremes
    set fmin ""
    set fmax ""
    dict for {code figures} $bands {
        if {$fmin eq "" || [dict get $figures fmin_mhz] < $fmin} {
            set fmin [dict get $figures fmin_mhz]
            set fmin_code $code
        }
        if {$fmax eq "" || [dict get $figures fmax_mhz] > $fmax} {
            set fmax [dict get $figures fmax_mhz]
            set fmax_code $code
        }
    }

    set result [dict create \
        fmin_mhz $fmin fmin_code $fmin_code \
        fmax_mhz $fmax fmax_code $fmax_code \
        overlap_pct $worst overlap_code $worst_code \
        step_mhz [expr {[Step band::summary $curves $codes $mid] / 1e6}]]
    if {$target ne ""} {
        set choice [choose $curves $mid $target]
        dict set result choice $choice
        dict set result margin_steps [margin $curves $choice $lo $hi $target]
    }
    dict set result bands $bands
    return $result
}
