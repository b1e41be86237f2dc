#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]

set modes {gain gain model coldstart loop settle}
if {[llength $argv] != 1 || ![dict exists $modes [lindex $argv 0]]} {
    puts stderr "model: usage: tclsh benches/model.tcl gain|model|loop"
    exit 2
}
set part [dict get $modes [lindex $argv 0]]

source [file join $root model fit.tcl]
source [file join $root benches $part.tcl]

if {[catch {${part}::bench} message]} {
    puts stderr "model: $message"
    exit 1
}
