#------------------------------------------------------------------------
# tie.test  Tie-cell output level bench checks
#------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases tie]
source $root/bench/tie.tcl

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

# ngspice output with the three printed values
proc printed {output current gate} {
    return "No. of Data Rows : 1\noutput = $output\ncurrent = $current\ngate = $gate\n"
}

# A run folder with a tt header and a .spiceinit copy of the kit's;
# returns the environment for one bench run.
proc kit_folder {folder} {
    global env cases
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set; the IHP SG13G2 kit is needed"
    }
    set models $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
    write_text $folder/header.spice [join [list \
        "* tt" \
        ".lib $models/cornerMOShv.lib mos_tt" \
        ".temp 25" \
        ".param vdd=3.3" \
        ".param vnb=0" ""] \n]
    file mkdir $folder/init $folder/run
    file copy $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $folder/init/.spiceinit
    return [dict create \
        SIGNOFF_HEADER     $folder/header.spice \
        SIGNOFF_NETLIST    $cases/cells.txt \
        SIGNOFF_DIR        $folder/run \
        SIGNOFF_VDD        3.3 \
        SIGNOFF_VNB        0 \
        SPICE_USERINIT_DIR $folder/init \
        PDK                ihp-sg13g2]
}

# An ngspice on PATH that prints a case file and nothing else
proc fake_ngspice {folder case} {
    global env
    file mkdir $folder/bin
    write_text $folder/bin/ngspice "#!/bin/sh\ncat '$case'\n"
    file attributes $folder/bin/ngspice -permissions 0755
    return [dict create PATH $folder/bin:$env(PATH)]
}

# {status stdout stderr} of one bench/tie.tcl run; changes holds
# environment variables to set, an empty value unsets one
proc run_tie {arguments changes} {
    global root env
    set saved [array get env]
    dict for {key value} $changes {
        if {$value eq ""} { unset -nocomplain env($key) } else { set env($key) $value }
    }
    set output [exec mktemp -t tub-smith-tie-out.XXXXXX]
    set errors [exec mktemp -t tub-smith-tie-err.XXXXXX]
    try {
        set status 0
        if {[catch {exec [info nameofexecutable] $root/bench/tie.tcl {*}$arguments \
                > $output 2> $errors} problem options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] ne "CHILDSTATUS"} {
                error "bench/tie.tcl did not run: $problem"
            }
            set status [lindex $code 2]
        }
        return [list $status [string trim [read_text $output]] [string trim [read_text $errors]]]
    } finally {
        dict for {key value} $changes {
            unset -nocomplain env($key)
            if {[dict exists $saved $key]} { set env($key) [dict get $saved $key] }
        }
        file delete $output $errors
    }
}

# name = value lines of the bench's output
proc figures {output} {
    set found {}
    foreach line [split [string trim $output] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "unparsed output line '$line'"
        }
        dict set found $name $value
    }
    return $found
}

set scratch [exec mktemp -d -t tub-smith-tie.XXXXXX]

#------------------------------------------------------------------------
# Cells
#------------------------------------------------------------------------

test tie-1.1 {the function picks the rail} -body {
    list [tie::rail TIEHI] [tie::rail TIELO]
} -result {vdd vss}

test tie-1.2 {a cell that is no constant fails} -body {
    tie::rail INVX1
} -returnCodes error -result {INVX1 has the function '!A', not a constant 1 or 0}

test tie-1.3 {the output port comes from the cell list, and a cell with none fails} -body {
    list [tie::output TIEHI] [tie::output TIELO] [catch {tie::output TAPBB} message] $message
} -result {Y Y 1 {TAPBB has 0 outputs, not 1}}

test tie-1.4 {the held gate is the inner net on the output device, in either cell} -body {
    set text [read_text $cases/cells.txt]
    list [tie::held_gate $text TIEHI Y] [tie::held_gate $text TIELO Y]
} -result {low high}

test tie-1.5 {the held gate is found in the CDL form with continuation lines} -body {
    tie::held_gate ".SUBCKT TIEHI Y VDD\n+ VNB VSS\nMN0 low low VSS VNB sg13_hv_nmos\n+ w=0.81u l=0.60u\nMP0 Y low VDD VDD\n+ sg13_hv_pmos w=1.89u l=0.50u\n.ENDS TIEHI\n" TIEHI Y
} -result low

test tie-1.6 {an output device whose gate is a rail fails} -body {
    tie::held_gate ".subckt TIEHI Y VDD VNB VSS\nX0 Y VSS VDD VDD sg13_hv_pmos w=1.89u l=0.5u\n.ends TIEHI\n" TIEHI Y
} -returnCodes error -result {TIEHI drives Y from a gate tied to its port VSS}

test tie-1.7 {two devices or none on the output fail} -body {
    set two ".subckt TIELO Y VDD VNB VSS\nX0 Y high VSS VNB sg13_hv_nmos w=0.81u l=0.6u\nX1 VSS high Y VNB sg13_hv_nmos w=0.81u l=0.6u\n.ends TIELO\n"
    set none ".subckt TIELO Y VDD VNB VSS\nX0 high high VDD VDD sg13_hv_pmos w=1.89u l=0.5u\n.ends TIELO\n"
    list [catch {tie::held_gate $two TIELO Y} first] $first \
         [catch {tie::held_gate $none TIELO Y} second] $second
} -result {1 {TIELO has 2 devices with a drain or source on Y, not 1} 1 {TIELO has 0 devices with a drain or source on Y, not 1}}

test tie-1.8 {a missing .subckt or .ends fails} -body {
    set open ".subckt TIEHI Y VDD VNB VSS\nX0 Y low VDD VDD sg13_hv_pmos w=1.89u l=0.5u\n"
    list [catch {tie::held_gate [read_text $cases/cells.txt] TIEXX Y} first] $first \
         [catch {tie::held_gate $open TIEHI Y} second] $second
} -result {1 {the netlist holds no .subckt TIEXX} 1 {the .subckt TIEHI has no .ends}}

test tie-1.9 {a keeper gated by the output is not counted, one whose drain is on it is} -body {
    set keeper ".subckt TIEHI Y VDD VNB VSS\nX0 Y low VDD VDD sg13_hv_pmos w=1.89u l=0.5u\nX1 low low VSS VNB sg13_hv_nmos w=0.81u l=0.6u\nX2 VSS Y low VNB sg13_hv_nmos w=0.81u l=0.6u\n.ends TIEHI\n"
    set turned [string map {"X2 VSS Y low" "X2 Y low VSS"} $keeper]
    list [tie::held_gate $keeper TIEHI Y] [catch {tie::held_gate $turned TIEHI Y} message] $message
} -result {low 1 {TIEHI has 2 devices with a drain or source on Y, not 1}}

#------------------------------------------------------------------------
# Deck
#------------------------------------------------------------------------

test tie-2.1 {ten INVX4 inputs and the leak load the output through the probe} -body {
    set lines [split [tie::deck TIEHI /h/header.spice /n/cells.spice 3.0 -1.0 low] \n]
    list [lindex $lines 0] \
         [llength [lsearch -all -regexp $lines {^xload\d+\s+load free\d+ vdd vnb vss\s+INVX4$}]] \
         [lsearch -all -inline -regexp $lines {^(v|xtie|ileak)}] \
         [lsearch -inline -regexp $lines {xtie\.}]
} -result {{* Output level of TIEHI under 10 INVX4 inputs and 1e-06 A of leakage} 10 {{vdd              vdd 0                        dc 3.0} {vvss             vss 0                        dc 0} {vvnb             vnb 0                        dc -1.0} {xtie             out vdd vnb vss              TIEHI} {vprobe           out load                     dc 0} {ileak            load vss                     dc 1e-06}} {let gate = v(xtie.low)}}

test tie-2.2 {the leak of TIELO flows from VDD into its output} -body {
    lsearch -inline -regexp [split [tie::deck TIELO h n 3.3 0 high] \n] {^ileak}
} -result {ileak            vdd load                     dc 1e-06}

#------------------------------------------------------------------------
# Figures
#------------------------------------------------------------------------

test tie-3.1 {garbled ngspice output fails} -body {
    tie::figures [read_text $cases/garbled.txt] TIEHI 3.3
} -returnCodes error -result {output reads '3.297O714282e+00', not a number}

test tie-3.2 {output missing from the ngspice output fails} -body {
    tie::figures [read_text $cases/no_output.txt] TIEHI 3.3
} -returnCodes error -result {no value of output in the ngspice output}

test tie-3.3 {a load current just short of the leak fails, just over passes} -body {
    list [catch {tie::figures [printed 3.29 9.989e-07 0] TIEHI 3.3} short] $short \
         [format %.4g [dict get [tie::figures [printed 3.29 9.991e-07 0] TIEHI 3.3] current]]
} -result {1 {TIEHI delivers 0.9989 uA into its load, short of the 1 uA leak} 9.991e-07}

test tie-3.4 {TIELO takes its current in the other sense} -body {
    list [catch {tie::figures [printed 0.003 1e-06 3.29] TIELO 3.3} wrong] $wrong \
         [dict get [tie::figures [printed 0.003 -1e-06 3.29] TIELO 3.3] current]
} -result {1 {TIELO delivers -1 uA into its load, short of the 1 uA leak} 1e-6}

test tie-3.5 {an output just beyond its rail fails, one at the rail passes} -body {
    list [catch {tie::figures [printed 3.300002 1e-06 0] TIEHI 3.3} high] $high \
         [catch {tie::figures [printed -2e-06 -1e-06 3.3] TIELO 3.3} low] $low \
         [catch {tie::figures [printed 3.3000005 1e-06 0] TIEHI 3.3}]
} -result {1 {the output of TIEHI stands 0.002 mV beyond its rail} 1 {the output of TIELO stands 0.002 mV beyond its rail} 0}

test tie-3.6 {level and hold are measured from each cell's own rail} -body {
    list [tie::report [tie::figures [printed 3.297 1.0000003e-06 -0.26] TIEHI 3.3]] \
         [tie::report [tie::figures [printed 0.0025 -1.0000003e-06 3.2886] TIELO 3.3]]
} -result {{{level = 3} {hold = -260} {current = 1}} {{level = 2.5} {hold = 11.4} {current = 1}}}

test tie-3.7 {an ngspice log of TIEHI at tt reads back} -body {
    tie::report [tie::figures [read_text $cases/good.txt] TIEHI 3.3]
} -result {{level = 2.929} {hold = 0} {current = 1}}

test tie-3.8 {a level past the 100 mV row is printed as measured} -body {
    tie::report [tie::figures [read_text $cases/past_limit.txt] TIEHI 3.3]
} -result {{level = 100.1} {hold = 0} {current = 1}}

#------------------------------------------------------------------------
# Command
#------------------------------------------------------------------------

test tie-4.1 {both cells run in ngspice and hold their rail} -body {
    lmap cell {TIEHI TIELO} {
        set folder $scratch/$cell
        file mkdir $folder
        lassign [run_tie $cell [kit_folder $folder]] status output errors
        set found [figures $output]
        list $status $errors [dict keys $found] \
            [expr {[dict get $found level] > 0 && [dict get $found level] < 100}] \
            [expr {abs([dict get $found current] - 1) < 1e-3}] \
            [file exists $folder/run/op/deck.out]
    }
} -result {{0 {} {level hold current} 1 1 1} {0 {} {level hold current} 1 1 1}}

test tie-4.2 {garbled, failed or empty ngspice output fails the bench and prints no figure} -body {
    lmap case {garbled failed empty} {
        set folder $scratch/$case
        file mkdir $folder
        run_tie TIEHI [dict merge [kit_folder $folder] [fake_ngspice $folder $cases/$case.txt]]
    }
} -match glob -result {{1 {} {tie: *output reads '3.297O714282e+00', not a number}} {1 {} {tie: *ngspice reported: Error: unknown subckt: xtie out vdd vnb vss tiehi}} {1 {} {tie: *the ngspice output holds no analysis}}}

test tie-4.3 {the bench prints a level past the limit and leaves it to the row} -body {
    set folder $scratch/past
    file mkdir $folder
    run_tie TIEHI [dict merge [kit_folder $folder] [fake_ngspice $folder $cases/past_limit.txt]]
} -result {0 {level = 100.1
hold = 0
current = 1} {}}

test tie-4.4 {no cell, a cell that ties nothing, or a missing header or netlist fails} -body {
    set folder $scratch/bad
    file mkdir $folder
    set changes [kit_folder $folder]
    list [run_tie {} $changes] [run_tie INVX1 $changes] \
         [run_tie TIEHI [dict replace $changes SIGNOFF_HEADER ""]] \
         [run_tie TIELO [dict replace $changes SIGNOFF_NETLIST $folder/none.spice]]
} -result [list {1 {} {tie: usage: tclsh bench/tie.tcl CELL}} \
    {1 {} {tie: INVX1 has the function '!A', not a constant 1 or 0}} \
    {1 {} {tie: SIGNOFF_HEADER is not set}} \
    [list 1 {} "tie: SIGNOFF_NETLIST names $scratch/bad/none.spice, which cannot be read"]]

file delete -force $scratch

cleanupTests
