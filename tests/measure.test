# ============================================================================
# measure.test  Known answers for the bench measurements
# ============================================================================
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches measure.tcl]
set cases [file join $root tests cases]
set pi [expr {acos(-1.0)}]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Evenly sampled a*sin(2 pi f t + phase) + offset.
proc sine {amplitude frequency phase offset step count} {
    global pi
    set times {}
    set values {}
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {$k * $step}]
        lappend times $t
        lappend values [expr {$offset + $amplitude * sin(2 * $pi * $frequency * $t + $phase)}]
    }
    return [list $times $values]
}

# Return ratio A0 / ((1 + s/p1)(1 + s/p2)(1 + s/p3)) on a log grid.
proc poles {gain pole_list} {
    global pi
    set frequencies {}
    set reals {}
    set imaginaries {}
    for {set k 0} {$k <= 400} {incr k} {
        set f [expr {10 ** (1 + 8.0 * $k / 400)}]
        set re $gain
        set im 0.0
        foreach p $pole_list {
            # divide by (1 + j f/p)
            set x [expr {$f / $p}]
            set d [expr {1 + $x * $x}]
            set nre [expr {($re + $im * $x) / $d}]
            set nim [expr {($im - $re * $x) / $d}]
            set re $nre
            set im $nim
        }
        lappend frequencies $f
        lappend reals $re
        lappend imaginaries $im
    }
    return [list $frequencies $reals $imaginaries]
}

# Margin of the same return ratio found analytically by bisection.
proc exact_margin {gain pole_list} {
    set low 10.0
    set high 1e9
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        set size $gain
        foreach p $pole_list { set size [expr {$size / hypot(1.0, $middle / $p)}] }
        if {$size > 1} { set low $middle } else { set high $middle }
    }
    set lag 0.0
    foreach p $pole_list { set lag [expr {$lag + atan($low / $p) * 180.0 / acos(-1.0)}] }
    return [expr {180.0 - $lag}]
}

# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

test table-good {a clean record reads back} -body {
    set table [measure::read_table [file join $cases table_good.dat] {time v(vout)}]
    list [llength [dict get $table time]] [lindex [dict get $table v(vout)] 2]
} -result {3 1.200002e+00}

test table-missing {a missing record fails} -body {
    measure::read_table [file join $cases no_such_record.dat] {time}
} -returnCodes error -match glob -result {*missing*}

test table-garbled {a garbled number fails} -body {
    measure::read_table [file join $cases table_garbled.dat] {time v(vin)}
} -returnCodes error -match glob -result {*not a number*}

test table-short-row {a short row fails} -body {
    measure::read_table [file join $cases table_short_row.dat] {time v(vin)}
} -returnCodes error -match glob -result {*fields*}

test table-nan {a nan fails} -body {
    measure::read_table [file join $cases table_nan.dat] {time v(vin)}
} -returnCodes error -match glob -result {*not a number*}

test table-column {a missing column fails} -body {
    measure::read_table [file join $cases table_good.dat] {time v(sns)}
} -returnCodes error -match glob -result {*no column*}

# ----------------------------------------------------------------------------
# Tone amplitude and supply rejection
# ----------------------------------------------------------------------------

test tone-sine {a 20 mV sine on 1.8 V gives 20 mV, phase -90 degrees} -body {
    lassign [sine 0.02 1e6 0 1.8 1e-9 6000] times values
    lassign [measure::tone $times $values 1e6 1e-6 4] re im
    list [near $re 0 1e-6] [near $im -0.02 1e-6]
} -result {1 1}

test tone-cosine {a cosine lands on the real part} -body {
    lassign [sine 0.005 1e6 [expr {$pi / 2}] 0 1e-9 6000] times values
    lassign [measure::tone $times $values 1e6 0 5] re im
    list [near $re 0.005 1e-7] [near $im 0 1e-7]
} -result {1 1}

test tone-drift {a 5 uV tone on a 200 uV drift reads 5 uV} -body {
    lassign [sine 5e-6 1e6 0.3 1.2 1e-9 12000] times values
    set drifting {}
    foreach t $times v $values { lappend drifting [expr {$v + 200e-6 * $t / 12e-6}] }
    near [measure::magnitude [measure::tone $times $drifting 1e6 1e-6 10]] 5e-6 5e-9
} -result 1

test tone-other-frequency {a 10 MHz tone is 50 dB down at 1 MHz} -body {
    lassign [sine 0.02 1e7 0 0 1e-9 6000] times values
    expr {[measure::magnitude [measure::tone $times $values 1e6 0 5]] < 0.02 * 10 ** (-50 / 20.0)}
} -result 1

test tone-window-outside {a window past the record fails} -body {
    lassign [sine 0.02 1e6 0 0 1e-9 3000] times values
    measure::tone $times $values 1e6 1e-6 4
} -returnCodes error -match glob -result {*outside*}

test tone-uneven {unevenly spaced samples fail} -body {
    lassign [sine 0.02 1e6 0 0 1e-9 3000] times values
    lset times 1500 [expr {[lindex $times 1500] + 4e-10}]
    measure::tone $times $values 1e6 0 2
} -returnCodes error -match glob -result {*evenly*}

test tone-fraction {a window that is no whole number of steps fails} -body {
    lassign [sine 0.02 1e6 0 0 3e-9 3000] times values
    measure::tone $times $values 1e6 0 1
} -returnCodes error -match glob -result {*whole number*}

test tone-mismatch {unequal lists fail} -body {
    measure::tone {0 1e-9 2e-9} {1 2} 1e6 0 1
} -returnCodes error -match glob -result {*against*}

test psr-known {20 mV in and 63.25 uV out is 50 dB} -body {
    lassign [sine 0.02 1e6 0 1.8 1e-9 6000] times supply
    lassign [sine 63.246e-6 1e6 0.7 1.2 1e-9 6000] times output
    near [measure::psr_db $times $supply $output 1e6 1e-6 4] 50.0 0.01
} -result 1

test psr-order {swapping supply and output gives -50 dB} -body {
    lassign [sine 0.02 1e6 0 1.8 1e-9 6000] times supply
    lassign [sine 63.246e-6 1e6 0.7 1.2 1e-9 6000] times output
    near [measure::psr_db $times $output $supply 1e6 1e-6 4] -50.0 0.01
} -result 1

test psr-silent-supply {no tone on the supply fails} -body {
    lassign [sine 0 1e6 0 1.8 1e-9 3000] times supply
    lassign [sine 1e-5 1e6 0 1.2 1e-9 3000] times output
    measure::psr_db $times $supply $output 1e6 0 2
} -returnCodes error -match glob -result {*no tone*}

# ----------------------------------------------------------------------------
# Phase margin
# ----------------------------------------------------------------------------

test margin-two-poles {two poles give the analytic margin} -body {
    lassign [poles 1000 {1e3 1e6}] f re im
    lassign [measure::phase_margin $f $re $im] margin crossing
    list [near $margin [exact_margin 1000 {1e3 1e6}] 0.3] [near $crossing 7.86e5 2e4]
} -result {1 1}

test margin-three-poles {a third pole lowers the margin by its own lag} -body {
    lassign [poles 1000 {1e3 1e6}] f re im
    set two [lindex [measure::phase_margin $f $re $im] 0]
    lassign [poles 1000 {1e3 1e6 2e6}] f re im
    set three [lindex [measure::phase_margin $f $re $im] 0]
    list [near $three [exact_margin 1000 {1e3 1e6 2e6}] 0.3] [expr {$two - $three > 15}]
} -result {1 1}

test margin-two-crossings {a return ratio crossing unity twice fails} -body {
    lassign [poles 1000 {1e3 1e6}] f re im
    # a notch that takes |T| below unity and back near 10 kHz
    set count [llength $f]
    for {set k 0} {$k < $count} {incr k} {
        set x [lindex $f $k]
        if {$x > 5e3 && $x < 2e4} {
            lset re $k [expr {[lindex $re $k] * 1e-3}]
            lset im $k [expr {[lindex $im $k] * 1e-3}]
        }
    }
    measure::phase_margin $f $re $im
} -returnCodes error -match glob -result {*crosses unity 3 times*}

test margin-no-crossing {a return ratio below unity fails} -body {
    lassign [poles 0.5 {1e3}] f re im
    measure::phase_margin $f $re $im
} -returnCodes error -match glob -result {*below unity*}

test margin-positive-feedback {positive feedback gives a negative margin} -body {
    lassign [poles -1000 {1e3 1e6}] f re im
    set margin [lindex [measure::phase_margin $f $re $im] 0]
    near $margin [expr {[exact_margin 1000 {1e3 1e6}] - 180}] 0.3
} -result 1

test margin-rhp-pole {a slow right-half-plane pole keeps the margin at the crossing} -body {
    # T = -1e4 / (1 - s/p) / (1 + s/1 MHz), p = 2 Hz: above p it is the
    # ordinary loop 1e4 / (1 + s/p) / (1 + s/1 MHz)
    set frequencies {}
    set reals {}
    set imaginaries {}
    for {set k 0} {$k <= 400} {incr k} {
        set f [expr {10 ** (-2 + 10.0 * $k / 400)}]
        set x [expr {$f / 2.0}]
        set y [expr {$f / 1e6}]
        # -1e4 / ((1 - jx)(1 + jy))
        set dre [expr {1 + $x * $y}]
        set dim [expr {$y - $x}]
        set size [expr {$dre * $dre + $dim * $dim}]
        lappend frequencies $f
        lappend reals [expr {-1e4 * $dre / $size}]
        lappend imaginaries [expr {1e4 * $dim / $size}]
    }
    set margin [lindex [measure::phase_margin $frequencies $reals $imaginaries] 0]
    near $margin [exact_margin 1e4 {2 1e6}] 0.3
} -result 1

test margin-short {mismatched lists fail} -body {
    measure::phase_margin {1 2 3} {1 2} {0 0 0}
} -returnCodes error -match glob -result {*mismatched*}

# ----------------------------------------------------------------------------
# Worst-case picks and errors
# ----------------------------------------------------------------------------

test lowest-orders {the lowest margin wins in both orders} -body {
    list [measure::lowest {55.2 48.1}] [measure::lowest {48.1 55.2}]
} -result {48.1 48.1}

test farthest-orders {the largest error keeps its sign in both orders} -body {
    list [measure::farthest {-1.5 0.8}] [measure::farthest {0.8 -1.5}] \
         [measure::farthest {1.2 -0.5}] [measure::farthest {-0.5 1.2}]
} -result {-1.5 -1.5 1.2 1.2}

test lowest-garbled {a word among the values fails} -body {
    measure::lowest {55.2 margin}
} -returnCodes error -match glob -result {*not a number*}

test farthest-empty {no values fail} -body {
    measure::farthest {}
} -returnCodes error -match glob -result {*no values*}

test error-signs {VOUT low and high give errors of both signs} -body {
    list [measure::error_pct 1.176 1.2] [measure::error_pct 1.224 1.2] [measure::error_pct 0 1.2]
} -match glob -result {-2.0000* 2.0000* -100.0}

test distance-orders {a disagreement counts whichever side is larger} -body {
    list [measure::distance 52 40] [measure::distance 40 52]
} -result {12 12}

# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

# exponential approach to 1.2 V from below with a 10 us time constant
proc approach {start tau} {
    set times {}
    set values {}
    for {set k 0} {$k <= 1000} {incr k} {
        set t [expr {$k * 0.2e-6}]
        lappend times $t
        lappend values [expr {1.2 + ($start - 1.2) * exp(-$t / $tau)}]
    }
    return [list $times $values]
}

test settle-rising {a 10 us approach from 0 V enters 2 % at tau ln(50)} -body {
    lassign [approach 0.0 10e-6] times values
    near [measure::settle_time $times $values 1.2 0.024] [expr {10e-6 * log(50)}] 0.05e-6
} -result 1

test settle-falling {the same approach from above settles at the same time} -body {
    lassign [approach 2.4 10e-6] times values
    near [measure::settle_time $times $values 1.2 0.024] [expr {10e-6 * log(50)}] 0.05e-6
} -result 1

test settle-late-excursion {a late spike out of the band sets the time} -body {
    lassign [approach 0.0 10e-6] times values
    lset values 800 1.25
    near [measure::settle_time $times $values 1.2 0.024] 160.2e-6 0.2e-6
} -result 1

test settle-never {a record that ends outside the band fails} -body {
    lassign [approach 0.0 10e-6] times values
    lset values end 1.1
    measure::settle_time $times $values 1.2 0.024
} -returnCodes error -match glob -result {*ends*}

cleanupTests
