# ============================================================================
# fit.tcl  Pole-zero fit of the regulator model
# ============================================================================
# Each block's .ac response H(f) is fitted by a rational function of
# s = j f / 1 MHz with real coefficients, N(s) / D(s), D(0) = 1, by
# Sanathanan-Koerner iteration: each pass solves the linear least-squares
# problem N - H D = 0, weighted by the last pass's 1 / D and by
# 1 / max(|H|, floor * max|H|), so small and large parts of a response count
# alike down to the floor. The lowest order whose poles are all stable and
# whose weighted error stays within the tolerance is kept.

namespace eval fit {
    variable reference  1e6
    variable floor      0.03
    variable tolerance  0.005
    variable iterations 12
    variable max_order  8
    variable low        1e4
    variable high       3e7
}

# ----------------------------------------------------------------------------
# Complex numbers as {re im}
# ----------------------------------------------------------------------------

source [file join [file dirname [file dirname [file normalize [info script]]]] benches measure.tcl]

interp alias {} fit::mul {} measure::cmul
interp alias {} fit::div {} measure::cdiv
interp alias {} fit::size {} measure::magnitude

proc fit::add {x y} {
    return [list [expr {[lindex $x 0] + [lindex $y 0]}] [expr {[lindex $x 1] + [lindex $y 1]}]]
}

proc fit::sub {x y} {
    return [list [expr {[lindex $x 0] - [lindex $y 0]}] [expr {[lindex $x 1] - [lindex $y 1]}]]
}

# Polynomial with real coefficients, lowest power first, at complex s
proc fit::polynomial {coefficients s} {
    set value {0.0 0.0}
    foreach coefficient [lreverse $coefficients] {
        set value [add [mul $value $s] [list $coefficient 0.0]]
    }
    return $value
}

# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

# An .ac record of wrdata: frequency, then the real and imaginary part of
# each named vector. Returns {frequencies {name {values} ...}}.
proc fit::read_response {path names} {
    if {![file readable $path]} {
        error "record $path is missing"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set expected [list frequency]
    foreach name $names {
        lappend expected $name $name
    }
    if {$header ne $expected} {
        error "record $path has the columns {$header}, not {$expected}"
    }
    if {[llength $lines] < 10} {
        error "record $path holds [llength $lines] lines"
    }
    set frequencies {}
    set columns {}
    foreach name $names {
        dict set columns $name {}
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $expected]} {
            error "record $path line $number has [llength $fields] fields, not [llength $expected]"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field]
                    || [string match -nocase *inf* $field]} {
                error "record $path line $number: '$field' is not a number"
            }
        }
        set frequency [lindex $fields 0]
        if {[llength $frequencies] > 0 && $frequency <= [lindex $frequencies end]} {
            error "record $path line $number: the frequency does not rise"
        }
        lappend frequencies $frequency
        set column 1
        foreach name $names {
            dict lappend columns $name [lrange $fields $column [expr {$column + 1}]]
            incr column 2
        }
    }
    return [list $frequencies $columns]
}

# ----------------------------------------------------------------------------
# Least squares
# ----------------------------------------------------------------------------

# Solves rows * x = rhs in the least-squares sense by Householder QR, each
# column scaled to unit length first, since powers of s span decades.
proc fit::least_squares {rows rhs} {
    set m [llength $rows]
    set n [llength [lindex $rows 0]]
    if {$m < $n} {
        error "fit: $m equations for $n unknowns"
    }
    for {set j 0} {$j < $n} {incr j} {
        set sum 0.0
        for {set i 0} {$i < $m} {incr i} {
            set value [lindex $rows $i $j]
            set sum [expr {$sum + $value * $value}]
        }
        set scale($j) [expr {$sum > 0 ? sqrt($sum) : 1.0}]
    }
    for {set i 0} {$i < $m} {incr i} {
        for {set j 0} {$j < $n} {incr j} {
            set A($i,$j) [expr {[lindex $rows $i $j] / $scale($j)}]
        }
        set b($i) [lindex $rhs $i]
    }
    for {set k 0} {$k < $n} {incr k} {
        set norm 0.0
        for {set i $k} {$i < $m} {incr i} {
            set norm [expr {$norm + $A($i,$k) * $A($i,$k)}]
        }
        set norm [expr {sqrt($norm)}]
        if {$norm == 0.0} {
            error "fit: singular least-squares problem"
        }
        set alpha [expr {$A($k,$k) > 0 ? -$norm : $norm}]
        for {set i $k} {$i < $m} {incr i} {
            set v($i) $A($i,$k)
        }
        set v($k) [expr {$v($k) - $alpha}]
        set vv 0.0
        for {set i $k} {$i < $m} {incr i} {
            set vv [expr {$vv + $v($i) * $v($i)}]
        }
        for {set j $k} {$j < $n} {incr j} {
            set dot 0.0
            for {set i $k} {$i < $m} {incr i} {
                set dot [expr {$dot + $v($i) * $A($i,$j)}]
            }
            set factor [expr {2.0 * $dot / $vv}]
            for {set i $k} {$i < $m} {incr i} {
                set A($i,$j) [expr {$A($i,$j) - $factor * $v($i)}]
            }
        }
        set dot 0.0
        for {set i $k} {$i < $m} {incr i} {
            set dot [expr {$dot + $v($i) * $b($i)}]
        }
        set factor [expr {2.0 * $dot / $vv}]
        for {set i $k} {$i < $m} {incr i} {
            set b($i) [expr {$b($i) - $factor * $v($i)}]
        }
    }
    set x {}
    for {set k [expr {$n - 1}]} {$k >= 0} {incr k -1} {
        set sum $b($k)
        for {set j [expr {$k + 1}]} {$j < $n} {incr j} {
            set sum [expr {$sum - $A($k,$j) * $y($j)}]
        }
        if {abs($A($k,$k)) < 1e-14} {
            error "fit: rank-deficient least-squares problem"
        }
        set y($k) [expr {$sum / $A($k,$k)}]
    }
    for {set j 0} {$j < $n} {incr j} {
        lappend x [expr {$y($j) / $scale($j)}]
    }
    return $x
}

# ----------------------------------------------------------------------------
# Roots
# ----------------------------------------------------------------------------

# Roots of a real polynomial, lowest power first, by Aberth's iteration
proc fit::roots {coefficients} {
    while {[llength $coefficients] > 1 && [lindex $coefficients end] == 0.0} {
        set coefficients [lrange $coefficients 0 end-1]
    }
    set degree [expr {[llength $coefficients] - 1}]
    if {$degree < 1} {
        return {}
    }
    set derivative {}
    for {set k 1} {$k <= $degree} {incr k} {
        lappend derivative [expr {$k * [lindex $coefficients $k]}]
    }
    # start on a circle of the geometric mean root size
    set lead [expr {abs([lindex $coefficients end])}]
    set last [expr {abs([lindex $coefficients 0])}]
    set radius [expr {$last > 0 ? pow($last / $lead, 1.0 / $degree) : 1.0}]
    set estimates {}
    for {set k 0} {$k < $degree} {incr k} {
        set angle [expr {2.0 * acos(-1.0) * $k / $degree + 0.4}]
        lappend estimates [list [expr {$radius * cos($angle)}] [expr {$radius * sin($angle)}]]
    }
    for {set pass 0} {$pass < 500} {incr pass} {
        set largest 0.0
        set updated {}
        for {set k 0} {$k < $degree} {incr k} {
            set z [lindex $estimates $k]
            set value [polynomial $coefficients $z]
            if {[size $value] == 0.0} {
                lappend updated $z
                continue
            }
            set ratio [div $value [polynomial $derivative $z]]
            set sum {0.0 0.0}
            for {set j 0} {$j < $degree} {incr j} {
                if {$j == $k} continue
                set sum [add $sum [div {1.0 0.0} [sub $z [lindex $estimates $j]]]]
            }
            set step [div $ratio [sub {1.0 0.0} [mul $ratio $sum]]]
            set z [sub $z $step]
            set largest [expr {max($largest, [size $step] / max([size $z], 1e-300))}]
            lappend updated $z
        }
        set estimates $updated
        if {$largest < 1e-14} break
    }
    if {$largest > 1e-8} {
        error "fit: roots did not converge ($largest)"
    }
    return $estimates
}

# ----------------------------------------------------------------------------
# Rational fit
# ----------------------------------------------------------------------------

proc fit::variable_s {frequency} {
    variable reference
    return [list 0.0 [expr {$frequency / $reference}]]
}

# Weighted error of a fit: the largest |fit - H| over max(|H|, floor * max|H|)
proc fit::weights {values} {
    variable floor
    set peak 0.0
    foreach value $values {
        set peak [expr {max($peak, [size $value])}]
    }
    if {$peak == 0.0} {
        error "fit: the response is zero everywhere"
    }
    set result {}
    foreach value $values {
        lappend result [expr {1.0 / max([size $value], $floor * $peak)}]
    }
    return $result
}

# Numerator and denominator coefficients {b a}, lowest power first, a0 = 1
proc fit::rational {frequencies values zeros poles} {
    variable iterations
    set weights [weights $values]
    set denominators [lrepeat [llength $frequencies] {1.0 0.0}]
    for {set pass 0} {$pass < $iterations} {incr pass} {
        set rows {}
        set rhs {}
        foreach frequency $frequencies value $values weight $weights denominator $denominators {
            set s [variable_s $frequency]
            set scale [div [list $weight 0.0] $denominator]
            set real_row {}
            set imaginary_row {}
            set power {1.0 0.0}
            for {set k 0} {$k <= $zeros} {incr k} {
                set term [mul $power $scale]
                lappend real_row [lindex $term 0]
                lappend imaginary_row [lindex $term 1]
                set power [mul $power $s]
            }
            set power $s
            for {set k 1} {$k <= $poles} {incr k} {
                set term [mul [mul $value $power] $scale]
                lappend real_row [expr {-[lindex $term 0]}]
                lappend imaginary_row [expr {-[lindex $term 1]}]
                set power [mul $power $s]
            }
            set target [mul $value $scale]
            lappend rows $real_row $imaginary_row
            lappend rhs [lindex $target 0] [lindex $target 1]
        }
        set solution [least_squares $rows $rhs]
        set b [lrange $solution 0 $zeros]
        set a [concat 1.0 [lrange $solution [expr {$zeros + 1}] end]]
        set denominators {}
        foreach frequency $frequencies {
            lappend denominators [polynomial $a [variable_s $frequency]]
        }
    }
    return [list $b $a]
}

proc fit::response {b a frequency} {
    set s [variable_s $frequency]
    return [div [polynomial $b $s] [polynomial $a $s]]
}

proc fit::error_of {frequencies values b a} {
    set largest 0.0
    foreach frequency $frequencies value $values weight [weights $values] {
        set difference [sub [response $b $a $frequency] $value]
        set largest [expr {max($largest, [size $difference] * $weight)}]
    }
    return $largest
}

# The band of the fit
proc fit::band {frequencies values} {
    variable low
    variable high
    set kept_frequencies {}
    set kept_values {}
    foreach frequency $frequencies value $values {
        if {$frequency >= $low * 0.999 && $frequency <= $high * 1.001} {
            lappend kept_frequencies $frequency
            lappend kept_values $value
        }
    }
    if {[llength $kept_frequencies] < 20} {
        error "fit: only [llength $kept_frequencies] points between $low and $high Hz"
    }
    return [list $kept_frequencies $kept_values]
}

# Lowest stable order within the tolerance, else the stable fit of least
# error. Returns a dict: b, a, zeros, poles, error, and the pole and zero
# roots in units of 2 pi 1 MHz.
proc fit::block {frequencies values} {
    variable tolerance
    variable max_order
    lassign [band $frequencies $values] frequencies values
    set best {}
    for {set order 1} {$order <= $max_order} {incr order} {
        foreach zeros [list [expr {$order - 1}] $order] {
            if {[catch {rational $frequencies $values $zeros $order} result]} {
                continue
            }
            lassign $result b a
            set poles [roots $a]
            set stable 1
            foreach pole $poles {
                if {[lindex $pole 0] >= 0.0} {
                    set stable 0
                }
            }
            if {!$stable} continue
            set candidate [dict create b $b a $a zeros [roots $b] poles $poles \
                error [error_of $frequencies $values $b $a] order [list $zeros $order]]
            if {$best eq "" || [dict get $candidate error] < [dict get $best error]} {
                set best $candidate
            }
            if {[dict get $candidate error] <= $tolerance} {
                return $candidate
            }
        }
    }
    if {$best eq ""} {
        error "fit: no stable fit up to order $max_order"
    }
    return $best
}

# ----------------------------------------------------------------------------
# Sections
# ----------------------------------------------------------------------------

# Roots as factors of 1, (1 - s/r) for a real root and
# (1 - 2 Re(r)/|r|^2 s + s^2/|r|^2) for a conjugate pair, sorted by size.
proc fit::factors {roots} {
    set reals {}
    set pairs {}
    foreach root $roots {
        lassign $root re im
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude == 0.0} {
            error "fit: a root at the origin"
        }
        if {abs($im) <= 1e-9 * $magnitude} {
            lappend reals [list $magnitude [list 1.0 [expr {-1.0 / $re}]]]
        } elseif {$im > 0} {
            set square [expr {$magnitude * $magnitude}]
            lappend pairs [list $magnitude [list 1.0 [expr {-2.0 * $re / $square}] [expr {1.0 / $square}]]]
        }
    }
    # two real roots make one second-order factor
    set reals [lsort -real -index 0 $reals]
    while {[llength $reals] >= 2} {
        lassign [lindex $reals 0] first_size first
        lassign [lindex $reals 1] second_size second
        set product [list 1.0 [expr {[lindex $first 1] + [lindex $second 1]}] \
            [expr {[lindex $first 1] * [lindex $second 1]}]]
        lappend pairs [list [expr {sqrt($first_size * $second_size)}] $product]
        set reals [lrange $reals 2 end]
    }
    set result [lsort -real -index 0 $pairs]
    foreach real $reals {
        lappend result $real
    }
    return $result
}

# Sections {n0 n1 n2 d0 d1 d2} of a fit, with its DC gain in the first.
proc fit::sections {fit} {
    set gain [expr {[lindex [dict get $fit b] 0] / [lindex [dict get $fit a] 0]}]
    set denominators [factors [dict get $fit poles]]
    set numerators [factors [dict get $fit zeros]]
    set sections {}
    set index 0
    foreach denominator $denominators {
        set d [lindex $denominator 1]
        set n {1.0}
        if {$index < [llength $numerators]} {
            set candidate [lindex $numerators $index 1]
            if {[llength $candidate] <= [llength $d]} {
                set n $candidate
                incr index
            }
        }
        lappend sections [list $n $d]
    }
    if {$index < [llength $numerators]} {
        error "fit: [expr {[llength $numerators] - $index}] zero factors found no section"
    }
    set result {}
    set first 1
    foreach section $sections {
        lassign $section n d
        while {[llength $n] < 3} { lappend n 0.0 }
        while {[llength $d] < 3} { lappend d 0.0 }
        if {$first} {
            set n [lmap value $n {expr {$value * $gain}}]
            set first 0
        }
        lappend result [concat $n $d]
    }
    return $result
}

proc fit::section_response {sections frequency} {
    set s [variable_s $frequency]
    set value {1.0 0.0}
    foreach section $sections {
        lassign $section n0 n1 n2 d0 d1 d2
        set value [mul $value [div [polynomial [list $n0 $n1 $n2] $s] [polynomial [list $d0 $d1 $d2] $s]]]
    }
    return $value
}
