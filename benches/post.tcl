# ============================================================================
# post.tcl  Bench figures from the records each deck writes
# ============================================================================
# Run as `tclsh benches/post.tcl BENCH` after a deck, in the deck's run
# folder ($SIGNOFF_DIR) or in the folder given as a second argument.

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval post {
    variable target 1.2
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
# pseudo-transient that stopped early leaves the soft-start low or VOUT off.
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

proc post::function {folder} {
    variable target
    lassign [need [values [file join $folder function.rec]] {vout_mean}] vout
    measure::figure vout_v $vout
    measure::figure vout_error_pct [expr {abs([measure::error_pct $vout $target])}]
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
        [dict get $table v(vout)] 1e7 $t0_10 20]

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
    }
}

proc post::startup {folder} {
    variable target
    set table [measure::read_table [file join $folder startup.dat] {time v(vout)}]
    set settle [measure::settle_time [dict get $table time] [dict get $table v(vout)] \
        $target [expr {0.02 * $target}]]
    measure::figure settle_us [expr {$settle * 1e6}]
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
