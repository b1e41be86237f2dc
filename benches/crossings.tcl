#!/usr/bin/env tclsh

namespace eval crossings {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable folder build/crossings
    variable config build/crossings/crossings.toml
    variable base signoff/pll.toml
    variable document doc/crossings.rst
    variable start_marker ".. crossings results start"
    variable end_marker ".. crossings results end"
    variable workers 2

    # The peak detector's transistor crossings are startup rows in CI already.
    variable plan {
        startup {ss_passive_low ff_passive_high}
        osc     {ss_cold ff_hot_low ss_passive_low ff_passive_high}
        gain    {ss_cold ff_hot_low ss_passive_low ff_passive_high}
        pump    {ss_cold ff_hot_low ss_passive_low ff_passive_high}
        pfd     {ss_cold ff_hot_low ss_passive_low ff_passive_high}
        div     {ss_cold ff_hot_low ss_passive_low ff_passive_high}
        buffer  {ss_cold ff_hot_low ss_passive_low ff_passive_high}
        tail    {ss_cold ff_hot_low ss_passive_low ff_passive_high}
    }

    variable number {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
}

# TOML

# One line without its comment, and its open brackets
proc crossings::Scan {line} {
    set depth 0
    set quote ""
    set length [string length $line]
    for {set index 0} {$index < $length} {incr index} {
        set character [string index $line $index]
        if {$quote ne ""} {
            if {$quote eq "\"" && $character eq "\\"} {
                incr index
            } elseif {$character eq $quote} {
                set quote ""
            }
            continue
        }
        switch -- $character {
            \" - ' { set quote $character }
            # { return [list [string trim [string range $line 0 [expr {$index - 1}]]] $depth ""] }
            \[ - \{ { incr depth }
            \] - \} { incr depth -1 }
        }
    }
    list [string trim $line] $depth $quote
}

proc crossings::Value {text where} {
    variable number
    if {[regexp {^"((?:[^"\\]|\\.)*)"$} $text -> body]} {
        return [subst -nocommands -novariables $body]
    }
    if {[regexp {^'([^']*)'$} $text -> body]} {
        return $body
    }
    if {[regexp {^[\[\{]} $text]} {
        return $text
    }
    if {$text in {true false}} {
        return [expr {$text eq "true"}]
    }
    set plain [string map {_ {}} $text]
    if {[regexp "^$number\$" $plain]} {
        return $plain
    }
    return -code error "crossings: $where: the value $text can't be read"
}

# Tables of a file and of its includes, each as {kind keys}, included first
# and the top level as kind "". Only what the configurations use is read,
# and anything else is an error.
proc crossings::read_toml {root path {seen {}}} {
    set full [file join $root $path]
    if {$path in $seen} {
        return -code error "crossings: $path includes itself"
    }
    if {![file isfile $full]} {
        return -code error "crossings: no such file $path"
    }
    set channel [open $full]
    set text [read $channel]
    close $channel

    set tables {}
    set kind ""
    set keys [dict create]
    set statement ""
    set depth 0
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        lassign [Scan $line] part open quote
        if {$quote ne ""} {
            return -code error "crossings: $path line $line_number: a string is not closed"
        }
        if {$statement ne ""} {
            append statement " " $part
            incr depth $open
            if {$depth > 0} {
                continue
            }
            set part $statement
            set statement ""
        } elseif {$open > 0} {
            set statement $part
            set depth $open
            continue
        }
        if {$part eq ""} {
            continue
        }
        if {[regexp {^\[\[\s*([\w.-]+)\s*\]\]$} $part -> name] || [regexp {^\[\s*([\w.-]+)\s*\]$} $part -> name]} {
            lappend tables [list $kind $keys]
            set kind $name
            set keys [dict create]
        } elseif {[regexp {^([\w-]+)\s*=\s*(.+)$} $part -> key text]} {
            if {[dict exists $keys $key]} {
                return -code error "crossings: $path line $line_number: $key is given twice"
            }
            dict set keys $key [Value [string trim $text] "$path line $line_number"]
        } else {
            return -code error "crossings: $path line $line_number is garbled: $part"
        }
    }
    if {$statement ne ""} {
        return -code error "crossings: $path ends inside a bracket"
    }
    lappend tables [list $kind $keys]

    set included {}
    set top [lindex $tables 0 1]
    if {[dict exists $top include]} {
        set include [dict get $top include]
        if {[regexp {^\[} $include]} {
            set include [regexp -all -inline {"[^"]*"} $include]
            set include [lmap name $include {string trim $name \"}]
        }
        foreach name $include {
            lappend included {*}[read_toml $root $name [linsert $seen end $path]]
        }
    }
    concat $included $tables
}

proc crossings::entries {tables kind} {
    set result {}
    foreach table $tables {
        if {[lindex $table 0] eq $kind} {
            lappend result [lindex $table 1]
        }
    }
    return $result
}

# The crossings, from the locked slow_hot and fast_cold corners: the
# transistor crossings keep their corner's passives, and the passive
# crossings keep their corner's supply and temperature and swap the passives.
proc crossings::corners {tables} {
    foreach entry [entries $tables corner] {
        set corner([dict get $entry name]) $entry
    }
    foreach name {slow_hot fast_cold} {
        if {![info exists corner($name)]} {
            return -code error "crossings: the configuration has no corner $name"
        }
        foreach key {process vdd temp res cap} {
            if {![dict exists $corner($name) $key]} {
                return -code error "crossings: corner $name has no $key"
            }
        }
    }
    set slow $corner(slow_hot)
    set fast $corner(fast_cold)
    set low [dict filter $fast key res cap]
    set high [dict filter $slow key res cap]
    list \
        ss_cold [dict merge $slow [dict create name ss_cold temp [dict get $fast temp]]] \
        ff_hot_low [dict merge $fast [dict create name ff_hot_low vdd [dict get $slow vdd] temp [dict get $slow temp]]] \
        ss_passive_low [dict merge $slow $low [dict create name ss_passive_low]] \
        ff_passive_high [dict merge $fast $high [dict create name ff_passive_high]]
}

# FIGURES

# Figures printed as "name = number", the last value of a name kept as
# signoff keeps it. A failed measure is kept as "failed", and any other text
# where a number belongs is an error.
proc crossings::read_figures {path} {
    variable number
    if {![file isfile $path]} {
        return -code error "crossings: no such file $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set figures [dict create]
    set line_number 0
    foreach line $lines {
        incr line_number
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)} $line -> name value]} {
            continue
        }
        set name [string tolower $name]
        if {[regexp "^$number\$" $value]} {
            dict unset figures $name
            dict set figures $name $value
        } elseif {$value eq "failed"} {
            dict unset figures $name
            dict set figures $name failed
        } else {
            return -code error "crossings: $path line $line_number is garbled: [string trim $line]"
        }
    }
    return $figures
}

# Exit status, CPU seconds and failure of a run
# Only a broken run's summary names a log, so that line is its reason.
proc crossings::read_run_log {path} {
    if {![file isfile $path]} {
        return -code error "crossings: no such file $path"
    }
    set channel [open $path]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    set status ""
    set reason ""
    foreach line $lines {
        if {[regexp {^exit (\d+)$} $line -> code]} {
            set status $code
        } elseif {$reason eq "" && [regexp {^SIGNOFF ERROR: |^Traceback|; see \S+$} $line]} {
            set reason [string range [string trim $line] 0 199]
        }
    }
    if {$status eq ""} {
        return -code error "crossings: $path has no exit line, so the run did not finish"
    }
    if {![regexp {^\s*(\d+)m([0-9.]+)s\s+(\d+)m([0-9.]+)s\s*$} [lindex $lines end] -> user_minutes user system_minutes system]} {
        return -code error "crossings: $path does not end with the CPU times of the run"
    }
    dict create status $status reason $reason \
        cpu_s [expr {60 * $user_minutes + $user + 60 * $system_minutes + $system}]
}

# VERDICTS

# signoff's own verdict lines, "row NAME, VERDICT: ..." a row, from the log of
# a run. A verdict is met, missed or not measured, and any other wording
# (a stretch row's) is kept as printed. A row line of another form is an error.
proc crossings::read_verdicts {path} {
    if {![file isfile $path]} {
        return -code error "crossings: no such file $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set result {}
    set line_number 0
    foreach line $lines {
        incr line_number
        if {![string match "row *" $line]} {
            continue
        }
        if {![regexp {^row (\w+), ([^:]+?)(?:: (.*))?$} [string trimright $line] -> name verdict rest]} {
            return -code error "crossings: $path line $line_number is garbled: [string trim $line]"
        }
        switch -glob -- $verdict {
            "met*" { set kind met }
            "missed*" { set kind missed }
            "not measured*" { set kind "not measured" }
            default { set kind printed }
        }
        lappend result [dict create row $name kind $kind text [string range [string trimright $line] [string length "row $name, "] end]]
    }
    return $result
}

# RUNS

proc crossings::write_config {corners} {
    variable root
    variable config
    variable base
    file mkdir [file join $root [file dirname $config]]
    set lines [list "include = \"$base\""]
    dict for {name entry} $corners {
        lappend lines "" {[[corner]]} "name = \"$name\""
        foreach key {process vdd temp res cap} {
            set value [dict get $entry $key]
            lappend lines [expr {$key in {vdd temp} ? "$key = $value" : "$key = \"$value\""}]
        }
    }
    set channel [open [file join $root $config] w]
    puts $channel [join $lines \n]
    close $channel
    exec signoff validate [file join $root $config]
}

proc crossings::state {} {
    variable root
    set head [exec git -C $root rev-parse HEAD]
    set changes [split [string trimright [exec git -C $root status --porcelain]] \n]
    set bank [lindex [exec sha256sum [file join $root circuits bank.spice]] 0]
    dict create head $head changes $changes bank $bank
}

proc crossings::start {bench corner} {
    variable root
    variable folder
    variable config
    variable running
    set out [file join $folder ${bench}_$corner]
    set log $out.log
    set command "cd '$root' && signoff sim '$config' $bench --corner $corner --out '$out' --samples 0 -j 1 > '$log' 2>&1;\
        status=\$?; echo \"exit \$status\" >> '$log'; times >> '$log'; exit 0"
    set channel [open |[list sh -c $command] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list crossings::Finish $channel $bench $corner]
    incr running
    puts "started $bench at $corner"
}

proc crossings::Finish {channel bench corner} {
    variable queue
    variable running
    variable finished
    variable folder
    variable root
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        puts "$bench at $corner: $message"
    }
    incr running -1
    if {[catch {read_run_log [file join $root $folder ${bench}_$corner.log]} run]} {
        puts "finished $bench at $corner: $run"
    } else {
        puts [format "finished %s at %s: exit %s, %.1f CPU s" $bench $corner [dict get $run status] [dict get $run cpu_s]]
    }
    if {[llength $queue] > 0} {
        set queue [lassign $queue next]
        start {*}$next
    }
    incr finished
}

proc crossings::run_all {} {
    variable plan
    variable workers
    variable queue {}
    variable running 0
    variable finished 0
    foreach {bench names} $plan {
        foreach corner $names {
            lappend queue [list $bench $corner]
        }
    }
    set total [llength $queue]
    for {set index 0} {$index < $workers && [llength $queue] > 0} {incr index} {
        set queue [lassign $queue next]
        start {*}$next
    }
    for {set count 0} {$count < $total && $finished < $total} {incr count} {
        vwait crossings::finished
    }
}

# GATHERING

# Conditions, figures and state of one run
proc crossings::gather_run {out bench corner} {
    set record [dict create bench $bench corner $corner conditions {} verdicts {} state ran detail "" status "" cpu_s ""]
    if {[catch {read_run_log $out.log} run]} {
        dict set record state crashed
        dict set record detail $run
        return $record
    }
    dict set record status [dict get $run status]
    dict set record cpu_s [dict get $run cpu_s]
    set reason [dict get $run reason]
    set because [expr {$reason ne "" ? ", $reason" : ""}]

    set problems {}
    if {[catch {read_verdicts $out.log} verdicts]} {
        lappend problems $verdicts
    } else {
        dict set record verdicts $verdicts
    }
    set conditions {}
    foreach directory [lsort [glob -nocomplain -types d -directory [file join $out spec $bench] *]] {
        set figures [dict create]
        foreach log {run.log post.log command.log} {
            set path [file join $directory $log]
            if {![file isfile $path]} {
                continue
            }
            if {[catch {read_figures $path} found]} {
                lappend problems $found
            } else {
                set figures [dict merge $figures $found]
            }
        }
        set name [file tail $directory]
        set where $name
        if {[string equal -length [string length $corner] $corner $name] && $name ne $corner} {
            set where "$corner[regsub -all {_(temp|vdd)_} [string range $name [string length $corner] end] { \1=}]"
        }
        dict set conditions $name [dict create where $where figures $figures]
    }
    dict set record conditions $conditions

    set empty [lmap name [dict keys $conditions] {
        expr {[dict size [dict get $conditions $name figures]] == 0 ? $name : [continue]}
    }]
    if {[dict size $conditions] == 0} {
        dict set record state crashed
        dict set record detail "no run folder$because"
    } elseif {[llength $problems] > 0} {
        dict set record state unreadable
        dict set record detail [lindex $problems 0]
    } elseif {[llength $empty] > 0} {
        dict set record state "no figures"
        dict set record detail "no figures in [join $empty {, }]$because"
    } elseif {[dict get $run status] != 0 && $reason ne ""} {
        dict set record state failed
        dict set record detail $reason
    }
    return $record
}

# One table a bench of what its runs printed, a line a figure and a column a
# condition, then signoff's verdict on each row at each crossing as it printed
# it. Limits and verdicts are signoff's alone. A row that signoff missed or
# could not measure is a miss.
proc crossings::bench_table {bench records} {
    set columns {}
    set figures {}
    foreach record $records {
        dict for {name condition} [dict get $record conditions] {
            lappend columns [list $record $name]
            foreach figure [dict keys [dict get $condition figures]] {
                if {$figure ni $figures} {
                    lappend figures $figure
                }
            }
        }
    }
    set header [list Figure]
    foreach column $columns {
        lassign $column record name
        lappend header [dict get $record conditions $name where]
    }
    set lines {}
    foreach figure $figures {
        set line [list $figure]
        foreach column $columns {
            lassign $column record name
            set printed [dict get $record conditions $name figures]
            lappend line [expr {[dict exists $printed $figure] ? [dict get $printed $figure] : "none"}]
        }
        lappend lines $line
    }

    set verdict_lines {}
    set misses {}
    foreach record $records {
        foreach verdict [dict get $record verdicts] {
            lappend verdict_lines [list [dict get $verdict row] [dict get $record corner] [dict get $verdict text]]
            if {[dict get $verdict kind] in {missed {not measured}}} {
                lappend misses [list $bench [dict get $verdict row] [dict get $record corner] [dict get $verdict text]]
            }
        }
    }
    set result [table $header $lines]
    if {[llength $verdict_lines] > 0} {
        lappend result "" {*}[table {Row Crossing "signoff's verdict"} $verdict_lines]
    }
    list $result $misses
}

# Simple table
proc crossings::table {header lines} {
    set widths {}
    foreach cell $header {
        lappend widths [string length $cell]
    }
    foreach line $lines {
        set index 0
        foreach cell $line {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set format [join [lmap width $widths {set _ "%-${width}s"}] "  "]
    set result [list $rule [string trimright [format $format {*}$header]] $rule]
    foreach line $lines {
        lappend result [string trimright [format $format {*}$line]]
    }
    lappend result $rule
    return $result
}

proc crossings::results {corners start finish} {
    variable root
    variable folder
    variable plan
    variable config
    set records {}
    foreach {bench names} $plan {
        foreach corner $names {
            lappend records [gather_run [file join $root $folder ${bench}_$corner] $bench $corner]
        }
    }

    set lines {}
    set clean [expr {[llength [dict get $start changes]] == 0}]
    set sentence "The runs were made on commit [string range [dict get $start head] 0 9]"
    append sentence [expr {$clean ? " with a clean working tree." : " with [llength [dict get $start changes]] changed or new files in the working tree ([join [lmap change [dict get $start changes] {string trim [string range $change 3 end]}] {, }])."}]
    lappend lines $sentence
    set appeared [lmap change [dict get $finish changes] {expr {$change in [dict get $start changes] ? [continue] : [string trim [string range $change 3 end]]}}]
    if {[llength $appeared] > 0} {
        lappend lines "By the end of the runs the working tree also held changes to [join $appeared {, }]."
    }
    set circuits [lmap change [concat [dict get $start changes] [dict get $finish changes]] {
        expr {[string match circuits/* [string trim [string range $change 3 end]]] ? [string trim [string range $change 3 end]] : [continue]}
    }]
    if {[llength $circuits] == 0} {
        lappend lines "No file under circuits/ differed from the commit."
    } else {
        lappend lines "These circuits differed from the commit: [join [lsort -unique $circuits] {, }]."
    }
    if {[dict get $start bank] eq [dict get $finish bank]} {
        lappend lines "The bank's schematic had the SHA-256 checksum [dict get $start bank] before and after the runs."
    } else {
        lappend lines "The bank's schematic changed during the runs (SHA-256 [dict get $start bank] before, [dict get $finish bank] after)."
    }
    set copies [concat [glob -nocomplain [file join $root $folder * netlists bank.schematic.spice]] \
        [glob -nocomplain [file join $root $folder * netlists bank.spice]]]
    if {[llength $copies] > 0} {
        set sums [lsort -unique [lmap line [split [exec sha256sum {*}$copies] \n] {lindex $line 0}]]
        lappend lines "[llength $copies] runs simulated the bank, from [llength $sums] distinct netlist[expr {[llength $sums] == 1 ? {} : {s}}]."
    }
    lappend lines ""

    set corner_lines {}
    dict for {name entry} $corners {
        set passives [expr {[dict get $entry res] eq [dict get $entry cap] ? [dict get $entry res] : "res [dict get $entry res], cap [dict get $entry cap]"}]
        lappend corner_lines [list $name [dict get $entry process] "[dict get $entry vdd] V" "[dict get $entry temp] C" $passives]
    }
    lappend lines {*}[table {Crossing Process Supply Temperature "Resistors and capacitors"} $corner_lines] ""

    set run_lines {}
    set details {}
    set total 0.0
    foreach record $records {
        set names [lmap condition [dict values [dict get $record conditions]] {dict get $condition where}]
        set cpu [dict get $record cpu_s]
        if {$cpu ne ""} {
            set total [expr {$total + $cpu}]
            set cpu [format %.1f $cpu]
        } else {
            set cpu unknown
        }
        lappend run_lines [list [dict get $record bench] [dict get $record corner] \
            [expr {[llength $names] > 0 ? [join $names ", "] : "none"}] [dict get $record status] [dict get $record state] $cpu]
        if {[dict get $record detail] ne ""} {
            lappend details "- [dict get $record bench] at [dict get $record corner]: [dict get $record detail]"
        }
    }
    lappend lines {*}[table {Bench Crossing Conditions Exit Result "CPU s"} $run_lines] ""
    if {[llength $details] > 0} {
        lappend lines "Runs that did not give every figure:" "" {*}$details ""
    }
    lappend lines [format "The runs used %.1f CPU minutes in all, summed from each run's own times." [expr {$total / 60.0}]] ""

    set all_misses {}
    set benches [dict keys $plan]
    foreach bench $benches {
        set bench_records [lmap record $records {expr {[dict get $record bench] eq $bench ? $record : [continue]}}]
        lassign [bench_table $bench $bench_records] bench_lines misses
        lappend all_misses {*}$misses
        lappend lines $bench [string repeat ~ [string length $bench]] "" {*}$bench_lines ""
    }
    list [join $lines \n] $all_misses $records
}

# Replaces what stands between the lines start and end of a document with text.
proc crossings::splice_between {path start end text} {
    if {![file isfile $path]} {
        return -code error "crossings: no such file $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set first [lsearch -exact $lines $start]
    set last [lsearch -exact $lines $end]
    if {$first < 0 || $last < $first} {
        return -code error "crossings: $path lacks the lines $start and $end"
    }
    set lines [concat [lrange $lines 0 $first] [list "" $text] [lrange $lines $last end]]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
}

proc crossings::splice {text} {
    variable root
    variable document
    variable start_marker
    variable end_marker
    splice_between [file join $root $document] $start_marker $end_marker $text
}

# MAIN

proc crossings::main {arguments} {
    variable root
    variable folder
    variable base
    if {$arguments ni {{} gather}} {
        return -code error "crossings: the one argument is gather, which reads the last runs again"
    }
    set corners [corners [read_toml $root $base]]
    set state_path [file join $root $folder state.txt]
    if {$arguments eq ""} {
        write_config $corners
        set start [state]
        run_all
        set finish [state]
        set channel [open $state_path w]
        puts $channel [list start $start finish $finish]
        close $channel
    }
    if {![file isfile $state_path]} {
        return -code error "crossings: no runs to gather in $folder"
    }
    set channel [open $state_path]
    set state [read $channel]
    close $channel
    lassign [results $corners [dict get $state start] [dict get $state finish]] text misses records

    set channel [open [file join $root $folder results.rst] w]
    puts $channel $text
    close $channel
    splice $text

    foreach miss $misses {
        lassign $miss bench row where text
        puts "miss: $bench $row at $where: $text"
    }
    set broken 0
    foreach record $records {
        if {[dict get $record state] ne "ran"} {
            puts "run [dict get $record bench] at [dict get $record corner]: [dict get $record state], [dict get $record detail]"
            incr broken
        }
    }
    puts "[llength $records] runs, $broken without figures or failed, [llength $misses] misses; see $folder/results.rst"
    expr {$broken > 0}
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {crossings::main $argv} code]} {
        puts stderr $code
        exit 1
    }
    exit $code
}
