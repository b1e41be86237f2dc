package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure vcd.tcl]
set cases [file join $root tests cases]
source [file join $cases vcd_cases.tcl]
# The VCD texts are written to scratch files, read from there by name.
set scratch [makeDirectory vcd_cases]
dict for {name text} $vcd_cases { makeFile $text $name $scratch }

proc near {a b} { expr {abs($a - $b) < 1e-18} }

set data [vcd::read [file join $scratch logic_port.vcd]]

# READING

test vcd-read-1 {one-bit signals are read and real ones skipped} -body {
    lsort [dict keys $data]
} -result {band0 band1 ref_d reg_ready reg_write rst_d}

test vcd-read-2 {femtosecond stamps become seconds} -body {
    near [lindex [dict get $data rst_d] end 0] 10e-9
} -result 1

test vcd-read-3 {a missing file fails} -body {
    vcd::read [file join $scratch no_such.vcd]
} -returnCodes error -match glob -result {*no such file*}

test vcd-read-4 {an empty file fails} -body {
    vcd::read [file join $cases empty.txt]
} -returnCodes error -match glob -result {*is empty*}

test vcd-read-5 {a file without a timescale fails} -body {
    vcd::read [file join $scratch vcd_no_timescale.vcd]
} -returnCodes error -match glob -result {*no timescale*}

test vcd-read-6 {a garbled line fails} -body {
    vcd::read [file join $scratch vcd_garbled.vcd]
} -returnCodes error -match glob -result {*line 6 cannot be read*}

test vcd-read-7 {time going backwards fails} -body {
    vcd::read [file join $scratch vcd_backwards.vcd]
} -returnCodes error -match glob -result {*goes back in time*}

test vcd-read-8 {a vector variable fails} -body {
    vcd::read [file join $scratch vcd_wide.vcd]
} -returnCodes error -match glob -result {*4 bits wide*}

test vcd-read-9 {a file of blank lines fails} -body {
    vcd::read [file join $cases blank.txt]
} -returnCodes error -match glob -result {*is empty*}

test vcd-read-10 {a file with no one-bit signal fails} -body {
    vcd::read [file join $scratch vcd_real_only.vcd]
} -returnCodes error -match glob -result {*no one-bit signal*}

# QUERIES

test vcd-value-1 {value before, at and after a change} -body {
    list [vcd::value $data reg_ready 20e-9] [vcd::value $data reg_ready 20.0051e-9] [vcd::value $data reg_ready 30e-9]
} -result {1 0 0}

test vcd-value-2 {an unknown signal fails} -body {
    vcd::value $data locked 1e-9
} -returnCodes error -match glob -result {*no signal locked*}

test vcd-edges-1 {rising edges of ref} -body {
    lmap t [vcd::edges $data ref_d rise] { expr {round($t * 1e9)} }
} -result {4 12 20 28 36 44 52 60}

test vcd-edges-2 {a fall through an unknown state is timed where it ends} -body {
    near [lindex [vcd::edges $data ref_d fall] 0] 8.0001e-9
} -result 1

test vcd-edges-3 {rise and fall are not swapped} -body {
    list [llength [vcd::edges $data reg_ready rise]] [llength [vcd::edges $data reg_ready fall]] \
        [expr {round(1e12 * [lindex [vcd::edges $data reg_ready rise] 0])}]
} -result {1 1 44005}

test vcd-edges-4 {a bad edge name fails} -body {
    vcd::edges $data ref_d up
} -returnCodes error -match glob -result {*rise or fall*}

test vcd-number-1 {bits are taken most significant first} -body {
    list [vcd::number $data {band1 band0} 30e-9] [vcd::number $data {band1 band0} 50e-9] \
        [vcd::number $data {band0 band1} 30e-9]
} -result {1 2 2}

test vcd-number-2 {changes of a number in a window} -body {
    lmap change [vcd::number_changes $data {band1 band0} 30e-9 60e-9] {
        list [expr {round(1e12 * [lindex $change 0])}] [lindex $change 1]
    }
} -result {{44005 2}}

cleanupTests
