#------------------------------------------------------------------------
# bias.test  VNB sweep, its comparison with the Liberty and its plots
#------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases bias]
source $root/char/bias.tcl

#------------------------------------------------------------------------
# Helpers
#------------------------------------------------------------------------

proc failure {script} {
    if {![catch {uplevel 1 $script} message]} {
        error "no failure from: $script"
    }
    return $message
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc scratch {} {
    return [exec mktemp -d -t tub-smith-bias.XXXXXX]
}

# a case file with some text replaced, in its own scratch folder
proc changed_case {case changes} {
    global cases
    set path [file join [scratch] $case]
    write_file $path [string map $changes [read_text [file join $cases $case]]]
    return $path
}

proc forget {args} {
    foreach path $args {
        file delete -force [file dirname $path]
    }
}

set tt_corner {tt {process tt vdd 3.3 temp 25 vnb 0.0}}

# {quantity name diff% result} of every compared point
proc summary {rows} {
    lmap row $rows {
        list [dict get $row quantity] [dict get $row name] [format %.2f [expr {100 * [dict get $row diff]}]] \
            [dict get $row result]
    }
}

proc trim {quantity name change} {
    return [dict create condition tt_3p30V_25C cell NAND2X1 quantity $quantity name $name \
        low 1.0 zero 1.0 high 1.0 least 1.0 least_at -1.0 change $change moves 1 network ""]
}

#------------------------------------------------------------------------
# Points and conditions
#------------------------------------------------------------------------

test bias-1.1 {fourteen points from -1.0 to +0.3 V, and a bias is found on the grid} -body {
    list [llength [bias::points]] [lindex [bias::points] 0] [lindex [bias::points] end] \
        [bias::point 0.3] [bias::point -1] [bias::point 0]
} -result {14 -1.0 0.3 0.3 -1.0 0.0}

test bias-1.2 {a bias between points or past either end is no point} -body {
    list [failure {bias::point 0.25}] [failure {bias::point -1.1}] [failure {bias::point 0.4}] \
        [failure {bias::point high}]
} -result {{VNB 0.25 V is no point of the sweep (-1.0 to 0.3 V in steps of 0.1 V)} {VNB -1.1 V is no point of the sweep (-1.0 to 0.3 V in steps of 0.1 V)} {VNB 0.4 V is no point of the sweep (-1.0 to 0.3 V in steps of 0.1 V)} {VNB 'high' is no number}}

test bias-1.3 {corners that differ in VNB alone share a condition, in corner order} -body {
    set corners {
        tt         {process tt vdd 3.3 temp 25 vnb 0.0}
        ss         {process ss vdd 3.0 temp 125 vnb 0.0}
        tt_rbb     {process tt vdd 3.3 temp 25 vnb -1.0}
        ff_fbb     {process ff vdd 3.6 temp -40 vnb 0.3}
        ff_hot_fbb {process ff vdd 3.6 temp 125 vnb 0.3}
    }
    set found [bias::conditions $corners]
    list [dict keys $found] [dict get $found tt_3p30V_25C corners] [dict get $found ff_3p60V_m40C]
} -result {{tt_3p30V_25C ss_3p00V_125C ff_3p60V_m40C ff_3p60V_125C} {tt 0.0 tt_rbb -1.0} {process ff vdd 3.60 temp -40 corners {ff_fbb 0.3}}}

test bias-1.4 {a state is named as the Liberty's when, without spaces} -body {
    list [bias::state_name {A 0 B 1}] [bias::state_name {}] [bias::levels !A&B] [failure {bias::levels A|B}]
} -result {!A&B - {A 0 B 1} {bias: state 'A|B' cannot be read}}

#------------------------------------------------------------------------
# Slowest side state
#------------------------------------------------------------------------

test bias-2.1 {the slowest side state is taken, whichever comes first} -body {
    set first [bias::slowest {{0.0 fall A&!B 120.0} {0.0 fall !A&B 130.0} {0.0 rise A&!B 90.0}}]
    set second [bias::slowest {{0.0 fall !A&B 130.0} {0.0 fall A&!B 120.0} {0.0 rise A&!B 90.0}}]
    list [dict get $first {0.0 fall}] [dict get $second {0.0 fall}] [dict get $first {0.0 rise}]
} -result {{130.0 !A&B} {130.0 !A&B} {90.0 A&!B}}

#------------------------------------------------------------------------
# Sweep file
#------------------------------------------------------------------------

test bias-3.1 {the case sweep is read with its point, conditions and series} -body {
    set sweep [bias::read_sweep $cases/sweep.txt]
    list [dict get $sweep slew_ns] [dict get $sweep load_ff] [dict keys [dict get $sweep conditions]] \
        [bias::cells $sweep tt_3p30V_25C] [bias::names $sweep delay tt_3p30V_25C INVX1] \
        [bias::names $sweep leakage ff_3p60V_m40C INVX1] [bias::value $sweep delay tt_3p30V_25C INVX1 {A fall} -1.0] \
        [dict get $sweep states {delay tt_3p30V_25C INVX1 {A fall}} 0.3]
} -result {0.2 25.0 {tt_3p30V_25C ff_3p60V_m40C} INVX1 {{A rise} {A fall}} {!A A} 220.0 -}

test bias-3.2 {a missing sweep fails naming it} -body {
    failure {bias::read_sweep $cases/none.txt}
} -match glob -result {bias: sweep */none.txt is missing}

test bias-3.3 {a garbled number, a short line or an unknown kind fails naming the line} -setup {
    set number [changed_case sweep.txt {"0.3          194  -" "0.3          1g4  -"}]
    set short [changed_case sweep.txt {"0.3          194  -" "0.3"}]
    set kind [changed_case sweep.txt {"slew_ns    0.2" "slew       0.2"}]
    set nan [changed_case sweep.txt {"0.3          194  -" "0.3          NaN  -"}]
} -body {
    list [failure {bias::read_sweep $number}] [failure {bias::read_sweep $short}] \
        [failure {bias::read_sweep $kind}] [failure {bias::read_sweep $nan}]
} -cleanup {
    forget $number $short $kind $nan
} -match glob -result {{bias: sweep */sweep.txt line 35: '1g4' is no number} {bias: sweep */sweep.txt line 35: a delay line has 8 fields, not 6} {bias: sweep */sweep.txt line 4: 'slew' is no kind of line} {bias: sweep */sweep.txt line 35: 'NaN' is no number}}

test bias-3.4 {a missing point, a point given twice or one off the grid fails} -setup {
    set text [read_text $cases/sweep.txt]
    set line "delay     tt_3p30V_25C     INVX1     A    fall    0.3          194  -\n"
    set missing [scratch]/sweep.txt
    write_file $missing [string map [list $line ""] $text]
    set twice [scratch]/sweep.txt
    write_file $twice [string map [list $line "$line$line"] $text]
    set off [changed_case sweep.txt {"fall    0.3          194" "fall    0.35         194"}]
} -body {
    list [failure {bias::read_sweep $missing}] [failure {bias::read_sweep $twice}] [failure {bias::read_sweep $off}]
} -cleanup {
    forget $missing $twice $off
} -match glob -result {{bias: sweep */sweep.txt: delay of INVX1 A fall at tt_3p30V_25C lacks VNB 0.3} {bias: sweep */sweep.txt line 36: delay of INVX1 A fall at tt_3p30V_25C, VNB 0.3 is given twice} {bias: sweep */sweep.txt line 35: VNB '0.35' is no point of the sweep}}

test bias-3.5 {an undeclared condition, a condition without rows or a cell without current fails} -setup {
    set undeclared [changed_case sweep.txt {"condition  ff_3p60V_m40C    ff   3.60   -40" ""}]
    set empty [changed_case sweep.txt {"condition  ff_3p60V_m40C" "condition  ss_3p00V_125C  ss  3.00  125\ncondition  ff_3p60V_m40C"}]
    set text [read_text $cases/sweep.txt]
    set no_current [scratch]/sweep.txt
    write_file $no_current [join [lsearch -all -inline -not -regexp [split $text \n] {^current\s+ff_}] \n]
} -body {
    list [failure {bias::read_sweep $undeclared}] [failure {bias::read_sweep $empty}] \
        [failure {bias::read_sweep $no_current}]
} -cleanup {
    forget $undeclared $empty $no_current
} -match glob -result {{bias: sweep */sweep.txt line 92: condition ff_3p60V_m40C is not declared above} {bias: sweep */sweep.txt: condition ss_3p00V_125C has no rows} {bias: sweep */sweep.txt: INVX1 at ff_3p60V_m40C has no current rows}}

test bias-3.6 {the sweep gathers every job's rows, and a missing job fails} -setup {
    set saved $bias::root
    set bias::root [scratch]
    set conditions {tt_3p30V_25C {process tt vdd 3.30 temp 25 corners {tt 0.0}}}
    set sweep [bias::read_sweep $cases/sweep.txt]
    set save_cells $::cell_list
    set ::cell_list {INVX1 "!A" {A Y VDD VNB VSS} 1 inverter 0.1 yes}
} -body {
    set arc {}
    set static {}
    foreach point [bias::points] {
        foreach edge {rise fall} {
            lappend arc [bias::delay_line tt_3p30V_25C INVX1 A $edge $point \
                [bias::value $sweep delay tt_3p30V_25C INVX1 "A $edge" $point] -]
        }
        foreach quantity {leakage current} {
            foreach state {!A A} {
                lappend static [bias::state_line $quantity tt_3p30V_25C INVX1 $state $point \
                    [bias::value $sweep $quantity tt_3p30V_25C INVX1 $state $point]]
            }
        }
    }
    write_file [bias::folder tt_3p30V_25C INVX1 A]/result.txt "[join $arc \n]\n"
    set missing [failure {bias::gather $conditions $bias::root/out/sweep.txt}]
    write_file [bias::folder tt_3p30V_25C INVX1 static]/result.txt "[join $static \n]\n"
    bias::gather $conditions $bias::root/out/sweep.txt
    set found [bias::read_sweep $bias::root/out/sweep.txt]
    list [string match "*/tt_3p30V_25C/INVX1/static/result.txt is missing; run tclsh char/bias.tcl run tt_3p30V_25C INVX1 static" $missing] \
        [dict keys [dict get $found conditions]] [bias::value $found leakage tt_3p30V_25C INVX1 !A 0.3] \
        [glob -nocomplain -tails -directory $bias::root/out *]
} -cleanup {
    file delete -force $bias::root
    set bias::root $saved
    set ::cell_list $save_cells
} -result {1 tt_3p30V_25C 1.23135 sweep.txt}

#------------------------------------------------------------------------
# Liberty against the sweep
#------------------------------------------------------------------------

test bias-4.1 {a Liberty equal to the sweep passes at every point} -body {
    set rows [bias::compare [bias::read_sweep $cases/sweep.txt] $tt_corner [list tt $cases/inv_tt.lib]]
    list [summary $rows] [dict get [lindex $rows 0] liberty] [dict get [lindex $rows 0] vnb]
} -result {{{delay {A rise} 0.00 pass} {delay {A fall} 0.00 pass} {leakage !A 0.00 pass} {leakage A 0.00 pass}} 210.0 0.0}

test bias-4.2 {a delay just past 2 % misses, one just inside passes, in both directions} -setup {
    set past [changed_case inv_tt.lib {0.2000 0.20402}]
    set inside [changed_case inv_tt.lib {0.2000 0.20398}]
    set below [changed_case inv_tt.lib {0.2100 0.20578}]
} -body {
    set sweep [bias::read_sweep $cases/sweep.txt]
    lmap path [list $past $inside $below] {
        lrange [summary [bias::compare $sweep $tt_corner [list tt $path]]] 0 1
    }
} -cleanup {
    forget $past $inside $below
} -result {{{delay {A rise} 0.00 pass} {delay {A fall} 2.01 miss}} {{delay {A rise} 0.00 pass} {delay {A fall} 1.99 pass}} {{delay {A rise} -2.01 miss} {delay {A fall} 0.00 pass}}}

test bias-4.3 {a leakage just past 5 % misses, one just inside passes} -setup {
    set past [changed_case inv_tt.lib {"value : 0.6009" "value : 0.631551"}]
    set inside [changed_case inv_tt.lib {"value : 0.6009" "value : 0.630344"}]
    set below [changed_case inv_tt.lib {"value : 0.0600" "value : 0.05694"}]
} -body {
    set sweep [bias::read_sweep $cases/sweep.txt]
    lmap path [list $past $inside $below] {
        lrange [summary [bias::compare $sweep $tt_corner [list tt $path]]] 2 3
    }
} -cleanup {
    forget $past $inside $below
} -result {{{leakage !A 0.00 pass} {leakage A 5.10 miss}} {{leakage !A 0.00 pass} {leakage A 4.90 pass}} {{leakage !A -5.10 miss} {leakage A 0.00 pass}}}

test bias-4.4 {a Liberty at -1.0 V is compared with the sweep at -1.0 V} -setup {
    set rbb [changed_case inv_tt.lib {"(VNB, 0.0)" "(VNB, -1.0)" 0.2000 0.2200 0.2100 0.2080
        "value : 0.0600" "value : 0.0300001" "value : 0.6009" "value : 0.6049"}]
} -body {
    set rows [bias::compare [bias::read_sweep $cases/sweep.txt] {tt_rbb {process tt vdd 3.3 temp 25 vnb -1.0}} \
        [list tt_rbb $rbb]]
    list [summary $rows] [lsort -unique [lmap row $rows {dict get $row vnb}]]
} -cleanup {
    forget $rbb
} -result {{{delay {A rise} 0.00 pass} {delay {A fall} 0.00 pass} {leakage !A 0.00 pass} {leakage A 0.00 pass}} -1.0}

test bias-4.5 {a Liberty of another bias, supply or temperature than its corner fails} -setup {
    set hot [changed_case inv_tt.lib {"nom_temperature : 25" "nom_temperature : 125"}]
} -body {
    set sweep [bias::read_sweep $cases/sweep.txt]
    list [failure {bias::compare $sweep {tt_rbb {process tt vdd 3.3 temp 25 vnb -1.0}} [list tt_rbb $cases/inv_tt.lib]}] \
        [failure {bias::compare $sweep $tt_corner [list tt $hot]}]
} -cleanup {
    forget $hot
} -match glob -result {{bias: Liberty */inv_tt.lib is at vnb 0.0 V, but corner tt_rbb at -1.0 V} {bias: Liberty */inv_tt.lib is at temp 125 C, but corner tt at 25 C}}

test bias-4.6 {a missing or garbled Liberty fails} -setup {
    set garbled [changed_case inv_tt.lib {"when : \"A\";" "when : \"A;"}]
    set short [changed_case inv_tt.lib {"0.2000, 0.2000, 0.2000, 0.2000, 0.2000, 0.2000, 0.2000\" \\" "0.2000, 0.2000\" \\"}]
    set no_vnb [changed_case inv_tt.lib {"voltage_map (VNB, 0.0);" ""}]
} -body {
    set sweep [bias::read_sweep $cases/sweep.txt]
    list [failure {bias::compare $sweep $tt_corner [list tt $cases/none.lib]}] \
        [failure {bias::compare $sweep $tt_corner [list tt $garbled]}] \
        [failure {bias::compare $sweep $tt_corner [list tt $short]}] \
        [failure {bias::compare $sweep $tt_corner [list tt $no_vnb]}]
} -cleanup {
    forget $garbled $short $no_vnb
} -match glob -result {{libparse: */none.lib is missing} {libparse: */inv_tt.lib line 36: string is not closed} {libparse: */inv_tt.lib line *: cell_fall (delay_7x7) values row * holds 2 numbers where its indices ask for 7} {bias: Liberty */inv_tt.lib gives no vnb, so its corner cannot be told}}

test bias-4.7 {a leakage state on one side only, or an arc the Liberty lacks, fails} -setup {
    set state [changed_case inv_tt.lib {"when : \"A\";" "when : \"A & B\";"}]
    set arc [changed_case inv_tt.lib {"related_pin : \"A\";" "related_pin : \"B\";"}]
} -body {
    set sweep [bias::read_sweep $cases/sweep.txt]
    list [failure {bias::compare $sweep $tt_corner [list tt $state]}] [failure {bias::compare $sweep $tt_corner [list tt $arc]}]
} -cleanup {
    forget $state $arc
} -match glob -result {{bias: Liberty */inv_tt.lib has a leakage state A&B of INVX1 that the sweep lacks} {bias: Liberty */inv_tt.lib has 0 arcs of INVX1 after A, not one}}

test bias-4.8 {a corner the sweep does not hold, or off the grid, fails} -body {
    set sweep [bias::read_sweep $cases/sweep.txt]
    list [failure {bias::compare $sweep {ss {process ss vdd 3.0 temp 125 vnb 0.0}} [list ss $cases/inv_tt.lib]}] \
        [failure {bias::compare $sweep {tt {process tt vdd 3.3 temp 25 vnb 0.25}} [list tt $cases/inv_tt.lib]}] \
        [failure {bias::compare $sweep {} [list tt $cases/inv_tt.lib]}]
} -result {{bias: the sweep has no condition ss_3p00V_125C for corner ss} {bias: corner tt: VNB 0.25 V is no point of the sweep (-1.0 to 0.3 V in steps of 0.1 V)} {bias: corner tt has a Liberty file but no conditions}}

test bias-4.9 {the worst point is the largest difference, whichever comes first, and of either sign} -body {
    set small [bias::row tt c 0.0 INVX1 delay {A rise} 100.0 101.0 0.02]
    set large [bias::row tt c 0.0 INVX1 delay {A fall} 100.0 98.5 0.02]
    list [dict get [bias::worst [list $small $large]] name] [dict get [bias::worst [list $large $small]] name]
} -result {{A fall} {A fall}}

#------------------------------------------------------------------------
# Report
#------------------------------------------------------------------------

test bias-5.1 {a passed report is read back as compared} -setup {
    set folder [scratch]
} -body {
    set rows [bias::compare [bias::read_sweep $cases/sweep.txt] $tt_corner [list tt $cases/inv_tt.lib]]
    set text [bias::report $rows]
    write_file $folder/compare.txt $text
    set back [bias::read_compare $folder/compare.txt]
    list [lindex [split $text \n] end] [regexp -line {^worst delay\s+tt\s+\+0\.000 %\s+INVX1 A:(rise|fall)$} $text] \
        [summary $back] [dict get [lindex $back 1] name]
} -cleanup {
    file delete -force $folder
} -result {{bias: passed, 4 points at 1 corners} 1 {{delay {A rise} 0.00 pass} {delay {A fall} 0.00 pass} {leakage !A 0.00 pass} {leakage A 0.00 pass}} {A fall}}

test bias-5.2 {a miss is listed and fails the report, which is then not read} -setup {
    set past [changed_case inv_tt.lib {0.2000 0.20402}]
    set folder [scratch]
} -body {
    set text [bias::report [bias::compare [bias::read_sweep $cases/sweep.txt] $tt_corner [list tt $past]]]
    write_file $folder/compare.txt $text
    list [regexp -line {^tt\s+tt_3p30V_25C\s+0\.0\s+INVX1\s+delay\s+A:fall\s+200\s+204\.02\s+\+2\.010\s+2\s+miss$} $text] \
        [lindex [split $text \n] end] [failure {bias::read_compare $folder/compare.txt}]
} -cleanup {
    forget $past
    file delete -force $folder
} -match glob -result {1 {bias: FAILED, 1 of 4 points outside the limits} {bias: comparison */compare.txt ends 'bias: FAILED, 1 of 4 points outside the limits', not 'bias: passed'}}

test bias-5.3 {a missing, garbled or short report fails} -setup {
    set folder [scratch]
    set rows [bias::compare [bias::read_sweep $cases/sweep.txt] $tt_corner [list tt $cases/inv_tt.lib]]
    set text [bias::report $rows]
    write_file $folder/garbled.txt [string map {"+0.000      2  pass" "+0.0x0      2  pass"} $text]
    write_file $folder/short.txt [join [lsearch -all -inline -not -regexp [split $text \n] {leakage\s+!A\s}] \n]
    write_file $folder/hidden.txt [string map {"+0.000      2  pass" "+3.000      2  pass"} $text]
} -body {
    list [failure {bias::read_compare $folder/none.txt}] [failure {bias::read_compare $folder/garbled.txt}] \
        [failure {bias::read_compare $folder/short.txt}] [failure {bias::read_compare $folder/hidden.txt}]
} -cleanup {
    file delete -force $folder
} -match glob -result {{bias: comparison */none.txt is missing} {bias: comparison */garbled.txt line 4: '+0.0x0' is no number} {bias: comparison */short.txt lists 3 points at 1 corners, but its last line 4 at 1} {bias: comparison */hidden.txt line 4: a difference of +3.000 % against 2 % is no pass}}

#------------------------------------------------------------------------
# Trims
#------------------------------------------------------------------------

test bias-6.1 {the trim of each series between the ends of the sweep} -body {
    set trims [bias::trims [bias::read_sweep $cases/sweep.txt]]
    lmap entry [lrange $trims 0 3] {
        list [dict get $entry name] [format %.4f [dict get $entry change]] [dict get $entry moves] \
            [dict get $entry network] [dict get $entry least_at]
    }
} -result {{{A rise} 0.0124 0 {} -1.0} {{A fall} -0.1300 1 {} 0.3} {!A 41.0449 1 NMOS -1.0} {A 0.9979 0 PMOS -0.3}}

test bias-6.2 {the largest trim is found whichever comes first, a leakage ratio below 1 as well as above} -body {
    set small [trim delay {A fall} -0.10]
    set large [trim delay {B fall} -0.15]
    set up [trim leakage !A&B 4.0]
    set down [trim leakage A&B 0.2]
    lmap entries [list [list $small $large $up $down] [list $large $small $down $up]] {
        set found [bias::largest $entries]
        list [dict get $found {tt_3p30V_25C NAND2X1 delay} name] [dict get $found {tt_3p30V_25C NAND2X1 leakage} name]
    }
} -result {{{B fall} A&B} {{B fall} A&B}}

test bias-6.3 {the off network follows the output of the state} -body {
    list [bias::off_network INVX1 !A] [bias::off_network INVX1 A] [bias::off_network NAND2X1 A&B] \
        [bias::off_network AOI21X1 A&B&!C] [bias::off_network AOI21X1 !A&B&!C]
} -result {NMOS PMOS PMOS PMOS NMOS}

test bias-6.4 {a leakage of 0 at an end of the sweep gives no ratio} -setup {
    set zero [changed_case sweep.txt {"!A          -1.0    0.0300001" "!A          -1.0            0"}]
} -body {
    failure {bias::trims [bias::read_sweep $zero]}
} -cleanup {
    forget $zero
} -result {bias: leakage of INVX1 !A at tt_3p30V_25C is not above 0 at both ends of the sweep, so no ratio can be taken}

test bias-6.5 {the printed study names the largest trim of each cell and condition} -body {
    set text [bias::trim_report [bias::read_sweep $cases/sweep.txt]]
    list [regexp -line {^tt_3p30V_25C\s+INVX1\s+delay\s+A:fall\s+-\s+220\s+200\s+194\s+194\s+0\.3\s+-13\.00%\s+yes$} $text] \
        [regexp -all -line {^largest } $text] \
        [regexp -line {^largest tt_3p30V_25C\s+INVX1\s+leakage\s+!A\s+x41$} $text]
} -result {1 4 1}

test bias-6.6 {the mean over the states of a cell} -body {
    set sweep [bias::read_sweep $cases/sweep.txt]
    format %.5f [dict get [bias::mean_series $sweep leakage tt_3p30V_25C INVX1] 0.0]
} -result 0.33045

#------------------------------------------------------------------------
# Plots
#------------------------------------------------------------------------

test bias-7.1 {a plot is drawn for each cell and quantity, with the Liberty points marked} -setup {
    set folder [scratch]
} -body {
    set sweep [bias::read_sweep $cases/sweep.txt]
    set rows [bias::compare $sweep $tt_corner [list tt $cases/inv_tt.lib]]
    set written [bias::plot $sweep $rows $folder]
    set script [read_text $folder/bias_delay_INVX1.gp]
    list [lmap path $written {file tail $path}] [lsort [glob -tails -directory $folder *.svg]] \
        [regexp -line {^0\.0 210 200$} $script] [regexp -all -line {^-1\.0 NaN NaN$} $script] \
        [string match "*set multiplot layout 2,1*" $script]
} -cleanup {
    file delete -force $folder
} -result {{bias_delay_INVX1.svg bias_leakage_INVX1.svg} {bias_delay_INVX1.svg bias_leakage_INVX1.svg} 1 2 1}

test bias-7.2 {without gnuplot no plot is drawn} -setup {
    set folder [scratch]
    set saved $env(PATH)
    set env(PATH) $folder
    auto_reset
} -body {
    set sweep [bias::read_sweep $cases/sweep.txt]
    list [failure {bias::plot $sweep {} $folder}] [glob -nocomplain -directory $folder *]
} -cleanup {
    set env(PATH) $saved
    auto_reset
    file delete -force $folder
} -result {{bias: gnuplot is not installed, so the plots cannot be drawn} {}}

test bias-7.3 {a picture cut short or of another kind is no SVG} -setup {
    set folder [scratch]
    set text [read_text $cases/plot.svg]
    write_file $folder/cut.svg [string range $text 0 end-10]
    write_file $folder/text.svg "bias plot\n"
} -body {
    list [bias::check_svg $cases/plot.svg] [failure {bias::check_svg $folder/cut.svg}] \
        [failure {bias::check_svg $folder/text.svg}] [failure {bias::check_svg $folder/none.svg}]
} -cleanup {
    file delete -force $folder
} -match glob -result {{} {bias: plot */cut.svg is not a whole SVG} {bias: plot */text.svg is not a whole SVG} {bias: plot */none.svg is missing}}

#------------------------------------------------------------------------
# Settling of the arc windows
#------------------------------------------------------------------------

set window_scratch [scratch]

# The schematic stands in for the extracted netlist, which the unit stage
# runs without; its devices become subcircuit calls.
file mkdir $window_scratch/netlists
write_file $window_scratch/netlists/INVX1.spice \
    [regsub -all -line {^M} [read_text [file join $root cdl INVX1.cdl]] XM]

# ngspice stand-in that answers each deck name with its text in `answers`
# and keeps the decks; run folders go to the scratch folder
proc stand_in {answers} {
    rename liberty::simulate real_simulate
    proc liberty::simulate {folder title lines {name deck}} [string map [list ANSWERS [list $answers]] {
        lappend ::decks $name [lrange $lines 1 end-2]
        if {![dict exists ANSWERS $name]} {
            error "no answer for $name"
        }
        return [dict get ANSWERS $name]
    }]
    rename bias::folder real_folder
    proc bias::folder {condition cell job} "return [list $::window_scratch]/\$condition/\$cell/\$job"
    set ::decks {}
}

proc real_ngspice {} {
    rename liberty::simulate {}
    rename real_simulate liberty::simulate
    rename bias::folder {}
    rename real_folder bias::folder
}

# Trial and settle rows of INVX1 A, 28 trials: a delay of 50 ps, and
# 60 ps where `slow` holds the trial. The trials in `late` have a supply
# charge that moves 2 % after the check point.
proc arc_answer {trials late slow} {
    set lines {}
    foreach trial $trials {
        set tout [expr {$trial in $slow ? 1.6e-10 : 1.5e-10}]
        set early [expr {$trial in $late ? 9.8e-15 : 1e-14}]
        lappend lines "trial $trial 1e-10 $tout" \
            "settle $trial 3.40833e-09 6.28333e-09 1e-14 0 $early 0 1e-14 1e-16 0 1e-16 0 1e-16"
    }
    return [join $lines \n]
}

proc numbers {from to} {
    set found {}
    for {set number $from} {$number <= $to} {incr number} {
        lappend found $number
    }
    return $found
}

test bias-9.1 {a trial a VNB point, side state and edge, in the pin capacitance window, with both supplies to settle} -body {
    set plan [bias::arc_plan NAND2X1 A 3.3]
    set first [lindex $plan 0]
    list [llength $plan] [dict get $first vnb] [dict get [lindex $plan end] vnb] \
        [dict get $first sources] [format %.6g [dict get $first settle]] [dict get [lindex $plan 1] edge]
} -result {28 -1.0 0.3 {vvdd vvnb} 5.75e-09 fall}

test bias-9.2 {a lengthened pass doubles the settling and keeps the time step} -body {
    set trial [lindex [bias::arc_plan INVX1 A 3.3] 0]
    lmap pass {0 1} {
        set lines [bias::arc_lines y $trial $pass]
        list [lindex $lines 0] [lsearch -inline -glob $lines tran*]
    }
} -result {{{alter vvnb = -1.0} {tran 3.142e-12 6.28333e-09 0 6.283e-12}} {{alter vvnb = -1.0} {tran 3.142e-12 1.20333e-08 0 6.283e-12}}}

test bias-9.3 {an unsettled trial runs again alone and its later delay is taken} -setup {
    set liberty::extracted $window_scratch/netlists
    stand_in [dict create deck [arc_answer [numbers 0 27] 5 {}] deck_1 [arc_answer 5 {} 5]]
} -body {
    bias::run_arc tt_3p30V_25C INVX1 A
    set result [read_text $window_scratch/tt_3p30V_25C/INVX1/A/result.txt]
    list [lmap {name lines} $::decks {set name}] [lsearch -all -inline -glob [lindex $::decks 3] "alter vvnb*"] \
        [lsearch -all -inline -regexp [split $result \n] {\s-0\.8\s}]
} -cleanup {
    real_ngspice
    set liberty::extracted [file join $root build extracted]
} -result {{deck deck_1} {{alter vvnb = -0.8}} {{delay     tt_3p30V_25C     INVX1     A    fall   -0.8           50  -} {delay     tt_3p30V_25C     INVX1     A    rise   -0.8           60  -}}}

test bias-9.4 {a trial that never settles fails the job} -setup {
    set liberty::extracted $window_scratch/netlists
    stand_in [dict create deck [arc_answer [numbers 0 27] 5 {}] deck_1 [arc_answer 5 5 {}]]
    set liberty::lengthenings 1
} -body {
    bias::run_arc tt_3p30V_25C INVX1 A
} -cleanup {
    set liberty::lengthenings 4
    real_ngspice
    set liberty::extracted [file join $root build extracted]
} -returnCodes error -match glob -result {1 trials had not settled in 2 passes (trial 5: vvdd moved 2e-16 C after 3.408 ns, of 1e-14 C in all); see */INVX1/A/deck_1.log}

test bias-9.5 {a long window must end after the ramp} -setup {
    set liberty::extracted $window_scratch/netlists
} -body {
    bias::window_delays tt_3p30V_25C INVX1 A 0.0 0.5e-9 $window_scratch/short
} -cleanup {
    set liberty::extracted [file join $root build extracted]
} -returnCodes error -result {a window ending at 0.5 ns cuts the ramp, which ends at 0.5333 ns}

test bias-9.6 {ngspice: delays of the settled window lie within 5 % of a 40 ns one} -setup {
    set liberty::extracted $window_scratch/netlists
} -body {
    lassign [bias::window_delays tt_3p30V_25C INVX1 A 0.0 40e-9 $window_scratch/window] own long
    list [dict keys $long] [lmap {number delay} $long {expr {abs([dict get $own $number] / $delay - 1.0) <= 0.05}}]
} -cleanup {
    set liberty::extracted [file join $root build extracted]
} -result {{20 21} {1 1}}

file delete -force $window_scratch

#------------------------------------------------------------------------
# Make fragment
#------------------------------------------------------------------------

test bias-8.0 {the sweep takes the logic cells with inputs and leaves the tie cells out} -body {
    list [expr {"INVX1" in [bias::swept_cells]}] [expr {"TIEHI" in [bias::swept_cells]}] \
        [expr {"TIEHI" in [liberty::logic_cells]}]
} -result {1 0 1}

test bias-8.1 {one job a condition, cell and input or static, and the study after them} -setup {
    set folder [scratch]
} -body {
    bias::makefile $folder/jobs.mk
    set text [read_text $folder/jobs.mk]
    set conditions [dict size [bias::project_conditions]]
    set jobs 0
    foreach cell [liberty::logic_cells] {
        if {[llength [cells::inputs $cell]]} {
            incr jobs [expr {[llength [cells::inputs $cell]] + 1}]
        }
    }
    list [expr {[regexp -all -line {^\ttclsh char/bias.tcl run } $text] == $conditions * $jobs}] \
        [regexp -line {^build/char/bias/compare.txt: build/char/bias/sweep.txt lib/\S+\.lib } $text] \
        [regexp -line {^BIAS := build/char/bias/compare.txt build/char/bias/trim.txt build/char/bias/plots/bias_delay_INVX1.svg } $text] \
        [string match "*\n" $text]
} -cleanup {
    file delete -force $folder
} -result {1 1 1 1}

cleanupTests
