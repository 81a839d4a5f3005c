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
    liberty::check_log [read_text $cases/ngspice/failed.txt] failed.log
} -returnCodes error -match glob -result {ngspice: meas tran iin find * failed!; see failed.log}

test rows-1.5 {an error line in the log fails} -body {
    liberty::check_log [read_text $cases/ngspice/error.txt] error.log
} -returnCodes error -match glob -result {ngspice: Error on line 12 *}

test rows-1.6 {a good log passes the check} -body {
    liberty::check_log [read_text $cases/ngspice/good.txt] good.log
} -result {}

#------------------------------------------------------------------------
# Pin capacitance and leakage
#------------------------------------------------------------------------

# One edge of 3.3 V moving 19.8 fC is 6 fF; a standing 1 nA over 2 ns
# is taken off first; 1 nA over 2 ns leaves 5.99939 fF of the fall.
test static-1.1 {capacitance is charge over swing, less the standing current} -body {
    set folder [makeDirectory static]
    set text "charge 0 1.98e-14 0 2e-9\ncharge 1 -1.98e-14 -1e-9 2e-9\nleak 0 1e-12\nleak 1 3e-12\n"
    set plan {{0 A rise} {1 A fall}}
    liberty::static_result $folder $text $plan {{A 0} {A 1}} 3.3 0
    set result [liberty::load_result $folder/result.txt]
    list [dict get $result capacitance,A,rise] [dict get $result capacitance,A,fall] \
         [dict get $result leakage,!A] [dict get $result leakage,mean]
} -cleanup {
    removeDirectory static
} -result {0.006 0.00599939 1 2}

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

cleanupTests
