source [file join [file dirname [file normalize [info script]]] wave.tcl]
source [file join [file dirname [file normalize [info script]]] band.tcl]

namespace eval osc {
    variable codes 16
    variable step 0.05
    variable first_point 0.35
    variable last_point 1.45
    variable lo 0.45
    variable hi 1.35
    variable target 4.0e9
    variable least_cycles 4
}

# ONE BAND

# Mean of v over each period between successive rising crossings. The tank
# puts a large ripple at twice its frequency on vctrl, so vctrl is only read
# as a mean over whole cycles.
proc osc::cycle_means {t v rises} {
    set means {}
    set boundary 0
    set start [lindex $rises 0]
    set area 0.0
    set previous_time [lindex $t 0]
    set previous_value [lindex $v 0]
    foreach time [lrange $t 1 end] value [lrange $v 1 end] {
        # close every period that ends inside this sample step
        while {$boundary < [llength $rises] && [lindex $rises $boundary] <= $time} {
            set edge [lindex $rises $boundary]
            set at_edge [expr {$previous_value + ($edge - $previous_time)
                * double($value - $previous_value) / ($time - $previous_time)}]
            if {$boundary > 0} {
                set area [expr {$area + 0.5 * ($previous_value + $at_edge) * ($edge - $previous_time)}]
                lappend means [expr {$area / ($edge - $start)}]
            }
            set start $edge
            set area 0.0
            set previous_time $edge
            set previous_value $at_edge
            incr boundary
        }
        if {$boundary > 0} {
            set area [expr {$area + 0.5 * ($previous_value + $value) * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return $means
}

# Points {vctrl frequency} at every step of vctrl from first_point to last_point. Each
# point takes the whole cycles whose mean control voltage lies within half a
# step of it, and pairs their frequency with that mean.
#
# The varactor gates settle through their bias resistors in about 40 ns, so
# during the ramp they sit above their bias by gate_offset. The varactors see
# the same voltages when settled at vctrl - gate_offset, which is therefore
# taken as the control voltage of each cycle.
proc osc::curve {path} {
    variable step
    variable first_point
    variable last_point
    variable least_cycles

    set data [wave::read $path]
    foreach column {vd v(vctrl) gate_offset} {
        if {![dict exists $data $column]} {
            return -code error "osc: $path has no column $column"
        }
    }
    set t [dict get $data time]
    set vd [dict get $data vd]

    set rises [wave::crossings $t $vd 0.0 rise]
    if {[llength $rises] < 2} {
        return -code error "osc: $path has [llength $rises] rising crossings, the oscillator did not run"
    }
    set means [lmap vctrl [cycle_means $t [dict get $data v(vctrl)] $rises] \
        offset [cycle_means $t [dict get $data gate_offset] $rises] {
        expr {$vctrl - $offset}
    }]

    set points {}
    set lowest [expr {int(round($first_point / $step))}]
    set last [expr {int(round($last_point / $step))}]
    for {set k $lowest} {$k <= $last} {incr k} {
        set level [expr {$k * $step}]
        set first ""
        set area 0.0
        set cycles 0
        foreach start [lrange $rises 0 end-1] stop [lrange $rises 1 end] mean $means {
            if {abs($mean - $level) <= $step / 2.0} {
                if {$first eq ""} {set first $start}
                set final $stop
                set area [expr {$area + $mean * ($stop - $start)}]
                incr cycles
            }
        }
        if {$cycles < $least_cycles} {
            return -code error "osc: $path has $cycles cycles near vctrl = $level V, at least $least_cycles are needed"
        }

        # slice, so that wave::frequency scans only the window
        set from [expr {max(0, [lsearch -sorted -real -bisect $t $first] - 1)}]
        set to [expr {min([llength $t] - 1, [lsearch -sorted -real -bisect $t $final] + 1)}]
        set frequency [wave::frequency [lrange $t $from $to] [lrange $vd $from $to] 0.0 $first $final]
        lappend points [list [expr {$area / ($final - $first)}] $frequency]
    }
    return $points
}

# ALL BANDS

proc osc::read_curves {directory} {
    variable codes
    set curves [dict create]
    for {set code 0} {$code < $codes} {incr code} {
        dict set curves $code [curve [file join $directory osc_band$code.txt]]
    }
    return $curves
}

proc osc::figures {curves} {
    variable lo
    variable hi
    variable target

    set summary [band::summary $curves $lo $hi $target]
    set choice [dict get $summary choice]
    set gain [dict get $summary bands $choice gain_hz_per_v]
    if {$gain eq ""} {
        return -code error "osc: band $choice does not reach [expr {$target / 1e6}] MHz"
    }

    # The loop's polarity assumes that raising vctrl lowers the frequency.
    if {$gain >= 0} {
        return -code error "osc: gain at [expr {$target / 1e6}] MHz in band $choice is $gain Hz/V, it must be negative"
    }

    set positions [lmap code [dict keys [dict get $summary bands]] {
        dict get $summary bands $code mid_position
    }]
    set result [dict create \
        fmin_mhz [dict get $summary fmin_mhz] \
        fmax_mhz [dict get $summary fmax_mhz] \
        overlap_pct [dict get $summary overlap_pct] \
        kvco_mhz_per_v [expr {abs($gain) / 1e6}] \
        band_4g $choice \
        margin_steps [dict get $summary margin_steps] \
        mid_position_min [tcl::mathfunc::min {*}$positions] \
        mid_position_max [tcl::mathfunc::max {*}$positions]]
    dict for {code band} [dict get $summary bands] {
        dict set result f_lo_b$code [dict get $band f_lo_mhz]
        dict set result f_mid_b$code [dict get $band fmid_mhz]
        dict set result f_hi_b$code [dict get $band f_hi_mhz]
    }
    return $result
}

proc osc::report {figures} {
    dict for {name value} $figures {
        if {$name eq "band_4g"} {
            puts "$name = $value"
        } elseif {[string match *position* $name] || [string match margin* $name]} {
            puts [format "%s = %.3f" $name $value]
        } else {
            puts [format "%s = %.2f" $name $value]
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    osc::report [osc::figures [osc::read_curves $::env(SIGNOFF_DIR)]]
}
