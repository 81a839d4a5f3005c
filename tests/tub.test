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
    set segments [list [tub::segment inv INVX1 1.5 1.0 15.0] [tub::segment nand NAND2X1 4.5 1.0 15.0]]
    set deck [tub::tran_deck header.spice cells.spice $segments 3.3 0]
    tub::check_junctions $deck [concat {*}[lmap segment $segments {dict get $segment nodes}]]
} -result 12

test tub-2.2 {a deck written with a junction left out fails before it runs} -body {
    set segment [tub::segment inv INVX1 1.5 1.0 15.0 5]
    tub::check_junctions [tub::dc_deck header.spice cells.spice [list $segment] 3.3 0] \
        [dict get $segment nodes]
} -returnCodes error -result {the deck does not model every tub piece once: inv_t5 has 0 dpwdnw junctions}

test tub-2.3 {a junction given twice, or on a node off the ladder, fails} -body {
    set segment [tub::segment inv INVX1 1.5 1.0 15.0]
    set deck [tub::tran_deck header.spice cells.spice [list $segment] 3.3 0]
    set twice [string map {"xinv_junction3 " "xinv_junction3b inv_t3 vdd dpwdnw w=3.6u l=4.15u\nxinv_junction3 "} $deck]
    set moved [string map {"xinv_junction3   inv_t3 " "xinv_junction3   inv_t0 "} $deck]
    list [catch {tub::check_junctions $twice [dict get $segment nodes]} first] $first \
         [catch {tub::check_junctions $moved [dict get $segment nodes]} second] $second
} -result {1 {the deck does not model every tub piece once: inv_t3 has 2 dpwdnw junctions} 1 {junction xinv_junction3 sits on inv_t0, which is no ladder node}}

test tub-2.4 {decks carry the low gmin, the header, the netlist and the tub nodeset} -body {
    set segment [tub::segment inv INVX1 1.5 1.0 15.0]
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
    set segment [tub::segment nand NAND2X1 4.5 1.0 15.0]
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
    set segments [tub::build_segments [lefsize::read $cases/cells.lef] "LEF cells.lef" 12.0]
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
    set peaks {inv_forward 0.4 nand_forward 0.5 inv_tie 2e-5 nand_tie 3e-5}
    lrange [tub::report $bounces $currents $peaks] 0 4
} -result {{bounce_rise = 0.3001} {bounce_fall = 0.2749} {bounce_inv = 0.2584} {bounce_nand = 0.3001} {bounce = 0.3001}}

test tub-4.5 {the fall edge and the INVX1 segment can be the worst too} -body {
    set bounces {inv_rise 0.12 inv_fall 0.29 nand_rise 0.2 nand_fall 0.1}
    set currents {inv_rbb -3e-13 nand_rbb -1e-13 inv_zero -2e-13 nand_zero 4e-13 inv_fbb 2e-13 nand_fbb -1e-13}
    set peaks {inv_forward 0.4 nand_forward 0.5 inv_tie 2e-5 nand_tie 3e-5}
    lrange [tub::report $bounces $currents $peaks] 0 4
} -result {{bounce_rise = 0.2} {bounce_fall = 0.29} {bounce_inv = 0.29} {bounce_nand = 0.2} {bounce = 0.29}}

test tub-4.6 {tub currents print in pA, the larger segment with its sign} -body {
    set bounces {inv_rise 0.1 inv_fall 0.1 nand_rise 0.1 nand_fall 0.1}
    set currents {inv_rbb -3e-13 nand_rbb -1e-13 inv_zero -2e-13 nand_zero 4e-13 inv_fbb 2e-13 nand_fbb -1e-13}
    set peaks {inv_forward 0.4 nand_forward 0.5 inv_tie 2e-5 nand_tie 3e-5}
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
    lmap {first second} {0.52 0.51 0.51 0.52 -0.2 -0.3 -0.3 -0.2} {
        set text "inv_t1_peak = $first\ninv_t2_peak = $second\ninv_tie_high = 1e-6\ninv_tie_low = -1e-6\n"
        dict get [tub::peak_figures $text $segments] inv_forward
    }
} -result {0.52 0.52 -0.2 -0.2}

test tub-4.10 {the tie peak is the current of larger magnitude, in either order} -body {
    set segments [list [dict create prefix inv nodes {inv_t1}]]
    lmap {high low} {2e-5 -3e-5 3e-5 -2e-5 -1e-6 -4e-6 4e-6 1e-6} {
        set text "inv_t1_peak = 0.4\ninv_tie_high = $high\ninv_tie_low = $low\n"
        dict get [tub::peak_figures $text $segments] inv_tie
    }
} -result {3e-5 3e-5 4e-6 4e-6}

test tub-4.11 {peaks print in V and uA, the larger segment of each, in either order} -body {
    set bounces {inv_rise 0.1 inv_fall 0.1 nand_rise 0.1 nand_fall 0.1}
    set currents {inv_rbb -3e-13 nand_rbb -1e-13 inv_zero -2e-13 nand_zero 4e-13 inv_fbb 2e-13 nand_fbb -1e-13}
    lmap peaks {
        {inv_forward 0.5001 nand_forward 0.4999 inv_tie 1.2e-6 nand_tie 0.9e-6}
        {inv_forward 0.4999 nand_forward 0.5001 inv_tie 0.9e-6 nand_tie 1.2e-6}
    } {
        lsearch -all -inline -regexp [tub::report $bounces $currents $peaks] {^(forward|tie_current)_peak}
    }
} -result {{{forward_peak = 0.5001} {forward_peak_inv = 0.5001} {forward_peak_nand = 0.4999} {tie_current_peak = 1.2} {tie_current_peak_inv = 1.2} {tie_current_peak_nand = 0.9}} {{forward_peak = 0.5001} {forward_peak_inv = 0.4999} {forward_peak_nand = 0.5001} {tie_current_peak = 1.2} {tie_current_peak_inv = 0.9} {tie_current_peak_nand = 1.2}}}

test tub-4.12 {the worst bounce is found in any segment and either edge, in either order} -body {
    set currents {inv_rbb -1e-13 inv4_rbb -1e-13 nand_rbb -1e-13 inv_zero 1e-13 inv4_zero 1e-13 nand_zero 1e-13 inv_fbb 1e-13 inv4_fbb 1e-13 nand_fbb 1e-13}
    set peaks {inv_forward 0.4 inv4_forward 0.4 nand_forward 0.4 inv_tie 1e-5 inv4_tie 1e-5 nand_tie 1e-5}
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
    lmap {currents peaks} {
        {inv_rbb -1e-13 inv4_rbb -5e-13 nand_rbb 2e-13 inv_zero 1e-13 inv4_zero 1e-13 nand_zero 1e-13 inv_fbb 1e-13 inv4_fbb 6e-13 nand_fbb -2e-13}
        {inv_forward 0.4 inv4_forward 0.52 nand_forward 0.5 inv_tie 1e-5 inv4_tie 3e-5 nand_tie 2e-5}
        {nand_fbb -6e-13 inv4_fbb 1e-13 inv_fbb 2e-13 nand_zero 1e-13 inv4_zero 1e-13 inv_zero 1e-13 nand_rbb -5e-13 inv4_rbb 2e-13 inv_rbb -1e-13}
        {nand_tie 3e-5 inv4_tie 2e-5 inv_tie 1e-5 nand_forward 0.52 inv4_forward 0.5 inv_forward 0.4}
    } {
        set found [figures [join [tub::report $bounces $currents $peaks] \n]]
        lmap name {tub_current_rbb tub_current_fbb forward_peak tie_current_peak} {dict get $found $name}
    }
} -result {{-0.5 0.6 0.52 30} {-0.5 -0.6 0.52 30}}

test tub-4.14 {a figure missing for one segment, or a bounce with no edge, fails} -body {
    set currents {inv_rbb -1e-13 inv4_rbb -1e-13 inv_zero 1e-13 inv4_zero 1e-13 inv_fbb 1e-13}
    set peaks {inv_forward 0.4 inv4_forward 0.4 inv_tie 1e-5 inv4_tie 1e-5}
    list [catch {tub::report {inv_rise 0.1 inv_fall 0.1 inv4_rise 0.2} $currents $peaks} first] $first \
         [catch {tub::report {inv_rise 0.1 inv_fall 0.1 inv4_rise 0.2 inv4_fall 0.1} $currents $peaks} second] $second \
         [catch {tub::report {inv_rise 0.1 inv_peak 0.1} $currents $peaks} third] $third \
         [catch {tub::report {} $currents $peaks} fourth] $fourth
} -result {1 {no figure inv4_fall} 1 {no figure inv4_fbb} 1 {bounce figure inv_peak names no edge} 1 {no bounce figure}}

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
         [file exists $folder/run/tran/deck.sp] [file exists $folder/run/dc/deck.out]
} -result {0 {} {bounce_rise bounce_fall bounce_inv bounce_inv4 bounce_nand bounce tub_current_rbb tub_current_rbb_inv tub_current_rbb_inv4 tub_current_rbb_nand tub_current_zero tub_current_zero_inv tub_current_zero_inv4 tub_current_zero_nand tub_current_fbb tub_current_fbb_inv tub_current_fbb_inv4 tub_current_fbb_nand forward_peak forward_peak_inv forward_peak_inv4 forward_peak_nand tie_current_peak tie_current_peak_inv tie_current_peak_inv4 tie_current_peak_nand} 1 1 1 1 1 1 1 1}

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
    lmap {key value} [list SIGNOFF_NETLIST $folder/none.spice SIGNOFF_VDD "" SIGNOFF_VNB low] {
        lrange [run_tub [list -lef $cases/cells.lef] [dict replace $changes $key $value]] 0 2
    }
} -result {{1 {} {tub: SIGNOFF_NETLIST names */missing/none.spice, which cannot be read}} {1 {} {tub: SIGNOFF_VDD is not set}} {1 {} {tub: SIGNOFF_VNB is 'low', not a number}}} -match glob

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
