#------------------------------------------------------------------------
# equiv.tcl  Equivalence of the mapped netlist and the RTL
#------------------------------------------------------------------------

# Run as: yosys -c block/equiv.tcl [-- NETLIST [TOP RTL_FILE ...]]
# Defaults are build/block/synth.v against block/rtl/*.v with top
# sensor_if. The cell models come from verilog/tubsmith.v.

namespace eval equiv {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable netlist [file join $root build block synth.v]
    variable top     sensor_if
    variable sources [lsort [glob -nocomplain -directory [file join $root block rtl] *.v]]
    variable models  [file join $root verilog tubsmith.v]
}

proc equiv::fail {message} {
    puts stderr "equiv: $message"
    exit 1
}

proc equiv::count {selection} {
    set text [yosys tee -q -s result.string select -count {*}$selection]
    if {![regexp {(\d+) objects} $text -> found]} {
        fail "cannot read a count from '$text'"
    }
    return $found
}

#------------------------------------------------------------------------
# Arguments
#------------------------------------------------------------------------

if {$argc >= 1} {
    set equiv::netlist [file normalize [lindex $argv 0]]
}
if {$argc == 2} {
    equiv::fail "usage: yosys -c block/equiv.tcl -- \[NETLIST \[TOP RTL_FILE ...\]\]"
}
if {$argc >= 3} {
    set equiv::top [lindex $argv 1]
    set equiv::sources [lmap path [lrange $argv 2 end] {file normalize $path}]
}

if {[llength $equiv::sources] == 0} {
    equiv::fail "no RTL files"
}
foreach path [list $equiv::netlist $equiv::models {*}$equiv::sources] {
    if {![file isfile $path]} {
        equiv::fail "$path is missing"
    }
}

set started [clock milliseconds]

#------------------------------------------------------------------------
# Gate side
#------------------------------------------------------------------------

yosys read_verilog $equiv::models
yosys read_verilog $equiv::netlist
if {[catch {yosys hierarchy -check -top $equiv::top} problem]} {
    equiv::fail "netlist $equiv::netlist does not elaborate with top $equiv::top"
}
yosys proc
yosys flatten
yosys rename $equiv::top gate
yosys design -stash gate

#------------------------------------------------------------------------
# Gold side
#------------------------------------------------------------------------

# the RTL instances library cells too
yosys read_verilog $equiv::models
yosys read_verilog {*}$equiv::sources
if {[catch {yosys hierarchy -check -top $equiv::top} problem]} {
    equiv::fail "RTL does not elaborate with top $equiv::top"
}
yosys proc
yosys flatten
yosys rename $equiv::top gold
yosys design -stash gold

#------------------------------------------------------------------------
# Miter and proof
#------------------------------------------------------------------------

yosys design -copy-from gold -as gold gold
yosys design -copy-from gate -as gate gate

# A design without outputs would give an empty miter that proves at once.
set outputs [equiv::count gold/o:*]
if {$outputs == 0} {
    equiv::fail "$equiv::top has no outputs to compare"
}

yosys miter -equiv -flatten -make_assert gold gate miter
yosys hierarchy -top miter

# The proof has no time limit, so sat either proves or finds a
# counterexample. Anything else in its log fails as undecided.
close [file tempfile log equiv.log]
yosys tee -q -o $log sat -prove-asserts -show-inputs -show-outputs miter
set channel [open $log]
set text [read $channel]
close $channel
file delete $log

set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

if {[regexp {SAT proof finished - model found: FAIL!} $text]} {
    if {[regexp {\n(  Signal Name .*)$} $text -> table]} {
        puts stderr [string trimright $table]
    }
    equiv::fail "$equiv::netlist differs from the RTL of $equiv::top"
}
if {![regexp {SAT proof finished - no model found: SUCCESS!} $text]} {
    equiv::fail "the proof of $equiv::netlist ended undecided"
}

puts "Equivalence of $equiv::top"
puts "netlist   $equiv::netlist"
puts "RTL       [join $equiv::sources {, }]"
puts "models    $equiv::models"
puts "outputs   $outputs port(s) compared"
puts [format "time      %.2f s" $seconds]
puts "result    proven"
