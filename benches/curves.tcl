# ============================================================================
# curves.tcl  Datasheet curves from a sign-off run's records
# ============================================================================
# Usage: tclsh benches/curves.tcl RUN OUT [NAME]
#
# RUN is the out folder of `signoff run signoff/ortrip.toml` (its spec/
# holds a folder for each bench run), OUT the folder for the PNGs. The PSR
# curves are the model's, run in Icarus from each corner's fitted
# parameters, with the transistors' .ac curve of the same run at typical.
# NAME says in each plot which run made it.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here post.tcl]
source [file join $here plot.tcl]
source [file join $root model model.tcl]

namespace eval curves {
    variable corners {typical slow_cold slow_hot fast_hot}
}

proc curves::folder {run bench corner} {
    set matches [glob -nocomplain -type d -directory [file join $run spec $bench] "${corner}*"]
    set exact [lsearch -all -inline -regexp $matches "/${corner}(_vdd_\[0-9.\]+)?\$"]
    if {[llength $exact] != 1} {
        error "curves: no single run of $bench at $corner in $run"
    }
    return [lindex $exact 0]
}

# PNG from the SVG by rsvg-convert, the SVG kept in build/plots
proc curves::finish {svg png} {
    exec rsvg-convert -b white -o $png $svg
    if {![file exists $png] || [file size $png] == 0} {
        error "curves: rsvg-convert wrote no $png"
    }
}

proc curves::scaled {values factor {offset 0.0}} {
    lmap value $values {expr {($value - $offset) * $factor}}
}

# ----------------------------------------------------------------------------
# Supply rejection from the model
# ----------------------------------------------------------------------------

# The parameters with the feed-forward amplifier held still
proc curves::held_params {params path} {
    set handle [open $params r]
    set lines [split [read $handle] \n]
    close $handle
    set kept {}
    set replaced 0
    foreach line $lines {
        if {[lindex $line 0] eq "section" && [lindex $line 1] eq "forward"} {
            if {!$replaced} {
                lappend kept "section forward 0 0 0 1 0 0"
                set replaced 1
            }
            continue
        }
        lappend kept $line
    }
    if {!$replaced} {
        error "curves: $params has no forward section"
    }
    set handle [open $path w]
    puts -nonewline $handle [join $kept \n]
    close $handle
}

proc curves::psr {run scratch out caption} {
    variable corners
    set frequencies {}
    for {set k 0} {$k <= 14} {incr k} {
        lappend frequencies [expr {1e4 * pow(10.0, $k * log10(3000.0) / 14.0)}]
    }
    set series {}
    set record "corner feed frequency psr_db\n"
    foreach corner $corners {
        set folder [folder $run model $corner]
        set params [file join $folder ortrip_model.params]
        set levels [dict create]
        set handle [open $params r]
        foreach line [split [read $handle] \n] {
            if {[lindex $line 0] in {vin0 load0 temp0 vref0}} {
                dict set levels [lindex $line 0] [lindex $line 1]
            }
        }
        close $handle
        set held [file join $scratch held_$corner.params]
        held_params $params $held
        foreach feed {working {held still}} file [list $params $held] dash {{} {5,4}} {
            set values {}
            foreach frequency $frequencies {
                # 200 steps a period: the bilinear map then moves a
                # frequency by less than 1e-4 of itself
                set value [model::psr_db $scratch $file $levels $frequency 200]
                lappend values $value
                append record "$corner $feed $frequency $value\n"
            }
            set line [dict create label "$corner, $feed" x $frequencies y $values]
            if {$dash ne ""} {
                dict set line dash $dash
            }
            lappend series $line
        }
    }
    set table [measure::read_table [file join [folder $run model typical] model_psr.dat] \
        {frequency transistor_db}]
    lappend series [dict create label "typical, transistors" x [dict get $table frequency] \
        y [dict get $table transistor_db] dash {1,3}]
    set handle [open [file join $scratch psr_model.dat] w]
    puts -nonewline $handle $record
    close $handle
    plot::chart [file join $scratch psr.svg] \
        "Supply rejection, 25 mA, VIN 1.8 V: model, feed-forward working and held still" \
        "frequency (Hz)" "PSR (dB)" $series $caption 1
    finish [file join $scratch psr.svg] [file join $out psr.png]
}

# ----------------------------------------------------------------------------
# Transistor records
# ----------------------------------------------------------------------------

proc curves::load_step {run scratch out caption} {
    variable corners
    set series {}
    foreach corner $corners {
        set table [measure::read_table [file join [folder $run load_step $corner] load_step.dat] {time v(vout)}]
        lappend series [dict create label $corner x [scaled [dict get $table time] 1e6] \
            y [scaled [dict get $table v(vout)] 1e3 1.2]]
    }
    plot::chart [file join $scratch load_step.svg] "Load step 0.1 to 25 mA and back, 10 ns edges" \
        "time (us)" "VOUT - 1.2 V (mV)" $series $caption
    finish [file join $scratch load_step.svg] [file join $out load_step.png]
}

# One column of the startup bench's records at both ends of VIN, every corner
proc curves::starts {run records column scale} {
    variable corners
    set series {}
    foreach corner $corners {
        foreach record $records vin {1.8 3.3} dash {{} {5,4}} {
            set table [measure::read_table [file join [folder $run startup $corner] $record.dat] \
                [list time $column]]
            set line [dict create label "$corner, VIN $vin V" x [scaled [dict get $table time] 1e6] \
                y [scaled [dict get $table $column] $scale]]
            if {$dash ne ""} {
                dict set line dash $dash
            }
            lappend series $line
        }
    }
    return $series
}

proc curves::startup {run scratch out caption} {
    plot::chart [file join $scratch startup.svg] "Start-up on a 10 us VIN ramp, 0.1 mA" \
        "time (us)" "VOUT (V)" [starts $run {start_low start_high} v(vout) 1.0] $caption
    finish [file join $scratch startup.svg] [file join $out startup.png]
}

proc curves::limit {run scratch out caption} {
    plot::chart [file join $scratch limit.svg] "VIN current into a 0.1 Ohm short at VOUT" \
        "time (us)" "VIN current (mA)" [starts $run {short_low short_high} input_ma 1.0] $caption
    finish [file join $scratch limit.svg] [file join $out current_limit.png]
}

proc curves::loop {run scratch out caption} {
    set magnitude {}
    set phase {}
    foreach load {0.1m 1m 10m 25m} {
        lassign [measure::tian_record [file join [folder $run stb_loop typical] loop_$load.dat] loop] \
            frequencies reals imaginaries
        set db {}
        set degrees {}
        foreach re $reals im $imaginaries {
            lappend db [expr {20.0 * log10(hypot($re, $im))}]
            lappend degrees [expr {atan2($im, $re) * 180.0 / acos(-1.0)}]
        }
        lappend magnitude [dict create label "[string map {m { mA}} $load]" x $frequencies y $db]
        lappend phase [dict create label "[string map {m { mA}} $load]" x $frequencies y $degrees]
    }
    plot::chart [file join $scratch loop_gain.svg] "Main loop return ratio at the sense pin, typical" \
        "frequency (Hz)" "|T| (dB)" $magnitude $caption 1
    finish [file join $scratch loop_gain.svg] [file join $out loop_gain.png]
    plot::chart [file join $scratch loop_phase.svg] "Main loop return ratio at the sense pin, typical" \
        "frequency (Hz)" "phase of T (degrees)" $phase $caption 1 {-180 180}
    finish [file join $scratch loop_phase.svg] [file join $out loop_phase.png]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv run out name
    if {$run eq "" || $out eq ""} {
        puts stderr "usage: tclsh benches/curves.tcl RUN OUT \[NAME\]"
        exit 1
    }
    if {$name eq ""} {
        set name "the records of $run"
    }
    set scratch [file join $root build plots]
    file mkdir $scratch $out
    set commit [exec git -C $root describe --always --dirty]
    measure::run {
        foreach curve {load_step startup limit loop psr} {
            set caption "make plots at $commit from $name, every leaf extracted"
            if {$curve eq "psr"} {
                append caption ", model runs in Icarus"
            }
            curves::$curve $run $scratch $out $caption
        }
    }
}
