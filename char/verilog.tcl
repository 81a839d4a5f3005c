#------------------------------------------------------------------------
# verilog.tcl  Behavioural Verilog from the cell list
#------------------------------------------------------------------------

# Run as: tclsh char/verilog.tcl OUT_FILE
# Functions come from cells.tcl alone, never from a layout recipe.

namespace eval verilog {}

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

proc verilog::module {cell} {
    set ports [cells::field $cell ports]
    set function [cells::field $cell function]
    set inputs [cells::inputs $cell]
    set lines [list "module $cell ([join $ports {, }]);"]
    foreach port $ports {
        if {$port in {VDD VDDL VNB VSS}} {
            set direction inout
        } elseif {$port in $inputs} {
            set direction input
        } else {
            set direction output
        }
        lappend lines [format "    %-6s %s;" $direction $port]
    }
    if {$function ne ""} {
        set outputs [lsearch -all -inline -not -regexp $ports {^(VDD|VDDL|VNB|VSS)$}]
        foreach input $inputs {
            set outputs [lsearch -all -inline -not -exact $outputs $input]
        }
        if {[llength $outputs] != 1} {
            error "$cell: a function needs exactly one output, found [llength $outputs]"
        }
        lappend lines "    assign [lindex $outputs 0] = [verilog::expression $cell $function $inputs];"
    }
    lappend lines "endmodule"
    return [join $lines \n]
}

set root [file dirname [file dirname [file normalize [info script]]]]
if {[llength $argv] != 1} {
    verilog::fail "usage: tclsh char/verilog.tcl OUT_FILE"
}
set list_file [expr {[info exists env(TUB_CELLS)] ? $env(TUB_CELLS) : "$root/cells.tcl"}]
if {![file readable $list_file]} {
    verilog::fail "cell list $list_file is missing"
}
if {[catch {source $list_file} problem]} {
    verilog::fail "cell list $list_file: $problem"
}

set text [list "// tubsmith.v  Behaviour of the tub-smith cells" \
    "// Written by char/verilog.tcl from cells.tcl; do not edit." \
    "`timescale 1ns / 1ps"]
foreach cell [cells::names yes] {
    if {[catch {verilog::module $cell} module]} {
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
