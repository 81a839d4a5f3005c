#------------------------------------------------------------------------
# fo4.test  Fanout-of-four chain, log reader and slew check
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

#------------------------------------------------------------------------
# Chain
#------------------------------------------------------------------------

test fo4-1.1 {six stages, every driven node loaded by four} -body {
    set lines [fo4::chain t INVX1 {A Y VDD VNB VSS} hv nb 6]
    set counts [fanouts $lines]
    list [llength $lines] [lsort -unique [dict values $counts]] \
        [lmap node {t0 t1 t2 t3 t4 t5 t6} {dict get $counts $node}]
} -result {101 {1 4} {1 4 4 4 4 4 4}}

test fo4-1.2 {every side load of the measured output drives four copies} -body {
    set counts [fanouts [fo4::chain t INVX1 {A Y VDD VNB VSS} hv nb 6]]
    list [lmap side {t4s0 t4s1 t4s2} {dict get $counts $side}] [dict exists $counts t4s3] \
        [dict get $counts t6s3] [dict exists $counts t4s0e0]
} -result {{4 4 4} 0 4 0}

test fo4-1.3 {ports follow each netlist's order} -body {
    list [lindex [fo4::chain t INVX1 {A Y VDD VNB VSS} hv nb 6] 0] \
        [lindex [fo4::chain k sg13g2_inv_1 {Y A VDD VSS} lv 0 6] 0]
} -result {{xt1 t0 t1 hv nb 0 INVX1} {xk1 k1 k0 lv 0 sg13g2_inv_1}}

test fo4-1.4 {a port the chain does not know fails} -body {
    failure {fo4::chain t INVX2 {A Y VDD VPB VSS} hv nb 6}
} -result {fo4: INVX2 has port VPB, which the chain does not connect}

test fo4-1.5 {delays and slews of stage 4 at 20, 50 and 80 %} -body {
    set lines [fo4::measure t 3.3 4]
    list [llength $lines] [lindex $lines 1] [lindex $lines 2] [lindex $lines 5]
} -result {6 {meas tran t_rise trig v(t3) val=1.65 fall=1 targ v(t4) val=1.65 rise=1} {meas tran t_fall_slew_in trig v(t3) val=2.64 fall=1 targ v(t3) val=0.66 fall=1} {meas tran t_rise_slew_out trig v(t4) val=0.66 rise=1 targ v(t4) val=2.64 rise=1}}

#------------------------------------------------------------------------
# Log
#------------------------------------------------------------------------

test fo4-2.1 {every delay and slew of both cells is read} -body {
    set found [fo4::measures [spice::read_text $cases/good.txt]]
    list [dict keys $found] [dict get $found INVX1 rise] [dict get $found sg13g2_inv_1 rise_slew_out]
} -result {{INVX1 sg13g2_inv_1} 2.028559e-10 6.646201e-11}

test fo4-2.2 {a missing slew fails} -body {
    failure {fo4::measures [spice::read_text $cases/no_slew.txt]}
} -result {no value of k_rise_slew_in in the ngspice output}

test fo4-2.3 {a garbled slew fails} -body {
    failure {fo4::measures [spice::read_text $cases/garbled.txt]}
} -result {t_fall_slew_out reads '1.915289e-1O', not a number}

test fo4-2.4 {a log cut short fails} -body {
    failure {fo4::measures [spice::read_text $cases/cut.txt]}
} -result {the ngspice output holds no analysis}

test fo4-2.5 {a failed measure fails} -body {
    failure {fo4::measures [spice::read_text $cases/failed.txt]}
} -match glob -result {ngspice reported: meas tran k_rise_slew_out * failed!}

test fo4-2.6 {a slew of zero fails} -body {
    set text [string map {"2.040065e-10 targ" "0.0 targ"} [spice::read_text $cases/good.txt]]
    failure {fo4::measures $text}
} -result {t_rise_slew_out is 0.0, which is no time}

#------------------------------------------------------------------------
# Slew check
#------------------------------------------------------------------------

test fo4-3.1 {output slower by 9.9 % passes, by 10.1 % fails} -body {
    list [fo4::check_slews [dict create INVX1 [slews 100 109.9 100 100]]] \
        [failure {fo4::check_slews [dict create INVX1 [slews 100 110.1 100 100]]}]
} -result {{} {the measured stage is not settled, its slews differ by more than 10 %: INVX1 fall slew 100 in, 110.1 out (+10.1 %)}}

test fo4-3.2 {input slower by 9.9 % passes, by 10.1 % fails} -body {
    list [fo4::check_slews [dict create INVX1 [slews 100 100 100 90.1]]] \
        [failure {fo4::check_slews [dict create INVX1 [slews 100 100 100 89.9]]}]
} -result {{} {the measured stage is not settled, its slews differ by more than 10 %: INVX1 rise slew 100 in, 89.9 out (-10.1 %)}}

test fo4-3.3 {each cell and edge is judged, the kit's too} -body {
    failure {fo4::check_slews [dict create INVX1 [slews 100 100 100 100] sg13g2_inv_1 [slews 60 53.9 60 66.1]]}
} -result {the measured stage is not settled, its slews differ by more than 10 %: sg13g2_inv_1 fall slew 60 in, 53.9 out (-10.2 %); sg13g2_inv_1 rise slew 60 in, 66.1 out (+10.2 %)}

test fo4-3.4 {a missing or empty slew fails} -body {
    set short [dict remove [slews 100 100 100 100] rise_slew_in]
    list [failure {fo4::check_slews [dict create INVX1 $short]}] \
        [failure {fo4::check_slews [dict create INVX1 [slews 100 100 0 100]]}]
} -result {{INVX1 has no rise slew_in} {INVX1 rise slews 0 and 100 are no times}}

test fo4-3.5 {the settled run passes} -body {
    fo4::check_slews [fo4::measures [spice::read_text $cases/good.txt]]
} -result {}

#------------------------------------------------------------------------
# Result file
#------------------------------------------------------------------------

test fo4-4.1 {the written rows read back} -setup {
    set folder [exec mktemp -d -t tub-smith-fo4.XXXXXX]
} -body {
    set found [fo4::measures [spice::read_text $cases/good.txt]]
    spice::write_text $folder/fo4.txt [fo4::format_rows $found {INVX1 3.3 sg13g2_inv_1 1.2}]
    set rows [fo4::read $folder/fo4.txt]
    list [dict get $rows INVX1] [dict get $rows sg13g2_inv_1 mean]
} -cleanup {
    file delete -force $folder
} -result {{volts 3.30 corner tt fall 192.9 rise 202.9 mean 197.9 fall_slew_in 191.4 fall_slew_out 191.5 rise_slew_in 203.9 rise_slew_out 204.0} 70.2}

test fo4-4.2 {a result of the run is read} -body {
    dict get [fo4::read $cases/result.txt] sg13g2_inv_1 rise_slew_in
} -result 66.4

test fo4-4.3 {an unsettled row fails} -body {
    failure {fo4::read $cases/result_unsettled.txt}
} -match glob -result {fo4: fanout-of-four file */result_unsettled.txt line 5: the measured stage is not settled, *INVX1 rise slew 203.9 in, 224.4 out (+10.1 %)}

test fo4-4.4 {a row cut short, a wrong mean and a missing file fail} -body {
    list [failure {fo4::read $cases/result_cut.txt}] [failure {fo4::read $cases/result_mean.txt}] \
        [failure {fo4::read $cases/none.txt}]
} -match glob -result {{fo4: fanout-of-four file */result_cut.txt line 5: 'INVX1 3.30 tt 192.9 202.9 197.9 191.4' is not 'cell volts corner *'} {fo4: fanout-of-four file */result_mean.txt line 5: mean 198.1 is not that of 192.9 and 202.9} {fo4: fanout-of-four file */none.txt is missing}}

cleanupTests
