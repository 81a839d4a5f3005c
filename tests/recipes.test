#------------------------------------------------------------------------
# recipes.test  Recipe grid and parameter checks
#------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
namespace eval recipe {}
source $root/tech/template.tcl
source $root/gen/route.tcl
source $root/gen/device.tcl
source $root/gen/stack.tcl

#------------------------------------------------------------------------
# Grid
#------------------------------------------------------------------------

# Four gates at 0.98 um take 4.22 um of diffusion, 4.44 um with the edge
# rule, so nine sites; the diffusion is centred, 0.14 um from each side.
test recipes-1.1 {four-gate grid against a hand layout} -body {
    lassign [recipe::grid 4] width columns gates
    list $width $columns $gates
} -result {4.5 {0.290 1.270 2.250 3.230 4.210} {0.780 1.760 2.740 3.720}}

test recipes-1.2 {one gate fits the inverter's three sites} -body {
    lindex [recipe::grid 1] 0
} -result 1.5

test recipes-1.3 {six gates take thirteen sites} -body {
    lindex [recipe::grid 6] 0
} -result 6.5

#------------------------------------------------------------------------
# One drive and one width
#------------------------------------------------------------------------

test recipes-2.1 {drive 1 and multiplier 1 pass} -body {
    recipe::single nand {drive 1 multiplier 1}
} -result {}

test recipes-2.2 {multiplier 2 fails and names its range} -body {
    recipe::single nand {drive 1 multiplier 2}
} -returnCodes error -result {multiplier: the nand recipe draws multiplier 1 only; allowed: 1}

test recipes-2.3 {drive 2 fails and names its range} -body {
    recipe::single aoi21 {drive 2 multiplier 1}
} -returnCodes error -result {drive: the aoi21 recipe draws drive 1 only; allowed: 1}

cleanupTests
