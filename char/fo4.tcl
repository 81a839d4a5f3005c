#------------------------------------------------------------------------
# fo4.tcl  Fanout-of-four delay of our cells and the kit's
#------------------------------------------------------------------------

# Run as: tclsh char/fo4.tcl OUT_FOLDER

namespace eval fo4 {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable kit_volts   1.2
    variable edge        100e-12
    variable stages      6
    variable measured    4
    variable slew_limit  0.10

    # Each of our cells runs beside the kit's cell of its function, one
    # ngspice run per pair, so that the pairs share the cores.
    variable pairs {
        INVX1  sg13g2_inv_1
        INVX2  sg13g2_inv_2
        INVX4  sg13g2_inv_4
        BUFX2  sg13g2_buf_2
    }

    # kit cells that form a chain
    variable kit_functions {
        sg13g2_inv_1  "!A"
        sg13g2_inv_2  "!A"
        sg13g2_inv_4  "!A"
        sg13g2_buf_2  "A"
    }

    # kit ports, as chain input, chain output or node
    variable kit_ports {
        A    in
        X    out
        Y    out
        VDD  vdd_kit
        VSS  0
    }

    # ramp of every chain
    variable ramp_up    1e-9
    variable ramp_down  4e-9
    variable stop       7e-9

    # delays by output edge, 20-80 % slews by their own edge
    variable figures {fall rise fall_slew_in fall_slew_out rise_slew_in rise_slew_out}

    # measured stage's input and output, just before the ramp turns back
    variable levels {level_in level_out}
    variable level_limit 0.10
}

source [file join $fo4::root cells.tcl]
source [file join $fo4::root char corners.tcl]
source [file join $fo4::root char spice.tcl]

#------------------------------------------------------------------------
# Cells
#------------------------------------------------------------------------

proc fo4::is_kit {cell} {
    variable kit_functions
    return [dict exists $kit_functions $cell]
}

# invert or follow, from the cell's function
proc fo4::sense {cell} {
    variable kit_functions
    if {[fo4::is_kit $cell]} {
        set function [dict get $kit_functions $cell]
        set inputs {A}
    } else {
        set function [cells::field $cell function]
        set inputs [cells::inputs $cell]
    }
    if {[llength $inputs] == 1} {
        set input [lindex $inputs 0]
        if {$function eq "!$input"} {
            return invert
        }
        if {$function eq $input} {
            return follow
        }
    }
    error "fo4: $cell has the function '$function', which is neither an inverter nor a buffer"
}

# in, out or a node for each port, in the netlist's order
proc fo4::connections {cell ports} {
    variable kit_ports
    set found {}
    foreach port $ports {
        if {[fo4::is_kit $cell]} {
            if {![dict exists $kit_ports $port]} {
                error "fo4: $cell has port $port, which the chain does not connect"
            }
            lappend found [dict get $kit_ports $port]
            continue
        }
        switch -- [cells::role $port] {
            input   { lappend found in }
            output  { lappend found out }
            default { lappend found [cells::node $port] }
        }
    }
    foreach end {in out} {
        if {[llength [lsearch -all -exact $found $end]] != 1} {
            error "fo4: $cell has the ports '[join $ports]', not exactly one chain $end"
        }
    }
    return $found
}

# ports of a cell from the .subckt line of a netlist
proc fo4::subckt_ports {text cell where} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name ports]
                && $name eq $cell} {
            lappend found [regexp -all -inline {\S+} $ports]
        }
    }
    if {[llength $found] != 1} {
        error "fo4: $where has [llength $found] subcircuits $cell, not one"
    }
    return [lindex $found 0]
}

#------------------------------------------------------------------------
# Deck
#------------------------------------------------------------------------

# Main nodes PREFIX_0 (the ramp) to PREFIX_<stages>. Every main node drives
# four cells: the next main stage and three side loads, or four side loads
# at the end. Every side load drives four more copies, so each input that
# loads a main node sees its own fanout of four.
proc fo4::chain {prefix cell connections {stages 6}} {
    set pairs {}
    for {set stage 1} {$stage <= $stages} {incr stage} {
        set node ${prefix}_$stage
        lappend pairs ${prefix}_[expr {$stage - 1}] $node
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
        set nodes [lmap connection $connections {
            switch -- $connection {
                in      { set input }
                out     { set output }
                default { set connection }
            }
        }]
        lappend lines "x${prefix}_[incr count] $nodes $cell"
    }
    return $lines
}

# Delays run from the input of the measured stage to its output and are
# named by the output edge, so an inverter pairs opposite edges and a
# buffer like ones. Slews are named by their own edge, so that the fall
# at the input is held against the fall at the output. Holding the input
# fall against the output rise would instead measure the P/N balance of
# the cell, which for sg13g2_inv_1 is 17 % apart in a settled chain.
proc fo4::measure {prefix volts stage sense at} {
    set input  ${prefix}_[expr {$stage - 1}]
    set output ${prefix}_$stage
    set half [expr {$volts * 0.5}]
    set low  [expr {$volts * 0.2}]
    set high [expr {$volts * 0.8}]
    switch -- $sense {
        invert  { lassign {rise fall} before_fall before_rise }
        follow  { lassign {fall rise} before_fall before_rise }
        default { error "fo4: sense '$sense' is neither invert nor follow" }
    }
    return [list \
        "meas tran ${prefix}_fall trig v($input) val=$half $before_fall=1 targ v($output) val=$half fall=1" \
        "meas tran ${prefix}_rise trig v($input) val=$half $before_rise=1 targ v($output) val=$half rise=1" \
        "meas tran ${prefix}_fall_slew_in trig v($input) val=$high fall=1 targ v($input) val=$low fall=1" \
        "meas tran ${prefix}_fall_slew_out trig v($output) val=$high fall=1 targ v($output) val=$low fall=1" \
        "meas tran ${prefix}_rise_slew_in trig v($input) val=$low rise=1 targ v($input) val=$high rise=1" \
        "meas tran ${prefix}_rise_slew_out trig v($output) val=$low rise=1 targ v($output) val=$high rise=1" \
        "meas tran ${prefix}_level_in find v($input) at=$at" \
        "meas tran ${prefix}_level_out find v($output) at=$at"]
}

proc fo4::prefix {cell} {
    return [string tolower $cell]
}

proc fo4::volts {cell corner} {
    variable kit_volts
    return [expr {[fo4::is_kit $cell] ? $kit_volts : [dict get $corner vdd]}]
}

# Deck lines for the chains of cells. ports gives each cell's ports in
# the order of its netlist, includes the netlists, corner the tt corner
# of the project.
proc fo4::deck {cells ports includes corner models} {
    variable kit_volts
    variable edge
    variable stages
    variable measured
    variable ramp_up
    variable ramp_down
    variable stop

    # supplies
    set supplies [dict create vdd_kit $kit_volts]
    foreach cell $cells {
        if {![fo4::is_kit $cell]} {
            set supplies [dict merge $supplies [cells::supply_levels $cell $corner]]
        }
    }

    set lines [list "* [join $cells {, }], fanout of four, in one run" \
        ".lib $models/cornerMOShv.lib mos_tt" ".lib $models/cornerMOSlv.lib mos_tt"]
    foreach path $includes {
        lappend lines ".include $path"
    }
    lappend lines ".temp [dict get $corner temp]"
    dict for {node level} $supplies {
        lappend lines "v$node $node 0 $level"
    }

    # one ramp and chain per cell
    set checks {}
    foreach cell $cells {
        if {![dict exists $ports $cell]} {
            error "fo4: no ports are given for $cell"
        }
        set prefix [fo4::prefix $cell]
        set volts [fo4::volts $cell $corner]
        set top [expr {$ramp_up + $edge}]
        set back [expr {$ramp_down + $edge}]
        lappend lines "v$prefix ${prefix}_0 0 pwl(0 0 $ramp_up 0 $top $volts $ramp_down $volts $back 0)"
        lappend lines {*}[fo4::chain $prefix $cell \
            [fo4::connections $cell [dict get $ports $cell]] $stages]
        lappend checks {*}[fo4::measure $prefix $volts $measured [fo4::sense $cell] \
            [expr {$ramp_down - $edge}]]
    }

    # A 2 ps step halves the run against 1 ps and moved no delay of the
    # INVX1 pair by more than 0.003 ps.
    lappend lines ".control" "set num_threads=1" "tran 2p $stop" {*}$checks "quit" ".endc" ".end"
    return $lines
}

#------------------------------------------------------------------------
# Log
#------------------------------------------------------------------------

# {cell {fall F rise R fall_slew_in ... level_in L level_out L} ...},
# times in s and levels in V
proc fo4::measures {text cells} {
    variable figures
    variable levels
    spice::check_log $text 1
    set found [dict create]
    foreach cell $cells {
        set prefix [fo4::prefix $cell]
        foreach name $figures {
            set value [spice::parse_value $text ${prefix}_$name]
            if {!($value > 0)} {
                error "${prefix}_$name is $value, which is no time"
            }
            dict set found $cell $name $value
        }
        foreach name $levels {
            dict set found $cell $name [spice::parse_value $text ${prefix}_$name]
        }
    }
    return $found
}

# Before the ramp turns back, an inverter chain holds its even nodes
# high and its odd nodes low, a buffer chain every node high. A level
# more than the limit of the supply from that state means the chain
# does not switch the way its delays were paired.
proc fo4::check_sense {found senses supplies stage {limit ""}} {
    variable level_limit
    if {$limit eq ""} {
        set limit $level_limit
    }
    set problems {}
    dict for {cell values} $found {
        foreach key {level_in level_out} node [list [expr {$stage - 1}] $stage] {
            if {![dict exists $values $key]} {
                error "$cell has no $key"
            }
            if {![dict exists $senses $cell] || ![dict exists $supplies $cell]} {
                error "$cell has no sense or supply"
            }
            set sense [dict get $senses $cell]
            set volts [dict get $supplies $cell]
            if {$sense ni {invert follow}} {
                error "$cell has the sense '$sense', neither invert nor follow"
            }
            set high [expr {$sense eq "follow" || $node % 2 == 0}]
            set level [dict get $values $key]
            set target [expr {$high ? $volts : 0.0}]
            if {abs($level - $target) > $limit * $volts} {
                lappend problems [format "%s node %d at %.3g V, not %s as in a chain that %ss" \
                    $cell $node $level [expr {$high ? "high" : "low"}] $sense]
            }
        }
    }
    if {[llength $problems] > 0} {
        error "the edge sense of a chain is not that of its cell: [join $problems {; }]"
    }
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
    set rows [list [format "# %-14s %-6s %-6s %-8s %-8s %-8s %-16s %-16s %-16s %s" \
        cell volts corner fall_ps rise_ps mean_ps fall_slew_in_ps fall_slew_out_ps rise_slew_in_ps rise_slew_out_ps]]
    dict for {cell values} $found {
        set ps [dict create]
        foreach name {fall rise fall_slew_in fall_slew_out rise_slew_in rise_slew_out} {
            dict set ps $name [expr {[dict get $values $name] * 1e12}]
        }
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
# Every cell of wanted must have its row.
proc fo4::read {path {wanted {}}} {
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
    set missing [lmap cell $wanted {
        expr {[dict exists $found $cell] ? [continue] : $cell}
    }]
    if {[llength $missing] > 0} {
        error "$where has no row for [join $missing {, }]"
    }
    return $found
}

#------------------------------------------------------------------------
# Run
#------------------------------------------------------------------------

# every chain of the pairs, ours first
proc fo4::cells {} {
    variable pairs
    return [concat [dict keys $pairs] [dict values $pairs]]
}

# "OURS KIT" lines for the Makefile
proc fo4::pairs_text {} {
    variable pairs
    return [join [lmap {ours kit} $pairs {list $ours $kit}] \n]
}

# One file of the pairs' runs, whose rows are read back whole
proc fo4::merge {out parts} {
    set header ""
    set rows {}
    foreach path $parts {
        fo4::read $path
        foreach line [split [spice::read_text $path] \n] {
            if {[string index $line 0] eq "#"} {
                set header $line
            } elseif {[string trim $line] ne ""} {
                lappend rows $line
            }
        }
    }
    set text "[join [concat [list $header] $rows] \n]\n"
    spice::write_text $out.part $text
    if {[catch {fo4::read $out.part [fo4::cells]} problem]} {
        file delete $out.part
        error $problem
    }
    file rename -force $out.part $out
}

proc fo4::run {out {cells ""}} {
    global env
    variable root
    variable measured
    variable pairs
    if {$cells eq ""} {
        set cells [fo4::cells]
    } elseif {[llength $cells] == 1 && [dict exists $pairs $cells]} {
        lappend cells [dict get $pairs $cells]
    }
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set corner [dict get [corners::project $root] tt]
    set kit_netlist [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    foreach path [list $kit_netlist $models/cornerMOShv.lib $models/cornerMOSlv.lib] {
        if {![file readable $path]} {
            error "$path is missing"
        }
    }

    # netlists and their ports
    set includes {}
    set ports [dict create]
    set senses [dict create]
    set supplies [dict create]
    foreach cell $cells {
        if {[fo4::is_kit $cell]} {
            set path $kit_netlist
        } else {
            set path [file join $root build extracted $cell.spice]
            if {![file readable $path]} {
                error "$path is missing"
            }
        }
        set text [spice::read_text $path]
        set found [fo4::subckt_ports $text $cell $path]
        if {![fo4::is_kit $cell] && $found ne [cells::field $cell ports]} {
            error "fo4: $path gives $cell the ports '[join $found]', the cell list '[join [cells::field $cell ports]]'"
        }
        dict set ports $cell $found
        dict set senses $cell [fo4::sense $cell]
        dict set supplies $cell [fo4::volts $cell $corner]
        if {$path ni $includes} {
            lappend includes $path
        }
    }
    set lines [fo4::deck $cells $ports $includes $corner $models]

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
    if {[catch {fo4::measures [spice::read_text $log] $cells} found]} {
        error "$found; see $log"
    }

    # Only chains that switch as their cells and have settled leave fo4.txt behind.
    fo4::check_sense $found $senses $supplies $measured
    fo4::check_slews $found
    spice::write_text [file join $out fo4.txt] [fo4::format_rows $found $supplies]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh char/fo4.tcl OUT_FOLDER \[CELL ...\] | merge OUT_FILE PART ... | pairs"
    # one cell of a pair runs beside its kit cell
    switch -- [lindex $argv 0] {
        "" {
            set problem $usage
            set status 1
        }
        pairs {
            set status [catch {puts [fo4::pairs_text]} problem]
        }
        merge {
            if {[llength $argv] < 3} {
                set status 1
                set problem $usage
            } else {
                set status [catch {fo4::merge [lindex $argv 1] [lrange $argv 2 end]} problem]
            }
        }
        default {
            set status [catch {fo4::run [lindex $argv 0] [lrange $argv 1 end]} problem]
        }
    }
    if {$status} {
        puts stderr "fo4: $problem"
        exit 1
    }
}
