# ============================================================================
# startup.test  Start-up, limit and bias figures from known records
# ============================================================================
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set post [file join $root benches post.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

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

# Writes a wrdata-style table whose columns are computed by body from t (s).
proc record {path header step stop body} {
    set handle [open $path w]
    puts $handle $header
    set count [expr {round($stop / $step)}]
    for {set k 0} {$k <= $count} {incr k} {
        set t [expr {$k * $step}]
        puts $handle [join [uplevel 1 [list apply [list t $body] $t]] " "]
    }
    close $handle
}

# ----------------------------------------------------------------------------
# Records with known figures
# ----------------------------------------------------------------------------

# VOUT rising linearly to 1.2 V at the given time, flat after it
proc ramp_vout {t full} {
    expr {$t < $full ? 1.2 * $t / $full : 1.2}
}

# A start that reaches 1.2 V at full s (settles at 0.98 full), with a current
# spike of peak mA at 5 us and the given peak VSG and VSD.
proc start_record {path full peak vsg vsd} {
    record $path "time v(vout) input_ma vsg vsd" 1e-6 250e-6 [format {
        list $t [ramp_vout $t %s] [expr {abs($t - 5e-6) < 1e-9 ? %s : 40.0}] \
            [expr {abs($t - 6e-6) < 1e-9 ? %s : 1.0}] [expr {abs($t - 7e-6) < 1e-9 ? %s : 1.0}]
    } $full $peak $vsg $vsd]
}

# Shorted VOUT: the current rises to peak at 8 us and decays to final with
# a 1 us time constant, plus an optional decaying ring of the given depth.
proc short_record {path peak final ring} {
    record $path "time input_ma" 0.1e-6 40e-6 [format {
        if {$t < 8e-6} {
            list $t [expr {%s * $t / 8e-6}]
        } else {
            set x [expr {($t - 8e-6) / 1e-6}]
            list $t [expr {%s + (%s - %s) * exp(-$x) - %s * %s * sin(1.5 * $x) * exp(-$x / 4.0)}]
        }
    } $peak $final $peak $final $ring $final]
}

# A short landing at 220 us on a 25 mA output: the current jumps to peak
# mA at 221 us and decays to final with a 1 us time constant.
proc landing_record {path peak final} {
    record $path "time input_ma" 0.1e-6 250e-6 [format {
        if {$t < 220e-6 - 1e-12} {
            list $t 25.0
        } elseif {$t < 221e-6} {
            list $t [expr {25.0 + (%s - 25.0) * ($t - 220e-6) / 1e-6}]
        } else {
            list $t [expr {%s + (%s - %s) * exp(-($t - 221e-6) / 1e-6)}]
        }
    } $peak $final $peak $final]
}

# 25 mA start reaching 1.2 V at 120 us, a dip from 250 to 292 us, VOUT down
# to 1.0 V and back at 1.21 V peak, settled 20 us after VIN returns.
proc load_dip_record {path} {
    record $path "time v(vout) input_ma vsg vsd v(vin)" 1e-6 400e-6 {
        if {$t < 10e-6} {
            set vin [expr {1.8 * $t / 10e-6}]
        } elseif {$t < 250e-6} {
            set vin 1.8
        } elseif {$t < 251e-6} {
            set vin [expr {1.8 - 0.8 * ($t - 250e-6) / 1e-6}]
        } elseif {$t < 291e-6} {
            set vin 1.0
        } elseif {$t < 292e-6} {
            set vin [expr {1.0 + 0.8 * ($t - 291e-6) / 1e-6}]
        } else {
            set vin 1.8
        }
        if {$t < 250e-6} {
            set vout [ramp_vout $t 120e-6]
        } elseif {$t < 291e-6} {
            set vout [expr {1.2 - 0.2 * ($t - 250e-6) / 41e-6}]
        } elseif {$t < 301e-6} {
            set vout [expr {1.0 + 0.21 * ($t - 291e-6) / 10e-6}]
        } elseif {$t < 311e-6} {
            set vout [expr {1.21 - 0.01 * ($t - 301e-6) / 10e-6}]
        } else {
            set vout 1.2
        }
        set current [expr {abs($t - 292e-6) < 1e-9 ? 110.0 : 25.0}]
        list $t $vout $current 1.1 0.6 $vin
    }
}

proc startup_folder {name low high} {
    set folder [makeDirectory $name]
    start_record [file join $folder start_low.dat] {*}$low
    start_record [file join $folder start_high.dat] {*}$high
    start_record [file join $folder fast_ramp.dat] 90e-6 130.0 1.5 3.3
    load_dip_record [file join $folder load_dip.dat]
    start_record [file join $folder load_high.dat] 130e-6 95.0 1.6 3.3
    short_record [file join $folder short_low.dat] 90.0 70.0 0.0
    short_record [file join $folder short_high.dat] 120.0 95.0 0.0
    landing_record [file join $folder short_on_low.dat] 300.0 70.0
    landing_record [file join $folder short_on_high.dat] 400.0 90.0
    return $folder
}

# ----------------------------------------------------------------------------
# Starts: the slower supply and the largest peaks win in either order
# ----------------------------------------------------------------------------

test startup-known {settle, peaks and limit of a known set of records} -body {
    set folder [startup_folder startup_known {100e-6 80.0 1.3 1.8} {60e-6 120.0 2.0 3.3}]
    set figures [figures startup $folder]
    list [near [dict get $figures settle_us] 98.0 0.01] \
         [near [dict get $figures start_low_settle_us] 98.0 0.01] \
         [near [dict get $figures start_high_settle_us] 58.8 0.01] \
         [near [dict get $figures fast_ramp_settle_us] 88.2 0.01] \
         [near [dict get $figures input_peak_ma] 130.0 1e-6] \
         [near [dict get $figures vout_peak_v] 1.21 1e-6] \
         [near [dict get $figures pass_vsg_peak_v] 2.0 1e-6] \
         [near [dict get $figures pass_vsd_peak_v] 3.3 1e-6] \
         [near [dict get $figures load_low_settle_us] 117.6 0.01] \
         [near [dict get $figures load_high_settle_us] 127.4 0.01] \
         [near [dict get $figures load_settle_us] 127.4 0.01] \
         [near [dict get $figures recovery_input_peak_ma] 110.0 1e-6] \
         [near [dict get $figures recovery_vout_peak_v] 1.21 1e-6] \
         [near [dict get $figures limit_ma] 95.0 0.01] \
         [near [dict get $figures limit_low_ma] 70.0 0.01] \
         [near [dict get $figures short_peak_ma] 120.0 1e-6] \
         [near [dict get $figures short_undershoot_pct] 0.0 1e-6]
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test startup-order {the same starts on the other supplies give the same worst} -body {
    set folder [startup_folder startup_order {60e-6 120.0 2.0 3.3} {100e-6 80.0 1.3 1.8}]
    set figures [figures startup $folder]
    list [near [dict get $figures settle_us] 98.0 0.01] \
         [near [dict get $figures pass_vsg_peak_v] 2.0 1e-6] \
         [near [dict get $figures pass_vsd_peak_v] 3.3 1e-6]
} -result {1 1 1}

test startup-load-slower {the slower 25 mA start is judged, on either supply} -body {
    set folder [startup_folder startup_load {100e-6 80.0 1.3 1.8} {60e-6 120.0 2.0 3.3}]
    start_record [file join $folder load_high.dat] 80e-6 95.0 1.6 3.3
    # the 1.8 V start with its dip reaches the band at 117.6 us
    near [dict get [figures startup $folder] load_settle_us] 117.6 0.01
} -result 1

test startup-recovery-time {the recovery is timed from VIN's return, not from zero} -body {
    set folder [startup_folder startup_recovery {100e-6 80.0 1.3 1.8} {60e-6 120.0 2.0 3.3}]
    set value [dict get [figures startup $folder] recovery_settle_us]
    # VOUT enters the band at 1.176 V, 8.38 us after 291 us, VIN crosses
    # 1.4 V at 291.5 us
    near $value 7.881 0.01
} -result 1

test startup-ringing {a ringing limit reads its undershoot, larger on either supply} -body {
    set folder [startup_folder startup_ring {100e-6 80.0 1.3 1.8} {60e-6 120.0 2.0 3.3}]
    short_record [file join $folder short_high.dat] 120.0 95.0 0.3
    set high [dict get [figures startup $folder] short_undershoot_pct]
    short_record [file join $folder short_high.dat] 120.0 95.0 0.0
    short_record [file join $folder short_low.dat] 120.0 95.0 0.3
    set low [dict get [figures startup $folder] short_undershoot_pct]
    # the deepest trough, near 1.1 us after the peak, is 14 % of 95 mA
    list [expr {$high > 10.0 && $high < 20.0}] [near $low $high 1e-9]
} -result {1 1}

test startup-landing {a short landing on the output reads its peak and the time to its limit} -body {
    set folder [startup_folder startup_landing {100e-6 80.0 1.3 1.8} {60e-6 120.0 2.0 3.3}]
    set figures [figures startup $folder]
    # 90 + 310 exp(-x) enters 90 +- 4.5 mA at x = ln(310 / 4.5) = 4.232 us
    # after 221 us; 70 + 230 exp(-x) enters 70 +- 3.5 mA at x = 4.185 us
    list [near [dict get $figures short_on_peak_ma] 400.0 1e-6] \
         [near [dict get $figures short_on_high_peak_ma] 400.0 1e-6] \
         [near [dict get $figures short_on_low_peak_ma] 300.0 1e-6] \
         [near [dict get $figures short_on_high_limit_us] 5.232 0.02] \
         [near [dict get $figures short_on_low_limit_us] 5.185 0.02] \
         [near [dict get $figures short_on_limit_us] 5.232 0.02]
} -result {1 1 1 1 1 1}

test startup-landing-order {the larger landing peak wins on either supply} -body {
    set folder [startup_folder startup_landing_order {100e-6 80.0 1.3 1.8} {60e-6 120.0 2.0 3.3}]
    landing_record [file join $folder short_on_low.dat] 400.0 90.0
    landing_record [file join $folder short_on_high.dat] 300.0 70.0
    set figures [figures startup $folder]
    list [near [dict get $figures short_on_peak_ma] 400.0 1e-6] \
         [near [dict get $figures short_on_limit_us] 5.232 0.02]
} -result {1 1}

test startup-landing-early {a landing record that ends before the short fails} -body {
    set folder [startup_folder startup_landing_early {100e-6 80.0 1.3 1.8} {60e-6 120.0 2.0 3.3}]
    record [file join $folder short_on_high.dat] "time input_ma" 1e-6 200e-6 {list $t 25.0}
    figures startup $folder
} -returnCodes error -match glob -result {*holds no samples from 220e-6*}

test startup-unsettled {a start that never reaches the band fails} -body {
    set folder [startup_folder startup_unsettled {100e-6 80.0 1.3 1.8} {60e-6 120.0 2.0 3.3}]
    record [file join $folder start_high.dat] "time v(vout) input_ma vsg vsd" 1e-6 250e-6 {
        list $t 0.6 40.0 1.0 1.0
    }
    figures startup $folder
} -returnCodes error -match glob -result {*settle*}

test startup-no-return {a dip record whose VIN never returns fails} -body {
    set folder [startup_folder startup_no_return {100e-6 80.0 1.3 1.8} {60e-6 120.0 2.0 3.3}]
    record [file join $folder load_dip.dat] "time v(vout) input_ma vsg vsd v(vin)" 1e-6 400e-6 {
        list $t [ramp_vout $t 120e-6] 25.0 1.1 0.6 [expr {$t < 10e-6 ? 0.18e6 * $t : $t < 250e-6 ? 1.8 : 1.0}]
    }
    figures startup $folder
} -returnCodes error -match glob -result {*never returns*}

test startup-no-dip {a dip record whose VIN never falls fails} -body {
    set folder [startup_folder startup_no_dip {100e-6 80.0 1.3 1.8} {60e-6 120.0 2.0 3.3}]
    record [file join $folder load_dip.dat] "time v(vout) input_ma vsg vsd v(vin)" 1e-6 400e-6 {
        list $t [ramp_vout $t 120e-6] 25.0 1.1 0.6 [expr {$t < 10e-6 ? 0.18e6 * $t : 1.8}]
    }
    figures startup $folder
} -returnCodes error -match glob -result {*never falls*}

test startup-missing {a missing short record fails} -body {
    set folder [startup_folder startup_missing {100e-6 80.0 1.3 1.8} {60e-6 120.0 2.0 3.3}]
    file delete [file join $folder short_low.dat]
    figures startup $folder
} -returnCodes error -match glob -result {*missing*}

test startup-load-missing {a missing 25 mA start at 3.3 V fails} -body {
    set folder [startup_folder startup_load_missing {100e-6 80.0 1.3 1.8} {60e-6 120.0 2.0 3.3}]
    file delete [file join $folder load_high.dat]
    figures startup $folder
} -returnCodes error -match glob -result {*missing*}

test startup-garbled {a garbled start record fails} -body {
    set folder [startup_folder startup_garbled {100e-6 80.0 1.3 1.8} {60e-6 120.0 2.0 3.3}]
    set handle [open [file join $folder start_low.dat] a]
    puts $handle "2.51e-4 1.2x 40.0 1.0 1.0"
    close $handle
    figures startup $folder
} -returnCodes error -match glob -result {*not a number*}

# ----------------------------------------------------------------------------
# Bias start-up
# ----------------------------------------------------------------------------

proc bias_record {path final tau} {
    record $path "time ib_sa" 0.1e-6 40e-6 [format {
        list $t [expr {$t < 2e-6 ? 0.0 : %s * (1.0 - exp(-($t - 2e-6) / %s))}]
    } $final $tau]
}

test bias-known {10 uA with a 1 us time constant settles 3 us after it starts} -body {
    set folder [makeDirectory bias_known]
    bias_record [file join $folder bias_startup.dat] 10e-6 1e-6
    set figures [figures bias_startup $folder]
    list [near [dict get $figures ib_sa_final_ua] 10.0 1e-3] \
         [near [dict get $figures settle_us] 5.0 0.01]
} -result {1 1}

test bias-flat {a flat record of 2 pA reads 2e-6 uA, far below any window} -body {
    set folder [makeDirectory bias_flat]
    record [file join $folder bias_startup.dat] "time ib_sa" 0.1e-6 40e-6 {list $t 2e-12}
    near [dict get [figures bias_startup $folder] ib_sa_final_ua] 2e-6 1e-9
} -result 1

test bias-negative {a bias current that ends negative fails} -body {
    set folder [makeDirectory bias_negative]
    bias_record [file join $folder bias_startup.dat] -10e-6 1e-6
    figures bias_startup $folder
} -returnCodes error -match glob -result {*ends at*}

test bias-missing {a missing bias record fails} -body {
    figures bias_startup [makeDirectory bias_missing]
} -returnCodes error -match glob -result {*missing*}

cleanupTests
