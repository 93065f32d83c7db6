# ============================================================================
# all.tcl  Runs every test file and totals the results
# ============================================================================
# A file that prints no total, or skips a case, counts as failed: nothing in
# this project may be skipped.

set here [file dirname [file normalize [info script]]]
set scratch [file normalize [lindex $argv 0]]
if {$scratch eq ""} {
    set scratch [file join [file dirname $here] build tests]
}
file mkdir $scratch

set passed 0
set failed 0
foreach path [lsort [glob -directory $here *.test]] {
    set name [file tail $path]
    set status [catch {exec tclsh $path -tmpdir $scratch 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total good skipped bad]} {
        puts "$name: no total was printed"
        incr failed
        continue
    }
    incr passed $good
    incr failed $bad
    if {$skipped > 0} {
        puts "$name: $skipped cases were skipped"
        incr failed $skipped
    }
    if {$status != 0 && $bad == 0} {
        puts "$name: exited with an error"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
