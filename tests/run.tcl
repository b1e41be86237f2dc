set directory [file dirname [file normalize [info script]]]
set passed 0
set failed 0

# Each file runs in its own interpreter. A file that exits with an error or
# without its summary line counts as one more failure, and a skipped test
# counts as failed because a check that did not run proves nothing.
foreach path [lsort [glob -nocomplain -directory $directory *.test]] {
    set name [file tail $path]
    set crashed [catch {exec [info nameofexecutable] $path 2>@1} output]
    puts $output
    if {$crashed} {
        puts "$name: exited with an error"
        incr failed
    }
    if {[regexp {Total\s+\d+\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> pass skip fail]} {
        incr passed $pass
        incr failed [expr {$skip + $fail}]
    } elseif {!$crashed} {
        puts "$name: no summary line"
        incr failed
    }
}

puts "$passed passed, $failed failed"
if {$failed > 0 || $passed == 0} {
    exit 1
}
