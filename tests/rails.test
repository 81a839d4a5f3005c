#------------------------------------------------------------------------
# rails.test  Rails leakage bench checks
#------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases rails]
source $root/bench/rails.tcl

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

# {w l} of each junction, rounded to the nm
proc sizes {cell} {
    set found {}
    dict for {name piece} [rails::pieces $cell] {
        lappend found $name [dict get $piece model] \
            [format %.3f [dict get $piece w]] [format %.3f [dict get $piece l]]
    }
    return $found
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
        ".lib $models/cornerDIO.lib dio_tt" \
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

# {status stdout stderr} of one bench/rails.tcl run; changes holds
# environment variables to set, an empty value unsets one
proc run_rails {arguments changes} {
    global root env
    set saved [array get env]
    dict for {key value} $changes {
        if {$value eq ""} { unset -nocomplain env($key) } else { set env($key) $value }
    }
    set output [exec mktemp -t tub-smith-rails-out.XXXXXX]
    set errors [exec mktemp -t tub-smith-rails-err.XXXXXX]
    try {
        set status 0
        if {[catch {exec [info nameofexecutable] $root/bench/rails.tcl {*}$arguments \
                > $output 2> $errors} problem options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] ne "CHILDSTATUS"} {
                error "bench/rails.tcl did not run: $problem"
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

set scratch [exec mktemp -d -t tub-smith-rails.XXXXXX]

#------------------------------------------------------------------------
# Junctions
#------------------------------------------------------------------------

# FILL: one 0.50 um site; tub 0.31 to 2.36, nBuLay -0.31 to 6.23; the
# tub junction is 2.1 um larger each way for the kit's isolbox ring.
test rails-1.1 {FILL junction sizes} -body {
    sizes FILL
} -result {tub dpwdnw 2.600 4.150 nbl ddnwpsub 0.500 6.540}

# ENDCAP: four sites, 2.00 um; the tub starts behind the 0.62 um wall,
# so it is 1.38 um wide.
test rails-1.2 {ENDCAP junction sizes} -body {
    sizes ENDCAP
} -result {tub dpwdnw 3.480 4.150 nbl ddnwpsub 2.000 6.540}

# In a row the nBuLay edge is the cell's top and bottom, 2 x 0.50 um for
# FILL; ENDCAP adds its outer side, 2 x 2.00 + 6.54 = 10.54 um. Alone, the
# kit's model takes the whole rectangle, so no pb is given.
test rails-1.4 {nBuLay edge in a row and alone} -body {
    list [format %.3f [dict get [dict get [rails::pieces FILL] nbl] pb]] \
         [format %.3f [dict get [dict get [rails::pieces ENDCAP] nbl] pb]] \
         [dict exists [dict get [rails::pieces ENDCAP lone] nbl] pb]
} -result {1.000 10.540 0}

test rails-1.5 {an unknown context fails} -body {
    rails::pieces FILL grid
} -returnCodes error -result {context 'grid' is neither row nor lone}

test rails-1.3 {a cell without rails geometry fails} -body {
    rails::pieces INVX1
} -returnCodes error -result {no rails geometry for INVX1; the bench knows FILL and ENDCAP}

#------------------------------------------------------------------------
# Decks
#------------------------------------------------------------------------

test rails-2.1 {a complete deck holds every junction of the template} -body {
    lmap cell {FILL ENDCAP} {
        rails::check_deck [rails::deck $cell header.spice cells.spice 3.3 0] $cell
    }
} -result {2 2}

test rails-2.2 {a deck with one junction left out fails} -body {
    list [catch {rails::check_deck [rails::deck FILL h n 3.3 0 tub] FILL} first] $first \
         [catch {rails::check_deck [rails::deck ENDCAP h n 3.3 0 nbl] ENDCAP} second] $second
} -result {1 {FILL: the deck lacks the junction(s) tub of the template} 1 {ENDCAP: the deck lacks the junction(s) nbl of the template}}

test rails-2.3 {a junction of the wrong size, nodes or name, or given twice, fails} -body {
    set deck [rails::deck ENDCAP h n 3.3 0]
    set resized [string map {w=3.48u w=3.6u} $deck]
    set swapped [string map {"xnbl             nbl_well vss" "xnbl             vss nbl_well"} $deck]
    set extra   "$deck\nxwall vnb tub_well dpwdnw w=2.72u l=8.64u\n"
    set twice   "$deck\nxtub vnb tub_well dpwdnw w=3.48u l=4.15u\n"
    list [catch {rails::check_deck $resized ENDCAP} first] $first \
         [catch {rails::check_deck $swapped ENDCAP} second] $second \
         [catch {rails::check_deck $extra ENDCAP} third] $third \
         [catch {rails::check_deck $twice ENDCAP} fourth] $fourth
} -result {1 {ENDCAP: junction xtub has no w of 3.48u} 1 {ENDCAP: junction xnbl is 'ddnwpsub vss nbl_well', not 'ddnwpsub nbl_well vss'} 1 {ENDCAP: junction xwall is not one the template calls for} 1 {ENDCAP: junction xtub is in the deck twice}}

test rails-2.4 {the deck reads the header and netlist and sets the supplies} -body {
    set lines [split [rails::deck FILL /h/header.spice /n/cells.spice 3.0 -1.0] \n]
    list [lrange $lines 0 3] \
         [lsearch -all -inline -regexp $lines {^(v|xcell)}] \
         [lsearch -inline -exact $lines op]
} -result {{{* Rails leakage of FILL through its modelled junctions} {.include /h/header.spice} {.include /n/cells.spice} {.option gmin=1e-15 abstol=1e-16}} {{vdd              vdd 0                        dc 3.0} {vvss             vss 0                        dc 0} {vvnb             vnb 0                        dc -1.0} {xcell            vdd vnb vss                  FILL} {vprobe_tub       vdd tub_well                 dc 0} {vprobe_nbl       vdd nbl_well                 dc 0}} op}

#------------------------------------------------------------------------
# Figures
#------------------------------------------------------------------------

test rails-3.1 {garbled ngspice output fails} -body {
    rails::figures [read_text $cases/garbled.txt] FILL
} -returnCodes error -result {current_vdd reads '3.4568O2e-14', not a number}

test rails-3.2 {a junction that carries no current fails} -body {
    rails::figures [read_text $cases/no_current.txt] FILL
} -returnCodes error -result {FILL: junction tub carries no current}

test rails-3.3 {leakage is the largest magnitude of the three sources, in any order} -body {
    set junctions "junction_tub = 1e-13\njunction_nbl = 1e-13\n"
    lmap {vdd vss vnb} {5e-12 -3e-12 -2e-12  3e-12 -5e-12 2e-12  -1e-12 -2e-12 3e-12  2e-12 1e-12 -3e-12} {
        dict get [rails::figures "current_vdd = $vdd\ncurrent_vss = $vss\ncurrent_vnb = $vnb\n$junctions" FILL] leakage
    }
} -result {5e-12 5e-12 3e-12 3e-12}

test rails-3.4 {a leakage just past 10 pA is printed as measured} -body {
    lindex [rails::report [rails::figures [read_text $cases/past_limit.txt] FILL]] 0
} -result {leakage = 10.01}

test rails-3.5 {every figure prints in pA} -body {
    rails::report [rails::figures [read_text $cases/good.txt] ENDCAP]
} -result {{leakage = 70.72} {current_vdd = 70.72} {current_vss = -70.48} {current_vnb = -0.2352} {junction_tub = 0.2352} {junction_nbl = 70.48}}

#------------------------------------------------------------------------
# Command
#------------------------------------------------------------------------

test rails-4.1 {both cells run in ngspice} -body {
    lmap cell {FILL ENDCAP} {
        set folder $scratch/$cell
        file mkdir $folder
        lassign [run_rails $cell [kit_folder $folder]] status output errors
        set found [figures $output]
        list $status $errors [dict keys $found] \
            [expr {[dict get $found leakage] > 0 && [dict get $found leakage] < 10}] \
            [expr {[dict get $found junction_tub] > 0 && [dict get $found junction_nbl] > 0}] \
            [file exists $folder/run/op/deck.out]
    }
} -result {{0 {} {leakage current_vdd current_vss current_vnb junction_tub junction_nbl leakage_lone} 1 1 1} {0 {} {leakage current_vdd current_vss current_vnb junction_tub junction_nbl leakage_lone} 1 1 1}}

test rails-4.2 {garbled ngspice output fails the bench and prints no figure} -body {
    set folder $scratch/garbled
    file mkdir $folder
    run_rails FILL [dict merge [kit_folder $folder] [fake_ngspice $folder $cases/garbled.txt]]
} -result {1 {} {rails: current_vdd reads '3.4568O2e-14', not a number}}

test rails-4.3 {the bench prints a leakage past the limit and leaves it to the row} -body {
    set folder $scratch/past
    file mkdir $folder
    lassign [run_rails FILL [dict merge [kit_folder $folder] [fake_ngspice $folder $cases/past_limit.txt]]] \
        status output errors
    list $status [lindex [split $output \n] 0] $errors
} -result {0 {leakage = 10.01} {}}

test rails-4.4 {no cell, an unknown cell or a missing header fails} -body {
    set folder $scratch/bad
    file mkdir $folder
    set changes [kit_folder $folder]
    list [run_rails {} $changes] [run_rails AOI21X1 $changes] \
         [run_rails FILL [dict replace $changes SIGNOFF_HEADER ""]]
} -result {{1 {} {rails: usage: tclsh bench/rails.tcl CELL}} {1 {} {rails: no rails geometry for AOI21X1; the bench knows FILL and ENDCAP}} {1 {} {rails: SIGNOFF_HEADER is not set}}}

file delete -force $scratch

cleanupTests
