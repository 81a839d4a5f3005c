#------------------------------------------------------------------------
# pincap.test  Pin capacitance against the driven pin
#------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases liberty]
source $root/char/pincap.tcl

set nand_a {{0 A rise B 0 {B 1}} {1 A fall B 1 {B 1}}}

# Liberty at 10 fF on every edge against a driven figure
proc against {driven} {
    pincap::compare {rise 0.010 fall 0.010 mean 0.010} \
        [dict create rise $driven fall 0.010 mean 0.010] 0.03
}

#------------------------------------------------------------------------
# Comparison
#------------------------------------------------------------------------

test compare-1.1 {2.99 % above the Liberty passes} -body {
    lindex [against 0.010299] 1
} -result {}

test compare-1.2 {3.01 % above the Liberty fails} -body {
    lindex [against 0.010301] 1
} -result rise

test compare-1.3 {2.99 % below the Liberty passes} -body {
    lindex [against 0.009701] 1
} -result {}

test compare-1.4 {3.01 % below the Liberty fails} -body {
    lindex [against 0.009699] 1
} -result rise

test compare-1.5 {the difference is taken over the Liberty figure} -body {
    lmap row [lindex [against 0.0105] 0] {format %.4f [lindex $row 3]}
} -result {0.0500 0.0000 0.0000}

#------------------------------------------------------------------------
# Side states and the result file
#------------------------------------------------------------------------

test plan-1.1 {NAND2X1 A is driven with B high, both edges} -body {
    pincap::plan NAND2X1 A
} -result $nand_a

test plan-1.2 {a pin the cell lacks fails} -body {
    pincap::plan NAND2X1 C
} -returnCodes error -result {no edge of NAND2X1 pin C switches the output}

test result-1.1 {the Liberty figures of a pin are read} -body {
    pincap::liberty_figures $cases/pincap_result.txt B
} -result {rise 0.0120978 fall 0.01207 mean 0.0120839}

test result-1.2 {a missing result fails} -body {
    pincap::liberty_figures $cases/pincap_absent.txt A
} -returnCodes error -match glob -result {*pincap_absent.txt is missing}

test result-1.3 {a word in place of a figure fails} -body {
    pincap::liberty_figures $cases/pincap_result_word.txt A
} -returnCodes error -match glob -result {* gives capacitance,A,fall as 'twelve', which is no capacitance}

test result-1.4 {a line with a third field fails} -body {
    pincap::liberty_figures $cases/pincap_result_line.txt A
} -returnCodes error -match glob -result {*: cannot read 'capacitance,A,fall 0.0126693 fF'}

test result-1.5 {a result without the mean fails} -body {
    pincap::liberty_figures $cases/pincap_result_all.txt A
} -returnCodes error -match glob -result {* holds no capacitance,A,mean}

test result-1.6 {a zero figure fails} -body {
    pincap::liberty_figures $cases/pincap_result_zero.txt A
} -returnCodes error -match glob -result {* gives capacitance,A,fall as '0', which is no capacitance}

#------------------------------------------------------------------------
# Driven log
#------------------------------------------------------------------------

test driven-1.1 {charge on the sense source, less the standing current} -body {
    pincap::driven_figures $cases/pincap_good.txt $nand_a 3.3 A
} -result {rise 0.0126636 fall 0.012657 mean 0.0126603}

test driven-1.2 {a missing log fails} -body {
    pincap::driven_figures $cases/pincap_absent.txt $nand_a 3.3 A
} -returnCodes error -match glob -result {ngspice log * is missing}

test driven-1.3 {a missing edge fails} -body {
    pincap::driven_figures $cases/pincap_one_edge.txt $nand_a 3.3 A
} -returnCodes error -match glob -result {ngspice reported 1 of 2 input edges*}

test driven-1.4 {nan in a charge line fails} -body {
    pincap::driven_figures $cases/pincap_nan.txt $nand_a 3.3 A
} -returnCodes error -match glob -result {line 'charge 0 nan *' holds 'nan', which is no number}

test driven-1.5 {a charge line short of a field fails} -body {
    pincap::driven_figures $cases/pincap_short.txt $nand_a 3.3 A
} -returnCodes error -match glob -result {line 'charge 0 *' has 4 fields, not 5}

test driven-1.6 {a failed measure fails} -body {
    pincap::driven_figures $cases/pincap_failed.txt $nand_a 3.3 A
} -returnCodes error -match glob -result {ngspice reported: meas tran vout find * failed!*}

test driven-1.7 {a log that ran no analysis fails} -body {
    pincap::driven_figures $cases/pincap_no_analysis.txt $nand_a 3.3 A
} -returnCodes error -match glob -result {the ngspice output holds no analysis*}

test driven-1.8 {an output that did not switch fails} -body {
    pincap::driven_figures $cases/pincap_stuck.txt $nand_a 3.3 A
} -returnCodes error -match glob -result {the rise of A when B left the output at 3.3 V*}

#------------------------------------------------------------------------
# Settling of the driven pin
#------------------------------------------------------------------------

set scratch [exec mktemp -d -t tub-smith-pincap.XXXXXX]

# The schematics stand in for the extracted netlists, which the unit
# stage runs without; their devices become subcircuit calls.
file mkdir $scratch/netlists
foreach cell {INVX1 NAND2X1} {
    set channel [open [file join $root cdl $cell.cdl]]
    set schematic [read $channel]
    close $channel
    set channel [open $scratch/netlists/$cell.spice w]
    puts $channel [regsub -all -line {^M} $schematic XM]
    close $channel
}

# ngspice stand-in that answers each deck name with its text in
# `answers`, writes it as the deck's log and keeps the decks
proc stand_in {answers} {
    rename liberty::simulate real_simulate
    proc liberty::simulate {folder title lines {name deck}} [string map [list ANSWERS [list $answers]] {
        lappend ::decks $name [lrange $lines 1 end-2]
        if {![dict exists ANSWERS $name]} {
            error "no answer for $name"
        }
        file mkdir $folder
        set channel [open [file join $folder $name.log] w]
        puts -nonewline $channel [dict get ANSWERS $name]
        close $channel
        return [dict get ANSWERS $name]
    }]
    set ::decks {}
}

proc real_ngspice {} {
    rename liberty::simulate {}
    rename real_simulate liberty::simulate
}

# Settle row of vsense, vvdd and vvnb: the pin charge moves 2 % after the
# check point when `moved` is set, the supplies are still.
proc settle_row {trial check stop charge moved} {
    set early [expr {$moved ? 0.98 * $charge : $charge}]
    set gross [expr {abs($charge)}]
    return "settle $trial $check $stop $charge 0 $early 0 $gross 1e-14 0 1e-14 0 1e-14 1e-16 0 1e-16 0 1e-16"
}

# 33 fC over 3.3 V is 10 fF; the lengthened rise moves 33.066 fC
set pass_0 [join [list "No. of Data Rows : 2011" \
    "charge 0 3.3e-14 0 6.28333e-09 0.01" [settle_row 0 3.40833e-09 6.28333e-09 3.3e-14 1] \
    "charge 1 -3.3e-14 0 6.28333e-09 3.3" [settle_row 1 3.40833e-09 6.28333e-09 -3.3e-14 0]] \n]
set pass_1 [join [list "No. of Data Rows : 4011" \
    "charge 0 3.3066e-14 0 1.20333e-08 0.01" [settle_row 0 6.28333e-09 1.20333e-08 3.3066e-14 0]] \n]

test settle-1.1 {an edge whose pin charge moves after the check point runs again, in a window twice as long} -setup {
    set liberty::extracted $scratch/netlists
    stand_in [dict create deck $pass_0 deck_1 $pass_1]
} -body {
    set figures [pincap::measure tt NAND2X1 A $nand_a $scratch/settle]
    set tran [lsearch -inline -glob [lindex $::decks 3] tran*]
    list [lmap {name lines} $::decks {set name}] [llength [lsearch -all -glob [lindex $::decks 3] "echo charge *"]] \
        $tran $figures
} -cleanup {
    real_ngspice
    set liberty::extracted [file join $root build extracted]
} -result {{deck deck_1} 1 {tran 6.017e-12 1.20333e-08 0 1.203e-11} {rise 0.01002 fall 0.01 mean 0.01001}}

test settle-1.2 {the supplies settle too, and a supply that never does fails the check} -setup {
    set liberty::extracted $scratch/netlists
    set late "settle 0 3.40833e-09 6.28333e-09 3.3e-14 0 3.3e-14 0 3.3e-14 1e-14 0 9.8e-15 0 1e-14 1e-16 0 1e-16 0 1e-16"
    stand_in [dict create deck "No. of Data Rows : 1\ncharge 0 3.3e-14 0 6.28333e-09 0.01\n$late\ncharge 1 -3.3e-14 0 6.28333e-09 3.3\n[settle_row 1 3.40833e-09 6.28333e-09 -3.3e-14 0]" \
        deck_1 "No. of Data Rows : 1\ncharge 0 3.3e-14 0 1.20333e-08 0.01\n$late"]
    set liberty::lengthenings 1
} -body {
    pincap::measure tt NAND2X1 A $nand_a $scratch/settle
} -cleanup {
    set liberty::lengthenings 4
    real_ngspice
    set liberty::extracted [file join $root build extracted]
} -returnCodes error -match glob -result {1 trials had not settled in 2 passes (trial 0: vvdd moved 2e-16 C after 3.408 ns, of 1e-14 C in all); see */settle/deck_1.log}

test settle-1.3 {a log of a later pass without the edge leaves the earlier charge} -body {
    set folder $scratch/logs
    file mkdir $folder
    set channel [open $folder/deck_1.log w]
    puts $channel "No. of Data Rows : 1\ncharge 1 -3.2e-14 0 1.20333e-08 3.3"
    close $channel
    pincap::driven_figures [list $cases/pincap_good.txt $folder/deck_1.log] $nand_a 3.3 A
} -result {rise 0.0126636 fall 0.00969697 mean 0.0111803}

test settle-1.4 {a fallback operating point in a later pass fails} -body {
    pincap::driven_figures [list $cases/pincap_good.txt [file join $root tests cases ngspice fallback.txt]] \
        $nand_a 3.3 A
} -returnCodes error -match glob -result {ngspice found no DC operating point: *; see */fallback.txt}

test settle-1.5 {a long window must end after the ramp} -body {
    pincap::trials $nand_a 3.3 0.5e-9
} -returnCodes error -result {a window ending at 0.5 ns cuts the ramp, which ends at 0.5333 ns}

test settle-2.1 {ngspice: the settled window gives the driven pin within 5 % of a 40 ns one} -setup {
    set liberty::extracted $scratch/netlists
} -body {
    set own [pincap::measure tt NAND2X1 A $nand_a $scratch/own]
    set long [pincap::measure tt NAND2X1 A $nand_a $scratch/long 40e-9]
    lmap edge {rise fall mean} {
        expr {abs([dict get $own $edge] / [dict get $long $edge] - 1.0) <= 0.05}
    }
} -cleanup {
    set liberty::extracted [file join $root build extracted]
} -result {1 1 1}

file delete -force $scratch

#------------------------------------------------------------------------
# Command
#------------------------------------------------------------------------

proc command {args} {
    set script [file join $::root char pincap.tcl]
    set status [catch {exec [info nameofexecutable] $script {*}$args 2>@1} output]
    return [list $status $output]
}

test command-1.1 {a missing result exits non-zero before any run} -body {
    command check tt NAND2X1 A $cases/pincap_absent.txt
} -match glob -result {1 {pincap: *pincap_absent.txt is missing*}}

test command-1.2 {a cell that is not built exits non-zero} -body {
    command check tt NAND3X1 A $cases/pincap_result.txt
} -match glob -result {1 {pincap: cell 'NAND3X1' is no built logic cell*}}

test command-1.3 {a missing argument exits non-zero} -body {
    command check tt NAND2X1 A
} -match glob -result {1 {pincap: usage: *}}

cleanupTests
