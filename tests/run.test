# ============================================================================
# run.test  Settled operating points for the bench runner
# ============================================================================
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches run.tcl]

proc write {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ----------------------------------------------------------------------------
# Numbers with scale suffixes
# ----------------------------------------------------------------------------

foreach {text expected} {25m 0.025 0.1m 1e-4 1meg 1e6 10u 1e-5 2 2.0 1.5e-3 1.5e-3} {
    test number-$text "$text is $expected" -body {
        near [run::spice_number $text] $expected [expr {1e-12 * abs($expected)}]
    } -result 1
}

test number-garbled {a word is no number} -body {
    run::spice_number 25mx
} -returnCodes error -match glob -result {not a SPICE number*}

# ----------------------------------------------------------------------------
# The settling run's supply
# ----------------------------------------------------------------------------

set deck_circuit "xboard supply vin vout vsns refsrc vref 0 ortrip_board
vsupply supply 0 {vdd}
vref    refsrc 0 0.6
iload   vout 0 {load}"

test supply-wave {the supply source takes the settling waveform, the rest stays} -body {
    set lines [split [run::ramped_supply $deck_circuit "0 0 10u 3.3"] \n]
    list [lindex $lines 1] [lindex $lines 2] [llength $lines]
} -result {{vsupply supply 0 pwl(0 0 10u 3.3)} {vref    refsrc 0 0.6} 4}

test supply-ac {a supply with an ac part keeps its nodes} -body {
    lindex [split [run::ramped_supply "VSUPPLY supply_dc 0 dc {vdd} ac 1" "0 0 10u 3.3"] \n] 0
} -result {vsupply supply_dc 0 pwl(0 0 10u 3.3)}

test supply-none {a deck without vsupply fails} -body {
    run::ramped_supply [string map {vsupply vmain} $deck_circuit] 10u
} -returnCodes error -match glob -result {*0 supply sources*}

test supply-two {a deck with two vsupply lines fails} -body {
    run::ramped_supply "$deck_circuit\nvsupply other 0 1.8" 10u
} -returnCodes error -match glob -result {*2 supply sources*}

# ----------------------------------------------------------------------------
# The settling run's ramp fixture
# ----------------------------------------------------------------------------

test pull-board {the ramp fixture pulls from the board's VIN net, at 0.4 uA from 160 us} -body {
    set lines [split [string trim [run::ramp_pull [string map {" vin " " vdd_pin "} $deck_circuit]]] \n]
    list [lindex $lines 0] [lindex $lines 1]
} -result {{vsettle_pull settle_pull 0 pwl(0 0 160u 0 0.000165 1)} {bsettle_pull vdd_pin xdut.xopen.ramp i = 0.4u * v(settle_pull) * tanh((v(vdd_pin) - v(xdut.xopen.ramp)) / 0.05)}}

test pull-no-board {a deck without xboard fails} -body {
    run::ramp_pull [string map {xboard xmain} $deck_circuit]
} -returnCodes error -match glob -result {*0 boards*}

test pull-two-boards {a deck with two boards fails} -body {
    run::ramp_pull "$deck_circuit\nxboard s2 v2 o2 n2 r2 q2 0 ortrip_board"
} -returnCodes error -match glob -result {*2 boards*}

# ----------------------------------------------------------------------------
# A point of an ASCII raw file
# ----------------------------------------------------------------------------

# Twelve nodes at three times; node k is k + 10 t/1ms volts.
proc raw_file {path {points 3} {cut 0}} {
    set names {time}
    for {set index 0} {$index < 12} {incr index} {
        lappend names v(xdut.node$index)
    }
    lappend names v(xdut.xr1.dt) i(vsupply)
    set text "Title: test\nPlotname: Transient Analysis\nFlags: real\n"
    append text "No. Variables: [llength $names]\nNo. Points: $points\nVariables:\n"
    set index 0
    foreach name $names {
        append text "\t$index\t$name\tvoltage\n"
        incr index
    }
    append text "Values:\n"
    for {set point 0} {$point < $points} {incr point} {
        set time [expr {$point * 2e-4}]
        append text " $point\t$time\n"
        for {set node 0} {$node < 12} {incr node} {
            append text "\t[expr {$node + 10.0 * $time / 1e-3}]\n"
        }
        append text "\t0.0\n"
        if {!($cut && $point == $points - 1)} {
            append text "\t-1e-3\n"
        }
    }
    write $path $text
}

test raw-point {the point at 0.4 ms is picked, currents and inner nodes left out} -body {
    set path [makeFile "" point.raw]
    raw_file $path
    set nodes [run::raw_point $path time 4e-4]
    list [dict size $nodes] [near [dict get $nodes xdut.node3] 7.0 1e-9] \
        [near [dict get $nodes xdut.node0] 4.0 1e-9]
} -result {12 1 1}

test raw-first {the first point is not taken for a later one} -body {
    set path [makeFile "" first.raw]
    raw_file $path
    near [dict get [run::raw_point $path time 2e-4] xdut.node0] 2.0 1e-9
} -result 1

test raw-absent {a time that is not in the file fails} -body {
    set path [makeFile "" absent.raw]
    raw_file $path
    run::raw_point $path time 1e-3
} -returnCodes error -match glob -result {*no point at time*}

test raw-cut {a file cut short fails} -body {
    set path [makeFile "" cut.raw]
    raw_file $path 3 1
    run::raw_point $path time 2e-4
} -returnCodes error -match glob -result {*cut short*}

test raw-scale {a file on another scale fails} -body {
    set path [makeFile "" scale.raw]
    raw_file $path
    run::raw_point $path i-sweep 2e-4
} -returnCodes error -match glob -result {*scale is not*}

# ----------------------------------------------------------------------------
# Start values picked by the load
# ----------------------------------------------------------------------------

test nodeset-one {one load gives plain values} -body {
    run::nodesets {25m} [list [dict create vout 1.2 xdut.g 1.1]]
} -result ".nodeset v(vout)=1.2\n.nodeset v(xdut.g)=1.1"

test nodeset-two {two loads switch halfway on a log scale} -body {
    run::nodesets {0.1m 10m} [list [dict create vout 1.2 a 1] [dict create vout 1.19 a 2 b 3]]
} -result ".nodeset v(a)=\{(load<0.001)*1+(load>=0.001)*2\}\n.nodeset v(vout)=\{(load<0.001)*1.2+(load>=0.001)*1.19\}"

# The expression as ngspice reads it, evaluated here at each load
test nodeset-three {each of three loads gets its own value} -body {
    set line [run::nodesets {0.1m 1m 25m} [list [dict create a 1] [dict create a 2] [dict create a 3]]]
    regexp {=\{(.*)\}$} $line -> expression
    set result {}
    foreach load {1e-4 1e-3 25e-3} {
        lappend result [expr [string map [list load $load] $expression]]
    }
    set result
} -result {1 2 3}

cleanupTests
