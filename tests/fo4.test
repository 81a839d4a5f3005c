#------------------------------------------------------------------------
# fo4.test  Fanout-of-four chains, log reader and checks
#------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases fo4]
source $root/char/fo4.tcl

proc failure {script} {
    if {![catch {uplevel 1 $script} message]} {
        error "no failure from: $script"
    }
    return $message
}

# {node count} of the cell inputs on every node that drives one
proc fanouts {lines} {
    set found [dict create]
    foreach line $lines {
        dict incr found [lindex $line 1]
    }
    return $found
}

# measured figures of one cell, slews in ps
proc slews {fall_in fall_out rise_in rise_out} {
    return [dict create fall 200 rise 200 fall_slew_in $fall_in fall_slew_out $fall_out \
        rise_slew_in $rise_in rise_slew_out $rise_out]
}

# levels of one cell at the input and output of stage 4
proc levels {input output} {
    return [dict create level_in $input level_out $output]
}

# the seven chains of the ngspice run that the log cases come from
set run_cells {INVX1 INVX2 INVX4 sg13g2_inv_1 sg13g2_inv_2 sg13g2_inv_4 sg13g2_buf_2}
set senses    [dict create]
set supplies  [dict create]
foreach cell $run_cells {
    dict set senses $cell [fo4::sense $cell]
    dict set supplies $cell [expr {[fo4::is_kit $cell] ? 1.2 : 3.3}]
}

set corner [dict create process tt vdd 3.3 temp 25 vnb 0.0]

#------------------------------------------------------------------------
# Cells
#------------------------------------------------------------------------

test fo4-1.1 {ours, the kit's and the stand-in buffer are inverters or buffers} -body {
    lmap cell {INVX1 INVX4 BUFX2 sg13g2_inv_1 sg13g2_buf_2} {fo4::sense $cell}
} -result {invert invert follow invert follow}

test fo4-1.2 {a cell of another function fails} -body {
    list [failure {fo4::sense NAND2X1}] [failure {fo4::sense TIEHI}] [failure {fo4::sense NOSUCH}]
} -match glob -result {{fo4: NAND2X1 has the function '!(A & B)', which is neither an inverter nor a buffer} {fo4: TIEHI has the function '1', which is neither an inverter nor a buffer} {cell: unknown cell 'NOSUCH'; *}}

test fo4-1.3 {ports follow each netlist's order and role} -body {
    list [fo4::connections INVX1 {A Y VDD VNB VSS}] [fo4::connections sg13g2_inv_1 {Y A VDD VSS}] \
        [fo4::connections sg13g2_buf_2 {X A VDD VSS}]
} -result {{in out vdd vnb vss} {out in vdd_kit 0} {out in vdd_kit 0}}

test fo4-1.4 {a port without a role, or not one chain end, fails} -body {
    list [failure {fo4::connections sg13g2_inv_1 {Y A VDD VPB}}] \
        [failure {fo4::connections INVX2 {A Y VDD VPB VSS}}] \
        [failure {fo4::connections NAND2X1 {A B Y VDD VNB VSS}}] \
        [failure {fo4::connections sg13g2_inv_1 {Y VDD VSS}}]
} -result {{fo4: sg13g2_inv_1 has port VPB, which the chain does not connect} {cells: port 'VPB' has no role in the port table} {fo4: NAND2X1 has the ports 'A B Y VDD VNB VSS', not exactly one chain in} {fo4: sg13g2_inv_1 has the ports 'Y VDD VSS', not exactly one chain in}}

test fo4-1.5 {the subcircuit line gives the ports, and must be there once} -body {
    set text ".SUBCKT sg13g2_buf_2 X A VDD VSS\n.ends\n.subckt BUFX2 A Y VDD VNB VSS\n.ends\n"
    list [fo4::subckt_ports $text sg13g2_buf_2 kit] [fo4::subckt_ports $text BUFX2 ours] \
        [failure {fo4::subckt_ports $text INVX1 ours}] \
        [failure {fo4::subckt_ports "$text$text" BUFX2 twice}]
} -result {{X A VDD VSS} {A Y VDD VNB VSS} {fo4: ours has 0 subcircuits INVX1, not one} {fo4: twice has 2 subcircuits BUFX2, not one}}

#------------------------------------------------------------------------
# Chain and measures
#------------------------------------------------------------------------

test fo4-2.1 {six stages, every driven node loaded by four} -body {
    set lines [fo4::chain t INVX1 {in out vdd vnb vss} 6]
    set counts [fanouts $lines]
    list [llength $lines] [lsort -unique [dict values $counts]] \
        [lmap node {t_0 t_1 t_2 t_3 t_4 t_5 t_6} {dict get $counts $node}]
} -result {101 {1 4} {1 4 4 4 4 4 4}}

test fo4-2.2 {every side load of the measured output drives four copies} -body {
    set counts [fanouts [fo4::chain t INVX1 {in out vdd vnb vss} 6]]
    list [lmap side {t_4s0 t_4s1 t_4s2} {dict get $counts $side}] [dict exists $counts t_4s3] \
        [dict get $counts t_6s3] [dict exists $counts t_4s0e0]
} -result {{4 4 4} 0 4 0}

test fo4-2.3 {instances follow each netlist's port order} -body {
    list [lindex [fo4::chain t INVX1 {in out vdd vnb vss} 6] 0] \
        [lindex [fo4::chain k sg13g2_inv_1 {out in vdd_kit 0} 6] 0]
} -result {{xt_1 t_0 t_1 vdd vnb vss INVX1} {xk_1 k_1 k_0 vdd_kit 0 sg13g2_inv_1}}

test fo4-2.4 {delays, slews and levels of stage 4 of an inverter} -body {
    set lines [fo4::measure t 3.3 4 invert 3.9e-9]
    list [llength $lines] [lindex $lines 0] [lindex $lines 1] [lindex $lines 2] [lindex $lines 5] [lindex $lines 6]
} -result {8 {meas tran t_fall trig v(t_3) val=1.65 rise=1 targ v(t_4) val=1.65 fall=1} {meas tran t_rise trig v(t_3) val=1.65 fall=1 targ v(t_4) val=1.65 rise=1} {meas tran t_fall_slew_in trig v(t_3) val=2.64 fall=1 targ v(t_3) val=0.66 fall=1} {meas tran t_rise_slew_out trig v(t_4) val=0.66 rise=1 targ v(t_4) val=2.64 rise=1} {meas tran t_level_in find v(t_3) at=3.9e-9}}

test fo4-2.5 {a buffer pairs like edges, an inverter opposite ones} -body {
    set buffer [fo4::measure b 1.2 4 follow 3.9e-9]
    set inverter [fo4::measure b 1.2 4 invert 3.9e-9]
    list [lrange $buffer 0 1] [expr {[lrange $buffer 2 end] eq [lrange $inverter 2 end]}] \
        [failure {fo4::measure b 1.2 4 swap 3.9e-9}]
} -result {{{meas tran b_fall trig v(b_3) val=0.6 fall=1 targ v(b_4) val=0.6 fall=1} {meas tran b_rise trig v(b_3) val=0.6 rise=1 targ v(b_4) val=0.6 rise=1}} 1 {fo4: sense 'swap' is neither invert nor follow}}

# BUFX2 is not built yet; the stand-in ports show it joins the run by
# adding it to the cell list.
test fo4-2.6 {BUFX2 on the list gets its own chain, ramp and buffer measures} -body {
    set cells [linsert $run_cells 3 BUFX2]
    set ports [dict create]
    foreach cell $cells {
        dict set ports $cell [expr {[fo4::is_kit $cell] ? [list [expr {$cell eq "sg13g2_buf_2" ? "X" : "Y"}] A VDD VSS] \
            : [cells::field $cell ports]}]
    }
    set lines [fo4::deck $cells $ports {ours.spice kit.spice} $corner /models]
    list [llength [lsearch -all -glob $lines "xbufx2_* BUFX2"]] \
        [lsearch -inline -glob $lines "xbufx2_1 *"] \
        [lsearch -inline -glob $lines "vbufx2 *"] \
        [lsearch -inline -glob $lines "meas tran bufx2_rise *"] \
        [lsearch -all -inline -regexp $lines {^v(vdd|vnb|vss|vdd_kit) }] \
        [llength [lsearch -all -glob $lines "meas tran *"]] \
        [lsearch -all -inline -glob $lines ".include *"] [lrange $lines end-3 end]
} -result {101 {xbufx2_1 bufx2_0 bufx2_1 vdd vnb vss BUFX2} {vbufx2 bufx2_0 0 pwl(0 0 1e-9 0 1.1000000000000001e-9 3.3 4e-9 3.3 4.1e-9 0)} {meas tran bufx2_rise trig v(bufx2_3) val=1.65 rise=1 targ v(bufx2_4) val=1.65 rise=1} {{vvdd_kit vdd_kit 0 1.2} {vvdd vdd 0 3.3} {vvnb vnb 0 0.0} {vvss vss 0 0}} 64 {{.include ours.spice} {.include kit.spice}} {{meas tran sg13g2_buf_2_level_out find v(sg13g2_buf_2_4) at=3.9e-9} quit .endc .end}}

test fo4-2.7 {a cell without ports in the deck fails} -body {
    failure {fo4::deck {INVX1} {} {} $corner /models}
} -result {fo4: no ports are given for INVX1}

#------------------------------------------------------------------------
# Log
#------------------------------------------------------------------------

test fo4-3.1 {every delay, slew and level of the seven chains is read} -body {
    set found [fo4::measures [spice::read_text $cases/good.txt] $run_cells]
    list [dict keys $found] [dict get $found INVX1 rise] [dict get $found sg13g2_inv_1 rise_slew_out] \
        [dict get $found sg13g2_buf_2 fall] [dict get $found INVX4 level_out]
} -result {{INVX1 INVX2 INVX4 sg13g2_inv_1 sg13g2_inv_2 sg13g2_inv_4 sg13g2_buf_2} 2.028559e-10 6.646198e-11 7.70347e-11 3.3}

test fo4-3.2 {a missing slew fails} -body {
    failure {fo4::measures [spice::read_text $cases/no_slew.txt] $run_cells}
} -result {no value of sg13g2_inv_1_rise_slew_in in the ngspice output}

test fo4-3.3 {a garbled slew fails} -body {
    failure {fo4::measures [spice::read_text $cases/garbled.txt] $run_cells}
} -result {invx1_fall_slew_out reads '1.915289e-1O', not a number}

test fo4-3.4 {a log cut short fails} -body {
    failure {fo4::measures [spice::read_text $cases/cut.txt] $run_cells}
} -result {the ngspice output holds no analysis}

test fo4-3.5 {a failed measure fails} -body {
    failure {fo4::measures [spice::read_text $cases/failed.txt] $run_cells}
} -match glob -result {ngspice reported: meas tran sg13g2_inv_1_rise_slew_out * failed!}

test fo4-3.6 {a slew of zero, a missing level and a chain not in the log fail} -body {
    set text [spice::read_text $cases/good.txt]
    list [failure {fo4::measures [string map {"2.040065e-10 targ" "0.0 targ"} $text] $run_cells}] \
        [failure {fo4::measures [regsub -line {^invx2_level_in .*$} $text ""] $run_cells}] \
        [failure {fo4::measures $text [concat $run_cells BUFX2]}]
} -result {{invx1_rise_slew_out is 0.0, which is no time} {no value of invx2_level_in in the ngspice output} {no value of bufx2_fall in the ngspice output}}

#------------------------------------------------------------------------
# Edge sense
#------------------------------------------------------------------------

test fo4-4.1 {the run's chains switch as their cells} -body {
    fo4::check_sense [fo4::measures [spice::read_text $cases/good.txt] $run_cells] $senses $supplies 4
} -result {}

test fo4-4.2 {a buffer chain that inverts, or an inverter chain that follows, fails} -body {
    set text [spice::read_text $cases/good.txt]
    set inverting [fo4::measures [regsub -line {^(sg13g2_buf_2_level_in)=.*$} $text {\1= 1.3e-07}] $run_cells]
    set following [fo4::measures [regsub -line {^(invx2_level_in) .*$} $text {\1 = 3.3}] $run_cells]
    list [failure {fo4::check_sense $inverting $senses $supplies 4}] \
        [failure {fo4::check_sense $following $senses $supplies 4}]
} -result {{the edge sense of a chain is not that of its cell: sg13g2_buf_2 node 3 at 1.3e-07 V, not high as in a chain that follows} {the edge sense of a chain is not that of its cell: INVX2 node 3 at 3.3 V, not low as in a chain that inverts}}

test fo4-4.3 {a sense swapped in the table is caught by the levels} -body {
    set found [fo4::measures [spice::read_text $cases/good.txt] $run_cells]
    failure {fo4::check_sense $found [dict replace $senses sg13g2_buf_2 invert INVX1 follow] $supplies 4}
} -result {the edge sense of a chain is not that of its cell: INVX1 node 3 at 5.94e-10 V, not high as in a chain that follows; sg13g2_buf_2 node 3 at 1.2 V, not low as in a chain that inverts}

test fo4-4.4 {a level 9.7 % off its rail passes, 10.3 % fails, low and high} -body {
    set sense [dict create INVX1 invert]
    set supply [dict create INVX1 3.3]
    list [fo4::check_sense [dict create INVX1 [levels 0.32 2.98]] $sense $supply 4] \
        [failure {fo4::check_sense [dict create INVX1 [levels 0.34 2.98]] $sense $supply 4}] \
        [failure {fo4::check_sense [dict create INVX1 [levels 0.32 2.96]] $sense $supply 4}]
} -result {{} {the edge sense of a chain is not that of its cell: INVX1 node 3 at 0.34 V, not low as in a chain that inverts} {the edge sense of a chain is not that of its cell: INVX1 node 4 at 2.96 V, not high as in a chain that inverts}}

test fo4-4.5 {a missing level, sense or supply fails} -body {
    list [failure {fo4::check_sense [dict create INVX1 [dict create level_in 0]] {INVX1 invert} {INVX1 3.3} 4}] \
        [failure {fo4::check_sense [dict create INVX1 [levels 0 3.3]] {} {INVX1 3.3} 4}] \
        [failure {fo4::check_sense [dict create INVX1 [levels 0 3.3]] {INVX1 swap} {INVX1 3.3} 4}]
} -result {{INVX1 has no level_out} {INVX1 has no sense or supply} {INVX1 has the sense 'swap', neither invert nor follow}}

#------------------------------------------------------------------------
# Slew check
#------------------------------------------------------------------------

test fo4-5.1 {output slower by 9.9 % passes, by 10.1 % fails} -body {
    list [fo4::check_slews [dict create INVX1 [slews 100 109.9 100 100]]] \
        [failure {fo4::check_slews [dict create INVX1 [slews 100 110.1 100 100]]}]
} -result {{} {the measured stage is not settled, its slews differ by more than 10 %: INVX1 fall slew 100 in, 110.1 out (+10.1 %)}}

test fo4-5.2 {input slower by 9.9 % passes, by 10.1 % fails} -body {
    list [fo4::check_slews [dict create INVX1 [slews 100 100 100 90.1]]] \
        [failure {fo4::check_slews [dict create INVX1 [slews 100 100 100 89.9]]}]
} -result {{} {the measured stage is not settled, its slews differ by more than 10 %: INVX1 rise slew 100 in, 89.9 out (-10.1 %)}}

test fo4-5.3 {each cell and edge is judged, the kit's too} -body {
    failure {fo4::check_slews [dict create INVX1 [slews 100 100 100 100] sg13g2_inv_1 [slews 60 53.9 60 66.1]]}
} -result {the measured stage is not settled, its slews differ by more than 10 %: sg13g2_inv_1 fall slew 60 in, 53.9 out (-10.2 %); sg13g2_inv_1 rise slew 60 in, 66.1 out (+10.2 %)}

test fo4-5.4 {a missing or empty slew fails} -body {
    set short [dict remove [slews 100 100 100 100] rise_slew_in]
    list [failure {fo4::check_slews [dict create INVX1 $short]}] \
        [failure {fo4::check_slews [dict create INVX1 [slews 100 100 0 100]]}]
} -result {{INVX1 has no rise slew_in} {INVX1 rise slews 0 and 100 are no times}}

test fo4-5.5 {the settled run passes} -body {
    fo4::check_slews [fo4::measures [spice::read_text $cases/good.txt] $run_cells]
} -result {}

test fo4-5.6 {one chain of the seven past the limit fails the run} -body {
    set text [string map {"2.774758e-11 targ" "3.060000e-11 targ"} [spice::read_text $cases/good.txt]]
    failure {fo4::check_slews [fo4::measures $text $run_cells]}
} -result {the measured stage is not settled, its slews differ by more than 10 %: sg13g2_buf_2 fall slew 2.775e-11 in, 3.06e-11 out (+10.3 %)}

#------------------------------------------------------------------------
# Result file
#------------------------------------------------------------------------

test fo4-6.1 {the written rows read back, one a chain} -setup {
    set folder [exec mktemp -d -t tub-smith-fo4.XXXXXX]
} -body {
    set found [fo4::measures [spice::read_text $cases/good.txt] $run_cells]
    spice::write_text $folder/fo4.txt [fo4::format_rows $found $supplies]
    set rows [fo4::read $folder/fo4.txt $run_cells]
    list [dict keys $rows] [dict get $rows INVX1] [dict get $rows sg13g2_buf_2 mean]
} -cleanup {
    file delete -force $folder
} -result {{INVX1 INVX2 INVX4 sg13g2_inv_1 sg13g2_inv_2 sg13g2_inv_4 sg13g2_buf_2} {volts 3.30 corner tt fall 192.9 rise 202.9 mean 197.9 fall_slew_in 191.4 fall_slew_out 191.5 rise_slew_in 203.9 rise_slew_out 204.0} 77.2}

test fo4-6.2 {a result of the run is read} -body {
    set rows [fo4::read $cases/result.txt $run_cells]
    list [dict get $rows sg13g2_inv_1 rise_slew_in] [dict get $rows INVX4 mean]
} -result {66.4 188.8}

test fo4-6.3 {an unsettled row fails} -body {
    failure {fo4::read $cases/result_unsettled.txt}
} -match glob -result {fo4: fanout-of-four file */result_unsettled.txt line 5: the measured stage is not settled, *INVX1 rise slew 203.9 in, 224.4 out (+10.1 %)}

test fo4-6.4 {a row cut short, a wrong mean and a missing file fail} -body {
    list [failure {fo4::read $cases/result_cut.txt}] [failure {fo4::read $cases/result_mean.txt}] \
        [failure {fo4::read $cases/none.txt}]
} -match glob -result {{fo4: fanout-of-four file */result_cut.txt line 5: 'INVX1 3.30 tt 192.9 202.9 197.9 191.4' is not 'cell volts corner *'} {fo4: fanout-of-four file */result_mean.txt line 5: mean 198.1 is not that of 192.9 and 202.9} {fo4: fanout-of-four file */none.txt is missing}}

test fo4-6.5 {a wanted cell without its row fails} -body {
    list [failure {fo4::read $cases/result_short.txt $run_cells}] \
        [failure {fo4::read $cases/result.txt [concat NAND2X1 $run_cells NOR2X1]}] \
        [dict size [fo4::read $cases/result_short.txt {INVX1 sg13g2_inv_1}]]
} -match glob -result {{fo4: fanout-of-four file */result_short.txt has no row for INVX4} {fo4: fanout-of-four file */result.txt has no row for NAND2X1, NOR2X1} 6}

#------------------------------------------------------------------------
# Pairs and merge
#------------------------------------------------------------------------

test fo4-9.1 {every pair is one of our cells beside a kit cell of its function} -body {
    lmap {ours kit} $fo4::pairs {
        list [fo4::is_kit $ours] [fo4::is_kit $kit] [expr {[fo4::sense $ours] eq [fo4::sense $kit]}]
    }
} -match glob -result {{0 1 1} {0 1 1} {0 1 1}*}

test fo4-9.2 {the pairs' files merge into one that holds every chain} -setup {
    set folder [makeDirectory merge]
} -body {
    set text [spice::read_text $cases/result.txt]
    set header [lindex [split $text \n] 0]
    set parts {}
    foreach {ours kit} $fo4::pairs {
        set lines [list $header]
        foreach line [split $text \n] {
            if {[lindex $line 0] in [list $ours $kit]} {
                lappend lines $line
            }
        }
        set path [file join $folder $ours.txt]
        spice::write_text $path "[join $lines \n]\n"
        lappend parts $path
    }
    fo4::merge [file join $folder fo4.txt] $parts
    lsort [dict keys [fo4::read [file join $folder fo4.txt]]]
} -cleanup {
    removeDirectory merge
} -result [lsort [fo4::cells]]

test fo4-9.3 {a merge that lacks a pair's file, or whose part is garbled, fails and leaves no file} -setup {
    set folder [makeDirectory merge]
} -body {
    spice::write_text [file join $folder bad.txt] "# cell volts\nINVX1 3.3 tt x\n"
    list [catch {fo4::merge [file join $folder fo4.txt] [list $cases/result_short.txt]} short] \
        [catch {fo4::merge [file join $folder fo4.txt] [list [file join $folder bad.txt]]} bad] \
        [file exists [file join $folder fo4.txt]] [string match "*has no row for*" $short] \
        [string match "*is not 'cell*" $bad]
} -cleanup {
    removeDirectory merge
} -result {1 1 0 1 1}

cleanupTests
