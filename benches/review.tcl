# ============================================================================
# review.tcl  Side-by-side figures of design review runs
# ============================================================================
# tclsh benches/review.tcl BENCH ROOT "FIGURES" "VARIANTS" "CORNERS" reads
# ROOT/VARIANT_CORNER/spec/BENCH/*/post.log for every pair and prints one
# row a corner, each figure once a variant. A missing figure fails.

lassign $argv bench root figures variants corners

proc figures_of {path} {
    set handle [open $path r]
    set result {}
    foreach line [split [read $handle] \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
            dict set result $name $value
        }
    }
    close $handle
    return $result
}

set header [format %-10s corner]
foreach figure $figures {
    foreach variant $variants {
        append header [format " %22s" $figure.$variant]
    }
}
puts $header

foreach corner $corners {
    set row [format %-10s $corner]
    foreach figure $figures {
        foreach variant $variants {
            set logs [glob -nocomplain [file join $root ${variant}_$corner spec $bench * post.log]]
            if {[llength $logs] != 1} {
                puts stderr "review: [llength $logs] records for $variant at $corner"
                exit 1
            }
            set values [figures_of [lindex $logs 0]]
            if {![dict exists $values $figure]} {
                puts stderr "review: no $figure for $variant at $corner"
                exit 1
            }
            append row [format " %22.2f" [dict get $values $figure]]
        }
    }
    puts $row
}
