# ============================================================================
# tian.test  Tian's probe against known return ratios
# ============================================================================
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches measure.tcl]
set pi [expr {acos(-1.0)}]

# ngspice is a hard requirement, never a skip
if {[auto_execok ngspice] eq ""} {
    puts stderr "tian.test: ngspice is not on PATH"
    exit 1
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Probe readings of a one-way loop: a source of gain -H and output impedance
# Zo drives the break, and Zi loads it. The true return ratio is H Zi/(Zi+Zo).
proc readings {gain zo zi} {
    set one {1.0 0.0}
    set k [measure::cdiv [list [expr {[lindex $gain 0] + $zo / $zi}] [lindex $gain 1]] $one]
    set k1 [list [expr {1 + [lindex $k 0]}] [lindex $k 1]]
    set a [measure::cdiv [list [expr {-[lindex $k 0]}] [expr {-[lindex $k 1]}]] $k1]
    set b [measure::cdiv [list [expr {1.0 / $zi}] 0.0] $k1]
    set shunt [list [expr {$zo + $zi * (1 + [lindex $gain 0])}] [expr {$zi * [lindex $gain 1]}]]
    set c [measure::cdiv [list [expr {$zi * $zo}] 0.0] $shunt]
    set d [measure::cdiv [list $zo 0.0] $shunt]
    return [list $a $b $c $d]
}

test tian-real {a real gain of 1000 behind 1 kOhm into 100 kOhm gives 990.1} -body {
    lassign [readings {1000.0 0.0} 1e3 1e5] a b c d
    lassign [lindex [measure::tian [list $a] [list $b] [list $c] [list $d]] 0] re im
    list [near $re 990.099 0.01] [near $im 0 1e-6]
} -result {1 1}

test tian-phase {a gain at -120 degrees keeps its phase} -body {
    set angle [expr {-120.0 * $pi / 180}]
    set gain [list [expr {50 * cos($angle)}] [expr {50 * sin($angle)}]]
    lassign [readings $gain 10.0 1e6] a b c d
    lassign [lindex [measure::tian [list $a] [list $b] [list $c] [list $d]] 0] re im
    list [near [expr {hypot($re, $im)}] 49.9995 0.001] [near [expr {atan2($im, $re) * 180 / $pi}] -120 0.01]
} -result {1 1}

test tian-swapped-runs {swapping the two runs no longer gives the return ratio} -body {
    lassign [readings {1000.0 0.0} 1e3 1e5] a b c d
    lassign [lindex [measure::tian [list $c] [list $d] [list $a] [list $b]] 0] re im
    near $re 990.099 1
} -result 0

test tian-lengths {records of unequal length fail} -body {
    measure::tian {{1 0} {1 0}} {{1 0}} {{1 0}} {{1 0}}
} -returnCodes error -match glob -result {*length*}

test tian-ngspice {ngspice on a two-pole loop gives the analytic margin} -body {
    set folder [makeDirectory tian]
    set record [file join $folder loop.dat]
    set deck [file join $root tests cases tian_loop.spice]
    set here [pwd]
    cd $folder
    exec ngspice -b $deck >& loop.log
    cd $here
    lassign [measure::tian_record $record loop] frequencies reals imaginaries
    lassign [measure::phase_margin $frequencies $reals $imaginaries] margin crossing
    # 990.1 with poles at 1 kHz and 1.0101 MHz: crossing near 785 kHz, margin 52.0
    set low 1e3
    set high 1e8
    for {set i 0} {$i < 100} {incr i} {
        set f [expr {sqrt($low * $high)}]
        set size [expr {990.1 / hypot(1, $f / 1e3) / hypot(1, $f / 1.0101e6)}]
        if {$size > 1} { set low $f } else { set high $f }
    }
    set expected [expr {180 - (atan($low / 1e3) + atan($low / 1.0101e6)) * 180 / $pi}]
    list [near $margin $expected 0.3] [near $crossing $low [expr {0.02 * $low}]]
} -result {1 1}

cleanupTests
