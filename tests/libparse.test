#------------------------------------------------------------------------
# libparse.test  Liberty reader checks
#------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases liberty]
source $root/char/libparse.tcl

#------------------------------------------------------------------------
# Helpers
#------------------------------------------------------------------------

# message of a call that must fail; a call that returns is an error here
proc failure {script} {
    if {![catch {uplevel 1 $script} message]} {
        error "no failure from: $script"
    }
    return $message
}

# relative path of a case, so that messages compare alike on every machine
proc case {name} {
    global root cases
    return [string range [file join $cases $name] [string length $root/] end]
}

cd $root
set tree [libparse::read_file [case two_cells.lib]]

#------------------------------------------------------------------------
# Library header
#------------------------------------------------------------------------

test libparse-1.1 {library group, simple attributes without their quotes} -body {
    list [dict get $tree type] [dict get $tree name] [dict get $tree line] \
        [libparse::attribute $tree time_unit] [libparse::attribute $tree nom_voltage]
} -result {library case_two_cells 4 1ns 3.3}

test libparse-1.2 {complex attributes, repeated voltage_map kept in order} -body {
    list [libparse::complex $tree capacitive_load_unit] \
        [libparse::complex_all $tree voltage_map] \
        [libparse::complex $tree voltage_map]
} -result {{1 pf} {{VDD 3.3} {VSS 0.0} {VNB 0.0}} {VDD 3.3}}

test libparse-1.3 {operating conditions and template as child groups} -body {
    set conditions [lindex [libparse::groups $tree operating_conditions] 0]
    set template [lindex [libparse::groups $tree lu_table_template delay_3x2] 0]
    list [dict get $conditions name] [libparse::attribute $conditions temperature] \
        [libparse::attribute $template variable_2] [libparse::complex $template index_2]
} -result {tt 25 total_output_net_capacitance {{0.002, 0.02}}}

test libparse-1.4 {an attribute left out gives the default, or fails without one} -body {
    list [libparse::attribute $tree slew_derate_from_library 1.0] \
        [failure {libparse::attribute $tree slew_derate_from_library}]
} -result {1.0 {libparse: library (case_two_cells) on line 4 has no attribute 'slew_derate_from_library'}}

#------------------------------------------------------------------------
# Cells and pins
#------------------------------------------------------------------------

test libparse-2.1 {both cells, their pins and supply pins} -body {
    set inverter [libparse::cell $tree INVX1]
    set nand [libparse::cell $tree NAND2X1]
    list [libparse::cells $tree] [libparse::pins $inverter] [libparse::pg_pins $inverter] \
        [libparse::pins $nand] [libparse::pg_pins $nand] [dict get $nand line]
} -result {{INVX1 NAND2X1} {A Y} {VDD VSS VNB} {A B Y} {VDD VSS} 74}

test libparse-2.2 {pin and pg_pin attributes} -body {
    set inverter [libparse::cell $tree INVX1]
    set tub [lindex [libparse::groups $inverter pg_pin VNB] 0]
    set input [libparse::pin $inverter A]
    set output [libparse::pin $inverter Y]
    list [libparse::attribute $tub pg_type] [libparse::attribute $tub physical_connection] \
        [libparse::attribute $input capacitance] [libparse::attribute $input related_ground_pin] \
        [libparse::attribute $output function] [libparse::attribute [libparse::cell $tree NAND2X1] area]
} -result {pwell device_layer 0.0021 VSS !A 2.73}

test libparse-2.3 {an unknown cell or pin fails and names what there is} -body {
    list [failure {libparse::cell $tree NOR2X1}] \
        [failure {libparse::pin [libparse::cell $tree INVX1] B}]
} -result {{libparse: library (case_two_cells) on line 4 has no cell 'NOR2X1'; it has INVX1, NAND2X1} {libparse: cell (INVX1) on line 27 has no pin 'B'; it has A, Y}}

#------------------------------------------------------------------------
# Timing tables
#------------------------------------------------------------------------

test libparse-3.1 {one timing group per output, with its related pin} -body {
    set timings [libparse::timings [libparse::pin [libparse::cell $tree NAND2X1] Y]]
    set timing [lindex $timings 0]
    list [llength $timings] [libparse::attribute $timing related_pin] [libparse::attribute $timing when]
} -result {1 B A}

test libparse-3.2 {a table without indices takes both from its template} -body {
    set timing [lindex [libparse::timings [libparse::pin [libparse::cell $tree INVX1] Y]] 0]
    set table [libparse::table $timing cell_rise]
    list [dict get $table index_1] [dict get $table index_2] [dict get $table values] \
        [dict get $table variable_1]
} -result {{0.05 0.2 1.0} {0.002 0.02} {{0.011 0.052} {0.021 0.063} {0.061 0.104}} input_net_transition}

test libparse-3.3 {own index_1 over the template's, with the template's index_2} -body {
    set timing [lindex [libparse::timings [libparse::pin [libparse::cell $tree INVX1] Y]] 0]
    set table [libparse::table $timing cell_fall]
    list [dict get $table index_1] [dict get $table index_2] [lindex [dict get $table values] 2]
} -result {{0.1 0.4 2.0} {0.002 0.02} {0.055 0.088}}

test libparse-3.4 {own index_2 written over a continued line} -body {
    set timing [lindex [libparse::timings [libparse::pin [libparse::cell $tree NAND2X1] Y]] 0]
    set table [libparse::table $timing cell_rise]
    list [dict get $table index_1] [dict get $table index_2] [lindex [dict get $table values] 1]
} -result {{0.05 0.2 1.0} {0.001 0.01} {0.024 0.052}}

test libparse-3.5 {scalar table holds one value} -body {
    set power [lindex [libparse::groups [libparse::pin [libparse::cell $tree INVX1] Y] internal_power] 0]
    libparse::table $power rise_power
} -result {values 0.25}

test libparse-3.6 {a table the arc lacks fails} -body {
    set timing [lindex [libparse::timings [libparse::pin [libparse::cell $tree INVX1] Y]] 0]
    failure {libparse::table $timing rise_transition}
} -result {libparse: timing () on line 51 has no rise_transition table}

#------------------------------------------------------------------------
# Forms read from text
#------------------------------------------------------------------------

test libparse-4.1 {comments, continued strings and a group with several names} -body {
    set text "library (x) \{\n  /* one\n     two */ cell (C) \{\n    ff (IQ, IQN) \{ next_state : \"D\" ; \}\n    statetable (\"CLK D\", IQ) \{\n      table : \"L : - ,\\\n H : N\" ;\n    \}\n  \}\n\}\n"
    set cell [lindex [dict get [libparse::parse $text] groups] 0]
    lassign [dict get $cell groups] flop state
    list [dict get $cell line] [dict get $flop name] [dict get $flop arguments] \
        [dict get $state arguments] [libparse::attribute $state table]
} -result {3 {IQ, IQN} {IQ IQN} {{CLK D} IQ} {L : - , H : N}}

test libparse-4.2 {a semicolon left off at a line end passes, not inside a line} -body {
    set passes [libparse::parse "library (x) \{\n  a : 1\n  b (2, 3)\n  c : 4 ;\n\}\n"]
    list [dict get $passes attributes] [dict get $passes complex] \
        [failure {libparse::parse "library (x) \{\n  a : 1 b : 2 ;\n\}\n"}]
} -result {{a 1 c 4} {b {2 3}} {libparse: text line 2: 'a : 1' is followed by 'b', not ';'}}

test libparse-4.3 {an attribute repeated with the same value passes, with another fails} -body {
    set passes [libparse::parse "library (x) \{\n  a : 1 ;\n  a : 1 ;\n\}\n"]
    list [dict get $passes attributes] \
        [failure {libparse::parse "library (x) \{\n  a : 1 ;\n  a : 2 ;\n\}\n"}]
} -result {{a 1} {libparse: text line 3: attribute 'a' is '2' here but '1' on line 2}}

test libparse-4.4 {a table with four indices} -body {
    set text "library (x) \{\n  lu_table_template (t4) \{\n    variable_1 : input_noise_height ;\n    variable_2 : input_noise_width ;\n    variable_3 : total_output_net_capacitance ;\n    variable_4 : time ;\n  \}\n  vector (t4) \{\n    index_1 (\"1.3\") ;\n    index_2 (\"20\") ;\n    index_3 (\"0.001\") ;\n    index_4 (\"10, 11, 14\") ;\n    values (\"0.5, 0.8, 0.5\") ;\n  \}\n\}\n"
    set vector [lindex [dict get [libparse::parse $text] groups] 1]
    dict get $vector table values
} -result {{0.5 0.8 0.5}}

#------------------------------------------------------------------------
# Refused input
#------------------------------------------------------------------------

test libparse-5.1 {a missing file fails} -body {
    failure {libparse::read_file [case none.lib]}
} -result {libparse: tests/cases/liberty/none.lib is missing}

test libparse-5.2 {an unclosed group fails at the group left open} -body {
    failure {libparse::read_file [case unclosed_group.lib]}
} -result {libparse: tests/cases/liberty/unclosed_group.lib line 4: group library (case_unclosed) is not closed by the end of the file}

test libparse-5.3 {a brace too many fails at the text after it} -body {
    failure {libparse::read_file [case extra_brace.lib]}
} -result "libparse: tests/cases/liberty/extra_brace.lib line 12: 'cell' follows the end of group library (case_extra); a '\}' too many above?"

test libparse-5.4 {a table with a row too few fails} -body {
    failure {libparse::read_file [case short_rows.lib]}
} -result {libparse: tests/cases/liberty/short_rows.lib line 17: cell_rise (delay_3x2) values hold 2 rows where its indices ask for 3}

test libparse-5.5 {a table row with a number too many fails} -body {
    failure {libparse::read_file [case long_row.lib]}
} -result {libparse: tests/cases/liberty/long_row.lib line 17: cell_rise (delay_3x2) values row 2 holds 3 numbers where its indices ask for 2}

test libparse-5.6 {an attribute without its colon fails} -body {
    failure {libparse::read_file [case unknown_statement.lib]}
} -result {libparse: tests/cases/liberty/unknown_statement.lib line 8: 'direction' is followed by 'input', not ':' or '('}

test libparse-5.7 {unclosed string and comment, a stray backslash and an empty file fail} -body {
    list [failure {libparse::parse "library (x) \{\n  a : \"open ;\n\}\n"}] \
        [failure {libparse::parse "library (x) \{\n  /* open\n\}\n"}] \
        [failure {libparse::parse "library (x) \{\n  a : \\ 1 ;\n\}\n"}] \
        [failure {libparse::parse "\n/* only a comment */\n"}]
} -result {{libparse: text line 2: string is not closed} {libparse: text line 2: comment is not closed} {libparse: text line 2: a backslash that does not end the line} {libparse: text line 1: the file holds no library group}}

test libparse-5.8 {an undefined template, a number that is none and a top-level attribute fail} -body {
    list [failure {libparse::parse "library (x) \{\n  cell_rise (t) \{\n    values (\"1\") ;\n  \}\n\}\n"}] \
        [failure {libparse::parse "library (x) \{\n  cell_rise (scalar) \{\n    values (\"1x\") ;\n  \}\n\}\n"}] \
        [failure {libparse::parse "a : 1 ;\n"}]
} -result {{libparse: text line 2: cell_rise names the table template 't', which is not defined above it} {libparse: text line 3: row 1 of cell_rise (scalar) holds '1x', which is no number} {libparse: text line 1: the file must open with a group; found the attribute 'a'}}

test libparse-5.9 {a file cut off inside a statement fails} -body {
    failure {libparse::parse "library (x) \{\n  cell (C) \{\n    area :"}
} -result {libparse: text line 3: the file ends where the value of 'area' should follow}

#------------------------------------------------------------------------
# The kit's own Liberty
#------------------------------------------------------------------------

test libparse-6.1 {the kit's typical Liberty reads whole} -body {
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set path $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
    set kit [libparse::read_file $path]
    set inverter [libparse::cell $kit sg13g2_inv_1]
    set timing [lindex [libparse::timings [libparse::pin $inverter Y]] 0]
    set table [libparse::table $timing cell_rise]
    list [llength [libparse::cells $kit]] [libparse::complex $kit capacitive_load_unit] \
        [libparse::pins $inverter] [lindex [dict get $table values] 0 0] [llength [dict get $table index_2]]
} -result {84 {1 pf} {Y A} 0.0205647 7}

cleanupTests
