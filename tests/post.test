# ============================================================================
# post.test  Bench figures from known records
# ============================================================================
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set post [file join $root benches post.tcl]
set pi [expr {acos(-1.0)}]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Runs the post script on a folder and returns its figures as a dict.
proc figures {bench folder} {
    global post
    set output [exec tclsh $post $bench $folder]
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

proc write {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc op_record {folder bench vout} {
    write [file join $folder $bench.op] "v(vout) = $vout\nv(xdut.xopen.ramp) = 1.8\n"
}

# ----------------------------------------------------------------------------
# Function: the error is a size
# ----------------------------------------------------------------------------

proc function_record {folder low high} {
    write [file join $folder function.rec] \
        "vin_level = 1.8\nvout_mean = $low\nvin_level = 3.3\nvout_mean = $high\n"
}

foreach {name low high expected} {
    low       1.176 1.2   2.0
    high      1.2   1.224 2.0
    dead      0     1.2   100.0
    exact     1.2   1.2   0.0
    low-wins  1.164 1.206 3.0
    high-wins 1.206 1.164 3.0
} {
    test function-$name "VOUT $low and $high V give $expected %" -body {
        set folder [makeDirectory function_$name]
        function_record $folder $low $high
        near [dict get [figures function $folder] vout_error_pct] $expected 1e-4
    } -result 1
}

test function-one-supply {a record with one supply fails} -body {
    set folder [makeDirectory function_one]
    write [file join $folder function.rec] "vin_level = 1.8\nvout_mean = 1.2\n"
    figures function $folder
} -returnCodes error -match glob -result {*holds 1 supplies*}

test function-garbled {a garbled record fails} -body {
    set folder [makeDirectory function_garbled]
    function_record $folder 1.2x 1.2
    figures function $folder
} -returnCodes error -match glob -result {*not 'name = number'*}

test function-missing {a missing record fails} -body {
    figures function [makeDirectory function_missing]
} -returnCodes error -match glob -result {*missing*}

# ----------------------------------------------------------------------------
# Quiescent current: only in the regulated state
# ----------------------------------------------------------------------------

test iq-known {-288 uA of source current is 288 uA drawn} -body {
    set folder [makeDirectory iq_known]
    write [file join $folder iq.rec] "supply_current = -2.88e-4\nvout_idle = 1.2003\n"
    near [dict get [figures iq $folder] iq_ua] 288 1e-6
} -result 1

test iq-dead {a dead regulator fails, however little it draws} -body {
    set folder [makeDirectory iq_dead]
    write [file join $folder iq.rec] "supply_current = -7.15e-5\nvout_idle = 5e-6\n"
    figures iq $folder
} -returnCodes error -match glob -result {*not within 2 %*}

test iq-high {VOUT 3 % high fails} -body {
    set folder [makeDirectory iq_high]
    write [file join $folder iq.rec] "supply_current = -2.88e-4\nvout_idle = 1.236\n"
    figures iq $folder
} -returnCodes error -match glob -result {*not within 2 %*}

test iq-missing {a missing record fails} -body {
    figures iq [makeDirectory iq_missing]
} -returnCodes error -match glob -result {*missing*}

# ----------------------------------------------------------------------------
# Regulation: signed, worst of the sweep
# ----------------------------------------------------------------------------

proc regulation_record {folder rows} {
    set text "i-sweep v(vout) v(vin) v(xdut.g) v(xdut.xopen.ve) v(xdut.xopen.xerror.vcm)\n"
    foreach row $rows {
        append text [join $row " "] \n
    }
    write [file join $folder regulation.dat] $text
}

test regulation-low-wins {-1.5 % at 25 mA beats +0.5 % at 0.1 mA} -body {
    set folder [makeDirectory regulation_low]
    op_record $folder regulation 1.2
    regulation_record $folder {{1e-4 1.206 1.8 1.26 0.56 0.55} {25e-3 1.182 1.8 0.76 0.54 0.55}}
    set figures [figures regulation $folder]
    list [near [dict get $figures vout_error_pct] -1.5 1e-4] \
         [near [dict get $figures vin_minus_vg_light_mv] 540 1e-3] \
         [near [dict get $figures ve_minus_vcm_mv] 10 1e-3]
} -result {1 1 1}

test regulation-order {the same rows in the other order give the same figures} -body {
    set folder [makeDirectory regulation_order]
    op_record $folder regulation 1.2
    regulation_record $folder {{25e-3 1.182 1.8 0.76 0.54 0.55} {1e-4 1.206 1.8 1.26 0.56 0.55}}
    set figures [figures regulation $folder]
    list [near [dict get $figures vout_error_pct] -1.5 1e-4] \
         [near [dict get $figures vin_minus_vg_light_mv] 540 1e-3]
} -result {1 1}

test regulation-bad-op {an operating point off the regulated state fails} -body {
    set folder [makeDirectory regulation_bad_op]
    op_record $folder regulation 0.6
    regulation_record $folder {{1e-4 1.206 1.8 1.26 0.56 0.55} {25e-3 1.182 1.8 0.76 0.54 0.55}}
    figures regulation $folder
} -returnCodes error -match glob -result {*not the regulated state*}

proc load_step_record {folder} {
    write [file join $folder load_step.rec] [join [list \
        "up_before = 1.2" "up_min = 1.19" "up_max = 1.201" \
        "down_before = 1.2" "down_min = 1.199" "down_max = 1.205"] \n]\n
}

test op-second-load-off {a second operating point off the regulated state fails} -body {
    set folder [makeDirectory op_second]
    write [file join $folder load_step.op] \
        "v(vout) = 1.2\nv(xdut.xopen.ramp) = 1.8\nv(vout) = 1.2\nv(xdut.xopen.ramp) = 0.4\n"
    load_step_record $folder
    figures load_step $folder
} -returnCodes error -match glob -result {*not the regulated state*RAMP 0.4*}

test op-missing {a missing operating point record fails} -body {
    set folder [makeDirectory op_missing]
    load_step_record $folder
    figures load_step $folder
} -returnCodes error -match glob -result {*load_step.op is missing*}

test op-unpaired {a VOUT line without its RAMP line fails} -body {
    set folder [makeDirectory op_unpaired]
    write [file join $folder load_step.op] "v(vout) = 1.2\n"
    load_step_record $folder
    figures load_step $folder
} -returnCodes error -match glob -result {*not pairs*}

# ----------------------------------------------------------------------------
# Supply rejection: the cross-check is a size
# ----------------------------------------------------------------------------

# 20 mV on VIN and `out` volts on VOUT at frequency f, 5 ns steps.
proc psr_table {path frequency out step count} {
    global pi
    set text "time v(vin) v(vout)\n"
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {$k * $step}]
        set angle [expr {2 * $pi * $frequency * $t}]
        append text [format "%.12e %.12e %.12e\n" $t [expr {1.8 + 0.02 * sin($angle)}] \
            [expr {1.2 + $out * sin($angle + 1.0)}]]
    }
    write $path $text
}

proc psr_folder {name ac_db} {
    set folder [makeDirectory psr_$name]
    op_record $folder psr 1.2
    # transient: 60 dB at 1 MHz, 30 dB at 10 MHz
    psr_table [file join $folder psr_1mhz.dat] 1e6 20e-6 5e-9 4001
    psr_table [file join $folder psr_10mhz.dat] 1e7 [expr {0.02 / 10 ** 1.5}] 1e-9 5001
    set ac_out [expr {10 ** (-$ac_db / 20.0)}]
    write [file join $folder psr.rec] [join [list \
        "ac_vin_1mhz = 1" "ac_vout_1mhz = $ac_out" "ac_vin_10mhz = 1" \
        "ac_vout_10mhz = 0.0316" "ac_g_ratio_1mhz = 1.02" "ac_g_phase_1mhz = -1.5" \
        "ac_input_1mhz = 1e-4" "tran_t0_1mhz = 10e-6" "tran_t0_10mhz = 3e-6"] \n]\n
    return $folder
}

test psr-transient {the transient figures read 60 and 30 dB} -body {
    set figures [figures psr [psr_folder plain 60]]
    list [near [dict get $figures psr_1mhz_db] 60 0.01] [near [dict get $figures psr_10mhz_db] 30 0.01] \
         [near [dict get $figures ea_input_coupling_db] -80 1e-6]
} -result {1 1 1}

test psr-crosscheck-below {.ac 10 dB below the transient counts 10 dB} -body {
    near [dict get [figures psr [psr_folder below 50]] psr_crosscheck_db] 10 0.01
} -result 1

test psr-crosscheck-above {.ac 10 dB above the transient also counts 10 dB} -body {
    near [dict get [figures psr [psr_folder above 70]] psr_crosscheck_db] 10 0.01
} -result 1

# ----------------------------------------------------------------------------
# Supply rejection with the feed-forward input live and held
# ----------------------------------------------------------------------------

proc psr_ac_folder {name live_feed held_feed} {
    set folder [makeDirectory psr_ac_$name]
    op_record $folder psr_ac 1.2
    write [file join $folder psr_ac.rec] [join [list \
        "live_vin_1mhz = 1" "live_vout_1mhz = 1e-4" "live_vin_10mhz = 2" \
        "live_vout_10mhz = 0.04" "live_gate_ratio_1mhz = 1.01" "live_gate_phase_1mhz = -2" \
        "live_gate_ratio_10mhz = 2.4" \
        "live_gate_phase_10mhz = -94" "live_feed_1mhz = $live_feed" \
        "held_vin_1mhz = 1" "held_vout_1mhz = 1e-3" "held_vin_10mhz = 1" \
        "held_vout_10mhz = 1e-2" "held_gate_ratio_1mhz = 0.1" "held_gate_phase_1mhz = -40" \
        "held_gate_ratio_10mhz = 0.5" \
        "held_gate_phase_10mhz = -60" "held_feed_1mhz = $held_feed"] \n]\n
    return $folder
}

test psr-ac-figures {live 80 and 34 dB, held 60 and 40 dB} -body {
    set figures [figures psr_ac [psr_ac_folder plain 1 1e-14]]
    list [near [dict get $figures psr_live_1mhz_db] 80 1e-6] \
         [near [dict get $figures psr_live_10mhz_db] 33.979 1e-3] \
         [near [dict get $figures psr_held_1mhz_db] 60 1e-6] \
         [near [dict get $figures psr_held_10mhz_db] 40 1e-6] \
         [near [dict get $figures gate_phase_live_10mhz_deg] -94 1e-9] \
         [near [dict get $figures gate_phase_live_1mhz_deg] -2 1e-9] \
         [near [dict get $figures gate_ratio_held_1mhz] 0.1 1e-9]
} -result {1 1 1 1 1 1 1}

test psr-ac-held-moves {a held input that still moves fails} -body {
    figures psr_ac [psr_ac_folder held_moves 1 0.5]
} -returnCodes error -match glob -result {*moves 0.5 of VIN in the held run*}

test psr-ac-live-still {a live input that does not move fails} -body {
    figures psr_ac [psr_ac_folder live_still 1e-14 1e-14]
} -returnCodes error -match glob -result {*in the live run*}

test psr-ac-missing {a record without the held run fails} -body {
    set folder [makeDirectory psr_ac_missing]
    op_record $folder psr_ac 1.2
    write [file join $folder psr_ac.rec] "live_vin_1mhz = 1\n"
    figures psr_ac $folder
} -returnCodes error -match glob -result {*record holds no*}

# ----------------------------------------------------------------------------
# Supply rejection against VIN coupling
# ----------------------------------------------------------------------------

# The .ac ratios fall 10 dB a step, and the transient reads 60 dB.
proc coupling_folder {name fb_10ff_db} {
    set folder [makeDirectory coupling_$name]
    op_record $folder psr_coupling 1.2
    set lines [list "none_1mhz = 10000"]
    set db 70
    foreach net {fb vrefg ve} {
        foreach size {1 3 10} {
            set value $db
            if {$net eq "fb" && $size == 10} {
                set value $fb_10ff_db
            }
            lappend lines "${net}_${size}ff_1mhz = [expr {10 ** ($value / 20.0)}]"
            set db [expr {$db - 1}]
        }
    }
    lappend lines "tran_t0 = 10e-6"
    write [file join $folder psr_coupling.rec] [join $lines \n]\n
    psr_table [file join $folder psr_coupling_tran.dat] 1e6 20e-6 5e-9 4001
    return $folder
}

test coupling-figures {each ratio reads as its own figure} -body {
    set figures [figures psr_coupling [coupling_folder plain 60]]
    list [near [dict get $figures psr_none_db] 80 1e-6] \
         [near [dict get $figures psr_fb_1ff_db] 70 1e-6] \
         [near [dict get $figures psr_vrefg_1ff_db] 67 1e-6] \
         [near [dict get $figures psr_ve_10ff_db] 62 1e-6] \
         [near [dict get $figures psr_fb_10ff_tran_db] 60 0.01] \
         [near [dict get $figures crosscheck_db] 0 0.01]
} -result {1 1 1 1 1 1}

test coupling-crosscheck-below {.ac 6 dB below the transient counts 6 dB} -body {
    near [dict get [figures psr_coupling [coupling_folder below 54]] crosscheck_db] 6 0.01
} -result 1

test coupling-crosscheck-above {.ac 6 dB above the transient also counts 6 dB} -body {
    near [dict get [figures psr_coupling [coupling_folder above 66]] crosscheck_db] 6 0.01
} -result 1

test coupling-missing-transient {a missing transient record fails} -body {
    set folder [coupling_folder no_tran 60]
    file delete [file join $folder psr_coupling_tran.dat]
    figures psr_coupling $folder
} -returnCodes error -match glob -result {*psr_coupling_tran.dat is missing*}

test coupling-garbled {a garbled ratio fails} -body {
    set folder [coupling_folder garbled 60]
    write [file join $folder psr_coupling.rec] "none_1mhz = 1e4x\n"
    figures psr_coupling $folder
} -returnCodes error -match glob -result {*not 'name = number'*}

# ----------------------------------------------------------------------------
# Load step: the worst deviation either way
# ----------------------------------------------------------------------------

foreach {name up_min down_max expected} {undershoot 1.17 1.205 30.0 overshoot 1.195 1.235 35.0} {
    test load-step-$name "the larger of undershoot and overshoot is $expected mV" -body {
        set folder [makeDirectory load_step_$name]
        op_record $folder load_step 1.2
        write [file join $folder load_step.rec] [join [list \
            "up_before = 1.2" "up_min = $up_min" "up_max = 1.201" \
            "down_before = 1.2" "down_min = 1.199" "down_max = $down_max"] \n]\n
        near [dict get [figures load_step $folder] deviation_mv] $expected 1e-6
    } -result 1
}


# ----------------------------------------------------------------------------
# Amplifier margins: the lower amplifier sets pm_min_deg
# ----------------------------------------------------------------------------

# Probe readings of a one-way loop of return ratio H driving the break from
# 1 mOhm into 1 GOhm, so Tian's formula gives back H itself.
proc probe_readings {re im} {
    set zo 1e-3
    set zi 1e9
    set k [measure::cdiv [list [expr {$re + $zo / $zi}] $im] {1.0 0.0}]
    set k1 [list [expr {1 + [lindex $k 0]}] [lindex $k 1]]
    set a [measure::cdiv [list [expr {-[lindex $k 0]}] [expr {-[lindex $k 1]}]] $k1]
    set b [measure::cdiv [list [expr {1.0 / $zi}] 0.0] $k1]
    set shunt [list [expr {$zo + $zi * (1 + $re)}] [expr {$zi * $im}]]
    set c [measure::cdiv [list [expr {$zi * $zo}] 0.0] $shunt]
    set d [measure::cdiv [list $zo 0.0] $shunt]
    return [list $a $b $c $d]
}

# A record of gain / ((1 + s/p1)(1 + s/p2)) in the layout the deck writes.
proc loop_record {path gain p1 p2} {
    set text "frequency loop_a_re loop_a_im loop_b_re loop_b_im loop_c_re loop_c_im loop_d_re loop_d_im\n"
    for {set k 0} {$k <= 300} {incr k} {
        set f [expr {10 ** (3 + 6.0 * $k / 300)}]
        set h [measure::cdiv [list $gain 0.0] [measure::cmul [list 1.0 [expr {$f / $p1}]] [list 1.0 [expr {$f / $p2}]]]]
        append text $f
        foreach part [probe_readings {*}$h] {
            append text " [lindex $part 0] [lindex $part 1]"
        }
        append text \n
    }
    write $path $text
}

source [file join $root benches measure.tcl]

foreach {name sum_pole ff_pole lower} {sum-lower 2e6 2e7 sum ff-lower 2e7 2e6 ff} {
    test amps-$name "the $lower amplifier's lower margin is pm_min_deg" -body {
        set folder [makeDirectory amps_$name]
        op_record $folder stb_amps 1.2
        write [file join $folder stb_amps.op] \
            "v(vout) = 1.2\nv(xdut.xopen.ramp) = 1.8\nv(vout) = 1.2\nv(xdut.xopen.ramp) = 1.8\n"
        foreach load {0.1m 25m} {
            loop_record [file join $folder sum_$load.dat] 1000 1e4 $sum_pole
            loop_record [file join $folder ff_$load.dat] 1000 1e4 $ff_pole
        }
        set figures [figures stb_amps $folder]
        list [near [dict get $figures pm_min_deg] [dict get $figures pm_${lower}_deg] 1e-9] \
            [expr {[dict get $figures pm_min_deg] < 40}] [expr {[dict get $figures pm_sum_deg] != [dict get $figures pm_ff_deg]}]
    } -result {1 1 1}
}

cleanupTests
