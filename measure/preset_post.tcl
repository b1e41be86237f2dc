namespace eval preset {
    variable number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
}

# The loop bench's figures of one run, from its command.log. A line of the form
# "name = value" whose value is not a number is an error.
proc preset::figures {path} {
    variable number
    if {![file isfile $path]} {
        return -code error "preset::figures: no such file $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set figures [dict create]
    set line_number 0
    foreach line $lines {
        incr line_number
        if {![regexp {^([a-z_][a-z0-9_]*) = (.*)$} [string trim $line] -> name value]} {
            continue
        }
        if {![regexp $number $value]} {
            return -code error "preset::figures: $path line $line_number is garbled: [string trim $line]"
        }
        dict set figures $name $value
    }
    return $figures
}

# The transistors' step response of a run, response_1_ps onwards, and its step.
proc preset::Response {figures which} {
    foreach name {step_ps step_error_pct preset_shift_mv} {
        if {![dict exists $figures $name]} {
            return -code error "preset::compare: the $which run has no $name"
        }
    }
    set values {}
    for {set index 1} {[dict exists $figures response_${index}_ps]} {incr index} {
        lappend values [dict get $figures response_${index}_ps]
    }
    if {[llength $values] < 5} {
        return -code error "preset::compare: the $which run has [llength $values] response figures, at least 5 are needed"
    }
    return $values
}

# How far the difference figures move between a run and one with its preset
# moved: the largest change of the step response as a share of the step, and
# the change of step_error_pct in points.
proc preset::compare {base shifted} {
    set base_response [Response $base base]
    set shifted_response [Response $shifted shifted]
    if {[llength $base_response] != [llength $shifted_response]} {
        return -code error "preset::compare: [llength $base_response] and [llength $shifted_response] response figures"
    }
    set step [dict get $base step_ps]
    if {$step != [dict get $shifted step_ps] || $step == 0} {
        return -code error "preset::compare: steps of [dict get $base step_ps] and [dict get $shifted step_ps] ps"
    }
    set shift [expr {[dict get $shifted preset_shift_mv] - [dict get $base preset_shift_mv]}]
    if {$shift == 0} {
        return -code error "preset::compare: both runs have the same preset"
    }
    set largest 0.0
    foreach a $base_response b $shifted_response {
        set largest [expr {max($largest, abs($b - $a))}]
    }
    dict create \
        preset_shift_mv $shift \
        response_change_pct [expr {100.0 * $largest / abs($step)}] \
        step_error_change_pct [expr {abs([dict get $shifted step_error_pct] - [dict get $base step_error_pct])}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh measure/preset_post.tcl BASE_COMMAND_LOG SHIFTED_COMMAND_LOG"
        exit 2
    }
    if {[catch {preset::compare [preset::figures [lindex $argv 0]] [preset::figures [lindex $argv 1]]} result]} {
        puts stderr $result
        exit 1
    }
    dict for {name value} $result {
        puts [format "%s = %.3f" $name $value]
    }
}
