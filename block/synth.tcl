#------------------------------------------------------------------------
# synth.tcl  Synthesis of sensor_if onto the logic cells
#------------------------------------------------------------------------

# Run as: yosys -c block/synth.tcl [-- OUT_FOLDER [LIBERTY]]
#     or: yosys -c block/synth.tcl -- -check NETLIST [LIBERTY]
# The first form writes OUT_FOLDER/synth.v and OUT_FOLDER/synth.txt. The
# second only checks a mapped netlist and prints its statistics.

package require json

namespace eval synth {
    variable root      [file dirname [file dirname [file normalize [info script]]]]
    variable top       sensor_if
    variable min_cells 400
    variable out       [file join $root build block]
    variable liberty   [file join $root lib tubsmith_tt_3p30V_25C_0p00VNB.lib]
    variable check_only ""
}

source [file join $synth::root cells.tcl]
source [file join $synth::root char libparse.tcl]

proc synth::fail {message} {
    puts stderr "synth: $message"
    exit 1
}

proc synth::logic_cells {} {
    set found {}
    foreach name [cells::names yes] {
        if {[cells::field $name function] ne ""} {
            lappend found $name
        }
    }
    return $found
}

# the first built cell of a function, with its input and output
proc synth::cell_of {function} {
    foreach name [cells::names yes] {
        if {[cells::field $name function] eq $function} {
            return [list $name {*}[cells::inputs $name] {*}[cells::outputs $name]]
        }
    }
    fail "the library has no cell of function '$function'"
}

proc synth::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

#------------------------------------------------------------------------
# Netlist check
#------------------------------------------------------------------------

# Reads the netlist back against the Liberty and returns {problems
# counts}, where counts is {CELL count ...} in name order.
proc synth::check {netlist liberty} {
    variable top
    variable min_cells

    if {![file isfile $netlist]} {
        fail "netlist $netlist is missing"
    }
    if {![file isfile $liberty]} {
        fail "Liberty $liberty is missing"
    }

    # Every library cell is a black box here, and a cell that the Liberty
    # does not hold stops hierarchy with an error.
    yosys design -reset
    yosys read_liberty -lib $liberty
    yosys read_verilog $netlist
    if {[catch {yosys hierarchy -check -top $top} problem]} {
        fail "netlist $netlist does not elaborate with top $top"
    }
    yosys check -assert

    close [file tempfile report stat.json]
    yosys tee -q -o $report stat -json
    set stat [json::json2dict [read_text $report]]
    file delete $report
    set counts [dict get $stat design num_cells_by_type]

    set problems {}
    set logic [logic_cells]
    set total 0
    dict for {type count} $counts {
        if {$type ni $logic} {
            lappend problems "$count instance(s) of $type, which is no logic cell of the library"
        } else {
            incr total $count
        }
    }
    foreach name $logic {
        if {![dict exists $counts $name]} {
            lappend problems "$name does not appear"
        }
    }
    if {$total < $min_cells} {
        lappend problems "$total logic cells, fewer than $min_cells"
    }

    # A constant or an assign left over could not be built by the placer.
    set text [read_text $netlist]
    set constants [regexp -all -- {\d*'[sS]?[bBoOdDhH]} $text]
    if {$constants > 0} {
        lappend problems "$constants constant(s) in the netlist"
    }
    set assigns [regexp -all -line -- {^\s*assign\s} $text]
    if {$assigns > 0} {
        lappend problems "$assigns assign statement(s) in the netlist"
    }

    set sorted {}
    foreach type [lsort [dict keys $counts]] {
        lappend sorted $type [dict get $counts $type]
    }
    return [list $problems $sorted]
}

# Cell areas come from the Liberty. A type that it lacks has none.
proc synth::statistics {netlist liberty counts problems} {
    variable top
    set tree  [libparse::read_file $liberty]
    set known [libparse::cells $tree]
    set logic [logic_cells]

    lappend lines \
        "Synthesis of $top" \
        "netlist  $netlist" \
        "Liberty  $liberty" \
        "" \
        [format "%-10s %8s %12s" cell count "area um2"]
    set total 0
    set total_area 0.0
    foreach {type count} $counts {
        set area ""
        if {$type in $known} {
            set each [libparse::attribute [libparse::cell $tree $type] area]
            set area [format "%.2f" [expr {$each * $count}]]
            if {$type in $logic} {
                incr total $count
                set total_area [expr {$total_area + $each * $count}]
            }
        }
        lappend lines [format "%-10s %8d %12s" $type $count $area]
    }
    lappend lines [format "%-10s %8d %12.2f" "logic" $total $total_area]
    lappend lines ""
    if {[llength $problems] == 0} {
        lappend lines "result   pass"
    } else {
        foreach problem $problems {
            lappend lines "problem  $problem"
        }
        lappend lines "result   FAIL"
    }
    return [join $lines \n]
}

#------------------------------------------------------------------------
# Arguments
#------------------------------------------------------------------------

if {[lindex $argv 0] eq "-check"} {
    if {$argc < 2 || $argc > 3} {
        synth::fail "usage: yosys -c block/synth.tcl -- -check NETLIST \[LIBERTY\]"
    }
    set synth::check_only [file normalize [lindex $argv 1]]
    if {$argc == 3} {
        set synth::liberty [file normalize [lindex $argv 2]]
    }
} else {
    if {$argc > 2} {
        synth::fail "usage: yosys -c block/synth.tcl -- \[OUT_FOLDER \[LIBERTY\]\]"
    }
    if {$argc >= 1} {
        set synth::out [file normalize [lindex $argv 0]]
    }
    if {$argc == 2} {
        set synth::liberty [file normalize [lindex $argv 1]]
    }
}

if {![file isfile $synth::liberty]} {
    synth::fail "Liberty $synth::liberty is missing"
}

if {$synth::check_only ne ""} {
    lassign [synth::check $synth::check_only $synth::liberty] problems counts
    puts [synth::statistics $synth::check_only $synth::liberty $counts $problems]
    exit [expr {[llength $problems] > 0}]
}

#------------------------------------------------------------------------
# Synthesis
#------------------------------------------------------------------------

set sources [lsort [glob -nocomplain -directory [file join $synth::root block rtl] *.v]]
if {[llength $sources] == 0} {
    synth::fail "no Verilog in [file join $synth::root block rtl]"
}
file mkdir $synth::out
set netlist [file join $synth::out synth.v]
file delete $netlist

# the RTL instances library cells, which stay black boxes here
yosys read_liberty -lib $synth::liberty
yosys read_verilog {*}$sources
yosys hierarchy -check -top $synth::top
yosys synth -flatten -top $synth::top
yosys abc -liberty $synth::liberty

# constants on tie cells, port-to-port wires on buffers
yosys hilomap -hicell {*}[synth::cell_of 1] -locell {*}[synth::cell_of 0]
yosys insbuf -buf {*}[synth::cell_of A]
yosys opt_clean -purge
yosys write_verilog -noattr -noexpr -nohex -nodec $netlist.part

#------------------------------------------------------------------------
# Checks and statistics
#------------------------------------------------------------------------

lassign [synth::check $netlist.part $synth::liberty] problems counts

set channel [open [file join $synth::out synth.txt] w]
puts $channel [synth::statistics $netlist $synth::liberty $counts $problems]
close $channel

if {[llength $problems] > 0} {
    foreach problem $problems {
        puts stderr "synth: $problem"
    }
    exit 1
}
file rename -force $netlist.part $netlist
