#------------------------------------------------------------------------
# bias.tcl  Delay and leakage of the logic cells versus VNB
#------------------------------------------------------------------------

namespace eval bias {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # VNB points in tenths of a volt, -1.0 to +0.3 V
    variable first_step -10
    variable last_step  3

    # largest gap of the Liberty to the sweep, relative to the sweep
    variable delay_limit   0.02
    variable leakage_limit 0.05

    variable plot_size {1000 700}
}

source [file join $bias::root char liberty.tcl]
source [file join $bias::root char model.tcl]

#------------------------------------------------------------------------
# Conditions and points
#------------------------------------------------------------------------

# supply and temperature of a corner, as in tt_3p30V_25C
proc bias::condition_name {values} {
    set volts [string map {. p} [format %.2f [dict get $values vdd]]]
    set temp [expr {int(round([dict get $values temp]))}]
    return "[dict get $values process]_${volts}V_[string map {- m} $temp]C"
}

# {name {process P vdd V temp T corners {corner vnb ...}} ...}, one
# condition for the corners that differ in VNB alone, in corner order
proc bias::conditions {corners} {
    set found [dict create]
    dict for {corner values} $corners {
        set name [bias::condition_name $values]
        if {[dict exists $found $name]} {
            set entry [dict get $found $name]
        } else {
            set entry [dict create process [dict get $values process] \
                vdd [format %.2f [dict get $values vdd]] \
                temp [expr {int(round([dict get $values temp]))}] corners {}]
        }
        dict lappend entry corners $corner [dict get $values vnb]
        dict set found $name $entry
    }
    return $found
}

proc bias::project_conditions {} {
    variable root
    return [bias::conditions [corners::project $root]]
}

proc bias::condition {name} {
    set found [bias::project_conditions]
    if {![dict exists $found $name]} {
        error "condition '$name' is not one of the corners; conditions are [join [dict keys $found] {, }]"
    }
    return [dict get $found $name]
}

proc bias::points {} {
    variable first_step
    variable last_step
    set found {}
    for {set step $first_step} {$step <= $last_step} {incr step} {
        lappend found [format %.1f [expr {$step / 10.0}]]
    }
    return $found
}

# the sweep point of a bias, which must lie on the grid
proc bias::point {vnb} {
    variable first_step
    variable last_step
    if {![string is double -strict $vnb]} {
        error "VNB '$vnb' is no number"
    }
    set step [expr {round($vnb * 10.0)}]
    if {abs($vnb * 10.0 - $step) > 1e-6 || $step < $first_step || $step > $last_step} {
        error "VNB $vnb V is no point of the sweep ([lindex [bias::points] 0] to [lindex [bias::points] end] V in steps of 0.1 V)"
    }
    return [format %.1f [expr {$step / 10.0}]]
}

# Liberty when text without spaces, as the sweep names a state
proc bias::state_name {levels} {
    return [expr {[llength $levels] ? [string map {" " ""} [logic::when $levels]] : "-"}]
}

proc bias::folder {condition cell job} {
    variable root
    return [file join $root build char bias $condition $cell $job]
}

# logic cells with inputs, whose arcs the sweep times; a tie cell has none
proc bias::swept_cells {} {
    return [lmap cell [liberty::logic_cells] {
        expr {[llength [cells::inputs $cell]] ? $cell : [continue]}
    }]
}

proc bias::jobs {conditions} {
    set found {}
    foreach condition [dict keys $conditions] {
        foreach cell [bias::swept_cells] {
            foreach pin [cells::inputs $cell] {
                lappend found [list $condition $cell $pin]
            }
            lappend found [list $condition $cell static]
        }
    }
    return $found
}

#------------------------------------------------------------------------
# Arc job: delay at every point, slowest side state
#------------------------------------------------------------------------

# One trial dict per VNB point, side state and edge of `pin`, at the pin
# capacitance point of char/liberty.tcl, whose supplies must settle
proc bias::arc_plan {cell pin vdd} {
    set inputs [cells::inputs $cell]
    set states [logic::side_states [cells::field $cell function] $inputs $pin]
    if {![llength $states]} {
        error "the output of $cell never follows $pin"
    }
    lassign [liberty::pin_window] start duration stop
    set plan {}
    foreach vnb [bias::points] {
        foreach state $states {
            lassign $state levels sense
            set holds {}
            foreach {other level} $levels {
                lappend holds $other [expr {$level * $vdd}]
            }
            foreach edge {rise fall} {
                lappend plan [dict create number [llength $plan] vnb $vnb holds $holds \
                    state [bias::state_name $levels] node [liberty::node $pin] edge $edge \
                    output_edge [expr {($edge eq "rise") == ($sense eq "positive") ? "rise" : "fall"}] \
                    from [expr {$edge eq "rise" ? 0 : $vdd}] to [expr {$edge eq "rise" ? $vdd : 0}] \
                    start $start duration $duration settle [expr {$stop - $start - $duration}] \
                    vdd $vdd sources {vvdd vvnb}]
            }
        }
    }
    return $plan
}

# Deck lines of one arc trial at one pass. The time step stays that of
# the pin capacitance window, so a longer window does not move the delay.
proc bias::arc_lines {out trial pass} {
    foreach key {number vnb holds node edge output_edge from to start duration settle vdd sources} {
        set $key [dict get $trial $key]
    }
    lassign [liberty::window $start $duration $settle $pass] check stop
    set first_stop [lindex [liberty::pin_window] 2]
    set half [expr {$vdd / 2.0}]
    set lines [list "alter vvnb = $vnb"]
    foreach {other volts} $holds {
        lappend lines [liberty::hold $other $volts]
    }
    lappend lines \
        "alter @v$node\[pwl\] = \[ [liberty::ramp $start $duration $from $to $stop] \]" \
        [format "tran %.4g %.6g 0 %.4g" [expr {$first_stop / 2000.0}] $stop [expr {$first_stop / 1000.0}]] \
        "meas tran tin when v($node)=$half $edge=1" \
        "meas tran tout when v($out)=$half $output_edge=1" \
        {*}[liberty::settle_lines $number $sources $check $stop] \
        "echo trial $number \$&tin \$&tout" \
        "destroy all"
    return $lines
}

proc bias::run_arc {condition cell pin} {
    set entry [bias::condition $condition]
    set vdd [dict get $entry vdd]
    set out [liberty::node [lindex [liberty::outputs $cell] 0]]
    set plan [bias::arc_plan $cell $pin $vdd]

    set head [liberty::circuit $cell [lindex [dict get $entry corners] 0]]
    lappend head ".option $liberty::options" ".control" "set num_threads=1" \
        "alter cload_$out = [expr {$liberty::pin_load * 1e-12}]"
    set folder [bias::folder $condition $cell $pin]
    set found [lindex [liberty::run_trials $folder "$cell arc $pin over VNB at $condition" $head $plan \
        [list bias::arc_lines $out] trial] 1]
    set text [join [concat {*}[lmap trial $plan {dict get $found [dict get $trial number]}]] \n]
    set rows [liberty::rows $text trial 3]
    if {[llength $rows] != [llength $plan]} {
        error "ngspice reported [llength $rows] of [llength $plan] trials; see $folder/deck.log"
    }
    set measured {}
    foreach row $rows trial $plan {
        lassign $row index tin tout
        if {$index != [dict get $trial number]} {
            error "trial $index came back in place of [dict get $trial number]; see $folder/deck.log"
        }
        lappend measured [list [dict get $trial vnb] [dict get $trial output_edge] [dict get $trial state] \
            [expr {($tout - $tin) * 1e12}]]
    }

    set lines {}
    dict for {key found} [bias::slowest $measured] {
        lassign $key vnb edge
        lassign $found delay state
        lappend lines [bias::delay_line $condition $cell $pin $edge $vnb $delay $state]
    }
    spice::write_text [file join $folder result.txt] "[join $lines \n]\n"
}

# Delays of every trial at one VNB point, in ps, from its own window
# lengthened as it needs and from a window that ends at `long` s; runs in
# `folder` and returns {own long} as {number delay ...} each
proc bias::window_delays {condition cell pin vnb long folder} {
    set entry [bias::condition $condition]
    set vdd [dict get $entry vdd]
    set out [liberty::node [lindex [liberty::outputs $cell] 0]]
    set point [bias::point $vnb]
    set plan [lmap trial [bias::arc_plan $cell $pin $vdd] {
        expr {[dict get $trial vnb] eq $point ? $trial : [continue]}
    }]
    set head [liberty::circuit $cell [lindex [dict get $entry corners] 0]]
    lappend head ".option $liberty::options" ".control" "set num_threads=1" \
        "alter cload_$out = [expr {$liberty::pin_load * 1e-12}]"

    set figures {}
    foreach run {own long} {
        set trials $plan
        if {$run eq "long"} {
            set trials [liberty::stretch $plan $long]
        }
        set found [lindex [liberty::run_trials [file join $folder $run] "$cell $pin at VNB $point, $run window" \
            $head $trials [list bias::arc_lines $out] trial] 1]
        set delays [dict create]
        foreach row [liberty::rows [join [concat {*}[dict values $found]] \n] trial 3] {
            lassign $row number tin tout
            dict set delays [expr {int($number)}] [expr {($tout - $tin) * 1e12}]
        }
        lappend figures $delays
    }
    return $figures
}

# {vnb edge} -> {delay state} of the side state with the longest delay,
# from {vnb edge state delay} of every trial
proc bias::slowest {measured} {
    set found [dict create]
    foreach entry $measured {
        lassign $entry vnb edge state delay
        set key [list $vnb $edge]
        if {![dict exists $found $key] || $delay > [lindex [dict get $found $key] 0]} {
            dict set found $key [list $delay $state]
        }
    }
    return $found
}

#------------------------------------------------------------------------
# Static job: leakage and VNB current of every input state
#------------------------------------------------------------------------

proc bias::run_static {condition cell} {
    set entry [bias::condition $condition]
    set vdd [dict get $entry vdd]
    set inputs [cells::inputs $cell]
    set states [logic::states $inputs]

    # the options of the Liberty's own leakage runs
    set lines [liberty::circuit $cell [lindex [dict get $entry corners] 0]]
    lappend lines ".option $liberty::options" ".control" "set num_threads=1" "option $liberty::leakage_options"
    set plan {}
    foreach vnb [bias::points] {
        lappend lines "alter vvnb = $vnb"
        foreach levels $states {
            foreach {pin level} $levels {
                lappend lines [liberty::hold $pin [expr {$level * $vdd}]]
            }
            lappend lines "op" "let ivdd = i(vvdd)" "let ivnb = i(vvnb)" \
                "echo leak [llength $plan] \$&ivdd \$&ivnb" "destroy all"
            lappend plan [list $vnb [bias::state_name $levels]]
        }
    }
    lappend lines "quit" ".endc"

    set folder [bias::folder $condition $cell static]
    set text [liberty::simulate $folder "$cell leakage over VNB at $condition" $lines]
    set rows [liberty::rows $text leak 3]
    if {[llength $rows] != [llength $plan]} {
        error "ngspice reported [llength $rows] of [llength $plan] leakage states; see $folder/deck.log"
    }
    set lines {}
    set number 0
    foreach row $rows entry $plan {
        lassign $row index ivdd ivnb
        lassign $entry vnb state
        if {$index != $number} {
            error "leakage state $index came back in place of $number; see $folder/deck.log"
        }
        set watts [expr {-$vdd * $ivdd - $vnb * $ivnb}]
        if {$watts < 0} {
            error "leakage state $state at VNB $vnb draws [format %.3g $watts] W, which is negative; see $folder/deck.log"
        }
        lappend lines [bias::state_line leakage $condition $cell $state $vnb [expr {$watts * 1e12}]]
        lappend lines [bias::state_line current $condition $cell $state $vnb [expr {-$ivnb * 1e12}]]
        incr number
    }
    spice::write_text [file join $folder result.txt] "[join $lines \n]\n"
}

#------------------------------------------------------------------------
# Sweep file
#------------------------------------------------------------------------

proc bias::delay_line {condition cell pin edge vnb value state} {
    return [format "%-9s %-16s %-9s %-4s %-5s %5s %12.6g  %s" delay $condition $cell $pin $edge $vnb $value $state]
}

proc bias::state_line {quantity condition cell state vnb value} {
    return [format "%-9s %-16s %-9s %-10s %5s %12.6g" $quantity $condition $cell $state $vnb $value]
}

# every job's rows under a head that names the point and the conditions
proc bias::gather {conditions path} {
    set lines [list \
        "# sweep.txt  VNB sweep of the logic cells" \
        "# Written by char/bias.tcl sweep; do not edit." \
        "# delay in ps of the slowest side state, leakage in pW, VNB source current in pA" \
        "slew_ns    $liberty::pin_slew" \
        "load_ff    [format %g [expr {$liberty::pin_load * 1000}]]"]
    dict for {name entry} $conditions {
        lappend lines [format "condition  %-16s %-3s %5s %5s" $name \
            [dict get $entry process] [dict get $entry vdd] [dict get $entry temp]]
    }
    foreach job [bias::jobs $conditions] {
        set result [file join [bias::folder {*}$job] result.txt]
        if {![file readable $result]} {
            error "$result is missing; run tclsh char/bias.tcl run [join $job]"
        }
        lappend lines [string trimright [spice::read_text $result]]
    }
    file mkdir [file dirname $path]
    spice::write_text $path.check "[join $lines \n]\n"
    try {
        bias::read_sweep $path.check
    } finally {
        file delete $path.check
    }
    spice::write_text $path "[join $lines \n]\n"
}

# {slew_ns S load_ff L conditions {name {process vdd temp}} series {key
# {vnb value ...}} states {key {vnb state ...}}}, key {quantity condition
# cell name}, name "PIN EDGE" of a delay and the state of the others
proc bias::read_sweep {path} {
    if {![file readable $path]} {
        error "bias: sweep $path is missing"
    }
    set where "bias: sweep $path"
    set sweep [dict create conditions [dict create] series [dict create] states [dict create]]
    set number 0
    foreach line [split [spice::read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} count]} {
            error "$where line $number cannot be read: $line"
        }
        set fields $line
        set kind [lindex $fields 0]
        set sizes {slew_ns 2 load_ff 2 condition 5 delay 8 leakage 6 current 6}
        if {![dict exists $sizes $kind]} {
            error "$where line $number: '$kind' is no kind of line"
        }
        if {$count != [dict get $sizes $kind]} {
            error "$where line $number: a $kind line has [dict get $sizes $kind] fields, not $count"
        }
        switch -- $kind {
            slew_ns - load_ff {
                set value [bias::number [lindex $fields 1] "$where line $number"]
                if {$value <= 0} {
                    error "$where line $number: $kind $value is not above 0"
                }
                dict set sweep $kind $value
            }
            condition {
                lassign $fields - name process vdd temp
                bias::number $vdd "$where line $number"
                bias::number $temp "$where line $number"
                if {[dict exists $sweep conditions $name]} {
                    error "$where line $number: condition $name is given twice"
                }
                dict set sweep conditions $name [dict create process $process vdd $vdd temp $temp]
            }
            default {
                if {$kind eq "delay"} {
                    lassign $fields - condition cell pin edge vnb value state
                    if {$edge ni {rise fall}} {
                        error "$where line $number: edge '$edge' is neither rise nor fall"
                    }
                    set name "$pin $edge"
                } else {
                    lassign $fields - condition cell name vnb value
                }
                if {![dict exists $sweep conditions $condition]} {
                    error "$where line $number: condition $condition is not declared above"
                }
                if {[catch {bias::point $vnb} point] || $point ne $vnb} {
                    error "$where line $number: VNB '$vnb' is no point of the sweep"
                }
                set value [bias::number $value "$where line $number"]
                if {$kind eq "delay" && $value <= 0} {
                    error "$where line $number: delay $value ps is not above 0"
                }
                if {$kind eq "leakage" && $value < 0} {
                    error "$where line $number: leakage $value pW is negative"
                }
                set key [list $kind $condition $cell $name]
                if {[dict exists $sweep series $key $vnb]} {
                    error "$where line $number: $kind of $cell $name at $condition, VNB $vnb is given twice"
                }
                dict set sweep series $key $vnb $value
                if {$kind eq "delay"} {
                    dict set sweep states $key $vnb $state
                }
            }
        }
    }
    foreach key {slew_ns load_ff} {
        if {![dict exists $sweep $key]} {
            error "$where has no $key line"
        }
    }
    bias::check_sweep $sweep $where
    return $sweep
}

# every series whole, and every condition with the same cells, each with
# delay, leakage and current
proc bias::check_sweep {sweep where} {
    set points [bias::points]
    set cells [dict create]
    dict for {key values} [dict get $sweep series] {
        lassign $key kind condition cell name
        set missing [lmap point $points {expr {[dict exists $values $point] ? [continue] : $point}}]
        if {[llength $missing]} {
            error "$where: $kind of $cell $name at $condition lacks VNB [join $missing {, }]"
        }
        dict set cells $condition $cell $kind 1
    }
    if {[dict size [dict get $sweep conditions]] == 0} {
        error "$where declares no condition"
    }
    set first ""
    dict for {condition -} [dict get $sweep conditions] {
        if {![dict exists $cells $condition]} {
            error "$where: condition $condition has no rows"
        }
        set names [lsort [dict keys [dict get $cells $condition]]]
        if {$first eq ""} {
            set first $names
        } elseif {$names ne $first} {
            error "$where: condition $condition has the cells [join $names {, }], not [join $first {, }]"
        }
        dict for {cell kinds} [dict get $cells $condition] {
            foreach kind {delay leakage current} {
                if {![dict exists $kinds $kind]} {
                    error "$where: $cell at $condition has no $kind rows"
                }
            }
        }
    }
}

proc bias::number {value what} {
    if {![spice::is_number $value] || [catch {expr {double($value)}} number] || abs($number) > 1e300} {
        error "$what: '$value' is no number"
    }
    return $number
}

# cells, and series names of one quantity, in file order
proc bias::cells {sweep condition} {
    set found {}
    foreach key [dict keys [dict get $sweep series]] {
        lassign $key kind at cell
        if {$at eq $condition && $cell ni $found} {
            lappend found $cell
        }
    }
    return $found
}

proc bias::names {sweep quantity condition cell} {
    set found {}
    foreach key [dict keys [dict get $sweep series]] {
        lassign $key kind at owner name
        if {$kind eq $quantity && $at eq $condition && $owner eq $cell} {
            lappend found $name
        }
    }
    return $found
}

proc bias::value {sweep quantity condition cell name vnb} {
    return [dict get $sweep series [list $quantity $condition $cell $name] $vnb]
}

# {vnb mean ...} of one quantity over the input states of a cell
proc bias::mean_series {sweep quantity condition cell} {
    set names [bias::names $sweep $quantity $condition $cell]
    if {![llength $names]} {
        error "bias: the sweep has no $quantity of $cell at $condition"
    }
    set found [dict create]
    foreach point [bias::points] {
        set total 0.0
        foreach name $names {
            set total [expr {$total + [bias::value $sweep $quantity $condition $cell $name $point]}]
        }
        dict set found $point [expr {$total / [llength $names]}]
    }
    return $found
}

#------------------------------------------------------------------------
# Liberty at its bias points
#------------------------------------------------------------------------

# size of the Liberty's leakage unit in W
proc bias::leakage_unit {tree path} {
    set text [libparse::attribute $tree leakage_power_unit ""]
    if {![regexp {^\s*([0-9.eE+-]+)\s*([fpnum]?)W\s*$} $text -> size prefix] || ![string is double -strict $size]} {
        error "bias: Liberty $path has the leakage_power_unit '$text', which cannot be read"
    }
    return [expr {$size * [dict get {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 "" 1.0} $prefix]}]
}

# the file must be of the corner's supply, temperature and bias
proc bias::check_liberty {tree path corner values} {
    set found [dict create]
    foreach {key name} {nom_voltage vdd nom_temperature temp} {
        dict set found $name [libparse::attribute $tree $key ""]
    }
    dict set found vnb ""
    foreach entry [libparse::complex_all $tree voltage_map] {
        if {[lindex $entry 0] eq "VNB"} {
            dict set found vnb [lindex $entry 1]
        }
    }
    foreach {name unit} {vdd V temp C vnb V} {
        set value [dict get $found $name]
        if {![string is double -strict $value]} {
            error "bias: Liberty $path gives no $name, so its corner cannot be told"
        }
        if {abs($value - [dict get $values $name]) > 1e-6} {
            error "bias: Liberty $path is at $name $value $unit, but corner $corner at [dict get $values $name] $unit"
        }
    }
}

# the timing group of an output after one input
proc bias::timing {tree cell pin path} {
    set found {}
    set group [libparse::cell $tree $cell]
    foreach output [libparse::groups $group pin] {
        if {[libparse::attribute $output direction ""] ne "output"} {
            continue
        }
        foreach timing [libparse::timings $output] {
            if {$pin in [libparse::attribute $timing related_pin ""]} {
                lappend found $timing
            }
        }
    }
    if {[llength $found] != 1} {
        error "bias: Liberty $path has [llength $found] arcs of $cell after $pin, not one"
    }
    return [lindex $found 0]
}

# {state value} of a cell's leakage_power groups, in the Liberty's units
proc bias::leakage_states {tree cell path} {
    set found [dict create]
    foreach group [libparse::groups [libparse::cell $tree $cell] leakage_power] {
        set state [string map {" " ""} [libparse::attribute $group when ""]]
        set value [libparse::attribute $group value ""]
        if {$state eq "" || ![string is double -strict $value]} {
            error "bias: Liberty $path has a leakage_power of $cell without a when or a value"
        }
        dict set found $state $value
    }
    return $found
}

# One row a Liberty point: corner condition vnb cell quantity name sweep
# liberty diff limit result, diff and limit relative to the sweep.
# corners is {name {process vdd temp vnb}}, libraries {name path}.
proc bias::compare {sweep corners libraries} {
    variable delay_limit
    variable leakage_limit
    set rows {}
    dict for {corner path} $libraries {
        if {![dict exists $corners $corner]} {
            error "bias: corner $corner has a Liberty file but no conditions"
        }
        set values [dict get $corners $corner]
        set condition [bias::condition_name $values]
        if {![dict exists $sweep conditions $condition]} {
            error "bias: the sweep has no condition $condition for corner $corner"
        }
        if {[catch {bias::point [dict get $values vnb]} vnb]} {
            error "bias: corner $corner: $vnb"
        }
        set tree [libparse::read_file $path]
        bias::check_liberty $tree $path $corner $values
        lassign [model::units $tree] seconds farads
        set slew [expr {[dict get $sweep slew_ns] * 1e-9 / $seconds}]
        set load [expr {[dict get $sweep load_ff] * 1e-15 / $farads}]
        set watts [bias::leakage_unit $tree $path]

        foreach cell [bias::cells $sweep $condition] {
            foreach name [bias::names $sweep delay $condition $cell] {
                lassign $name pin edge
                set what "$cell after $pin cell_$edge in $path"
                set table [model::slew_table [bias::timing $tree $cell $pin $path] cell_$edge $what]
                set liberty [expr {[model::lookup $table $slew $load $what] * $seconds * 1e12}]
                lappend rows [bias::row $corner $condition $vnb $cell delay $name \
                    [bias::value $sweep delay $condition $cell $name $vnb] $liberty $delay_limit]
            }
            set states [bias::leakage_states $tree $cell $path]
            set names [bias::names $sweep leakage $condition $cell]
            foreach state [dict keys $states] {
                if {$state ni $names} {
                    error "bias: Liberty $path has a leakage state $state of $cell that the sweep lacks"
                }
            }
            foreach state $names {
                if {![dict exists $states $state]} {
                    error "bias: Liberty $path has no leakage_power of $cell when $state"
                }
                lappend rows [bias::row $corner $condition $vnb $cell leakage $state \
                    [bias::value $sweep leakage $condition $cell $state $vnb] \
                    [expr {[dict get $states $state] * $watts * 1e12}] $leakage_limit]
            }
        }
    }
    if {![llength $rows]} {
        error "bias: no Liberty point was compared"
    }
    return $rows
}

proc bias::row {corner condition vnb cell quantity name sweep liberty limit} {
    if {$sweep == 0} {
        set diff [expr {$liberty == 0 ? 0.0 : Inf}]
    } else {
        set diff [expr {($liberty - $sweep) / $sweep}]
    }
    set result [expr {abs($diff) <= $limit ? "pass" : "miss"}]
    return [dict create corner $corner condition $condition vnb $vnb cell $cell quantity $quantity \
        name $name sweep $sweep liberty $liberty diff $diff limit $limit result $result]
}

# the row with the largest difference, the first of equals
proc bias::worst {rows} {
    set found {}
    foreach row $rows {
        if {$found eq "" || abs([dict get $row diff]) > abs([dict get $found diff])} {
            set found $row
        }
    }
    return $found
}

proc bias::report {rows} {
    set lines [list "# compare.txt  Liberty against the VNB sweep at each corner's bias" \
        "# diff is (liberty - sweep) / sweep; delay in ps, leakage in pW" \
        [format "%-11s %-16s %5s  %-8s %-8s %-12s %12s %12s %8s %6s  %s" \
            corner condition vnb cell quantity name sweep liberty diff_pct limit result]]
    set corners {}
    foreach row $rows {
        dict with row {
            lappend lines [format "%-11s %-16s %5s  %-8s %-8s %-12s %12.6g %12.6g %+8.3f %6g  %s" \
                $corner $condition $vnb $cell $quantity [string map {" " :} $name] \
                $sweep $liberty [expr {100.0 * $diff}] [expr {100.0 * $limit}] $result]
        }
        if {[dict get $row corner] ni $corners} {
            lappend corners [dict get $row corner]
        }
    }
    lappend lines ""
    foreach corner $corners {
        foreach quantity {delay leakage} {
            set chosen [lmap row $rows {
                expr {[dict get $row corner] eq $corner && [dict get $row quantity] eq $quantity ? $row : [continue]}
            }]
            if {![llength $chosen]} {
                continue
            }
            set row [bias::worst $chosen]
            lappend lines [format "worst %-8s %-11s %+8.3f %%  %s %s" $quantity $corner \
                [expr {100.0 * [dict get $row diff]}] [dict get $row cell] [string map {" " :} [dict get $row name]]]
        }
    }
    set misses [lmap row $rows {expr {[dict get $row result] eq "miss" ? $row : [continue]}}]
    lappend lines ""
    if {[llength $misses]} {
        lappend lines "bias: FAILED, [llength $misses] of [llength $rows] points outside the limits"
    } else {
        lappend lines "bias: passed, [llength $rows] points at [llength $corners] corners"
    }
    return [join $lines \n]
}

# rows of a passed comparison, as bias::compare gives them
proc bias::read_compare {path} {
    if {![file readable $path]} {
        error "bias: comparison $path is missing"
    }
    set where "bias: comparison $path"
    set lines [split [string trim [spice::read_text $path]] \n]
    if {![regexp {^bias: passed, ([0-9]+) points at ([0-9]+) corners$} [lindex $lines end] -> count corner_count]} {
        error "$where ends '[lindex $lines end]', not 'bias: passed'"
    }
    set rows {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#" || [string match "worst *" $line]
                || [string match "corner *" $line] || [string match "bias: *" $line]} {
            continue
        }
        if {[catch {llength $line} fields] || $fields != 11} {
            error "$where line $number cannot be read: $line"
        }
        lassign $line corner condition vnb cell quantity name sweep liberty diff limit result
        foreach value [list $sweep $liberty $diff $limit] {
            bias::number $value "$where line $number"
        }
        if {$quantity ni {delay leakage} || $result ne "pass"} {
            error "$where line $number cannot be read: $line"
        }
        if {abs($diff) > $limit} {
            error "$where line $number: a difference of $diff % against $limit % is no pass"
        }
        lappend rows [dict create corner $corner condition $condition vnb $vnb cell $cell quantity $quantity \
            name [string map {: " "} $name] sweep $sweep liberty $liberty \
            diff [expr {$diff / 100.0}] limit [expr {$limit / 100.0}] result $result]
    }
    set corners [lsort -unique [lmap row $rows {dict get $row corner}]]
    if {[llength $rows] != $count || [llength $corners] != $corner_count} {
        error "$where lists [llength $rows] points at [llength $corners] corners, but its last line $count at $corner_count"
    }
    return $rows
}

#------------------------------------------------------------------------
# Trim between the ends of the sweep
#------------------------------------------------------------------------

# levels of a state name such as !A&B
proc bias::levels {state} {
    set levels {}
    foreach term [split $state &] {
        if {![regexp {^(!?)([A-Za-z_][A-Za-z0-9_]*)$} $term -> bar pin]} {
            error "bias: state '$state' cannot be read"
        }
        lappend levels $pin [expr {$bar eq "" ? 1 : 0}]
    }
    return $levels
}

# the network that is off in a state and so sets its leakage
proc bias::off_network {cell state} {
    set output [logic::evaluate [cells::field $cell function] [cells::inputs $cell] [bias::levels $state]]
    return [expr {$output ? "NMOS" : "PMOS"}]
}

# One dict per delay and leakage series: condition cell quantity name low
# zero high least least_at change moves network, with low, zero and high
# at -1.0, 0 and +0.3 V and least the smallest value of the sweep. change
# is relative to zero for delay and high / low for leakage. A series
# moves when its ends differ by more than its comparison limit of the
# value at 0 V, because a smaller trim cannot be told from the Liberty's
# own error.
proc bias::trims {sweep} {
    variable delay_limit
    variable leakage_limit
    set points [bias::points]
    set low_point [lindex $points 0]
    set high_point [lindex $points end]
    set found {}
    dict for {key values} [dict get $sweep series] {
        lassign $key quantity condition cell name
        if {$quantity eq "current"} {
            continue
        }
        set low [dict get $values $low_point]
        set zero [dict get $values 0.0]
        set high [dict get $values $high_point]
        set least_at $low_point
        dict for {point value} $values {
            if {$value < [dict get $values $least_at]} {
                set least_at $point
            }
        }
        set entry [dict create condition $condition cell $cell quantity $quantity name $name \
            low $low zero $zero high $high least [dict get $values $least_at] least_at $least_at network ""]
        if {$quantity eq "delay"} {
            dict set entry change [expr {($high - $low) / $zero}]
            dict set entry moves [expr {abs($high - $low) > $delay_limit * $zero}]
        } else {
            if {$low <= 0 || $high <= 0} {
                error "bias: leakage of $cell $name at $condition is not above 0 at both ends of the sweep, so no ratio can be taken"
            }
            dict set entry change [expr {$high / $low}]
            dict set entry moves [expr {abs($high - $low) > $leakage_limit * $zero}]
            dict set entry network [bias::off_network $cell $name]
        }
        lappend found $entry
    }
    return $found
}

# {condition cell quantity} -> the trim that moves most, the first of
# equals. A leakage ratio counts as far below 1 as above.
proc bias::largest {trims} {
    set found [dict create]
    foreach entry $trims {
        set key [list [dict get $entry condition] [dict get $entry cell] [dict get $entry quantity]]
        set size [bias::trim_size $entry]
        if {![dict exists $found $key] || $size > [bias::trim_size [dict get $found $key]]} {
            dict set found $key $entry
        }
    }
    return $found
}

proc bias::trim_size {entry} {
    if {[dict get $entry quantity] eq "delay"} {
        return [expr {abs([dict get $entry change])}]
    }
    return [expr {abs(log([dict get $entry change]))}]
}

proc bias::trim_report {sweep} {
    set points [bias::points]
    set trims [bias::trims $sweep]
    set lines [list "# trim.txt  Delay and leakage at the ends of the VNB sweep" \
        "# delay in ps, leakage in pW; change of delay in % of its value at 0 V, of leakage as the ratio\
          of +0.3 V to -1.0 V" \
        [format "%-16s %-8s %-8s %-10s %-4s %12s %12s %12s %12s %8s %10s  %s" condition cell quantity name off \
            "at_[lindex $points 0]" at_0.0 "at_+[lindex $points end]" least least_at change moves]]
    foreach entry $trims {
        dict with entry {
            set text [expr {$quantity eq "delay" ? [format "%+.2f%%" [expr {100.0 * $change}]] : [format "x%.3g" $change]}]
            lappend lines [format "%-16s %-8s %-8s %-10s %-4s %12.6g %12.6g %12.6g %12.6g %8s %10s  %s" $condition \
                $cell $quantity [string map {" " :} $name] [expr {$network eq "" ? "-" : $network}] \
                $low $zero $high $least $least_at $text [expr {$moves ? "yes" : "no"}]]
        }
    }
    lappend lines ""
    dict for {key entry} [bias::largest $trims] {
        dict with entry {
            set text [expr {$quantity eq "delay" ? [format "%+.2f%%" [expr {100.0 * $change}]] : [format "x%.3g" $change]}]
            lappend lines [format "largest %-16s %-8s %-8s %-10s %s" $condition $cell $quantity \
                [string map {" " :} $name] $text]
        }
    }
    return [join $lines \n]
}

#------------------------------------------------------------------------
# Plots
#------------------------------------------------------------------------

proc bias::plot_names {cells} {
    set found {}
    foreach cell $cells {
        lappend found bias_delay_$cell.svg bias_leakage_$cell.svg
    }
    return $found
}

# One script a cell and quantity: a panel a condition with the sweep as
# lines and the Liberty points as open circles of the same colour.
proc bias::plot_script {sweep compare cell quantity out} {
    variable plot_size
    set conditions [dict keys [dict get $sweep conditions]]
    set names [bias::names $sweep $quantity [lindex $conditions 0] $cell]
    set marks [dict create]
    foreach row $compare {
        if {[dict get $row cell] eq $cell && [dict get $row quantity] eq $quantity} {
            dict set marks [list [dict get $row condition] [dict get $row name] [dict get $row vnb]] \
                [dict get $row liberty]
        }
    }

    set lines [list "set terminal svg size [join $plot_size ,] noenhanced font 'sans,11' background rgb 'white'" \
        "set output '$out'" "set grid" "set key outside right top font 'sans,10'" "set xlabel 'VNB (V)'" \
        "set xrange \[-1.05:0.35\]"]
    if {$quantity eq "delay"} {
        lappend lines "set ylabel 'delay (ps)'"
    } else {
        lappend lines "set ylabel 'leakage (pW)'" "set logscale y" "set format y '%g'"
    }

    # data blocks, NaN where the Liberty has no point
    set panel 0
    foreach condition $conditions {
        incr panel
        set found [bias::names $sweep $quantity $condition $cell]
        if {$found ne $names} {
            error "bias: $cell has the $quantity series [join $found {, }] at $condition, not [join $names {, }]"
        }
        set curves {}
        set points {}
        foreach point [bias::points] {
            set curve [list $point]
            set mark [list $point]
            foreach name $names {
                lappend curve [format %.6g [bias::value $sweep $quantity $condition $cell $name $point]]
                set key [list $condition $name $point]
                if {[dict exists $marks $key]} {
                    lappend mark [format %.6g [dict get $marks $key]]
                } else {
                    lappend mark NaN
                }
            }
            lappend curves [join $curve " "]
            lappend points [join $mark " "]
        }
        lappend lines "\$sweep$panel << EOD" {*}$curves EOD "\$liberty$panel << EOD" {*}$points EOD
    }

    # panels
    lappend lines "set multiplot layout 2,[expr {($panel + 1) / 2}] title '$cell $quantity versus VNB'"
    set panel 0
    foreach condition $conditions {
        incr panel
        set entry [dict get $sweep conditions $condition]
        lappend lines "set title '[dict get $entry process], [dict get $entry vdd] V, [dict get $entry temp] C'"
        set plots {}
        set column 1
        foreach name $names {
            incr column
            lappend plots "\$sweep$panel using 1:$column with lines lw 2 lc $column title '$name'"
            lappend plots "\$liberty$panel using 1:$column with points pt 6 ps 1.5 lc $column notitle"
        }
        lappend lines "plot [join $plots {, }]"
    }
    lappend lines "unset multiplot"
    return [join $lines \n]
}

proc bias::check_svg {path} {
    spice::check_svg $path bias
}

# scripts and SVGs into folder, which fail without gnuplot or with a bad picture
proc bias::plot {sweep compare folder} {
    if {[auto_execok gnuplot] eq ""} {
        error "bias: gnuplot is not installed, so the plots cannot be drawn"
    }
    file mkdir $folder
    set conditions [dict keys [dict get $sweep conditions]]
    set written {}
    foreach cell [bias::cells $sweep [lindex $conditions 0]] {
        foreach quantity {delay leakage} {
            set svg [file join $folder bias_${quantity}_$cell.svg]
            set script [file join $folder bias_${quantity}_$cell.gp]
            spice::write_text $script "[bias::plot_script $sweep $compare $cell $quantity $svg.part]\n"
            file delete $svg.part
            if {[catch {exec gnuplot $script 2>@1} output]} {
                error "bias: gnuplot failed on $script: $output"
            }
            bias::check_svg $svg.part
            file rename -force $svg.part $svg
            lappend written $svg
        }
    }
    return $written
}

#------------------------------------------------------------------------
# Make fragment
#------------------------------------------------------------------------

proc bias::makefile {path} {
    variable root
    set conditions [bias::project_conditions]
    set sources "cells.tcl signoff/tub-smith.limits.toml signoff/tub-smith.toml char/bias.tcl char/liberty.tcl char/logic.tcl char/corners.tcl char/spice.tcl"
    set lines [list "# jobs.mk  VNB sweep jobs, one run folder each" \
        "# Written by char/bias.tcl makefile; do not edit." ""]
    set results {}
    foreach job [bias::jobs $conditions] {
        lassign $job condition cell name
        set result "build/char/bias/$condition/$cell/$name/result.txt"
        lappend results $result
        lappend lines "$result: build/extracted/$cell.spice $sources" \
            "\ttclsh char/bias.tcl run $condition $cell $name" ""
    }
    set libraries [lmap {corner library} [corners::libraries [file join $root signoff tub-smith.toml]] {set library}]
    set plots [lmap name [bias::plot_names [bias::swept_cells]] {file join build/char/bias/plots $name}]
    lappend lines \
        "build/char/bias/sweep.txt: [join $results] char/bias.tcl" \
        "\ttclsh char/bias.tcl sweep \$@" "" \
        "build/char/bias/compare.txt: build/char/bias/sweep.txt [join $libraries] char/bias.tcl char/libparse.tcl char/model.tcl" \
        "\ttclsh char/bias.tcl compare \$< > \$@.part || { cat \$@.part; exit 1; }" \
        "\tmv \$@.part \$@" "" \
        "build/char/bias/trim.txt: build/char/bias/sweep.txt char/bias.tcl char/logic.tcl cells.tcl" \
        "\ttclsh char/bias.tcl trim \$< > \$@.part || { cat \$@.part; exit 1; }" \
        "\tmv \$@.part \$@" "" \
        "[join $plots] &: build/char/bias/sweep.txt build/char/bias/compare.txt char/bias.tcl" \
        "\ttclsh char/bias.tcl plot build/char/bias/sweep.txt build/char/bias/compare.txt build/char/bias/plots" "" \
        "BIAS := build/char/bias/compare.txt build/char/bias/trim.txt [join $plots]" ""
    file mkdir [file dirname $path]
    spice::write_text $path "[join $lines \n]\n"
}

#------------------------------------------------------------------------
# Entry
#------------------------------------------------------------------------

proc bias::main {arguments} {
    variable root
    set command [lindex $arguments 0]
    set rest [lrange $arguments 1 end]
    set usage {
        makefile {1 "OUT_FILE"}
        run      {3 "CONDITION CELL JOB"}
        sweep    {1 "OUT_FILE"}
        compare  {1 "SWEEP"}
        trim     {1 "SWEEP"}
        plot     {3 "SWEEP COMPARE FOLDER"}
    }
    if {![dict exists $usage $command]} {
        error "usage: tclsh char/bias.tcl [join [dict keys $usage] |] ..."
    }
    lassign [dict get $usage $command] count words
    if {[llength $rest] != $count} {
        error "usage: tclsh char/bias.tcl $command $words"
    }
    switch -- $command {
        makefile { bias::makefile {*}$rest }
        run {
            lassign $rest condition cell job
            if {$cell ni [bias::swept_cells]} {
                error "cell '$cell' is no built logic cell with inputs"
            }
            if {$job eq "static"} {
                bias::run_static $condition $cell
            } elseif {$job in [cells::inputs $cell]} {
                bias::run_arc $condition $cell $job
            } else {
                error "job '$job' of $cell is neither an input nor static"
            }
        }
        sweep { bias::gather [bias::project_conditions] {*}$rest }
        compare {
            set sweep [bias::read_sweep [lindex $rest 0]]
            set libraries [dict map {corner library} [corners::libraries [file join $root signoff tub-smith.toml]] {
                file join $root $library
            }]
            set rows [bias::compare $sweep [corners::project $root] $libraries]
            puts [bias::report $rows]
            if {[lsearch -exact [lmap row $rows {dict get $row result}] miss] >= 0} {
                exit 1
            }
        }
        trim { puts [bias::trim_report [bias::read_sweep [lindex $rest 0]]] }
        plot {
            lassign $rest sweep compare folder
            bias::plot [bias::read_sweep $sweep] [bias::read_compare $compare] $folder
        }
    }
}

if {[info exists argv0] && [file tail $argv0] eq "bias.tcl"} {
    if {[catch {bias::main $argv} problem]} {
        puts stderr "bias: [regsub {^bias: } $problem {}]"
        exit 1
    }
}
