source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval buffer {}

# The deck saves only the settled span, so the whole file is the window and
# wave::duty keeps whole cycles inside it.
proc buffer::figures {path} {
    set data [wave::read $path]
    foreach column {v(outp) v(outn)} {
        if {![dict exists $data $column]} {
            return -code error "buffer: $path has no column $column"
        }
    }
    set time [dict get $data time]
    set outp [dict get $data v(outp)]
    set outn [dict get $data v(outn)]
    set from [lindex $time 0]
    set to [lindex $time end]
    set difference [lmap p $outp n $outn {expr {$p - $n}}]

    # SETTLING
    set cycles [expr {max(0, [llength [wave::crossings $time $difference 0.0 rise]] - 1)}]
    if {$cycles < 10} {
        return -code error "buffer: $cycles whole cycles in $path, at least 10 are needed"
    }
    set middle [expr {($from + $to) / 2.0}]
    set early [wave::amplitude $time $difference $from $middle]
    set late [wave::amplitude $time $difference $middle $to]
    if {abs($late - $early) > 0.05 * max($early, $late)} {
        return -code error "buffer: swing moves from $early V to $late V within $path, the oscillator has not settled"
    }

    # FIGURES
    dict create \
        duty_pct [wave::duty $time $outp $outn $from $to] \
        swing_mv [expr {1e3 * [wave::amplitude $time $difference $from $to]}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set figures [buffer::figures [file join $::env(SIGNOFF_DIR) buffer.txt]]
    puts [format "duty_pct = %.3f" [dict get $figures duty_pct]]
    puts [format "swing_mv = %.1f" [dict get $figures swing_mv]]
}
