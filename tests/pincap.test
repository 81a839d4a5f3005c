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
