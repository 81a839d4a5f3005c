#------------------------------------------------------------------------
# sta.tcl  Critical path of the block at tt and ss
#------------------------------------------------------------------------

# Run as: openroad -exit -no_init block/sta.tcl
# OpenROAD passes no arguments to a script, so the inputs come from the
# environment:
#   TUB_STA_DB           database (build/block/routed.odb)
#   TUB_STA_OUT          report folder (build/block)
#   TUB_STA_PARASITICS   extract (default) or placement
#   TUB_STA_LIBERTY      corner and Liberty pairs (tt and ss from lib/)
# Reports are written to OUT/sta_CORNER.txt with a summary in OUT/sta.txt.

namespace eval block_sta {
    variable root       [file dirname [file dirname [file normalize [info script]]]]
    variable rules      ""
    variable database   [file join $root build block routed.odb]
    variable out        [file join $root build block]
    variable parasitics extract
    variable liberty    [list \
        tt [file join $root lib tubsmith_tt_3p30V_25C_0p00VNB.lib] \
        ss [file join $root lib tubsmith_ss_3p00V_125C_0p00VNB.lib]]

    # The period sets only the slack column. The figure of interest is
    # the arrival of the longest input to output path.
    variable period     20.0
    variable driver     INVX1
    variable load_pin   INVX1/A
}

proc block_sta::fail {message} {
    puts stderr "sta: $message"
    exit 1
}

#------------------------------------------------------------------------
# Inputs
#------------------------------------------------------------------------

foreach {name variable} {
    TUB_STA_DB          database
    TUB_STA_OUT         out
    TUB_STA_PARASITICS  parasitics
    TUB_STA_LIBERTY     liberty
} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        set block_sta::$variable $::env($name)
    }
}

if {$block_sta::parasitics ni {extract placement}} {
    block_sta::fail "TUB_STA_PARASITICS is '$block_sta::parasitics'; it must be extract or placement"
}
if {[llength $block_sta::liberty] == 0 || [llength $block_sta::liberty] % 2 != 0} {
    block_sta::fail "TUB_STA_LIBERTY must hold corner and Liberty pairs; it is '$block_sta::liberty'"
}
if {![file isfile $block_sta::database]} {
    block_sta::fail "database $block_sta::database is missing"
}
dict for {corner path} $block_sta::liberty {
    if {![file isfile $path]} {
        block_sta::fail "Liberty $path of corner $corner is missing"
    }
}
if {$block_sta::parasitics eq "extract"} {
    if {![info exists ::env(FLOW_HOME)] || $::env(FLOW_HOME) eq ""} {
        block_sta::fail "FLOW_HOME is not set, so the extraction rules cannot be found"
    }
    set block_sta::rules [file join $::env(FLOW_HOME) platforms ihp-sg13g2 IHP_rcx_patterns.rules]
    if {![file isfile $block_sta::rules]} {
        block_sta::fail "extraction rules $block_sta::rules are missing"
    }
}

file mkdir $block_sta::out
file delete {*}[glob -nocomplain -directory $block_sta::out sta.txt sta_*.txt sta.spef]

#------------------------------------------------------------------------
# Database and corners
#------------------------------------------------------------------------

if {[catch {read_db $block_sta::database} problem]} {
    block_sta::fail "database $block_sta::database does not read: $problem"
}
set block [ord::get_db_block]
if {$block eq "NULL" || [llength [$block getInsts]] == 0} {
    block_sta::fail "database $block_sta::database holds no block with instances"
}
set unplaced 0
foreach instance [$block getInsts] {
    if {![$instance isPlaced]} {
        incr unplaced
    }
}
if {$unplaced > 0} {
    block_sta::fail "$unplaced instance(s) of $block_sta::database are not placed"
}

define_corners {*}[dict keys $block_sta::liberty]
dict for {corner path} $block_sta::liberty {
    read_liberty -corner $corner $path
}

#------------------------------------------------------------------------
# Parasitics
#------------------------------------------------------------------------

if {$block_sta::parasitics eq "extract"} {
    set unrouted {}
    foreach net [$block getNets] {
        if {[$net getSigType] eq "SIGNAL" && [$net getWire] eq "NULL"} {
            lappend unrouted [$net getName]
        }
    }
    if {[llength $unrouted] > 0} {
        block_sta::fail "[llength $unrouted] signal net(s) have no routed wire (first [lindex $unrouted 0]); extraction needs the routed database"
    }

    # The rules hold one typical process corner, so both timing corners
    # share one extraction.
    set spef [file join $block_sta::out sta.spef]
    define_process_corner -ext_model_index 0 X
    extract_parasitics -ext_model_file $block_sta::rules
    write_spef $spef
    foreach corner [dict keys $block_sta::liberty] {
        read_spef -corner $corner $spef
    }
    set source "extract_parasitics with [file tail $block_sta::rules]"
} else {
    set_wire_rc -signal -layer Metal3
    estimate_parasitics -placement
    set source "estimate_parasitics -placement"
}

#------------------------------------------------------------------------
# Constraints
#------------------------------------------------------------------------

create_clock -name virtual -period $block_sta::period
set_input_delay  0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
set_driving_cell -lib_cell $block_sta::driver -pin Y [all_inputs]

set load_pins [get_lib_pins */$block_sta::load_pin]
if {[llength $load_pins] == 0} {
    block_sta::fail "no Liberty holds $block_sta::load_pin for the output load"
}
set_load [get_property [lindex $load_pins 0] capacitance] [all_outputs]

#------------------------------------------------------------------------
# Reports
#------------------------------------------------------------------------

set summary [list \
    "Critical path of [$block getName]" \
    "database     $block_sta::database" \
    "parasitics   $source" \
    "constraint   virtual clock of $block_sta::period ns, input and output delays 0, inputs driven by $block_sta::driver, outputs loaded with $block_sta::load_pin" \
    "" \
    [format "%-7s %12s %10s %6s  %-20s %s" corner "arrival ns" "slack ns" cells startpoint endpoint]]

dict for {corner path} $block_sta::liberty {
    set ends [find_timing_paths -path_delay max -corner $corner -group_path_count 1]
    if {[llength $ends] != 1} {
        block_sta::fail "corner $corner: [llength $ends] timing paths found where one was expected"
    }
    set end    [lindex $ends 0]
    set points [get_property $end points]
    set slack  [get_property $end slack]
    set arrival [get_property [lindex $points end] arrival]
    set start  [get_full_name [get_property $end startpoint]]
    set finish [get_full_name [get_property $end endpoint]]

    set cells 0
    foreach point $points {
        set pin [get_property $point pin]
        if {![$pin is_top_level_port] && [get_property $pin direction] eq "output"} {
            incr cells
        }
    }
    if {$cells == 0} {
        block_sta::fail "corner $corner: the longest path from $start to $finish passes no cell"
    }

    set report [file join $block_sta::out sta_$corner.txt]
    set channel [open $report w]
    puts $channel "Critical path of [$block getName] at $corner"
    puts $channel "database     $block_sta::database"
    puts $channel "Liberty      $path"
    puts $channel "parasitics   $source"
    puts $channel ""
    close $channel
    report_checks -path_delay max -corner $corner -fields {fanout cap slew} -digits 3 >> $report

    lappend summary [format "%-7s %12.3f %10.3f %6d  %-20s %s" $corner $arrival $slack $cells $start $finish]
}

set channel [open [file join $block_sta::out sta.txt] w]
puts $channel [join $summary \n]
close $channel
puts [join $summary \n]
