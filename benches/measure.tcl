# ============================================================================
# measure.tcl  Tone amplitude, phase margin and worst-case picks
# ============================================================================
# Every procedure raises an error on input it cannot judge, so a bench that
# feeds it a short, garbled or missing record prints no figure at all.

namespace eval measure {
    variable pi [expr {acos(-1.0)}]
}

# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

# Reads a whitespace-separated table written by ngspice wrdata with
# wr_singlescale and wr_vecnames. Returns a dict of column name to list.
proc measure::read_table {path columns} {
    if {![file readable $path]} {
        error "record $path is missing"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[llength $lines] < 3} {
        error "record $path holds [llength $lines] lines"
    }

    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set index {}
    foreach name $columns {
        set position [lsearch -exact $header $name]
        if {$position < 0} {
            error "record $path has no column $name (header: $header)"
        }
        dict set index $name $position
    }

    set table {}
    foreach name $columns { dict set table $name {} }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $header]} {
            error "record $path line $number has [llength $fields] fields, not [llength $header]"
        }
        foreach name $columns {
            set value [lindex $fields [dict get $index $name]]
            if {![string is double -strict $value] || [string match -nocase *nan* $value]
                    || [string match -nocase *inf* $value]} {
                error "record $path line $number: '$value' is not a number"
            }
            dict lappend table $name $value
        }
    }
    return $table
}

# ----------------------------------------------------------------------------
# Tone amplitude and supply rejection
# ----------------------------------------------------------------------------

# Complex amplitude {re im} of the tone at frequency f in signal x(t), over
# exactly `periods` whole periods from t0, as x = c0 + c1 t + re cos(wt) -
# im sin(wt). The offset and slope are fitted with the tone, so a settling
# drift of the output does not leak into it. The samples must be evenly
# spaced and the window must hold a whole number of them.
proc measure::tone {times values frequency t0 periods} {
    variable pi
    if {[llength $times] != [llength $values]} {
        error "tone: [llength $times] times against [llength $values] values"
    }
    if {$frequency <= 0 || $periods < 1} {
        error "tone: frequency $frequency and periods $periods make no window"
    }
    set count [llength $times]
    if {$count < 8} {
        error "tone: $count samples"
    }
    set step [expr {([lindex $times end] - [lindex $times 0]) / ($count - 1)}]
    if {$step <= 0} {
        error "tone: times do not increase"
    }

    set window [expr {double($periods) / $frequency}]
    set samples [expr {round($window / $step)}]
    if {abs($samples * $step - $window) > 1e-3 * $step} {
        error "tone: the window of $window s is no whole number of $step s steps"
    }
    set first [expr {round(($t0 - [lindex $times 0]) / $step)}]
    if {$first < 0 || $first + $samples > $count} {
        error "tone: the window from $t0 s runs outside the record"
    }

    # normal equations of the fit on 1, t, cos, sin
    set middle [expr {$t0 + $window / 2.0}]
    for {set i 0} {$i < 4} {incr i} {
        for {set j 0} {$j < 5} {incr j} { set m($i,$j) 0.0 }
    }
    for {set k 0} {$k < $samples} {incr k} {
        set time [lindex $times [expr {$first + $k}]]
        set expected [expr {[lindex $times 0] + ($first + $k) * $step}]
        if {abs($time - $expected) > 1e-3 * $step} {
            error "tone: samples are not evenly spaced near $time s"
        }
        set angle [expr {2.0 * $pi * $frequency * $time}]
        set basis [list 1.0 [expr {($time - $middle) / $window}] [expr {cos($angle)}] [expr {-sin($angle)}]]
        set value [lindex $values [expr {$first + $k}]]
        for {set i 0} {$i < 4} {incr i} {
            set bi [lindex $basis $i]
            for {set j 0} {$j < 4} {incr j} {
                set m($i,$j) [expr {$m($i,$j) + $bi * [lindex $basis $j]}]
            }
            set m($i,4) [expr {$m($i,4) + $bi * $value}]
        }
    }
    set solution [solve m 4]
    return [lrange $solution 2 3]
}

# Gauss-Jordan elimination with partial pivoting on the augmented n x n+1
# array named by matrixName. Returns the solution list.
proc measure::solve {matrixName n} {
    upvar 1 $matrixName m
    for {set column 0} {$column < $n} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $n} {incr row} {
            if {abs($m($row,$column)) > abs($m($pivot,$column))} { set pivot $row }
        }
        if {abs($m($pivot,$column)) < 1e-30} {
            error "solve: singular fit"
        }
        if {$pivot != $column} {
            for {set j 0} {$j <= $n} {incr j} {
                set swap $m($column,$j)
                set m($column,$j) $m($pivot,$j)
                set m($pivot,$j) $swap
            }
        }
        for {set row 0} {$row < $n} {incr row} {
            if {$row == $column} continue
            set factor [expr {$m($row,$column) / $m($column,$column)}]
            for {set j $column} {$j <= $n} {incr j} {
                set m($row,$j) [expr {$m($row,$j) - $factor * $m($column,$j)}]
            }
        }
    }
    set result {}
    for {set i 0} {$i < $n} {incr i} {
        lappend result [expr {$m($i,$n) / $m($i,$i)}]
    }
    return $result
}

proc measure::magnitude {complex} {
    lassign $complex real imaginary
    return [expr {hypot($real, $imaginary)}]
}

# Supply rejection in dB: the tone on the supply over the tone on the output.
proc measure::psr_db {times supply output frequency t0 periods} {
    set in  [magnitude [tone $times $supply $frequency $t0 $periods]]
    set out [magnitude [tone $times $output $frequency $t0 $periods]]
    # a supply tone under 1 nV is rounding left by the DC level
    if {$in < 1e-9} {
        error "psr: no tone at $frequency Hz on the supply"
    }
    if {$out <= 0} {
        error "psr: the output holds exactly no tone at $frequency Hz"
    }
    return [expr {20.0 * log10($in / $out)}]
}

# ----------------------------------------------------------------------------
# Loop stability
# ----------------------------------------------------------------------------

# Complex helpers on {re im} pairs
proc measure::cmul {x y} {
    lassign $x a b
    lassign $y c d
    return [list [expr {$a * $c - $b * $d}] [expr {$a * $d + $b * $c}]]
}

proc measure::cdiv {x y} {
    lassign $x a b
    lassign $y c d
    set size [expr {$c * $c + $d * $d}]
    if {$size == 0} {
        error "division by zero"
    }
    return [list [expr {($a * $c + $b * $d) / $size}] [expr {($b * $c - $a * $d) / $size}]]
}

# Return ratio from Tian's probe. The probe sits in the loop between the
# driving node x and the driven node y: a voltage source from x to y (plus
# at y) and a current source injecting into x. A and B are V(x) and the loop
# current from x to y through the probe with the voltage source on, C and D
# the same with the current source on. Each is a list of {re im}.
#   T = (2 (A D - B C) - A + D) / (2 (B C - A D) + A - D + 1)
proc measure::tian {A B C D} {
    set count [llength $A]
    if {$count == 0 || [llength $B] != $count || [llength $C] != $count || [llength $D] != $count} {
        error "tian: the four probe records differ in length"
    }
    set result {}
    foreach a $A b $B c $C d $D {
        lassign [cmul $a $d] adr adi
        lassign [cmul $b $c] bcr bci
        lassign $a ar ai
        lassign $d dr di
        set numerator [list [expr {2 * ($adr - $bcr) - $ar + $dr}] [expr {2 * ($adi - $bci) - $ai + $di}]]
        set denominator [list [expr {2 * ($bcr - $adr) + $ar - $dr + 1}] [expr {2 * ($bci - $adi) + $ai - $di}]]
        lappend result [cdiv $numerator $denominator]
    }
    return $result
}

# Reads a Tian record written by a stability bench: frequency and the real
# and imaginary parts of A, B, C and D under the given prefix. Returns
# {frequencies reals imaginaries} of T.
proc measure::tian_record {path prefix} {
    set columns [list frequency]
    foreach part {a b c d} {
        lappend columns ${prefix}_${part}_re ${prefix}_${part}_im
    }
    set table [read_table $path $columns]
    foreach part {a b c d} {
        set values {}
        foreach re [dict get $table ${prefix}_${part}_re] im [dict get $table ${prefix}_${part}_im] {
            lappend values [list $re $im]
        }
        set probe($part) $values
    }
    set reals {}
    set imaginaries {}
    foreach value [tian $probe(a) $probe(b) $probe(c) $probe(d)] {
        lassign $value re im
        lappend reals $re
        lappend imaginaries $im
    }
    return [list [dict get $table frequency] $reals $imaginaries]
}

# Phase margin in degrees of a return ratio T given as frequency, real and
# imaginary lists: 180 plus the phase of T at its unity crossing, with that
# phase taken in (-360, 0]. A return ratio that crosses unity more than once,
# or never, has no margin and raises an error. A loop whose return ratio has
# a right-half-plane pole at low frequency starts near -180 degrees and is
# judged at its crossing like any other; a loop with positive feedback gives
# a negative margin.
proc measure::phase_margin {frequencies reals imaginaries} {
    variable pi
    set count [llength $frequencies]
    if {$count < 2 || [llength $reals] != $count || [llength $imaginaries] != $count} {
        error "margin: mismatched or short return ratio ($count points)"
    }

    set previous_phase {}
    set offset 0.0
    set points {}
    foreach f $frequencies re $reals im $imaginaries {
        if {$f <= 0} {
            error "margin: frequency $f is not positive"
        }
        set phase [expr {atan2($im, $re) * 180.0 / $pi}]
        if {$previous_phase ne {}} {
            set jump [expr {$phase + $offset - $previous_phase}]
            while {$jump > 180.0}  { set offset [expr {$offset - 360.0}]; set jump [expr {$jump - 360.0}] }
            while {$jump < -180.0} { set offset [expr {$offset + 360.0}]; set jump [expr {$jump + 360.0}] }
        }
        set unwrapped [expr {$phase + $offset}]
        set previous_phase $unwrapped
        set gain [expr {hypot($re, $im)}]
        if {$gain <= 0} {
            error "margin: |T| is zero at $f Hz"
        }
        lappend points [list $f [expr {log10($gain)}] $unwrapped]
    }

    if {[lindex $points 0 1] <= 0} {
        error "margin: |T| is below unity at the lowest frequency"
    }

    set crossings {}
    for {set i 1} {$i < $count} {incr i} {
        lassign [lindex $points [expr {$i - 1}]] f0 g0 p0
        lassign [lindex $points $i] f1 g1 p1
        if {($g0 > 0) != ($g1 > 0)} {
            set share [expr {$g0 / ($g0 - $g1)}]
            set phase [expr {$p0 + $share * ($p1 - $p0)}]
            set frequency [expr {10 ** (log10($f0) + $share * (log10($f1) - log10($f0)))}]
            lappend crossings [list $frequency $phase]
        }
    }
    if {[llength $crossings] != 1} {
        error "margin: T crosses unity [llength $crossings] times, so it gives no margin"
    }
    lassign [lindex $crossings 0] frequency phase
    set phase [expr {$phase - 360.0 * ceil($phase / 360.0)}]
    return [list [expr {180.0 + $phase}] $frequency]
}

# ----------------------------------------------------------------------------
# Worst-case picks
# ----------------------------------------------------------------------------

proc measure::lowest {values} {
    if {[llength $values] == 0} {
        error "lowest: no values"
    }
    set result [lindex $values 0]
    foreach value $values {
        if {![string is double -strict $value]} {
            error "lowest: '$value' is not a number"
        }
        if {$value < $result} { set result $value }
    }
    return $result
}

# The value farthest from zero, sign kept.
proc measure::farthest {values} {
    if {[llength $values] == 0} {
        error "farthest: no values"
    }
    set result [lindex $values 0]
    foreach value $values {
        if {![string is double -strict $value]} {
            error "farthest: '$value' is not a number"
        }
        if {abs($value) > abs($result)} { set result $value }
    }
    return $result
}

# ----------------------------------------------------------------------------
# Bench output
# ----------------------------------------------------------------------------

# Prints `name = value` as the bench figures are printed.
proc measure::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# Runs a post script body and turns any error into a plain message and a
# non-zero exit, so the run carries no figure from it.
proc measure::run {body} {
    if {[catch {uplevel 1 $body} message]} {
        puts stderr "measure: $message"
        exit 1
    }
}

# ----------------------------------------------------------------------------
# Errors against a target
# ----------------------------------------------------------------------------

# Signed error of value against target, in percent of target.
proc measure::error_pct {value target} {
    if {$target == 0} {
        error "error_pct: zero target"
    }
    return [expr {100.0 * ($value - $target) / $target}]
}

# Size of a disagreement, whichever side is larger.
proc measure::distance {first second} {
    return [expr {abs($first - $second)}]
}

# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

# Time after which the signal stays within target +- band, interpolated at
# the last exit. A record that ends outside the band never settled.
proc measure::settle_time {times values target band} {
    set count [llength $times]
    if {$count < 2 || [llength $values] != $count} {
        error "settle: mismatched or short record ($count points)"
    }
    if {$band <= 0} {
        error "settle: band $band is not positive"
    }
    set last -1
    for {set k 0} {$k < $count} {incr k} {
        if {abs([lindex $values $k] - $target) > $band} { set last $k }
    }
    if {$last == $count - 1} {
        error "settle: the record ends [lindex $values end] against $target +- $band"
    }
    if {$last < 0} {
        return [lindex $times 0]
    }
    set t0 [lindex $times $last]
    set t1 [lindex $times [expr {$last + 1}]]
    set e0 [expr {abs([lindex $values $last] - $target) - $band}]
    set e1 [expr {abs([lindex $values [expr {$last + 1}]] - $target) - $band}]
    return [expr {$t0 + ($t1 - $t0) * $e0 / ($e0 - $e1)}]
}
