#------------------------------------------------------------------------
# model.tcl  Linear delay model beside the Liberty tables
#------------------------------------------------------------------------

# Run as: tclsh char/model.tcl LIBERTY RESISTANCE_FILE CORNER
#     or: tclsh char/model.tcl fo4check LIBERTY FO4_FILE

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # largest relative gap of p + 4 k C_in to the measured fanout of four
    variable fo4_limit 0.10

    # Worst-case driving stack of each cell from output to rail, one entry
    # per series device giving its parallel fingers. A finger is the
    # template's nmos_width (0.81 um) or pmos_width (1.89 um).
    #   INVX1    recipe inverter  one finger each way
    #   NAND2X1  recipe nand      A over B, two fingers each; the two
    #                             fingers of one input's PMOS on
    #   AOI21X1  recipe aoi21     the A-B stack of nand, C alone (two
    #                             fingers) being no worse; C with three
    #                             fingers, then A or B with two
    #   INVX2, INVX4  recipe inverter  2 and 4 fingers each way
    #   BUFX2    recipe buffer    the 2-finger output stage
    #   NOR2X1   recipe nor       one input's three NMOS fingers; A over
    #                             B, four fingers each
    #   NAND2X2  recipe nand      NAND2X1 drawn twice, so four fingers
    #                             on each device of either stack
    #   INVX1L10 recipe inverter  one finger each way, at L 1.00 um
    # The resistance per um comes from devices at the release lengths,
    # so the prediction for INVX1L10 is low by the ratio of its longer
    # gates' resistance.
    #   cell     fall   rise
    variable stacks {
        INVX1    {1}    {1}
        INVX2    {2}    {2}
        INVX4    {4}    {4}
        BUFX2    {2}    {2}
        NAND2X1  {2 2}  {2}
        NOR2X1   {3}    {4 4}
        AOI21X1  {2 2}  {3 2}
        NAND2X2  {4 4}  {4}
        INVX1L10 {1}    {1}
    }

    # timing types whose groups carry delay tables, and the tables they need
    variable delay_types {
        ""                  {cell_rise cell_fall}
        combinational       {cell_rise cell_fall}
        combinational_rise  {cell_rise}
        combinational_fall  {cell_fall}
        rising_edge         {cell_rise cell_fall}
        falling_edge        {cell_rise cell_fall}
    }

    # constraint arcs, which hold no delay
    variable constraint_types {
        setup_rising setup_falling hold_rising hold_falling
        recovery_rising recovery_falling removal_rising removal_falling
        min_pulse_width minimum_period skew_rising skew_falling
        non_seq_setup_rising non_seq_setup_falling non_seq_hold_rising non_seq_hold_falling
        nochange_high_high nochange_high_low nochange_low_high nochange_low_low
    }
}

source [file join $model::root tech template.tcl]
source [file join $model::root char libparse.tcl]
source [file join $model::root char fo4.tcl]

#------------------------------------------------------------------------
# Resistance file
#------------------------------------------------------------------------

# {corner {device {method ohm_um ...} ...} ...} from either of two forms:
#   tt  nmos  dc  ohm_um  1234.5
# one resistance a line, or the tables of char/resistance.tcl, each under a
# header line that starts with "corner" and read by its columns device,
# method and r_ohm_um, or method, rn_ohm_um and rp_ohm_um. The second
# table repeats the first, so a value given twice must agree.
proc model::read_resistance {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "model: resistance file $path is missing"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set found [dict create]
    set header {}
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq ""} {
            set header {}
            continue
        }
        set text [string trim [regsub {#.*$} $line ""]]
        if {$text eq ""} {
            continue
        }
        if {[catch {llength $text} count]} {
            error "model: $path line $number: '$text' cannot be split into fields"
        }

        # table header
        if {[lindex $text 0] eq "corner"} {
            if {!("method" in $text && (("device" in $text && "r_ohm_um" in $text)
                    || ("rn_ohm_um" in $text && "rp_ohm_um" in $text)))} {
                error "model: $path line $number: a table with columns '$text' holds no resistance per um"
            }
            set header $text
            continue
        }

        # table row
        if {$header ne ""} {
            if {$count != [llength $header]} {
                error "model: $path line $number: $count fields under a header of [llength $header]"
            }
            set row [dict create]
            foreach name $header value $text {
                dict set row $name $value
            }
            set corner [dict get $row corner]
            set method [dict get $row method]
            if {"device" in $header} {
                model::add_resistance found $path $number $corner [dict get $row device] $method \
                    [dict get $row r_ohm_um]
            } else {
                model::add_resistance found $path $number $corner nmos $method [dict get $row rn_ohm_um]
                model::add_resistance found $path $number $corner pmos $method [dict get $row rp_ohm_um]
            }
            continue
        }

        # one resistance a line
        if {$count != 5} {
            error "model: $path line $number: '$text' is not 'corner device method unit value'"
        }
        lassign $text corner device method unit value
        if {$unit ne "ohm_um"} {
            error "model: $path line $number: unit '$unit'; only ohm_um is read"
        }
        model::add_resistance found $path $number $corner $device $method $value
    }
    if {[dict size $found] == 0} {
        error "model: resistance file $path holds no resistance"
    }
    return $found
}

proc model::add_resistance {found_name path number corner device method value} {
    upvar 1 $found_name found
    if {![string is double -strict $value] || $value <= 0} {
        error "model: $path line $number: '$value' is no positive resistance"
    }
    if {[dict exists $found $corner $device $method]} {
        set earlier [dict get $found $corner $device $method]
        if {$earlier != $value} {
            error "model: $path line $number: $corner $device $method is $value here but $earlier above"
        }
        return
    }
    dict set found $corner $device $method $value
}

# {nmos ohm_um pmos ohm_um} of one corner
proc model::per_um {resistances corner {method dc}} {
    if {![dict exists $resistances $corner]} {
        error "model: no resistance for corner '$corner'; corners are [join [dict keys $resistances] {, }]"
    }
    set result [dict create]
    foreach device {nmos pmos} {
        if {![dict exists $resistances $corner $device $method]} {
            error "model: no $method resistance for $device at corner '$corner'"
        }
        dict set result $device [dict get $resistances $corner $device $method]
    }
    return $result
}

#------------------------------------------------------------------------
# RC prediction
#------------------------------------------------------------------------

# effective resistance in ohm of the stack that drives the output edge
proc model::drive_resistance {cell edge per_um} {
    variable stacks
    if {$edge ni {rise fall}} {
        error "model: edge '$edge'; edges are rise and fall"
    }
    set found 0
    foreach {name fall rise} $stacks {
        if {$name eq $cell} {
            set found 1
            break
        }
    }
    if {!$found} {
        error "model: cell $cell has no driving stack in the model's table"
    }

    if {$edge eq "fall"} {
        set device nmos
        set fingers $fall
        set finger_width $template::nmos_width
    } else {
        set device pmos
        set fingers $rise
        set finger_width $template::pmos_width
    }
    if {![dict exists $per_um $device]} {
        error "model: no resistance for $device"
    }
    set resistance 0.0
    foreach count $fingers {
        set resistance [expr {$resistance + [dict get $per_um $device] / ($count * $finger_width)}]
    }
    return $resistance
}

# (3 R C + R C_L) ln 2 in s from ohm and F. The input of an X1 cell is
# 3 C in the units of Basic Standard Cells, 3.1 INVX1, so the measured
# input capacitance stands in for 3 C.
proc model::rc_delay {resistance input_capacitance load} {
    return [expr {($resistance * $input_capacitance + $resistance * $load) * log(2.0)}]
}

#------------------------------------------------------------------------
# Fit
#------------------------------------------------------------------------

proc model::check_index {index what} {
    if {[llength $index] < 2} {
        error "model: $what has [llength $index] entry; at least 2 are needed"
    }
    for {set at 1} {$at < [llength $index]} {incr at} {
        if {[lindex $index $at] <= [lindex $index $at-1]} {
            error "model: $what is not rising at entry [expr {$at + 1}] ([join $index {, }])"
        }
    }
}

# least-squares {p k} of t = p + k x
proc model::fit {loads times} {
    if {[llength $loads] != [llength $times]} {
        error "model: [llength $loads] loads against [llength $times] times"
    }
    model::check_index $loads "the load index"
    set count [llength $loads]
    set load_sum 0.0
    set time_sum 0.0
    foreach load $loads time $times {
        set load_sum [expr {$load_sum + $load}]
        set time_sum [expr {$time_sum + $time}]
    }
    set load_mean [expr {$load_sum / $count}]
    set time_mean [expr {$time_sum / $count}]
    set spread 0.0
    set covariance 0.0
    foreach load $loads time $times {
        set spread [expr {$spread + ($load - $load_mean) ** 2}]
        set covariance [expr {$covariance + ($load - $load_mean) * ($time - $time_mean)}]
    }
    set slope [expr {$covariance / $spread}]
    return [list [expr {$time_mean - $slope * $load_mean}] $slope]
}

#------------------------------------------------------------------------
# Interpolation
#------------------------------------------------------------------------

# {at weight} with x = (1 - weight) index(at) + weight index(at + 1).
# Nothing is read beyond the ends of the index.
proc model::locate {index x what} {
    set first [lindex $index 0]
    set last  [lindex $index end]
    set slack [expr {1e-9 * ($last - $first)}]
    if {$x < $first - $slack || $x > $last + $slack} {
        error "model: $what [format %.9g $x] lies outside the index ([join $index {, }])"
    }
    set at 0
    while {$at < [llength $index] - 2 && $x > [lindex $index $at+1]} {
        incr at
    }
    set low  [lindex $index $at]
    set high [lindex $index $at+1]
    set weight [expr {max(0.0, min(1.0, ($x - $low) / double($high - $low)))}]
    return [list $at $weight]
}

# one row of a slew-by-load table, interpolated along slew
proc model::row_at {table slew what} {
    lassign [model::locate [dict get $table slews] $slew "the slew of $what"] at weight
    set low  [lindex [dict get $table values] $at]
    set high [lindex [dict get $table values] $at+1]
    return [lmap lower $low upper $high {expr {(1.0 - $weight) * $lower + $weight * $upper}}]
}

proc model::lookup {table slew load what} {
    set row [model::row_at $table $slew $what]
    lassign [model::locate [dict get $table loads] $load "the load of $what"] at weight
    return [expr {(1.0 - $weight) * [lindex $row $at] + $weight * [lindex $row $at+1]}]
}

#------------------------------------------------------------------------
# Liberty
#------------------------------------------------------------------------

# {seconds farads}: the size of one Liberty time and load unit
proc model::units {tree} {
    set time_unit [libparse::attribute $tree time_unit ""]
    if {![regexp -nocase {^\s*([0-9.eE+-]+)\s*(s|ms|us|ns|ps|fs)\s*$} $time_unit -> size unit]
            || ![string is double -strict $size]} {
        error "model: time_unit '$time_unit' cannot be read"
    }
    set scale [dict get {s 1.0 ms 1e-3 us 1e-6 ns 1e-9 ps 1e-12 fs 1e-15} [string tolower $unit]]
    set seconds [expr {$size * $scale}]

    set load_unit [libparse::complex $tree capacitive_load_unit {}]
    lassign $load_unit size unit
    if {[llength $load_unit] != 2 || ![string is double -strict $size]
            || [string tolower $unit] ni {ff pf nf uf}} {
        error "model: capacitive_load_unit ([join $load_unit {, }]) cannot be read"
    }
    set scale [dict get {ff 1e-15 pf 1e-12 nf 1e-9 uf 1e-6} [string tolower $unit]]
    return [list $seconds [expr {$size * $scale}]]
}

# {slews S loads L values V} of one table over slew and load, with one
# row of V per slew, in Liberty units
proc model::slew_table {timing kind what} {
    if {[catch {libparse::table $timing $kind} table]} {
        error "model: $what: [regsub {^libparse: } $table {}]"
    }
    set variable_1 [expr {[dict exists $table variable_1] ? [dict get $table variable_1] : ""}]
    set variable_2 [expr {[dict exists $table variable_2] ? [dict get $table variable_2] : ""}]
    if {![dict exists $table index_2] || [dict exists $table index_3]} {
        error "model: $what is not a table over slew and load"
    }
    set slews [dict get $table index_1]
    set loads [dict get $table index_2]
    set values [dict get $table values]

    # Some writers put the load first; the table is turned to slew rows.
    if {$variable_1 eq "total_output_net_capacitance" && $variable_2 eq "input_net_transition"} {
        lassign [list $loads $slews] slews loads
        set turned {}
        for {set column 0} {$column < [llength $slews]} {incr column} {
            set row {}
            foreach line $values {
                lappend row [lindex $line $column]
            }
            lappend turned $row
        }
        set values $turned
    } elseif {!($variable_1 in {"" input_net_transition} && $variable_2 in {"" total_output_net_capacitance})} {
        error "model: $what runs over '$variable_1' and '$variable_2', not input slew and load"
    }

    model::check_index $loads "the load index of $what"
    model::check_index $slews "the slew index of $what"
    return [dict create slews $slews loads $loads values $values]
}

#------------------------------------------------------------------------
# Slew at fanout of four
#------------------------------------------------------------------------

# Input slews {rise S fall S}, in Liberty units, at which the rise and
# fall delays of an arc are fitted. They are the fixed point of the
# arc's own transition tables at a load of four times the input pin's
# capacitance, the slews of a chain of the cell at fanout of four. In a
# negative unate arc an output rise follows an input fall, so the rise
# delay is read at the fall slew and the other way round.
proc model::fo4_slews {timing load what} {
    set sense [libparse::attribute $timing timing_sense ""]
    if {$sense ni {negative_unate positive_unate}} {
        error "model: $what has timing_sense '$sense'; the slew at fanout of four is found for unate arcs only"
    }
    set tables [dict create]
    foreach edge {rise fall} {
        dict set tables $edge [model::slew_table $timing ${edge}_transition "$what ${edge}_transition"]
    }
    set cross [expr {$sense eq "negative_unate"}]

    # Steps on the way may leave the index, so they are held to it; a
    # fixed point outside the index still fails at the last step.
    set slews [dict create rise [lindex [dict get $tables rise slews] 0] fall [lindex [dict get $tables fall slews] 0]]
    set tolerance [expr {1e-12 * [lindex [dict get $tables rise slews] end]}]
    for {set step 0} {$step < 200} {incr step} {
        set next [dict create]
        foreach edge {rise fall} other {fall rise} {
            set source [expr {$cross ? $other : $edge}]
            set index [dict get $tables $source slews]
            set input [expr {max([lindex $index 0], min([lindex $index end], [dict get $slews $source]))}]
            dict set next $edge [model::lookup [dict get $tables $edge] $input $load "$what ${edge}_transition"]
        }
        set change [expr {max(abs([dict get $next rise] - [dict get $slews rise]),
                              abs([dict get $next fall] - [dict get $slews fall]))}]
        set slews $next
        if {$change <= $tolerance} {
            foreach edge {rise fall} {
                model::locate [dict get $tables $edge slews] [dict get $slews $edge] \
                    "the slew at fanout of four of $what, ${edge}_transition"
            }
            if {$cross} {
                return [dict create rise [dict get $slews fall] fall [dict get $slews rise]]
            }
            return $slews
        }
    }
    error "model: the slew at fanout of four of $what does not settle in 200 steps"
}

#------------------------------------------------------------------------
# Arcs
#------------------------------------------------------------------------

# One dict per arc and edge: cell pin related edge when slew cin p k
# load_max liberty_max, in ps and fF, and with per_um given also rc_zero
# and rc_max.
proc model::arcs {tree {per_um {}}} {
    variable delay_types
    variable constraint_types

    lassign [model::units $tree] seconds farads
    set to_ps [expr {$seconds / 1e-12}]
    set to_ff [expr {$farads / 1e-15}]

    set rows {}
    foreach cell_name [libparse::cells $tree] {
        set cell [libparse::cell $tree $cell_name]
        foreach pin [libparse::groups $cell pin] {
            foreach timing [libparse::timings $pin] {
                set type [libparse::attribute $timing timing_type ""]
                if {$type in $constraint_types} {
                    continue
                }
                if {![dict exists $delay_types $type]} {
                    error "model: $cell_name [libparse::label $timing] has timing_type '$type', which the model does not cover"
                }
                set related_pins [libparse::attribute $timing related_pin ""]
                set when [libparse::attribute $timing when "-"]
                if {[llength $related_pins] == 0} {
                    error "model: $cell_name [libparse::label $timing] has no related_pin"
                }
                set output [dict get $pin name]

                set tables [dict create]
                foreach kind [dict get $delay_types $type] {
                    dict set tables $kind [model::slew_table $timing $kind "$cell_name pin $output $kind"]
                }

                foreach related $related_pins {
                    set input [libparse::pin $cell $related]
                    set input_capacitance [libparse::attribute $input capacitance ""]
                    if {![string is double -strict $input_capacitance] || !($input_capacitance > 0)} {
                        error "model: $cell_name pin $related has no capacitance"
                    }
                    set slews [model::fo4_slews $timing [expr {4.0 * $input_capacitance}] \
                        "$cell_name pin $output from $related"]
                    set input_farads [expr {$input_capacitance * $farads}]

                    dict for {kind table} $tables {
                        set edge [expr {$kind eq "cell_rise" ? "rise" : "fall"}]
                        set slew [dict get $slews $edge]
                        set times [model::row_at $table $slew "$cell_name pin $output $kind"]
                        set loads_ff [lmap load [dict get $table loads] {expr {$load * $to_ff}}]
                        set times_ps [lmap time $times {expr {$time * $to_ps}}]
                        lassign [model::fit $loads_ff $times_ps] intercept slope
                        set row [dict create cell $cell_name pin $output related $related edge $edge \
                            when $when slew [expr {$slew * $to_ps}] cin [expr {$input_capacitance * $to_ff}] \
                            p $intercept k $slope load_max [lindex $loads_ff end] liberty_max [lindex $times_ps end]]
                        if {[llength $per_um] > 0} {
                            set resistance [model::drive_resistance $cell_name $edge $per_um]
                            set load_max [expr {[lindex $loads_ff end] * 1e-15}]
                            dict set row rc_zero [expr {[model::rc_delay $resistance $input_farads 0.0] / 1e-12}]
                            dict set row rc_max [expr {[model::rc_delay $resistance $input_farads $load_max] / 1e-12}]
                        }
                        lappend rows $row
                    }
                }
            }
        }
    }
    return $rows
}

#------------------------------------------------------------------------
# Fanout of four
#------------------------------------------------------------------------

# {estimate E measured M ratio R cin C} in ps and fF. The estimate is
# p + 4 k C_in of INVX1 from A, the mean of rise and fall, against the
# INVX1 mean of the fanout-of-four file. Both must be at one corner and
# supply.
proc model::fo4_compare {tree fo4} {
    set corner [libparse::attribute $tree default_operating_conditions ""]
    if {$corner eq ""} {
        error "model: the Liberty file has no default_operating_conditions"
    }
    set voltage [libparse::attribute [libparse::child $tree operating_conditions $corner] voltage ""]
    if {![dict exists $fo4 INVX1]} {
        error "model: the fanout-of-four file has no row for INVX1"
    }
    set measured [dict get $fo4 INVX1]
    if {[dict get $measured corner] ne $corner} {
        error "model: the fanout-of-four row of INVX1 is at [dict get $measured corner], the Liberty file at $corner"
    }
    if {![string is double -strict $voltage] || abs($voltage - [dict get $measured volts]) > 0.005} {
        error "model: the fanout-of-four row of INVX1 is at [dict get $measured volts] V, the Liberty file at '$voltage' V"
    }

    set sum 0.0
    set found {}
    foreach row [model::arcs $tree] {
        if {[dict get $row cell] eq "INVX1" && [dict get $row pin] eq "Y" && [dict get $row related] eq "A"} {
            lappend found [dict get $row edge]
            set sum [expr {$sum + [dict get $row p] + 4.0 * [dict get $row k] * [dict get $row cin]}]
            set cin [dict get $row cin]
        }
    }
    if {[lsort $found] ne {fall rise}} {
        error "model: INVX1 has the arcs from A to Y '[join $found {, }]', not one rise and one fall"
    }
    set estimate [expr {$sum / 2.0}]
    set mean [dict get $measured mean]
    return [dict create estimate $estimate measured $mean ratio [expr {$estimate / $mean}] cin $cin]
}

proc model::fo4check {liberty_path fo4_path} {
    variable fo4_limit
    set fo4 [fo4::read $fo4_path]
    set compared [model::fo4_compare [libparse::read_file $liberty_path] $fo4]
    set ratio [dict get $compared ratio]
    puts [format "%-38s %8.1f ps" "INVX1 p + 4 k C_in, C_in [format %.3f [dict get $compared cin]] fF" [dict get $compared estimate]]
    puts [format "%-38s %8.1f ps" "INVX1 fanout of four, measured" [dict get $compared measured]]
    puts [format "%-38s %8.3f" "ratio" $ratio]
    if {abs($ratio - 1.0) > $fo4_limit} {
        error "model: p + 4 k C_in is [format %.3f $ratio] times the measured fanout of four, beyond [format %g [expr {100 * $fo4_limit}]] %"
    }
}

#------------------------------------------------------------------------
# Report
#------------------------------------------------------------------------

proc model::report {rows} {
    set heads   {cell pin related edge when slew/ps p/ps k/(ps/fF) CLmax/fF RC(0)/ps RC(CLmax)/ps Liberty(CLmax)/ps}
    set keys    {cell pin related edge when slew p k load_max rc_zero rc_max liberty_max}
    set formats {%s %s %s %s %s %.1f %.3f %.4f %.3f %.3f %.3f %.3f}

    set table [list $heads]
    foreach row $rows {
        set line {}
        foreach key $keys format $formats {
            lappend line [format $format [dict get $row $key]]
        }
        lappend table $line
    }

    set widths {}
    foreach head $heads {
        lappend widths 0
    }
    foreach line $table {
        set column 0
        foreach field $line {
            lset widths $column [expr {max([lindex $widths $column], [string length $field])}]
            incr column
        }
    }

    # text columns to the left, numbers to the right
    set text {}
    foreach line $table {
        set fields {}
        set column 0
        foreach field $line width $widths {
            lappend fields [format [expr {$column < 5 ? "%-*s" : "%*s"}] $width $field]
            incr column
        }
        lappend text [string trimright [join $fields "  "]]
    }
    return [join $text \n]
}


#------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------

proc model::main {arguments} {
    if {[lindex $arguments 0] eq "fo4check"} {
        if {[llength $arguments] != 3} {
            error "model: usage: tclsh char/model.tcl fo4check LIBERTY FO4_FILE"
        }
        model::fo4check {*}[lrange $arguments 1 end]
        return
    }
    if {[llength $arguments] != 3} {
        error "model: usage: tclsh char/model.tcl LIBERTY RESISTANCE_FILE CORNER"
    }
    lassign $arguments liberty_path resistance_path corner
    set per_um [model::per_um [model::read_resistance $resistance_path] $corner]
    set tree [libparse::read_file $liberty_path]
    set rows [model::arcs $tree $per_um]
    if {[llength $rows] == 0} {
        error "model: $liberty_path holds no delay arc"
    }
    puts [model::report $rows]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {model::main $::argv} problem]} {
        puts stderr $problem
        exit 1
    }
}
