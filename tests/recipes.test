#------------------------------------------------------------------------
# recipes.test  Recipe grid, parameter and build checks
#------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases $root/tests/cases/gatelength
namespace eval recipe {}
source $root/tech/template.tcl
source $root/gen/route.tcl
source $root/gen/device.tcl
source $root/gen/stack.tcl
source $root/gen/check.tcl
source $root/cells.tcl
source $root/gen/cells/tie.tcl

set release {kit ihp-sg13g2 drive 1 nmos_l 0.60 pmos_l 0.50 multiplier 1}

proc options {args} {
    global release
    return [dict merge $release $args]
}

#------------------------------------------------------------------------
# Grid
#------------------------------------------------------------------------

# Four gates at 0.98 um take 4.22 um of diffusion, 4.44 um with the edge
# rule, so nine sites; the diffusion is centred, 0.14 um from each side.
test recipes-1.1 {four-gate grid against a hand layout} -body {
    lassign [recipe::grid 4 $release] width columns gates
    list $width $columns $gates
} -result {4.5 {0.290 1.270 2.250 3.230 4.210} {0.780 1.760 2.740 3.720}}

test recipes-1.2 {one gate fits the inverter's three sites} -body {
    lindex [recipe::grid 1 $release] 0
} -result 1.5

test recipes-1.3 {six gates take thirteen sites} -body {
    lindex [recipe::grid 6 $release] 0
} -result 6.5

test recipes-1.4 {a 2.00 um NMOS gate widens the grid to 2.38 um} -body {
    lassign [recipe::grid 1 [options nmos_l 2.00]] width columns gates
    list $width $columns $gates
} -result {3.0 {0.310 2.690} 1.500}

#------------------------------------------------------------------------
# Finger pitch
#------------------------------------------------------------------------

test recipes-2.1 {the longer gate sets the pitch, NMOS longer} -body {
    template::finger_pitch 0.70 0.50
} -result 1.08

test recipes-2.2 {the longer gate sets the pitch, PMOS longer} -body {
    template::finger_pitch 0.50 0.70
} -result 1.08

# At 0.88 um the input pin keeps exactly M1.b from the drain column.
test recipes-2.3 {short gates stop at the Metal1 floor} -body {
    template::finger_pitch 0.45 0.40
} -result 0.88

test recipes-2.4 {0.51 um is just past the floor} -body {
    format %.3f [template::finger_pitch 0.51 0.40]
} -result 0.890

test recipes-2.5 {diffusion of four fingers at the floor} -body {
    format %.3f [device::diffusion 4 0.88]
} -result 3.820

#------------------------------------------------------------------------
# Gate bridge
#------------------------------------------------------------------------

test recipes-3.1 {the bridge takes the shorter gate, NMOS shorter} -body {
    recipe::bridge [options nmos_l 0.45 pmos_l 0.50]
} -result 0.45

test recipes-3.2 {the bridge takes the shorter gate, PMOS shorter} -body {
    recipe::bridge [options nmos_l 0.60 pmos_l 0.40]
} -result 0.4

#------------------------------------------------------------------------
# Recipes drawn at the release parameters only
#------------------------------------------------------------------------

test recipes-4.1 {release parameters pass} -body {
    recipe::single tie $release
} -result {}

test recipes-4.2 {multiplier 2 fails and names its value} -body {
    recipe::single tie [options multiplier 2]
} -returnCodes error -result {multiplier: the tie recipe draws multiplier 1 only; allowed: 1}

test recipes-4.3 {drive 2 fails and names its value} -body {
    recipe::single tie [options drive 2]
} -returnCodes error -result {drive: the tie recipe draws drive 1 only; allowed: 1}

test recipes-4.4 {nmos_l 0.61 fails and names the release length} -body {
    recipe::single tie [options nmos_l 0.61]
} -returnCodes error -result {nmos_l: the tie recipe draws the release length only; allowed: 0.60 um}

test recipes-4.5 {pmos_l 0.45 fails and names the release length} -body {
    recipe::single tie [options pmos_l 0.45]
} -returnCodes error -result {pmos_l: the tie recipe draws the release length only; allowed: 0.50 um}

test recipes-4.6 {the release length written 0.6 passes} -body {
    recipe::single tie [options nmos_l 0.6]
} -result {}

test recipes-4.7 {the tie recipe refuses drive 2 before drawing} -body {
    recipe::tie TIEHI [options drive 2]
} -returnCodes error -result {drive: the tie recipe draws drive 1 only; allowed: 1}

test recipes-4.8 {the tie recipe refuses a cell whose function is no constant} -body {
    recipe::tie INVX1 $release
} -returnCodes error -result {function: the tie recipe draws a constant; '!A' is none, allowed: 1, 0}

#------------------------------------------------------------------------
# Stacked recipes: finger factor, runs and reach
#------------------------------------------------------------------------

source $root/gen/cells/aoi21.tcl

test recipes-7.1 {the finger factor is drive times multiplier} -body {
    list [recipe::copies $release] [recipe::copies [options multiplier 2]] \
         [recipe::copies [options drive 2]] [recipe::copies [options drive 2 multiplier 2]]
} -result {1 2 2 4}

test recipes-7.2 {runs of neighbouring indices} -body {
    list [recipe::runs {}] [recipe::runs {4 5 6}] [recipe::runs {0 2 3 7}]
} -result {{} {{4 6}} {{0 0} {2 3} {7 7}}}

test recipes-7.3 {one AOI21 copy is the release pattern} -body {
    recipe::aoi21_pattern 1
} -result {{A B A B C C C} {Y n VSS n Y VSS Y {}} {p VDD p VDD p Y p Y}}

# The second copy is mirrored and shares column 7, a PMOS output without
# NMOS; the third shares column 14, an NMOS output over node p.
test recipes-7.4 {AOI21 copies alternate and share their end columns} -body {
    lassign [recipe::aoi21_pattern 3] inputs nmos pmos
    list [lrange $inputs 4 9] [lrange $inputs 10 17] [lindex $nmos 7] [lindex $pmos 7] \
         [lindex $nmos 14] [lindex $pmos 14] [llength $nmos] [llength $pmos]
} -result {{C C C C C C} {B A B A A B A B} {} Y Y p 22 22}

# Cell widths at the longest gates that fit 9.50 um, and 0.01 um past them
proc grid_width {gates nmos_l pmos_l} {
    lindex [recipe::grid $gates [options nmos_l $nmos_l pmos_l $pmos_l]] 0
}

test recipes-7.5 {NAND2 reaches 1.86 um at f 1 and 0.74 um at f 2} -body {
    list [grid_width 4 1.86 0.40] [grid_width 4 0.45 1.87] \
         [grid_width 8 0.74 0.40] [grid_width 8 0.45 0.75] [grid_width 12 0.45 0.40]
} -result {9.5 10.0 9.5 10.0 11.5}

test recipes-7.6 {NOR2 reaches 0.74 um at f 1 and no length at f 2} -body {
    list [grid_width 8 0.45 0.74] [grid_width 8 0.75 0.40] [grid_width 16 0.45 0.40]
} -result {9.5 10.0 15.0}

test recipes-7.7 {AOI21 reaches 0.90 um at f 1 and no length at f 2} -body {
    list [grid_width 7 0.90 0.40] [grid_width 7 0.45 0.91] [grid_width 14 0.45 0.40]
} -result {9.5 10.0 13.0}

#------------------------------------------------------------------------
# Buffer drawn at the cell list's drive only
#------------------------------------------------------------------------

source $root/cells.tcl
source $root/gen/cells/buffer.tcl

set buffer [options drive 2]

test recipes-6.1 {BUFX2 at its release parameters passes} -body {
    recipe::buffer_options BUFX2 $buffer
} -result {}

test recipes-6.2 {drive 1, under the cell list's 2, fails} -body {
    recipe::buffer_options BUFX2 [dict replace $buffer drive 1]
} -returnCodes error -result {drive: the buffer recipe draws the drive of the cell list only; allowed: 2}

test recipes-6.3 {drive 3, over the cell list's 2, fails} -body {
    recipe::buffer_options BUFX2 [dict replace $buffer drive 3]
} -returnCodes error -result {drive: the buffer recipe draws the drive of the cell list only; allowed: 2}

test recipes-6.4 {multiplier 2 fails} -body {
    recipe::buffer_options BUFX2 [dict replace $buffer multiplier 2]
} -returnCodes error -result {multiplier: the buffer recipe draws multiplier 1 only; allowed: 1}

test recipes-6.5 {nmos_l 0.01 um either side of the release length fails} -body {
    list [catch {recipe::buffer_options BUFX2 [dict replace $buffer nmos_l 0.61]} one] $one \
         [catch {recipe::buffer_options BUFX2 [dict replace $buffer nmos_l 0.59]} two] $two
} -result {1 {nmos_l: the buffer recipe draws the release length only; allowed: 0.60 um} 1 {nmos_l: the buffer recipe draws the release length only; allowed: 0.60 um}}

test recipes-6.6 {pmos_l 0.51 fails and names the release length} -body {
    recipe::buffer_options BUFX2 [dict replace $buffer pmos_l 0.51]
} -returnCodes error -result {pmos_l: the buffer recipe draws the release length only; allowed: 0.50 um}

test recipes-6.7 {a drive that is no number fails} -body {
    recipe::buffer_options BUFX2 [dict replace $buffer drive two]
} -returnCodes error -result {drive: the buffer recipe draws the drive of the cell list only; allowed: 2}

test recipes-6.8 {a cell missing from the cell list fails} -body {
    recipe::buffer_options BUFX8 $buffer
} -returnCodes error -match glob -result {cell: unknown cell 'BUFX8'*}

#------------------------------------------------------------------------
# Cell bounds
#------------------------------------------------------------------------

set inside {
    devices {0.110 0.750 1.390 4.870}
    ties    {0.000 5.310 1.500 5.610}
    metal   {0.000 -0.220 1.500 5.680}
}

test recipes-5.1 {an inverter inside its cell passes} -body {
    check::inside $inside 1.5 5.46
} -result {}

test recipes-5.2 {devices 0.005 um past the left side fail} -body {
    check::inside [dict replace $inside devices {-0.005 0.750 1.390 4.870}] 1.5 5.46
} -result {{bounds: devices reaches -0.005 0.750 1.390 4.870, outside the cell 0 0 1.500 5.460}}

test recipes-5.3 {metal 0.005 um past the right side fails} -body {
    check::inside [dict replace $inside metal {0.000 -0.220 1.505 5.680}] 1.5 5.46
} -result {{bounds: metal reaches 0.000 -0.220 1.505 5.680, outside the cell 0 0 1.500 5.460}}

test recipes-5.4 {devices 0.005 um over the top fail} -body {
    check::inside [dict replace $inside devices {0.110 0.750 1.390 5.465}] 1.5 5.46
} -result {{bounds: devices reaches 0.110 0.750 1.390 5.465, outside the cell 0 0 1.500 5.460}}

test recipes-5.5 {devices 0.005 um under the bottom fail} -body {
    check::inside [dict replace $inside devices {0.110 -0.005 1.390 4.870}] 1.5 5.46
} -result {{bounds: devices reaches 0.110 -0.005 1.390 4.870, outside the cell 0 0 1.500 5.460}}

test recipes-5.6 {ties may straddle the rail edge, not the side} -body {
    list [check::inside [dict replace $inside ties {0.000 5.310 1.500 5.610}] 1.5 5.46] \
         [llength [check::inside [dict replace $inside ties {-0.005 5.310 1.500 5.610}] 1.5 5.46]]
} -result {{} 1}

test recipes-5.7 {a group that was not drawn passes} -body {
    check::inside [dict replace $inside ties {}] 1.5 5.46
} -result {}

test recipes-5.8 {a garbled box fails} -body {
    check::inside [dict replace $inside metal {0 0 wide 5}] 1.5 5.46
} -result {{bounds: '0 0 wide 5' is no box for metal}}

test recipes-5.9 {a missing group fails} -body {
    check::inside [dict remove $inside ties] 1.5 5.46
} -result {{bounds: no box for ties}}

cleanupTests
