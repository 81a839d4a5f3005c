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

# a header of the kit's models at one process and temperature
proc kit_header {path process temperature} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set; the IHP SG13G2 kit is needed"
    }
    set models $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
    write_text $path [join [list \
        "* $process" \
        ".lib $models/cornerMOShv.lib mos_$process" \
        ".lib $models/cornerDIO.lib dio_$process" \
        ".temp $temperature" ""] \n]
}

# A run folder with a tt header and a .spiceinit copy of the kit's;
# returns the environment for one bench run.
proc kit_folder {folder} {
    global env cases
    kit_header $folder/header.spice tt 25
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

# ngspice output of one deck run here, in the environment of kit_folder
proc run_deck {folder deck} {
    global env
    file mkdir $folder
    set setting [kit_folder $folder]
    set saved [array get env]
    foreach key {SPICE_USERINIT_DIR PDK} {
        set env($key) [dict get $setting $key]
    }
    try {
        return [tub::run $folder/deck $deck]
    } finally {
        foreach key {SPICE_USERINIT_DIR PDK} {
            unset -nocomplain env($key)
            if {[dict exists $saved $key]} { set env($key) [dict get $saved $key] }
        }
    }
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

# The tub edge in a row is its top and bottom, 2 x 0.50 um for FILL and
# 2 x 1.38 um for ENDCAP, whose tub also ends at the wall, 2.05 um high.
# Unless pw is given, the kit's dpwdnw takes (w + l) x 2 - 8 x 1.05 um,
# every side of the tub inside the isolbox ring: FILL's left and right
# sides, 2 x 2.05 um, and ENDCAP's inner side are not edge in a row.
test rails-1.6 {tub edge in a row and alone} -body {
    set found {}
    foreach cell {FILL ENDCAP} {
        set tub [dict get [rails::pieces $cell] tub]
        set kit [expr {([dict get $tub w] + [dict get $tub l]) * 2 - 8 * 1.05}]
        lappend found [format %.3f [dict get $tub pw]] [format %.3f [expr {$kit - [dict get $tub pw]}]] \
            [dict exists [dict get [rails::pieces $cell lone] tub] pw]
    }
    set found
} -result {1.000 4.100 0 4.810 2.050 0}

test rails-1.5 {an unknown context fails} -body {
    rails::pieces FILL grid
} -returnCodes error -result {context 'grid' is neither row nor lone}

test rails-1.3 {a cell without rails geometry fails} -body {
    rails::pieces INVX1
} -returnCodes error -result {no rails geometry for INVX1; the bench knows FILL and ENDCAP}

# Row pieces of 10 and 20 um stand alone with the kit's whole edge, so
# their ends cancel in the difference.
test rails-1.7 {row pieces} -body {
    set found {}
    dict for {name piece} [rails::row_pieces] {
        lappend found $name [dict get $piece nodes] [format %.3f [dict get $piece w]] \
            [format %.3f [dict get $piece l]] [dict exists $piece pw] [dict exists $piece pb]
    }
    set found
} -result {tub_short {vnb tub_well_short} 12.100 4.150 0 0 nbl_short {nbl_well_short vss} 10.000 6.540 0 0 tub_long {vnb tub_well_long} 22.100 4.150 0 0 nbl_long {nbl_well_long vss} 20.000 6.540 0 0}

#------------------------------------------------------------------------
# Decks
#------------------------------------------------------------------------

test rails-2.1 {a complete deck holds every junction of the template} -body {
    list {*}[lmap cell {FILL ENDCAP} {
        rails::check_deck [rails::deck $cell header.spice cells.spice 3.3 0] $cell
    }] [rails::check_deck [rails::deck ENDCAP h n 3.3 0 {} lone] ENDCAP lone] \
        [rails::check_row_deck [rails::row_deck header.spice 3.3 0]]
} -result {2 2 2 4}

test rails-2.2 {a deck with one junction left out fails} -body {
    list [catch {rails::check_deck [rails::deck FILL h n 3.3 0 tub] FILL} first] $first \
         [catch {rails::check_deck [rails::deck ENDCAP h n 3.3 0 nbl] ENDCAP} second] $second \
         [catch {rails::check_row_deck [rails::row_deck h 3.3 0 tub_long]} third] $third
} -result {1 {FILL: the deck lacks the junction(s) tub of the template} 1 {ENDCAP: the deck lacks the junction(s) nbl of the template} 1 {row pieces: the deck lacks the junction(s) tub_long of the template}}

test rails-2.3 {a junction of the wrong size, nodes or name, or given twice, fails} -body {
    set deck [rails::deck ENDCAP h n 3.3 0]
    set resized [string map {w=3.48u w=3.6u} $deck]
    set swapped [string map {"xnbl             nbl_well vss" "xnbl             vss nbl_well"} $deck]
    set extra   "$deck\nxwall vnb tub_well dpwdnw w=2.72u l=8.64u\n"
    set twice   "$deck\nxtub vnb tub_well dpwdnw w=3.48u l=4.15u pw=4.81u\n"
    list [catch {rails::check_deck $resized ENDCAP} first] $first \
         [catch {rails::check_deck $swapped ENDCAP} second] $second \
         [catch {rails::check_deck $extra ENDCAP} third] $third \
         [catch {rails::check_deck $twice ENDCAP} fourth] $fourth
} -result {1 {ENDCAP: junction xtub has no w of 3.48u} 1 {ENDCAP: junction xnbl is 'ddnwpsub vss nbl_well', not 'ddnwpsub nbl_well vss'} 1 {ENDCAP: junction xwall is not one the template calls for} 1 {ENDCAP: junction xtub is in the deck twice}}

test rails-2.5 {a wrong, missing or extra pw or pb fails} -body {
    set deck [rails::deck ENDCAP h n 3.3 0]
    set lone [rails::deck ENDCAP h n 3.3 0 {} lone]
    set whole_tub [string map {pw=4.81u pw=6.86u} $deck]
    set whole_nbl [string map {pb=10.54u pb=17.08u} $deck]
    set no_pw     [string map {" pw=4.81u" ""} $deck]
    set no_pb     [string map {" pb=10.54u" ""} $deck]
    lmap {text context} [list $whole_tub row $whole_nbl row $no_pw row $no_pb row $deck lone $lone row] {
        catch {rails::check_deck $text ENDCAP $context} problem
        set problem
    }
} -result {{ENDCAP: junction xtub has no pw of 4.81u} {ENDCAP: junction xnbl has no pb of 10.54u} {ENDCAP: junction xtub has no pw of 4.81u} {ENDCAP: junction xnbl has no pb of 10.54u} {ENDCAP: junction xtub has a pw that the template does not call for} {ENDCAP: junction xtub has no pw of 4.81u}}

test rails-2.4 {the deck reads the header and netlist and sets the supplies} -body {
    set lines [split [rails::deck FILL /h/header.spice /n/cells.spice 3.0 -1.0] \n]
    list [lrange $lines 0 3] \
         [lsearch -all -inline -regexp $lines {^(v|x)}] \
         [lsearch -inline -exact $lines op]
} -result {{{* Rails leakage of FILL through its modelled junctions} {.include /h/header.spice} {.include /n/cells.spice} {.option gmin=1e-24 abstol=1e-25}} {{vdd              vdd 0                        dc 3.0} {vvss             vss 0                        dc 0} {vvnb             vnb 0                        dc -1.0} {xcell            vdd vnb vss                  FILL} {vprobe_tub       vdd tub_well                 dc 0} {xtub             vnb tub_well                 dpwdnw w=2.6u l=4.15u pw=1u} {vprobe_nbl       vdd nbl_well                 dc 0} {xnbl             nbl_well vss                 ddnwpsub w=0.5u l=6.54u pb=1u}} op}

test rails-2.6 {the row deck holds no cell} -body {
    set lines [split [rails::row_deck /h/header.spice 3.3 0.3] \n]
    list [lrange $lines 0 2] [lsearch -all -inline -regexp $lines {^x}]
} -result {{{* Junction leakage of two lone row pieces} {.include /h/header.spice} {.option gmin=1e-24 abstol=1e-25}} {{xtub_short       vnb tub_well_short           dpwdnw w=12.1u l=4.15u} {xnbl_short       nbl_well_short vss           ddnwpsub w=10u l=6.54u} {xtub_long        vnb tub_well_long            dpwdnw w=22.1u l=4.15u} {xnbl_long        nbl_well_long vss            ddnwpsub w=20u l=6.54u}}}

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

# The ss run of the row deck: the 20 um piece carries 1.852 + 271.9 pA,
# the 10 um piece 0.974 + 160.0 pA, so 11.28 pA per um.
test rails-3.6 {row current per um from two lengths} -body {
    format %.4g [expr {[rails::row_figure [read_text $cases/row.txt]] * 1e12}]
} -result {11.28}

test rails-3.7 {a row piece that carries no more current than the shorter one fails} -body {
    set text [read_text $cases/row.txt]
    set swapped [string map {_short _first _long _short} $text]
    set swapped [string map {_first _long} $swapped]
    set equal [string map {2.719187e-10 1.600038e-10 1.852441e-12 9.742138e-13} $text]
    list [catch {rails::row_figure $swapped} first] $first [catch {rails::row_figure $equal} second] $second
} -result {1 {row piece: the 20 um piece carries 161 pA, no more than the 10 um piece (273.8 pA)} 1 {row piece: the 20 um piece carries 161 pA, no more than the 10 um piece (161 pA)}}

test rails-3.8 {a missing, garbled or empty row junction fails} -body {
    set text [read_text $cases/row.txt]
    list [catch {rails::row_figure [string map {junction_nbl_long junction_nbl_wide} $text]} first] $first \
         [catch {rails::row_figure [string map {2.719187e-10 2.71918?e-10} $text]} second] $second \
         [catch {rails::row_figure [string map {9.742138e-13 0.000000e+00} $text]} third] $third
} -result {1 {no value of junction_nbl_long in the ngspice output} 1 {junction_nbl_long reads '2.71918?e-10', not a number} 1 {row piece: junction tub_short carries no current}}

test rails-3.9 {row lengths that do not grow fail} -body {
    set saved $rails::row_lengths
    set rails::row_lengths {20.0 10.0}
    catch {rails::row_figure [read_text $cases/row.txt]} problem
    set rails::row_lengths $saved
    set problem
} -result {row piece lengths '20.0 10.0' do not grow}

#------------------------------------------------------------------------
# Gmin
#------------------------------------------------------------------------

# Six elements of dpwdnw across VDD - VNB and four of ddnwpsub across
# VDD, each carrying gmin: at 1e-15, 3.3 V and VNB 0, (6 + 4) x 3.3e-15
# = 33 fA, the 0.033 pA that FILL read at tt before.
test rails-5.1 {gmin current by hand, at three biases} -body {
    lmap vnb {0 -1.0 0.3} {
        set deck [string map {gmin=1e-24 gmin=1e-15} [rails::deck FILL h n 3.3 $vnb]]
        format %.4g [expr {[rails::gmin_current $deck] * 1e15}]
    }
} -result {33 39 31.2}

test rails-5.2 {a figure equal to the gmin current fails} -body {
    set deck [string map {gmin=1e-24 gmin=1e-15} [rails::deck FILL h n 3.3 0]]
    rails::check_gmin $deck 3.3e-14 "FILL in a row"
} -returnCodes error -result {FILL in a row: gmin carries 0.033 pA through the junctions' diode elements, over 0.001 of the figure of 0.033 pA, so the figure is not the junction current}

# The bench's own deck: (6 + 4) x 1e-24 x 3.3 V = 3.3e-23 A, so a
# figure of 3.3e-20 A is exactly at the share.
test rails-5.3 {just past the gmin share fails, just inside passes} -body {
    set deck [rails::deck FILL h n 3.3 0]
    list [catch {rails::check_gmin $deck 3.2967e-20 here} problem] [string range $problem 0 17] \
         [format %.4g [rails::check_gmin $deck 3.3033e-20 here]] \
         [format %.4g [rails::check_gmin $deck -3.3033e-20 here]]
} -result {1 {here: gmin carries} 3.3e-23 3.3e-23}

test rails-5.4 {a deck without gmin takes ngspice's 1e-12} -body {
    set deck [rails::deck ENDCAP h n 3.0 0.3]
    regsub -line {^\.option .*$} $deck "" bare
    format %.4g [expr {[rails::gmin_current $bare] * 1e12}]
} -result {28.2}

test rails-5.5 {a garbled gmin, a junction on an unset node or no junction fails} -body {
    set deck [rails::deck FILL h n 3.3 0]
    set garbled  [string map {gmin=1e-24 gmin=1e-2O} $deck]
    set floating [string map {"vprobe_nbl       vdd nbl_well" "vprobe_nbl       vdd nbl_wel"} $deck]
    set empty    [rails::deck FILL h n 3.3 0 {tub nbl}]
    lmap text [list $garbled $floating $empty] {
        catch {rails::gmin_current $text} problem
        set problem
    }
} -result {{the deck's gmin '1e-2O' is not a number} {junction xnbl sits on nbl_well, whose voltage no source of the deck sets} {the deck holds no junction}}

# elements that each subcircuit of the kit's diodes.lib holds, one
# branch of an .if counted
proc kit_elements {path} {
    set counts {}
    set subcircuit ""
    set skip 0
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set subcircuit [string tolower $name]
            dict set counts $subcircuit 0
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set subcircuit ""
        } elseif {[regexp -nocase {^\.else} $line]} {
            set skip 1
        } elseif {[regexp -nocase {^\.endif} $line]} {
            set skip 0
        } elseif {$subcircuit ne "" && !$skip && [regexp -nocase {^d\S*\s} $line]} {
            dict incr counts $subcircuit
        }
    }
    return $counts
}

test rails-5.6 {the element counts are the kit's} -body {
    global env
    set kit [kit_elements $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/diodes.lib]
    dict for {model count} $tub::diode_elements {
        if {[dict get $kit $model] != $count} {
            error "$model: the bench counts $count elements, the kit holds [dict get $kit $model]"
        }
    }
    set tub::diode_elements
} -result {dpwdnw 6 ddnwpsub 4}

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
            [expr {[dict get $found row_leakage_per_um] > 0}] \
            [lmap run {op lone row} {file exists $folder/run/$run/deck.out}]
    }
} -result {{0 {} {leakage current_vdd current_vss current_vnb junction_tub junction_nbl leakage_lone row_leakage_per_um} 1 1 1 {1 1 1}} {0 {} {leakage current_vdd current_vss current_vnb junction_tub junction_nbl leakage_lone row_leakage_per_um} 1 1 1 {1 1 1}}}

# Second simulation: the bench's FILL deck at tt run again with gmin at
# 1e-15 reads more by the gmin current of the hand count, 33 fA, and the
# bench's own figure is under a tenth of that.
test rails-4.5 {at 1e-15 the figure grows by the counted gmin current} -body {
    set folder $scratch/gmin
    file mkdir $folder
    kit_header $folder/tt.spice tt 25
    set deck [rails::deck FILL $folder/tt.spice $cases/cells.txt 3.3 0]
    set old [string map {gmin=1e-24 gmin=1e-15 abstol=1e-25 abstol=1e-16} $deck]
    set low  [dict get [rails::figures [run_deck $folder/low $deck] FILL] leakage]
    set high [dict get [rails::figures [run_deck $folder/high $old] FILL] leakage]
    set counted [rails::gmin_current $old]
    list [expr {abs(($high - $low) / $counted - 1) < 0.01}] [expr {$low < 0.1 * $counted}] \
        [catch {rails::check_gmin $old $high "FILL in a row"}]
} -result {1 1 1}

# Second method: pieces drawn as in a row, with pw and pb of their top
# and bottom only, give the same current per um as the lone pieces
# whose ends cancel, at ss (3.0 V, 125 C).
test rails-4.6 {row current per um by two methods} -body {
    set folder $scratch/row
    file mkdir $folder
    kit_header $folder/ss.spice ss 125
    set lone [rails::row_figure [run_deck $folder/lone [rails::row_deck $folder/ss.spice 3.0 0]]]
    set pieces [concat [rails::junctions 10.0 0.0 0 row _short] [rails::junctions 20.0 0.0 0 row _long]]
    set text [run_deck $folder/inrow [rails::junction_deck "Row pieces in a row" $folder/ss.spice "" "" $pieces 3.0 0 {}]]
    set inrow [rails::row_figure $text]
    list [format %.3g [expr {$lone * 1e12}]] [expr {abs($inrow / $lone - 1) < 0.005}]
} -result {11.3 1}

# FILL at ss carries its 0.50 um share of the row current plus what the
# two capacitance elements of its ddnwpsub conduct at any size, read
# here from the elements themselves; the datasheet states this.
test rails-4.7 {FILL is its share of the row plus the size-free elements} -body {
    set folder $scratch/share
    file mkdir $folder
    kit_header $folder/ss.spice ss 125
    set deck [rails::deck FILL $folder/ss.spice $cases/cells.txt 3.0 0]
    set prints [join [list "let cap_corner = @d.xnbl.doutcapcorner\[id\]" "print cap_corner" \
        "let cap_area = @d.xnbl.doutcaparea\[id\]" "print cap_area" .endc] \n]
    set text [run_deck $folder/fill [string map [list .endc $prints] $deck]]
    set fill [dict get [rails::figures $text FILL] leakage]
    set fixed [expr {-[tub::parse_value $text cap_corner] - [tub::parse_value $text cap_area]}]
    set per_um [rails::row_figure [run_deck $folder/row [rails::row_deck $folder/ss.spice 3.0 0]]]
    set share [expr {$template::site_width * $per_um}]
    list [format %.3g [expr {$fixed * 1e12}]] [expr {abs(($share + $fixed) / $fill - 1) < 0.005}]
} -result {1.29 1}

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


#------------------------------------------------------------------------
# Records of the ENDCAP attempts
#------------------------------------------------------------------------

source $root/char/corners.tcl

test rails-6.1 {the three ENDCAP attempts are different records, each missing the 10 pA row} -body {
    rails::check_attempts [lsort [glob $root/doc/endcap_attempts/attempt*.rst]] \
        [dict keys [corners::project $root]] 10
} -result 3

test rails-6.2 {two copies of one record, a missing corner, a garbled figure or a met row fail} -setup {
    set folder [file join [tcltest::temporaryDirectory] attempts]
    file delete -force $folder
    file mkdir $folder
    set corners {tt ss}
    write_text $folder/a.txt "tt 0.001 0.002\nss 41.6 47.2\n"
    write_text $folder/b.txt "tt 0.002 0.002\nss 44.2 47.2\n"
    write_text $folder/c.txt "tt 0.003 0.002\nss 45.7 47.2\n"
    write_text $folder/met.txt "tt 0.003 0.002\nss 9.99 47.2\n"
    write_text $folder/short.txt "tt 0.003 0.002\n"
    write_text $folder/garbled.txt "tt 0.003 0.002\nss 4#5.7 47.2\n"
} -body {
    list \
        [rails::check_attempts [list $folder/a.txt $folder/b.txt $folder/c.txt] $corners 10] \
        [catch {rails::check_attempts [list $folder/a.txt $folder/b.txt $folder/b.txt] $corners 10} first] $first \
        [catch {rails::check_attempts [list $folder/a.txt $folder/b.txt] $corners 10} second] $second \
        [catch {rails::check_attempts [list $folder/a.txt $folder/b.txt $folder/met.txt] $corners 10} third] $third \
        [catch {rails::check_attempts [list $folder/a.txt $folder/b.txt $folder/short.txt] $corners 10} fourth] $fourth \
        [catch {rails::check_attempts [list $folder/a.txt $folder/b.txt $folder/garbled.txt] $corners 10} fifth] $fifth \
        [catch {rails::check_attempts [list $folder/a.txt $folder/b.txt $folder/none.txt] $corners 10} sixth] [string match "*none.txt cannot be read" $sixth] \
        [rails::check_attempts [list $folder/a.txt $folder/b.txt $folder/met.txt] $corners 9.98]
} -cleanup {
    file delete -force $folder
} -match glob -result {3 1 {an unmet row needs the records of three different attempts; given 2} 1 {an unmet row needs the records of three different attempts; given 2} 1 {attempt record */met.txt meets 10 at every corner, so the row is not out of reach} 1 {attempt record */short.txt gives no figure at ss} 1 {attempt record */garbled.txt gives '4#5.7' at ss, not a number} 1 1 3}

cleanupTests
