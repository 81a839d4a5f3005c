#------------------------------------------------------------------------
# block_equiv.test  Equivalence proof of mapped netlists
#------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases block]

#------------------------------------------------------------------------
# Helpers
#------------------------------------------------------------------------

# {status output} of one yosys run of a block script
proc run_yosys {script args} {
    global root
    set status 0
    if {[catch {exec yosys -Q -q -c $root/block/$script -- {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "yosys did not run: $output"
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

proc run_equiv {netlist {top vote} {rtl ""}} {
    global cases
    if {$rtl eq ""} {
        set rtl $cases/vote.v
    }
    return [run_yosys equiv.tcl $netlist $top $rtl]
}

set scratch [exec mktemp -d -t tub-smith-equiv.XXXXXX]

#------------------------------------------------------------------------
# Case netlists
#------------------------------------------------------------------------

test block_equiv-1.1 {the mapped vote is proven} -body {
    lassign [run_equiv $cases/vote_mapped.v] status output
    list $status [regexp {outputs\s+2 port\(s\) compared} $output] [regexp {result\s+proven} $output]
} -result {0 1 1}

test block_equiv-1.2 {one gate moved to another input fails with a counterexample} -body {
    lassign [run_equiv $cases/vote_changed.v] status output
    list $status [regexp {\\trigger\s+1\s} $output] \
         [string match "*equiv: */vote_changed.v differs from the RTL of vote" $output]
} -result {1 1 1}

test block_equiv-1.3 {an undriven output fails} -body {
    lassign [run_equiv $cases/vote_undriven.v] status output
    list $status [string match "*equiv: */vote_undriven.v differs from the RTL of vote" $output]
} -result {1 1}

test block_equiv-1.4 {a missing output port fails} -body {
    lassign [run_equiv $cases/vote_no_parity.v] status output
    list $status [regexp {No matching port.*parity} $output]
} -result {1 1}

test block_equiv-1.5 {a cell without a model fails} -body {
    lassign [run_equiv $cases/vote_foreign.v] status output
    list $status [regexp {XOR2X1} $output]
} -result {1 1}

test block_equiv-1.6 {a garbled netlist fails} -body {
    lassign [run_equiv $cases/vote_garbled.v] status output
    list $status [regexp {syntax error} $output]
} -result {1 1}

test block_equiv-1.7 {a missing netlist fails} -body {
    lassign [run_equiv $scratch/none.v] status output
    list $status [string match "equiv: */none.v is missing" $output]
} -result {1 1}

test block_equiv-1.8 {a missing RTL file fails} -body {
    lassign [run_equiv $cases/vote_mapped.v vote $scratch/none.v] status output
    list $status [string match "equiv: */none.v is missing" $output]
} -result {1 1}

test block_equiv-1.9 {a top that the netlist lacks fails} -body {
    lassign [run_equiv $cases/vote_mapped.v ballot] status output
    list $status [string match "*equiv: netlist */vote_mapped.v does not elaborate with top ballot" $output]
} -result {1 1}

test block_equiv-1.10 {a design without outputs is refused rather than proven} -body {
    lassign [run_equiv $cases/silent.v silent $cases/silent.v] status output
    list $status [string match "*equiv: silent has no outputs to compare" $output]
} -result {1 1}

test block_equiv-1.11 {a top without RTL files fails} -body {
    lassign [run_yosys equiv.tcl $cases/vote_mapped.v vote] status output
    list $status [string match "equiv: usage:*" $output]
} -result {1 1}

#------------------------------------------------------------------------
# sensor_if
#------------------------------------------------------------------------

set synthesis [run_yosys synth.tcl $scratch/block]

test block_equiv-2.1 {the synthesised sensor_if is proven against its RTL} -body {
    lassign $synthesis status
    lassign [run_yosys equiv.tcl $scratch/block/synth.v] proof output
    list $status $proof [regexp {result\s+proven} $output]
} -result {0 0 1}

test block_equiv-2.2 {sensor_if with one gate input moved fails} -body {
    set channel [open $scratch/block/synth.v]
    set text [read $channel]
    close $channel
    set at [string first "  NAND2X1 " $text]
    regexp -start $at -indices {\.A\(([^)]*)\)} $text -> net
    set old [string range $text {*}$net]
    set new [expr {$old eq "gain\[0\]" ? "gain\[1\]" : "gain\[0\]"}]
    set channel [open $scratch/block/changed.v w]
    puts -nonewline $channel [string replace $text {*}$net $new]
    close $channel
    lassign [run_yosys equiv.tcl $scratch/block/changed.v] status output
    list $status [string match "*differs from the RTL of sensor_if" $output]
} -result {1 1}

file delete -force $scratch
cleanupTests
