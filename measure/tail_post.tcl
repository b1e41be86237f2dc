source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval tail {
    variable codes 32
    variable settle_before 100e-9    ;# current averaged this long before the release
    variable guard 2e-9              ;# and up to this long before its edge
    variable settle_after 100e-9     ;# and from this long after it to the end
    variable after_min 300e-9
}

# Steps of the tail current from each code to the next, as shares of the
# mean step from code 0 to the last code. A binary group with the wrong unit
# count shows as a step far from 1 where that group turns on.
proc tail::steps {currents} {
    variable codes

    if {[llength $currents] != $codes} {
        return -code error "tail: [llength $currents] codes, $codes are needed"
    }
    set unit [expr {([lindex $currents end] - [lindex $currents 0]) / double($codes - 1)}]
    if {$unit <= 0} {
        return -code error "tail: the current does not rise from code 0 to code [expr {$codes - 1}]"
    }
    set result {}
    foreach low [lrange $currents 0 end-1] high [lrange $currents 1 end] {
        lappend result [expr {($high - $low) / $unit}]
    }
    list $unit $result
}

proc tail::figures {path} {
    variable codes

    set data [wave::read $path]
    foreach column {tail_current} {
        if {![dict exists $data $column]} {
            return -code error "tail: $path has no column $column"
        }
    }
    set sweep [dict get $data time]
    if {[llength $sweep] != $codes} {
        return -code error "tail: $path holds [llength $sweep] codes, $codes are needed"
    }
    set code 0
    foreach value $sweep {
        if {abs($value - $code) > 1e-6} {
            return -code error "tail: $path holds code $value where code $code belongs"
        }
        incr code
    }
    lassign [steps [dict get $data tail_current]] unit ratios
    set lowest [tcl::mathfunc::min {*}$ratios]
    set highest [tcl::mathfunc::max {*}$ratios]
    dict create \
        unit_ua [expr {1e6 * $unit}] \
        step_min $lowest \
        step_min_code [expr {[lsearch -exact $ratios $lowest] + 1}] \
        step_max $highest \
        step_max_code [expr {[lsearch -exact $ratios $highest] + 1}] \
        current_ma_31 [expr {1e3 * [lindex [dict get $data tail_current] end]}]
}

# RELEASE

# Shift of the tail current when vc_hold falls, in unit steps: the mean from
# settle_after past the falling edge to the end, less the mean over
# settle_before up to just before it. The peak is the largest excursion after
# the edge. vc_hold must stay low once it has fallen.
proc tail::release {path unit} {
    variable settle_before
    variable guard
    variable settle_after
    variable after_min

    set data [wave::read $path]
    foreach column {tail_current v(vc_hold)} {
        if {![dict exists $data $column]} {
            return -code error "tail: $path has no column $column"
        }
    }
    set t [dict get $data time]
    set current [dict get $data tail_current]
    set hold [dict get $data v(vc_hold)]
    set edges [wave::crossings $t $hold [expr {[lindex $hold 0] / 2.0}] fall]
    if {[llength $edges] != 1} {
        return -code error "tail: $path has [llength $edges] falling edges of vc_hold, one is needed"
    }
    set edge [lindex $edges 0]
    if {[llength [wave::crossings $t $hold [expr {[lindex $hold 0] / 2.0}] rise]]} {
        return -code error "tail: vc_hold rises again in $path"
    }
    if {$edge - $settle_before - $guard < [lindex $t 0]} {
        return -code error "tail: $path releases vc_hold [format %.3g [expr {$edge * 1e9}]] ns in, too early to read the current before it"
    }
    if {[lindex $t end] - $edge < $after_min} {
        return -code error "tail: $path ends [format %.3g [expr {([lindex $t end] - $edge) * 1e9}]] ns after the release, [format %.3g [expr {$after_min * 1e9}]] ns are needed"
    }
    set before [wave::mean $t $current [expr {$edge - $settle_before - $guard}] [expr {$edge - $guard}]]
    set after [wave::mean $t $current [expr {$edge + $settle_after}] [lindex $t end]]
    set peak 0.0
    foreach time $t value $current {
        if {$time >= $edge && abs($value - $before) > abs($peak)} {set peak [expr {$value - $before}]}
    }
    list [expr {($after - $before) / $unit}] [expr {$peak / $unit}]
}

# MAIN

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        puts stderr "tail_post: SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {
        set figures [tail::figures [file join $::env(SIGNOFF_DIR) tail.txt]]
        tail::release [file join $::env(SIGNOFF_DIR) release.txt] [expr {1e-6 * [dict get $figures unit_ua]}]
    } release]} {
        puts stderr "tail_post: $release"
        exit 1
    }
    lassign $release shift peak
    puts [format "unit_ua = %.2f" [dict get $figures unit_ua]]
    puts [format "step_min = %.4f" [dict get $figures step_min]]
    puts "step_min_code = [dict get $figures step_min_code]"
    puts [format "step_max = %.4f" [dict get $figures step_max]]
    puts "step_max_code = [dict get $figures step_max_code]"
    puts [format "current_ma_31 = %.3f" [dict get $figures current_ma_31]]
    puts [format "release_shift = %.4f" [expr {abs($shift)}]]
    puts [format "release_shift_signed = %.4f" $shift]
    puts [format "release_peak = %.4f" $peak]
}
