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

# TIEHI's leakage run at tt with abstol 1e-18, which printed 0.076 pW
test rows-1.7 {an operating point taken from the transient fallback fails} -body {
    spice::check_log [read_text $cases/ngspice/fallback.txt] 1
} -returnCodes error -result {ngspice found no DC operating point: Warning: source stepping failed}

test rows-1.8 {the fallback fails on its own note too} -body {
    spice::check_log "Note: Transient op started\nNo. of Data Rows : 1\n" 1
} -returnCodes error -result {ngspice found no DC operating point: Note: Transient op started}

# TIEHI at tt_fbb, where source stepping found the point after gmin
# stepping had failed
test rows-1.9 {a point that source stepping recovers passes} -body {
    spice::check_log [read_text $cases/ngspice/recovered.txt] 1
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

# The floor at 3.3 V and VNB -1.0 V is 4.3e-16 W.
test static-1.2a {a state within the floor, either sign, draws 0 W; one past it keeps its figure} -body {
    set folder [makeDirectory static]
    set text "leak 0 -4.29e-16\nleak 1 4.29e-16\nleak 2 4.31e-16\nleak 3 1e-12\n"
    liberty::static_result $folder $text {} {{A 0 B 0} {A 0 B 1} {A 1 B 0} {A 1 B 1}} 3.3 -1.0
    set result [liberty::load_result $folder/result.txt]
    lmap state {{!A & !B} {!A & B} {A & !B} {A & B}} {dict get $result leakage,$state}
} -cleanup {
    removeDirectory static
} -result {0 0 0.000431 1}

test static-1.2b {a negative state just past the floor fails} -body {
    set folder [makeDirectory static]
    liberty::static_result $folder "leak 0 -4.31e-16\n" {} {{A 0}} 3.3 -1.0
} -cleanup {
    removeDirectory static
} -returnCodes error -match glob -result {leakage state 0 draws -4.31e-16 W, which is negative*}

test static-1.3 {a missing leakage state fails} -body {
    set folder [makeDirectory static]
    liberty::static_result $folder "leak 0 1e-12\n" {} {{A 0} {A 1}} 3.3 0
} -cleanup {
    removeDirectory static
} -returnCodes error -match glob -result {ngspice reported 1 of 2 leakage states*}

test static-1.4 {NAND2 pins are measured only with the other input high} -body {
    liberty::pin_edges "!(A & B)" {A B}
} -result {{A {B 1} rise 0} {A {B 1} fall 1} {B {A 1} rise 0} {B {A 1} fall 1}}

test static-1.4a {a tie cell has no pin edge, a cell whose inputs never switch it fails} -body {
    list [liberty::pin_edges 1 {}] [catch {liberty::pin_edges "A | !A" {A}} problem] $problem
} -result {{} 1 {no input edge switches the output of 'A | !A'}}

test static-1.4b {a tie cell has one leakage state, with no condition} -body {
    set folder [makeDirectory static]
    liberty::static_result $folder "leak 0 2e-12\n" {} [logic::states {}] 3.3 0
    set result [liberty::load_result [file join $folder result.txt]]
    list [dict get $result leakage,mean] [lsort [dict keys $result]]
} -cleanup {
    removeDirectory static
} -result {2 {leakage,1 leakage,mean}}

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
# Windows and settling
#------------------------------------------------------------------------

set scratch [exec mktemp -d -t tub-smith-liberty.XXXXXX]

test window-1.1 {each pass doubles the settling time, and checks at the stop before} -body {
    list [liberty::window 0.2e-9 1e-9 2e-9 0] [liberty::window 0.2e-9 1e-9 2e-9 1]
} -result {{2.2e-09 3.2e-09} {3.2e-09 5.2e-09}}

# Settle rows of one source: trial, check point, stop, then the charge and
# current at the stop, the charge and current at the check point and the
# charge without sign. With no current, what moves is q minus c.
test settle-1.1 {a charge moving just under 1 % after the check point has settled} -body {
    liberty::unsettled {0 2.2e-9 3.2e-9 1e-14 0 9.901e-15 0 1e-14} vvdd
} -result {}

test settle-1.2 {a charge moving just over 1 % after the check point has not} -body {
    liberty::unsettled {0 2.2e-9 3.2e-9 1e-14 0 9.899e-15 0 1e-14} vvdd
} -result {{vvdd moved 1.01e-16 C after 2.2 ns, of 1e-14 C in all}}

test settle-1.3 {a negative charge moving just over 1 % has not settled} -body {
    liberty::unsettled {0 2.2e-9 3.2e-9 -1e-14 0 -9.899e-15 0 1e-14} va
} -result {{va moved -1.01e-16 C after 2.2 ns, of 1e-14 C in all}}

# 1 nA standing over 5 and 10 ns is 5 and 10 aC on top of 10 fC; a
# current of 41 nA at the check point leaves 0.2 fC to come
test settle-1.4 {a standing current is taken off, a falling one is not} -body {
    list [liberty::unsettled {0 5e-9 1e-8 1.001e-14 1e-9 1.0005e-14 1e-9 1e-14} vvdd] \
         [llength [liberty::unsettled {0 5e-9 1e-8 1.001e-14 1e-9 1.0005e-14 4.1e-8 1e-14} vvdd]]
} -result {{} 1}

test settle-1.5 {of two sources the unsettled one is named, in either order} -body {
    set late {0 2.2e-9 3.2e-9 1e-14 0 9.8e-15 0 1e-14}
    set still {1e-15 0 1e-15 0 1e-15}
    list [liberty::unsettled [concat $late $still] {vvdd vvnb}] \
         [liberty::unsettled [concat [lrange $late 0 2] $still [lrange $late 3 end]] {vvdd vvnb}]
} -result {{{vvdd moved 2e-16 C after 2.2 ns, of 1e-14 C in all}} {{vvnb moved 2e-16 C after 2.2 ns, of 1e-14 C in all}}}

test settle-1.6 {a settle row short of a field fails} -body {
    liberty::unsettled {0 2.2e-9 3.2e-9 1e-14 0 9.9e-15 0} vvdd
} -returnCodes error -result {settle row '0 2.2e-9 3.2e-9 1e-14 0 9.9e-15 0' has 7 fields, not 8}

# ngspice stand-in that answers each deck name with its text in `answers`
# and keeps the decks it was given
proc stand_in {answers} {
    rename liberty::simulate real_simulate
    proc liberty::simulate {folder title lines {name deck}} [string map [list ANSWERS [list $answers]] {
        lappend ::decks $name [lrange $lines 1 end-2]
        if {![dict exists ANSWERS $name]} {
            error "no answer for $name"
        }
        return [dict get ANSWERS $name]
    }]
    set ::decks {}
}

proc real_ngspice {} {
    rename liberty::simulate {}
    rename real_simulate liberty::simulate
}

proc trial_lines {trial pass} {
    return [list "* trial [dict get $trial number] pass $pass"]
}

set two_trials [list [dict create number 0 sources vvdd] [dict create number 1 sources vvdd]]

test trials-1.1 {only the unsettled trial runs again, in a longer window} -setup {
    stand_in [dict create \
        deck "settle 0 1e-9 2e-9 1e-14 0 9.8e-15 0 1e-14\nsettle 1 1e-9 2e-9 1e-14 0 1e-14 0 1e-14" \
        deck_1 "settle 0 2e-9 4e-9 1e-14 0 1e-14 0 1e-14"]
} -body {
    lassign [liberty::run_trials $scratch/trials title {head} $two_trials trial_lines settle] first found
    list $::decks [dict get $found 0] [dict get $found 1]
} -cleanup {
    real_ngspice
} -result {{deck {{* trial 0 pass 0} {* trial 1 pass 0}} deck_1 {{* trial 0 pass 1}}} {{settle 0 2e-9 4e-9 1e-14 0 1e-14 0 1e-14}} {{settle 1 1e-9 2e-9 1e-14 0 1e-14 0 1e-14}}}

test trials-1.2 {a trial that never settles fails the job} -setup {
    stand_in [dict create \
        deck "settle 0 1e-9 2e-9 1e-14 0 9.8e-15 0 1e-14" \
        deck_1 "settle 0 2e-9 4e-9 1e-14 0 9.8e-15 0 1e-14"]
    set liberty::lengthenings 1
} -body {
    liberty::run_trials $scratch/trials title {head} [lrange $two_trials 0 0] trial_lines settle
} -cleanup {
    set liberty::lengthenings 4
    real_ngspice
} -returnCodes error -match glob -result {1 trials had not settled in 2 passes (trial 0: vvdd moved 2e-16 C after 2 ns, of 1e-14 C in all); see */trials/deck_1.log}

test trials-1.3 {a missing settle row fails} -setup {
    stand_in [dict create deck "settle 0 1e-9 2e-9 1e-14 0 1e-14 0 1e-14"]
} -body {
    liberty::run_trials $scratch/trials title {head} $two_trials trial_lines settle
} -cleanup {
    real_ngspice
} -returnCodes error -match glob -result {ngspice reported 1 of 2 settle rows; see */trials/deck.log}

test trials-1.4 {settle rows out of order fail} -setup {
    stand_in [dict create \
        deck "settle 1 1e-9 2e-9 1e-14 0 1e-14 0 1e-14\nsettle 0 1e-9 2e-9 1e-14 0 1e-14 0 1e-14"]
} -body {
    liberty::run_trials $scratch/trials title {head} $two_trials trial_lines settle
} -cleanup {
    real_ngspice
} -returnCodes error -match glob -result {settle row 1 came back in place of 0; see */trials/deck.log}

#------------------------------------------------------------------------
# Window check: INVX1 A at tt, 4 ns and 2 fF
#------------------------------------------------------------------------

set window_plan [liberty::check_plan INVX1 A 3.3 4.0 0.002 0]

proc window_against {own long} {
    global cases window_plan
    liberty::window_compare \
        [liberty::window_figures [list $cases/liberty/$own] $window_plan 3.3 0.0] \
        [liberty::window_figures [list $cases/liberty/$long] $window_plan 3.3 0.0] 0.05
}

test check-1.1 {the own window of the logs agrees with the long one} -body {
    set rows [window_against window_own.txt window_long.txt]
    list [llength $rows] [lmap row $rows {expr {abs([lindex $row 4]) < 0.001}}]
} -result {4 {1 1 1 1}}

test check-1.2 {an energy 5.01 % above the long window's fails} -body {
    window_against window_own.txt window_long_energy_high.txt
} -returnCodes error -result {the own window differs from the long one beyond 5 %: energy of trial 0 by 5.01 %}

test check-1.3 {an energy 5.01 % below the long window's fails} -body {
    window_against window_own.txt window_long_energy_low.txt
} -returnCodes error -result {the own window differs from the long one beyond 5 %: energy of trial 0 by -5.01 %}

test check-1.4 {a pin charge 5.01 % above the long window's fails} -body {
    window_against window_own.txt window_long_charge_high.txt
} -returnCodes error -result {the own window differs from the long one beyond 5 %: charge of trial 1 by 5.01 %}

test check-1.5 {a pin charge 5.01 % below the long window's fails} -body {
    window_against window_own.txt window_long_charge_low.txt
} -returnCodes error -result {the own window differs from the long one beyond 5 %: charge of trial 1 by -5.01 %}

test check-1.6 {figures 4.99 % either way pass} -body {
    lmap row [liberty::window_compare {0 {1.0499 -0.9501}} {0 {1.0 -1.0}} 0.05] {
        format %.4f [lindex $row 4]
    }
} -result {0.0499 0.0499}

test check-1.7 {a garbled number in a log fails} -body {
    window_against window_own.txt window_garbled.txt
} -returnCodes error -match glob -result {line 'settle 1 *' holds '2.04445E-l4', which is no number}

test check-1.8 {a failed measure in a log fails} -body {
    window_against window_failed.txt window_long.txt
} -returnCodes error -match glob -result {ngspice reported: meas tran gva integ ava * failed!; see */window_failed.txt}

test check-1.9 {a missing log fails} -body {
    window_against window_own.txt window_absent.txt
} -returnCodes error -match glob -result {ngspice log */window_absent.txt is missing}

test check-1.10 {a run without one trial fails} -body {
    liberty::window_figures [list $cases/liberty/window_pass1.txt] $window_plan 3.3 0.0
} -returnCodes error -match glob -result {no settle row of trial 0 in */window_pass1.txt}

test check-1.11 {a later pass replaces a trial's figures from an earlier one} -body {
    set first [liberty::window_figures [list $cases/liberty/window_pass0.txt] $window_plan 3.3 0.0]
    set both [liberty::window_figures [list $cases/liberty/window_pass0.txt $cases/liberty/window_pass1.txt] \
        $window_plan 3.3 0.0]
    list [expr {[dict get $both 0] eq [dict get $first 0]}] \
         [lmap value [dict get $first 1] {format %.6g $value}] [lmap value [dict get $both 1] {format %.6g $value}]
} -result {1 {4.13672e-13 2.04335e-14} {4.1379e-13 2.04495e-14}}

test check-1.12 {a long window that ends inside the ramp fails} -body {
    liberty::check_plan INVX1 A 3.3 4.0 0.002 5e-9
} -returnCodes error -result {a window ending at 5 ns cuts the ramp, which ends at 6.867 ns}

# The schematic stands in for the extracted netlist, which the unit stage
# runs without; its devices become subcircuit calls of the kit's models.
test check-2.1 {ngspice: energy and pin charge in the own window lie within 5 % of a 40 ns one} -setup {
    file mkdir $scratch/netlists
    set channel [open [file join $root cdl INVX1.cdl]]
    set schematic [read $channel]
    close $channel
    set channel [open $scratch/netlists/INVX1.spice w]
    puts $channel [regsub -all -line {^M} $schematic XM]
    close $channel
    set liberty::extracted $scratch/netlists
} -body {
    set rows [liberty::window_check tt INVX1 A 4.0 0.002 40e-9 $scratch/check]
    list [llength $rows] [lmap row $rows {expr {abs([lindex $row 4]) <= 0.05}}]
} -cleanup {
    set liberty::extracted [file join $root build extracted]
} -result {4 {1 1 1 1}}

file delete -force $scratch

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

#------------------------------------------------------------------------
# Cells outside the 3.3 V condition
#------------------------------------------------------------------------

source $root/char/libparse.tcl

# result of a script run with a case's cell list, which is put back
# afterwards
proc with_case {name script} {
    global cases
    set list $::cell_list
    set options $::cell_options
    try {
        source [file join $cases cells $name.tcl]
        return [uplevel 1 $script]
    } finally {
        set ::cell_list $list
        set ::cell_options $options
    }
}

# the two-cell reader case with the definition after the library's first
# line and INVX1 renamed INVX1L05, its note after the area
proc outside_library {} {
    global cases
    set text [read_text $cases/liberty/two_cells.lib]
    with_case outside {
        set defines [join [liberty::defines] \n]
        set note [join [liberty::condition_lines INVX1L05] \n]
    }
    regsub {library \(case_two_cells\) \{\n} $text "&$defines\n" text
    regsub {cell \(INVX1\) \{\n    area : 1.365 ;\n} $text "cell (INVX1L05) \{\n    area : 1.365 ;\n$note\n" text
    return $text
}

test outside-1.1 {only a case cell below the condition carries the note and its definition} -body {
    list [liberty::defines] [liberty::condition_lines INVX1L10] \
        [with_case outside {liberty::defines}] \
        [with_case outside {liberty::condition_lines INVX1L05}] \
        [with_case outside {liberty::condition_lines INVX1}]
} -result {{} {} {{  define (outside_condition, cell, string);}} {{    outside_condition : "drawn below L 0.60/0.50 um";}} {}}

test outside-1.2 {the project's reader gives the note of the case cell alone} -body {
    set tree [libparse::parse [outside_library] outside]
    list [libparse::complex $tree define] \
        [libparse::attribute [libparse::cell $tree INVX1L05] outside_condition ""] \
        [libparse::attribute [libparse::cell $tree NAND2X1] outside_condition ""]
} -result {{outside_condition cell string} {drawn below L 0.60/0.50 um} {}}

test outside-1.3 {Yosys reads the library with the note} -body {
    set path [file join [exec mktemp -d -t tub-smith-outside.XXXXXX] outside.lib]
    try {
        set channel [open $path w]
        puts -nonewline $channel [outside_library]
        close $channel
        set status [catch {exec yosys -Q -p "read_liberty -lib $path; select -list =*" 2>@1} output]
        list $status [regexp -line {^INVX1L05$} $output] [regexp {Imported 2 cell types} $output]
    } finally {
        file delete -force [file dirname $path]
    }
} -result {0 1 1}

test outside-1.4 {a garbled option table stops the note} -body {
    with_case odd_options {liberty::condition_lines INVX1}
} -returnCodes error -result {cells: options 'nmos_l 1.00 pmos_l' of INVX1L10 are not parameter and value pairs}

cleanupTests
