#------------------------------------------------------------------------
# liberty.test  Characterisation logic, corners and result checks
#------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source $root/char/liberty.tcl

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

#------------------------------------------------------------------------
# Functions and side states
#------------------------------------------------------------------------

test logic-1.1 {AOI21 input C switches the output in three side states} -body {
    lmap entry [logic::side_states "!(A & B | C)" {A B C} C] {lindex $entry 0}
} -result {{A 0 B 0} {A 0 B 1} {A 1 B 0}}

test logic-1.2 {AOI21 input A needs B high and C low} -body {
    logic::side_states "!(A & B | C)" {A B C} A
} -result {{{B 1 C 0} negative}}

test logic-1.3 {senses: inverting, following and both} -body {
    list [logic::sense "!(A & B)" {A B} A] [logic::sense "A & B" {A B} B] [logic::sense "A ^ B" {A B} A]
} -result {negative_unate positive_unate non_unate}

test logic-1.4 {Liberty precedence: AND before OR} -body {
    lmap levels {{A 1 B 0 C 1} {A 1 B 1 C 0} {A 0 B 1 C 0}} {
        logic::evaluate "A & B | C" {A B C} $levels
    }
} -result {1 1 0}

test logic-1.5 {a name that is no input fails} -body {
    logic::expression "!(A & D)" {A B}
} -returnCodes error -result {logic: function '!(A & D)' names 'D', which is not an input}

test logic-1.6 {an operator outside the accepted set fails} -body {
    logic::expression "A + B" {A B}
} -returnCodes error -result {logic: function 'A + B' holds a character outside names, !, &, |, ^ and parentheses}

test logic-1.7 {a pin the output never follows fails} -body {
    logic::sense "A" {A B} B
} -returnCodes error -result {logic: the output never follows B}

#------------------------------------------------------------------------
# Corners
#------------------------------------------------------------------------

test corners-1.1 {corners and their vnb, other tables passed over} -body {
    corners::read $cases/corners/good.toml
} -result {tt {process tt vdd 3.3 temp 25 vnb 0.0} rbb {process ss vdd 3.0 temp 125 vnb -1.0}}

test corners-1.2 {a process that is no kit corner fails} -body {
    corners::read $cases/corners/process.toml
} -returnCodes error -result {corners: corner odd has process 'nokit'; allowed: tt, ss, ff, sf, fs}

test corners-1.3 {a line that is not read fails} -body {
    corners::read $cases/corners/garbled.toml
} -returnCodes error -match glob -result {corners: * line 4: cannot read 'vdd     = three' in a corner}

test corners-1.4 {a corner without vdd fails} -body {
    corners::read $cases/corners/novdd.toml
} -returnCodes error -match glob -result {corners: a corner in * has no vdd}

test corners-1.5 {a file with no corner fails} -body {
    corners::read $cases/corners/none.toml
} -returnCodes error -match glob -result {corners: * holds no corner}

test corners-1.6 {a missing file fails} -body {
    corners::read $cases/corners/absent.toml
} -returnCodes error -match glob -result {corners: * is missing}

test corners-1.7 {a configuration adds keys and corners to the file it includes} -body {
    corners::read $cases/corners/good.toml $cases/corners/added.toml
} -result {tt {process tt vdd 3.3 temp 25 vnb 0.0} rbb {process ss vdd 3.0 temp 125 vnb -1.0} tt_fbb {process tt vdd 3.3 temp 25 vnb 0.3}}

test corners-1.8 {a corner given two values of one key fails} -body {
    corners::read $cases/corners/good.toml $cases/corners/conflict.toml
} -returnCodes error -match glob -result {corners: corner tt has vdd '3.3' in */good.toml and '3.6' in */conflict.toml}

test corners-2.1 {a corner's Liberty file comes from its lib array} -body {
    corners::libraries [file join $root tests cases datasheet signoff.toml]
} -result {tt lib/tt.lib ss lib/ss.lib}

test corners-2.2 {a lib array cut over two lines fails} -body {
    corners::libraries $cases/corners/libraries.toml
} -returnCodes error -match glob -result {corners: * line 8: cannot read 'lib  = \[' in a corner}

test corners-2.3 {a configuration without lib entries fails} -body {
    corners::libraries $cases/corners/nolib.toml
} -returnCodes error -match glob -result {corners: * has no \[\[corner\]\] with a lib entry}

test corners-2.4 {a lib entry without a corner name fails} -body {
    corners::libraries $cases/corners/noname.toml
} -returnCodes error -match glob -result {corners: * has a \[\[corner\]\] with a lib entry but no name}

#------------------------------------------------------------------------
# Slowest side state
#------------------------------------------------------------------------

# two side states on a 1 x 1 grid; the slower one brings its slew and energy
proc two_states {first second} {
    set measured {}
    foreach {when delay slew energy} [concat $first $second] {
        lappend measured [list $when rise 0 0 $delay $slew $energy] [list $when fall 0 0 $delay $slew $energy]
    }
    liberty::slowest $measured 1 1
}

test slowest-1.1 {the slower state wins, given first} -body {
    set result [two_states {{!A} 3e-10 2e-10 1e-14} {{A} 2e-10 5e-10 4e-14}]
    list [dict get $result cell_rise] [dict get $result rise_transition] [dict get $result rise_power]
} -result {0.3 0.2 0.01}

test slowest-1.2 {the slower state wins, given second} -body {
    set result [two_states {{A} 2e-10 5e-10 4e-14} {{!A} 3e-10 2e-10 1e-14}]
    list [dict get $result cell_fall] [dict get $result fall_transition] [dict get $result fall_power]
} -result {0.3 0.2 0.01}

test slowest-1.3 {a grid point no trial measured fails} -body {
    liberty::slowest [list [list 1 rise 0 0 1e-10 1e-10 0]] 1 1
} -returnCodes error -result {no trial measured the fall edge at slew index 0, load index 0}

#------------------------------------------------------------------------
# ngspice output
#------------------------------------------------------------------------

test rows-1.1 {echoed trials are read} -body {
    llength [liberty::rows [read_text $cases/ngspice/good.txt] trial 10]
} -result 2

test rows-1.2 {nan in a trial fails} -body {
    liberty::rows [read_text $cases/ngspice/nan.txt] trial 10
} -returnCodes error -match glob -result {line 'trial 0 * holds 'nan', which is no number}

test rows-1.3 {a trial short of fields fails} -body {
    liberty::rows [read_text $cases/ngspice/short.txt] trial 10
} -returnCodes error -match glob -result {line 'trial 0 *' has 9 fields, not 10}

test rows-1.4 {a failed measure in the log fails} -body {
    spice::check_log [read_text $cases/ngspice/failed.txt] 1
} -returnCodes error -match glob -result {ngspice reported: meas tran iin find * failed!}

test rows-1.5 {an error line in the log fails} -body {
    spice::check_log [read_text $cases/ngspice/error.txt] 1
} -returnCodes error -match glob -result {ngspice reported: Error on line 12 *}

test rows-1.6 {a good log passes the check} -body {
    spice::check_log [read_text $cases/ngspice/good.txt] 1
} -result {}

#------------------------------------------------------------------------
# Pin capacitance and leakage
#------------------------------------------------------------------------

# One edge of 3.3 V moving 19.8 fC is 6 fF; a standing 1 nA over 2 ns
# is taken off first, which leaves 5.99939 fF of the fall.
test static-1.1 {capacitance is charge over swing, less the standing current} -body {
    set folder [makeDirectory static]
    set text "charge 0 1.98e-14 0 2e-9 0\ncharge 1 -1.98e-14 -1e-9 2e-9 3.3\nleak 0 1e-12\nleak 1 3e-12\n"
    set plan {{0 A rise 1 0} {1 A fall 1 1}}
    liberty::static_result $folder $text $plan {{A 0} {A 1}} 3.3 0
    set result [liberty::load_result $folder/result.txt]
    list [dict get $result capacitance,A,rise] [dict get $result capacitance,A,fall] \
         [dict get $result capacitance,A,mean] [dict get $result leakage,!A] [dict get $result leakage,mean]
} -cleanup {
    removeDirectory static
} -result {0.006 0.00599939 0.0059997 1 2}

test static-1.2 {negative leakage fails} -body {
    set folder [makeDirectory static]
    liberty::static_result $folder "leak 0 -1e-12\n" {} {{A 0}} 3.3 0
} -cleanup {
    removeDirectory static
} -returnCodes error -match glob -result {leakage state 0 draws -1e-12 W, which is negative*}

test static-1.3 {a missing leakage state fails} -body {
    set folder [makeDirectory static]
    liberty::static_result $folder "leak 0 1e-12\n" {} {{A 0} {A 1}} 3.3 0
} -cleanup {
    removeDirectory static
} -returnCodes error -match glob -result {ngspice reported 1 of 2 leakage states*}

test static-1.4 {NAND2 pins are measured only with the other input high} -body {
    liberty::pin_edges "!(A & B)" {A B}
} -result {{A {B 1} rise 0} {A {B 1} fall 1} {B {A 1} rise 0} {B {A 1} fall 1}}

test static-1.5 {AOI21 C is measured in its three switching side states only} -body {
    lmap entry [liberty::pin_edges "!(A & B | C)" {A B C}] {
        if {[lindex $entry 0] ne "C"} continue
        lrange $entry 1 2
    }
} -result {{{A 0 B 0} rise} {{A 0 B 0} fall} {{A 0 B 1} rise} {{A 0 B 1} fall} {{A 1 B 0} rise} {{A 1 B 0} fall}}

# NAND2 A rising with B low leaves Y high; its 6 fF would have pulled the
# 12 fF of the switching edges down, so the edge fails instead.
test static-1.6 {an edge that leaves the output unswitched fails} -body {
    liberty::edge_charges "charge 0 1.98e-14 0 2e-9 3.3\ncharge 1 -3.96e-14 0 2e-9 3.3\n" \
        {{0 A rise B 0} {1 A fall B 1}} 3.3 deck.log
} -returnCodes error -result {the rise of A when B left the output at 3.3 V, more than 0.33 V from 0.0 V; see deck.log}

test static-1.7 {an output just inside 10 % of vdd from its low rail passes} -body {
    llength [liberty::edge_charges "charge 0 1.98e-14 0 2e-9 0.3299\n" {{0 A rise 1 0}} 3.3 deck.log]
} -result 1

test static-1.8 {an output just past 10 % of vdd from its low rail fails} -body {
    liberty::edge_charges "charge 0 1.98e-14 0 2e-9 0.3301\n" {{0 A rise 1 0}} 3.3 deck.log
} -returnCodes error -match glob -result {the rise of A when 1 left the output at 0.3301 V, more than 0.33 V from 0.0 V*}

test static-1.9 {an output just inside 10 % of vdd from its high rail passes} -body {
    llength [liberty::edge_charges "charge 0 -1.98e-14 0 2e-9 2.9701\n" {{0 A fall 1 1}} 3.3 deck.log]
} -result 1

test static-1.10 {an output just past 10 % of vdd from its high rail fails} -body {
    liberty::edge_charges "charge 0 -1.98e-14 0 2e-9 2.9699\n" {{0 A fall 1 1}} 3.3 deck.log
} -returnCodes error -match glob -result {the fall of A when 1 left the output at 2.9699 V, more than 0.33 V from 3.3 V*}

test static-1.11 {the greater side state sets the pin, given second} -body {
    liberty::pin_capacitance {{C rise {!A & !B} 9e-15} {C rise {!A & B} 9.5e-15}
                              {C fall {!A & !B} 8e-15} {C fall {!A & B} 8.5e-15}}
} -result {capacitance,C,rise 0.0095 capacitance,C,fall 0.0085 capacitance,C,mean 0.009}

test static-1.12 {the greater side state sets the pin, given first} -body {
    liberty::pin_capacitance {{C rise {!A & B} 9.5e-15} {C rise {!A & !B} 9e-15}
                              {C fall {!A & B} 8.5e-15} {C fall {!A & !B} 8e-15}}
} -result {capacitance,C,rise 0.0095 capacitance,C,fall 0.0085 capacitance,C,mean 0.009}

test static-1.13 {a pin without a falling edge fails} -body {
    liberty::pin_capacitance {{A rise 1 6e-15}}
} -returnCodes error -result {no fall edge of A switched the output}

test static-1.14 {a missing charge line fails} -body {
    set folder [makeDirectory static]
    liberty::static_result $folder [read_text $cases/liberty/pincap_one_edge.txt] \
        {{0 A rise B 0} {1 A fall B 1}} {} 3.3 0
} -cleanup {
    removeDirectory static
} -returnCodes error -match glob -result {ngspice reported 1 of 2 input edges*}

test static-1.15 {a charge line holding nan fails} -body {
    liberty::edge_charges [read_text $cases/liberty/pincap_nan.txt] {{0 A rise B 0} {1 A fall B 1}} 3.3 deck.log
} -returnCodes error -match glob -result {line 'charge 0 nan *' holds 'nan', which is no number}

test static-1.16 {a charge line short of a field fails} -body {
    liberty::edge_charges [read_text $cases/liberty/pincap_short.txt] {{0 A rise B 0} {1 A fall B 1}} 3.3 deck.log
} -returnCodes error -match glob -result {line 'charge 0 *' has 4 fields, not 5}

test static-1.17 {edges that come back out of order fail} -body {
    liberty::edge_charges "charge 1 1.98e-14 0 2e-9 0\ncharge 0 -1.98e-14 0 2e-9 3.3\n" \
        {{0 A rise 1 0} {1 A fall 1 1}} 3.3 deck.log
} -returnCodes error -result {input edge 1 came back in place of 0; see deck.log}

#------------------------------------------------------------------------
# Cell area
#------------------------------------------------------------------------

test area-1.1 {the area is the LEF SIZE} -body {
    liberty::area INVX1 $cases/lef/good/INVX1.lef
} -result 8.19

test area-1.2 {a cell that the LEF lacks fails} -body {
    liberty::area NAND2X1 $cases/lef/good/INVX1.lef
} -returnCodes error -match glob -result {LEF * has no MACRO NAND2X1}

test area-1.3 {a missing LEF fails} -body {
    liberty::area INVX1 $cases/lef/good/absent.lef
} -returnCodes error -match glob -result {LEF * is missing}

cleanupTests
