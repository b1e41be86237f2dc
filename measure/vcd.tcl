namespace eval vcd {
    variable units {s 1 ms 1e-3 us 1e-6 ns 1e-9 ps 1e-12 fs 1e-15}
}

# READING

# Reads a value change dump of one-bit signals, as ngspice's eprvcd writes it.
# Returns a dict from each signal name to its list of {time value} changes,
# times in seconds and values 0, 1 or x. Real variables are skipped.
proc vcd::read {path} {
    variable units

    if {![file isfile $path]} {
        return -code error "vcd::read: no such file $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        return -code error "vcd::read: $path is empty"
    }

    # HEADER
    if {![regexp {\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end} $text -> count unit]} {
        return -code error "vcd::read: $path has no timescale"
    }
    set scale [expr {$count * [dict get $units $unit]}]
    set end [string first {$enddefinitions} $text]
    if {$end < 0} {
        return -code error "vcd::read: $path has no end of definitions"
    }
    set names [dict create]
    set skipped [dict create]
    foreach {match kind width code name} [regexp -all -inline \
            {\$var\s+(\S+)\s+(\d+)\s+(\S+)\s+(\S+)[^$]*\$end} [string range $text 0 $end]] {
        if {$kind eq "real"} {
            dict set skipped $code 1
        } elseif {$width != 1} {
            return -code error "vcd::read: $path signal $name is $width bits wide, one is read"
        } else {
            dict set names $code $name
        }
    }
    if {[dict size $names] == 0} {
        return -code error "vcd::read: $path declares no one-bit signal"
    }

    # CHANGES
    set result [dict create]
    dict for {code name} $names { dict set result $name {} }
    set time ""
    set line_number [regexp -all \n [string range $text 0 $end]]
    foreach line [split [string range $text [string first \n $text $end] end] \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || $line in {{$dumpvars} {$end}}} continue
        if {[regexp {^#(\d+)$} $line -> stamp]} {
            set next [expr {$stamp * $scale}]
            if {$time ne "" && $next < $time} {
                return -code error "vcd::read: $path line $line_number goes back in time"
            }
            set time $next
        } elseif {[regexp {^([01xXzZ])(\S+)$} $line -> value code] && [dict exists $names $code]} {
            if {$time eq ""} { set time 0.0 }
            set value [string map {X x z x Z x} $value]
            dict lappend result [dict get $names $code] [list $time $value]
        } elseif {[regexp {^r\S+\s+(\S+)$} $line -> code] && [dict exists $skipped $code]} {
            continue
        } else {
            return -code error "vcd::read: $path line $line_number cannot be read: \"$line\""
        }
    }
    return $result
}

# QUERIES

proc vcd::Changes {data name} {
    if {![dict exists $data $name]} {
        return -code error "vcd: no signal $name"
    }
    set changes [dict get $data $name]
    if {![llength $changes]} {
        return -code error "vcd: signal $name has no value"
    }
    return $changes
}

# Value of a signal at time t: the last change at or before t, x before the first.
proc vcd::value {data name t} {
    set result x
    foreach change [Changes $data $name] {
        lassign $change time value
        if {$time > $t} break
        set result $value
    }
    return $result
}

# Times at which a signal reaches 1 (rise) or 0 (fall) from the other level,
# passing through any unknown state between them.
proc vcd::edges {data name edge} {
    if {$edge ni {rise fall}} {
        return -code error "vcd::edges: edge must be rise or fall, not $edge"
    }
    set to [expr {$edge eq "rise" ? 1 : 0}]
    set from [expr {1 - $to}]
    set previous x
    set times {}
    foreach change [Changes $data $name] {
        lassign $change time value
        if {$value eq "x"} continue
        if {$value == $to && $previous eq $from} {
            lappend times $time
        }
        set previous $value
    }
    return $times
}

# Unsigned number at time t from bits named most significant first, or x if a bit is unknown.
proc vcd::number {data names t} {
    set result 0
    foreach name $names {
        set bit [value $data $name $t]
        if {$bit eq "x"} { return x }
        set result [expr {2 * $result + $bit}]
    }
    return $result
}

# Times in [from, to] at which the number on the bits changes, with the new number.
proc vcd::number_changes {data names from to} {
    set times {}
    foreach name $names {
        foreach change [Changes $data $name] {
            set time [lindex $change 0]
            if {$time > $from && $time <= $to} { lappend times $time }
        }
    }
    set result {}
    set previous [number $data $names $from]
    foreach time [lsort -real -unique $times] {
        set present [number $data $names $time]
        if {$present ne $previous} {
            lappend result [list $time $present]
            set previous $present
        }
    }
    return $result
}
