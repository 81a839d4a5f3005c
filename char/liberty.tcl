#------------------------------------------------------------------------
# liberty.tcl  NLDM characterisation of the cells in ngspice
#------------------------------------------------------------------------

# tclsh char/liberty.tcl jobs
# tclsh char/liberty.tcl makefile OUT_FILE
# tclsh char/liberty.tcl run CORNER CELL JOB
# tclsh char/liberty.tcl write CORNER OUT_FILE

namespace eval liberty {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # table indices: input slew 20-80 % in ns, output load in pF
    variable slews {0.03 0.08 0.2 0.45 1.0 2.0 4.0}
    variable loads {0.002 0.005 0.012 0.03 0.07 0.15 0.3}

    # pin capacitance edges at the FO4 point of INVX1, whose A pin is
    # 6.2 fF at tt and whose output slew into 4 x 6.2 fF is about 0.2 ns
    variable pin_slew 0.2
    variable pin_load 0.025

    # an output further than this fraction of vdd from its rail at the end
    # of a pin capacitance edge has not switched
    variable settled 0.1

    # the slew thresholds, so a rail-to-rail ramp lasts slew / 0.6
    variable slew_lower 0.2
    variable slew_upper 0.8

    # settling after an edge: a fixed part and a part per pF of load, ns
    variable settle_fixed 2.0
    variable settle_per_pf 150.0

    # settling of the supply and input charges, and how often an
    # unsettled window is lengthened before the job fails
    variable tail         0.01
    variable lengthenings 4

    # Largest time step of an arc trial, as a share of its first window.
    # Against 1/1000, 1/500 cut the NAND2X1 A job at tt from 22.7 to 9.1 s
    # of CPU and moved no delay by more than 0.16 %, no slew by more than
    # 0.44 % and no supply charge by more than 0.42 %. Rise energies, the
    # charge less the load's CV2, moved by about 1 % in the Liberty.
    variable arc_steps 500

    # netlists of signoff extract
    variable extracted [file join $root build extracted]

    # transient options as the sign-off re-simulation uses them
    variable options "klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"

    # Leakage runs at a low gmin, so that gmin does not swamp picoamperes.
    # The supply currents of an operating point carry a rounding residue of
    # up to about 3e-17 A, so an abstol of 1e-18 could not be met on TIEHI
    # at VNB 0, where every true current is smaller, and ngspice fell back
    # to a transient. A state whose power, of either sign, is within
    # leakage_floor times the sum of the supply voltages lies below that
    # resolution and is written as 0 W.
    variable leakage_options "gmin=1e-15 abstol=1e-17"
    variable leakage_floor   1e-16
}

source [file join $liberty::root tech template.tcl]
source [file join $liberty::root cells.tcl]
source [file join $liberty::root char logic.tcl]
source [file join $liberty::root char corners.tcl]
source [file join $liberty::root char spice.tcl]
source [file join $liberty::root char lefsize.tcl]
source [file join $liberty::root gen params.tcl]

proc liberty::fail {message} {
    puts stderr "liberty: $message"
    exit 1
}

#------------------------------------------------------------------------
# Cells, corners and jobs
#------------------------------------------------------------------------

proc liberty::corner {name} {
    variable root
    set found [corners::project $root]
    if {![dict exists $found $name]} {
        error "corner '$name' is not in the sign-off configuration; corners are [join [dict keys $found] {, }]"
    }
    return [dict get $found $name]
}

proc liberty::corner_names {} {
    variable root
    return [dict keys [corners::project $root]]
}

proc liberty::logic_cells {} {
    return [lmap cell [cells::names yes] {
        if {[cells::field $cell function] eq ""} continue
        set cell
    }]
}

proc liberty::outputs {cell} {
    return [cells::outputs $cell]
}

# the corner's settings that the supplies' levels name
proc liberty::settings {values} {
    return [list vdd [dict get $values vdd] vnb [dict get $values vnb]]
}

# one job per input pin, holding its arcs and energy, and one for the pins
proc liberty::jobs {} {
    set found {}
    foreach corner [liberty::corner_names] {
        foreach cell [liberty::logic_cells] {
            foreach pin [cells::inputs $cell] {
                lappend found [list $corner $cell $pin]
            }
            lappend found [list $corner $cell static]
        }
    }
    return $found
}

proc liberty::folder {corner cell job} {
    variable root
    return [file join $root build char $corner $cell $job]
}

# process, supply, temperature and tub bias, as in tubsmith_tt_3p30V_25C_m1p00VNB
proc liberty::lib_name {corner} {
    set values [liberty::corner $corner]
    set volts [string map {. p} [format %.2f [dict get $values vdd]]]
    set temp [expr {int(round([dict get $values temp]))}]
    set bias [string map {. p - m} [format %.2f [expr {[dict get $values vnb] + 0.0}]]]
    return "tubsmith_[dict get $values process]_${volts}V_[string map {- m} $temp]C_${bias}VNB"
}

#------------------------------------------------------------------------
# Decks
#------------------------------------------------------------------------

proc liberty::netlist {cell} {
    variable extracted
    set path [file join $extracted $cell.spice]
    if {![file readable $path]} {
        error "$path is missing; run signoff extract first"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)\$" $text -> ports]} {
        error "$path has no .subckt $cell"
    }
    return [list $path [string trim $ports]]
}

proc liberty::node {port} {
    return [string tolower $port]
}

proc liberty::models {process} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set library [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOShv.lib]
    if {![file readable $library]} {
        error "$library is missing"
    }
    return ".lib $library mos_$process"
}

# supplies and the cell, with every input on its own source
proc liberty::circuit {cell corner} {
    lassign [liberty::netlist $cell] path ports
    set values [liberty::corner $corner]
    set vdd [dict get $values vdd]
    set lines [list [liberty::models [dict get $values process]] ".include $path" \
        ".temp [dict get $values temp]"]
    foreach {node volts} [cells::supply_levels $cell [liberty::settings $values]] {
        lappend lines "v$node $node 0 $volts"
    }
    foreach pin [cells::inputs $cell] {
        lappend lines "v[liberty::node $pin] [liberty::node $pin] 0 pwl(0 0 1 0)"
    }
    foreach pin [liberty::outputs $cell] {
        lappend lines "cload_[liberty::node $pin] [liberty::node $pin] 0 1f"
    }
    lappend lines "xdut [join [lmap port $ports {liberty::node $port}]] $cell"
    foreach port $ports {
        if {[string toupper $port] ni [cells::field $cell ports]} {
            error "the netlist of $cell has a port $port that the cell list lacks"
        }
    }
    return $lines
}

# an input held at one level
proc liberty::hold {pin volts} {
    return "alter @v[liberty::node $pin]\[pwl\] = \[ 0 $volts 1 $volts \]"
}

# PWL of one edge: flat, a straight ramp over slew / 0.6, then flat
proc liberty::ramp {start duration from to stop} {
    set end [expr {$start + $duration}]
    return [format "0 %g %.6g %g %.6g %g %.6g %g" $from $start $from $end $to $stop $to]
}

proc liberty::duration {slew} {
    variable slew_lower
    variable slew_upper
    return [expr {$slew / ($slew_upper - $slew_lower)}]
}

proc liberty::settle {load} {
    variable settle_fixed
    variable settle_per_pf
    return [expr {$settle_fixed + $settle_per_pf * $load}]
}

# Write the deck, run ngspice in the folder and return the log. Any error
# line, a missing log or a non-zero exit fails the job.
proc liberty::simulate {folder title lines {name deck}} {
    global env
    file mkdir $folder
    set kit_init [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file readable $kit_init]} {
        error "$kit_init is missing"
    }
    file copy -force $kit_init [file join $folder .spiceinit]
    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts $channel "* $title"
    puts $channel [join $lines \n]
    puts $channel ".end"
    close $channel
    set env(PDK) ihp-sg13g2
    set env(OMP_NUM_THREADS) 1
    set log [file join $folder $name.log]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $name.sp > $name.log 2>@1}]
    cd $here
    if {![file exists $log]} {
        error "ngspice left no log in $folder"
    }
    set text [spice::read_text $log]
    if {[catch {spice::check_log $text 1} problem]} {
        error "$problem; see $log"
    }
    if {$status} {
        error "ngspice exited with an error; see $log"
    }
    return $text
}

# {tag {number ...}} of every line "tag n1 n2 ..." that a run echoed; any
# field that is no finite number fails
proc liberty::rows {text tag count} {
    set found {}
    foreach line [split $text \n] {
        if {[lindex $line 0] ne $tag} {
            continue
        }
        set fields [lrange $line 1 end]
        if {[llength $fields] != $count} {
            error "line '$line' has [llength $fields] fields, not $count"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [string tolower $field] in {nan inf -inf}} {
                error "line '$line' holds '$field', which is no number"
            }
        }
        lappend found $fields
    }
    return $found
}

#------------------------------------------------------------------------
# Windows
#------------------------------------------------------------------------

# Check point and stop of a trial window in s. Every pass doubles the
# settling time after the ramp, so the check point of one pass is the
# stop of the pass before.
proc liberty::window {start duration settle pass} {
    set extra [expr {$settle * 2 ** $pass}]
    set end [expr {$start + $duration}]
    return [list [format %.6g [expr {$end + $extra / 2.0}]] [format %.6g [expr {$end + $extra}]]]
}

# Charge through each source up to the stop and up to the check point,
# its current at each, and its charge off the final current counted
# without sign, echoed as "settle TRIAL CHECK STOP q i c k g ...".
proc liberty::settle_lines {trial sources check stop} {
    set late [expr {0.999 * $stop}]
    set lines {}
    set fields ""
    foreach source $sources {
        lappend lines \
            "meas tran q$source integ i($source) from=0 to=$stop" \
            "meas tran i$source find i($source) at=$late" \
            "meas tran c$source integ i($source) from=0 to=$check" \
            "meas tran k$source find i($source) at=$check" \
            "let a$source = abs(i($source) - (\$&i$source))" \
            "meas tran g$source integ a$source from=0 to=$stop"
        append fields " \$&q$source \$&i$source \$&c$source \$&k$source \$&g$source"
    }
    lappend lines "echo settle $trial $check $stop$fields"
    return $lines
}

# {source net moved gross} of each source of a settle row, in C: the
# charge over the window less its final current over the window, the
# change in that figure from the check point to the stop, and the charge
# counted without sign
proc liberty::tails {fields sources} {
    set count [expr {3 + 5 * [llength $sources]}]
    if {[llength $fields] != $count} {
        error "settle row '$fields' has [llength $fields] fields, not $count"
    }
    set check [lindex $fields 1]
    set stop [lindex $fields 2]
    set found {}
    set index 3
    foreach source $sources {
        lassign [lrange $fields $index [expr {$index + 4}]] charge current early early_current gross
        incr index 5
        set net [expr {$charge - $current * $stop}]
        set moved [expr {$net - ($early - $early_current * $check)}]
        lappend found [list $source $net $moved $gross]
    }
    return $found
}

# Sources of a settle row that had not settled. A source has settled when
# its charge up to the stop less its current there over that time, and
# the same figure taken at the check point, differ by at most `tail` (1 %)
# of the charge it moves over the whole window counted without sign. The
# net charge is not the scale because a VDD edge can net out to a few aC
# at 125 C while the leakage of a stacked node still drifts by more than
# 1 % of that.
proc liberty::unsettled {fields sources} {
    variable tail
    set late {}
    foreach entry [liberty::tails $fields $sources] {
        lassign $entry source net moved gross
        if {abs($moved) > $tail * $gross} {
            lappend late [format "%s moved %.3g C after %.4g ns, of %.3g C in all" \
                $source $moved [expr {[lindex $fields 1] * 1e9}] $gross]
        }
    }
    return $late
}

# lines of `text` whose first word is one of `tags`, by their second word
proc liberty::echoed {text tags} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\S+)\s+(\S+)} $line -> tag index] && $tag in $tags} {
            dict lappend found $index $line
        }
    }
    return $found
}

# Run the trials of `plan` and return {text found}: the log of the first
# pass and, for each trial number, the lines tagged `tags` that it echoed
# in the pass where its sources settled. `make` is a command that gives
# the deck lines of one trial dict at one pass, and the dict's sources
# are those whose charge must settle. Each later pass repeats only the
# unsettled trials, with a longer window, and `first` holds lines that the
# first pass alone runs.
proc liberty::run_trials {folder title head plan make tags {first {}}} {
    variable lengthenings
    file mkdir $folder
    foreach old [glob -nocomplain -directory $folder deck_*.sp deck_*.log] {
        file delete $old
    }

    set pending $plan
    set found [dict create]
    set opening ""

    # a cell without inputs has no trial, only the lines of the first pass
    if {![llength $plan]} {
        set lines [concat $head $first [list "quit" ".endc"]]
        return [list [liberty::simulate $folder "$title, pass 0" $lines deck] $found]
    }

    for {set pass 0} {$pass <= $lengthenings && [llength $pending]} {incr pass} {
        set lines $head
        foreach trial $pending {
            lappend lines {*}[{*}$make $trial $pass]
        }
        if {$pass == 0} {
            lappend lines {*}$first
        }
        lappend lines "quit" ".endc"
        set name [expr {$pass ? "deck_$pass" : "deck"}]
        set text [liberty::simulate $folder "$title, pass $pass" $lines $name]
        if {$pass == 0} {
            set opening $text
        }

        set log [file join $folder $name.log]
        set rows [liberty::rows $text settle [expr {3 + 5 * [llength [dict get [lindex $pending 0] sources]]}]]
        if {[llength $rows] != [llength $pending]} {
            error "ngspice reported [llength $rows] of [llength $pending] settle rows; see $log"
        }
        set echoes [liberty::echoed $text $tags]
        set next {}
        set reasons {}
        foreach row $rows trial $pending {
            set number [dict get $trial number]
            if {[lindex $row 0] != $number} {
                error "settle row [lindex $row 0] came back in place of $number; see $log"
            }
            set late [liberty::unsettled $row [dict get $trial sources]]
            if {[llength $late]} {
                lappend next $trial
                lappend reasons "trial $number: [join $late {, }]"
            } else {
                dict set found $number [expr {[dict exists $echoes $number] ? [dict get $echoes $number] : {}}]
            }
        }
        set pending $next
    }
    if {[llength $pending]} {
        error "[llength $pending] trials had not settled in [expr {$lengthenings + 1}] passes\
            ([lindex $reasons 0]); see $log"
    }
    return [list $opening $found]
}

#------------------------------------------------------------------------
# Arc job: delay, slew and energy over the grid, every side state
#------------------------------------------------------------------------

# one trial dict per side state, edge and grid point of `pin`, whose
# `sources` must settle
proc liberty::arc_plan {cell pin vdd slews loads sources} {
    set inputs [cells::inputs $cell]
    set function [cells::field $cell function]
    set states [logic::side_states $function $inputs $pin]
    if {![llength $states]} {
        error "the output of $cell never follows $pin"
    }

    set plan {}
    foreach entry $states {
        lassign $entry levels sense
        set holds {}
        foreach {other level} $levels {
            lappend holds $other [expr {$level * $vdd}]
        }
        foreach edge {rise fall} {
            set output_edge [expr {($edge eq "rise") == ($sense eq "positive") ? "rise" : "fall"}]
            for {set i 0} {$i < [llength $slews]} {incr i} {
                for {set j 0} {$j < [llength $loads]} {incr j} {
                    lappend plan [dict create number [llength $plan] \
                        when [liberty::when_text $levels] holds $holds \
                        node [liberty::node $pin] edge $edge output_edge $output_edge \
                        from [expr {$edge eq "rise" ? 0 : $vdd}] to [expr {$edge eq "rise" ? $vdd : 0}] \
                        i $i j $j start 0.2e-9 \
                        duration [expr {[liberty::duration [lindex $slews $i]] * 1e-9}] \
                        settle [expr {[liberty::settle [lindex $loads $j]] * 1e-9}] \
                        load [expr {[lindex $loads $j] * 1e-12}] vdd $vdd sources $sources]
                }
            }
        }
    }
    return $plan
}

# Deck lines of one arc trial at one pass. The time step stays that of
# the first pass, so a longer window does not move the delays.
proc liberty::arc_lines {out trial pass} {
    variable arc_steps
    foreach key {number holds node edge output_edge from to start duration settle load vdd sources} {
        set $key [dict get $trial $key]
    }
    lassign [liberty::window $start $duration $settle $pass] check stop
    set first_stop [lindex [liberty::window $start $duration $settle 0] 1]
    set half [expr {$vdd / 2.0}]
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    set in_sense [expr {$edge eq "rise" ? "rise=1" : "fall=1"}]
    set out_sense [expr {$output_edge eq "rise" ? "rise=1" : "fall=1"}]

    set lines {}
    foreach {other volts} $holds {
        lappend lines [liberty::hold $other $volts]
    }
    lappend lines \
        "alter @v$node\[pwl\] = \[ [liberty::ramp $start $duration $from $to $stop] \]" \
        "alter cload_$out = $load" \
        [format "tran %.4g %.6g 0 %.4g" [expr {$first_stop / (2.0 * $arc_steps)}] $stop [expr {$first_stop / double($arc_steps)}]] \
        "meas tran tin when v($node)=$half $in_sense" \
        "meas tran tout when v($out)=$half $out_sense" \
        "meas tran tlow when v($out)=$low $out_sense" \
        "meas tran thigh when v($out)=$high $out_sense"
    lappend lines {*}[liberty::settle_lines $number $sources $check $stop] \
        "echo trial $number \$&tin \$&tout \$&tlow \$&thigh \$&qvvdd \$&qvvnb \$&ivvdd \$&ivvnb $stop" \
        "destroy all"
    return $lines
}

# supply energy less the final standing current over the window, and
# less the load's CV2 where the output rises
proc liberty::energy {vdd vnb qvdd qvnb ivdd ivnb stop load output_edge} {
    set energy [expr {-$vdd * ($qvdd - $ivdd * $stop) - $vnb * ($qvnb - $ivnb * $stop)}]
    if {$output_edge eq "rise"} {
        set energy [expr {$energy - $load * $vdd * $vdd}]
    }
    return $energy
}

proc liberty::run_arc {corner cell pin} {
    variable slews
    variable loads
    variable options
    set values [liberty::corner $corner]
    set vdd [dict get $values vdd]
    set vnb [dict get $values vnb]
    set out [liberty::node [lindex [liberty::outputs $cell] 0]]
    set plan [liberty::arc_plan $cell $pin $vdd $slews $loads {vvdd vvnb}]

    set head [liberty::circuit $cell $corner]
    lappend head ".option $options" ".control" "set num_threads=1"
    set folder [liberty::folder $corner $cell $pin]
    set found [lindex [liberty::run_trials $folder "$cell arc $pin at $corner" $head $plan \
        [list liberty::arc_lines $out] trial] 1]
    set text [join [concat {*}[lmap trial $plan {dict get $found [dict get $trial number]}]] \n]
    set rows [liberty::rows $text trial 10]
    if {[llength $rows] != [llength $plan]} {
        error "ngspice reported [llength $rows] of [llength $plan] trials; see $folder/deck.log"
    }

    # delay, slew and energy of each trial
    set measured {}
    foreach row $rows trial $plan {
        lassign $row index tin tout tlow thigh qvdd qvnb ivdd ivnb stop
        if {$index != [dict get $trial number]} {
            error "trial $index came back in place of [dict get $trial number]; see $folder/deck.log"
        }
        set delay [expr {$tout - $tin}]
        set slew [expr {abs($thigh - $tlow)}]
        set energy [liberty::energy $vdd $vnb $qvdd $qvnb $ivdd $ivnb $stop \
            [dict get $trial load] [dict get $trial output_edge]]
        lappend measured [list [dict get $trial when] [dict get $trial output_edge] \
            [dict get $trial i] [dict get $trial j] $delay $slew $energy]
    }
    set result [liberty::slowest $measured [llength $slews] [llength $loads]]
    dict set result pin $pin
    dict set result sense [logic::sense [cells::field $cell function] [cells::inputs $cell] $pin]
    liberty::save [file join $folder result.txt] $result
}

proc liberty::when_text {levels} {
    return [expr {[llength $levels] ? [logic::when $levels] : "1"}]
}

# For each edge and grid point, the side state with the longest delay
# gives the delay, and its slew and energy go with it.
proc liberty::slowest {measured rows columns} {
    set best [dict create]
    foreach entry $measured {
        lassign $entry when edge i j delay slew energy
        set key [list $edge $i $j]
        if {![dict exists $best $key] || $delay > [lindex [dict get $best $key] 0]} {
            dict set best $key [list $delay $slew $energy $when]
        }
    }
    set result [dict create]
    foreach edge {rise fall} {
        foreach {name field scale} [list cell_$edge 0 1e9 ${edge}_transition 1 1e9 ${edge}_power 2 1e12] {
            set table {}
            for {set i 0} {$i < $rows} {incr i} {
                set row {}
                for {set j 0} {$j < $columns} {incr j} {
                    if {![dict exists $best [list $edge $i $j]]} {
                        error "no trial measured the $edge edge at slew index $i, load index $j"
                    }
                    lappend row [format %.6g [expr {[lindex [dict get $best [list $edge $i $j]] $field] * $scale}]]
                }
                lappend table $row
            }
            dict set result $name $table
        }
    }
    return $result
}

proc liberty::save {path result} {
    set channel [open $path.part w]
    dict for {key value} $result {
        puts $channel [list $key $value]
    }
    close $channel
    file rename -force $path.part $path
}

proc liberty::load_result {path} {
    if {![file readable $path]} {
        error "$path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set result [dict create]
    foreach line [split [string trim $text] \n] {
        if {[llength $line] != 2} {
            error "$path: cannot read '$line'"
        }
        dict set result {*}$line
    }
    return $result
}

#------------------------------------------------------------------------
# Static job: pin capacitance and leakage in every input state
#------------------------------------------------------------------------

# {pin levels edge level} of every input edge that switches the output,
# where level is the output's level after the edge
proc liberty::pin_edges {function inputs} {
    set found {}
    foreach pin $inputs {
        foreach entry [logic::side_states $function $inputs $pin] {
            lassign $entry levels sense
            foreach edge {rise fall} {
                set level [expr {($edge eq "rise") == ($sense eq "positive") ? 1 : 0}]
                lappend found [list $pin $levels $edge $level]
            }
        }
    }
    if {[llength $inputs] && ![llength $found]} {
        error "no input edge switches the output of '$function'"
    }
    return $found
}

# start, ramp length and stop of a pin capacitance edge, in s
proc liberty::pin_window {} {
    variable pin_slew
    variable pin_load
    set start 0.2e-9
    set duration [expr {[liberty::duration $pin_slew] * 1e-9}]
    set stop [expr {$start + $duration + [liberty::settle $pin_load] * 1e-9}]
    return [list $start $duration $stop]
}

# one transient with the charge through `source` and the final output
proc liberty::charge_lines {trial source out stop} {
    set late [expr {0.999 * $stop}]
    return [list \
        [format "tran %.4g %.6g 0 %.4g" [expr {$stop / 2000.0}] $stop [expr {$stop / 1000.0}]] \
        "meas tran qin integ i($source) from=0 to=$stop" \
        "meas tran iin find i($source) at=$late" \
        "meas tran vout find v($out) at=$late" \
        "echo charge $trial \$&qin \$&iin $stop \$&vout" \
        "destroy all"]
}

# Deck lines of one input edge at one pass, for the charge into its pin:
# `drive` is the source that ramps, `meter` the one whose charge is taken.
proc liberty::charge_trial {out trial pass} {
    foreach key {number holds drive meter from to start duration settle sources} {
        set $key [dict get $trial $key]
    }
    lassign [liberty::window $start $duration $settle $pass] check stop
    set lines {}
    foreach {other volts} $holds {
        lappend lines [liberty::hold $other $volts]
    }
    lappend lines "alter @$drive\[pwl\] = \[ [liberty::ramp $start $duration $from $to $stop] \]"
    set charge [liberty::charge_lines $number $meter $out $stop]
    return [concat $lines [linsert $charge end-1 {*}[liberty::settle_lines $number $sources $check $stop]]]
}

proc liberty::run_static {corner cell} {
    variable pin_load
    variable options
    set values [liberty::corner $corner]
    set vdd [dict get $values vdd]
    set vnb [dict get $values vnb]
    set inputs [cells::inputs $cell]
    set function [cells::field $cell function]
    set out [liberty::node [lindex [liberty::outputs $cell] 0]]

    set head [liberty::circuit $cell $corner]
    lappend head ".option $options" ".control" "set num_threads=1" \
        "alter cload_$out = [expr {$pin_load * 1e-12}]"

    # charge into each input over the edges that switch the output
    lassign [liberty::pin_window] start duration stop
    set trials {}
    set plan {}
    foreach entry [liberty::pin_edges $function $inputs] {
        lassign $entry pin levels edge level
        set node [liberty::node $pin]
        set holds {}
        foreach {other other_level} $levels {
            lappend holds $other [expr {$other_level * $vdd}]
        }
        set number [llength $plan]
        lappend trials [dict create number $number holds $holds drive v$node meter v$node \
            from [expr {$edge eq "rise" ? 0 : $vdd}] to [expr {$edge eq "rise" ? $vdd : 0}] \
            start $start duration $duration settle [expr {$stop - $start - $duration}] \
            sources [list v$node]]
        lappend plan [list $number $pin $edge [liberty::when_text $levels] $level]
    }

    # leakage of every input state
    variable leakage_options
    set states [logic::states $inputs]
    set leakage [list "option $leakage_options"]
    set state 0
    foreach levels $states {
        foreach {pin level} $levels {
            lappend leakage [liberty::hold $pin [expr {$level * $vdd}]]
        }
        lappend leakage "op" "let watts = [liberty::watts $cell $values]" \
            "echo leak $state \$&watts" "destroy all"
        incr state
    }

    set folder [liberty::folder $corner $cell static]
    lassign [liberty::run_trials $folder "$cell pins and leakage at $corner" $head $trials \
        [list liberty::charge_trial $out] charge $leakage] first found
    set charges [concat {*}[lmap trial $trials {dict get $found [dict get $trial number]}]]
    set leaks [lsearch -all -inline -regexp [split $first \n] {^leak\s}]
    return [liberty::static_result $folder [join [concat $charges $leaks] \n] $plan $states $vdd $vnb]
}

# power drawn from every supply at an operating point
proc liberty::watts {cell values} {
    set terms {}
    foreach {node volts} [cells::supply_levels $cell [liberty::settings $values]] {
        lappend terms "-($volts) * i(v$node)"
    }
    return [join $terms " "]
}

# {pin edge when farads} of every planned edge: the charge less the
# standing current over the window, over the swing. An output left off its
# rail fails the edge, since its charge would lack the Miller part.
proc liberty::edge_charges {text plan vdd log} {
    variable settled
    set charges [liberty::rows $text charge 5]
    if {[llength $charges] != [llength $plan]} {
        error "ngspice reported [llength $charges] of [llength $plan] input edges; see $log"
    }
    set found {}
    foreach row $charges entry $plan {
        lassign $row index charge standing stop vout
        lassign $entry number pin edge when level
        if {$index != $number} {
            error "input edge $index came back in place of $number; see $log"
        }
        set target [expr {$level * $vdd}]
        if {abs($vout - $target) > $settled * $vdd} {
            error "the $edge of $pin when $when left the output at [format %.5g $vout] V,\
                more than [format %.4g [expr {$settled * $vdd}]] V from $target V; see $log"
        }
        lappend found [list $pin $edge $when [expr {abs($charge - $standing * $stop) / $vdd}]]
    }
    return $found
}

# Pin capacitance in pF from {pin edge when farads}. Where several side
# states switch the output, the greatest charge is taken: a heavier load
# can only slow the driving stage, so its delay in STA is never short.
# rise and fall are the input's rising and falling edges, mean their mean.
proc liberty::pin_capacitance {edges} {
    set greatest [dict create]
    foreach entry $edges {
        lassign $entry pin edge when farads
        if {$edge ni {rise fall}} {
            error "edge '$edge' of $pin is neither rise nor fall"
        }
        if {![dict exists $greatest $pin $edge] || $farads > [dict get $greatest $pin $edge]} {
            dict set greatest $pin $edge $farads
        }
    }
    set result [dict create]
    dict for {pin found} $greatest {
        foreach edge {rise fall} {
            if {![dict exists $found $edge]} {
                error "no $edge edge of $pin switched the output"
            }
        }
        set rise [dict get $found rise]
        set fall [dict get $found fall]
        dict set result capacitance,$pin,rise [format %.6g [expr {$rise * 1e12}]]
        dict set result capacitance,$pin,fall [format %.6g [expr {$fall * 1e12}]]
        dict set result capacitance,$pin,mean [format %.6g [expr {($rise + $fall) / 2.0 * 1e12}]]
    }
    return $result
}

# capacitance per pin and leakage per input state, in pF and pW
proc liberty::static_result {folder text plan states vdd vnb} {
    set log [file join $folder deck.log]
    set result [liberty::pin_capacitance [liberty::edge_charges $text $plan $vdd $log]]

    variable leakage_floor
    set leaks [liberty::rows $text leak 2]
    if {[llength $leaks] != [llength $states]} {
        error "ngspice reported [llength $leaks] of [llength $states] leakage states; see $log"
    }
    set floor [expr {$leakage_floor * ($vdd + abs($vnb))}]
    set total 0.0
    foreach row $leaks levels $states {
        lassign $row index watts
        if {abs($watts) <= $floor} {
            set watts 0.0
        } elseif {$watts < 0} {
            error "leakage state $index draws [format %.3g $watts] W, which is negative; see $log"
        }
        dict set result leakage,[liberty::when_text $levels] [format %.6g [expr {$watts * 1e12}]]
        set total [expr {$total + $watts}]
    }
    dict set result leakage,mean [format %.6g [expr {$total / [llength $states] * 1e12}]]
    liberty::save [file join $folder result.txt] $result
}

#------------------------------------------------------------------------
# Window check
#------------------------------------------------------------------------

# trials whose windows end at `long` (s), which must lie past every ramp
proc liberty::stretch {plan long} {
    return [lmap trial $plan {
        set end [expr {[dict get $trial start] + [dict get $trial duration]}]
        if {$long <= $end} {
            error [format "a window ending at %.4g ns cuts the ramp, which ends at %.4g ns" \
                [expr {$long * 1e9}] [expr {$end * 1e9}]]
        }
        dict set trial settle [expr {$long - $end}]
    }]
}

# {number edge output_edge load ...} trial dicts of every side state of
# `pin` at one slew (ns) and load (pF), with the input among the sources;
# a positive `long` (s) stretches each window to end there
proc liberty::check_plan {cell pin vdd slew load long} {
    set plan [liberty::arc_plan $cell $pin $vdd [list $slew] [list $load] \
        [list vvdd vvnb v[liberty::node $pin]]]
    if {$long > 0} {
        set plan [liberty::stretch $plan $long]
    }
    return $plan
}

# The log of a window run, read whole; a missing log or any error line
# fails.
proc liberty::window_log {path} {
    if {![file isfile $path]} {
        error "ngspice log $path is missing"
    }
    set text [spice::read_text $path]
    if {[catch {spice::check_log $text 1} problem]} {
        error "$problem; see $path"
    }
    return $text
}

# {number {energy charge}} of each trial of `plan` from the settle rows
# in the logs of its passes, a later pass replacing an earlier one: the
# energy as the arc job takes it, in J, and the net charge into the input,
# in C
proc liberty::window_figures {logs plan vdd vnb} {
    set rows [dict create]
    foreach log $logs {
        foreach row [liberty::rows [liberty::window_log $log] settle 18] {
            dict set rows [expr {int([lindex $row 0])}] $row
        }
    }
    set found [dict create]
    foreach trial $plan {
        set number [dict get $trial number]
        if {![dict exists $rows $number]} {
            error "no settle row of trial $number in [join $logs {, }]"
        }
        set nets [lmap entry [liberty::tails [dict get $rows $number] [dict get $trial sources]] {
            lindex $entry 1
        }]
        lassign $nets qvdd qvnb qin
        set energy [liberty::energy $vdd $vnb $qvdd $qvnb 0 0 0 \
            [dict get $trial load] [dict get $trial output_edge]]
        dict set found $number [list $energy $qin]
    }
    if {[dict size $rows] != [dict size $found]} {
        error "[join $logs {, }] hold settle rows of [dict size $rows] trials, not [dict size $found]"
    }
    return $found
}

# logs of a run folder in pass order
proc liberty::pass_logs {folder} {
    set logs [list [file join $folder deck.log]]
    for {set pass 1} {[file exists [file join $folder deck_$pass.log]]} {incr pass} {
        lappend logs [file join $folder deck_$pass.log]
    }
    return $logs
}

# Rows {number figure own long difference} of two runs' figures, the
# difference taken over the long window's figure. A figure that differs
# by more than `tolerance` fails.
proc liberty::window_compare {own long tolerance} {
    set rows {}
    set beyond {}
    dict for {number figures} $long {
        if {![dict exists $own $number]} {
            error "trial $number has no figures from its own window"
        }
        foreach name {energy charge} expected $figures measured [dict get $own $number] {
            if {$expected == 0} {
                error "the long window gives trial $number no $name"
            }
            set difference [expr {($measured - $expected) / abs($expected)}]
            lappend rows [list $number $name $measured $expected $difference]
            if {abs($difference) > $tolerance} {
                lappend beyond [format "%s of trial %s by %.2f %%" $name $number [expr {$difference * 100}]]
            }
        }
    }
    if {[llength $beyond]} {
        error "the own window differs from the long one beyond\
            [format %g [expr {$tolerance * 100}]] %: [join $beyond {, }]"
    }
    return $rows
}

# Energy and input charge of `pin` at one grid point from the
# characterisation's own window, lengthened as it needs, against a window
# that ends at `long` s. Runs in `folder`; returns the compared rows.
proc liberty::window_check {corner cell pin slew load long folder {tolerance 0.05}} {
    variable options
    set values [liberty::corner $corner]
    set vdd [dict get $values vdd]
    set vnb [dict get $values vnb]
    set out [liberty::node [lindex [liberty::outputs $cell] 0]]
    set head [liberty::circuit $cell $corner]
    lappend head ".option $options" ".control" "set num_threads=1"

    set figures {}
    foreach run {own long} stop [list 0 $long] {
        set plan [liberty::check_plan $cell $pin $vdd $slew $load $stop]
        set run_folder [file join $folder $run]
        liberty::run_trials $run_folder "$cell $pin in the $run window at $corner" \
            $head $plan [list liberty::arc_lines $out] settle
        lappend figures [liberty::window_figures [liberty::pass_logs $run_folder] $plan $vdd $vnb]
    }
    return [liberty::window_compare {*}$figures $tolerance]
}

#------------------------------------------------------------------------
# Liberty
#------------------------------------------------------------------------

proc liberty::area {cell {path ""}} {
    variable root
    if {$path eq ""} {
        set path [file join $root build abstract tubsmith.lef]
    }
    set size [lefsize::of [lefsize::read $path] $cell "LEF $path"]
    return [format %.4g [expr {[dict get $size width] * [dict get $size height]}]]
}

proc liberty::quoted {values} {
    return "\"[join $values ", "]\""
}

proc liberty::table {indent name template table} {
    variable slews
    variable loads
    set pad [string repeat " " $indent]
    set lines [list "$pad$name ($template) \{"]
    lappend lines "$pad  index_1 ([liberty::quoted $slews]);"
    lappend lines "$pad  index_2 ([liberty::quoted $loads]);"
    set rows [lmap row $table {liberty::quoted $row}]
    lappend lines "$pad  values ( \\"
    lappend lines "$pad    [join $rows ", \\\n$pad    "] \\"
    lappend lines "$pad  );"
    lappend lines "$pad\}"
    return [join $lines \n]
}

proc liberty::pg_pins {cell} {
    set lines {}
    foreach port [cells::supplies $cell] {
        lappend lines "    pg_pin ($port) \{" "      voltage_name : $port;" \
            "      pg_type : [cells::port $port liberty];"
        if {[cells::role $port] eq "tub"} {
            lappend lines "      physical_connection : device_layer;"
        }
        lappend lines "    \}"
    }
    return [join $lines \n]
}

# the first supply of each role, as a signal pin's related pins
proc liberty::related {cell indent} {
    set lines {}
    foreach role {power ground tub} key {related_power_pin related_ground_pin related_bias_pin} {
        set ports [cells::ports_as $cell $role]
        if {[llength $ports] == 0} {
            error "$cell has no $role port"
        }
        lappend lines "$indent$key : [lindex $ports 0];"
    }
    return $lines
}

proc liberty::power_pin {cell} {
    return [lindex [cells::ports_as $cell power] 0]
}

# every supply of the library's cells once, in cell-list order
proc liberty::voltage_maps {values} {
    set seen {}
    set lines {}
    foreach cell [cells::names yes] {
        foreach port [cells::supplies $cell] {
            if {$port ni $seen} {
                lappend seen $port
                lappend lines "  voltage_map ($port, [cells::level $port [liberty::settings $values]]);"
            }
        }
    }
    return $lines
}

# A cell drawn outside the 3.3 V condition carries its note as a cell
# attribute, which the library defines once.
proc liberty::condition_lines {cell} {
    set note [params::cell_note $cell]
    return [expr {$note eq "" ? {} : [list "    outside_condition : \"$note\";"]}]
}

proc liberty::defines {} {
    foreach cell [cells::names yes] {
        if {[params::cell_note $cell] ne ""} {
            return [list "  define (outside_condition, cell, string);"]
        }
    }
    return {}
}

proc liberty::cell_text {corner cell} {
    set lines [list "  cell ($cell) \{" "    area : [liberty::area $cell];" {*}[liberty::condition_lines $cell]]
    set function [cells::field $cell function]
    if {$function eq ""} {
        lappend lines "    dont_touch : true;" "    dont_use : true;" [liberty::pg_pins $cell] "  \}"
        return [join $lines \n]
    }

    set static [liberty::load_result [file join [liberty::folder $corner $cell static] result.txt]]
    lappend lines "    cell_leakage_power : [dict get $static leakage,mean];" [liberty::pg_pins $cell]
    dict for {key value} $static {
        if {[regexp {^leakage,(.*)$} $key -> when] && $when ni {mean 1}} {
            lappend lines "    leakage_power () \{" "      when : \"$when\";" "      value : $value;" \
                "      related_pg_pin : [liberty::power_pin $cell];" "    \}"
        }
    }
    foreach pin [cells::inputs $cell] {
        lappend lines "    pin ($pin) \{" "      direction : input;" \
            {*}[liberty::related $cell "      "] \
            "      capacitance : [dict get $static capacitance,$pin,mean];" \
            "      rise_capacitance : [dict get $static capacitance,$pin,rise];" \
            "      fall_capacitance : [dict get $static capacitance,$pin,fall];" "    \}"
    }
    variable loads
    foreach output [liberty::outputs $cell] {
        lappend lines "    pin ($output) \{" "      direction : output;" \
            "      function : \"$function\";" \
            {*}[liberty::related $cell "      "] \
            "      max_capacitance : [lindex $loads end];"
        foreach pin [cells::inputs $cell] {
            set arc [liberty::load_result [file join [liberty::folder $corner $cell $pin] result.txt]]
            lappend lines "      timing () \{" "        related_pin : \"$pin\";" \
                "        timing_sense : [dict get $arc sense];" "        timing_type : combinational;"
            foreach name {cell_rise rise_transition cell_fall fall_transition} {
                lappend lines [liberty::table 8 $name delay_7x7 [dict get $arc $name]]
            }
            lappend lines "      \}"
            lappend lines "      internal_power () \{" "        related_pin : \"$pin\";" \
                "        related_pg_pin : [liberty::power_pin $cell];"
            foreach name {rise_power fall_power} {
                lappend lines [liberty::table 8 $name energy_7x7 [dict get $arc $name]]
            }
            lappend lines "      \}"
        }
        lappend lines "    \}"
    }
    lappend lines "  \}"
    return [join $lines \n]
}

proc liberty::write_library {corner path} {
    variable slews
    variable loads
    set values [liberty::corner $corner]
    set name [liberty::lib_name $corner]
    set vdd [dict get $values vdd]
    set head [list \
        "/* $name.lib  tub-smith cells at $corner */" \
        "/* Written by char/liberty.tcl from ngspice runs on the netlists of signoff extract; do not edit. */" \
        "library ($name) \{" \
        "  delay_model : table_lookup;" \
        "  time_unit : \"1ns\";" \
        "  voltage_unit : \"1V\";" \
        "  current_unit : \"1uA\";" \
        "  leakage_power_unit : \"1pW\";" \
        "  pulling_resistance_unit : \"1kohm\";" \
        "  capacitive_load_unit (1, pf);" \
        "  nom_process : 1;" \
        "  nom_voltage : $vdd;" \
        "  nom_temperature : [dict get $values temp];" \
        "  input_threshold_pct_rise : 50;" \
        "  input_threshold_pct_fall : 50;" \
        "  output_threshold_pct_rise : 50;" \
        "  output_threshold_pct_fall : 50;" \
        "  slew_lower_threshold_pct_rise : 20;" \
        "  slew_lower_threshold_pct_fall : 20;" \
        "  slew_upper_threshold_pct_rise : 80;" \
        "  slew_upper_threshold_pct_fall : 80;" \
        "  slew_derate_from_library : 1;" \
        "  default_max_capacitance : [lindex $loads end];" \
        "  default_max_transition : [lindex $slews end];" \
        {*}[liberty::defines] \
        {*}[liberty::voltage_maps $values] \
        "  operating_conditions ($corner) \{" \
        "    process : 1;" \
        "    voltage : $vdd;" \
        "    temperature : [dict get $values temp];" \
        "  \}" \
        "  default_operating_conditions : $corner;" \
        "  lu_table_template (delay_7x7) \{" \
        "    variable_1 : input_net_transition;" \
        "    variable_2 : total_output_net_capacitance;" \
        "    index_1 ([liberty::quoted $slews]);" \
        "    index_2 ([liberty::quoted $loads]);" \
        "  \}" \
        "  power_lut_template (energy_7x7) \{" \
        "    variable_1 : input_transition_time;" \
        "    variable_2 : total_output_net_capacitance;" \
        "    index_1 ([liberty::quoted $slews]);" \
        "    index_2 ([liberty::quoted $loads]);" \
        "  \}"]
    set body {}
    foreach cell [cells::names yes] {
        lappend body [liberty::cell_text $corner $cell]
    }
    file mkdir [file dirname $path]
    set channel [open $path.part w]
    puts $channel [join $head \n]
    puts $channel [join $body \n]
    puts $channel "\}"
    close $channel
    file rename -force $path.part $path
}

#------------------------------------------------------------------------
# Make fragment
#------------------------------------------------------------------------

proc liberty::makefile {path} {
    set sources "cells.tcl signoff/tub-smith.limits.toml signoff/tub-smith.toml char/liberty.tcl char/logic.tcl char/corners.tcl char/spice.tcl"
    set model_sources "build/char/resistance/resistance.txt char/model.tcl char/libparse.tcl char/fo4.tcl char/spice.tcl char/corners.tcl tech/template.tcl"
    set models {}
    set lines [list "# jobs.mk  Characterisation jobs, one run folder each" \
        "# Written by char/liberty.tcl makefile; do not edit." ""]
    set libraries {}
    foreach corner [liberty::corner_names] {
        set results {}
        foreach job [liberty::jobs] {
            lassign $job job_corner cell name
            if {$job_corner ne $corner} continue
            set result "build/char/$corner/$cell/$name/result.txt"
            lappend results $result
            lappend lines "$result: build/extracted/$cell.spice $sources" \
                "\ttclsh char/liberty.tcl run $corner $cell $name" ""
        }
        set library "build/lib/[liberty::lib_name $corner].lib"
        lappend libraries $library
        lappend lines "$library: [join $results] build/abstract/tubsmith.lef char/lefsize.tcl gen/params.tcl" \
            "\ttclsh char/liberty.tcl write $corner \$@" ""
        set model "build/char/model/$corner.txt"
        lappend models $model
        lappend lines "$model: $library $model_sources" \
            "\t@mkdir -p build/char/model" \
            "\ttclsh char/model.tcl $library build/char/resistance/resistance.txt $corner > \$@.part && mv \$@.part \$@" ""
    }
    lappend lines "LIBERTY := [join $libraries]" "MODELS := [join $models]" ""
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

#------------------------------------------------------------------------
# Entry
#------------------------------------------------------------------------

if {[info exists argv0] && [file tail $argv0] eq "liberty.tcl"} {
    set command [lindex $argv 0]
    set arguments [lrange $argv 1 end]
    if {[catch {
        switch -- $command {
            jobs     { foreach job [liberty::jobs] { puts [join $job /] } }
            makefile { liberty::makefile {*}$arguments }
            run {
                lassign $arguments corner cell job
                if {[llength $arguments] != 3} {
                    error "usage: tclsh char/liberty.tcl run CORNER CELL JOB"
                }
                if {$cell ni [liberty::logic_cells]} {
                    error "cell '$cell' is no built logic cell"
                }
                if {$job eq "static"} {
                    liberty::run_static $corner $cell
                } elseif {$job in [cells::inputs $cell]} {
                    liberty::run_arc $corner $cell $job
                } else {
                    error "job '$job' of $cell is neither an input nor static"
                }
            }
            write {
                if {[llength $arguments] != 2} {
                    error "usage: tclsh char/liberty.tcl write CORNER OUT_FILE"
                }
                liberty::write_library {*}$arguments
            }
            default { error "usage: tclsh char/liberty.tcl jobs|makefile|run|write ..." }
        }
    } problem]} {
        liberty::fail $problem
    }
}
