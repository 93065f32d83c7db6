# ============================================================================
# run.tcl  Bench deck run from a settled operating point
# ============================================================================
# Usage: tclsh benches/run.tcl BENCH LOADS [PARAM=VALUE ...] [-- PARAM=VALUE ...]
#
# Newton reaches this regulator's operating point only from close by, and a
# hint written for the schematic names nets that extraction renames. So the
# circuit of benches/BENCH.spice, with the PARAM=VALUE overrides (a
# loop-breaking fixture made small, say), is first started for real: its
# supply source, which every deck names vsupply, rises from 0 to 3.3 V in a
# transient from rest at 0.1 mA and then falls to the corner's VDD, and the
# same transient steps an extra sink at VOUT to each heavier load of the
# comma-separated LOADS, given in rising order. Every node voltage it
# reaches becomes a .nodeset of the deck itself, picked by the parameter
# load, and the deck then runs as written. Parameters after -- (a board of
# another capacitor, say) hold in both runs. Run by signoff as a command
# bench, with $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR set.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here post.tcl]

namespace eval run {
    variable settle_time  260u
    variable settle_steps {200n 150n 100n}
    variable ramp_time    10u
    variable light_load   0.1m
    variable hold_time    50u
    variable edge_time    2u
    variable start_supply 3.3
    variable lower_time   200u
    variable lower_edge   20u
    variable pull_time    160u
    variable pull_current 0.4u
}

interp alias {} run::environment {} post::environment

proc run::read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc run::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# The deck's circuit and control lines, without its title and .end. The
# regulator's cells come from signoff's netlist, which the decks never include.
proc run::split_deck {path} {
    variable ::root
    set circuit {}
    set control {}
    set inside 0
    set text [string map [list {$ROOT} $root] [read_file $path]]
    if {[string first {$TEMP} $text] >= 0} {
        set text [string map [list {$TEMP} [environment SIGNOFF_TEMP]] $text]
    }
    set lines [split $text \n]
    foreach line [lrange $lines 1 end] {
        set word [string tolower [lindex [split [string trim $line]] 0]]
        if {$word eq ".control"} {
            set inside 1
        }
        if {$inside} {
            lappend control $line
        } elseif {$word ne ".end"} {
            lappend circuit $line
        }
        if {$word eq ".endc"} {
            set inside 0
        }
    }
    if {[llength $control] == 0} {
        error "$path has no control block"
    }
    return [list [join $circuit \n] [join $control \n]]
}

proc run::deck_head {title} {
    return "* $title\n.include \"[environment SIGNOFF_HEADER]\"\n.include \"[environment SIGNOFF_NETLIST]\"\n"
}

# Lines of an ngspice log that make its results worthless, the quiet
# fallbacks of the operating point included.
proc run::check_log {path} {
    set faults {}
    foreach line [split [read_file $path] \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b|error:|aborted|interrupted|timestep too small|stepping failed|non-existent node|no such vector|singular matrix} $line]} {
            lappend faults [string trim $line]
        }
    }
    if {[llength $faults] > 0} {
        error "ngspice in [file tail $path]: [join [lrange $faults 0 2] {; }]"
    }
}

proc run::ngspice {folder deck} {
    set log [file rootname $deck].log
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        check_log [file join $folder $log]
        error "ngspice on $deck failed: $message"
    }
    check_log [file join $folder $log]
}

# A node inside one of the kit's subcircuits (a resistor's thermal node, a
# capacitor's inner plate), which upsets Newton when held.
proc run::kit_inner {node} {
    return [regexp {\.(dt|[0-9]+)$} $node]
}

# A SPICE number with its scale suffix (25m, 0.1m) as a plain number.
proc run::spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f)?$} $text -> number suffix]
            || ![string is double -strict $number]} {
        error "not a SPICE number: $text"
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scales [string tolower $suffix]]}]
}

# Node voltages of an ASCII raw file at the point where its scale equals
# value, the kit's subcircuit nodes (run::kit_inner) left out.
proc run::raw_point {path scale value} {
    # Tcl's regexp takes half a minute on a mixed greedy pattern over a raw
    # file of the whole circuit, so the sections are found as plain strings.
    set text [read_file $path]
    set names_at [string first "\nVariables:\n" $text]
    set values_at [string first "\nValues:\n" $text]
    if {![regexp {No\. Variables: (\d+)} $text -> count] || $names_at < 0 || $values_at < $names_at} {
        error "$path is no ASCII raw file"
    }
    set variables [string range $text [expr {$names_at + 12}] [expr {$values_at - 1}]]
    set values [string range $text [expr {$values_at + 9}] end]
    set names {}
    foreach line [split [string trim $variables] \n] {
        lappend names [lindex $line 1]
    }
    if {[lindex $names 0] ne $scale || [llength $names] != $count} {
        error "$path: the scale is not $scale"
    }
    set numbers [regexp -all -inline {\S+} $values]
    set width [expr {$count + 1}]
    if {[llength $numbers] % $width != 0} {
        error "$path is cut short"
    }
    for {set first 0} {$first < [llength $numbers]} {incr first $width} {
        set point [lrange $numbers [expr {$first + 1}] [expr {$first + $count}]]
        if {abs([lindex $point 0] - $value) > 1e-6 * abs($value)} continue
        set result {}
        foreach name $names number $point {
            if {[regexp {^v\(([^)#]+)\)$} $name -> node] && ![kit_inner $node]
                    && ![string match n.* $node]} {
                dict set result $node $number
            }
        }
        if {[dict size $result] < 10} {
            error "$path holds only [dict size $result] node voltages"
        }
        return $result
    }
    error "$path has no point at $scale = $value"
}

# The deck's circuit with its supply source, vsupply, given the waveform
# wave in place of its own; a ripple source in series with it stays as the
# deck sets it (none until the control block asks).
proc run::ramped_supply {circuit wave} {
    set lines {}
    set found 0
    foreach line [split $circuit \n] {
        if {[regexp -nocase {^\s*vsupply\s+(\S+)\s+(\S+)\s} "$line " -> plus minus]} {
            set line "vsupply $plus $minus pwl($wave)"
            incr found
        }
        lappend lines $line
    }
    if {$found != 1} {
        error "the deck has $found supply sources named vsupply, not one"
    }
    return [join $lines \n]
}

# One .nodeset for every node settled at all loads. With several loads the
# value is picked by the deck's parameter load, halfway between loads on a
# log scale, so `alterparam load` and `reset` move the start with it.
proc run::nodesets {loads settled} {
    set first [lindex $settled 0]
    set bounds {}
    set values {}
    foreach load $loads {
        lappend values [spice_number $load]
    }
    foreach low [lrange $values 0 end-1] high [lrange $values 1 end] {
        lappend bounds [format %.6g [expr {sqrt($low * $high)}]]
    }
    set lines {}
    foreach node [lsort [dict keys $first]] {
        set terms {}
        set missing 0
        foreach nodes $settled {
            if {![dict exists $nodes $node]} {
                set missing 1
            }
        }
        if {$missing} continue
        if {[llength $settled] == 1} {
            lappend lines ".nodeset v($node)=[dict get $first $node]"
            continue
        }
        set count [llength $settled]
        for {set index 0} {$index < $count} {incr index} {
            set window {}
            if {$index > 0} {
                lappend window "(load>=[lindex $bounds [expr {$index - 1}]])"
            }
            if {$index < $count - 1} {
                lappend window "(load<[lindex $bounds $index])"
            }
            lappend terms "[join $window *]*[dict get [lindex $settled $index] $node]"
        }
        lappend lines ".nodeset v($node)=\{[join $terms +]\}"
    }
    return [join $lines \n]
}

# The soft-start ramp climbs to VIN at about 6 mV/us once the start is
# over, and a Newton start from a ramp still short of VIN can fall into a
# false state with VOUT below zero. So once the start is over, a fixture
# in the settling run moves the ramp toward VIN at 0.1 V/us, either way,
# which is slow enough to leave the loop in its regulated state. The deck
# that makes the figures has no such fixture: it starts from the nodes
# this run reaches and checks that they are the regulated state.
proc run::ramp_pull {circuit} {
    variable pull_time
    variable pull_current
    set board {}
    foreach line [split $circuit \n] {
        if {[regexp -nocase {^\s*xboard\s} $line]} {
            lappend board [regexp -all -inline {\S+} $line]
        }
    }
    if {[llength $board] != 1} {
        error "the deck has [llength $board] boards named xboard, not one"
    }
    set vin [lindex $board 0 2]
    set ramp xdut.xopen.ramp
    set full [format %.6g [expr {[spice_number $pull_time] + 5e-6}]]
    set lines "vsettle_pull settle_pull 0 pwl(0 0 $pull_time 0 $full 1)\n"
    append lines [format "bsettle_pull %s %s i = %s * v(settle_pull) * tanh((v(%s) - v(%s)) / 0.05)\n" \
        $vin $ramp $pull_current $vin $ramp]
    return $lines
}

proc run::bench {bench loads overrides {shared {}}} {
    variable settle_time
    variable settle_steps
    variable ramp_time
    variable light_load
    variable hold_time
    variable edge_time
    variable start_supply
    variable lower_time
    variable lower_edge
    variable ::root
    set folder [environment SIGNOFF_DIR]
    lassign [split_deck [file join $root benches $bench.spice]] circuit control
    if {[llength $shared] > 0} {
        append circuit "\n.param [join $shared { }]\n"
    }
    set head [deck_head "ortrip $bench"]

    # A start into a heavy ideal sink is slow and may not settle, so the
    # circuit settles at the light load, and a transient that steps an extra
    # sink at VOUT up to each heavier load carries it there.
    set light [spice_number $light_load]
    set steps {}
    foreach load [lsort -real -unique [lmap load $loads {spice_number $load}]] {
        if {$load < $light} {
            error "load $load is below the settling load $light_load"
        }
        if {$load > $light} {
            lappend steps $load
        }
    }
    # The run keeps its points from one hold before the settling time, on a
    # grid of half a hold, so each load's point is a grid point.
    set settle_for [spice_number $settle_time]
    set hold [spice_number $hold_time]
    set edge [spice_number $edge_time]
    set first [expr {$settle_for - $hold}]
    # The regulator starts at 3.3 V, where the gate has headroom: at 1.8 V
    # the gate collapses part way up (design notes 8.13), an event that the
    # settling steps cannot follow. VIN then falls to the corner's VDD,
    # long before the settling time.
    set supply [spice_number [environment SIGNOFF_VDD]]
    set high [expr {max($supply, [spice_number $start_supply])}]
    set lower [spice_number $lower_time]
    set supply_wave [format "0 0 %s %.6g %.6g %.6g %.6g %.6g" $ramp_time $high $lower $high \
        [expr {$lower + [spice_number $lower_edge]}] $supply]
    set settle $head[ramped_supply $circuit $supply_wave]\n
    append settle [ramp_pull $circuit]
    if {[llength $overrides] > 0} {
        append settle ".param [join $overrides { }]\n"
    }
    set time $settle_for
    if {[llength $steps] > 0} {
        set wave "0 0"
        set level 0
        foreach load $steps {
            append wave [format " %.6g %.6g %.6g %.6g" $time $level \
                [expr {$time + $edge}] [expr {$load - $light}]]
            set level [expr {$load - $light}]
            set time [expr {$time + $hold}]
        }
        append settle "isettle vout 0 pwl($wave)\n"
    }
    append settle ".control\nalterparam load = $light_load\nreset\n"
    cd $folder

    # SG13G2's MOS stops a few settling runs in a thousand with a timestep
    # too small, where the VIN monitor snaps during the start; the same run
    # with shorter steps goes through. Any other fault ends the run.
    foreach step $settle_steps {
        set deck $settle
        append deck [format "tran %.6g %.6g %.6g %s uic\n" [expr {$hold / 2}] $time $first $step]
        append deck "linearize\nset filetype = ascii\nwrite settle.raw\n"
        append deck ".endc\n.end\n"
        write_file [file join $folder settle.sp] $deck
        if {![catch {ngspice $folder settle.sp} message]} break
        if {![string match -nocase "*timestep too small*" $message] || $step eq [lindex $settle_steps end]} {
            error $message
        }
        file rename -force [file join $folder settle.log] [file join $folder settle_$step.log]
    }

    # each load's nodes at the end of its hold
    set settled {}
    foreach load $loads {
        set value [spice_number $load]
        set index 0
        foreach step $steps {
            if {$value >= $step * (1 - 1e-9)} {
                incr index
            }
        }
        set nodes [raw_point [file join $folder settle.raw] time \
            [expr {$settle_for + $hold * $index}]]
        lappend settled [dict remove $nodes settle_pull]
    }
    write_file [file join $folder nodeset.spice] "[nodesets $loads $settled]\n"

    # the deck as written, from those nodes
    write_file [file join $folder bench.sp] \
        "$head$circuit\n.include nodeset.spice\n$control\n.end\n"
    ngspice $folder bench.sp
    post::$bench $folder
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set overrides [lassign $argv bench loads]
    set shared {}
    set split [lsearch -exact $overrides --]
    if {$split >= 0} {
        set shared [lrange $overrides [expr {$split + 1}] end]
        set overrides [lrange $overrides 0 [expr {$split - 1}]]
    }
    if {$bench eq "" || $loads eq "" || [info commands post::$bench] eq ""} {
        puts stderr "usage: tclsh benches/run.tcl BENCH LOADS \[PARAM=VALUE ...\] \[-- PARAM=VALUE ...\]"
        exit 1
    }
    measure::run { run::bench $bench [split $loads ,] $overrides $shared }
}
