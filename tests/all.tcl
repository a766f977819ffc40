# runs every tests/test_*.tcl in its own interpreter and sums their counts

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set broken {}

foreach path [lsort [glob -nocomplain -directory $here test_*.tcl]] {
    set name [file tail $path]
    catch {exec tclsh $path 2>@1} output
    puts $output
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        incr passed $pass
        incr failed $fail
        if {$skip > 0} {
            lappend broken "$name skipped $skip"
        }
        if {$total == 0} {
            lappend broken "$name ran no test"
        }
    } else {
        lappend broken "$name printed no summary"
    }
}

foreach line $broken {
    puts "error: $line"
}
if {$passed == 0} {
    lappend broken "no test ran"
}
puts "$passed passed, [expr {$failed + [llength $broken]}] failed"
exit [expr {$failed > 0 || [llength $broken] > 0}]
