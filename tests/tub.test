#------------------------------------------------------------------------
# tub.test  Tub-bounce bench checks
#------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases tub]
source $root/bench/tub.tcl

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

# Series resistance along the written ladder resistors from one node to
# another, walking the r<prefix>_N lines of a segment.
proc path_resistance {lines prefix from to} {
    set edges {}
    foreach line $lines {
        if {[regexp "^r${prefix}_\\d+\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)$" $line -> a b value]} {
            dict set edges $a [list $b $value]
        }
    }
    set total 0.0
    set node $from
    while {$node ne $to} {
        if {![dict exists $edges $node]} {
            error "no ladder resistor leaves $node"
        }
        lassign [dict get $edges $node] node value
        set total [expr {$total + $value}]
    }
    return $total
}

proc relative {value reference} {
    expr {abs($value - $reference) / abs($reference)}
}

# A run folder with a tt header, a .spiceinit copy of the kit's and the
# case netlist; returns the environment for one bench run.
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

# {status stdout stderr} of one bench/tub.tcl run; changes holds
# environment variables to set, an empty value unsets one
proc run_tub {arguments changes} {
    global root env
    set saved [array get env]
    dict for {key value} $changes {
        if {$value eq ""} { unset -nocomplain env($key) } else { set env($key) $value }
    }
    set output [exec mktemp -t tub-smith-tub-out.XXXXXX]
    set errors [exec mktemp -t tub-smith-tub-err.XXXXXX]
    try {
        set status 0
        if {[catch {exec [info nameofexecutable] $root/bench/tub.tcl {*}$arguments \
                > $output 2> $errors} problem options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] ne "CHILDSTATUS"} {
                error "bench/tub.tcl did not run: $problem"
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

# the case cells, and a stand-in for the kit's tub junction: one diode
# with its anode on the tub and one with its anode on the well
set subckts [tub::read_subckts [read_text $cases/cells.txt] cells.txt]
set diodes  {dinner 1 dinrevl -1}

proc probed {segments} {
    global subckts diodes
    return [tub::with_probes $segments $subckts $diodes]
}

# peaks of one segment, currents in A
proc peak_set {prefix forward tie conduction {net ""} {junction ""} {impact ""}} {
    foreach name {net junction impact} {
        if {[set $name] eq ""} {
            set $name [expr {$conduction / 2}]
        }
    }
    return [list ${prefix}_forward $forward ${prefix}_tie $tie ${prefix}_conduction $conduction \
        ${prefix}_net $net ${prefix}_junction $junction ${prefix}_impact $impact]
}

# measure lines of every peak of one segment, each high the value and
# each low its negative
proc peak_text {prefix values} {
    set text ""
    foreach {name value} $values {
        append text "${prefix}_${name}_high = $value\n${prefix}_${name}_low = [expr {-$value}]\n"
    }
    return $text
}

set scratch [exec mktemp -d -t tub-smith-tub.XXXXXX]

#------------------------------------------------------------------------
# Geometry
#------------------------------------------------------------------------

test tub-1.1 {tie to the middle of nine INVX1 is half a pitch of tub strip} -body {
    set segment [tub::segment inv INVX1 1.5 1.0 15.0]
    set expected [expr {3000.0 * (15.0 / 2) / 2.05}]
    set ladder [path_resistance [dict get $segment lines] inv inv_t0 [dict get $segment middle]]
    list [dict get $segment count] [dict get $segment middle] [expr {[relative $ladder $expected] < 1e-3}]
} -result {9 inv_t5 1}

test tub-1.2 {the whole ladder is one pitch, each step one cell pitch} -body {
    set segment [tub::segment inv INVX1 1.5 1.0 15.0]
    set whole [path_resistance [dict get $segment lines] inv inv_t0 inv_t10]
    set step  [path_resistance [dict get $segment lines] inv inv_t4 inv_t5]
    list [expr {[relative $whole [expr {3000.0 * 15.0 / 2.05}]] < 1e-3}] \
         [expr {[relative $step [expr {3000.0 * 1.5 / 2.05}]] < 1e-3}]
} -result {1 1}

test tub-1.3 {three NAND2X1 put the middle node half a pitch from a tie} -body {
    set segment [tub::segment nand NAND2X1 4.5 1.0 15.0]
    set ladder [path_resistance [dict get $segment lines] nand nand_t0 [dict get $segment middle]]
    list [dict get $segment count] [dict get $segment middle] \
         [expr {[relative $ladder [expr {3000.0 * 7.5 / 2.05}]] < 1e-3}]
} -result {3 nand_t2 1}

test tub-1.4 {an even count measures the first middle node} -body {
    # 10 um: 6 INVX1 fill the 9 um beside the tap; half a tap and half a
    # cell to the first node, two cell pitches on to the third
    set segment [tub::segment inv INVX1 1.5 1.0 10.0]
    set ladder [path_resistance [dict get $segment lines] inv inv_t0 [dict get $segment middle]]
    list [dict get $segment count] [dict get $segment middle] \
         [expr {[relative $ladder [expr {3000.0 * (0.5 + 0.75 + 2 * 1.5) / 2.05}]] < 1e-3}]
} -result {6 inv_t3 1}

test tub-1.5 {14.0 um beside a 1.0 um TAPBB holds 9 INVX1 or 3 NAND2X1} -body {
    list [tub::cell_count 15.0 1.0 1.5] [tub::cell_count 15.0 1.0 4.5]
} -result {9 3}

test tub-1.6 {a pitch just short of one more cell, and just past it} -body {
    list [tub::cell_count 15.99 1.0 1.5] [tub::cell_count 16.01 1.0 1.5] \
         [tub::cell_count 18.99 1.0 4.5] [tub::cell_count 19.01 1.0 4.5]
} -result {9 10 3 4}

test tub-1.7 {a pitch with no room for one cell fails} -body {
    tub::cell_count 5.0 1.0 4.5
} -returnCodes error -result {a pitch of 5.0 um leaves 4.0 um beside the tap, less than one cell of 4.5 um}

test tub-1.8 {the junction is 2.1 um larger each way than its tub piece} -body {
    lmap width {1.5 4.5} {
        lmap size [tub::junction_size $width] {format %.6g $size}
    }
} -result {{3.6 4.15} {6.6 4.15}}

test tub-1.9 {each cell's junction line carries its size} -body {
    set inv  [tub::segment inv  INVX1   1.5 1.0 15.0]
    set nand [tub::segment nand NAND2X1 4.5 1.0 15.0]
    list [lsearch -inline -regexp [dict get $inv lines] {^xinv_junction5 }] \
         [llength [lsearch -all -regexp [dict get $nand lines] {dpwdnw w=6\.6u l=4\.15u$}]]
} -result {{xinv_junction5   inv_t5 vdd                   dpwdnw w=3.6u l=4.15u} 3}

test tub-1.10 {the tub height comes from the template} -body {
    format %.6g [tub::tub_height]
} -result 2.05

test tub-1.11 {macro widths are read from the LEF} -body {
    set sizes [lefsize::read $cases/cells.lef]
    lmap cell {INVX1 NAND2X1 TAPBB} {tub::macro_width $sizes $cell "LEF cells.lef"}
} -result {1.5 4.5 1.0}

test tub-1.12 {a missing macro, a garbled SIZE or a macro without SIZE fails} -body {
    set text [read_text $cases/cells.lef]
    set sizes [lefsize::parse $text cells.lef]
    list [catch {tub::macro_width $sizes FILL "LEF cells.lef"} first] $first \
         [catch {lefsize::parse [string map {{SIZE 1.500} {SIZE 1.5x0}} $text] cells.lef} second] $second \
         [catch {lefsize::parse [string map {"  SIZE 1.000 BY 5.460 ;\n" ""} $text] cells.lef} third] $third
} -result {1 {LEF cells.lef has no MACRO FILL} 1 {cells.lef line 8: cannot read 'SIZE 1.5x0 BY 5.460 ;'} 1 {cells.lef: MACRO TAPBB has no SIZE}}

#------------------------------------------------------------------------
# Decks
#------------------------------------------------------------------------

test tub-2.1 {a complete deck holds one junction on every ladder node} -body {
    set segments [probed [list [tub::segment inv INVX1 1.5 1.0 15.0] [tub::segment nand NAND2X1 4.5 1.0 15.0]]]
    set deck [tub::tran_deck header.spice cells.spice $segments 3.3 0]
    tub::check_junctions $deck [concat {*}[lmap segment $segments {dict get $segment nodes}]]
} -result 12

test tub-2.2 {a deck written with a junction left out fails before it runs} -body {
    set segment [tub::segment inv INVX1 1.5 1.0 15.0 5]
    tub::check_junctions [tub::dc_deck header.spice cells.spice [list $segment] 3.3 0] \
        [dict get $segment nodes]
} -returnCodes error -result {the deck does not model every tub piece once: inv_t5 has 0 dpwdnw junctions}

test tub-2.3 {a junction given twice, or on a node off the ladder, fails} -body {
    set segment [lindex [probed [list [tub::segment inv INVX1 1.5 1.0 15.0]]] 0]
    set deck [tub::tran_deck header.spice cells.spice [list $segment] 3.3 0]
    set twice [string map {"xinv_junction3 " "xinv_junction3b inv_t3 vdd dpwdnw w=3.6u l=4.15u\nxinv_junction3 "} $deck]
    set moved [string map {"xinv_junction3   inv_t3 " "xinv_junction3   inv_t0 "} $deck]
    list [catch {tub::check_junctions $twice [dict get $segment nodes]} first] $first \
         [catch {tub::check_junctions $moved [dict get $segment nodes]} second] $second
} -result {1 {the deck does not model every tub piece once: inv_t3 has 2 dpwdnw junctions} 1 {junction xinv_junction3 sits on inv_t0, which is no ladder node}}

test tub-2.4 {decks carry the low gmin, the header, the netlist and the tub nodeset} -body {
    set segment [lindex [probed [list [tub::segment inv INVX1 1.5 1.0 15.0]]] 0]
    set tran [split [tub::tran_deck /h/header.spice /n/cells.spice [list $segment] 3.3 0] \n]
    set dc   [split [tub::dc_deck   /h/header.spice /n/cells.spice [list $segment] 3.3 0] \n]
    list [lrange $tran 0 3] [lindex $dc 3] \
         [llength [lsearch -all -regexp $tran {^\.nodeset( v\(inv_t([0-9]|10)\)=0){11}$}]]
} -result {{{* Tub bounce of INVX1 tap segments} {.include /h/header.spice} {.include /n/cells.spice} {.option gmin=1e-15}} {.option gmin=1e-15 abstol=1e-16} 1}

test tub-2.5 {every cell has its own drivers and four loads} -body {
    set segment [tub::segment nand NAND2X1 4.5 1.0 15.0]
    set lines [dict get $segment lines]
    list [llength [lsearch -all -regexp $lines {^xnand_drive\d+[ab] +ramp nand_[ab]\d+ vdd vnb vss +INVX1$}]] \
         [llength [lsearch -all -regexp $lines {^xnand_load\d+_\d+ +nand_y\d+ nand_z\d+_\d+ vdd vnb vss +INVX1$}]] \
         [lsearch -inline -regexp $lines {^xnand_cell2 }]
} -result {6 12 {xnand_cell2      nand_a2 nand_b2 nand_y2 vdd nand_t2 vss NAND2X1}}

test tub-2.6 {the transient deck takes the peak of every cell's tub piece and of the tie current} -body {
    set segment [lindex [probed [list [tub::segment nand NAND2X1 4.5 1.0 15.0]]] 0]
    set lines [split [tub::tran_deck header.spice cells.spice [list $segment] 3.3 0.3] \n]
    list [lsearch -all -inline -regexp $lines {^(let|meas) .*(_forward|_peak|_tie)}]
} -result {{{let nand_t1_forward = v(nand_t1) - v(vss)} {meas tran nand_t1_peak max nand_t1_forward from=1e-09 to=7e-09} {let nand_t2_forward = v(nand_t2) - v(vss)} {meas tran nand_t2_peak max nand_t2_forward from=1e-09 to=7e-09} {let nand_t3_forward = v(nand_t3) - v(vss)} {meas tran nand_t3_peak max nand_t3_forward from=1e-09 to=7e-09} {let nand_tie = -i(vnand_vnb)} {meas tran nand_tie_high max nand_tie from=1e-09 to=7e-09} {meas tran nand_tie_low min nand_tie from=1e-09 to=7e-09}}}

test tub-2.7 {every INVX4 is driven by an INVX4 and loaded by four INVX4} -body {
    set segment [tub::segment inv4 INVX4 4.5 1.0 12.0]
    set lines [dict get $segment lines]
    list [dict get $segment count] \
         [llength [lsearch -all -regexp $lines {^xinv4_drive\d+a +ramp inv4_a\d+ vdd vnb vss +INVX4$}]] \
         [llength [lsearch -all -regexp $lines {^xinv4_load1_\d+ +inv4_y1 inv4_z1_\d+ vdd vnb vss +INVX4$}]] \
         [llength [lsearch -all -regexp $lines {^xinv4_load\d+_\d+ +inv4_y\d+ inv4_z\d+_\d+ vdd vnb vss +INVX4$}]] \
         [llength [lsearch -all -regexp $lines {INVX1$}]] \
         [lsearch -inline -regexp $lines {^xinv4_cell2 }]
} -result {2 2 4 8 0 {xinv4_cell2      inv4_a2 inv4_y2 vdd inv4_t2 vss INVX4}}

test tub-2.8 {the bench fills one segment of each cell, each with its own driver} -body {
    set segments [tub::build_segments [lefsize::read $cases/cells.lef] "LEF cells.lef" 12.0]
    lmap segment $segments {
        set drive [lsearch -inline -regexp [dict get $segment lines] {_drive1a }]
        list [dict get $segment prefix] [dict get $segment cell] [dict get $segment count] [lindex $drive end]
    }
} -result {{inv INVX1 7 INVX1} {inv4 INVX4 2 INVX4} {nand NAND2X1 2 INVX1}}

test tub-2.9 {a cell with no driver, or a driver of two inputs, fails} -body {
    list [catch {tub::segment aoi AOI21X1 7.5 1.0 12.0} first] $first \
         [catch {tub::inverter_pins NAND2X1 ramp net} second] $second
} -result {1 {no driver is given for AOI21X1; segment cells are INVX1, INVX4, NAND2X1} 1 {a driver needs one input and one output; NAND2X1 has inputs {A B} and outputs {Y}}}

test tub-2.10 {the transient deck measures both edges of every segment, the peaks across both} -body {
    set segments [probed [tub::build_segments [lefsize::read $cases/cells.lef] "LEF cells.lef" 12.0]]
    set lines [split [tub::tran_deck header.spice cells.spice $segments 3.3 0] \n]
    list [lindex $lines 0] \
         [lmap prefix {inv inv4 nand} {
             llength [lsearch -all -regexp $lines "^meas tran ${prefix}_(rise|fall)_(high|low|settled) "]
         }] \
         [lsearch -inline -regexp $lines {^meas tran inv4_rise_high }] \
         [lsearch -inline -regexp $lines {^meas tran inv4_fall_low }] \
         [lsearch -inline -regexp $lines {^meas tran inv4_t2_peak }] \
         [lsearch -inline -regexp $lines {^meas tran inv4_tie_low }]
} -result {{* Tub bounce of INVX1, INVX4 and NAND2X1 tap segments} {6 6 6} {meas tran inv4_rise_high max inv4_excursion from=1e-09 to=4e-09} {meas tran inv4_fall_low min inv4_excursion from=4e-09 to=7e-09} {meas tran inv4_t2_peak max inv4_t2_forward from=1e-09 to=7e-09} {meas tran inv4_tie_low min inv4_tie from=1e-09 to=7e-09}}

#------------------------------------------------------------------------
# ngspice output
#------------------------------------------------------------------------

test tub-3.1 {a garbled value fails} -body {
    tub::parse_value [read_text $cases/garbled.txt] inv_rise_high
} -returnCodes error -result {inv_rise_high reads '2.58#3e-01', not a number}

test tub-3.2 {a value cut off fails} -body {
    tub::parse_value [read_text $cases/garbled.txt] inv_fall_low
} -returnCodes error -result {no value of inv_fall_low in the ngspice output}

test tub-3.3 {a failed measure fails} -body {
    tub::parse_value [read_text $cases/failed.txt] inv_rise_high
} -returnCodes error -result {measure inv_rise_high failed: Error: measure  inv_rise_high  : no interval}

test tub-3.4 {a value given twice, or nan, fails} -body {
    list [catch {tub::parse_value "x_a = 1e-3\nx_a = 2e-3\n" x_a} first] $first \
         [catch {tub::parse_value "x_a = nan\n" x_a} second] $second
} -result {1 {x_a is given 2 times in the ngspice output} 1 {x_a reads 'nan', not a number}}

test tub-3.5 {an error line, or output with no analysis, voids the run} -body {
    list [catch {tub::check_log [read_text $cases/failed.txt]} first] $first \
         [catch {tub::check_log "Circuit: * tub\n"} second] $second \
         [catch {tub::check_log [read_text $cases/garbled.txt]} third]
} -result {1 {ngspice reported: Error: measure  inv_rise_high  : no interval} 1 {the ngspice output holds no analysis} 0}

test tub-3.6 {a garbled tub peak, or a tie current cut off, fails} -body {
    set segments [list [dict create prefix inv nodes {inv_t1 inv_t2 inv_t3}] \
                       [dict create prefix nand nodes {nand_t1}]]
    list [catch {tub::peak_figures [read_text $cases/peaks_garbled.txt] $segments} first] $first \
         [catch {tub::peak_figures [read_text $cases/peaks_cut.txt] $segments} second] $second
} -result {1 {inv_t2_peak reads '5.93#958e-02', not a number} 1 {no value of nand_tie_low in the ngspice output}}

test tub-3.7 {the INVX4 segment reads both edges; a garbled or missing value of it fails} -body {
    set text [read_text $cases/peaks_cut.txt]
    set segment [dict create prefix inv4 nodes {inv4_t1}]
    set garbled [regsub -line {^(inv4_fall_low += +)\S+} $text {\1-6.3#42e-02}]
    set cut     [regsub -line {^inv4_tie_low .*\n} $text {}]
    list [tub::bounce_figures $text [list $segment]] \
         [catch {tub::bounce_figures $garbled [list $segment]} first] $first \
         [catch {tub::peak_figures $cut [list $segment]} second] $second
} -result {{inv4_rise 0.105074 inv4_fall 0.06342004} 1 {inv4_fall_low reads '-6.3#42e-02', not a number} 1 {no value of inv4_tie_low in the ngspice output}}

#------------------------------------------------------------------------
# Figures
#------------------------------------------------------------------------

test tub-4.1 {the worst excursion is the largest magnitude, in either order} -body {
    list [tub::worst {0.2 -0.3}] [tub::worst {-0.3 0.2}] [tub::worst {0.31 0.3}] [tub::worst {0.3 0.31}]
} -result {0.3 0.3 0.31 0.31}

test tub-4.2 {the larger current keeps its sign, in either order} -body {
    list [tub::larger -2e-13 1e-13] [tub::larger 1e-13 -2e-13] [tub::larger 3e-13 -1e-13] [tub::larger -1e-13 3e-13]
} -result {-2e-13 -2e-13 3e-13 3e-13}

test tub-4.3 {a tub just past 1 mV off VNB at rest fails} -body {
    list [catch {tub::check_rest 0.00099 here}] [catch {tub::check_rest -0.00099 here}] \
         [catch {tub::check_rest 0.00101 here} problem] $problem [catch {tub::check_rest -0.00101 here}]
} -result {0 0 1 {the tub stands 0.00101 V off VNB here; the operating point is false} 1}

test tub-4.4 {edges and segments are worst-cased apart, and a bounce past 0.3 V is printed as measured} -body {
    set bounces {inv_rise 0.2584 inv_fall 0.2102 nand_rise 0.3001 nand_fall 0.2749}
    set currents {inv_rbb -3e-13 nand_rbb -1e-13 inv_zero -2e-13 nand_zero 4e-13 inv_fbb 2e-13 nand_fbb -1e-13}
    set peaks [concat [peak_set inv 0.4 2e-5 1e-6] [peak_set nand 0.5 3e-5 2e-6]]
    lrange [tub::report $bounces $currents $peaks] 0 4
} -result {{bounce_rise = 0.3001} {bounce_fall = 0.2749} {bounce_inv = 0.2584} {bounce_nand = 0.3001} {bounce = 0.3001}}

test tub-4.5 {the fall edge and the INVX1 segment can be the worst too} -body {
    set bounces {inv_rise 0.12 inv_fall 0.29 nand_rise 0.2 nand_fall 0.1}
    set currents {inv_rbb -3e-13 nand_rbb -1e-13 inv_zero -2e-13 nand_zero 4e-13 inv_fbb 2e-13 nand_fbb -1e-13}
    set peaks [concat [peak_set inv 0.4 2e-5 1e-6] [peak_set nand 0.5 3e-5 2e-6]]
    lrange [tub::report $bounces $currents $peaks] 0 4
} -result {{bounce_rise = 0.2} {bounce_fall = 0.29} {bounce_inv = 0.29} {bounce_nand = 0.2} {bounce = 0.29}}

test tub-4.6 {tub currents print in pA, the larger segment with its sign} -body {
    set bounces {inv_rise 0.1 inv_fall 0.1 nand_rise 0.1 nand_fall 0.1}
    set currents {inv_rbb -3e-13 nand_rbb -1e-13 inv_zero -2e-13 nand_zero 4e-13 inv_fbb 2e-13 nand_fbb -1e-13}
    set peaks [concat [peak_set inv 0.4 2e-5 1e-6] [peak_set nand 0.5 3e-5 2e-6]]
    lsearch -all -inline -regexp [tub::report $bounces $currents $peaks] {^tub_current_[a-z]+ }
} -result {{tub_current_rbb = -0.3} {tub_current_zero = 0.4} {tub_current_fbb = 0.2}}

test tub-4.7 {the current of each bias is the larger of both input states} -body {
    set segment [dict create prefix inv]
    set text ""
    foreach {bias low high} {rbb -3e-13 -2e-13 zero 1e-13 -4e-13 fbb 5e-13 6e-13} {
        append text "inv_${bias}_low = $low\ninv_${bias}_high = $high\n"
        append text "inv_offset_${bias}_low = 1e-9\ninv_offset_${bias}_high = 1e-9\n"
    }
    tub::current_figures $text [list $segment]
} -result {inv_rbb -3e-13 inv_zero -4e-13 inv_fbb 6e-13}

test tub-4.8 {a tub node volts off VNB in the dc deck fails} -body {
    set text ""
    foreach bias {rbb zero fbb} {
        append text "inv_${bias}_low = -1e-13\ninv_${bias}_high = -1e-13\n"
        append text "inv_offset_${bias}_low = 1e-9\ninv_offset_${bias}_high = 1e-9\n"
    }
    set text [string map {"inv_offset_zero_high = 1e-9" "inv_offset_zero_high = -5.08"} $text]
    tub::current_figures $text [list [dict create prefix inv]]
} -returnCodes error -result {the tub stands -5.08 V off VNB in the inv segment at zero with the inputs high; the operating point is false}

test tub-4.9 {the forward peak is the highest tub piece, in either order} -body {
    set segments [list [dict create prefix inv nodes {inv_t1 inv_t2}]]
    set rest [peak_text inv {tie 1e-6 conduction 1e-6 net 1e-6 junction 1e-7 impact 1e-6}]
    lmap {first second} {0.52 0.51 0.51 0.52 -0.2 -0.3 -0.3 -0.2} {
        set text "inv_t1_peak = $first\ninv_t2_peak = $second\n$rest"
        dict get [tub::peak_figures $text $segments] inv_forward
    }
} -result {0.52 0.52 -0.2 -0.2}

test tub-4.10 {the tie and conduction peaks are the currents of larger magnitude, in either order} -body {
    set segments [list [dict create prefix inv nodes {inv_t1}]]
    lmap {high low} {2e-5 -3e-5 3e-5 -2e-5 -1e-6 -4e-6 4e-6 1e-6} {
        set text "inv_t1_peak = 0.4\n"
        foreach name {tie conduction net junction impact} {
            append text "inv_${name}_high = $high\ninv_${name}_low = $low\n"
        }
        set figures [tub::peak_figures $text $segments]
        lsort -unique [lmap name {tie conduction net junction impact} {dict get $figures inv_$name}]
    }
} -result {3e-5 3e-5 4e-6 4e-6}

test tub-4.15 {a conduction sum missing, garbled or failed in the output fails} -body {
    set segments [list [dict create prefix inv nodes {inv_t1}]]
    set text "inv_t1_peak = 0.4\n[peak_text inv {tie 1e-5 conduction 1e-6 net 1e-6 junction 1e-7 impact 1e-6}]"
    set cut     [regsub -line {^inv_impact_low .*\n} $text {}]
    set garbled [regsub -line {^(inv_net_high = )\S+} $text {\11.0#e-6}]
    set failed  [regsub -line {^inv_junction_high .*$} $text {Error: measure  inv_junction_high  : no interval}]
    lmap case [list $cut $garbled $failed] {
        list [catch {tub::peak_figures $case $segments} problem] $problem
    }
} -result {{1 {no value of inv_impact_low in the ngspice output}} {1 {inv_net_high reads '1.0#e-6', not a number}} {1 {measure inv_junction_high failed: Error: measure  inv_junction_high  : no interval}}}

test tub-4.11 {peaks print in V and uA, the larger segment of each, in either order} -body {
    set bounces {inv_rise 0.1 inv_fall 0.1 nand_rise 0.1 nand_fall 0.1}
    set currents {inv_rbb -3e-13 nand_rbb -1e-13 inv_zero -2e-13 nand_zero 4e-13 inv_fbb 2e-13 nand_fbb -1e-13}
    lmap peaks [list \
        [concat [peak_set inv 0.5001 1.2e-6 1.001e-6] [peak_set nand 0.4999 0.9e-6 0.999e-6]] \
        [concat [peak_set inv 0.4999 0.9e-6 0.999e-6] [peak_set nand 0.5001 1.2e-6 1.001e-6]]] {
        lsearch -all -inline -regexp [tub::report $bounces $currents $peaks] {^(forward|tie_current|conduction)_peak}
    }
} -result {{{forward_peak = 0.5001} {forward_peak_inv = 0.5001} {forward_peak_nand = 0.4999} {tie_current_peak = 1.2} {tie_current_peak_inv = 1.2} {tie_current_peak_nand = 0.9} {conduction_peak = 1.001} {conduction_peak_inv = 1.001} {conduction_peak_nand = 0.999}} {{forward_peak = 0.5001} {forward_peak_inv = 0.4999} {forward_peak_nand = 0.5001} {tie_current_peak = 1.2} {tie_current_peak_inv = 0.9} {tie_current_peak_nand = 1.2} {conduction_peak = 1.001} {conduction_peak_inv = 0.999} {conduction_peak_nand = 1.001}}}

test tub-4.12 {the worst bounce is found in any segment and either edge, in either order} -body {
    set currents {inv_rbb -1e-13 inv4_rbb -1e-13 nand_rbb -1e-13 inv_zero 1e-13 inv4_zero 1e-13 nand_zero 1e-13 inv_fbb 1e-13 inv4_fbb 1e-13 nand_fbb 1e-13}
    set peaks [concat [peak_set inv 0.4 1e-5 1e-6] [peak_set inv4 0.4 1e-5 1e-6] [peak_set nand 0.4 1e-5 1e-6]]
    lmap bounces {
        {inv_rise 0.2 inv_fall 0.1 inv4_rise 0.1 inv4_fall -0.301 nand_rise 0.25 nand_fall 0.1}
        {nand_fall 0.1 nand_rise 0.25 inv4_fall -0.301 inv4_rise 0.1 inv_fall 0.1 inv_rise 0.2}
        {inv_rise 0.1 inv_fall 0.2 inv4_rise 0.301 inv4_fall 0.1 nand_rise 0.1 nand_fall -0.25}
        {inv_rise 0.1 inv_fall 0.2 inv4_rise 0.1 inv4_fall 0.1 nand_rise 0.1 nand_fall 0.301}
    } {
        set found [figures [join [tub::report $bounces $currents $peaks] \n]]
        lmap name {bounce_rise bounce_fall bounce_inv bounce_inv4 bounce_nand bounce} {dict get $found $name}
    }
} -result {{0.25 0.301 0.2 0.301 0.25 0.301} {0.25 0.301 0.2 0.301 0.25 0.301} {0.301 0.25 0.2 0.301 0.25 0.301} {0.1 0.301 0.2 0.1 0.301 0.301}}

test tub-4.13 {currents and peaks take the largest of the three segments, in either order} -body {
    set bounces {inv_rise 0.1 inv_fall 0.1 inv4_rise 0.1 inv4_fall 0.1 nand_rise 0.1 nand_fall 0.1}
    lmap {currents peaks} [list \
        {inv_rbb -1e-13 inv4_rbb -5e-13 nand_rbb 2e-13 inv_zero 1e-13 inv4_zero 1e-13 nand_zero 1e-13 inv_fbb 1e-13 inv4_fbb 6e-13 nand_fbb -2e-13} \
        [concat [peak_set inv 0.4 1e-5 1e-6 1e-6 4e-7 1e-6] [peak_set inv4 0.52 3e-5 3e-6 2e-6 9e-7 3e-6] \
            [peak_set nand 0.5 2e-5 2e-6 3e-6 8e-7 2e-6]] \
        {nand_fbb -6e-13 inv4_fbb 1e-13 inv_fbb 2e-13 nand_zero 1e-13 inv4_zero 1e-13 inv_zero 1e-13 nand_rbb -5e-13 inv4_rbb 2e-13 inv_rbb -1e-13} \
        [concat [peak_set nand 0.52 3e-5 3e-6 2e-6 8e-7 3e-6] [peak_set inv4 0.5 2e-5 2e-6 3e-6 9e-7 2e-6] \
            [peak_set inv 0.4 1e-5 1e-6 1e-6 4e-7 1e-6]]] {
        set found [figures [join [tub::report $bounces $currents $peaks] \n]]
        lmap name {tub_current_rbb tub_current_fbb forward_peak tie_current_peak conduction_peak
            conduction_net_peak junction_peak impact_peak} {dict get $found $name}
    }
} -result {{-0.5 0.6 0.52 30 3 3 0.9 3} {-0.5 -0.6 0.52 30 3 3 0.9 3}}

test tub-4.14 {a figure missing for one segment, or a bounce with no edge, fails} -body {
    set currents {inv_rbb -1e-13 inv4_rbb -1e-13 inv_zero 1e-13 inv4_zero 1e-13 inv_fbb 1e-13}
    set peaks [concat [peak_set inv 0.4 1e-5 1e-6] [peak_set inv4 0.4 1e-5 1e-6]]
    list [catch {tub::report {inv_rise 0.1 inv_fall 0.1 inv4_rise 0.2} $currents $peaks} first] $first \
         [catch {tub::report {inv_rise 0.1 inv_fall 0.1 inv4_rise 0.2 inv4_fall 0.1} $currents $peaks} second] $second \
         [catch {tub::report {inv_rise 0.1 inv_peak 0.1} $currents $peaks} third] $third \
         [catch {tub::report {} $currents $peaks} fourth] $fourth
} -result {1 {no figure inv4_fall} 1 {no figure inv4_fbb} 1 {bounce figure inv_peak names no edge} 1 {no bounce figure}}

#------------------------------------------------------------------------
# Conduction probes
#------------------------------------------------------------------------

test tub-6.1 {subcircuits are read with their ports, X and D elements, continuations joined} -body {
    set text ".subckt Cell A VNB\n+ VSS\n* note\nX1 A B VSS VNB sg13_hv_nmos w=1u\n+ l=0.6u\nD1 VNB A dmod area=1\nC1 A B 1f\n.ends Cell\n"
    tub::read_subckts $text case
} -result {cell {ports {a vnb vss} elements {{x1 {a b vss vnb} sg13_hv_nmos} {d1 {vnb a} dmod}}}}

test tub-6.2 {a subcircuit without .ends, nested, given twice or with a cut element fails} -body {
    lmap text {
        ".subckt a x\nX1 x y m\n"
        ".subckt a x\n.subckt b y\n.ends b\n.ends a\n"
        ".subckt a x\n.ends a\n.subckt a y\n.ends a\n"
        ".subckt a x\nX1 x m\n.ends a\n"
        "X1 x y m\n.ends a\n"
    } {
        list [catch {tub::read_subckts $text case} problem] $problem
    }
} -result {{1 {case: .subckt a has no .ends}} {1 {case line 2: .subckt b inside .subckt a}} {1 {case line 3: .subckt a is given twice}} {1 {case line 2: cannot read 'X1 x m'}} {1 {case line 2: .ends outside a .subckt}}}

test tub-6.3 {the kit's tub junction has six diodes, three with their anode on the tub} -body {
    tub::kit_diodes
} -result {dinner 1 dinneredge 1 dinrevl -1 dinrevlside -1 dinrevh -1 dincaparea 1}

test tub-6.4 {a junction model with a diode off its ports, another element, no diode or no model fails} -body {
    lmap text {
        ".subckt dpwdnw isosub nwell\nd1 isosub x dm\n.ends\n"
        ".subckt dpwdnw isosub nwell\nx1 isosub nwell m\n.ends\n"
        ".subckt dpwdnw isosub nwell\n.ends\n"
        ".subckt other a b\n.ends\n"
    } {
        list [catch {tub::junction_diodes [tub::read_subckts $text case] case} problem] $problem
    }
} -result {{1 {case: diode d1 of dpwdnw lies between isosub and x, not across its ports}} {1 {case: dpwdnw holds x1, which is no diode}} {1 {case: dpwdnw holds no diode}} {1 {case has no .subckt dpwdnw}}}

test tub-6.5 {an INVX4 segment probes the four NMOS of each cell and each junction's diodes, not the drivers or loads} -body {
    set segment [lindex [probed [list [tub::segment inv4 INVX4 4.5 1.0 12.0]]] 0]
    set probes [dict get $segment probes]
    list [llength $probes] [lindex $probes 0] [lindex $probes 4] [lindex $probes 5] [lindex $probes 6] \
        [llength [lsearch -all -regexp $probes {drive|load|tap}]]
} -result {12 {nmos n.xinv4_cell1.xn0.nsg13_hv_nmos inv4_t1 1} {diode d.xinv4_junction1.dinner inv4_t1 1} {diode d.xinv4_junction1.dinrevl inv4_t1 -1} {nmos n.xinv4_cell2.xn0.nsg13_hv_nmos inv4_t2 1} 0}

test tub-6.6 {an NMOS inside a nested cell is found by its whole path; one on an inner net is not} -body {
    set text [join {
        ".subckt half a y vnb vss"
        "xn y a vss vnb sg13_hv_nmos w=1u l=0.6u"
        "xm y a vss inner sg13_hv_nmos w=1u l=0.6u"
        ".ends half"
        ".subckt two a y vdd vnb vss"
        "xh1 a y vnb vss half"
        "xh2 a y vnb vss half"
        ".ends two"
    } \n]
    tub::probes {{xcell a y vdd t1 vss two} {xdrive a y vdd vnb vss two}} [tub::read_subckts $text case] {} {t0 t1 t2}
} -result {{nmos n.xcell.xh1.xn.nsg13_hv_nmos t1 1} {nmos n.xcell.xh2.xn.nsg13_hv_nmos t1 1}}

test tub-6.7 {an unprobed NMOS model, a diode of a cell on the ladder or a short instance fails} -body {
    set text ".subckt lv a vnb vss\nxn a a vss vnb sg13_lv_nmos\n.ends\n.subckt dio a vnb\nd1 vnb a dm\n.ends\n"
    set merged [dict merge [tub::read_subckts $text case] $subckts]
    lmap line {{xa a t1 vss lv} {xb a t1 dio} {xc a y vdd t1 INVX1}} {
        list [catch {tub::probes [list $line] $merged {} {t0 t1 t2}} problem] $problem
    }
} -result {{1 {xa.xn is an NMOS of model sg13_lv_nmos; the conduction sum probes sg13_hv_nmos only}} {1 {diode xb.d1 of dio sits on t1, and the conduction sum cannot probe it}} {1 {xc has 4 nodes, but invx1 has 5 ports}}}

test tub-6.8 {each sum takes the NMOS bulk current, its junctions or its impact ionisation, and the diodes less charging and gmin} -body {
    list [tub::sum_terms {nmos n.x.xn.nsg13_hv_nmos t1 1}] [tub::sum_terms {diode d.xj.dinrevl t1 -1}]
} -result {{net {+ @n.x.xn.nsg13_hv_nmos[ibe]} junction {+ @n.x.xn.nsg13_hv_nmos[ijs] + @n.x.xn.nsg13_hv_nmos[ijd]} impact {- @n.x.xn.nsg13_hv_nmos[iavl]}} {net {- (@d.xj.dinrevl[id] - @d.xj.dinrevl[capcur] - 1e-15 * @d.xj.dinrevl[vd])} junction {- (@d.xj.dinrevl[id] - @d.xj.dinrevl[capcur] - 1e-15 * @d.xj.dinrevl[vd])}}}

test tub-6.9 {the transient deck saves every probed vector before the run, sums it and takes the conduction of the parts} -body {
    set segment [lindex [probed [list [tub::segment nand NAND2X1 4.5 1.0 12.0]]] 0]
    set lines [split [tub::tran_deck header.spice cells.spice [list $segment] 3.3 0.3] \n]
    set tran [lsearch -exact $lines "tran 1p 7e-09 0 2p"]
    set saves [lsearch -all -regexp $lines {^save @}]
    list [llength $saves] [expr {[lindex $saves end] < $tran}] \
        [lsearch -inline -regexp $lines {^save @n\.xnand_cell2\.xnb\.}] \
        [lsearch -inline -regexp $lines {^let nand_conduction }] \
        [llength [lsearch -all -regexp $lines {^meas tran nand_(conduction|net|junction|impact)_(high|low) }]] \
        [catch {tub::tran_deck h n [list [tub::segment nand NAND2X1 4.5 1.0 12.0]] 3.3 0} problem] $problem
} -result {8 1 {save @n.xnand_cell2.xnb.nsg13_hv_nmos[ibe] @n.xnand_cell2.xnb.nsg13_hv_nmos[ijs] @n.xnand_cell2.xnb.nsg13_hv_nmos[ijd] @n.xnand_cell2.xnb.nsg13_hv_nmos[iavl]} {let nand_conduction = abs(nand_junction) + abs(nand_impact) + abs(nand_net - nand_junction - nand_impact)} 8 1 {the nand segment has no conduction probes}}

test tub-6.10 {a whole deck sums every ladder NMOS and tub diode once} -body {
    set segments [probed [tub::build_segments [lefsize::read $cases/cells.lef] "LEF cells.lef" 12.0]]
    tub::check_conduction [tub::tran_deck h n $segments 3.3 0.3] $segments $subckts $diodes
} -result 41

test tub-6.11 {a deck that leaves out, repeats, turns round or adds a term fails} -body {
    set segments [probed [list [tub::segment inv4 INVX4 4.5 1.0 12.0]]]
    set deck [tub::tran_deck h n $segments 3.3 0.3]
    set nmos {let inv4_net = inv4_net + @n.xinv4_cell2.xn1.nsg13_hv_nmos[ibe]}
    set diode {let inv4_junction = inv4_junction - (@d.xinv4_junction1.dinrevl[id] - @d.xinv4_junction1.dinrevl[capcur] - 1e-15 * @d.xinv4_junction1.dinrevl[vd])}
    set driver {let inv4_impact = inv4_impact - @n.xinv4_drive1a.xn0.nsg13_hv_nmos[iavl]}
    set variants [list \
        [string map [list "$nmos\n" ""] $deck] \
        [string map [list "$diode\n" ""] $deck] \
        [string map [list "$nmos\n" "$nmos\n$nmos\n"] $deck] \
        [string map [list $diode [string map {"junction - (" "junction + ("} $diode]] $deck] \
        [string map [list "$nmos\n" "$nmos\n$driver\n"] $deck]]
    lmap variant $variants {
        list [catch {tub::check_conduction $variant $segments $subckts $diodes} problem] $problem
    }
} -result {{1 {the deck does not sum the tub conduction: the net sum of inv4 leaves out n.xinv4_cell2.xn1.nsg13_hv_nmos}} {1 {the deck does not sum the tub conduction: the junction sum of inv4 leaves out d.xinv4_junction1.dinrevl}} {1 {the deck does not sum the tub conduction: the net sum of inv4 holds n.xinv4_cell2.xn1.nsg13_hv_nmos twice}} {1 {the deck does not sum the tub conduction: the junction sum of inv4 takes d.xinv4_junction1.dinrevl as '+ (@d.xinv4_junction1.dinrevl[id] - @d.xinv4_junction1.dinrevl[capcur] - 1e-15 * @d.xinv4_junction1.dinrevl[vd])'}} {1 {the deck does not sum the tub conduction: the impact sum of inv4 holds n.xinv4_drive1a.xn0.nsg13_hv_nmos, which is not on its ladder}}}

test tub-6.12 {a deck whose junction left a ladder node fails the conduction check too} -body {
    set segments [probed [list [tub::segment inv4 INVX4 4.5 1.0 12.0]]]
    set deck [tub::tran_deck h n $segments 3.3 0.3]
    set moved [regsub -line {^(xinv4_junction2\s+)inv4_t2 } $deck {\1vnb }]
    list [catch {tub::check_conduction $moved $segments $subckts $diodes} problem] \
        [string match "*the net sum of inv4 holds d.xinv4_junction2.dinner, which is not on its ladder*" $problem]
} -result {1 1}

#------------------------------------------------------------------------
# Quasi-static check
#------------------------------------------------------------------------

test tub-7.1 {the quasi-static deck holds every node of the segment's cells and sums the tub sources} -body {
    set segment [lindex [probed [list [tub::segment nand NAND2X1 4.5 1.0 12.0]]] 0]
    set nodes [tub::forced_nodes $segment]
    set levels {}
    foreach node $nodes {
        dict set levels $node 0.5
    }
    set lines [split [tub::static_deck h.spice n.spice $segment 3.3 $levels] \n]
    list $nodes [llength [lsearch -all -regexp $lines {^vf_}]] \
        [llength [lsearch -all -regexp $lines {^x}]] [llength [lsearch -all -regexp $lines {^r|drive|load|tap}]] \
        [lsearch -inline -regexp $lines {^let }] [lindex $lines 3] \
        [catch {tub::static_deck h n $segment 3.3 [dict remove $levels nand_b2]} problem] $problem
} -result {{nand_a1 nand_b1 nand_y1 nand_t1 nand_a2 nand_b2 nand_y2 nand_t2} 8 4 0 {let nand_static = -(i(vf_nand_t1) + i(vf_nand_t2))} {.option gmin=1e-15 abstol=1e-16} 1 {no level is given for node nand_b2}}

test tub-7.2 {the record is read whole; a cut row, a garbled number, no names or no row fails} -body {
    set record [tub::read_record $cases/record.txt]
    set text [read_text $cases/record.txt]
    set lines [split [string trim $text] \n]
    write_text $scratch/cut.txt [join [lreplace $lines 2 2 [lrange [lindex $lines 2] 0 end-1]] \n]
    write_text $scratch/garbled.txt [string map {3.55446106e-01 3.55#46106e-01} $text]
    write_text $scratch/names.txt [join [lrange $lines 1 end] \n]
    write_text $scratch/empty.txt [lindex $lines 0]
    list [lrange [dict get $record names] 0 2] [llength [dict get $record rows]] \
        {*}[lmap name {cut garbled names empty none} {
            catch {tub::read_record $scratch/$name.txt} problem
            string map [list $scratch/ ""] $problem
        }]
} -result {{time inv4_net v(inv4_a1)} 7 {cut.txt line 3 holds 7 values, not 8} {garbled.txt line 4: '3.55#46106e-01' is not a number} {names.txt does not begin with a line of vector names} {empty.txt holds no time point} {the record none.txt is missing}}

test tub-7.3 {the peak is the net sum of largest magnitude, in either order} -body {
    set names {time inv4_net v(inv4_t1)}
    lmap rows {
        {{1e-9 2e-6 0.3} {2e-9 -3e-6 0.4} {3e-9 1e-6 0.5}}
        {{1e-9 -2e-6 0.3} {2e-9 3e-6 0.4} {3e-9 -1e-6 0.5}}
        {{1e-9 1e-6 0.3} {2e-9 -2e-6 0.4} {3e-9 2.5e-6 0.5}}
    } {
        tub::peak_point [dict create names $names rows $rows] inv4
    }
} -result {{time 2e-9 net -3e-6 levels {inv4_t1 0.4}} {time 2e-9 net 3e-6 levels {inv4_t1 0.4}} {time 3e-9 net 2.5e-6 levels {inv4_t1 0.5}}}

test tub-7.4 {the two methods agree within 5 %, just past fails, and a zero sum fails} -body {
    lmap static {-1.049e-5 -0.951e-5 -1.051e-5 -0.949e-5 1.0e-5} {
        list [catch {tub::static_difference [dict create transient -1.0e-5 static $static]} result] \
            [expr {[string is double $result] ? [format %.3f $result] : $result}]
    }
} -result {{0 0.049} {0 0.049} {1 {the DC run gives -1.051e-05 A where the transient's sum gives -1e-05 A, 5.1 % apart}} {1 {the DC run gives -9.49e-06 A where the transient's sum gives -1e-05 A, 5.1 % apart}} {1 {the DC run gives 1e-05 A where the transient's sum gives -1e-05 A, 200.0 % apart}}}

test tub-7.5 {a record of no segment of the deck, or a missing record column, fails} -body {
    set segment [lindex [probed [list [tub::segment inv4 INVX4 4.5 1.0 12.0]]] 0]
    set deck [tub::tran_deck h n [list $segment] 3.6 0.3 inv4]
    list [lsearch -inline -regexp [split $deck \n] {^wrdata }] \
        [catch {tub::tran_deck h n [list $segment] 3.6 0.3 nand} first] $first \
        [catch {tub::peak_point [dict create names {time v(x)} rows {{0 1}}] inv4} second] $second \
        [catch {tub::static_difference {transient 0.0 static 1e-6}} third] $third
} -result {{wrdata record.txt inv4_net v(inv4_a1) v(inv4_y1) v(inv4_t1) v(inv4_a2) v(inv4_y2) v(inv4_t2)} 1 {no segment nand to record} 1 {the record holds no inv4_net} 1 {the transient conduction sum is zero at its peak}}

#------------------------------------------------------------------------
# Command
#------------------------------------------------------------------------

test tub-5.1 {the bench runs one short segment of each cell in ngspice} -body {
    set folder $scratch/short
    file mkdir $folder
    lassign [run_tub [list -pitch 5.5 -lef $cases/cells.lef] [kit_folder $folder]] status output errors
    set found [figures $output]
    list $status $errors [dict keys $found] \
         [expr {[dict get $found bounce] > 0.01 && [dict get $found bounce] < 1.0}] \
         [expr {[dict get $found bounce] == max([dict get $found bounce_inv], [dict get $found bounce_inv4], [dict get $found bounce_nand])}] \
         [expr {[dict get $found bounce] == max([dict get $found bounce_rise], [dict get $found bounce_fall])}] \
         [expr {abs([dict get $found tub_current_zero]) > 0.001 && abs([dict get $found tub_current_zero]) < 100}] \
         [expr {[dict get $found forward_peak] > 0.01 && [dict get $found forward_peak] <= [dict get $found bounce]}] \
         [expr {[dict get $found tie_current_peak] > 1 && [dict get $found tie_current_peak] < 1000}] \
         [expr {[dict get $found conduction_peak] > 0.01 && [dict get $found conduction_peak] < [dict get $found tie_current_peak]}] \
         [expr {[dict get $found conduction_peak] >= [dict get $found conduction_net_peak]
             && [dict get $found conduction_peak] >= [dict get $found impact_peak]}] \
         [file exists $folder/run/tran/deck.sp] [file exists $folder/run/dc/deck.out]
} -result {0 {} {bounce_rise bounce_fall bounce_inv bounce_inv4 bounce_nand bounce tub_current_rbb tub_current_rbb_inv tub_current_rbb_inv4 tub_current_rbb_nand tub_current_zero tub_current_zero_inv tub_current_zero_inv4 tub_current_zero_nand tub_current_fbb tub_current_fbb_inv tub_current_fbb_inv4 tub_current_fbb_nand forward_peak forward_peak_inv forward_peak_inv4 forward_peak_nand tie_current_peak tie_current_peak_inv tie_current_peak_inv4 tie_current_peak_nand conduction_peak conduction_peak_inv conduction_peak_inv4 conduction_peak_nand conduction_net_peak conduction_net_peak_inv conduction_net_peak_inv4 conduction_net_peak_nand junction_peak junction_peak_inv junction_peak_inv4 junction_peak_nand impact_peak impact_peak_inv impact_peak_inv4 impact_peak_nand} 1 1 1 1 1 1 1 1 1 1}

test tub-5.2 {garbled ngspice output fails the bench and prints no figure} -body {
    set folder $scratch/garbled
    file mkdir $folder
    set changes [dict merge [kit_folder $folder] [fake_ngspice $folder $cases/garbled.txt]]
    lassign [run_tub [list -pitch 5.5 -lef $cases/cells.lef] $changes] status output errors
    list $status $output $errors
} -match glob -result {1 {} {tub: inv_rise_high reads '2.58#3e-01', not a number}}

test tub-5.3 {a missing netlist, LEF or supply fails} -body {
    set folder $scratch/missing
    file mkdir $folder
    set changes [kit_folder $folder]
    lmap {key value} [list SIGNOFF_NETLIST $folder/none.spice SIGNOFF_VDD "" SIGNOFF_VNB low PDK_ROOT ""] {
        lrange [run_tub [list -lef $cases/cells.lef] [dict replace $changes $key $value]] 0 2
    }
} -result {{1 {} {tub: SIGNOFF_NETLIST names */missing/none.spice, which cannot be read}} {1 {} {tub: SIGNOFF_VDD is not set}} {1 {} {tub: SIGNOFF_VNB is 'low', not a number}} {1 {} {tub: PDK_ROOT is not set, so the kit's tub junction cannot be read}}} -match glob

test tub-5.4 {a bad option, pitch or LEF path fails} -body {
    set folder $scratch/options
    file mkdir $folder
    set changes [kit_folder $folder]
    lmap arguments [list {-pitch} {-pitch wide} {-pitch 3 -lef x} [list -pitch 3 -lef $cases/cells.lef] {-speed 2}] {
        lrange [run_tub $arguments $changes] 0 2
    }
} -match glob -result {{1 {} {tub: -pitch needs a value; usage: *}} {1 {} {tub: -pitch 'wide' is not a length in um}} {1 {} {tub: LEF x is missing}} {1 {} {tub: a pitch of 3.0 um leaves 2.0 um beside the tap, less than one cell of 4.5 um}} {1 {} {tub: unknown option '-speed'; usage: *}}}

test tub-5.5 {a LEF without NAND2X1, or with a garbled SIZE, fails before ngspice runs} -body {
    set folder $scratch/lef
    file mkdir $folder
    set changes [kit_folder $folder]
    set text [read_text $cases/cells.lef]
    write_text $folder/no_nand.lef [string map {"MACRO NAND2X1" "MACRO NOR2X1" "END NAND2X1" "END NOR2X1"} $text]
    write_text $folder/garbled.lef [string map {{SIZE 1.000} {SIZE -1.000}} $text]
    list {*}[lmap name {no_nand garbled} {
        lrange [run_tub [list -pitch 5.5 -lef $folder/$name.lef] $changes] 0 2
    }] [file exists $folder/run/tran]
} -match glob -result {{1 {} {tub: LEF */lef/no_nand.lef has no MACRO NAND2X1}} {1 {} {tub: LEF */lef/garbled.lef line 16: cannot read 'SIZE -1.000 BY 5.460 ;'}} 0}

test tub-5.6 {a garbled or missing peak in the ngspice output fails the bench and prints no figure} -body {
    lmap name {peaks_garbled peaks_cut} {
        set folder $scratch/$name
        file mkdir $folder
        set changes [dict merge [kit_folder $folder] [fake_ngspice $folder $cases/$name.txt]]
        lrange [run_tub [list -pitch 5.5 -lef $cases/cells.lef] $changes] 0 2
    }
} -result {{1 {} {tub: inv_t2_peak reads '5.93#958e-02', not a number}} {1 {} {tub: no value of nand_tie_low in the ngspice output}}}

test tub-5.8 {a conduction vector that ngspice lacks fails the bench and prints no figure} -body {
    set folder $scratch/vector
    file mkdir $folder
    set lines [split [read_text $cases/peaks_garbled.txt] \n]
    set at [lsearch -regexp $lines {^inv_conduction_high}]
    write_text $folder/novector.txt [join [linsert [string map {5.93#958e-02 5.938958e-02} $lines] $at \
        {Error: no such device or model name n.xinv_cell2.xn.nsg13_hv_nmos} \
        {Warning from checkvalid: vector @n.xinv_cell2.xn.nsg13_hv_nmos[ibe] is not available or has zero length.} \
        {Error: RHS "inv_net + @n.xinv_cell2.xn.nsg13_hv_nmos[ibe]" invalid}] \n]
    set changes [dict merge [kit_folder $folder] [fake_ngspice $folder $folder/novector.txt]]
    lrange [run_tub [list -pitch 5.5 -lef $cases/cells.lef] $changes] 0 2
} -match glob -result {1 {} {tub: */run/tran: ngspice reported: Error: no such device or model name n.xinv_cell2.xn.nsg13_hv_nmos}}

test tub-5.7 {a LEF or a netlist without INVX4 fails the bench and prints no figure} -body {
    set folder $scratch/invx4
    file mkdir $folder
    set changes [kit_folder $folder]
    write_text $folder/no_invx4.lef [string map {"MACRO INVX4" "MACRO INVX8" "END INVX4" "END INVX8"} \
        [read_text $cases/cells.lef]]
    write_text $folder/no_invx4.txt [regsub {\.subckt INVX4 .*?\.ends INVX4\n} [read_text $cases/cells.txt] {}]
    set lef [lrange [run_tub [list -pitch 5.5 -lef $folder/no_invx4.lef] $changes] 0 2]
    set made [file exists $folder/run/tran]
    set netlist [lrange [run_tub [list -pitch 5.5 -lef $cases/cells.lef] \
        [dict replace $changes SIGNOFF_NETLIST $folder/no_invx4.txt]] 0 2]
    list $lef $made $netlist
} -match glob -result {{1 {} {tub: LEF */invx4/no_invx4.lef has no MACRO INVX4}} 0 {1 {} {tub: ngspice failed in */invx4/run/tran: *}}}

file delete -force $scratch

cleanupTests
