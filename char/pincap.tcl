#------------------------------------------------------------------------
# pincap.tcl  Pin capacitance checked against a driven pin
#------------------------------------------------------------------------

# tclsh char/pincap.tcl check CORNER CELL PIN RESULT_FILE

namespace eval pincap {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable driver    INVX1
    variable tolerance 0.03
    variable sources   {vsense vvdd vvnb}
}

source [file join $pincap::root char liberty.tcl]

proc pincap::fail {message} {
    puts stderr "pincap: $message"
    exit 1
}

#------------------------------------------------------------------------
# Liberty figures
#------------------------------------------------------------------------

# {rise C fall C mean C} of one pin from a static job result, in pF
proc pincap::liberty_figures {path pin} {
    set result [liberty::load_result $path]
    set found [dict create]
    foreach edge {rise fall mean} {
        set key capacitance,$pin,$edge
        if {![dict exists $result $key]} {
            error "$path holds no $key"
        }
        set value [dict get $result $key]
        if {![spice::is_number $value] || $value <= 0} {
            error "$path gives $key as '$value', which is no capacitance"
        }
        dict set found $edge $value
    }
    return $found
}

#------------------------------------------------------------------------
# Driven pin
#------------------------------------------------------------------------

# port nodes of a subcircuit, with any port named in `map` renamed
proc pincap::instance {name cell map} {
    lassign [liberty::netlist $cell] path ports
    set nodes {}
    foreach port $ports {
        set port [string toupper $port]
        if {$port ni [cells::field $cell ports]} {
            error "the netlist of $cell has a port $port that the cell list lacks"
        }
        lappend nodes [expr {[dict exists $map $port] ? [dict get $map $port] : [liberty::node $port]}]
    }
    return "$name [join $nodes] $cell"
}

# The driver's output reaches the pin through vsense, a 0 V source, and
# the cell's output carries the pin capacitance load. The driver's own
# input ramps at the pin slew; the edge it hands on is its own.
proc pincap::head {corner cell pin} {
    variable driver
    set values [liberty::corner $corner]
    set out [liberty::node [lindex [liberty::outputs $cell] 0]]
    set driver_in [lindex [cells::inputs $driver] 0]
    set driver_out [lindex [liberty::outputs $driver] 0]

    set lines [list [liberty::models [dict get $values process]]]
    foreach name [lsort -unique [list $cell $driver]] {
        lappend lines ".include [lindex [liberty::netlist $name] 0]"
    }
    lappend lines ".temp [dict get $values temp]"
    foreach {node volts} [cells::supply_levels $cell [liberty::settings $values]] {
        lappend lines "v$node $node 0 $volts"
    }
    lappend lines "vdrive drive 0 pwl(0 0 1 0)" \
        [pincap::instance xdrive $driver [list $driver_in drive $driver_out driven]] \
        "vsense driven [liberty::node $pin] 0"
    foreach other [cells::inputs $cell] {
        if {$other ne $pin} {
            lappend lines "v[liberty::node $other] [liberty::node $other] 0 pwl(0 0 1 0)"
        }
    }
    lappend lines "cload_$out $out 0 [expr {$liberty::pin_load * 1e-12}]" \
        [pincap::instance xdut $cell {}] \
        ".option $liberty::options" ".control" "set num_threads=1"
    return $lines
}

# Trial dicts of the Liberty's static job for each planned edge, with the
# driver's input ramped and the charge taken through vsense. The driver
# inverts, so its input falls for a rising pin. The pin charge and both
# supplies must settle. A positive `long` (s) ends each window there.
proc pincap::trials {plan vdd {long 0}} {
    variable sources
    lassign [liberty::pin_window] start duration stop
    if {$long > 0} {
        if {$long <= $start + $duration} {
            error [format "a window ending at %.4g ns cuts the ramp, which ends at %.4g ns" \
                [expr {$long * 1e9}] [expr {($start + $duration) * 1e9}]]
        }
        set stop $long
    }
    set found {}
    foreach entry $plan {
        lassign $entry number name edge when level levels
        set holds {}
        foreach {other other_level} $levels {
            lappend holds $other [expr {$other_level * $vdd}]
        }
        lappend found [dict create number $number holds $holds drive vdrive meter vsense \
            from [expr {$edge eq "rise" ? $vdd : 0}] to [expr {$edge eq "rise" ? 0 : $vdd}] \
            start $start duration $duration settle [expr {$stop - $start - $duration}] \
            sources $sources]
    }
    return $found
}

# {trial pin edge when level levels} of each edge of `pin` that switches
# the output
proc pincap::plan {cell pin} {
    set plan {}
    foreach entry [liberty::pin_edges [cells::field $cell function] [cells::inputs $cell]] {
        lassign $entry name levels edge level
        if {$name eq $pin} {
            lappend plan [list [llength $plan] $pin $edge [liberty::when_text $levels] $level $levels]
        }
    }
    if {![llength $plan]} {
        error "no edge of $cell pin $pin switches the output"
    }
    return $plan
}

# {rise C fall C mean C} of the driven pin in pF from the logs of its
# passes, a later pass replacing an edge's charge from an earlier one
proc pincap::driven_figures {logs plan vdd pin} {
    set rows [dict create]
    foreach log $logs {
        if {![file isfile $log]} {
            error "ngspice log $log is missing"
        }
        set text [spice::read_text $log]
        if {[catch {spice::check_log $text 1} problem]} {
            error "$problem; see $log"
        }
        foreach row [liberty::rows $text charge 5] {
            dict set rows [lindex $row 0] $row
        }
    }
    set lines {}
    foreach entry $plan {
        set number [lindex $entry 0]
        if {[dict exists $rows $number]} {
            lappend lines "charge [dict get $rows $number]"
        }
    }
    set edges [liberty::edge_charges [join $lines \n] $plan $vdd [join $logs {, }]]
    set result [liberty::pin_capacitance $edges]
    set found [dict create]
    foreach edge {rise fall mean} {
        dict set found $edge [dict get $result capacitance,$pin,$edge]
    }
    return $found
}

# Driven pin figures, each edge's window lengthened until its pin charge
# and supply currents have settled; a positive `long` (s) starts every
# window at that length
proc pincap::measure {corner cell pin plan folder {long 0}} {
    variable driver
    set vdd [dict get [liberty::corner $corner] vdd]
    set out [liberty::node [lindex [liberty::outputs $cell] 0]]
    liberty::run_trials $folder "$cell $pin driven by $driver at $corner" \
        [pincap::head $corner $cell $pin] [pincap::trials $plan $vdd $long] \
        [list liberty::charge_trial $out] charge
    return [pincap::driven_figures [liberty::pass_logs $folder] $plan $vdd $pin]
}

#------------------------------------------------------------------------
# Comparison
#------------------------------------------------------------------------

# {rows beyond}: rows of {edge liberty driven difference}, with the
# difference taken over the Liberty figure, and the edges beyond tolerance
proc pincap::compare {liberty driven tolerance} {
    set rows {}
    set beyond {}
    foreach edge {rise fall mean} {
        set expected [dict get $liberty $edge]
        set measured [dict get $driven $edge]
        set difference [expr {($measured - $expected) / $expected}]
        lappend rows [list $edge $expected $measured $difference]
        if {abs($difference) > $tolerance} {
            lappend beyond $edge
        }
    }
    return [list $rows $beyond]
}

proc pincap::report {cell pin corner rows} {
    variable driver
    set lines [list "$cell $pin at $corner, driven by $driver, in fF" \
        [format "%-6s %9s %9s %11s" edge Liberty driven difference]]
    foreach row $rows {
        lassign $row edge expected measured difference
        lappend lines [format "%-6s %9.3f %9.3f %9.2f %%" $edge \
            [expr {$expected * 1e3}] [expr {$measured * 1e3}] [expr {$difference * 100}]]
    }
    return [join $lines \n]
}

proc pincap::check {corner cell pin result_path} {
    variable tolerance
    if {$cell ni [liberty::logic_cells]} {
        error "cell '$cell' is no built logic cell"
    }
    if {$pin ni [cells::inputs $cell]} {
        error "'$pin' is no input of $cell"
    }
    set liberty [pincap::liberty_figures $result_path $pin]

    set plan [pincap::plan $cell $pin]
    set folder [file join [file dirname [file normalize $result_path]] pincap_$pin]
    set driven [pincap::measure $corner $cell $pin $plan $folder]

    lassign [pincap::compare $liberty $driven $tolerance] rows beyond
    puts [pincap::report $cell $pin $corner $rows]
    if {[llength $beyond]} {
        error "$cell $pin differs from the driven pin by more than\
            [format %g [expr {$tolerance * 100}]] % ([join $beyond {, }])"
    }
}

#------------------------------------------------------------------------
# Entry
#------------------------------------------------------------------------

if {[info exists argv0] && [file tail $argv0] eq "pincap.tcl"} {
    if {[lindex $argv 0] ne "check" || [llength $argv] != 5} {
        pincap::fail "usage: tclsh char/pincap.tcl check CORNER CELL PIN RESULT_FILE"
    }
    if {[catch {pincap::check {*}[lrange $argv 1 end]} problem]} {
        pincap::fail $problem
    }
}
