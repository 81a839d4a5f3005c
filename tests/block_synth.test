#------------------------------------------------------------------------
# block_synth.test  Synthesis of the test block and its netlist check
#------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
source $root/cells.tcl
set cases [file join $root tests cases block]

#------------------------------------------------------------------------
# Helpers
#------------------------------------------------------------------------

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# {status output} of one yosys run of block/synth.tcl
proc run_synth {args} {
    global root
    set status 0
    if {[catch {exec yosys -Q -q -c $root/block/synth.tcl -- {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "yosys did not run: $output"
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# A chain of cells from input in to output out, each cell with all its
# inputs on the previous net. Extras go in before endmodule.
# {CELL count ...} of every logic cell of the library, the first of them
# taking what the others leave of total; leave drops one cell
proc every_cell {total {leave ""}} {
    set logic [lmap cell [cells::names yes] {
        expr {[cells::field $cell function] ne "" && $cell ne $leave ? $cell : [continue]}
    }]
    set counts [list [lindex $logic 0] [expr {$total - [llength $logic] + 1}]]
    foreach cell [lrange $logic 1 end] {
        lappend counts $cell 1
    }
    return $counts
}

proc chain_netlist {path counts {extra_ports {}} {extra ""}} {
    set pins [dict create]
    foreach cell [cells::names yes] {
        dict set pins $cell [cells::inputs $cell]
    }
    set lines {}
    set previous in
    set index 0
    set total 0
    dict for {type count} $counts {
        incr total $count
    }
    dict for {type count} $counts {
        for {set n 0} {$n < $count} {incr n} {
            incr index
            set next [expr {$index == $total ? "out" : "n$index"}]
            set connections [lmap pin [dict get $pins $type] {format ".%s(%s)" $pin $previous}]
            lappend connections ".Y($next)"
            lappend lines "  $type g$index ([join $connections {, }]);"
            set previous $next
        }
    }
    set wires {}
    for {set n 1} {$n < $total} {incr n} {
        lappend wires "  wire n$n;"
    }
    set ports [join [list in out {*}$extra_ports] {, }]
    set outputs [join [lmap port [list out {*}$extra_ports] {format "  output %s;" $port}] \n]
    write_text $path "module sensor_if($ports);\n  input in;\n$outputs\n[join $wires \n]\n[join $lines \n]\n$extra\nendmodule\n"
}

set scratch [exec mktemp -d -t tub-smith-synth.XXXXXX]

#------------------------------------------------------------------------
# Netlist check
#------------------------------------------------------------------------

test block_synth-1.1 {400 logic cells with every logic cell pass} -body {
    chain_netlist $scratch/at.v [every_cell 400]
    lassign [run_synth -check $scratch/at.v] status output
    list $status [regexp {\nlogic\s+400\s} $output] [regexp {result\s+pass} $output]
} -result {0 1 1}

test block_synth-1.2 {399 logic cells fail} -body {
    chain_netlist $scratch/under.v [every_cell 399]
    lassign [run_synth -check $scratch/under.v] status output
    list $status [regexp {problem\s+399 logic cells, fewer than 400} $output]
} -result {1 1}

test block_synth-1.3 {each missing logic cell fails on its own} -body {
    set found {}
    foreach name {INVX1 NAND2X1 AOI21X1 BUFX2 TIELO} {
        chain_netlist $scratch/no_$name.v [every_cell 400 $name]
        lassign [run_synth -check $scratch/no_$name.v] status output
        lappend found $status [regexp "problem\\s+$name does not appear" $output]
    }
    set found
} -result {1 1 1 1 1 1 1 1 1 1}

test block_synth-1.4 {a library cell that is no logic cell fails} -body {
    chain_netlist $scratch/tap.v [every_cell 402] {} "  TAPBB tap ();"
    lassign [run_synth -check $scratch/tap.v] status output
    list $status [regexp {1 instance\(s\) of TAPBB, which is no logic cell} $output]
} -result {1 1}

test block_synth-1.5 {an unmapped internal gate fails} -body {
    chain_netlist $scratch/internal.v [every_cell 402] {spare} \
        "  \\\$_AND_ spare_gate (.A(n1), .B(n2), .Y(spare));"
    lassign [run_synth -check $scratch/internal.v] status output
    list $status [regexp {\$_AND_} $output]
} -result {1 1}

test block_synth-1.6 {a cell that the Liberty lacks fails} -body {
    chain_netlist $scratch/foreign.v [every_cell 402] {spare} \
        "  XOR2X1 spare_gate (.A(n1), .B(n2), .Y(spare));"
    lassign [run_synth -check $scratch/foreign.v] status output
    list $status [regexp {XOR2X1} $output]
} -result {1 1}

test block_synth-1.7 {a constant on a pin fails} -body {
    chain_netlist $scratch/constant.v [every_cell 402] {spare} \
        "  NAND2X1 spare_gate (.A(n1), .B(1'b1), .Y(spare));"
    lassign [run_synth -check $scratch/constant.v] status output
    list $status [regexp {problem\s+1 constant\(s\) in the netlist} $output]
} -result {1 1}

test block_synth-1.8 {an assign statement fails} -body {
    chain_netlist $scratch/assign.v [every_cell 402] {spare} \
        "  assign spare = n7;"
    lassign [run_synth -check $scratch/assign.v] status output
    list $status [regexp {problem\s+1 assign statement\(s\) in the netlist} $output]
} -result {1 1}

test block_synth-1.9 {an undriven net fails} -body {
    chain_netlist $scratch/undriven.v [every_cell 402] {spare} \
        "  wire floating;\n  INVX1 spare_gate (.A(floating), .Y(spare));"
    lassign [run_synth -check $scratch/undriven.v] status output
    list $status [regexp {floating} $output]
} -result {1 1}

test block_synth-1.10 {a missing netlist fails} -body {
    lassign [run_synth -check $scratch/none.v] status output
    list $status [string match "synth: netlist */none.v is missing" $output]
} -result {1 1}

test block_synth-1.11 {a garbled netlist fails} -body {
    lassign [run_synth -check $cases/vote_garbled.v] status output
    list $status [regexp {syntax error} $output]
} -result {1 1}

test block_synth-1.12 {a netlist with another top fails} -body {
    lassign [run_synth -check $cases/vote_mapped.v] status output
    list $status [string match "*does not elaborate with top sensor_if*" $output]
} -result {1 1}

test block_synth-1.13 {a missing Liberty fails} -body {
    chain_netlist $scratch/at.v [every_cell 400]
    lassign [run_synth -check $scratch/at.v $scratch/none.lib] status output
    list $status [string match "synth: Liberty */none.lib is missing" $output]
} -result {1 1}

test block_synth-1.14 {a garbled Liberty fails} -body {
    chain_netlist $scratch/at.v [every_cell 400]
    set text [read_text $root/lib/tubsmith_tt_3p30V_25C_0p00VNB.lib]
    write_text $scratch/cut.lib [string range $text 0 [expr {[string first "  cell (NAND2X1)" $text] + 40}]]
    lassign [run_synth -check $scratch/at.v $scratch/cut.lib] status output
    list $status [regexp {result\s+pass} $output]
} -result {1 0}

test block_synth-1.15 {extra arguments fail} -body {
    lassign [run_synth -check a.v b.lib c] status output
    list $status [string match "synth: usage:*" $output]
} -result {1 1}

#------------------------------------------------------------------------
# Synthesis of sensor_if
#------------------------------------------------------------------------

test block_synth-2.1 {sensor_if maps onto every logic cell} -body {
    lassign [run_synth $scratch/block] status output
    set report [read_text $scratch/block/synth.txt]
    set counts {}
    foreach name {INVX1 NAND2X1 AOI21X1} {
        lappend counts [expr {[regexp "\n$name +(\\d+) " $report -> count] && $count > 0}]
    }
    regexp {\nlogic +(\d+) } $report -> total
    list $status $counts [expr {$total >= 400}] [file exists $scratch/block/synth.v] \
         [regexp {'|\massign\M} [read_text $scratch/block/synth.v]]
} -result {0 {1 1 1} 1 1 0}

test block_synth-2.2 {a Liberty without AOI21X1 fails and leaves no netlist} -body {
    set text [read_text $root/lib/tubsmith_tt_3p30V_25C_0p00VNB.lib]
    set start [string first "  cell (AOI21X1) \{" $text]
    set end   [string first "  cell (TAPBB) \{" $text]
    write_text $scratch/no_aoi.lib [string replace $text $start [expr {$end - 1}]]
    lassign [run_synth $scratch/no_aoi $scratch/no_aoi.lib] status output
    list $status [file exists $scratch/no_aoi/synth.v]
} -result {1 0}

file delete -force $scratch
cleanupTests
