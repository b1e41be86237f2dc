namespace eval wave {
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# READING

# Reads a file written by ngspice wrdata under wr_singlescale and wr_vecnames.
# The scale column is returned as "time" whatever ngspice called it.
proc wave::read {path} {
    variable number

    if {![file isfile $path]} {
        return -code error "wave::read: no such file $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        return -code error "wave::read: $path is empty"
    }
    set lines [split $text \n]
    set header_index -1
    foreach line $lines {
        incr header_index
        if {[string trim $line] ne ""} break
    }

    # HEADER
    set names [regexp -all -inline {\S+} [lindex $lines $header_index]]
    set columns [llength $names]
    set numeric 0
    foreach name $names {
        if {[regexp "^$number\$" $name]} {incr numeric}
    }
    if {$numeric == $columns} {
        return -code error "wave::read: $path has no header line (write it with wr_vecnames)"
    }
    set keys [lreplace $names 0 0 time]
    if {[llength [lsort -unique $keys]] != $columns} {
        return -code error "wave::read: $path has repeated column names \"$names\" (write it with wr_singlescale)"
    }

    # DATA ROWS
    set indices [lsearch -all $keys *]
    set rows 0
    set line_number [expr {$header_index + 1}]
    foreach line [lrange $lines $header_index+1 end] {
        incr line_number
        if {[catch {llength $line} count] || ($count != $columns && $count != 0)} {
            Garbled $path $line_number $line $columns
        }
        if {$count == 0} continue
        foreach field $line index $indices {
            if {![string is double -strict $field]} {
                Garbled $path $line_number $line $columns
            }
            lappend values($index) $field
        }
        incr rows
    }
    if {$rows == 0} {
        return -code error "wave::read: $path has a header but no data"
    }

    # Tcl also reads nan, inf, hexadecimal and octal as numbers, and ngspice
    # never writes them, so the rows are scanned again for such tokens.
    set body [join [lrange $lines $header_index+1 end] \n]
    if {[regexp -indices {[^-+.0-9eE\s]|(?:^|\s)[-+]?0[0-9]+(?:\s|$)} $body where]} {
        set offset [lindex $where 0]
        set line_number [expr {$header_index + 2 + [regexp -all \n [string range $body 0 $offset]]}]
        Garbled $path $line_number [lindex $lines $line_number-1] $columns
    }

    set result [dict create]
    foreach key $keys index $indices {
        set column $values($index)
        set largest 1.7976931348623157e308
        if {[tcl::mathfunc::max {*}$column] > $largest || [tcl::mathfunc::min {*}$column] < -$largest} {
            set line_number [expr {$header_index + 1}]
            foreach line [lrange $lines $header_index+1 end] {
                incr line_number
                if {[llength $line] && abs([lindex $line $index]) > $largest} break
            }
            return -code error "wave::read: $path line $line_number has a value out of range: \"[lindex $line $index]\""
        }
        dict set result $key $column
    }
    return $result
}

# Names the fault in a row that failed the quick checks.
proc wave::Garbled {path line_number line columns} {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != $columns} {
        return -level 2 -code error "wave::read: $path line $line_number has [llength $fields] values, the header names $columns"
    }
    foreach field $fields {
        if {![regexp {^[-+]?(?:[0-9]+\.[0-9]*|\.[0-9]+|[0-9]+)(?:[eE][-+]?[0-9]+)?$} $field]
                || [regexp {^[-+]?0[0-9]+$} $field]} {
            return -level 2 -code error "wave::read: $path line $line_number has a value that is not a number: \"$field\""
        }
    }
    return -level 2 -code error "wave::read: $path line $line_number cannot be read"
}

# CHECKS

proc wave::Pair {caller t v} {
    if {[llength $t] != [llength $v]} {
        return -code error "$caller: [llength $t] times but [llength $v] values"
    }
    if {[llength $t] < 2} {
        return -code error "$caller: fewer than two points"
    }
}

proc wave::Window {caller t from to} {
    if {![string is double -strict $from] || ![string is double -strict $to] || $from >= $to} {
        return -code error "$caller: bad window \[$from, $to\]"
    }
    set first [lindex $t 0]
    set last [lindex $t end]
    set slack [expr {1e-9 * ($last - $first)}]
    if {$from < $first - $slack || $to > $last + $slack} {
        return -code error "$caller: window \[$from, $to\] is outside the data \[$first, $last\]"
    }
}

proc wave::Inside {times from to} {
    lmap time $times {
        if {$time < $from || $time > $to} continue
        set time
    }
}

# Linear interpolation on a rising time axis.
proc wave::Value {t v x} {
    set low 0
    set high [expr {[llength $t] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $t $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $t $low]
    set t1 [lindex $t $high]
    set v0 [lindex $v $low]
    set v1 [lindex $v $high]
    if {$t1 == $t0} {return $v1}
    expr {$v0 + ($x - $t0) * double($v1 - $v0) / ($t1 - $t0)}
}

# Samples strictly inside the window plus interpolated end points.
proc wave::Clip {t v from to} {
    set times [list $from]
    set values [list [Value $t $v $from]]
    foreach time $t value $v {
        if {$time > $from && $time < $to} {
            lappend times $time
            lappend values $value
        }
    }
    lappend times $to
    lappend values [Value $t $v $to]
    list $times $values
}

# EDGES

# A sample exactly at the level counts as above it, so rising and falling
# crossings always alternate.
proc wave::crossings {t v level edge} {
    Pair wave::crossings $t $v
    if {$edge ni {rise fall}} {
        return -code error "wave::crossings: edge must be rise or fall, not \"$edge\""
    }
    if {![string is double -strict $level]} {
        return -code error "wave::crossings: level \"$level\" is not a number"
    }

    set result {}
    set previous_time [lindex $t 0]
    set previous_value [lindex $v 0]
    foreach time [lrange $t 1 end] value [lrange $v 1 end] {
        if {$edge eq "rise"} {
            set crossed [expr {$previous_value < $level && $value >= $level}]
        } else {
            set crossed [expr {$previous_value >= $level && $value < $level}]
        }
        if {$crossed} {
            lappend result [expr {$previous_time + ($level - $previous_value)
                * double($time - $previous_time) / ($value - $previous_value)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return $result
}

proc wave::frequency {t v level from to} {
    Pair wave::frequency $t $v
    Window wave::frequency $t $from $to
    set rises [Inside [crossings $t $v $level rise] $from $to]
    if {[llength $rises] < 2} {
        return -code error "wave::frequency: [llength $rises] rising crossings of $level in \[$from, $to\], two are needed"
    }
    expr {([llength $rises] - 1) / double([lindex $rises end] - [lindex $rises 0])}
}

proc wave::edge_offsets {tref vref tfb vfb level from to} {
    Pair wave::edge_offsets $tref $vref
    Pair wave::edge_offsets $tfb $vfb
    Window wave::edge_offsets $tref $from $to
    set references [Inside [crossings $tref $vref $level rise] $from $to]
    set feedbacks [crossings $tfb $vfb $level rise]
    if {[llength $references] == 0} {
        return -code error "wave::edge_offsets: no rising reference edge in \[$from, $to\]"
    }
    if {[llength $feedbacks] == 0} {
        return -code error "wave::edge_offsets: no rising feedback edge"
    }

    # nearest feedback edge, both lists in time order
    set result {}
    set index 0
    set last [expr {[llength $feedbacks] - 1}]
    foreach reference $references {
        while {$index < $last && abs([lindex $feedbacks [expr {$index + 1}]] - $reference)
                <= abs([lindex $feedbacks $index] - $reference)} {
            incr index
        }
        lappend result [expr {[lindex $feedbacks $index] - $reference}]
    }
    return $result
}

proc wave::duty {t vp vn from to} {
    Pair wave::duty $t $vp
    Pair wave::duty $t $vn
    Window wave::duty $t $from $to
    set difference [lmap p $vp n $vn {expr {$p - $n}}]
    set rises [Inside [crossings $t $difference 0.0 rise] $from $to]
    set falls [crossings $t $difference 0.0 fall]
    if {[llength $rises] < 2} {
        return -code error "wave::duty: [llength $rises] rising zero crossings in \[$from, $to\], two are needed"
    }

    set high 0.0
    set index 0
    foreach start [lrange $rises 0 end-1] {
        while {$index < [llength $falls] - 1 && [lindex $falls $index] <= $start} {
            incr index
        }
        set high [expr {$high + [lindex $falls $index] - $start}]
    }
    expr {100.0 * $high / ([lindex $rises end] - [lindex $rises 0])}
}

# LEVELS

proc wave::amplitude {t v from to} {
    Pair wave::amplitude $t $v
    Window wave::amplitude $t $from $to
    lassign [Clip $t $v $from $to] times values
    set sorted [lsort -real $values]
    expr {([lindex $sorted end] - [lindex $sorted 0]) / 2.0}
}

proc wave::mean {t v from to} {
    Pair wave::mean $t $v
    Window wave::mean $t $from $to
    lassign [Clip $t $v $from $to] times values
    set area 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        set area [expr {$area + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
    }
    expr {$area / ($to - $from)}
}

proc wave::value {t v x} {
    Pair wave::value $t $v
    if {![string is double -strict $x] || $x < [lindex $t 0] || $x > [lindex $t end]} {
        return -code error "wave::value: time $x is outside the data \[[lindex $t 0], [lindex $t end]\]"
    }
    Value $t $v $x
}

# The mean is removed first because the trapezoid rule on a coarse uneven
# grid leaks the DC level into a small tone.
proc wave::tone {t v freq from to} {
    Pair wave::tone $t $v
    Window wave::tone $t $from $to
    if {![string is double -strict $freq] || $freq <= 0} {
        return -code error "wave::tone: frequency must be positive, not \"$freq\""
    }
    set periods [expr {int(floor(($to - $from) * $freq * (1.0 + 1e-9)))}]
    if {$periods < 1} {
        return -code error "wave::tone: window \[$from, $to\] is shorter than one period at $freq Hz"
    }
    set stop [expr {min($to, $from + $periods / double($freq))}]
    set span [expr {$stop - $from}]
    lassign [Clip $t $v $from $stop] times values

    # mean
    set area 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
            v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        set area [expr {$area + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
    }
    set mean [expr {$area / $span}]

    # quadrature sums
    set omega [expr {2.0 * acos(-1.0) * $freq}]
    set previous_time {}
    set in_phase 0.0
    set quadrature 0.0
    foreach time $times value $values {
        set x [expr {$value - $mean}]
        set phase [expr {$omega * ($time - $from)}]
        set c [expr {$x * cos($phase)}]
        set s [expr {$x * sin($phase)}]
        if {$previous_time ne ""} {
            set step [expr {$time - $previous_time}]
            set in_phase [expr {$in_phase + 0.5 * ($c + $previous_c) * $step}]
            set quadrature [expr {$quadrature + 0.5 * ($s + $previous_s) * $step}]
        }
        set previous_time $time
        set previous_c $c
        set previous_s $s
    }
    expr {2.0 * hypot($in_phase, $quadrature) / $span}
}

# Sideband of narrowband FM relative to the carrier. The gain must be passed
# as a magnitude, although band::gain returns it with its (negative) sign.
proc wave::spur_dbc {amplitude gain fref} {
    foreach {name value} [list amplitude $amplitude gain $gain fref $fref] {
        if {![string is double -strict $value] || $value <= 0} {
            return -code error "wave::spur_dbc: $name must be a positive number, not \"$value\""
        }
    }
    expr {20.0 * log10($gain * $amplitude / (2.0 * $fref))}
}
