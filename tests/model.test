#------------------------------------------------------------------------
# model.test  Linear delay model and RC prediction checks
#------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases liberty]
set model_cases [file join $root tests cases model]
source $root/char/model.tcl

#------------------------------------------------------------------------
# Helpers
#------------------------------------------------------------------------

proc failure {script} {
    if {![catch {uplevel 1 $script} message]} {
        error "no failure from: $script"
    }
    return $message
}

# 1 when every value is within 1e-9 of its expectation, relative
proc near {values expected} {
    if {[llength $values] != [llength $expected]} {
        error "[llength $values] values against [llength $expected] expected"
    }
    foreach value $values want $expected {
        if {abs($value - $want) > 1e-9 * max(abs($want), 1e-300)} {
            return "$value is not $want"
        }
    }
    return 1
}

proc read_case {name} {
    global cases
    set channel [open [file join $cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# rows of model::arcs for one case, at 8100 and 18900 ohm um
proc case_rows {name} {
    global cases
    return [model::arcs [libparse::read_file [file join $cases $name]] {nmos 8100 pmos 18900}]
}

proc row {rows cell edge} {
    foreach row $rows {
        if {[dict get $row cell] eq $cell && [dict get $row edge] eq $edge} {
            return $row
        }
    }
    error "no $cell $edge row"
}

# {status stdout stderr} of one char/model.tcl run
proc run_model {args} {
    global root
    set status 0
    set errors ""
    if {[catch {exec [info nameofexecutable] $root/char/model.tcl {*}$args} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "char/model.tcl did not run: $output"
        }
        set status [lindex $code 2]
        set errors $output
        set output ""
    }
    return [list $status $output $errors]
}

set fit_rows [case_rows fit.lib]

#------------------------------------------------------------------------
# Fit at the slew of fanout of four
#------------------------------------------------------------------------

# INVX1 rows: rise 10 + C, 20 + 3 C, 40 + 5 C and fall 40 + 5 C, 15 + 2 C,
# 10 + C at slews 0.1, 0.5 and 2 ns. Its rise slew is 0.1 ns and its fall
# slew 0.5 ns everywhere. The arc is negative unate, so the rise delay is
# read at the fall slew (20 + 3 C) and the fall delay at the rise slew
# (40 + 5 C); the own edge would give 10 + C and 15 + 2 C.
test model-1.1 {the rise delay is read at the slew of the falling input} -body {
    set row [row $fit_rows INVX1 rise]
    near [list [dict get $row p] [dict get $row k] [dict get $row slew]] {20.0 3.0 500.0}
} -result 1

test model-1.2 {the fall delay is read at the slew of the rising input} -body {
    set row [row $fit_rows INVX1 fall]
    near [list [dict get $row p] [dict get $row k] [dict get $row slew]] {40.0 5.0 100.0}
} -result 1

# NAND2X1 rise from A: both slews 0.154 + 0.5 s + 10 C, at 4 x 2.4 fF
# 0.25 + 0.5 s with its fixed point at 0.5 ns, the middle row. Loads
# x = 1, 2, 3, 4 fF and times y = 10, 13, 15, 19 ps:
#   mean x = 2.5, mean y = 14.25
#   Sxx = 2.25 + 0.25 + 0.25 + 2.25 = 5
#   Sxy = (-1.5)(-4.25) + (-0.5)(-1.25) + (0.5)(0.75) + (1.5)(4.75) = 14.5
#   k = Sxy / Sxx = 2.9 ps/fF, p = 14.25 - 2.9 * 2.5 = 7.0 ps
test model-1.3 {least squares through a row off any line, at a slew that hangs on the load} -body {
    set row [row $fit_rows NAND2X1 rise]
    near [list [dict get $row p] [dict get $row k] [dict get $row slew] [dict get $row cin]] {7.0 2.9 500.0 2.4}
} -result 1

# AOI21X1 from C, 4 x 2.2 fF = 8.8 fF: rise slew -0.0026 + 0.2 s + 2 C and
# fall slew 0.2674 + 0.2 s + 2 C meet at 0.075 ns rising, 0.3 ns falling.
# Rise delay at 0.3 ns, halfway between rows 20 + 3 C and 15 + 2 C;
# fall delay at 0.075 ns, halfway between rows 40 + 5 C and 15 + 2 C.
test model-1.4 {slews between rows interpolate the delay rows} -body {
    set rise [row $fit_rows AOI21X1 rise]
    set fall [row $fit_rows AOI21X1 fall]
    near [list [dict get $rise p] [dict get $rise k] [dict get $rise slew] \
               [dict get $fall p] [dict get $fall k] [dict get $fall slew]] {17.5 2.5 300.0 27.5 3.5 75.0}
} -result 1

test model-1.5 {fit called directly, and its refusals} -body {
    list [near [model::fit {1 2 3 4} {10 13 15 19}] {7.0 2.9}] \
        [failure {model::fit {5} {12}}] \
        [failure {model::fit {1 3 2} {1 2 3}}]
} -result {1 {model: the load index has 1 entry; at least 2 are needed} {model: the load index is not rising at entry 3 (1, 3, 2)}}

# loads 1 and 10 fF, slews 10, 20 and 30 ps; both slews 10 + 0.5 s, so 20 ps
test model-1.6 {tables with the load first are turned before the fit} -body {
    set text "library (x) \{\n  time_unit : \"1ps\" ;\n  capacitive_load_unit (1, ff) ;\n  lu_table_template (load_first) \{\n    variable_1 : total_output_net_capacitance ;\n    variable_2 : input_net_transition ;\n    index_1 (\"1, 10\") ;\n    index_2 (\"10, 20, 30\") ;\n  \}\n  cell (INVX1) \{\n    pin (A) \{\n      capacitance : 2 ;\n    \}\n    pin (Y) \{\n      timing () \{\n        related_pin : A ;\n        timing_sense : negative_unate ;\n        cell_rise (load_first) \{\n          values (\"11, 23, 45\", \"12, 50, 90\") ;\n        \}\n        cell_fall (load_first) \{\n          values (\"11, 17, 45\", \"12, 35, 50\") ;\n        \}\n        rise_transition (load_first) \{\n          values (\"15, 20, 25\", \"15, 20, 25\") ;\n        \}\n        fall_transition (load_first) \{\n          values (\"15, 20, 25\", \"15, 20, 25\") ;\n        \}\n      \}\n    \}\n  \}\n\}\n"
    set rows [model::arcs [libparse::parse $text] {nmos 8100 pmos 18900}]
    set rise [row $rows INVX1 rise]
    set fall [row $rows INVX1 fall]
    near [list [dict get $rise p] [dict get $rise k] [dict get $fall p] [dict get $fall k] [dict get $rise slew]] \
        {20.0 3.0 15.0 2.0 20.0}
} -result 1

test model-1.7 {a positive unate arc reads each delay at its own edge's slew} -body {
    set text [regsub negative_unate [read_case fit.lib] positive_unate]
    set rows [model::arcs [libparse::parse $text] {nmos 8100 pmos 18900}]
    set rise [row $rows INVX1 rise]
    set fall [row $rows INVX1 fall]
    near [list [dict get $rise p] [dict get $rise k] [dict get $fall p] [dict get $fall k]] {10.0 1.0 15.0 2.0}
} -result 1

test model-1.8 {an arc that is not unate fails} -body {
    failure {model::arcs [libparse::parse [regsub negative_unate [read_case fit.lib] non_unate]] {}}
} -result {model: INVX1 pin Y from A has timing_sense 'non_unate'; the slew at fanout of four is found for unate arcs only}

# With the own edge AOI21X1 settles at -0.0026 + 2 x 0.0088 + 0.2 s, below
# the first slew of 0.05 ns.
test model-1.9 {a slew at fanout of four below the slew index fails} -body {
    failure {model::arcs [libparse::parse [string map {negative_unate positive_unate} [read_case fit.lib]]] {}}
} -result {model: the slew at fanout of four of AOI21X1 pin Y from C, rise_transition 0.025 lies outside the index (0.05, 0.1, 0.5, 2.0)}

test model-1.10 {four times the input capacitance beyond the load index fails} -body {
    failure {model::arcs [libparse::parse [string map {"capacitance : 0.002 ;" "capacitance : 0.006 ;"} [read_case fit.lib]]] {}}
} -result {model: the load of INVX1 pin Y from A rise_transition 0.024 lies outside the index (0.001, 0.005, 0.010, 0.020)}

# rise slew 1.5 - s of the fall slew and the other way round swing
# between 0.1 and 1.4 ns for ever
test model-1.11 {slews that never settle fail after 200 steps} -body {
    set text [read_case fit.lib]
    set text [string map [list \
        {"0.1, 0.1, 0.1, 0.1", "0.1, 0.1, 0.1, 0.1", "0.1, 0.1, 0.1, 0.1"} \
        {"1.4, 1.4, 1.4, 1.4", "1.0, 1.0, 1.0, 1.0", "-0.5, -0.5, -0.5, -0.5"} \
        {"0.5, 0.5, 0.5, 0.5", "0.5, 0.5, 0.5, 0.5", "0.5, 0.5, 0.5, 0.5"} \
        {"1.4, 1.4, 1.4, 1.4", "1.0, 1.0, 1.0, 1.0", "-0.5, -0.5, -0.5, -0.5"}] $text]
    failure {model::arcs [libparse::parse $text] {}}
} -result {model: the slew at fanout of four of INVX1 pin Y from A does not settle in 200 steps}

test model-1.12 {an arc without its fall_transition fails} -body {
    failure {model::arcs [libparse::parse [regsub {fall_transition} [read_case fit.lib] fall_power]] {}}
} -match glob -result {model: INVX1 pin Y from A fall_transition: timing () on line * has no fall_transition table}

test model-1.13 {interpolation reaches the ends of an index and no further} -body {
    set found {}
    foreach x {0.1 0.3 1.25 2.0} {
        lappend found {*}[model::locate {0.1 0.5 2.0} $x x]
    }
    list [near $found {0 0.0 0 0.5 1 0.5 1 1.0}] \
        [failure {model::locate {0.1 0.5 2.0} 0.0999999 x}] [failure {model::locate {0.1 0.5 2.0} 2.0000001 x}]
} -result {1 {model: x 0.0999999 lies outside the index (0.1, 0.5, 2.0)} {model: x 2.0000001 lies outside the index (0.1, 0.5, 2.0)}}

#------------------------------------------------------------------------
# RC prediction
#------------------------------------------------------------------------

# R = 10 kohm, C_in = 2 fF, C_L = 10 fF:
#   3 R C = R C_in = 20 ps, R C_L = 100 ps, t = 120 ps * ln 2 = 83.17766 ps
test model-2.1 {RC delay at one point} -body {
    near [expr {[model::rc_delay 10000.0 2e-15 10e-15] / 1e-12}] 83.17766166719343
} -result 1

# 8100 ohm um over one 0.81 um NMOS, or over two series pairs of 1.62 um,
# is 10 kohm; 18900 ohm um over 1.89 um PMOS is 10 kohm too. The PMOS
# pair of NAND2X1 gives 5 kohm, and the C fingers of AOI21X1 over an A
# pair 3.333 + 5 kohm.
test model-2.2 {driving stacks of the X1 cells from their drawn fingers} -body {
    set per_um {nmos 8100 pmos 18900}
    set found {}
    foreach cell {INVX1 NAND2X1 AOI21X1} {
        foreach edge {fall rise} {
            lappend found [model::drive_resistance $cell $edge $per_um]
        }
    }
    near $found {10000 10000 10000 5000 10000 8333.333333333334}
} -result 1

# INVX1 fall in fit.lib: R = 10 kohm, C_in = 2 fF, largest C_L = 20 fF:
#   at 0 fF 20 ps * ln 2 = 13.86294 ps, at 20 fF 220 ps * ln 2 = 152.49238 ps
# The fall row at the rise slew of 0.1 ns holds 140 ps at 20 fF.
test model-2.3 {RC prediction of an arc at no load and the largest load} -body {
    set row [row $fit_rows INVX1 fall]
    near [list [dict get $row rc_zero] [dict get $row rc_max] [dict get $row load_max] [dict get $row liberty_max]] \
        {13.862943611198906 152.49237972318797 20.0 140.0}
} -result 1

test model-2.4 {a cell outside the stack table and an unknown edge fail} -body {
    list [failure {model::drive_resistance NAND3X1 rise {nmos 8100 pmos 18900}}] \
        [failure {model::drive_resistance INVX1 up {nmos 8100 pmos 18900}}]
} -result {{model: cell NAND3X1 has no driving stack in the model's table} {model: edge 'up'; edges are rise and fall}}

# NAND2X2 at twice the fingers of NAND2X1, INVX1L10 at those of INVX1
test model-2.5 {the variant cells halve or keep the stacks of their base cells} -body {
    set per_um {nmos 8100 pmos 18900}
    set found {}
    foreach cell {NAND2X2 INVX1L10} {
        foreach edge {fall rise} {
            lappend found [model::drive_resistance $cell $edge $per_um]
        }
    }
    near $found {5000 2500 10000 10000}
} -result 1

#------------------------------------------------------------------------
# Resistance file
#------------------------------------------------------------------------

test model-3.1 {resistance study tables by corner and method} -body {
    set resistances [model::read_resistance [file join $cases resistance.txt]]
    list [model::per_um $resistances tt] [model::per_um $resistances ss] \
        [model::per_um $resistances tt step]
} -result {{nmos 8100.0 pmos 18900.0} {nmos 11340.0 pmos 26460.0} {nmos 7600.0 pmos 17500.0}}

test model-3.2 {one resistance a line reads the same} -body {
    set resistances [model::read_resistance [file join $cases resistance_lines.txt]]
    list [model::per_um $resistances tt] [model::per_um $resistances tt step]
} -result {{nmos 8100 pmos 18900} {nmos 7600 pmos 17500}}

test model-3.3 {an unknown corner or method fails} -body {
    set resistances [model::read_resistance [file join $cases resistance.txt]]
    list [failure {model::per_um $resistances ff}] [failure {model::per_um $resistances ss step}]
} -result {{model: no resistance for corner 'ff'; corners are tt, ss} {model: no step resistance for nmos at corner 'ss'}}

test model-3.4 {a disagreeing table, a short line, a foreign unit and a missing file fail} -body {
    list [string match "*resistance_conflict.txt line 10: tt pmos dc is 19900.0 here but 18900.0 above" \
              [failure {model::read_resistance [file join $cases resistance_conflict.txt]}]] \
         [string match "*resistance_short_line.txt line 6: *" \
              [failure {model::read_resistance [file join $cases resistance_short_line.txt]}]] \
         [string match "*resistance_kohm.txt line 5: unit 'kohm_um'; only ohm_um is read" \
              [failure {model::read_resistance [file join $cases resistance_kohm.txt]}]] \
         [string match "model: resistance file * is missing" \
              [failure {model::read_resistance [file join $cases none.txt]}]]
} -result {1 1 1 1}

#------------------------------------------------------------------------
# Refused Liberty
#------------------------------------------------------------------------

test model-4.1 {a table with one load fails} -body {
    failure {case_rows one_load.lib}
} -result {model: the load index of INVX1 pin Y cell_rise has 1 entry; at least 2 are needed}

test model-4.2 {an arc without its cell_fall fails} -body {
    failure {case_rows no_cell_fall.lib}
} -result {model: INVX1 pin Y cell_fall: timing () on line 21 has no cell_fall table}

test model-4.3 {a load index that turns back fails} -body {
    failure {case_rows falling_load.lib}
} -result {model: the load index of INVX1 pin Y cell_rise is not rising at entry 3 (0.001, 0.020, 0.010)}

test model-4.4 {a Liberty without units fails} -body {
    failure {model::arcs [libparse::parse "library (x) \{\n  cell (INVX1) \{ \}\n\}\n"] {nmos 1 pmos 1}}
} -result {model: time_unit '' cannot be read}

#------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------

test model-5.1 {one aligned row per arc and edge} -body {
    lassign [run_model [file join $cases fit.lib] [file join $cases resistance.txt] tt] status output
    set lines [split $output \n]
    list $status [llength $lines] [lindex $lines 0] [regexp -inline -all {\S+} [lindex $lines 1]]
} -result {0 7 {cell     pin  related  edge  when     slew/ps    p/ps  k/(ps/fF)  CLmax/fF  RC(0)/ps  RC(CLmax)/ps  Liberty(CLmax)/ps} {INVX1 Y A rise - 500.0 20.000 3.0000 20.000 13.863 152.492 80.000}}

test model-5.2 {every line of the report ends in the same column} -body {
    lassign [run_model [file join $cases fit.lib] [file join $cases resistance.txt] tt] status output
    set ends {}
    foreach line [split $output \n] {
        lappend ends [string length $line]
    }
    llength [lsort -unique $ends]
} -result 1

test model-5.3 {one load, a missing cell_fall, a bad corner and a missing file exit non-zero} -body {
    set results {}
    foreach arguments [list \
            [list [file join $cases one_load.lib] [file join $cases resistance.txt] tt] \
            [list [file join $cases no_cell_fall.lib] [file join $cases resistance.txt] tt] \
            [list [file join $cases fit.lib] [file join $cases resistance.txt] ff] \
            [list [file join $cases none.lib] [file join $cases resistance.txt] tt] \
            [list [file join $cases fit.lib]]] {
        lassign [run_model {*}$arguments] status output errors
        lappend results [list $status [string length $output] [regexp {^(model|libparse): } $errors]]
    }
    set results
} -result {{1 0 1} {1 0 1} {1 0 1} {1 0 1} {1 0 1}}

#------------------------------------------------------------------------
# Fanout-of-four check
#------------------------------------------------------------------------

# inv.lib gives p + 4 k C_in = (85 + 60) / 2 = 72.5 ps, within 10 % of
# 65.909 to 80.556 ps.
test model-6.1 {the model 9.8 % above the measured delay passes} -body {
    lassign [run_model fo4check $model_cases/inv.lib $model_cases/fo4_above_inside.txt] status output
    list $status [regexp -all -inline {\d+\.\d+} $output]
} -result {0 {5.000 72.5 66.0 1.098}}

test model-6.2 {the model 10.2 % above fails} -body {
    lassign [run_model fo4check $model_cases/inv.lib $model_cases/fo4_above_past.txt] status output errors
    list $status [string match "*ratio*1.102\nmodel: p + 4 k C_in is 1.102 times the measured fanout of four, beyond 10 %" $errors]
} -result {1 1}

test model-6.3 {the model 9.9 % below passes} -body {
    lassign [run_model fo4check $model_cases/inv.lib $model_cases/fo4_below_inside.txt] status output
    list $status [lindex [split $output \n] end]
} -result {0 {ratio                                     0.901}}

test model-6.4 {the model 10.05 % below fails} -body {
    lassign [run_model fo4check $model_cases/inv.lib $model_cases/fo4_below_past.txt] status output errors
    list $status [lindex [split $errors \n] end]
} -result {1 {model: p + 4 k C_in is 0.900 times the measured fanout of four, beyond 10 %}}

test model-6.5 {the comparison called directly} -body {
    set compared [model::fo4_compare [libparse::read_file $model_cases/inv.lib] \
        [fo4::read $model_cases/fo4_above_inside.txt]]
    near [dict values $compared] [list 72.5 66.0 [expr {72.5 / 66.0}] 5.0]
} -result 1

test model-6.6 {a missing or garbled fo4 file, a Liberty without pin A capacitance and a foreign corner fail} -body {
    set results {}
    foreach {liberty fo4} {
        inv.lib         none.txt
        inv.lib         fo4_garbled.txt
        inv_no_cap.lib  fo4_above_inside.txt
        inv.lib         fo4_ss.txt
        none.lib        fo4_above_inside.txt
    } {
        lassign [run_model fo4check $model_cases/$liberty $model_cases/$fo4] status output errors
        lappend results [list $status $output [lindex [split $errors \n] end]]
    }
    join $results \n
} -match glob -result {1 {} {fo4: fanout-of-four file */none.txt is missing}
1 {} {fo4: fanout-of-four file */fo4_garbled.txt line 5: 'INVX1 * 71.0' is not 'cell volts corner *'}
1 {} {model: INVX1 pin A has no capacitance}
1 {} {model: the fanout-of-four row of INVX1 is at ss, the Liberty file at tt}
1 {} {libparse: */none.lib is missing}}

test model-6.7 {fo4check takes exactly two files} -body {
    lassign [run_model fo4check $model_cases/inv.lib] status output errors
    list $status $errors
} -result {1 {model: usage: tclsh char/model.tcl fo4check LIBERTY FO4_FILE}}

cleanupTests
