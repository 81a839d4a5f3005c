#------------------------------------------------------------------------
# fo4.tcl  Fanout-of-4 delay of INVX1 beside the kit's inverter
#------------------------------------------------------------------------

# Run as: tclsh char/fo4.tcl OUT_FOLDER
# One ngspice run holds both chains: INVX1 from its extracted netlist at
# the tt corner, and the kit's sg13g2_inv_1 from its own SPICE netlist at
# 1.2 V.

namespace eval fo4 {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable kit_volts   1.2
    variable edge        100e-12
    variable stages      6
    variable measured    4
    variable slew_limit  0.10

    # cell, measure prefix
    variable chains {
        INVX1         t
        sg13g2_inv_1  k
    }

    # delays by output edge, 20-80 % slews by their own edge
    variable figures {fall rise fall_slew_in fall_slew_out rise_slew_in rise_slew_out}
}

source [file join $fo4::root char corners.tcl]
source [file join $fo4::root char spice.tcl]

#------------------------------------------------------------------------
# Deck
#------------------------------------------------------------------------

# Main nodes PREFIX0 (the ramp) to PREFIX<stages>. Every main node drives
# four cells: the next main stage and three side loads, or four side loads
# at the end. Every side load drives four more copies, so each input that
# loads a main node sees its own fanout of four.
proc fo4::chain {prefix cell ports supply bias {stages 6}} {
    set pairs {}
    for {set stage 1} {$stage <= $stages} {incr stage} {
        set node $prefix$stage
        lappend pairs $prefix[expr {$stage - 1}] $node
        set sides [expr {$stage < $stages ? 3 : 4}]
        for {set side 0} {$side < $sides} {incr side} {
            lappend pairs $node ${node}s$side
            foreach copy {0 1 2 3} {
                lappend pairs ${node}s$side ${node}s${side}e$copy
            }
        }
    }

    set lines {}
    set count 0
    foreach {input output} $pairs {
        set nodes [lmap port $ports {
            switch -- $port {
                A       { set input }
                Y       { set output }
                VDD     { set supply }
                VNB     { set bias }
                VSS     { expr 0 }
                default { error "fo4: $cell has port $port, which the chain does not connect" }
            }
        }]
        lappend lines "x$prefix[incr count] $nodes $cell"
    }
    return $lines
}

# Delays run from the input of the measured stage to its output, named
# by the output edge. Slews are named by their own edge, so that the fall
# at the input is held against the fall at the output. Holding the input
# fall against the output rise would instead measure the P/N balance of
# the cell, which for sg13g2_inv_1 is 17 % apart in a settled chain.
proc fo4::measure {prefix volts stage} {
    set input  $prefix[expr {$stage - 1}]
    set output $prefix$stage
    set half [expr {$volts * 0.5}]
    set low  [expr {$volts * 0.2}]
    set high [expr {$volts * 0.8}]
    return [list \
        "meas tran ${prefix}_fall trig v($input) val=$half rise=1 targ v($output) val=$half fall=1" \
        "meas tran ${prefix}_rise trig v($input) val=$half fall=1 targ v($output) val=$half rise=1" \
        "meas tran ${prefix}_fall_slew_in trig v($input) val=$high fall=1 targ v($input) val=$low fall=1" \
        "meas tran ${prefix}_fall_slew_out trig v($output) val=$high fall=1 targ v($output) val=$low fall=1" \
        "meas tran ${prefix}_rise_slew_in trig v($input) val=$low rise=1 targ v($input) val=$high rise=1" \
        "meas tran ${prefix}_rise_slew_out trig v($output) val=$low rise=1 targ v($output) val=$high rise=1"]
}

#------------------------------------------------------------------------
# Log
#------------------------------------------------------------------------

# {cell {fall F rise R fall_slew_in ...} ...} in s
proc fo4::measures {text} {
    variable chains
    variable figures
    spice::check_log $text 1
    set found [dict create]
    foreach {cell prefix} $chains {
        foreach name $figures {
            set value [spice::parse_value $text ${prefix}_$name]
            if {!($value > 0)} {
                error "${prefix}_$name is $value, which is no time"
            }
            dict set found $cell $name $value
        }
    }
    return $found
}

# The measured stage counts as settled when, for each cell and edge, its
# output slew is within the limit of its input slew, relative to the
# input slew.
proc fo4::check_slews {found {limit ""}} {
    variable slew_limit
    if {$limit eq ""} {
        set limit $slew_limit
    }
    set problems {}
    dict for {cell values} $found {
        foreach edge {fall rise} {
            foreach part {slew_in slew_out} {
                if {![dict exists $values ${edge}_$part]} {
                    error "$cell has no $edge $part"
                }
            }
            set input  [dict get $values ${edge}_slew_in]
            set output [dict get $values ${edge}_slew_out]
            if {!($input > 0) || !($output > 0)} {
                error "$cell $edge slews $input and $output are no times"
            }
            set change [expr {($output - $input) / $input}]
            if {abs($change) > $limit} {
                lappend problems [format "%s %s slew %.4g in, %.4g out (%+.1f %%)" \
                    $cell $edge $input $output [expr {100 * $change}]]
            }
        }
    }
    if {[llength $problems] > 0} {
        error "the measured stage is not settled, its slews differ by more than\
            [format %g [expr {100 * $limit}]] %: [join $problems {; }]"
    }
}

#------------------------------------------------------------------------
# Result file
#------------------------------------------------------------------------

proc fo4::format_rows {found volts} {
    variable chains
    set rows [list [format "# %-14s %-6s %-6s %-8s %-8s %-8s %-16s %-16s %-16s %s" \
        cell volts corner fall_ps rise_ps mean_ps fall_slew_in_ps fall_slew_out_ps rise_slew_in_ps rise_slew_out_ps]]
    foreach {cell prefix} $chains {
        set ps [dict map {name value} [dict get $found $cell] {expr {$value * 1e12}}]
        lappend rows [format "%-16s %-6.2f %-6s %-8.1f %-8.1f %-8.1f %-16.1f %-16.1f %-16.1f %.1f" \
            $cell [dict get $volts $cell] tt [dict get $ps fall] [dict get $ps rise] \
            [expr {([dict get $ps fall] + [dict get $ps rise]) / 2}] \
            [dict get $ps fall_slew_in] [dict get $ps fall_slew_out] \
            [dict get $ps rise_slew_in] [dict get $ps rise_slew_out]]
    }
    return "[join $rows \n]\n"
}

# {cell {volts V corner C fall F rise R mean M fall_slew_in S ...} ...}
# in ps. The mean must be that of fall and rise, and the slews settled.
proc fo4::read {path} {
    set columns {volts corner fall rise mean fall_slew_in fall_slew_out rise_slew_in rise_slew_out}
    if {![file isfile $path] || ![file readable $path]} {
        error "fo4: fanout-of-four file $path is missing"
    }
    set where "fo4: fanout-of-four file $path"
    set found [dict create]
    set number 0
    foreach line [split [spice::read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} count] || $count != [llength $columns] + 1} {
            error "$where line $number: '$line' is not 'cell [join $columns]'"
        }
        set row [dict create]
        foreach name $columns value [lrange $line 1 end] {
            if {$name ne "corner" && (![spice::is_number $value] || !($value > 0))} {
                error "$where line $number: $name '$value' is no positive number"
            }
            dict set row $name $value
        }
        set cell [lindex $line 0]
        set fall [dict get $row fall]
        set rise [dict get $row rise]
        if {abs([dict get $row mean] - ($fall + $rise) / 2.0) > 0.1 + 1e-9} {
            error "$where line $number: mean [dict get $row mean] is not that of $fall and $rise"
        }
        if {[dict exists $found $cell]} {
            error "$where line $number: $cell comes twice"
        }
        if {[catch {fo4::check_slews [dict create $cell $row]} problem]} {
            error "$where line $number: $problem"
        }
        dict set found $cell $row
    }
    if {[dict size $found] == 0} {
        error "$where holds no row"
    }
    return $found
}

#------------------------------------------------------------------------
# Run
#------------------------------------------------------------------------

proc fo4::run {out} {
    global env
    variable root
    variable kit_volts
    variable edge
    variable stages
    variable measured
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set corner [dict get [corners::project $root] tt]
    set volts [dict get $corner vdd]
    set netlist [file join $root build extracted INVX1.spice]
    set kit_netlist [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    foreach path [list $netlist $kit_netlist $models/cornerMOShv.lib $models/cornerMOSlv.lib] {
        if {![file readable $path]} {
            error "$path is missing"
        }
    }

    # deck
    set ramp [expr {1e-9 + $edge}]
    set back [expr {4e-9 + $edge}]
    set lines [list "* INVX1 and sg13g2_inv_1, fanout of four, in one run" \
        ".lib $models/cornerMOShv.lib mos_tt" ".lib $models/cornerMOSlv.lib mos_tt" \
        ".include $netlist" ".include $kit_netlist" ".temp [dict get $corner temp]" \
        "vhv hv 0 $volts" "vnb nb 0 [dict get $corner vnb]" "vlv lv 0 $kit_volts" \
        "vina t0 0 pwl(0 0 1n 0 $ramp $volts 4n $volts $back 0)" \
        "vinb k0 0 pwl(0 0 1n 0 $ramp $kit_volts 4n $kit_volts $back 0)"]
    lappend lines {*}[fo4::chain t INVX1 {A Y VDD VNB VSS} hv nb $stages]
    lappend lines {*}[fo4::chain k sg13g2_inv_1 {Y A VDD VSS} lv 0 $stages]
    lappend lines ".control" "set num_threads=1" "tran 1p 7n" \
        {*}[fo4::measure t $volts $measured] {*}[fo4::measure k $kit_volts $measured] \
        "quit" ".endc" ".end"

    # run
    file mkdir $out
    file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] [file join $out .spiceinit]
    spice::write_text [file join $out fo4.sp] "[join $lines \n]\n"
    set env(PDK) ihp-sg13g2
    set env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $out
    set status [catch {exec ngspice -b fo4.sp > fo4.out 2>@1}]
    cd $here
    set log [file join $out fo4.out]
    if {$status} {
        error "ngspice failed; see $log"
    }
    if {[catch {fo4::measures [spice::read_text $log]} found]} {
        error "$found; see $log"
    }

    # Only a settled stage leaves fo4.txt behind.
    fo4::check_slews $found
    spice::write_text [file join $out fo4.txt] \
        [fo4::format_rows $found [dict create INVX1 $volts sg13g2_inv_1 $kit_volts]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "fo4: usage: tclsh char/fo4.tcl OUT_FOLDER"
        exit 1
    }
    if {[catch {fo4::run [lindex $argv 0]} problem]} {
        puts stderr "fo4: $problem"
        exit 1
    }
}
