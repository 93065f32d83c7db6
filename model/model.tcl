# ============================================================================
# model.tcl  Model parameters from block runs, and model runs
# ============================================================================

source [file join [file dirname [file normalize [info script]]] fit.tcl]

namespace eval model {
    variable here [file dirname [file normalize [info script]]]
    variable step_ns 1.0
}

# ----------------------------------------------------------------------------
# Block responses from the model bench's records
# ----------------------------------------------------------------------------

proc model::value {response name index} {
    return [lindex [dict get [lindex $response 1] $name] $index]
}

# Each block's response over frequency, as a dict of lists of {re im}. The
# gate, feed-forward and load runs leave a little ripple on the VIN pin
# through the supply trace, which is taken out with the block already known,
# so every block is referred to the VIN pin as the model's input is.
proc model::blocks {folder} {
    set files {
        supply  pass_supply.dat  {v(vout) v(vin)}
        gate    pass_gate.dat    {v(vout) v(vin) v(g)}
        load    pass_load.dat    {v(vout) v(vin)}
        forward forward.dat      {v(f) v(g) v(vin)}
        feed    supply_feed.dat  {v(g) v(vin)}
        summing summing.dat      {v(g) v(f) v(vin)}
        voltage loop_voltage.dat {loop_a loop_b}
        current loop_current.dat {loop_c loop_d}
        closed  closed.dat       {v(vout) v(vin)}
    }
    foreach {name file names} $files {
        set record($name) [fit::read_response [file join $folder $file] $names]
        if {[lindex $record($name) 0] ne [lindex $record(supply) 0]} {
            error "record $file is on other frequencies than pass_supply.dat"
        }
    }
    set frequencies [lindex $record(supply) 0]
    set result [dict create frequencies $frequencies]
    set index 0
    foreach frequency $frequencies {
        set vin [value $record(supply) v(vin) $index]
        set pv [fit::div [value $record(supply) v(vout) $index] $vin]
        dict lappend result pass_supply $pv

        set vout [fit::sub [value $record(gate) v(vout) $index] \
            [fit::mul $pv [value $record(gate) v(vin) $index]]]
        dict lappend result pass_gate [fit::div $vout [value $record(gate) v(g) $index]]

        dict lappend result pass_load [fit::sub [value $record(load) v(vout) $index] \
            [fit::mul $pv [value $record(load) v(vin) $index]]]

        set vin [value $record(forward) v(vin) $index]
        dict lappend result forward [fit::div [value $record(forward) v(f) $index] $vin]
        dict lappend result cancellation [fit::div [value $record(forward) v(g) $index] $vin]

        set d [fit::div [value $record(feed) v(g) $index] [value $record(feed) v(vin) $index]]
        dict lappend result supply_feed $d

        set gate [fit::sub [value $record(summing) v(g) $index] \
            [fit::mul $d [value $record(summing) v(vin) $index]]]
        dict lappend result summing [fit::div $gate [value $record(summing) v(f) $index]]

        dict lappend result loop [lindex [measure::tian \
            [list [value $record(voltage) loop_a $index]] [list [value $record(voltage) loop_b $index]] \
            [list [value $record(current) loop_c $index]] [list [value $record(current) loop_d $index]]] 0]

        dict lappend result closed [fit::div [value $record(closed) v(vout) $index] \
            [value $record(closed) v(vin) $index]]
        incr index
    }
    return $result
}

# The model's closed-loop PSR transfer at one frequency from fitted sections
proc model::transfer {sections frequency} {
    array set H {}
    foreach name {pass_supply pass_gate pass_load forward summing supply_feed loop} {
        set H($name) [fit::section_response [dict get $sections $name] $frequency]
    }
    set gate [fit::add [fit::mul $H(forward) $H(summing)] $H(supply_feed)]
    set open [fit::add $H(pass_supply) [fit::mul $H(pass_gate) $gate]]
    return [fit::div $open [fit::add {1.0 0.0} $H(loop)]]
}

# ----------------------------------------------------------------------------
# Regulated level
# ----------------------------------------------------------------------------

# A DC sweep record as {x y} pairs in rising x
proc model::sweep {path scale} {
    set table [measure::read_table $path [list $scale v(vout)]]
    set pairs {}
    foreach x [dict get $table $scale] y [dict get $table v(vout)] {
        lappend pairs [list $x $y]
    }
    set pairs [lsort -real -index 0 $pairs]
    set previous {}
    foreach pair $pairs {
        if {$previous ne "" && [lindex $pair 0] <= $previous} {
            error "record $path repeats a point"
        }
        set previous [lindex $pair 0]
    }
    return $pairs
}

# Least-squares slope of {x y} pairs
proc model::slope {pairs} {
    set count [llength $pairs]
    if {$count < 2} {
        error "slope of fewer than two points"
    }
    set sx 0.0
    set sy 0.0
    foreach pair $pairs {
        lassign $pair x y
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set mx [expr {$sx / $count}]
    set my [expr {$sy / $count}]
    set sxy 0.0
    set sxx 0.0
    foreach pair $pairs {
        lassign $pair x y
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
        set sxx [expr {$sxx + ($x - $mx) * ($x - $mx)}]
    }
    if {$sxx == 0.0} {
        error "slope of points at one x"
    }
    return [expr {$sxy / $sxx}]
}

# The operating point of the fit and the DC tables, as a dict
proc model::levels {folder vin0 load0 temp0} {
    set op [post::values [file join $folder model.op]]
    set record [post::values [file join $folder model.rec]]
    lassign [post::need $op {v(vout)}] vout0
    lassign [post::need $record {v(vref)}] vref0
    return [dict create vin0 $vin0 load0 $load0 vref0 $vref0 vout0 $vout0 temp0 $temp0 \
        tempco [slope [sweep [file join $folder temperature.dat] temp-sweep]] \
        line [sweep [file join $folder line.dat] v-sweep] \
        load [sweep [file join $folder load.dat] i-sweep]]
}

# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

proc model::write_params {path levels sections source} {
    set text "# Ortrip model parameters, generated by model/fit.tcl from $source\n"
    foreach key {vin0 load0 vref0 vout0 temp0 tempco} {
        append text [format "%-8s %.10g\n" $key [dict get $levels $key]]
    }
    foreach key {line load} {
        set pairs [dict get $levels $key]
        append text "$key [llength $pairs]"
        foreach pair $pairs {
            append text [format " %.10g %.10g" {*}$pair]
        }
        append text \n
    }
    foreach name {pass_supply pass_gate pass_load forward summing supply_feed loop} {
        foreach section [dict get $sections $name] {
            append text [format "section %-11s" $name]
            foreach value $section {
                append text [format " %.12g" $value]
            }
            append text \n
        }
    }
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

# PSR of the model in dB at one frequency, from a 20 mV sine in Icarus, the
# model stepping `steps` times a period (a multiple of 200)
proc model::psr_db {folder params levels frequency {steps 1000}} {
    variable here
    set step [expr {1e9 / $frequency / $steps}]
    set name [format "ripple_%.6g" $frequency]
    set binary [file join $folder $name.vvp]
    set record [file join $folder $name.dat]
    exec iverilog -g2012 -o $binary -P ripple_tb.STEP=$step -P ripple_tb.STEPS=$steps \
        -P ripple_tb.PARAMS="$params" [file join $here ortrip.sv] [file join $here ripple_tb.sv] 2>@1
    file delete $record
    set output [exec vvp -n $binary +frequency=$frequency +amplitude=0.02 \
        +vin0=[dict get $levels vin0] +load0=[dict get $levels load0] \
        +temp0=[dict get $levels temp0] +vref0=[dict get $levels vref0] +record=$record 2>@1]
    if {[regexp -line {^(ERROR|FATAL|.*\$fatal)} $output]} {
        error "model run at $frequency Hz: $output"
    }
    set table [measure::read_table $record {time vin vout}]
    file delete $binary
    return [measure::psr_db [dict get $table time] [dict get $table vin] [dict get $table vout] \
        $frequency [expr {10.0 / $frequency}] 10]
}
