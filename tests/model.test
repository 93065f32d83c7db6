# ============================================================================
# model.test  Pole-zero fit and the real-number model
# ============================================================================
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches post.tcl]
source [file join $root model model.tcl]

proc write {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Response K (1 + s/z) / ((1 + s/p1) (1 + s/p2)) over 10 kHz to 30 MHz,
# 20 points a decade, frequencies in Hz
proc synthetic {gain zero pole1 pole2} {
    set frequencies {}
    set values {}
    for {set k 0} {$k <= 70} {incr k} {
        set f [expr {1e4 * pow(10.0, $k / 20.0)}]
        set s [list 0.0 $f]
        set numerator [fit::add {1.0 0.0} [fit::div $s [list $zero 0.0]]]
        set denominator [fit::mul [fit::add {1.0 0.0} [fit::div $s [list $pole1 0.0]]] \
            [fit::add {1.0 0.0} [fit::div $s [list $pole2 0.0]]]]
        lappend frequencies $f
        lappend values [fit::mul [list $gain 0.0] [fit::div $numerator $denominator]]
    }
    return [list $frequencies $values]
}

# Pole sizes of a fit in Hz, rising
proc pole_hz {fit} {
    lsort -real [lmap pole [dict get $fit poles] {expr {1e6 * [fit::size $pole]}}]
}

# ----------------------------------------------------------------------------
# Roots and least squares
# ----------------------------------------------------------------------------

test roots-known {roots of (s + 1)(s + 20)(s^2 + 2s + 5)} -body {
    # s^4 + 23 s^3 + 67 s^2 + 265 s + 100 ... written out lowest power first
    set roots [fit::roots {100.0 145.0 67.0 23.0 1.0}]
    lsort -real [lmap item $roots {format %.6f [fit::size $item]}]
} -result {1.000000 2.236068 2.236068 20.000000}

test least-squares-line {a line through three points} -body {
    set x [fit::least_squares {{1 0} {1 1} {1 2}} {1 3 5}]
    list [format %.9f [lindex $x 0]] [format %.9f [lindex $x 1]]
} -result {1.000000000 2.000000000}

# ----------------------------------------------------------------------------
# Fits with known answers
# ----------------------------------------------------------------------------

test fit-real-poles {poles at 0.2 and 8 MHz, a zero at 3 MHz, gain -2.5} -body {
    lassign [synthetic -2.5 3e6 2e5 8e6] frequencies values
    set fit [fit::block $frequencies $values]
    lassign [pole_hz $fit] low high
    set gain [expr {[lindex [dict get $fit b] 0] / [lindex [dict get $fit a] 0]}]
    list [dict get $fit order] [near $low 2e5 1e-4] [near $high 8e6 1e-4] [near $gain -2.5 1e-4] \
        [expr {[dict get $fit error] < 1e-6}]
} -result {{1 2} 1 1 1 1}

test fit-sign {a response of the other sign gives the other gain} -body {
    lassign [synthetic 2.5 3e6 2e5 8e6] frequencies values
    set fit [fit::block $frequencies $values]
    expr {[lindex [dict get $fit b] 0] > 2.49}
} -result 1

test fit-halved-pole {a pole at half the frequency is found there, not at the first} -body {
    lassign [synthetic -2.5 3e6 1e5 8e6] frequencies values
    near [lindex [pole_hz [fit::block $frequencies $values]] 0] 1e5 1e-4
} -result 1

test fit-pair {a pole pair of Q 2 at 5 MHz} -body {
    set frequencies {}
    set values {}
    for {set k 0} {$k <= 70} {incr k} {
        set f [expr {1e4 * pow(10.0, $k / 20.0)}]
        set x [expr {$f / 5e6}]
        lappend frequencies $f
        lappend values [fit::div {1.0 0.0} [list [expr {1.0 - $x * $x}] [expr {$x / 2.0}]]]
    }
    set fit [fit::block $frequencies $values]
    set pole [lindex [dict get $fit poles] 0]
    set size [expr {1e6 * [fit::size $pole]}]
    set q [expr {[fit::size $pole] / (-2.0 * [lindex $pole 0])}]
    list [near $size 5e6 1e-4] [near $q 2.0 1e-4]
} -result {1 1}

test sections-match-fit {sections give the fitted response} -body {
    lassign [synthetic -2.5 3e6 2e5 8e6] frequencies values
    set fit [fit::block $frequencies $values]
    set sections [fit::sections $fit]
    set worst 0.0
    foreach f {1e4 1e6 2.5e7} {
        set a [fit::response [dict get $fit b] [dict get $fit a] $f]
        set b [fit::section_response $sections $f]
        set worst [expr {max($worst, [fit::size [fit::sub $a $b]] / [fit::size $a])}]
    }
    expr {$worst < 1e-12}
} -result 1

test transfer-cancellation {the model transfer of the testbench's cancelling blocks} -body {
    # 0.1 |1 - 1/(1 + j)| / (1 + 1) at 1 MHz
    set flat {{1 0 0 1 0 0}}
    set sections [dict create pass_supply {{0.1 0 0 1 0 0}} pass_gate {{-0.1 0 0 1 0 0}} \
        pass_load {{0 0 0 1 0 0}} forward {{-0.4 0 0 1 0 0}} summing {{-2.5 0 0 1 1 0}} \
        supply_feed {{0 0 0 1 0 0}} loop $flat]
    near [fit::size [model::transfer $sections 1e6]] 0.0353553 1e-5
} -result 1

# ----------------------------------------------------------------------------
# Records that must fail
# ----------------------------------------------------------------------------

test record-missing {a missing record fails} -body {
    fit::read_response [file join [temporaryDirectory] none.dat] {v(vout)}
} -returnCodes error -match glob -result {*missing*}

test record-garbled {a word in a record fails} -body {
    set path [makeFile "" garbled.dat]
    set text " frequency v(vout) v(vout)\n"
    for {set k 0} {$k < 12} {incr k} {
        append text "[expr {1e4 * ($k + 1)}] 1.0 0.0\n"
    }
    write $path [string map {"60000.0 1.0" "60000.0 one"} $text]
    fit::read_response $path {v(vout)}
} -returnCodes error -match glob -result {*not a number*}

test record-columns {a record of other vectors fails} -body {
    set path [makeFile "" columns.dat]
    set text " frequency v(g) v(g)\n"
    for {set k 0} {$k < 12} {incr k} {
        append text "[expr {1e4 * ($k + 1)}] 1.0 0.0\n"
    }
    write $path $text
    fit::read_response $path {v(vout)}
} -returnCodes error -match glob -result {*not {frequency v(vout) v(vout)}*}

test record-short-line {a line cut short fails} -body {
    set path [makeFile "" short.dat]
    set text " frequency v(vout) v(vout)\n"
    for {set k 0} {$k < 12} {incr k} {
        append text "[expr {1e4 * ($k + 1)}] 1.0 0.0\n"
    }
    append text "2e5 1.0\n"
    write $path $text
    fit::read_response $path {v(vout)}
} -returnCodes error -match glob -result {*fields*}

# ----------------------------------------------------------------------------
# The model in Icarus and Verilator
# ----------------------------------------------------------------------------

test model-testbench {the self-checking testbench passes in Icarus} -body {
    set binary [file join [temporaryDirectory] ortrip_tb.vvp]
    exec iverilog -g2012 -o $binary [file join $root model ortrip.sv] [file join $root model ortrip_tb.sv]
    set output [exec vvp -n $binary 2>@1]
    file delete $binary
    list [regexp {ortrip_tb: every check passed} $output] [regexp {FAIL} $output]
} -result {1 0}

test model-broken-params {a parameter file without its load table stops the model} -body {
    set params [file join [temporaryDirectory] broken.params]
    set handle [open [file join $root tests cases model_step.params]]
    set text [read $handle]
    close $handle
    write $params [regsub -line {^load .*$} $text {}]
    set binary [file join [temporaryDirectory] broken.vvp]
    exec iverilog -g2012 -o $binary -P ortrip_tb.STEP_PARAMS="$params" \
        [file join $root model ortrip.sv] [file join $root model ortrip_tb.sv]
    set status [catch {exec vvp -n $binary} output]
    file delete $binary $params
    if {$status} {
        error $output
    }
    return $output
} -returnCodes error -match glob -result {*lacks a key*}

test model-verilator {the model and both benches pass Verilator's lint} -body {
    foreach top {ortrip_tb ripple_tb} bench {ortrip_tb.sv ripple_tb.sv} {
        exec verilator --lint-only -Wall --timing --top-module $top \
            [file join $root model ortrip.sv] [file join $root model $bench]
    }
    set done 1
} -result 1

cleanupTests
