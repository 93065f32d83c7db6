# ============================================================================
# post.tcl  Bench figures from the records each deck writes
# ============================================================================
# Run as `tclsh benches/post.tcl BENCH` after a deck, in the deck's run
# folder ($SIGNOFF_DIR) or in the folder given as a second argument.

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval post {
    variable target 1.2
    # short_at of the startup deck's landing runs
    variable short_on_at 220e-6
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc post::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set: run this bench through signoff"
    }
    return $::env($name)
}

# Reads `name = value` lines written by ngspice print, in order, as a flat
# list of names and values. Every line must parse.
proc post::pairs {path} {
    if {![file readable $path]} {
        error "record $path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set result {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} continue
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value]
                || ![string is double -strict $value]
                || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            error "record $path line $number is not 'name = number': $line"
        }
        lappend result $name $value
    }
    return $result
}

# The same record as a dict, the last value of a name winning.
proc post::values {path} {
    return [dict create {*}[pairs $path]]
}

proc post::need {record names} {
    set result {}
    foreach name $names {
        if {![dict exists $record $name]} {
            error "record holds no $name"
        }
        lappend result [dict get $record $name]
    }
    return $result
}

# Every operating point a deck works from must be the regulated state: a
# settling run that stopped early leaves the soft-start low or VOUT off.
proc post::operating_point {folder bench} {
    variable target
    set path [file join $folder $bench.op]
    set points 0
    foreach {vout_name vout ramp_name ramp} [pairs $path] {
        if {$vout_name ne "v(vout)" || $ramp_name ne "v(xdut.xopen.ramp)"} {
            error "record $path is not pairs of VOUT and RAMP lines"
        }
        if {abs($vout - $target) > 0.02 * $target || $ramp < 0.9} {
            error "operating point is not the regulated state: VOUT $vout V, RAMP $ramp V"
        }
        incr points
    }
    if {$points == 0} {
        error "record $path holds no operating point"
    }
}

proc post::highest {values} {
    set negated {}
    foreach value $values { lappend negated [expr {-$value}] }
    return [expr {-[measure::lowest $negated]}]
}

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

# VOUT at each end of VIN; the row takes the larger error.
proc post::function {folder} {
    variable target
    set errors {}
    set count 0
    foreach {level_name level vout_name vout} [pairs [file join $folder function.rec]] {
        if {$level_name ne "vin_level" || $vout_name ne "vout_mean"} {
            error "record $folder/function.rec is not pairs of vin_level and vout_mean"
        }
        set label [string map {. p} [format %g $level]]
        measure::figure vout_${label}v_v $vout
        lappend errors [expr {abs([measure::error_pct $vout $target])}]
        incr count
    }
    if {$count != 2} {
        error "record $folder/function.rec holds $count supplies, not 2"
    }
    measure::figure vout_error_pct [post::highest $errors]
}

# Supply current at no load, judged only in the regulated state: a dead
# regulator draws less than a working one.
proc post::iq {folder} {
    variable target
    lassign [need [values [file join $folder iq.rec]] {supply_current vout_idle}] current vout
    if {abs($vout - $target) > 0.02 * $target} {
        error "VOUT is $vout V at no load, not within 2 % of $target V"
    }
    measure::figure vout_idle_v $vout
    measure::figure iq_ua [expr {-1e6 * $current}]
}

proc post::regulation {folder} {
    operating_point $folder regulation
    variable target
    set table [measure::read_table [file join $folder regulation.dat] \
        {i-sweep v(vout) v(vin) v(xdut.g) v(xdut.xopen.ve) v(xdut.xopen.xerror.vcm)}]
    set errors {}
    set offsets {}
    set vsg {}
    set vsd {}
    foreach vout [dict get $table v(vout)] vin [dict get $table v(vin)] \
            gate [dict get $table v(xdut.g)] ve [dict get $table v(xdut.xopen.ve)] \
            vcm [dict get $table v(xdut.xopen.xerror.vcm)] {
        lappend errors [measure::error_pct $vout $target]
        lappend offsets [expr {1000.0 * ($ve - $vcm)}]
        lappend vsg [expr {$vin - $gate}]
        lappend vsd [expr {$vin - $vout}]
    }
    set loads [dict get $table i-sweep]
    set light [lsearch -exact $loads [measure::lowest $loads]]
    measure::figure vout_error_pct [measure::farthest $errors]
    measure::figure vin_minus_vg_light_mv [expr {1000.0 * [lindex $vsg $light]}]
    measure::figure ve_minus_vcm_mv [measure::farthest $offsets]
    measure::figure pass_vsg_max_v [highest $vsg]
    measure::figure pass_vsd_max_v [highest $vsd]
}

proc post::load_step {folder} {
    operating_point $folder load_step
    set record [values [file join $folder load_step.rec]]
    lassign [need $record {up_before up_min up_max down_before down_min down_max}] \
        up_before up_min up_max down_before down_min down_max
    set deviations [list \
        [measure::distance $up_min $up_before] [measure::distance $up_max $up_before] \
        [measure::distance $down_min $down_before] [measure::distance $down_max $down_before]]
    measure::figure undershoot_mv [expr {1000.0 * ($up_before - $up_min)}]
    measure::figure overshoot_mv [expr {1000.0 * ($down_max - $down_before)}]
    measure::figure deviation_mv [expr {1000.0 * [highest $deviations]}]
}

proc post::psr {folder} {
    operating_point $folder psr
    set record [values [file join $folder psr.rec]]
    lassign [need $record {ac_vin_1mhz ac_vout_1mhz ac_vin_10mhz ac_vout_10mhz
        ac_g_phase_1mhz ac_g_ratio_1mhz ac_input_1mhz tran_t0_1mhz tran_t0_10mhz}] \
        vin1 vout1 vin10 vout10 gate_phase gate_ratio input t0_1 t0_10

    set ac_1 [expr {20.0 * log10($vin1 / $vout1)}]
    set ac_10 [expr {20.0 * log10($vin10 / $vout10)}]

    set table [measure::read_table [file join $folder psr_1mhz.dat] {time v(vin) v(vout)}]
    set tran_1 [measure::psr_db [dict get $table time] [dict get $table v(vin)] \
        [dict get $table v(vout)] 1e6 $t0_1 10]
    set table [measure::read_table [file join $folder psr_10mhz.dat] {time v(vin) v(vout)}]
    set tran_10 [measure::psr_db [dict get $table time] [dict get $table v(vin)] \
        [dict get $table v(vout)] 1e7 $t0_10 10]

    measure::figure psr_1mhz_db $tran_1
    measure::figure psr_10mhz_db $tran_10
    measure::figure psr_ac_1mhz_db $ac_1
    measure::figure psr_ac_10mhz_db $ac_10
    measure::figure psr_crosscheck_db [measure::distance $tran_1 $ac_1]
    measure::figure gate_ratio_1mhz $gate_ratio
    measure::figure gate_phase_1mhz_deg $gate_phase
    measure::figure ea_input_coupling_db [expr {20.0 * log10($input)}]
}

# Supply rejection from .ac with the feed-forward input live and held. The
# held run must show its input still and the live run its input moving.
proc post::psr_ac {folder} {
    operating_point $folder psr_ac
    set record [values [file join $folder psr_ac.rec]]
    foreach feed {live held} {
        lassign [need $record [list ${feed}_vin_1mhz ${feed}_vout_1mhz ${feed}_vin_10mhz \
            ${feed}_vout_10mhz ${feed}_gate_ratio_1mhz ${feed}_gate_phase_1mhz \
            ${feed}_gate_ratio_10mhz ${feed}_gate_phase_10mhz ${feed}_feed_1mhz]] \
            vin1 vout1 vin10 vout10 gate_ratio_1 gate_phase_1 gate_ratio gate_phase feed_size
        if {$feed eq "live" && abs($feed_size - 1.0) > 0.01} {
            error "feed-forward input moves $feed_size of VIN in the live run"
        }
        if {$feed eq "held" && $feed_size > 1e-6} {
            error "feed-forward input moves $feed_size of VIN in the held run"
        }
        measure::figure psr_${feed}_1mhz_db [expr {20.0 * log10($vin1 / $vout1)}]
        measure::figure psr_${feed}_10mhz_db [expr {20.0 * log10($vin10 / $vout10)}]
        measure::figure gate_ratio_${feed}_1mhz $gate_ratio_1
        measure::figure gate_phase_${feed}_1mhz_deg $gate_phase_1
        measure::figure gate_ratio_${feed}_10mhz $gate_ratio
        measure::figure gate_phase_${feed}_10mhz_deg $gate_phase
    }
}

# Supply rejection at 1 MHz with 1, 3 and 10 fF from VIN onto FB, the
# reference gate and VE, and one transient against its .ac figure.
proc post::psr_coupling {folder} {
    operating_point $folder psr_coupling
    set record [values [file join $folder psr_coupling.rec]]
    lassign [need $record {none_1mhz tran_t0}] none t0
    measure::figure psr_none_db [expr {20.0 * log10($none)}]
    foreach net {fb vrefg ve} {
        foreach size {1 3 10} {
            lassign [need $record [list ${net}_${size}ff_1mhz]] ratio
            measure::figure psr_${net}_${size}ff_db [expr {20.0 * log10($ratio)}]
        }
    }

    lassign [need $record {fb_10ff_1mhz}] ratio
    set ac [expr {20.0 * log10($ratio)}]
    set table [measure::read_table [file join $folder psr_coupling_tran.dat] {time v(vin) v(vout)}]
    set tran [measure::psr_db [dict get $table time] [dict get $table v(vin)] \
        [dict get $table v(vout)] 1e6 $t0 10]
    measure::figure psr_fb_10ff_tran_db $tran
    measure::figure crosscheck_db [measure::distance $tran $ac]
}

# Load as the decks spell it, and as a figure name spells it
# The model fitted from this run's block responses, its PSR at 1 MHz in
# Icarus, and the transistors' own at the same point. The record
# model_psr.dat holds both .ac curves for the datasheet.
proc post::model {folder} {
    variable root
    uplevel #0 [list source [file join $root model model.tcl]]
    operating_point $folder model
    set blocks [model::blocks $folder]
    set frequencies [dict get $blocks frequencies]

    set sections {}
    set worst 0.0
    foreach name {pass_supply pass_gate pass_load forward summing supply_feed loop} {
        set fit [fit::block $frequencies [dict get $blocks $name]]
        dict set sections $name [fit::sections $fit]
        set worst [expr {max($worst, [dict get $fit error])}]
        puts [format "model: %-11s order %s, error %.4f" $name [dict get $fit order] [dict get $fit error]]
    }
    set levels [model::levels $folder [environment SIGNOFF_VDD] 25e-3 \
        [environment SIGNOFF_TEMP]]
    set params [file join $folder ortrip_model.params]
    model::write_params $params $levels $sections "the model bench run in $folder"

    set handle [open [file join $folder model_psr.dat] w]
    puts $handle "frequency model_db transistor_db"
    foreach frequency $frequencies closed [dict get $blocks closed] {
        set transfer [model::transfer $sections $frequency]
        puts $handle [format "%.6e %.4f %.4f" $frequency [expr {-20.0 * log10([fit::size $transfer])}] \
            [expr {-20.0 * log10([fit::size $closed])}]]
    }
    close $handle

    set table [measure::read_table [file join $folder psr_1mhz.dat] {time v(vin) v(vout)}]
    set transistors [measure::psr_db [dict get $table time] [dict get $table v(vin)] \
        [dict get $table v(vout)] 1e6 10e-6 10]
    set own [model::psr_db $folder $params $levels 1e6]
    measure::figure model_psr_1mhz_db $own
    measure::figure transistor_psr_1mhz_db $transistors
    measure::figure psr_error_db [measure::distance $own $transistors]
    measure::figure fit_error_worst $worst
}

proc post::load_name {load} {
    return [string map {. p} $load]a
}

proc post::stb_loop {folder} {
    operating_point $folder stb_loop
    set margins {}
    foreach load {0.1m 1m 10m 25m} {
        lassign [measure::tian_record [file join $folder loop_$load.dat] loop] f re im
        set load [load_name $load]
        lassign [measure::phase_margin $f $re $im] margin crossing
        measure::figure pm_${load}_deg $margin
        measure::figure crossing_${load}_khz [expr {$crossing / 1e3}]
        lappend margins $margin
    }
    measure::figure pm_deg [measure::lowest $margins]
}

proc post::stb_amps {folder} {
    operating_point $folder stb_amps
    set lowest {}
    foreach amplifier {sum ff} {
        set margins {}
        foreach load {0.1m 25m} {
            lassign [measure::tian_record [file join $folder ${amplifier}_$load.dat] loop] f re im
            set load [load_name $load]
            lassign [measure::phase_margin $f $re $im] margin crossing
            measure::figure pm_${amplifier}_${load}_deg $margin
            measure::figure crossing_${amplifier}_${load}_mhz [expr {$crossing / 1e6}]
            lappend margins $margin
        }
        measure::figure pm_${amplifier}_deg [measure::lowest $margins]
        lappend lowest [measure::lowest $margins]
    }
    measure::figure pm_min_deg [measure::lowest $lowest]
}

# Start-up records: the 10 us starts at both ends of VIN, the 1 us ramp, the
# 25 mA start with its dip at 1.8 V and the 25 mA start at 3.3 V, each as
# time, VOUT, VIN current, VSG and VSD.
proc post::startup {folder} {
    variable target
    variable short_on_at
    set band [expr {0.02 * $target}]
    set columns {time v(vout) input_ma vsg vsd}

    set settles {}
    set inputs {}
    set outputs {}
    set vsgs {}
    set vsds {}
    foreach run {start_low start_high fast_ramp load_high} {
        set table [measure::read_table [file join $folder $run.dat] $columns]
        set times [dict get $table time]
        set vout [dict get $table v(vout)]
        set settle($run) [measure::settle_time $times $vout $target $band]
        measure::figure ${run}_settle_us [expr {$settle($run) * 1e6}]
        if {$run in {start_low start_high}} {
            lappend settles $settle($run)
        }
        lappend inputs [highest [dict get $table input_ma]]
        lappend outputs [highest $vout]
        lappend vsgs [highest [dict get $table vsg]]
        lappend vsds [highest [dict get $table vsd]]
    }

    # the 25 mA start ends where VIN leaves 1.7 V, the recovery begins where
    # it last rises through 1.4 V
    set table [measure::read_table [file join $folder load_dip.dat] [linsert $columns end v(vin)]]
    set times [dict get $table time]
    set vout [dict get $table v(vout)]
    set vin [dict get $table v(vin)]
    set dip [first_fall $times $vin 1.7]
    set back [last_rise $times $vin 1.4]
    if {$back <= $dip} {
        error "VIN never returns from its dip"
    }
    lassign [window $times $vout 0 $dip] start_times start_vout
    set load_low [measure::settle_time $start_times $start_vout $target $band]
    measure::figure load_low_settle_us [expr {$load_low * 1e6}]
    lassign [window $times $vout $back inf] recovery_times recovery_vout
    set recovery [measure::settle_time $recovery_times $recovery_vout $target $band]
    measure::figure recovery_settle_us [expr {($recovery - $back) * 1e6}]
    lassign [window $times [dict get $table input_ma] $back inf] unused recovery_input
    measure::figure recovery_input_peak_ma [highest $recovery_input]
    measure::figure recovery_vout_peak_v [highest $recovery_vout]
    lappend inputs [highest [dict get $table input_ma]]
    lappend outputs [highest $vout]
    lappend vsgs [highest [dict get $table vsg]]
    lappend vsds [highest [dict get $table vsd]]

    # the slower of the two 25 mA starts is judged
    measure::figure load_settle_us [expr {max($load_low, $settle(load_high)) * 1e6}]

    measure::figure settle_us [expr {[highest $settles] * 1e6}]
    measure::figure input_peak_ma [highest $inputs]
    measure::figure vout_peak_v [highest $outputs]
    measure::figure pass_vsg_peak_v [highest $vsgs]
    measure::figure pass_vsd_peak_v [highest $vsds]

    # shorted VOUT: the limited current, its peak and any ringing
    set undershoots {}
    set peaks {}
    foreach {run name} {short_low limit_low_ma short_high limit_ma} {
        set table [measure::read_table [file join $folder $run.dat] {time input_ma}]
        set current [dict get $table input_ma]
        set final [tail_mean $current]
        measure::figure $name $final
        measure::figure ${run}_settle_us [expr {1e6 * [measure::settle_time \
            [dict get $table time] $current $final [expr {0.05 * $final}]]}]
        lappend peaks [highest $current]
        lappend undershoots [undershoot_pct $current $final]
    }
    measure::figure short_peak_ma [highest $peaks]
    measure::figure short_undershoot_pct [highest $undershoots]

    # a short landing on the regulated output: the peak VIN current after
    # it lands, and the time until the current stays within 5 % of its limit
    set landing_peaks {}
    set landing_times {}
    foreach run {short_on_low short_on_high} {
        set table [measure::read_table [file join $folder $run.dat] {time input_ma}]
        lassign [window [dict get $table time] [dict get $table input_ma] $short_on_at inf] times current
        if {[llength $times] < 10} {
            error "$run.dat ends before the short lands"
        }
        set final [tail_mean $current]
        set peak [highest $current]
        set limit_time [expr {1e6 * ([measure::settle_time $times $current $final \
            [expr {0.05 * $final}]] - $short_on_at)}]
        measure::figure ${run}_peak_ma $peak
        measure::figure ${run}_limit_us $limit_time
        lappend landing_peaks $peak
        lappend landing_times $limit_time
    }
    measure::figure short_on_peak_ma [highest $landing_peaks]
    measure::figure short_on_limit_us [highest $landing_times]
}

proc post::bias_startup {folder} {
    set table [measure::read_table [file join $folder bias_startup.dat] {time ib_sa}]
    set currents [dict get $table ib_sa]
    set final [lindex $currents end]
    if {$final <= 0} {
        error "bias current ends at $final A"
    }
    set settle [measure::settle_time [dict get $table time] $currents $final [expr {0.05 * $final}]]
    measure::figure ib_sa_final_ua [expr {$final * 1e6}]
    measure::figure settle_us [expr {$settle * 1e6}]
}

# Time at which values first fall through level.
proc post::first_fall {times values level} {
    for {set k 1} {$k < [llength $values]} {incr k} {
        if {[lindex $values [expr {$k - 1}]] >= $level && [lindex $values $k] < $level} {
            return [lindex $times $k]
        }
    }
    error "the record never falls through $level"
}

# Time at which values last rise through level, interpolated.
proc post::last_rise {times values level} {
    set result {}
    for {set k 1} {$k < [llength $values]} {incr k} {
        set before [lindex $values [expr {$k - 1}]]
        set after [lindex $values $k]
        if {$before < $level && $after >= $level} {
            set t0 [lindex $times [expr {$k - 1}]]
            set t1 [lindex $times $k]
            set result [expr {$t0 + ($t1 - $t0) * ($level - $before) / ($after - $before)}]
        }
    }
    if {$result eq ""} {
        error "the record never rises through $level"
    }
    return $result
}

# The samples with from <= time < to, as {times values}.
proc post::window {times values from to} {
    set kept_times {}
    set kept_values {}
    foreach time $times value $values {
        if {$time >= $from && $time < $to} {
            lappend kept_times $time
            lappend kept_values $value
        }
    }
    if {[llength $kept_times] < 2} {
        error "the record holds no samples from $from to $to s"
    }
    return [list $kept_times $kept_values]
}

# Mean of the last tenth of a record, its settled value.
proc post::tail_mean {values} {
    set count [llength $values]
    if {$count < 10} {
        error "a record of $count samples has no settled tail"
    }
    set tail [lrange $values [expr {$count - $count / 10}] end]
    return [expr {[::tcl::mathop::+ {*}$tail] / double([llength $tail])}]
}

# Deepest fall below final after the peak, in percent of final. A limit
# loop that settles from above without ringing gives 0.
proc post::undershoot_pct {values final} {
    if {$final <= 0} {
        error "undershoot: final value $final is not positive"
    }
    set peak 0
    for {set k 1} {$k < [llength $values]} {incr k} {
        if {[lindex $values $k] > [lindex $values $peak]} { set peak $k }
    }
    set after [lrange $values $peak end]
    set deepest [measure::lowest $after]
    return [expr {max(0.0, 100.0 * ($final - $deepest) / $final)}]
}

# ----------------------------------------------------------------------------
# Entry
# ----------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv bench folder
    if {$folder eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)]} {
            puts stderr "post: no folder given and SIGNOFF_DIR is not set"
            exit 1
        }
        set folder $::env(SIGNOFF_DIR)
    }
    if {[info commands post::$bench] eq ""} {
        puts stderr "post: no bench $bench"
        exit 1
    }
    measure::run { post::$bench $folder }
}
