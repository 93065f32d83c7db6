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
