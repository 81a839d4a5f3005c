#------------------------------------------------------------------------
# verilog.tcl  Behavioural Verilog from the cell list
#------------------------------------------------------------------------

# Run as: tclsh char/verilog.tcl [-cells LIST_FILE] OUT_FILE [LIBERTY]
# Functions come from cells.tcl alone, never from a layout recipe. With a
# Liberty file, each path gets a specify delay from its tables.

namespace eval verilog {
    # the table entry taken: middle input slew, third load
    variable slew_index 3
    variable load_index 2
}

proc verilog::fail {message} {
    puts stderr "verilog: $message"
    exit 1
}

# Liberty function to a Verilog expression. Only names, !, &, |, ^ and
# parentheses are taken; anything else is refused rather than guessed.
proc verilog::expression {cell function inputs} {
    if {$function in {0 1}} {
        return "1'b$function"
    }
    if {![regexp {^[A-Za-z0-9_!&|^() ]+$} $function]} {
        error "$cell: function '$function' holds a character outside names, !, &, |, ^ and parentheses"
    }
    set depth 0
    foreach char [split $function ""] {
        if {$char eq "("} { incr depth }
        if {$char eq ")"} { incr depth -1 }
        if {$depth < 0} { break }
    }
    if {$depth != 0} {
        error "$cell: function '$function' has unbalanced parentheses"
    }
    foreach name [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $function] {
        if {$name ni $inputs} {
            error "$cell: function '$function' names '$name', which is not an input ([join $inputs {, }])"
        }
    }
    if {![regexp {[A-Za-z_]} $function]} {
        error "$cell: function '$function' names no input"
    }
    return [string trim $function]
}

# {pin {rise fall}} of every arc to the output, in ns, from the Liberty
proc verilog::delays {tree cell output inputs} {
    variable slew_index
    variable load_index
    set pin [libparse::pin [libparse::cell $tree $cell] $output]
    set found [dict create]
    foreach timing [libparse::timings $pin] {
        set related [libparse::attribute $timing related_pin]
        set pair {}
        foreach type {cell_rise cell_fall} {
            set table [libparse::table $timing $type]
            set value [lindex [dict get $table values] $slew_index $load_index]
            if {$value eq ""} {
                error "$cell: the $type table from $related has no entry at slew index $slew_index, load index $load_index"
            }
            lappend pair $value
        }
        dict set found $related $pair
    }
    foreach input $inputs {
        if {![dict exists $found $input]} {
            error "$cell: the Liberty has no arc from $input to $output"
        }
    }
    return $found
}

# the slew and load of the entry taken, from the first delay table
proc verilog::point {tree} {
    variable slew_index
    variable load_index
    foreach cell [libparse::cells $tree] {
        foreach name [libparse::pins [libparse::cell $tree $cell]] {
            foreach timing [libparse::timings [libparse::pin [libparse::cell $tree $cell] $name]] {
                set table [libparse::table $timing cell_rise]
                return [list [lindex [dict get $table index_1] $slew_index] [lindex [dict get $table index_2] $load_index]]
            }
        }
    }
    error "the Liberty holds no delay table"
}

proc verilog::module {cell {tree ""}} {
    set ports [cells::field $cell ports]
    set function [cells::field $cell function]
    set inputs [cells::inputs $cell]
    set lines [list "module $cell ([join $ports {, }]);"]
    foreach port $ports {
        switch -- [cells::role $port] {
            input   { set direction input }
            output  { set direction output }
            default { set direction inout }
        }
        lappend lines [format "    %-6s %s;" $direction $port]
    }
    if {$function ne ""} {
        set outputs [cells::outputs $cell]
        if {[llength $outputs] != 1} {
            error "$cell: a function needs exactly one output, found [llength $outputs]"
        }
        set output [lindex $outputs 0]
        lappend lines "    assign $output = [verilog::expression $cell $function $inputs];"
        if {$tree ne "" && [llength $inputs]} {
            lappend lines "    specify"
            dict for {input pair} [verilog::delays $tree $cell $output $inputs] {
                lappend lines [format "        (%s => %s) = (%.3f, %.3f);" $input $output {*}$pair]
            }
            lappend lines "    endspecify"
        }
    }
    lappend lines "endmodule"
    return [join $lines \n]
}

set root [file dirname [file dirname [file normalize [info script]]]]
set list_file "$root/cells.tcl"
if {[lindex $argv 0] eq "-cells"} {
    set argv [lassign $argv -> list_file]
}
if {[llength $argv] ni {1 2}} {
    verilog::fail "usage: tclsh char/verilog.tcl \[-cells LIST_FILE\] OUT_FILE \[LIBERTY\]"
}
set tree ""
if {[llength $argv] == 2} {
    source [file join $root char libparse.tcl]
    if {[catch {libparse::read_file [lindex $argv 1]} tree]} {
        verilog::fail $tree
    }
}
if {![file readable $list_file]} {
    verilog::fail "cell list $list_file is missing"
}
if {[catch {source $list_file} problem]} {
    verilog::fail "cell list $list_file: $problem"
}

set text [list "// tubsmith.v  Behaviour of the tub-smith cells" \
    "// Written by char/verilog.tcl from cells.tcl; do not edit."]
if {$tree ne ""} {
    if {[catch {verilog::point $tree} point]} {
        verilog::fail $point
    }
    lappend text [format "// Specify delays from the Liberty at %s V and %s C, input slew %s ns, load %s pF." \
        [libparse::attribute $tree nom_voltage] [libparse::attribute $tree nom_temperature] {*}$point]
}
lappend text "`timescale 1ns / 1ps"
foreach cell [cells::names yes] {
    if {[catch {verilog::module $cell $tree} module]} {
        verilog::fail $module
    }
    lappend text "" $module
}
set out [lindex $argv 0]
file mkdir [file dirname $out]
set channel [open $out.part w]
puts $channel [join $text \n]
close $channel
file rename -force $out.part $out
