source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval tail {
    variable codes 32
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

# MAIN

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        puts stderr "tail_post: SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {tail::figures [file join $::env(SIGNOFF_DIR) tail.txt]} figures]} {
        puts stderr "tail_post: $figures"
        exit 1
    }
    puts [format "unit_ua = %.2f" [dict get $figures unit_ua]]
    puts [format "step_min = %.4f" [dict get $figures step_min]]
    puts "step_min_code = [dict get $figures step_min_code]"
    puts [format "step_max = %.4f" [dict get $figures step_max]]
    puts "step_max_code = [dict get $figures step_max_code]"
    puts [format "current_ma_31 = %.3f" [dict get $figures current_ma_31]]
}
