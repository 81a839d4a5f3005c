#------------------------------------------------------------------------
# verilog.test  Behavioural Verilog writer checks
#------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases verilog]

#------------------------------------------------------------------------
# Helpers
#------------------------------------------------------------------------

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# {status stderr written text} of one char/verilog.tcl run on a cell list
proc run_verilog {list_file {liberty ""}} {
    global root
    set out [exec mktemp -d -t tub-smith-verilog.XXXXXX]
    try {
        set status 0
        if {[catch {exec [info nameofexecutable] $root/char/verilog.tcl -cells $list_file $out/tubsmith.v {*}$liberty \
                2> $out/verilog.err} problem options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] ne "CHILDSTATUS"} {
                error "char/verilog.tcl did not run: $problem"
            }
            set status [lindex $code 2]
        }
        set written [file exists $out/tubsmith.v]
        set text    [expr {$written ? [read_text $out/tubsmith.v] : ""}]
        return [list $status [string trim [read_text $out/verilog.err]] $written $text]
    } finally {
        file delete -force $out
    }
}

#------------------------------------------------------------------------
# Good list
#------------------------------------------------------------------------

test verilog-1.1 {each built cell gets its module, and only built cells} -body {
    lassign [run_verilog $cases/good.tcl] status message written text
    list $status $written [regexp -all {\nmodule } $text] [string match *NOR2X1* $text]
} -result {0 1 4 0}

test verilog-1.2 {functions are taken from the cell list} -body {
    lassign [run_verilog $cases/good.tcl] status message written text
    list [regexp {assign Y = !\(A & B \| C\);} $text] [regexp {assign Y = 1'b1;} $text] \
         [regexp {module TAPBB \(VDD, VNB, VSS\);\n    inout  VDD;\n    inout  VNB;\n    inout  VSS;\nendmodule} $text]
} -result {1 1 1}

test verilog-1.3 {ports keep the list's order and directions} -body {
    lassign [run_verilog $cases/good.tcl] status message written text
    regexp {module AOI21X1 \(A, B, C, Y, VDD, VNB, VSS\);\n    input  A;\n    input  B;\n    input  C;\n    output Y;} $text
} -result 1

#------------------------------------------------------------------------
# Refused lists
#------------------------------------------------------------------------

test verilog-2.1 {a missing cell list fails and writes nothing} -body {
    lassign [run_verilog $cases/none.tcl] status message written
    list $status $written [string match "verilog: cell list * is missing" $message]
} -result {1 0 1}

test verilog-2.2 {a garbled cell list fails and writes nothing} -body {
    lassign [run_verilog $cases/garbled.tcl] status message written
    list $status $written [string match "verilog: cell list *" $message]
} -result {1 0 1}

test verilog-2.3 {unbalanced parentheses fail} -body {
    lassign [run_verilog $cases/unbalanced.tcl] status message written
    list $status $written $message
} -result {1 0 {verilog: AOI21X1: function '!(A & B | C' has unbalanced parentheses}}

test verilog-2.4 {an operator outside the accepted set fails} -body {
    lassign [run_verilog $cases/plus.tcl] status message written
    list $status $written $message
} -result {1 0 {verilog: NOR2X1: function '!(A + B)' holds a character outside names, !, &, |, ^ and parentheses}}

test verilog-2.5 {a name that is no input fails} -body {
    lassign [run_verilog $cases/stranger.tcl] status message written
    list $status $written $message
} -result {1 0 {verilog: NAND2X1: function '!(A & D)' names 'D', which is not an input (A, B)}}

test verilog-2.6 {the environment never replaces the cell list} -body {
    set out [exec mktemp -d -t tub-smith-verilog.XXXXXX]
    try {
        exec env TUB_CELLS=$cases/inv_only.tcl [info nameofexecutable] $root/char/verilog.tcl $out/tubsmith.v
        set text [read_text $out/tubsmith.v]
    } finally {
        file delete -force $out
    }
    list [regexp {\nmodule NAND2X1 } $text] [regexp {\nmodule AOI21X1 } $text]
} -result {1 1}

test verilog-2.7 {-cells without a file fails} -body {
    set status [catch {exec [info nameofexecutable] $root/char/verilog.tcl -cells} message]
    list $status [string match "verilog: usage:*" $message]
} -result {1 1}

#------------------------------------------------------------------------
# Specify delays
#------------------------------------------------------------------------

test verilog-3.1 {specify takes the entry at the fourth slew and third load} -body {
    lassign [run_verilog $cases/inv_only.tcl $cases/inv.lib] status message written text
    list $status [regexp {specify\n        \(A => Y\) = \(4.250, 8.125\);\n    endspecify} $text] \
         [regexp {input slew 0.4 ns, load 0.03 pF} $text]
} -result {0 1 1}

test verilog-3.2 {a Liberty without the cell's arc fails} -body {
    lassign [run_verilog $cases/inv_only.tcl $cases/inv_no_arc.lib] status message written
    list $status $written $message
} -result {1 0 {verilog: INVX1: the Liberty has no arc from A to Y}}

test verilog-3.3 {a missing Liberty fails} -body {
    lassign [run_verilog $cases/inv_only.tcl $cases/absent.lib] status message written
    list $status $written [string match "verilog: *absent.lib*" $message]
} -result {1 0 1}

cleanupTests
