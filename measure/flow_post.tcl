namespace eval flow {}

# REPORT FILES

proc flow::Text {path} {
    if {![file isfile $path]} {
        return -code error "flow: no such report $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# A plain decimal number. Tcl's own test would pass hex, octal, nan and inf.
proc flow::Number {value path line} {
    if {![string is double -strict $value] || [regexp -nocase {^[-+]?0[0-9x]|nan|inf} $value]} {
        return -code error "flow: $path gives \"$value\" where a number belongs, in \"[string trim $line]\""
    }
    return $value
}

# SLACK

# Worst slack of each path group from OpenSTA's "report_checks -format
# slack_only", as a dict. A group name can hold spaces ("path delay").
proc flow::group_slacks {path} {
    set lines [split [Text $path] \n]
    set start [lsearch -regexp $lines {^Group\s+Slack\s*$}]
    if {$start < 0} {
        if {[lsearch -regexp $lines {^No paths found}] >= 0} {
            return -code error "flow: $path holds no path"
        }
        return -code error "flow: $path has no slack table"
    }
    if {![regexp {^-+\s*$} [lindex $lines $start+1]]} {
        return -code error "flow: $path has no rule under its header"
    }
    set result [dict create]
    foreach line [lrange $lines $start+2 end] {
        if {[string trim $line] eq ""} continue
        if {![regexp {^(\S.*?)\s+(\S+)\s*$} $line -> group value]} {
            return -code error "flow: $path line \"[string trim $line]\" cannot be read"
        }
        Number $value $path $line
        if {[dict exists $result $group]} {
            return -code error "flow: $path gives the group $group a second time"
        }
        dict set result $group $value
    }
    foreach line [lrange $lines 0 $start-1] {
        if {[string trim $line] ne ""} {
            return -code error "flow: $path line \"[string trim $line]\" stands before the table"
        }
    }
    if {![dict size $result]} {
        return -code error "flow: $path has an empty slack table"
    }
    return $result
}

proc flow::worst_slack {path} {
    tcl::mathfunc::min {*}[dict values [group_slacks $path]]
}

# CORNERS

# The least of a dict of corner to value, as a list of its corner and value.
# A tie names the corner listed first.
proc flow::worst_corner {figures} {
    if {![dict size $figures]} {
        return -code error "flow: no corner to compare"
    }
    set worst ""
    dict for {corner value} $figures {
        if {![string is double -strict $value]} {
            return -code error "flow: the $corner corner gives \"$value\" where a number belongs"
        }
        if {$worst eq "" || $value < [dict get $figures $worst]} {
            set worst $corner
        }
    }
    list $worst [dict get $figures $worst]
}

# Worst slack of each corner's report, from a dict of corner to path, as a
# dict of corner to slack. Every report must read.
proc flow::corner_slacks {reports} {
    set figures [dict create]
    dict for {corner path} $reports {
        if {[catch {worst_slack $path} value]} {
            return -code error "$value (the $corner corner)"
        }
        dict set figures $corner $value
    }
    return $figures
}

# A report that is empty when nothing is wrong, such as check_setup or the
# violators of report_check_types. It must exist, so that a check that never
# ran does not read as clean.
proc flow::clean {path what} {
    set text [string trim [Text $path]]
    if {$text ne ""} {
        set lines [split $text \n]
        set shown [join [lrange $lines 0 9] "\n    "]
        if {[llength $lines] > 10} {
            append shown "\n    ([llength $lines] lines in all)"
        }
        return -code error "flow: $what is not clean ($path):\n    $shown"
    }
    return ok
}

# ROUTING AND ANTENNAS

# Violations in the detailed router's DRC report. Each is three lines: its
# type, its sources and its box. An empty report has none.
proc flow::drc_count {path} {
    set lines [split [string trimright [Text $path]] \n]
    if {[llength $lines] == 1 && [string trim [lindex $lines 0]] eq ""} {
        return 0
    }
    set count 0
    set expected type
    foreach line $lines {
        switch -- $expected {
            type {
                if {![regexp {^violation type: \S} $line]} {
                    return -code error "flow: $path line \"[string trim $line]\" is not the start of a violation"
                }
                set expected sources
            }
            sources {
                if {![regexp {^\s+srcs:} $line]} {
                    return -code error "flow: $path line \"[string trim $line]\" should give the violation's sources"
                }
                set expected box
            }
            box {
                if {![regexp {^\s+bbox = \(.*\) - \(.*\) on Layer \S+\s*$} $line]} {
                    return -code error "flow: $path line \"[string trim $line]\" should give the violation's box"
                }
                incr count
                set expected type
            }
        }
    }
    if {$expected ne "type"} {
        return -code error "flow: $path ends inside a violation"
    }
    return $count
}

# Nets that break the antenna rule, from check_antennas' two summary lines in
# the log of its session.
proc flow::antenna_count {path} {
    set text [Text $path]
    foreach {kind code} {net ANT-0002 pin ANT-0001} {
        set found [regexp -all -inline "\\\[INFO $code\\\] Found (\\S+) $kind violations\\." $text]
        if {![llength $found]} {
            return -code error "flow: $path has no $code line, so the antenna check did not run"
        }
        if {[llength $found] > 2} {
            return -code error "flow: $path holds more than one $code line"
        }
        set value [lindex $found 1]
        if {![string is digit -strict $value]} {
            return -code error "flow: $path gives \"$value\" $kind violations"
        }
        set count($kind) [scan $value %d]
    }
    if {($count(net) == 0) != ($count(pin) == 0)} {
        return -code error "flow: $path gives $count(net) net violations and $count(pin) pin violations"
    }
    return $count(net)
}

# POWER

# Total power in uW from OpenSTA's report_power. The parts must add up to the
# total within the report's three digits.
proc flow::power_uw {path} {
    set lines [split [Text $path] \n]
    if {[lsearch -regexp $lines {^Group\s+Internal\s+Switching\s+Leakage\s+Total}] < 0} {
        return -code error "flow: $path has no power table"
    }
    set totals [lsearch -all -regexp $lines {^Total\M}]
    if {[llength $totals] != 1} {
        return -code error "flow: $path has [llength $totals] Total rows where one belongs"
    }
    set line [lindex $lines [lindex $totals 0]]
    if {![regexp {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%\s*$} $line -> internal switching leakage total]} {
        return -code error "flow: $path line \"[string trim $line]\" cannot be read"
    }
    foreach value [list $internal $switching $leakage $total] {
        Number $value $path $line
    }
    if {$total <= 0} {
        return -code error "flow: $path gives a total power of $total W"
    }
    set sum [expr {$internal + $switching + $leakage}]
    if {abs($sum - $total) > 0.01 * $total} {
        return -code error [format "flow: %s gives parts that add up to %.3g W against a total of %.3g W" $path $sum $total]
    }
    expr {$total * 1e6}
}

# CELLS AND AREA

# Cells that hold logic, from report_cell_usage: the total less fill, tap and
# end caps. The table ends at its Total row or at the first line that is not
# indented, and its categories must add up to the total.
proc flow::cell_count {path} {
    set lines [split [Text $path] \n]
    set start [lsearch -regexp $lines {^Cell type report:\s+Count\s+Area\s*$}]
    if {$start < 0} {
        return -code error "flow: $path has no cell usage table"
    }
    set counts [dict create]
    set total ""
    foreach line [lrange $lines $start+1 end] {
        if {![regexp {^\s+\S} $line]} break
        if {![regexp {^\s+(\S.*?)\s+(\S+)\s+(\S+)\s*$} $line -> category count area]} {
            return -code error "flow: $path line \"[string trim $line]\" cannot be read"
        }
        if {![string is digit -strict $count]} {
            return -code error "flow: $path gives the count \"$count\" in \"[string trim $line]\""
        }
        Number $area $path $line
        if {$category eq "Total"} {
            set total [scan $count %d]
            break
        }
        if {[dict exists $counts $category]} {
            return -code error "flow: $path gives $category a second time"
        }
        dict set counts $category [scan $count %d]
    }
    if {$total eq ""} {
        return -code error "flow: $path has no Total row"
    }
    set sum [tcl::mathop::+ 0 {*}[dict values $counts]]
    if {$sum != $total} {
        return -code error "flow: $path gives categories of $sum cells against a total of $total"
    }
    set result $total
    foreach category {{Fill cell} {Tap cell} {Endcap cell}} {
        if {[dict exists $counts $category]} {
            set result [expr {$result - [dict get $counts $category]}]
        }
    }
    return $result
}

# Area in um2 of the box named on a line "Core area: (x0, y0) - (x1, y1) um".
proc flow::box_area {path name} {
    set found [regexp -all -inline -line "^$name area: (.*)\$" [Text $path]]
    if {![llength $found]} {
        return -code error "flow: $path has no $name area line"
    }
    if {[llength $found] > 2} {
        return -code error "flow: $path gives the $name area more than once"
    }
    set line [lindex $found 0]
    if {![regexp {^\((\S+), (\S+)\) - \((\S+), (\S+)\) um\s*$} [lindex $found 1] -> x0 y0 x1 y1]} {
        return -code error "flow: $path line \"[string trim $line]\" cannot be read"
    }
    foreach value [list $x0 $y0 $x1 $y1] {
        Number $value $path $line
    }
    if {$x1 <= $x0 || $y1 <= $y0} {
        return -code error "flow: $path gives an empty $name box in \"[string trim $line]\""
    }
    expr {($x1 - $x0) * ($y1 - $y0)}
}

# RUN TIME

# User and system seconds of finished children, from the second line of bash's times.
proc flow::cpu_seconds {path} {
    set lines [split [string trim [Text $path]] \n]
    if {[llength $lines] != 2
            || ![regexp {^(\d+)m([\d.]+)s (\d+)m([\d.]+)s$} [lindex $lines 1] -> user_minutes user system_minutes system]} {
        return -code error "flow: $path does not hold the two lines of bash's times"
    }
    expr {60 * $user_minutes + $user + 60 * $system_minutes + $system}
}
