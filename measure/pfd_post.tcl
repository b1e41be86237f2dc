source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval pfd {
    # Readings are judged only outside the band where the window edges may lie,
    # and short of half a period, where both samples read low and the sign is lost.
    variable inside 110e-12
    variable outside 290e-12
    variable far 3.3e-9
}

# INPUT

proc pfd::load {path columns} {
    set data [wave::read $path]
    foreach column $columns {
        if {![dict exists $data $column]} {
            return -code error "pfd: $path has no column $column"
        }
    }
    return $data
}

# Reference edges, level and period. A cycle is used only when the half period
# before its rising edge lies inside the data, so the nearest fb edge is known.
proc pfd::Clock {t ref} {
    set low [tcl::mathfunc::min {*}$ref]
    set high [tcl::mathfunc::max {*}$ref]
    if {$high - $low < 0.5} {
        return -code error "pfd: ref swings only [expr {$high - $low}] V"
    }
    set level [expr {($high + $low) / 2.0}]
    set rises [wave::crossings $t $ref $level rise]
    set falls [wave::crossings $t $ref $level fall]
    if {[llength $rises] < 3} {
        return -code error "pfd: [llength $rises] rising ref edges, at least 3 are needed"
    }
    set period [expr {([lindex $rises end] - [lindex $rises 0]) / ([llength $rises] - 1)}]
    set start [expr {[lindex $t 0] + $period / 2.0}]
    set used [lmap rise $rises {
        if {$rise < $start} continue
        set rise
    }]
    dict create level $level rises $used falls $falls period $period
}

proc pfd::Nearest {edges time} {
    set best {}
    foreach edge $edges {
        if {$best eq "" || abs($edge - $time) < abs($best - $time)} {
            set best $edge
        }
    }
    return $best
}

proc pfd::After {edges time} {
    foreach edge $edges {
        if {$edge > $time} {return $edge}
    }
    return {}
}

# WINDOW READINGS

# One reading for each ref cycle: the fb edge offset (positive when fb lags)
# and both outputs a quarter period after the falling ref edge that registers
# them. Any output edge later than an eighth of a period after a falling ref
# edge is counted as a glitch.
proc pfd::readings {t ref fb bad early} {
    set clock [Clock $t $ref]
    dict with clock {}
    set feedbacks [wave::crossings $t $fb $level rise]
    set stop [lindex $t end]

    set result {}
    set first {}
    set last {}
    foreach rise $rises {
        set fall [After $falls $rise]
        if {$fall eq "" || $fall + $period / 4.0 > $stop} continue
        set edge [Nearest $feedbacks $rise]
        if {$edge eq "" || abs($edge - $rise) > $period / 2.0} {
            return -code error "pfd: no fb edge within half a period of the ref edge at $rise s"
        }
        set sample [expr {$fall + $period / 4.0}]
        lappend result [list [expr {$edge - $rise}] \
            [expr {[wave::value $t $bad $sample] > $level}] [expr {[wave::value $t $early $sample] > $level}]]
        if {$first eq ""} {set first $rise}
        set last $sample
    }

    set glitches 0
    if {$first ne ""} {
        foreach output [list $bad $early] {
            foreach edge [concat [wave::crossings $t $output $level rise] [wave::crossings $t $output $level fall]] {
                if {$edge < $first || $edge > $last} continue
                set register [lindex [lmap fall $falls {if {$fall > $edge} break; set fall}] end]
                if {$register eq "" || $edge - $register > $period / 8.0} {
                    incr glitches
                }
            }
        }
    }
    dict create readings $result glitches $glitches
}

# Expected {phase_bad phase_early} for an offset, or nothing where it is not judged.
proc pfd::expected {offset} {
    variable inside
    variable outside
    variable far
    set size [expr {abs($offset)}]
    if {$size <= $inside} {
        return {0 0}
    }
    if {$size >= $outside && $size <= $far} {
        return [list 1 [expr {$offset < 0}]]
    }
    return {}
}

proc pfd::errors {readings} {
    set count 0
    foreach reading $readings {
        lassign $reading offset bad early
        set wanted [expected $offset]
        if {$wanted ne "" && $wanted ne [list $bad $early]} {
            incr count
        }
    }
    return $count
}

# Edges of the window from a slow drift: on each side every reading nearer
# zero must be good and every one beyond must be bad, and the edge is the
# midpoint of the last good and the first bad offset.
proc pfd::edges {readings} {
    set result {}
    foreach side {lead lag} {
        set points {}
        foreach reading $readings {
            lassign $reading offset bad
            if {($side eq "lead") == ($offset < 0)} {
                lappend points [list [expr {abs($offset)}] $bad]
            }
        }
        set points [lsort -real -index 0 $points]
        set flips [lsearch -all -index 1 $points 1]
        if {[llength $flips] == 0 || [lindex $flips 0] == 0} {
            return -code error "pfd: the $side side of the sweep does not cross the window edge"
        }
        set first [lindex $flips 0]
        if {[llength $flips] != [llength $points] - $first} {
            return -code error "pfd: the $side side of the sweep reads bad inside the window"
        }
        set good [lindex $points $first-1 0]
        set worse [lindex $points $first 0]
        if {$worse - $good > 40e-12} {
            return -code error "pfd: the $side window edge lies in a gap of [expr {1e12 * ($worse - $good)}] ps"
        }
        dict set result $side [expr {($good + $worse) / 2.0}]
    }
    return $result
}

# Edges from the two half-sweeps. Each file must hold its own side alone, so a swapped pair fails.
proc pfd::sweep_edges {lead lag} {
    foreach readings [list $lead $lag] side {lead lag} {
        foreach reading $readings {
            if {($side eq "lead") != ([lindex $reading 0] < 0)} {
                return -code error "pfd: the $side sweep holds a reading at [expr {1e12 * [lindex $reading 0]}] ps"
            }
        }
    }
    edges [concat $lead $lag]
}

# PULSES

# Mean up width less dn width, and mean overlap of up and dn, over the ref
# cycles whose pulses lie wholly inside the data.
proc pfd::pulses {t ref up dn} {
    set clock [Clock $t $ref]
    dict with clock {}
    set stop [lindex $t end]
    set edges {}
    foreach name {up dn} wave [list $up $dn] {
        dict set edges $name rise [wave::crossings $t $wave $level rise]
        dict set edges $name fall [wave::crossings $t $wave $level fall]
    }

    set net 0.0
    set overlap 0.0
    set cycles 0
    foreach rise $rises {
        if {$rise + $period / 2.0 > $stop} continue
        foreach name {up dn} {
            set begin [After [dict get $edges $name rise] [expr {$rise - $period / 4.0}]]
            if {$begin eq "" || $begin > $rise + $period / 4.0} {
                return -code error "pfd: no $name pulse near the ref edge at $rise s"
            }
            set end [After [dict get $edges $name fall] $begin]
            if {$end eq "" || $end > $rise + $period / 2.0} {
                return -code error "pfd: the $name pulse from $begin s does not end within half a period"
            }
            set pulse($name) [list $begin $end]
        }
        lassign $pulse(up) up_begin up_end
        lassign $pulse(dn) dn_begin dn_end
        set net [expr {$net + ($up_end - $up_begin) - ($dn_end - $dn_begin)}]
        set overlap [expr {$overlap + max(0.0, min($up_end, $dn_end) - max($up_begin, $dn_begin))}]
        incr cycles
    }
    if {$cycles < 3} {
        return -code error "pfd: $cycles whole cycles of up and dn, at least 3 are needed"
    }
    dict create net [expr {$net / $cycles}] overlap [expr {$overlap / $cycles}] \
        from [lindex $rises 0] to [lindex $rises $cycles-1]
}

# FIGURES

proc pfd::figures {folder} {
    set figures [dict create]

    # pulses near zero error
    foreach offset {-20 0 20} {
        set data [load [file join $folder pulses_$offset.txt] {v(ref) v(up) v(dn) i(vpfd)}]
        set t [dict get $data time]
        set result [pulses $t [dict get $data v(ref)] [dict get $data v(up)] [dict get $data v(dn)]]
        if {$offset == 0} {
            dict set figures reset_pulse_ps [expr {1e12 * [dict get $result overlap]}]
            set current [wave::mean $t [dict get $data i(vpfd)] [dict get $result from] [dict get $result to]]
            dict set figures supply_ua [expr {-1e6 * $current}]
        } else {
            set name [expr {$offset < 0 ? "lead" : "lag"}][expr {abs($offset)}]
            dict set figures up_minus_dn_${name}_ps [expr {1e12 * [dict get $result net]}]
        }
    }

    # lock window
    set errors 0
    foreach {case least} {-3000 4 -300 4 -100 4 100 4 300 4 3000 4 fast 20 slow 20 lead_sweep 20 lag_sweep 20} {
        set data [load [file join $folder window_$case.txt] {v(ref) v(fb) v(phase_bad) v(phase_early)}]
        set result [readings [dict get $data time] [dict get $data v(ref)] [dict get $data v(fb)] \
            [dict get $data v(phase_bad)] [dict get $data v(phase_early)]]
        set readings [dict get $result readings]
        if {[llength $readings] < $least} {
            return -code error "pfd: [llength $readings] readings in window_$case.txt, at least $least are needed"
        }
        incr errors [expr {[errors $readings] + [dict get $result glitches]}]
        set swept($case) $readings
    }
    set edges [sweep_edges $swept(lead_sweep) $swept(lag_sweep)]
    dict set figures window_errors $errors
    dict set figures window_ps [expr {0.5e12 * ([dict get $edges lead] + [dict get $edges lag])}]
    dict set figures window_skew_ps [expr {1e12 * ([dict get $edges lag] - [dict get $edges lead])}]
    return $figures
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set figures [pfd::figures $::env(SIGNOFF_DIR)]
    foreach name {reset_pulse_ps up_minus_dn_lead20_ps up_minus_dn_lag20_ps
            window_ps window_skew_ps window_errors supply_ua} {
        puts [format [expr {$name eq "window_errors" ? "%s = %d" : "%s = %.1f"}] $name [dict get $figures $name]]
    }
}
