#------------------------------------------------------------------------
# datasheet.test  Datasheet readers, table writer and whole runs
#------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases datasheet]
source $root/char/datasheet.tcl

# The case tree holds these six cells, whatever the project's list says.
set ::cell_list {
    INVX1   "!A"           {A Y VDD VNB VSS}       1  inverter  0.1  yes
    NAND2X1 "!(A & B)"     {A B Y VDD VNB VSS}     1  nand      0.1  yes
    AOI21X1 "!(A & B | C)" {A B C Y VDD VNB VSS}   1  aoi21     0.1  yes
    TAPBB   ""             {VDD VNB VSS}           1  tap       0.1  yes
    FILL    ""             {VDD VNB VSS}           1  fill      0.1  yes
    ENDCAP  ""             {VDD VNB VSS}           1  endcap    0.1  yes
    INVX2   "!A"           {A Y VDD VNB VSS}       2  inverter  0.2  no
}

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

proc read_binary {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    return $data
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc scratch {} {
    return [exec mktemp -d -t tub-smith-datasheet.XXXXXX]
}

# git in a case tree, under a name of the tests' own
proc git_run {tree args} {
    exec git -C $tree -c user.name=tub-smith-tests -c user.email=tests@tub-smith.invalid \
        -c init.defaultBranch=main {*}$args 2>@1
}

# A project tree from the cases. edit runs with tree set, before the
# report takes the hashes of the files it judged.
proc case_tree {{edit {}}} {
    global cases
    set tree [scratch]
    foreach {case target} {
        signoff.toml    signoff/tub-smith.toml
        pending.txt     signoff/pending
        tt.lib          lib/tt.lib
        ss.lib          lib/ss.lib
        resistance.txt  build/char/resistance/resistance.txt
        idsat.txt       build/char/resistance/idsat.txt
        fo4_good.txt    build/char/fo4/fo4.txt
        cells.lef       build/abstract/tubsmith.lef
        values.csv      build/signoff/tub-smith/spec/values.csv
        tub_tt.txt      build/signoff/tub-smith/spec/tub/tt/command.log
        tub_ss.txt      build/signoff/tub-smith/spec/tub/ss/command.log
        block_flow_report.txt  build/block/flow_report.txt
        block_tiecheck.txt     build/block/tiecheck_routed.txt
        block_sta.txt          build/block/sta.txt
        block_routed.png       build/block/routed.png
    } {
        file mkdir [file dirname [file join $tree $target]]
        file copy [file join $cases $case] [file join $tree $target]
    }
    file mkdir $tree/build/mag
    foreach cell {NAND2X1 AOI21X1 TAPBB FILL ENDCAP} {
        file copy $cases/inside.mag $tree/build/mag/$cell.mag
    }
    file copy $cases/outside.mag $tree/build/mag/INVX1.mag

    # the bias of each Liberty, and the corners of the limits file
    foreach corner {tt ss} {
        write_file $tree/lib/$corner.lib [string map {"  operating_conditions" "  voltage_map (VNB, 0.0) ;\n  operating_conditions"} \
            [read_text $tree/lib/$corner.lib]]
    }
    write_file $tree/signoff/limits.toml [join {
        {[[corner]]} {name = "tt"} {process = "tt"} {vdd = 3.3} {temp = 25} {params = {vnb = 0.0}} ""
        {[[corner]]} {name = "ss"} {process = "ss"} {vdd = 3.0} {temp = 125} {params = {vnb = 0.0}} ""
    } \n]

    apply [list tree $edit] $tree
    bias_case $tree

    # every Liberty of the configuration is an input of the run
    set hashes {}
    foreach {placeholder file} {1 lib/tt.lib 2 lib/ss.lib 3 build/abstract/tubsmith.lef} {
        lappend hashes [string repeat $placeholder 64] [sha2::sha256 -hex -filename $tree/$file]
    }
    set more {}
    foreach {corner file} [corners::libraries $tree/signoff/tub-smith.toml] {
        if {$file ni {lib/tt.lib lib/ss.lib}} {
            append more "\"$file\": \"[sha2::sha256 -hex -filename $tree/$file]\",\n    "
        }
    }
    lappend hashes {"build/abstract/tubsmith.lef"} "$more\"build/abstract/tubsmith.lef\""
    write_file $tree/build/signoff/tub-smith/report.json [string map $hashes [read_text $cases/good.json]]
    return $tree
}

# A bias study that agrees with the corners of a case tree: delay
# 200 - 20 VNB (fall) and 210 + 2 VNB (rise) ps, leakage 0.03 + 0.03
# exp(12.3 VNB) pW with the NMOS off and 0.6 pW from VDD with the PMOS
# off, VNB current VNB pA above 0 V and -0.001 pA below, the Liberty
# equal to the sweep at every point, and a case picture for every plot.
proc bias_case {tree} {
    global root
    set values [datasheet::corner_values $tree signoff/tub-smith.toml]
    set conditions [bias::conditions $values]
    set cells [liberty::logic_cells]
    set lines [list "slew_ns    0.2" "load_ff    25"]
    dict for {name entry} $conditions {
        lappend lines "condition  $name [dict get $entry process] [dict get $entry vdd] [dict get $entry temp]"
    }
    dict for {name entry} $conditions {
        foreach cell $cells {
            set function [cells::field $cell function]
            foreach pin [cells::inputs $cell] {
                foreach edge {rise fall} {
                    foreach point [bias::points] {
                        lappend lines [bias::delay_line $name $cell $pin $edge $point \
                            [expr {$edge eq "rise" ? 210 + 2 * $point : 200 - 20 * $point}] -]
                    }
                }
            }
            foreach levels [logic::states [cells::inputs $cell]] {
                set state [bias::state_name $levels]
                set off [bias::off_network $cell $state]
                foreach point [bias::points] {
                    set current [expr {$point > 0 ? $point : -0.001}]
                    lappend lines [bias::state_line leakage $name $cell $state $point \
                        [expr {$off eq "NMOS" ? 0.03 + 0.03 * exp(12.3 * $point) : 0.6 + $point * $current}]] \
                        [bias::state_line current $name $cell $state $point $current]
                }
            }
        }
    }
    write_file $tree/build/char/bias/sweep.txt "[join $lines \n]\n"

    set sweep [bias::read_sweep $tree/build/char/bias/sweep.txt]
    set rows {}
    foreach {corner file} [corners::libraries $tree/signoff/tub-smith.toml] {
        set condition [bias::condition_name [dict get $values $corner]]
        set vnb [bias::point [dict get $values $corner vnb]]
        foreach cell $cells {
            foreach quantity {delay leakage} limit [list $bias::delay_limit $bias::leakage_limit] {
                foreach name [bias::names $sweep $quantity $condition $cell] {
                    set value [bias::value $sweep $quantity $condition $cell $name $vnb]
                    lappend rows [bias::row $corner $condition $vnb $cell $quantity $name $value $value $limit]
                }
            }
        }
    }
    write_file $tree/build/char/bias/compare.txt "[bias::report $rows]\n"
    foreach name [bias::plot_names $cells] {
        file mkdir $tree/build/char/bias/plots
        file copy -force $root/tests/cases/bias/plot.svg $tree/build/char/bias/plots/$name
    }
}

# More corners, each cloned from the Liberty, values, tub log and
# resistance of a base corner at its own supply, temperature and bias.
# entries: {name base process vdd temp vnb ...}
proc add_corners {tree entries} {
    foreach {name base process vdd temp vnb} $entries {
        set text [read_text $tree/lib/$base.lib]
        regsub {voltage : [0-9.]+ ;} $text "voltage : $vdd ;" text
        regsub {temperature : -?[0-9.]+ ;} $text "temperature : $temp ;" text
        write_file $tree/lib/$name.lib [string map [list "($base)" "($name)" ": $base ;" ": $name ;" \
            "(VNB, 0.0)" "(VNB, $vnb)"] $text]

        set channel [open $tree/signoff/tub-smith.toml a]
        puts $channel [join [list "" {[[corner]]} "name = \"$name\"" "process = \"$process\"" "vdd = $vdd" \
            "temp = $temp" "params = {vnb = $vnb}" "lib = \[\"lib/$name.lib\"\]"] \n]
        close $channel

        set lines [split [read_text $tree/build/signoff/tub-smith/spec/values.csv] \n]
        foreach line $lines {
            if {[regexp "^(\\w+),$base,(.*)\$" $line -> row rest]} {
                lappend lines "$row,$name,$rest"
            }
        }
        write_file $tree/build/signoff/tub-smith/spec/values.csv [join [lsearch -all -inline -not -exact $lines ""] \n]\n

        file mkdir $tree/build/signoff/tub-smith/spec/tub/$name
        file copy $tree/build/signoff/tub-smith/spec/tub/$base/command.log $tree/build/signoff/tub-smith/spec/tub/$name/

        set lines [split [string trimright [read_text $tree/build/char/resistance/resistance.txt]] \n]
        foreach line $lines {
            if {[regexp "^$base\\s+(.*)\$" $line -> rest]} {
                lappend lines [format "%-10s %s" $name $rest]
            }
        }
        write_file $tree/build/char/resistance/resistance.txt [join $lines \n]\n
    }
}

# a case file with some text replaced, in its own scratch folder
proc changed_case {case changes} {
    global cases
    set path [file join [scratch] $case]
    write_file $path [string map $changes [read_text [file join $cases $case]]]
    return $path
}

proc case_sources {tree} {
    global cases
    return [datasheet::sources $tree $cases/kit.lef]
}

# blocks of a text between blank lines
proc blocks {text} {
    set found {}
    set block {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            if {[llength $block] > 0} {
                lappend found $block
            }
            set block {}
        } else {
            lappend block $line
        }
    }
    if {[llength $block] > 0} {
        lappend found $block
    }
    return $found
}

proc is_rule {line} {
    return [regexp {^=+(  +=+)+$} $line]
}

# "" when every line keeps its entries inside the columns of the rule,
# else the first line that crosses a gap
proc table_problem {block} {
    set rule [lindex $block 0]
    if {[lindex $block end] ne $rule || [lindex $block 2] ne $rule} {
        return "rules differ"
    }
    set spans [regexp -all -indices -inline {=+} $rule]
    foreach line $block {
        if {[is_rule $line]} {
            if {$line ne $rule} {
                return "rule '$line'"
            }
            continue
        }
        for {set column 0} {$column < [llength $spans] - 1} {incr column} {
            set first [expr {[lindex $spans $column 1] + 1}]
            set last [expr {[lindex $spans $column+1 0] - 1}]
            if {[string trim [string range $line $first $last]] ne ""} {
                return $line
            }
        }
    }
    return ""
}

# every table of a datasheet, each with the block before it
proc tables {text} {
    set found {}
    set before {}
    foreach block [blocks $text] {
        if {[is_rule [lindex $block 0]]} {
            lappend found [list $before $block]
        }
        set before $block
    }
    return $found
}

#------------------------------------------------------------------------
# Sign-off report
#------------------------------------------------------------------------

test datasheet-1.1 {a good report is read with its checks} -body {
    set report [datasheet::read_report $cases/good.json]
    list [dict get $report verdict] [dict get $report version] [dict keys [dict get $report checks]] \
        [llength [dict get $report checks spec items]]
} -result {OPEN 1.6c {drc spec} 2}

test datasheet-1.2 {a report without its verdict fails naming the key} -body {
    failure {datasheet::read_report $cases/no_verdict.json}
} -match glob -result "datasheet: sign-off report */no_verdict.json has no key 'verdict'"

test datasheet-1.3 {a report cut short fails} -body {
    failure {datasheet::read_report $cases/garbled.json}
} -match glob -result "datasheet: sign-off report */garbled.json is not one JSON object"

test datasheet-1.4 {a report that is no JSON fails with the reader's complaint} -body {
    failure {datasheet::read_report $cases/broken.json}
} -match glob -result "datasheet: sign-off report */broken.json is not JSON: unexpected token*"

test datasheet-1.5 {a partial run makes no datasheet} -body {
    failure {datasheet::read_report $cases/partial.json}
} -match glob -result "datasheet: sign-off report */partial.json has the verdict 'PARTIAL'; *"

test datasheet-1.6 {a missing report fails naming it} -body {
    failure {datasheet::read_report $cases/none.json}
} -match glob -result "datasheet: sign-off report */none.json is missing"

test datasheet-1.7 {a check without items fails} -setup {
    set folder [scratch]
} -body {
    write_file $folder/report.json [string map {{"items": [} {"cases": [}} [read_text $cases/good.json]]
    failure {datasheet::read_report $folder/report.json}
} -cleanup {
    file delete -force $folder
} -match glob -result "datasheet: sign-off report */report.json: check 'drc' has no 'items'"

#------------------------------------------------------------------------
# Fanout of four
#------------------------------------------------------------------------

test datasheet-2.1 {both inverters are read with their slews} -body {
    set fo4 [fo4::read $cases/fo4_good.txt]
    list [dict keys $fo4] [dict get $fo4 INVX1 mean] [dict get $fo4 sg13g2_inv_1 volts] \
        [dict get $fo4 sg13g2_inv_1 corner] [dict get $fo4 INVX1 rise_slew_out]
} -result {{INVX1 sg13g2_inv_1} 205.0 1.20 tt 203.0}

test datasheet-2.2 {a row cut short fails naming its line} -body {
    failure {fo4::read $cases/fo4_garbled.txt}
} -match glob -result "fo4: fanout-of-four file */fo4_garbled.txt line 5: 'INVX1 * 210.0' is not 'cell volts corner fall rise mean *'"

test datasheet-2.3 {a mean that is not that of its delays fails} -body {
    failure {fo4::read $cases/fo4_mean.txt}
} -match glob -result "fo4: fanout-of-four file */fo4_mean.txt line 5: mean 250.0 is not that of 200.0 and 210.0"

test datasheet-2.4 {a missing file fails naming it} -body {
    failure {fo4::read $cases/none.txt}
} -match glob -result "fo4: fanout-of-four file */none.txt is missing"

#------------------------------------------------------------------------
# Layout views
#------------------------------------------------------------------------

test datasheet-3.1 {the outside_condition property marks a cell outside} -body {
    list [datasheet::read_mag $cases/inside.mag] [datasheet::read_mag $cases/outside.mag]
} -result {inside outside}

test datasheet-3.2 {a view cut short fails} -body {
    failure {datasheet::read_mag $cases/cut.mag}
} -match glob -result "datasheet: Magic view */cut.mag is not a whole .mag file"

test datasheet-3.3 {a missing view fails naming it} -body {
    failure {datasheet::read_mag $cases/none.mag}
} -match glob -result "datasheet: Magic view */none.mag is missing"

test datasheet-3.4 {macro sizes, and no site taken for a macro} -body {
    set cells [lefsize::read $cases/cells.lef]
    set kit [lefsize::read $cases/kit.lef "kit's LEF"]
    list [dict keys $cells] [dict get $cells AOI21X1] [lsort [dict keys $kit]] [dict get $kit sg13g2_inv_1]
} -result {{INVX1 NAND2X1 AOI21X1 TAPBB FILL ENDCAP} {width 6.500 height 5.460} {sg13g2_a21oi_1 sg13g2_inv_1 sg13g2_nand2_1} {width 1.44 height 3.78}}

test datasheet-3.5 {a macro without SIZE, or never closed, fails} -body {
    list [failure {lefsize::read $cases/nosize.lef}] [failure {lefsize::read $cases/open.lef}]
} -match glob -result {{LEF */nosize.lef: MACRO INVX1 has no SIZE} {LEF */open.lef: MACRO INVX1 is not closed}}

#------------------------------------------------------------------------
# Saturation current, pending list, configuration
#------------------------------------------------------------------------

test datasheet-4.1 {the check point is read with its condition} -body {
    set idsat [datasheet::read_idsat $cases/idsat.txt]
    list [dict get $idsat condition] [lindex [dict get $idsat rows] 1]
} -result {{|VGS| = |VDS| = 3.3 V, 27 C, tt} {IDSPHV04 pmos 10.00 0.40 -235.0 -240 -290 -190 inside}}

test datasheet-4.2 {a verdict that its figures contradict fails} -body {
    failure {datasheet::read_idsat $cases/idsat_verdict.txt}
} -match glob -result "datasheet: saturation current file */idsat_verdict.txt line 8: -180.0 against -290 to -190 is outside, not inside"

test datasheet-4.3 {pending rows, and which are the run's own} -body {
    set rows [datasheet::read_pending $cases/pending.txt]
    list [llength $rows] [lmap row $rows {datasheet::signoff_key [lindex $row 0] tub-smith}] \
        [datasheet::signoff_key tub-*:lvs tub-smith] [datasheet::signoff_key tub-smith-dense:drc tub-smith]
} -result {5 {1 1 0 0 0} 1 1}

test datasheet-4.4 {the corners and their Liberty files come from the configuration} -body {
    corners::libraries $cases/signoff.toml
} -result {tt lib/tt.lib ss lib/ss.lib}

test datasheet-4.5 {a corner with two Liberty files fails} -setup {
    set folder [scratch]
} -body {
    write_file $folder/signoff.toml "\[\[corner\]\]\nname = \"tt\"\nlib  = \[\"a.lib\", \"b.lib\"\]\n"
    failure {corners::libraries $folder/signoff.toml}
} -cleanup {
    file delete -force $folder
} -match glob -result "corners: corner tt of */signoff.toml names 2 Liberty files, not one"

#------------------------------------------------------------------------
# Specification values and bench logs
#------------------------------------------------------------------------

test datasheet-8.1 {specification values by row and place} -body {
    set values [datasheet::read_values $cases/values.csv]
    list [datasheet::value $values INVX1_nml ss] [datasheet::value $values INVX1_vm_sigma tt] \
        [datasheet::value $values ENDCAP_leakage ss]
} -result {1.0701456429541667 0.00656029385442944 47.32}

test datasheet-8.2 {a row the run did not measure fails} -body {
    failure {datasheet::value [datasheet::read_values $cases/values.csv] NOR2X1_nml tt}
} -result {datasheet: the run measured no row NOR2X1_nml}

test datasheet-8.3 {a place the row was not measured at fails} -body {
    failure {datasheet::value [datasheet::read_values $cases/values.csv] INVX1_nml ff}
} -result {datasheet: row INVX1_nml has no value at ff}

test datasheet-8.4 {a values file without its column line, or with a bad line, fails} -setup {
    set folder [scratch]
} -body {
    write_file $folder/heads.csv "INVX1_nml,tt,1.0,V,layout\n"
    write_file $folder/line.csv "row,where,value,unit,netlist\nINVX1_nml;tt;1.0\n"
    write_file $folder/number.csv "row,where,value,unit,netlist\nINVX1_nml,tt,abc,V,layout\n"
    list [string match "*does not begin with the columns*" [failure {datasheet::read_values $folder/heads.csv}]] \
        [string match "*line 2 cannot be read*" [failure {datasheet::read_values $folder/line.csv}]] \
        [string match "datasheet: *abc*" [failure {datasheet::read_values $folder/number.csv}]]
} -cleanup {
    file delete -force $folder
} -result {1 1 1}

test datasheet-8.5 {bench figures are read from its log} -body {
    set log [datasheet::read_bench_log $cases/tub_tt.txt]
    list [dict get $log bounce] [dict get $log tub_current_fbb]
} -result {0.2335 0.3163}

#------------------------------------------------------------------------
# Routed block
#------------------------------------------------------------------------

set block_cells {INVX1 NAND2X1 AOI21X1 TAPBB FILL ENDCAP}

test datasheet-10.1 {the flow report is read as printed, and keys it does not need are passed over} -body {
    set flow [datasheet::read_flow $cases/block_flow_report.txt $block_cells]
    list [dict get $flow design] [dict get $flow core_um] [dict get $flow utilisation] \
        [dict get $flow by_cell] [dict get $flow violations] [dict get $flow times] \
        [dict exists $flow vnb_stripes_metal3]
} -result {vote {24.00 x 21.84} 0.302 {INVX1 3 NAND2X1 4 AOI21X1 1 TAPBB 4 FILL 94 ENDCAP 8} {3 0} {read 0.0 {floorplan and place} 0.4 {global route} 0.1 {detailed route} 1.25 fill 0.0} 0}

test datasheet-10.2 {a flow report without a key the section needs fails naming the file and the key} -setup {
    set path [changed_case block_flow_report.txt {wire_length_um vnb_stripes_metal4}]
} -body {
    list [failure {datasheet::read_flow $path $block_cells}] \
        [failure {datasheet::read_flow $cases/block_flow_report.txt {INVX1 NAND2X1 AOI21X1 TAPBB FILL ENDCAP INVX2}}]
} -cleanup {
    file delete -force [file dirname $path]
} -match glob -result {{datasheet: flow report */block_flow_report.txt has no wire_length_um} {datasheet: flow report */block_flow_report.txt has no instances_INVX2}}

test datasheet-10.3 {a garbled number, count or size fails naming the line} -setup {
    set number [changed_case block_flow_report.txt {524.16 524,16}]
    set nan [changed_case block_flow_report.txt {"time_fill_s                0.0" "time_fill_s                NaN"}]
    set count [changed_case block_flow_report.txt {"vias                       96" "vias                       96.5"}]
    set size [changed_case block_flow_report.txt {"24.00 x 21.84" "24.00 by 21.84"}]
} -body {
    list [failure {datasheet::read_flow $number $block_cells}] [failure {datasheet::read_flow $count $block_cells}] \
        [failure {datasheet::read_flow $size $block_cells}] [failure {datasheet::read_flow $nan $block_cells}]
} -cleanup {
    file delete -force [file dirname $number] [file dirname $count] [file dirname $size] [file dirname $nan]
} -match glob -result {{datasheet: flow report */block_flow_report.txt line 8: core_area_um2 '524,16' is not a number of 0 or more} {datasheet: flow report */block_flow_report.txt line 22: vias '96.5' is not a count} {datasheet: flow report */block_flow_report.txt line 9: core_um '24.00 by 21.84' is not a size W x H} {datasheet: flow report */block_flow_report.txt line 29: time_fill_s 'NaN' is not a number of 0 or more}}

test datasheet-10.4 {instances that do not add up to the total fail} -setup {
    set path [changed_case block_flow_report.txt {"instances                  114" "instances                  115"}]
} -body {
    failure {datasheet::read_flow $path $block_cells}
} -cleanup {
    file delete -force [file dirname $path]
} -match glob -result {datasheet: flow report */block_flow_report.txt: the library's cells add up to 114 instances, not the 115 it gives}

test datasheet-10.5 {one violation left after the last iteration fails} -setup {
    set path [changed_case block_flow_report.txt {"drt_violations_1           0" "drt_violations_1           1"}]
} -body {
    failure {datasheet::read_flow $path $block_cells}
} -cleanup {
    file delete -force [file dirname $path]
} -match glob -result {datasheet: flow report */block_flow_report.txt: detailed routing ended with 1 violations after iteration 1}

test datasheet-10.6 {a missing iteration, a key given twice or a key without a value fails} -setup {
    set skipped [changed_case block_flow_report.txt {drt_violations_1 drt_violations_2}]
    set twice [changed_case block_flow_report.txt {"vias " "wire_length_um "}]
    set bare [changed_case block_flow_report.txt {"rows                       4" "rows"}]
} -body {
    list [failure {datasheet::read_flow $skipped $block_cells}] [failure {datasheet::read_flow $twice $block_cells}] \
        [failure {datasheet::read_flow $bare $block_cells}]
} -cleanup {
    file delete -force [file dirname $skipped] [file dirname $twice] [file dirname $bare]
} -match glob -result {{datasheet: flow report */block_flow_report.txt has no drt_violations_1} {datasheet: flow report */block_flow_report.txt line 22: wire_length_um is given twice} {datasheet: flow report */block_flow_report.txt line 11: 'rows' is not a key and a value}}

test datasheet-10.7 {the tie check gives its limits and the worst rows as printed} -body {
    set ties [datasheet::read_ties $cases/block_tiecheck.txt]
    list [dict get $ties gap_limit] [dict get $ties reach_limit] [dict get $ties rows] \
        [dict get $ties gap] [dict get $ties reach]
} -result {12.000 6.000 4 {row ROW_2 value 11.500 cell {} orient R0 ties 3 logic 3} {row ROW_1 value 5.500 cell _6_ orient MX ties 3 logic 2}}

test datasheet-10.8 {a tie check that did not end passed fails} -setup {
    set failed [changed_case block_tiecheck.txt {"tiecheck: passed, 4 rows" "tiecheck: FAILED, 1 of 4 rows"}]
    set cut [changed_case block_tiecheck.txt {"tiecheck: passed, 4 rows" ""}]
} -body {
    list [failure {datasheet::read_ties $failed}] [failure {datasheet::read_ties $cut}]
} -cleanup {
    file delete -force [file dirname $failed] [file dirname $cut]
} -match glob -result {{datasheet: tie check report */block_tiecheck.txt ends 'tiecheck: FAILED, 1 of 4 rows', not 'tiecheck: passed'; *} {datasheet: tie check report */block_tiecheck.txt ends 'worst reach  ROW_1 5.500 um (_6_)', not 'tiecheck: passed'; *}}

test datasheet-10.9 {a worst gap or reach just past its limit fails} -setup {
    set gap [changed_case block_tiecheck.txt {"11.500      3" "12.001      3" "ROW_2 11.500 um" "ROW_2 12.001 um"}]
    set reach [changed_case block_tiecheck.txt {5.500 6.001}]
} -body {
    list [failure {datasheet::read_ties $gap}] [failure {datasheet::read_ties $reach}]
} -cleanup {
    file delete -force [file dirname $gap] [file dirname $reach]
} -match glob -result {{datasheet: tie check report */block_tiecheck.txt line 10: worst gap 12.001 um of ROW_2 is over the limit of 12.000 um} {datasheet: tie check report */block_tiecheck.txt line 11: worst reach 6.001 um of ROW_1 is over the limit of 6.000 um}}

test datasheet-10.10 {a row worse than the printed worst fails, before it or after it} -setup {
    set before [changed_case block_tiecheck.txt {"11.000      2     4.750" "11.750      2     4.750"}]
    set after [changed_case block_tiecheck.txt {3.250 5.600}]
} -body {
    list [failure {datasheet::read_ties $before}] [failure {datasheet::read_ties $after}]
} -cleanup {
    file delete -force [file dirname $before] [file dirname $after]
} -match glob -result {{datasheet: tie check report * line 10: ROW_3 has a larger gap (11.750 um) than the worst, ROW_2} {datasheet: tie check report * line 11: ROW_0 has a larger reach (5.600 um) than the worst, ROW_1}}

test datasheet-10.11 {a garbled row, a missing row, a worst row not in the table or no worst reach fails} -setup {
    set garbled [changed_case block_tiecheck.txt {"11.500      1" "11.5oo      1"}]
    set missing [changed_case block_tiecheck.txt {"ROW_0            R0         3    11.500      1     3.250  pass           _8_" ""}]
    set foreign [changed_case block_tiecheck.txt {"worst gap    ROW_2" "worst gap    ROW_9"}]
    set no_reach [changed_case block_tiecheck.txt {"worst reach  ROW_1 5.500 um (_6_)" ""}]
} -body {
    list [failure {datasheet::read_ties $garbled}] [failure {datasheet::read_ties $missing}] \
        [failure {datasheet::read_ties $foreign}] [failure {datasheet::read_ties $no_reach}]
} -cleanup {
    file delete -force [file dirname $garbled] [file dirname $missing] [file dirname $foreign] [file dirname $no_reach]
} -match glob -result {{datasheet: tie check report * line 9: '11.5oo' is no number} {datasheet: tie check report * lists 3 rows but passed 4} {datasheet: tie check report * line 10: worst gap row ROW_9 is not in the table} {datasheet: tie check report */block_tiecheck.txt has no worst reach line}}

test datasheet-10.12 {the timing summary gives the constraint and a path at every corner} -body {
    set sta [datasheet::read_sta $cases/block_sta.txt {tt ss}]
    list [dict get $sta design] [dict get $sta constraint] [dict get $sta paths]
} -result {vote {virtual clock of 20.0 ns, input and output delays 0, inputs driven by INVX1, outputs loaded with INVX1/A} {tt {0.873 19.127 6 c parity} ss {1.342 18.658 6 c parity}}}

test datasheet-10.13 {a summary without a corner, with a garbled arrival or without its constraint fails} -setup {
    set corner [changed_case block_sta.txt {"ss             1.342" "ff             1.342"}]
    set garbled [changed_case block_sta.txt {0.873 0,873}]
    set constraint [changed_case block_sta.txt {"constraint   " "clock        "}]
} -body {
    list [failure {datasheet::read_sta $corner {tt ss}}] [failure {datasheet::read_sta $garbled {tt ss}}] \
        [failure {datasheet::read_sta $constraint {tt ss}}]
} -cleanup {
    file delete -force [file dirname $corner] [file dirname $garbled] [file dirname $constraint]
} -match glob -result {{datasheet: timing summary */block_sta.txt has no path at ss} {datasheet: timing summary */block_sta.txt line 10: '0,873' is no number} {datasheet: timing summary */block_sta.txt has no constraint line}}

test datasheet-10.14 {a picture cut short, or no PNG at all, fails} -setup {
    set folder [scratch]
    set channel [open $folder/cut.png wb]
    puts -nonewline $channel [string range [read_binary $cases/block_routed.png] 0 end-12]
    close $channel
    write_file $folder/text.png "routed block\n"
} -body {
    list [datasheet::read_png $cases/block_routed.png] [failure {datasheet::read_png $folder/cut.png}] \
        [failure {datasheet::read_png $folder/text.png}] [failure {datasheet::read_png $folder/none.png}]
} -cleanup {
    file delete -force $folder
} -match glob -result {{4 3} {datasheet: block picture */cut.png is not a whole PNG} {datasheet: block picture */text.png is not a whole PNG} {datasheet: block picture */none.png is missing}}

#------------------------------------------------------------------------
# Table writer
#------------------------------------------------------------------------

test datasheet-5.1 {a value wider than its heading widens the column} -body {
    datasheet::table {cell "3.3 V condition" area} \
        {{INVX1 inside 8.19} {AOI21X1 "outside the 3.3 V condition of the process specification" 35.49}} {l l r}
} -result {=======  ========================================================  =====
cell     3.3 V condition                                           area
=======  ========================================================  =====
INVX1    inside                                                     8.19
AOI21X1  outside the 3.3 V condition of the process specification  35.49
=======  ========================================================  =====}

test datasheet-5.2 {no entry crosses into the gap after its column} -body {
    set text [datasheet::table {a b c} {{x "a much longer entry" 1} {"a long first entry" y 22222222}} {l l r}]
    table_problem [split $text \n]
} -result {}

test datasheet-5.3 {a row without its first entry, or of the wrong length, is refused} -body {
    list [failure {datasheet::table {a b} {{"" x}}}] [failure {datasheet::table {a b} {{x}}}] \
        [failure {datasheet::table {a b} {{x "two\nlines"}}}]
} -result {{datasheet: table row '"" x' has no first entry} {datasheet: table row 'x' has 1 entries under 2 headings} {datasheet: table entry 'two
lines' spans lines}}

#------------------------------------------------------------------------
# Commit
#------------------------------------------------------------------------

test datasheet-6.1 {only a change to a tracked file counts as uncommitted} -setup {
    set tree [scratch]
} -body {
    write_file $tree/cells.tcl "set ::cell_list {}\n"
    git_run $tree init -q
    git_run $tree add cells.tcl
    git_run $tree commit -q -m case
    set clean [lindex [datasheet::commit $tree] 1]
    write_file $tree/extra.tcl "\n"
    set untracked [lindex [datasheet::commit $tree] 1]
    write_file $tree/cells.tcl "set ::cell_list {INVX1}\n"
    lassign [datasheet::commit $tree] short changed
    list $clean $untracked $changed [regexp {^[0-9a-f]{4,40}$} $short]
} -cleanup {
    file delete -force $tree
} -result {0 0 1 1}

test datasheet-6.2 {a folder outside git fails} -setup {
    set tree [scratch]
} -body {
    failure {datasheet::commit $tree}
} -cleanup {
    file delete -force $tree
} -match glob -result "datasheet: git rev-parse --short HEAD failed in *"

#------------------------------------------------------------------------
# Whole datasheet
#------------------------------------------------------------------------

set tree [case_tree]
set text [datasheet::make [case_sources $tree] {abc1234 0}]
set flat [regsub -all {\s+} $text " "]

test datasheet-7.1 {the datasheet begins with the design and ends naming the commit and the run} -body {
    list [lrange [split $text \n] 0 4] \
        [string match "*13. Source of the figures ========================= This datasheet describes the tub-smith library at commit abc1234. Every figure in it comes from the sign-off run of section 12, made with signoff 1.6c, and from the characterisation and the routed block of that commit. " $flat] \
        [regexp -all -inline -line {^\d+\. [^\n]+$} $text]
} -result {{=========================== {tub-smith library datasheet} =========================== {} {1. Design}} 1 {{1. Design} {2. Cells} {3. Corners} {4. Pin capacitance and leakage} {5. Timing} {6. Body bias} {7. Sizing study} {8. Fanout of four} {9. Noise margins and spread} {10. Tub and rails} {11. Routed block} {12. Sign-off} {13. Source of the figures}}}

test datasheet-7.2 {every table is whole and follows a sentence} -body {
    set problems {}
    foreach entry [tables $text] {
        lassign $entry before block
        set problem [table_problem $block]
        if {$problem ne ""} {
            lappend problems $problem
        }
        if {![regexp {[.:]$} [lindex $before end]] || [regexp {^[-=]+$} [lindex $before end]]} {
            lappend problems "no sentence before [lindex $block 1]"
        }
    }
    list [llength [tables $text]] $problems
} -result {46 {}}

test datasheet-7.3 {a cell drawn short is marked outside the 3.3 V condition} -body {
    list [regexp -line {^INVX1 .*\s+1\.50\s+8\.19\s+A Y VDD VNB VSS\s+outside the 3\.3 V condition of the process specification$} $text] \
        [regexp -line {^NAND2X1 .*A B Y VDD VNB VSS\s+inside$} $text] \
        [regexp -line {^sg13g2_inv_1\s+1\.44\s+3\.78\s+5\.44\s+INVX1\s+8\.19\s+1\.50$} $text]
} -result {1 1 1}

test datasheet-7.4 {tt tables are whole, the other corners one excerpt at the middle slew and the first, middle and last load} -body {
    set heads [lsort -unique [lmap line [regexp -all -inline -line {^edge  slew \(ns\) .*$} $text] {
        regsub -all {\s+} $line " "
    }]]
    list $heads [regexp -all {An excerpt of the delay of Y after [ABC] at the other corners and an input slew of 0\.5 ns follows, in ps\.} $flat] \
        [regexp {\ncorner\s+edge\s+1 fF\s+5 fF\s+20 fF\n=[ =]+\nss\s+rise\s+45\.0\s+75\.0\s+187\.5\nss\s+fall\s+48\.0\s+78\.0\s+190\.5\n=} $text]
} -result {{{edge slew (ns) 1 fF 5 fF 10 fF 20 fF}} 6 1}

# Every slew of the cases is 0.05 + 0.5 s + 10 C in ns and pF; INVX1 at
# 4 x 2 fF settles at 0.26 ns, where its rise delay is 20 + 2.6 + 5 C ps.
test datasheet-7.5 {the linear model stands beside each arc with the slew it is fitted at} -body {
    list [regexp -all {For comparison only, the linear model and the RC prediction of Y after [ABC] are as follows\.} $flat] \
        [regexp -line {^tt\s+rise\s+0\.260\s+22\.6\s+5\.00\s+} $text] \
        [string match "*The linear model is fitted at the input slew that the cell itself gives at a fanout of four.*" $flat]
} -result {6 1 1}

# p + 4 k C_in of INVX1 at tt: rise 22.6 + 40, fall 24.6 + 40, mean 63.6 ps
test datasheet-7.11 {the fanout-of-four section states the chain, the slews and the model beside it} -body {
    list [string match "*in a chain of 6 stages of its own cell, driven by an ideal ramp of 100 ps.*every side load in turn drives four copies,*The delay is taken at stage 4,*" $flat] \
        [regexp -line {^INVX1\s+rise\s+205\.0\s+203\.0\s+-1\.0$} $text] \
        [regexp -line {^sg13g2_inv_1\s+fall\s+56\.0\s+57\.0\s+\+1\.8$} $text] \
        [string match "*gives p + 4 k C_in = 63.6 ps for INVX1 at tt, the mean of rise and fall with C_in = 2.00 fF, which is 0.310 times the measured mean.*" $flat]
} -result {1 1 1 1}

test datasheet-7.6 {sign-off counts, the run's own pending rows and the other groups} -body {
    list [regexp -line {^spec\s+open\s+2\s+0\s+1\s+1$} $text] \
        [string match "*The pending list holds 5 open items. 2 of them are sign-off items of tub-smith,*" $flat] \
        [regexp -all -line {^``tub-smith:} $text] \
        [regexp -line {^``release-0\.2``\s+2$} $text]
} -result {1 1 2 1}

test datasheet-7.7 {uncommitted changes are named} -body {
    set dirty [regsub -all {\s+} [datasheet::make [case_sources $tree] {abc1234 1}] " "]
    string match "*at commit abc1234 with uncommitted changes. Every*" $dirty
} -result 1

test datasheet-7.8 {a Liberty file changed after the run fails} -setup {
    set changed [case_tree]
    set channel [open $changed/lib/ss.lib a]
    puts $channel "/* touched */"
    close $channel
} -body {
    failure {datasheet::make [case_sources $changed] {abc1234 0}}
} -cleanup {
    file delete -force $changed
} -result {datasheet: lib/ss.lib changed after the sign-off run; run signoff again}

test datasheet-7.9 {a missing delay table fails naming it} -setup {
    set changed [case_tree {
        write_file $tree/lib/ss.lib [string map {cell_fall fall_transition} [read_text $tree/lib/ss.lib]]
    }]
} -body {
    failure {datasheet::make [case_sources $changed] {abc1234 0}}
} -cleanup {
    file delete -force $changed
} -match glob -result "*cell_fall*"

test datasheet-7.10 {a Liberty file under another corner's name fails} -setup {
    set changed [case_tree {
        write_file $tree/lib/ss.lib [string map {"(ss)" "(tt)" ": ss ;" ": tt ;"} [read_text $tree/lib/ss.lib]]
    }]
} -body {
    failure {datasheet::make [case_sources $changed] {abc1234 0}}
} -cleanup {
    file delete -force $changed
} -match glob -result "datasheet: Liberty file */lib/ss.lib is for corner tt, but the sign-off configuration lists it under ss"


test datasheet-7.12 {the routed block section gives its tables, the worst tie rows and the picture} -body {
    list [string match "*11. Routed block ================ The test block ``vote`` is built by ``make block`` in the same CI run as the sign-off run of section 12,*" $flat] \
        [regexp -line {^logic utilisation\s+0\.302$} $text] \
        [regexp -line {^total\s+114$} $text] \
        [regexp -line {^1\s+0$} $text] \
        [regexp -line {^total\s+1\.75$} $text] \
        [regexp -line {^gap between ties\s+ROW_2\s+R0\s+3\s+3\s+11\.500\s+12\.000$} $text] \
        [regexp -line {^cell to tie\s+ROW_1\s+MX\s+3\s+2\s+5\.500\s+6\.000\s+``_6_``$} $text] \
        [regexp -line {^ss\s+1\.342\s+18\.658\s+6\s+``c``\s+``parity``$} $text] \
        [string match "*states its constraint as follows: virtual clock of 20.0 ns, input and output delays 0, inputs driven by INVX1, outputs loaded with INVX1/A.*" $flat] \
        [regexp {written by ``block/merge\.py`` from the merged GDS\.\n\n\.\. image:: block\.png\n   :width: 600px\n} $text]
} -result {1 1 1 1 1 1 1 1 1 1}

test datasheet-7.13 {a timing summary of another design fails} -setup {
    set changed [case_tree {
        write_file $tree/build/block/sta.txt [string map {"path of vote" "path of sensor_if"} [read_text $tree/build/block/sta.txt]]
    }]
} -body {
    failure {datasheet::make [case_sources $changed] {abc1234 0}}
} -cleanup {
    file delete -force $changed
} -result {datasheet: the timing summary is of sensor_if, but the flow report of vote}

test datasheet-7.14 {the corners section gives each corner's conditions and Liberty file} -body {
    list [regexp -line {^tt\s+tt\s+3\.30\s+25\s+0\.0\s+``tt\.lib``$} $text] \
        [regexp -line {^ss\s+ss\s+3\.00\s+125\s+0\.0\s+``ss\.lib``$} $text] \
        [string match "*The delay of Y after A at tt (3.30 V, 25 C, VNB 0.0 V) is as follows, in ps.*" $flat]
} -result {1 1 1}

# In the case study every fall moves -13.0 %, every rise +1.2 % and every
# NMOS-off state by a factor of 41.0, while the PMOS-off states draw a
# fixed 0.6 pW from VDD.
test datasheet-7.15 {the body bias section gives the comparison, the trims and the plots with their run} -body {
    list [regexp -line {^tt\s+0\.0\s+26\s+0\.00\s+INVX1 A rise\s+0\.00\s+INVX1 ``!A``$} $text] \
        [regexp -line {^AOI21X1\s+C\s+fall\s+-13\.0\s+-13\.0$} $text] \
        [string match "*The delay of the falling outputs changes by -13.0 %, and all 12 change by more than the 2 % to which the Liberty is held. The delay of the rising outputs changes by +1.2 %, and none changes by more than the 2 % to which the Liberty is held. The bias thus trims the falling edges.*" $flat] \
        [regexp -line {^NAND2X1\s+``A&B``\s+PMOS\s+1\.15\s+1\.15$} $text] \
        [string match "*With the NMOS off, the leakage at +0.3 V is 41.0 times that at -1.0 V. With the PMOS off, the power drawn from VDD changes by at most 0.000 % over the whole sweep,*" $flat] \
        [regexp -line {^ss 3\.00 V 125 C\s+AOI21X1\s+A fall\s+-13\.0\s+``!A&!B&!C``\s+41\.0$} $text] \
        [regexp -all {\.\. figure:: bias_(delay|leakage)_\w+\.svg\n   :width: 700px\n   :alt: [^\n]+\n\n   (Delay|Leakage) of \w+ versus VNB, drawn by char/bias\.tcl from the sweep of commit abc1234\.} $text]
} -result {1 1 1 1 1 1 6}

test datasheet-7.16 {eight corners give whole tables, one excerpt table an arc and a comparison row each} -setup {
    set eight [case_tree {
        add_corners $tree {
            tt_rbb tt tt 3.3 25 -1.0  tt_fbb tt tt 3.3 25 0.3  ss_rbb ss ss 3.0 125 -1.0  ss_fbb ss ss 3.0 125 0.3
            ff_fbb tt ff 3.6 -40 0.3  ff_hot_fbb ss ff 3.6 125 0.3
        }
    }]
} -body {
    set wide [datasheet::make [case_sources $eight] {abc1234 0}]
    set problems {}
    set sizes {}
    foreach entry [tables $wide] {
        lassign $entry before block
        if {[table_problem $block] ne "" || ![regexp {[.:]$} [lindex $before end]]} {
            lappend problems [lindex $block 1]
        }
        set head [regsub -all {\s+} [lindex $block 1] " "]
        if {$head in {"corner process VDD (V) temperature (C) VNB (V) Liberty file" "corner edge 1 fF 5 fF 20 fF"}} {
            dict set sizes $head [expr {[llength $block] - 4}]
        }
    }
    list $problems [dict values $sizes] \
        [regexp -line {^ff_hot_fbb\s+ff\s+3\.60\s+125\s+\+0\.3\s+``ff_hot_fbb\.lib``$} $wide] \
        [regexp -all -line {^ff_fbb\s+\+0\.3\s+26\s} $wide] [regexp -all -line {^tt_rbb\s+-1\.0\s+26\s} $wide] \
        [regexp -all -line {^ff 3\.60 V -40 C\s+INVX1\s} $wide]
} -cleanup {
    file delete -force $eight
} -result {{} {8 14} 1 1 1 3}

test datasheet-7.17 {a Liberty at another bias than its corner, or without VNB, fails} -setup {
    set biased [case_tree {
        write_file $tree/lib/ss.lib [string map {"(VNB, 0.0)" "(VNB, 0.3)"} [read_text $tree/lib/ss.lib]]
    }]
    set bare [case_tree {
        write_file $tree/lib/ss.lib [string map {"voltage_map (VNB, 0.0) ;" ""} [read_text $tree/lib/ss.lib]]
    }]
} -body {
    list [failure {datasheet::make [case_sources $biased] {abc1234 0}}] \
        [failure {datasheet::make [case_sources $bare] {abc1234 0}}]
} -cleanup {
    file delete -force $biased $bare
} -match glob -result {{datasheet: Liberty file lib/ss.lib is at vnb 0.3 V, but corner ss at 0.0 V} {datasheet: Liberty file */lib/ss.lib has no voltage_map of VNB}}

test datasheet-7.18 {a bias study without a corner or a cell, failed, or with a picture cut short fails} -setup {
    set trees {}
    foreach edit {
        {
            set rows [lmap row [bias::read_compare $tree/build/char/bias/compare.txt] {
                expr {[dict get $row corner] eq "ss" && [dict get $row cell] eq "AOI21X1" ? [continue] : $row}
            }]
            write_file $tree/build/char/bias/compare.txt [bias::report $rows]\n
        }
        {
            write_file $tree/build/char/bias/sweep.txt [join [lsearch -all -inline -not -regexp \
                [split [read_text $tree/build/char/bias/sweep.txt] \n] {ss_3p00V_125C}] \n]
        }
        {
            write_file $tree/build/char/bias/compare.txt [regsub {bias: passed, (\d+) points at 2 corners} \
                [read_text $tree/build/char/bias/compare.txt] {bias: FAILED, 1 of \1 points outside the limits}]
        }
        {
            write_file $tree/build/char/bias/plots/bias_delay_INVX1.svg \
                [string range [read_text $tree/build/char/bias/plots/bias_delay_INVX1.svg] 0 end-8]
        }
    } {
        set changed [case_tree]
        apply [list tree $edit] $changed
        lappend trees $changed
    }
} -body {
    lmap changed $trees {failure {datasheet::make [case_sources $changed] {abc1234 0}}}
} -cleanup {
    file delete -force {*}$trees
} -match glob -result {{datasheet: the bias comparison has no point of AOI21X1 at ss} {datasheet: the bias sweep has no condition ss_3p00V_125C of corner ss} {bias: comparison */compare.txt ends 'bias: FAILED, 1 of * points outside the limits', not 'bias: passed'} {bias: plot */bias_delay_INVX1.svg is not a whole SVG}}

test datasheet-7.19 {a timing summary at a corner the configuration lacks fails} -setup {
    set changed [case_tree {
        write_file $tree/build/block/sta.txt [string map {"ss             1.342" "ff             1.342"} [read_text $tree/build/block/sta.txt]]
    }]
} -body {
    failure {datasheet::make [case_sources $changed] {abc1234 0}}
} -cleanup {
    file delete -force $changed
} -result {datasheet: the timing summary gives a path at ff, which is no corner of signoff/tub-smith.toml}

file delete -force $tree

#------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------

# {message written kept} of a run on a case tree less one file; an
# earlier datasheet stands in the output and must stay as it was
proc run_without {file} {
    global cases
    set tree [case_tree]
    set out [scratch]
    try {
        file delete $tree/$file
        write_file $out/datasheet.rst "earlier\n"
        set message [failure {datasheet::main [list $out/datasheet.rst] $tree $cases/kit.lef}]
        list $message [glob -nocomplain -tails -directory $out *] [read_text $out/datasheet.rst]
    } finally {
        file delete -force $tree $out
    }
}

test datasheet-9.1 {a missing input fails naming it and writes nothing} -body {
    set found {}
    foreach file {
        build/signoff/tub-smith/report.json build/char/fo4/fo4.txt build/char/resistance/resistance.txt
        build/char/resistance/idsat.txt build/mag/ENDCAP.mag lib/ss.lib build/abstract/tubsmith.lef
        signoff/pending signoff/tub-smith.toml build/block/flow_report.txt
        build/block/tiecheck_routed.txt build/block/sta.txt build/block/routed.png
        build/char/bias/sweep.txt build/char/bias/compare.txt build/char/bias/plots/bias_leakage_AOI21X1.svg
        signoff/limits.toml
    } {
        lassign [run_without $file] message files kept
        lappend found [list [string match "datasheet: * [file join * $file] is missing" $message] $files $kept]
    }
    lsort -unique $found
} -result {{1 datasheet.rst {earlier
}}}

test datasheet-9.2 {a whole run writes the datasheet and leaves no part file} -setup {
    set tree [case_tree]
    set out [scratch]
    git_run $tree init -q
    git_run $tree add -A
    git_run $tree commit -q -m case
} -body {
    datasheet::main [list $out/datasheet.rst] $tree $cases/kit.lef
    set written [read_text $out/datasheet.rst]
    list [lsort [glob -nocomplain -tails -directory $out *]] [lindex [split $written \n] 1] \
        [regexp "at commit [datasheet::git $tree rev-parse --short HEAD]\\. " $written] \
        [expr {[read_binary $out/block.png] eq [read_binary $cases/block_routed.png]}] \
        [expr {[read_binary $out/bias_delay_NAND2X1.svg] eq [read_binary $root/tests/cases/bias/plot.svg]}]
} -cleanup {
    file delete -force $tree $out
} -result {{bias_delay_AOI21X1.svg bias_delay_INVX1.svg bias_delay_NAND2X1.svg bias_leakage_AOI21X1.svg bias_leakage_INVX1.svg bias_leakage_NAND2X1.svg block.png datasheet.rst} {tub-smith library datasheet} 1 1 1}

test datasheet-9.3 {without PDK_ROOT the kit's LEF cannot be found} -setup {
    set saved [array get env PDK_ROOT]
    unset -nocomplain env(PDK_ROOT)
} -body {
    failure {datasheet::kit_lef}
} -cleanup {
    array set env $saved
} -result {datasheet: PDK_ROOT is not set, so the kit's LEF cannot be found}

cleanupTests
