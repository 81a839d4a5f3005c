#------------------------------------------------------------------------
# tie.tcl  Output level of a tie cell under load
#------------------------------------------------------------------------

# Run as: tclsh bench/tie.tcl CELL, as the signoff bench tie_CELL

source [file join [file dirname [file dirname [file normalize [info script]]]] bench tub.tcl]

namespace eval tie {
    variable fanout 10
    variable load   INVX4
    variable leak   1e-6
}

proc tie::fail {message} {
    puts stderr "tie: $message"
    exit 1
}

#------------------------------------------------------------------------
# Cell
#------------------------------------------------------------------------

# the rail that the output is tied to, from the cell's function
proc tie::rail {cell} {
    set function [cells::field $cell function]
    switch -- $function {
        1       { return vdd }
        0       { return vss }
        default { error "$cell has the function '$function', not a constant 1 or 0" }
    }
}

proc tie::output {cell} {
    set outputs [cells::outputs $cell]
    if {[llength $outputs] != 1} {
        error "$cell has [llength $outputs] outputs, not 1"
    }
    return [lindex $outputs 0]
}

# Net that holds the gate of the output device, read from the cell's
# .subckt in a netlist. Exactly one device may have the output on its
# drain or source, and its gate must be an inner net, not a port. A
# keeper with only its gate on the output is not counted.
proc tie::held_gate {text cell output} {
    set text [regsub -all {\n\+} $text " "]
    set inside 0
    set ports {}
    set gates {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
            set inside 1
            set ports [lsearch -all -inline -not -regexp [lrange $words 2 end] =]
            continue
        }
        if {!$inside} {
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            break
        }
        if {[string index $first 0] ni {m x} || [llength $words] < 6} {
            continue
        }
        lassign $words name drain gate source
        if {$output in [list $drain $source]} {
            lappend gates $gate
        }
    }
    if {$ports eq ""} {
        error "the netlist holds no .subckt $cell"
    }
    if {$inside} {
        error "the .subckt $cell has no .ends"
    }
    if {[llength $gates] != 1} {
        error "$cell has [llength $gates] devices with a drain or source on $output, not 1"
    }
    set gate [lindex $gates 0]
    if {[lsearch -exact -nocase $ports $gate] >= 0} {
        error "$cell drives $output from a gate tied to its port $gate"
    }
    return $gate
}

#------------------------------------------------------------------------
# Deck
#------------------------------------------------------------------------

# The tie's output feeds ten INVX4 inputs, whose outputs are left free,
# and a 1 uA leak toward the far rail, through a 0 V probe.
proc tie::deck {cell header netlist vdd vnb gate} {
    variable fanout
    variable load
    variable leak
    set rail [rail $cell]
    set far [expr {$rail eq "vdd" ? "vss" : "vdd"}]
    set lines [list \
        "* Output level of $cell under $fanout $load inputs and [format %g $leak] A of leakage" \
        ".include $header" \
        ".include $netlist" \
        "" \
        [tub::element vdd  {vdd 0} "dc $vdd"] \
        [tub::element vvss {vss 0} "dc 0"] \
        [tub::element vvnb {vnb 0} "dc $vnb"] \
        "" \
        [tub::element xtie [tub::pins $cell [dict merge [cells::supply_nodes $cell] [list [output $cell] out]]] $cell] \
        [tub::element vprobe {out load} "dc 0"]]

    # loads
    set input [lindex [cells::inputs $load] 0]
    for {set index 1} {$index <= $fanout} {incr index} {
        set nodes [dict merge [cells::supply_nodes $load] [list $input load [output $load] free$index]]
        lappend lines [tub::element xload$index [tub::pins $load $nodes] $load]
    }
    if {$rail eq "vdd"} {
        set ends [list load $far]
    } else {
        set ends [list $far load]
    }
    lappend lines [tub::element ileak $ends "dc [format %g $leak]"]

    lappend lines "" ".control" "set num_threads=1" "op" \
        "let output = v(out)" "print output" \
        "let current = i(vprobe)" "print current" \
        "let gate = v(xtie.$gate)" "print gate" \
        ".endc" ".end"
    return "[join $lines \n]\n"
}

#------------------------------------------------------------------------
# Figures
#------------------------------------------------------------------------

# level is the output's distance from its rail, and hold the held gate's
# distance from the rail that turns the output device fully on, negative
# beyond that rail. current is what the tie delivers into its load; one
# short of the leak means that the load is not connected.
proc tie::figures {text cell vdd} {
    variable leak
    set rail [rail $cell]
    set output  [tub::parse_value $text output]
    set current [tub::parse_value $text current]
    set gate    [tub::parse_value $text gate]
    if {$rail eq "vdd"} {
        set level [expr {$vdd - $output}]
        set hold $gate
    } else {
        set level $output
        set hold [expr {$vdd - $gate}]
        set current [expr {-$current}]
    }
    if {$current < $leak * (1 - 1e-3)} {
        error [format "%s delivers %.4g uA into its load, short of the %.4g uA leak" \
            $cell [expr {$current * 1e6}] [expr {$leak * 1e6}]]
    }
    if {$level < -1e-6} {
        error [format "the output of %s stands %.4g mV beyond its rail" $cell [expr {-$level * 1e3}]]
    }
    return [dict create level $level hold $hold current $current]
}

# printed lines: level and hold in mV, current in uA
proc tie::report {figures} {
    return [list \
        [format "level = %.4g" [expr {[dict get $figures level] * 1e3}]] \
        [format "hold = %.4g" [expr {[dict get $figures hold] * 1e3}]] \
        [format "current = %.4g" [expr {[dict get $figures current] * 1e6}]]]
}

#------------------------------------------------------------------------
# Entry
#------------------------------------------------------------------------

proc tie::main {arguments} {
    if {[llength $arguments] != 1} {
        error "usage: tclsh bench/tie.tcl CELL"
    }
    set cell [lindex $arguments 0]
    rail $cell
    output $cell
    set setting [tub::environment]
    set header  [file normalize [dict get $setting SIGNOFF_HEADER]]
    set netlist [file normalize [dict get $setting SIGNOFF_NETLIST]]
    set out     [file normalize [dict get $setting SIGNOFF_DIR]]
    set vdd     [dict get $setting SIGNOFF_VDD]
    set vnb     [dict get $setting SIGNOFF_VNB]

    set gate [held_gate [tub::read_text $netlist] $cell [output $cell]]
    set text [tub::run [file join $out op] [deck $cell $header $netlist $vdd $vnb $gate]]
    foreach line [report [figures $text $cell $vdd]] {
        puts $line
    }
}

if {[info exists argv0] && [file tail $argv0] eq "tie.tcl"} {
    if {[catch {tie::main $argv} problem]} {
        tie::fail $problem
    }
}
