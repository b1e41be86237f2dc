package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure preset_post.tcl]

proc case {name} {
    file join $::root tests cases $name
}

proc run {args} {
    set figures [dict create step_ps 200.0 step_error_pct 7.0 preset_shift_mv 0.0]
    set index 0
    foreach value $args {
        dict set figures response_[incr index]_ps $value
    }
    return $figures
}

test preset-1 {the largest change is 4 ps of a 200 ps step, with the step error's change} -body {
    set result [preset::compare [preset::figures [case preset_base.log]] [preset::figures [case preset_shifted.log]]]
    lmap name {preset_shift_mv response_change_pct step_error_change_pct} {format %.3f [dict get $result $name]}
} -result {5.000 2.000 0.500}

test preset-2 {the worst change is found in either order and either sign} -body {
    set base [run -200 -180 -160 -140 -120]
    set shifted [dict replace [run -200 -181 -157 -140 -120] preset_shift_mv 5.0]
    set reversed [dict replace [run -199 -180 -160 -140 -123] preset_shift_mv 5.0]
    list [format %.2f [dict get [preset::compare $base $shifted] response_change_pct]] \
        [format %.2f [dict get [preset::compare $shifted $base] response_change_pct]] \
        [format %.2f [dict get [preset::compare $base $reversed] response_change_pct]]
} -result {1.50 1.50 1.50}

test preset-3 {a run with another step length fails} -body {
    preset::compare [run -200 -180 -160 -140 -120] [dict replace [run -200 -180 -160 -140 -120] step_ps 100.0 preset_shift_mv 5.0]
} -returnCodes error -match glob -result {*steps of 200.0 and 100.0 ps}

test preset-4 {two runs with the same preset fail} -body {
    preset::compare [run -200 -180 -160 -140 -120] [run -200 -181 -160 -140 -120]
} -returnCodes error -match glob -result {*same preset}

test preset-5 {a short or missing response fails} -body {
    list [catch {preset::compare [run -200 -180 -160 -140] [dict replace [run -200 -180 -160 -140] preset_shift_mv 5.0]} short] $short \
        [catch {preset::compare [dict remove [run -200 -180 -160 -140 -120] step_error_pct] [dict replace [run -200 -180 -160 -140 -120] preset_shift_mv 5.0]} missing] $missing
} -match glob -result {1 {*4 response figures*} 1 {*base run has no step_error_pct}}

test preset-6 {a garbled or missing log fails} -body {
    list [catch {preset::figures [case preset_garbled.log]} garbled] $garbled \
        [catch {preset::figures [case preset_absent.log]} absent] $absent
} -match glob -result {1 {*line 2 is garbled: preset_shift_mv = five} 1 {*no such file*}}

cleanupTests
