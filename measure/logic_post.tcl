source [file join [file dirname [file normalize [info script]]] vcd.tcl]

namespace eval logic {
    variable target_frequency 4.0e9
    variable lowest_code 1
    variable highest_code 31
    variable bands 16
}

# MODEL PARAMETERS

# Reads the .param lines of a model parameter file into a dict. Every value
# must be a plain number, because the bench computes its expectations from them.
proc logic::parameters {path} {
    if {![file isfile $path]} {
        return -code error "logic::parameters: no such file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set result [dict create]
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {![regexp -nocase {^\.param\s+(.*)$} $line -> body]} {
            return -code error "logic::parameters: $path line $line_number is not a .param line"
        }
        set body [regsub {\s*\$.*$} $body ""]
        set pairs [regexp -all -inline {(\w+)\s*=\s*(\S+)} $body]
        if {![llength $pairs] || [string trim [regsub -all {\w+\s*=\s*\S+} $body ""]] ne ""} {
            return -code error "logic::parameters: $path line $line_number cannot be read"
        }
        foreach {match name value} $pairs {
            if {![string is double -strict $value] || [regexp -nocase {^[-+]?0[0-9x]|nan|inf} $value]} {
                return -code error "logic::parameters: $path line $line_number gives $name the value \"$value\", which is not a number"
            }
            if {[dict exists $result $name]} {
                return -code error "logic::parameters: $path line $line_number sets $name a second time"
            }
            dict set result $name $value
        }
    }
    if {![dict size $result]} {
        return -code error "logic::parameters: $path sets no parameter"
    }
    return $result
}

proc logic::Get {parameters name} {
    if {![dict exists $parameters $name]} {
        return -code error "logic: parameter $name is not set"
    }
    dict get $parameters $name
}

# MODEL EQUATIONS
# These repeat the oscillator model's tuning and swing curves, so that the
# bench knows which band and tail code the logic ought to choose.

# With a tail code, each band's centre and span move by their slopes per code away from
# tail_reference. A parameter set without the slopes has no code dependence.
proc logic::frequency {parameters band vctrl {code ""}} {
    set centre [Get $parameters f_centre_$band]
    set span [Get $parameters f_span_$band]
    if {$code ne "" && [dict exists $parameters f_centre_code_$band]} {
        set steps [expr {$code - [Get $parameters tail_reference]}]
        set centre [expr {$centre + $steps * [Get $parameters f_centre_code_$band]}]
        set span [expr {$span + $steps * [Get $parameters f_span_code_$band]}]
    }
    set u [expr {($vctrl - [Get $parameters v_shift] - [Get $parameters v_centre]) / [Get $parameters v_width]}]
    expr {$centre - $span * tanh($u)}
}

proc logic::swing {parameters code} {
    if {$code < [Get $parameters tail_start]} { return 0.0 }
    set linear [expr {[Get $parameters swing_slope] * ($code - [Get $parameters swing_offset])}]
    if {$linear <= 0} { return 0.0 }
    set ceiling [Get $parameters swing_ceiling]
    set knee [Get $parameters swing_knee]
    expr {$ceiling * $linear / pow(pow($linear, $knee) + pow($ceiling, $knee), 1.0 / $knee)}
}

# Band whose frequency at VDD/2 lies nearest the target, at the tail code of the search.
proc logic::search_band {parameters {code ""}} {
    variable target_frequency
    variable bands
    set middle [expr {[Get $parameters supply] / 2.0}]
    set best ""
    for {set band 0} {$band < $bands} {incr band} {
        set distance [expr {abs([frequency $parameters $band $middle $code] - $target_frequency)}]
        if {$best eq "" || $distance < $best_distance} {
            set best $band
            set best_distance $distance
        }
    }
    return $best
}

# Lowest tail code whose swing reaches the target, or none.
proc logic::calibrated_code {parameters target} {
    variable lowest_code
    variable highest_code
    for {set code $lowest_code} {$code <= $highest_code} {incr code} {
        if {[swing $parameters $code] >= $target} { return $code }
    }
    return none
}

# Whether the pump's window of vctrl reaches the target frequency in a band.
proc logic::band_holds {parameters band {code ""}} {
    variable target_frequency
    set fast [frequency $parameters $band [Get $parameters pump_low] $code]
    set slow [frequency $parameters $band [Get $parameters pump_high] $code]
    expr {$slow <= $target_frequency && $target_frequency <= $fast}
}

# REGISTER DRIVER LOG

# Lines "register write A DD" and "register read A DD" in the order printed.
proc logic::register_lines {text} {
    set result {}
    foreach line [split $text \n] {
        if {![regexp {register (write|read)} $line]} continue
        if {![regexp {^\s*register (write|read) ([0-7]) ([0-9a-f]{2})\s*$} $line -> kind address data]} {
            return -code error "logic::register_lines: cannot read \"[string trim $line]\""
        }
        lappend result [list $kind $address [expr {"0x$data"}]]
    }
    return $result
}

# SIGNALS

# Rising edges of ref at which the port took a write (reg_write and reg_ready high).
proc logic::accepted_writes {data} {
    set result {}
    foreach edge [vcd::edges $data ref_d rise] {
        if {[vcd::value $data reg_write $edge] eq "1" && [vcd::value $data reg_ready $edge] eq "1"} {
            lappend result $edge
        }
    }
    return $result
}

# Count of rising edges of ref from the release of reset up to and including t.
proc logic::ref_count {data t} {
    set release [lindex [vcd::edges $data rst_d rise] 0]
    if {$release eq ""} {
        return -code error "logic::ref_count: reset is never released"
    }
    set count 0
    foreach edge [vcd::edges $data ref_d rise] {
        if {$edge > $t} break
        if {$edge > $release} { incr count }
    }
    return $count
}

# For each accepted write, the ref cycles until reg_ready is high again, or
# none where it never returns. reg_ready must fall after the write is taken.
proc logic::ready_cycles {data} {
    set edges [vcd::edges $data ref_d rise]
    set result {}
    foreach write [accepted_writes $data] {
        set cycles none
        set count 0
        set fell 0
        foreach edge $edges {
            if {$edge <= $write} continue
            incr count
            set ready [vcd::value $data reg_ready $edge]
            if {$ready eq "0"} { set fell 1 }
            if {$ready eq "1" && $fell} {
                set cycles $count
                break
            }
        }
        lappend result $cycles
    }
    return $result
}

# Mean of a sampled waveform over [from, to], or an error if the window is outside it.
proc logic::mean {t v from to} {
    if {[lindex $t 0] > $from || [lindex $t end] < $to} {
        return -code error "logic::mean: window \[$from, $to\] lies outside the run"
    }
    wave::mean $t $v $from $to
}

# Largest magnitude of a sampled waveform.
proc logic::largest {values} {
    set result 0.0
    foreach value $values {
        if {abs($value) > $result} { set result [expr {abs(double($value))}] }
    }
    return $result
}
