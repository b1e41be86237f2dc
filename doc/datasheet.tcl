#!/usr/bin/env tclsh

namespace eval datasheet {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable document doc/datasheet.rst
    variable config signoff/pll.toml
    variable limits signoff/pll.limits.toml
    variable plot_folder plots
    variable table_marker "datasheet performance"
    variable plot_marker "datasheet plots"

    # Figures that the benches do not print yet. Each is written as "not
    # measured yet" where it is missing, and any other missing figure fails.
    variable unmeasured {}

    # PERFORMANCE TABLE
    # Key, label, format, calibrated source, fallback source and the source
    # column. A source is {figure BENCH.NAME}, {worst BENCH.NAME} over the
    # mismatch samples, {single BENCH.NAME SCALE} from a bench's one run,
    # {sum KEY KEY}, {fom JITTER POWER} of two keys, or {same} for a figure
    # that the mode does not change.
    variable lines {
        {analog "Analog power (mW)" %.2f
            {figure loop.power_mw} {figure loop.power_fallback_mw}
            "loop bench, transistors in lock with the extracted bank"}
        {logic "Logic power (mW)" %.2f
            {single flow.logic_power_uw 0.001} {same}
            "flow bench, routed logic at the typical Liberty corner, one figure for every column"}
        {power "Total power (mW)" %.2f
            {sum analog logic} {sum analog logic}
            "sum of the two rows above"}
        {jitter "Random jitter, 10 kHz to 62.5 MHz (ps rms)" %.3f
            {figure model.rj_ps} {figure model.rj_fallback_ps}
            "model bench, estimate"}
        {noise_1mhz "Phase noise at 1 MHz (dBc/Hz)" %.1f
            {figure model.pn_1mhz_dbc} {figure model.pn_fallback_1mhz_dbc}
            "model bench, estimate"}
        {noise_10mhz "Phase noise at 10 MHz (dBc/Hz)" %.1f
            {figure model.pn_10mhz_dbc} {figure model.pn_fallback_10mhz_dbc}
            "model bench, estimate"}
        {merit "Figure of merit (dB)" %.1f
            {fom jitter power} {fom jitter power}
            "random jitter and total power, estimate"}
        {lock_time "Lock time from cold start (µs)" %.2f
            {figure model.lock_time_us} {figure model.lock_time_fallback_us}
            "model bench, fitted model with the logic"}
        {bandwidth "Loop bandwidth (MHz)" %.2f
            {figure gain.bandwidth_mhz} {figure model.jitter_fallback_bandwidth_mhz}
            "gain bench (calibrated) and the model bench's jitter budget (fallback), fitted gains"}
        {margin "Phase margin (degrees)" %.1f
            {figure gain.phase_margin_deg} {figure model.jitter_fallback_phase_margin_deg}
            "gain bench (calibrated) and the model bench's jitter budget (fallback), fitted gains"}
        {spur "Reference spur (dBc)" %.1f
            {figure pump.spur_dbc} {same}
            "pump bench, schematic, both modes"}
        {static_error "Static phase error under mismatch (ps)" %.2f
            {worst pump.static_error_ps} {same}
            "pump bench, schematic, worst sample, both modes"}
        {duty "Duty cycle under mismatch (%)" %.2f
            {worst buffer.duty_pct} {same}
            "buffer bench at tail code 15, extracted bank, worst sample"}
        {band_low "Lowest band frequency (MHz)" %.1f
            {figure osc.fmin_mhz} {same}
            "osc bench at tail code 15, extracted bank"}
        {band_high "Highest band frequency (MHz)" %.1f
            {figure osc.fmax_mhz} {same}
            "osc bench at tail code 15, extracted bank"}
        {kvco "Oscillator gain at 4.0 GHz (MHz/V)" %.1f
            {figure osc.kvco_mhz_per_v} {same}
            "osc bench at tail code 15, extracted bank"}
    }

    # PLOTS
    # File in plots/, caption, source, and 1 where the plot is not made yet and may be missing.
    variable plots {
        {phase_noise_tt.png "Phase noise by source at typical, calibrated against fallback mode" "model bench, estimate" 1}
        {phase_noise_code.png "Phase noise against tail code" "model bench, estimate" 1}
        {tuning_curves_tt.png "Tuning curves at typical" "osc bench, extracted bank" 0}
        {lock_tt.png "Lock transient of the whole transistor loop at typical" "lock bench, extracted bank" 0}
        {cold_start_tt.png "Cold start of the model at typical" "logic bench, model" 0}
        {bode.png "Open-loop Bode plot at the three corners" "gain bench, model with bench-fitted gains" 0}
        {bank_layout.png "Layout of the bank, turned a quarter with the tank end on the right" "drawn in Magic" 0}
    }

    variable not_measured "not measured yet"
    variable runs [dict create]         ;# figures of each run folder read so far
}

source [file join $datasheet::root benches crossings.tcl]

# NUMBERS

# A plain decimal number. Tcl's own test would pass hex, octal, nan and inf.
proc datasheet::Number {value where} {
    if {![string is double -strict $value] || [regexp -nocase {^[-+]?0[0-9x]|nan|inf} $value]} {
        return -code error "datasheet: $where gives \"$value\" where a number belongs"
    }
    expr {double($value)}
}

proc datasheet::fom {jitter_ps power_mw} {
    if {$jitter_ps <= 0 || $power_mw <= 0} {
        return -code error "datasheet: the figure of merit needs a positive jitter and power, not $jitter_ps ps and $power_mw mW"
    }
    expr {20.0 * log10($jitter_ps * 1e-12) + 10.0 * log10($power_mw)}
}

# CONFIGURATION

proc datasheet::read_config {path} {
    variable root
    if {[catch {crossings::read_toml $root $path} tables]} {
        return -code error "datasheet: [regsub {^crossings: } $tables {}]"
    }
    return $tables
}

# Spec rows that judge a figure at the plain corners
proc datasheet::rows {tables figure} {
    set result {}
    foreach row [crossings::entries $tables spec] {
        if {[dict exists $row figure] && [dict get $row figure] eq $figure && ![dict exists $row at]} {
            lappend result $row
        }
    }
    return $result
}

proc datasheet::corners {tables} {
    set names [lmap corner [crossings::entries $tables corner] {dict get $corner name}]
    if {![llength $names]} {
        return -code error "datasheet: the configuration has no corner"
    }
    return $names
}

proc datasheet::Row_corners {row} {
    if {![dict exists $row corners]} {
        return {}
    }
    regexp -all -inline {[\w-]+} [dict get $row corners]
}

proc datasheet::Judged_at {row corner} {
    set corners [Row_corners $row]
    expr {![llength $corners] || $corner in $corners}
}

# "≤ 40 at tt", "stretch ≤ 1.2", "1.5 to 4.5 (project row)", joined by commas
proc datasheet::limit_text {rows all_corners spec_names {prefix ""}} {
    set parts {}
    foreach row $rows {
        set low [expr {[dict exists $row min] ? [dict get $row min] : ""}]
        set high [expr {[dict exists $row max] ? [dict get $row max] : ""}]
        if {$low ne "" && $high ne ""} {
            set text "$low to $high"
        } elseif {$high ne ""} {
            set text "≤ $high"
        } elseif {$low ne ""} {
            set text "≥ $low"
        } else {
            continue
        }
        if {[dict exists $row stretch] && [dict get $row stretch]} {
            set text "stretch $text"
        }
        set corners [Row_corners $row]
        if {[llength $corners] && [llength [lsort -unique $corners]] < [llength $all_corners]} {
            append text " at [join $corners {, }]"
        }
        if {[dict get $row name] ni $spec_names} {
            append text " (project row)"
        }
        lappend parts "$prefix$text"
    }
    join $parts ", "
}

# The sample whose margin to the nearer limit of the rows is least. Binding
# rows decide, and stretch rows only where no binding row has a limit.
proc datasheet::worst {values rows} {
    if {![llength $values]} {
        return -code error "datasheet: no samples to pick the worst from"
    }
    set bounded {}
    foreach stretch {0 1} {
        foreach row $rows {
            set is_stretch [expr {[dict exists $row stretch] && [dict get $row stretch]}]
            if {$is_stretch == $stretch && ([dict exists $row min] || [dict exists $row max])} {
                lappend bounded $row
            }
        }
        if {[llength $bounded]} break
    }
    if {![llength $bounded]} {
        return -code error "datasheet: no row gives a limit that tells which sample is worst"
    }
    set row [lindex $bounded 0]
    set result ""
    set least ""
    foreach value $values {
        set margins {}
        if {[dict exists $row max]} {
            lappend margins [expr {[dict get $row max] - $value}]
        }
        if {[dict exists $row min]} {
            lappend margins [expr {$value - [dict get $row min]}]
        }
        set margin [tcl::mathfunc::min {*}$margins]
        if {$least eq "" || $margin < $least} {
            set least $margin
            set result $value
        }
    }
    return $result
}

# SIGN-OFF OUTPUT

# values.csv as a dict from {row where} to its value
proc datasheet::read_values {path} {
    if {![file isfile $path]} {
        return -code error "datasheet: no such file $path"
    }
    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        return -code error "datasheet: $path does not begin with the header row,where,value,unit,netlist"
    }
    set values [dict create]
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [split $line ,]
        if {[llength $fields] != 5 || [lindex $fields 0] eq "" || [lindex $fields 1] eq ""} {
            return -code error "datasheet: $path line $line_number is garbled: $line"
        }
        lassign $fields row where value
        set key [list $row $where]
        if {[dict exists $values $key]} {
            return -code error "datasheet: $path line $line_number gives $row at $where a second time"
        }
        dict set values $key [Number $value "$path line $line_number"]
    }
    if {![dict size $values]} {
        return -code error "datasheet: $path holds no figures"
    }
    return $values
}

# Every "name = value" of a run's logs, as a dict from the name to the values
# printed under it. Lines that print something else are passed over.
proc datasheet::read_run {folder} {
    set logs [lmap name {run.log post.log command.log} {
        set path [file join $folder $name]
        expr {[file isfile $path] ? $path : [continue]}
    }]
    if {![llength $logs]} {
        return -code error "datasheet: $folder holds no run.log, post.log or command.log"
    }
    set printed [dict create]
    foreach path $logs {
        set channel [open $path]
        set text [read $channel]
        close $channel
        foreach line [split $text \n] {
            if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)} $line -> name value]} {
                dict lappend printed [string tolower $name] [list $value $path]
            }
        }
    }
    return $printed
}

proc datasheet::Run {out bench folder} {
    variable runs
    set path [file join $out spec $bench $folder]
    if {![dict exists $runs $path]} {
        dict set runs $path [expr {[file isdirectory $path] ? [read_run $path] : "absent"}]
    }
    dict get $runs $path
}

# A figure of one run folder, or "" where the run does not print it. A value
# that is not a number, or two different values, fail.
proc datasheet::printed {out figure folder} {
    lassign [split $figure .] bench name
    set printed [Run $out $bench $folder]
    if {$printed eq "absent" || ![dict exists $printed $name]} {
        return ""
    }
    set result ""
    foreach entry [dict get $printed $name] {
        lassign $entry text path
        set value [Number $text "$path ($figure)"]
        if {$result ne "" && $value != $result} {
            return -code error "datasheet: $figure is printed as both $result and $value in spec/$bench/$folder"
        }
        set result $value
    }
    return $result
}

# A figure must agree with values.csv wherever a row judges it, and be
# printed wherever values.csv holds it.
proc datasheet::Agree {values rows figure corner where value} {
    foreach row $rows {
        if {![Judged_at $row $corner]} continue
        set key [list [dict get $row name] $where]
        if {$value eq ""} {
            if {[dict exists $values $key]} {
                return -code error "datasheet: values.csv holds row [dict get $row name] at $where, but no log of the run prints $figure there"
            }
        } elseif {![dict exists $values $key]} {
            return -code error "datasheet: the run prints $figure = $value at $where, but values.csv has no row [dict get $row name] there"
        } elseif {abs([dict get $values $key] - $value) > 1e-6 * max(1.0, abs($value))} {
            return -code error "datasheet: the run prints $figure = $value at $where, but values.csv gives row [dict get $row name] [dict get $values $key]"
        }
    }
}

proc datasheet::Sample_count {rows figure} {
    set counts [lsort -unique [lmap row $rows {expr {[dict exists $row samples] ? [dict get $row samples] : [continue]}}]]
    if {[llength $counts] != 1 || ![string is integer -strict [lindex $counts 0]] || [lindex $counts 0] < 1} {
        return -code error "datasheet: no single sample count is given for $figure"
    }
    lindex $counts 0
}

# One cell's value: a number, or "" where the run does not print it
proc datasheet::value {out values tables source corner} {
    lassign $source kind figure scale
    set rows [rows $tables $figure]
    switch -- $kind {
        figure {
            set value [printed $out $figure $corner]
            Agree $values $rows $figure $corner $corner $value
            return $value
        }
        single {
            lassign [split $figure .] bench
            set folders [lsort [glob -nocomplain -tails -types d -directory [file join $out spec $bench] *]]
            if {![llength $folders]} {
                return ""
            }
            if {[llength $folders] > 1} {
                return -code error "datasheet: $bench has [llength $folders] runs ([join $folders {, }]) where one is expected"
            }
            set folder [lindex $folders 0]
            set value [printed $out $figure $folder]
            Agree $values $rows $figure $folder $folder $value
            return [expr {$value eq "" ? "" : $value * $scale}]
        }
        worst {
            set samples {}
            set count [Sample_count $rows $figure]
            for {set index 1} {$index <= $count} {incr index} {
                set value [printed $out $figure ${corner}_sample_$index]
                Agree $values $rows $figure $corner "$corner sample $index" $value
                if {$value eq ""} {
                    return ""
                }
                lappend samples $value
            }
            return [worst $samples $rows]
        }
    }
    return -code error "datasheet: unknown source $source"
}

# TABLE

# Formatted apart from expr, which would drop a trailing zero
proc datasheet::Cell {format value} {
    variable not_measured
    if {$value eq ""} {
        return $not_measured
    }
    format $format $value
}

# The performance table as rst, and the figures not measured yet as
# {figure corners} pairs. A missing figure that is not on the list fails.
proc datasheet::table {out config_path limits_path {listed ""}} {
    variable lines
    variable unmeasured
    variable runs
    if {$listed eq ""} {
        set listed $unmeasured
    }
    set runs [dict create]
    if {![file isdirectory $out]} {
        return -code error "datasheet: no such folder $out"
    }
    set values [read_values [file join $out spec values.csv]]
    set tables [read_config $config_path]
    set spec_names [lmap row [crossings::entries [read_config $limits_path] spec] {dict get $row name}]
    set corners [corners $tables]

    set header [list Figure Limit]
    foreach corner $corners {
        lappend header "$corner calibrated" "$corner fallback"
    }
    lappend header Source
    set body [list $header]
    set missing [dict create]

    set cells [dict create]
    foreach line $lines {
        lassign $line key label format calibrated fallback source
        set limits [list]
        foreach side [list $calibrated $fallback] prefix {"" "fallback "} {
            if {[lindex $side 0] in {figure worst single}} {
                set text [limit_text [rows $tables [lindex $side 1]] $corners $spec_names $prefix]
                if {$text ne ""} {
                    lappend limits $text
                }
            }
        }
        set row [list $label [join $limits ", "]]

        foreach corner $corners {
            foreach side [list $calibrated $fallback] mode {calibrated fallback} {
                set parts [lmap part [lrange $side 1 2] {
                    expr {[dict exists $cells $part $corner $mode] ? [dict get $cells $part $corner $mode] : ""}
                }]
                switch -- [lindex $side 0] {
                    same {
                        set value [dict get $cells $key $corner calibrated]
                    }
                    sum {
                        set value [expr {"" in $parts ? "" : [tcl::mathop::+ {*}$parts]}]
                    }
                    fom {
                        set value [expr {"" in $parts ? "" : [fom {*}$parts]}]
                    }
                    default {
                        set value [value $out $values $tables $side $corner]
                        if {$value eq ""} {
                            set figure [lindex $side 1]
                            if {$figure ni $listed} {
                                return -code error "datasheet: $figure is not printed at $corner in $out"
                            }
                            dict lappend missing $figure $corner
                        }
                    }
                }
                dict set cells $key $corner $mode $value
                lappend row [Cell $format $value]
            }
        }
        lappend row $source
        lappend body $row
    }

    set missing_pairs [lmap {figure where} $missing {
        list $figure [lmap corner $corners {expr {$corner in $where ? $corner : [continue]}}]
    }]
    list [List_table $body] $missing_pairs $corners
}

proc datasheet::List_table {rows} {
    set columns [llength [lindex $rows 0]]
    set widths [concat 18 12 [lrepeat [expr {$columns - 3}] 8] 20]
    set text [list ".. list-table::" "   :header-rows: 1" "   :widths: [join $widths { }]" ""]
    foreach row $rows {
        set first 1
        foreach cell $row {
            lappend text [string trimright [expr {$first ? "   * - $cell" : "     - $cell"}]]
            set first 0
        }
    }
    join $text \n
}

# RUN

# Folder, commit and date of a sign-off output, as one sentence
proc datasheet::run_sentence {out} {
    set folder [file normalize $out]
    if {[catch {exec git -C $folder rev-parse --short=7 HEAD 2>@1} commit] || ![regexp {^[0-9a-f]{7,}$} $commit]} {
        return -code error "datasheet: the commit of $out is unknown, because git rev-parse failed there: $commit"
    }
    set top [file normalize [exec git -C $folder rev-parse --show-toplevel]]
    set shown $folder
    if {[string first "$top/" $folder] == 0} {
        set shown [string range $folder [string length "$top/"] end]
    }
    set changes [exec git -C $top status --porcelain]
    set count [llength [lsearch -all -inline -not -exact [split $changes \n] ""]]
    set written [clock format [file mtime [file join $out spec values.csv]] -format {%Y-%m-%d %H:%M UTC} -gmt 1]
    set state [expr {$count ? " with $count changed or new files in its working tree" : ""}]
    return "The figures come from the sign-off output ``$shown`` of commit ``$commit``$state, whose values.csv was written at $written."
}

proc datasheet::performance_block {out config_path limits_path {listed ""}} {
    variable not_measured
    lassign [table $out $config_path $limits_path $listed] table missing corners
    set text [list \
        ".. Generated by doc/datasheet.tcl from a sign-off output folder. Edit the generator, not this block." \
        "" [run_sentence $out] "" $table ""]
    if {[llength $missing]} {
        lappend text "These figures are $not_measured in this run, and their cells say so:" ""
        foreach pair $missing {
            lassign $pair figure where
            set at [expr {[llength $where] == [llength $corners] ? "every corner" : [join $where {, }]}]
            lappend text "- ``$figure`` ($at)"
        }
    } else {
        lappend text "Every figure of the table was measured in this run."
    }
    list [join $text \n] $missing
}

# PLOTS

proc datasheet::plot_block {folder} {
    variable plots
    set text [list ".. Generated by doc/datasheet.tcl from the files in plots/. Edit the generator, not this block." ""]
    foreach plot $plots {
        lassign $plot name caption source pending
        if {[file isfile [file join $folder $name]]} {
            lappend text ".. figure:: ../plots/$name" "" "   $caption ($source)" ""
        } elseif {$pending} {
            set phrase "[string tolower [string index $caption 0]][string range $caption 1 end]"
            lappend text "The plot of $phrase (``plots/$name``, $source) is not made yet." ""
        } else {
            return -code error "datasheet: no such plot [file join $folder $name]"
        }
    }
    join [lrange $text 0 end-1] \n
}

# DOCUMENT

# Replaces what stands between the marker comments, and keeps the rest.
proc datasheet::splice {path marker text} {
    crossings::splice_between $path ".. $marker start" ".. $marker end" "$text\n"
}

proc datasheet::main {arguments} {
    variable root
    variable document
    variable config
    variable limits
    variable plot_folder
    variable table_marker
    variable plot_marker
    if {[llength $arguments] != 1} {
        return -code error "datasheet: give one sign-off output folder, such as build/signoff/pll"
    }
    set out [lindex $arguments 0]
    lassign [performance_block $out [file join $root $config] [file join $root $limits]] table missing
    set plots [plot_block [file join $root $plot_folder]]
    set path [file join $root $document]
    splice $path $table_marker $table
    splice $path $plot_marker $plots
    puts "$document: performance table from $out, [llength $missing] figures not measured yet"
    foreach pair $missing {
        puts "not measured yet: [lindex $pair 0] at [join [lindex $pair 1] {, }]"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
