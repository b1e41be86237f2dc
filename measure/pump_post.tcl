source [file join [file dirname [info script]] wave.tcl]

namespace eval pump {
    variable fref 125e6
    # top of the gain range that the osc bench holds the design to
    variable kvco 220e6
}

# Figures from the vctrl ripple at zero net charge, as a dict.
# The tone is taken over the whole reference periods the file holds.
proc pump::figures {path} {
    variable fref
    variable kvco

    set waves [wave::read $path]
    if {![dict exists $waves v(vctrl)]} {
        return -code error "pump::figures: $path has no v(vctrl) column"
    }
    set t [dict get $waves time]
    set vctrl [dict get $waves v(vctrl)]
    set periods [expr {([lindex $t end] - [lindex $t 0]) * $fref}]
    if {$periods < 2.0 - 1e-6} {
        return -code error "pump::figures: $path spans [format %.2f $periods] reference periods, at least 2 are needed"
    }
    set tone [wave::tone $t $vctrl $fref [lindex $t 0] [lindex $t end]]

    dict create \
        kvco_mhz_per_v [expr {$kvco / 1e6}] \
        ripple_tone_mv [expr {$tone * 1e3}] \
        spur_dbc [wave::spur_dbc $tone $kvco $fref]
}

# Source current at 1.35 V and sink current at 0.45 V, each over its value at 0.9 V, as a dict.
# The file holds cp, sink and source, each current as a positive magnitude.
proc pump::full_ratios {path} {
    set waves [wave::read $path]
    foreach column {sink source} {
        if {![dict exists $waves $column]} {
            return -code error "pump::full_ratios: $path has no $column column"
        }
    }
    set levels [dict get $waves time]
    set currents [dict create]
    foreach level {0.45 0.9 1.35} {
        set rows [lsearch -all -exact [lmap cp $levels {expr {abs($cp - $level) < 1e-6}}] 1]
        if {[llength $rows] != 1} {
            return -code error "pump::full_ratios: $path holds [llength $rows] rows at cp = $level V, one expected"
        }
        foreach column {sink source} {
            set current [lindex [dict get $waves $column] [lindex $rows 0]]
            if {$current <= 0} {
                return -code error "pump::full_ratios: the $column current at cp = $level V in $path is $current A"
            }
            dict set currents $column $level $current
        }
    }
    dict create \
        source_full_ratio [expr {[dict get $currents source 1.35] / [dict get $currents source 0.9]}] \
        sink_full_ratio [expr {[dict get $currents sink 0.45] / [dict get $currents sink 0.9]}]
}

# Highest cp that the source drives with dn held high, taken where the net current read at the
# forced levels of cp first falls through zero going up. The file holds cp and the source current.
proc pump::top_rail {path} {
    set waves [wave::read $path]
    if {![dict exists $waves source]} {
        return -code error "pump::top_rail: $path has no source column"
    }
    set rows [lsort -real -index 0 [lmap cp [dict get $waves time] current [dict get $waves source] {list $cp $current}]]
    if {[llength $rows] < 2} {
        return -code error "pump::top_rail: $path holds [llength $rows] level, at least 2 are needed"
    }
    for {set index 1} {$index < [llength $rows]} {incr index} {
        if {[lindex $rows $index 0] == [lindex $rows $index-1 0]} {
            return -code error "pump::top_rail: $path holds cp = [lindex $rows $index 0] V twice"
        }
    }

    # FIRST CROSSING
    lassign [lindex $rows 0] low_cp low_current
    if {$low_current <= 0} {
        return -code error "pump::top_rail: the net current at the lowest level, cp = $low_cp V, is $low_current A, so the crossing lies below the levels"
    }
    set rail {}
    foreach row [lrange $rows 1 end] {
        lassign $row cp current
        if {$rail eq "" && $current <= 0} {
            set rail [expr {$low_cp + $low_current / ($low_current - $current) * ($cp - $low_cp)}]
        } elseif {$rail ne "" && $current > 0} {
            return -code error "pump::top_rail: the net current turns positive again at cp = $cp V in $path"
        }
        lassign $row low_cp low_current
    }
    if {$rail eq ""} {
        return -code error "pump::top_rail: the net current is still $low_current A at the highest level, cp = $low_cp V"
    }
    return $rail
}

# 1 for a mismatch sample and 0 for a nominal run, from the deck's run.log.
proc pump::mismatch_sample {path} {
    if {![file isfile $path]} {
        return -code error "pump::mismatch_sample: no $path"
    }
    set text [read [set channel [open $path]]][close $channel]
    set values [regexp -all -inline -line {^mismatch_sample\s*=\s*(\S+)\s*$} $text]
    if {[llength $values] != 2} {
        return -code error "pump::mismatch_sample: $path holds [expr {[llength $values] / 2}] mismatch_sample lines, one expected"
    }
    set value [lindex $values 1]
    if {![string is double -strict $value] || ($value != 0 && $value != 1)} {
        return -code error "pump::mismatch_sample: \"$value\" in $path is neither 0 nor 1"
    }
    expr {int($value)}
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        puts stderr "pump_post: SIGNOFF_DIR is not set; run this through signoff"
        exit 1
    }

    # The spur, the full-current ratios and the top rail are nominal figures, and a mismatch
    # sample writes none of their files.
    if {[pump::mismatch_sample [file join $::env(SIGNOFF_DIR) run.log]]} {
        exit 0
    }
    set figures [pump::figures [file join $::env(SIGNOFF_DIR) ripple.txt]]
    puts "kvco_mhz_per_v = [format %.0f [dict get $figures kvco_mhz_per_v]]"
    puts "ripple_tone_mv = [format %.4f [dict get $figures ripple_tone_mv]]"
    puts "spur_dbc = [format %.2f [dict get $figures spur_dbc]]"
    set ratios [pump::full_ratios [file join $::env(SIGNOFF_DIR) currents.txt]]
    puts "source_full_ratio = [format %.4f [dict get $ratios source_full_ratio]]"
    puts "sink_full_ratio = [format %.4f [dict get $ratios sink_full_ratio]]"
    puts "top_rail_v = [format %.4f [pump::top_rail [file join $::env(SIGNOFF_DIR) top_rail.txt]]]"
}
