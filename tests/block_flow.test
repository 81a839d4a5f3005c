#------------------------------------------------------------------------
# block_flow.test  Arithmetic and log reading of the block flow
#------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases block_flow]

source [file join $root block flow.tcl]

proc read_case {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

#------------------------------------------------------------------------
# Utilisation and core
#------------------------------------------------------------------------

test flow-1.1 {targets step down from the start to the floor} -body {
    flow::targets 0.80 0.70 0.01
} -result {0.80 0.79 0.78 0.77 0.76 0.75 0.74 0.73 0.72 0.71 0.70}

test flow-1.2 {a floor above the start gives no target} -body {
    flow::targets 0.70 0.71 0.01
} -returnCodes error -match glob -result {*no utilisation*}

test flow-1.3 {the core never falls below the target} -body {
    set low {}
    foreach area {4000.0 10158.33 15419.04 30000.0} {
        foreach target {0.70 0.75 0.80} {
            lassign [flow::core $area $target] rows sites
            set core [expr {$rows * $template::row_height * $sites * $template::site_width}]
            if {$area / $core < $target} {
                lappend low $area $target
            }
        }
    }
    set low
} -result {}

test flow-1.4 {the core is near square} -body {
    lassign [flow::core 15419.04 0.75] rows sites
    list $rows $sites
} -result {26 289}

#------------------------------------------------------------------------
# Router log
#------------------------------------------------------------------------

test flow-2.1 {violations per iteration of a clean route} -body {
    flow::check_route [read_case clean.log]
} -result {0 66 1 8 2 13 3 0}

test flow-2.2 {one violation left fails} -body {
    flow::check_route [read_case left_one.log]
} -returnCodes error -result {1 detailed-route violations left after iteration 22}

test flow-2.3 {a zero before the last count does not pass the route} -body {
    flow::violations [read_case left_one.log]
} -result {0 61 1 0 22 1}

test flow-2.4 {a garbled count fails} -body {
    flow::violations [read_case garbled.log]
} -returnCodes error -match glob -result {*unreadable router line*6l.}

test flow-2.5 {a count before any iteration fails} -body {
    flow::violations [read_case unstarted.log]
} -returnCodes error -match glob -result {*unreadable router line*}

test flow-2.6 {a log without a count fails} -body {
    flow::violations [read_case no_count.log]
} -returnCodes error -result {no violation count in the router's log}

test flow-2.7 {an empty log fails} -body {
    flow::violations ""
} -returnCodes error -result {no violation count in the router's log}

test flow-2.8 {the last wire length is taken} -body {
    flow::last_figure [read_case clean.log] {Total wire length = \d+ um}
} -result {Total wire length = 15229 um}

test flow-2.9 {a missing figure fails} -body {
    flow::last_figure [read_case garbled.log] {Total number of vias = \d+}
} -returnCodes error -match glob -result {*no match*}

#------------------------------------------------------------------------
# Tie pins on the VNB stripes
#------------------------------------------------------------------------

# a pin 100 to 400 across and 1320 to 1620 up, in a 1000 by 5460 cell at 2000 5460
test flow-3.1 {pin boxes in the four row orientations} -body {
    lmap orient {R0 MX MY R180} {
        flow::placed_box {100 1320 400 1620} $orient 2000 5460 1000 5460
    }
} -result {{2100 6780 2400 7080} {2100 9300 2400 9600} {2600 6780 2900 7080} {2600 9300 2900 9600}}

test flow-3.2 {an orientation off the rows fails} -body {
    flow::placed_box {0 1320 1000 1620} R90 2000 5460 1000 5460
} -returnCodes error -match glob -result {*R90 is not one of a row cell*}

test flow-3.3 {a stripe past both ends holds the pin} -body {
    flow::on_stripe {2000 6780 3000 7080} {{500 6780 90000 7080}}
} -result 1

test flow-3.4 {a stripe flush with both ends holds the pin} -body {
    flow::on_stripe {2000 6780 3000 7080} {{2000 6780 3000 7080}}
} -result 1

test flow-3.5 {a stripe one grid short at the left end fails} -body {
    flow::on_stripe {2000 6780 3000 7080} {{2005 6780 90000 7080}}
} -result 0

test flow-3.6 {a stripe one grid short at the right end fails} -body {
    flow::on_stripe {2000 6780 3000 7080} {{500 6780 2995 7080}}
} -result 0

test flow-3.7 {a stripe one grid off in height fails} -body {
    list [flow::on_stripe {2000 6780 3000 7080} {{500 6785 90000 7085}}] \
        [flow::on_stripe {2000 6780 3000 7080} {{500 6775 90000 7075}}]
} -result {0 0}

test flow-3.8 {the matching stripe is found in either order} -body {
    set good {500 6780 90000 7080}
    set other {500 14700 90000 15000}
    list [flow::on_stripe {2000 6780 3000 7080} [list $good $other]] \
        [flow::on_stripe {2000 6780 3000 7080} [list $other $good]]
} -result {1 1}

test flow-3.9 {no stripe holds no pin} -body {
    flow::on_stripe {2000 6780 3000 7080} {}
} -result 0

cleanupTests
