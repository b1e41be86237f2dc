set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set work [file join $root build logic fault]
set patch [file join $root tests faults band_search_inverted.patch]

file delete -force $work
file mkdir $work
file copy [file join $root rtl] [file join $work rtl]

# PATCH THE COPY
foreach mode {--dry-run {}} {
    if {[catch {exec patch -p1 -d $work {*}$mode -i $patch 2>@1} message]} {
        puts stderr "fault: patch does not apply\n$message"
        exit 1
    }
}

# RUN THE TESTBENCH ON IT
catch {exec tclsh [file join $root tests logic run.tcl] [file join $work rtl] $work 2>@1} log
if {![regexp -line {^failures = (\d+)$} $log -> failures]} {
    puts stderr "fault: the testbench did not run\n$log"
    exit 1
}
foreach line [split $log \n] {
    if {[string match FAIL* $line]} {
        puts $line
    }
}
if {$failures == 0} {
    puts "fault band_search_inverted: not caught"
    exit 1
}
puts "fault band_search_inverted: caught by $failures failed checks"
