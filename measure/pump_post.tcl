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

    # The spur is a nominal row, and a mismatch sample writes no ripple.
    if {[pump::mismatch_sample [file join $::env(SIGNOFF_DIR) run.log]]} {
        exit 0
    }
    set figures [pump::figures [file join $::env(SIGNOFF_DIR) ripple.txt]]
    puts "kvco_mhz_per_v = [format %.0f [dict get $figures kvco_mhz_per_v]]"
    puts "ripple_tone_mv = [format %.4f [dict get $figures ripple_tone_mv]]"
    puts "spur_dbc = [format %.2f [dict get $figures spur_dbc]]"
}
