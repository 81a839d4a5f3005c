#------------------------------------------------------------------------
# params.test  Build parameter checks
#------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/tech/template.tcl
source $root/cells.tcl
source $root/gen/params.tcl
set cases [file join $root tests cases cells]

# result of a script run with a case's cell list, which is put back
# afterwards
proc with_case {name script} {
    global cases
    set list $::cell_list
    set options $::cell_options
    try {
        source [file join $cases $name.tcl]
        return [uplevel 1 $script]
    } finally {
        set ::cell_list $list
        set ::cell_options $options
    }
}

#------------------------------------------------------------------------
# Release parameters
#------------------------------------------------------------------------

test params-1.1 {INVX1 takes the release parameters by default} -body {
    params::check INVX1 {}
} -result {kit ihp-sg13g2 drive 1 nmos_l 0.60 pmos_l 0.50 multiplier 1}

test params-1.2 {the release parameters given in full pass unchanged} -body {
    params::check INVX1 {kit ihp-sg13g2 drive 1 nmos_l 0.60 pmos_l 0.50 multiplier 1}
} -result {kit ihp-sg13g2 drive 1 nmos_l 0.60 pmos_l 0.50 multiplier 1}

test params-1.3 {every listed cell passes with the drive of the cell list} -body {
    set wrong {}
    foreach cell [cells::names] {
        set options [params::check $cell {}]
        if {[dict get $options drive] != [cells::field $cell drive]} {
            lappend wrong $cell [dict get $options drive]
        }
    }
    list [expr {[llength [cells::names]] > 0}] $wrong
} -result {1 {}}

test params-1.4 {INVX4 takes drive 4 from the cell list} -body {
    dict get [params::check INVX4 {}] drive
} -result 4

#------------------------------------------------------------------------
# Limits
#------------------------------------------------------------------------

test params-2.1 {drive 0 fails and names its range} -body {
    params::check INVX1 {drive 0}
} -returnCodes error -result {drive: '0' is not a finger count; allowed: 1 to 4}

test params-2.2 {drive 1 passes} -body {
    dict get [params::check INVX4 {drive 1}] drive
} -result 1

test params-2.3 {nmos_l 0.44 fails and names its range} -body {
    params::check INVX1 {nmos_l 0.44}
} -returnCodes error -result {nmos_l: '0.44' is under the layout-rule minimum; allowed: 0.45 to 2.00 um in steps of 0.01 um}

test params-2.4 {nmos_l 0.45 passes} -body {
    dict get [params::check INVX1 {nmos_l 0.45}] nmos_l
} -result 0.45

test params-2.5 {pmos_l 0.39 fails and names its range} -body {
    params::check INVX1 {pmos_l 0.39}
} -returnCodes error -result {pmos_l: '0.39' is under the layout-rule minimum; allowed: 0.40 to 2.00 um in steps of 0.01 um}

test params-2.6 {pmos_l 0.40 passes} -body {
    dict get [params::check INVX1 {pmos_l 0.40}] pmos_l
} -result 0.40

test params-2.7 {multiplier 0 fails and names its range} -body {
    params::check INVX1 {multiplier 0}
} -returnCodes error -result {multiplier: '0' is not a positive integer; allowed: 1 to 4 at drive 1}

test params-2.8 {multiplier 1.5 fails and names its range} -body {
    params::check INVX1 {multiplier 1.5}
} -returnCodes error -result {multiplier: '1.5' is not a positive integer; allowed: 1 to 4 at drive 1}

test params-2.9 {multiplier -2 fails and names its range} -body {
    params::check INVX1 {multiplier -2}
} -returnCodes error -result {multiplier: '-2' is not a positive integer; allowed: 1 to 4 at drive 1}

test params-2.10 {multiplier 2 passes} -body {
    dict get [params::check INVX1 {multiplier 2}] multiplier
} -result 2

test params-2.11 {nmos_l 2.00 passes} -body {
    dict get [params::check INVX1 {nmos_l 2.00}] nmos_l
} -result 2.00

test params-2.12 {nmos_l 2.01 fails and names its range} -body {
    params::check INVX1 {nmos_l 2.01}
} -returnCodes error -result {nmos_l: '2.01' is over the longest gate drawn; allowed: 0.45 to 2.00 um in steps of 0.01 um}

test params-2.13 {pmos_l 2.0 passes} -body {
    dict get [params::check INVX1 {pmos_l 2.0}] pmos_l
} -result 2.0

test params-2.14 {pmos_l 2.01 fails and names its range} -body {
    params::check INVX1 {pmos_l 2.01}
} -returnCodes error -result {pmos_l: '2.01' is over the longest gate drawn; allowed: 0.40 to 2.00 um in steps of 0.01 um}

test params-2.15 {nmos_l 0.455 is off the step and fails} -body {
    params::check INVX1 {nmos_l 0.455}
} -returnCodes error -result {nmos_l: '0.455' is off the 0.01 um step; allowed: 0.45 to 2.00 um in steps of 0.01 um}

test params-2.16 {pmos_l 1.234 is off the step and fails} -body {
    params::check INVX1 {pmos_l 1.234}
} -returnCodes error -result {pmos_l: '1.234' is off the 0.01 um step; allowed: 0.40 to 2.00 um in steps of 0.01 um}

test params-2.17 {drive 4 passes} -body {
    dict get [params::check INVX1 {drive 4}] drive
} -result 4

test params-2.18 {drive 5 fails and names its range} -body {
    params::check INVX1 {drive 5}
} -returnCodes error -result {drive: '5' makes more than 4 fingers; allowed: 1 to 4}

test params-2.19 {multiplier 4 at drive 1 passes} -body {
    dict get [params::check INVX1 {multiplier 4}] multiplier
} -result 4

test params-2.20 {multiplier 5 at drive 1 fails} -body {
    params::check INVX1 {multiplier 5}
} -returnCodes error -result {multiplier: '5' at drive 1 makes 5 fingers, over 4; allowed: 1 to 4 at drive 1}

test params-2.21 {multiplier 2 at drive 2 passes} -body {
    dict get [params::check INVX1 {drive 2 multiplier 2}] multiplier
} -result 2

test params-2.22 {multiplier 3 at drive 2 fails} -body {
    params::check INVX1 {drive 2 multiplier 3}
} -returnCodes error -result {multiplier: '3' at drive 2 makes 6 fingers, over 4; allowed: 1 to 2 at drive 2}

test params-2.23 {INVX4 takes no multiplier} -body {
    params::check INVX4 {multiplier 2}
} -returnCodes error -result {multiplier: '2' at drive 4 makes 8 fingers, over 4; allowed: 1 at drive 4}

test params-2.24 {the drive is checked before the multiplier, in either order given} -body {
    list [catch {params::check INVX1 {drive 5 multiplier 0}} first] $first \
         [catch {params::check INVX1 {multiplier 0 drive 5}} second] $second
} -result {1 {drive: '5' makes more than 4 fingers; allowed: 1 to 4} 1 {drive: '5' makes more than 4 fingers; allowed: 1 to 4}}

#------------------------------------------------------------------------
# Values that are not numbers
#------------------------------------------------------------------------

test params-3.1 {drive abc fails and names its range} -body {
    params::check INVX1 {drive abc}
} -returnCodes error -result {drive: 'abc' is not a finger count; allowed: 1 to 4}

test params-3.2 {nmos_l abc fails and names its range} -body {
    params::check INVX1 {nmos_l abc}
} -returnCodes error -result {nmos_l: 'abc' is not a length in um; allowed: 0.45 to 2.00 um in steps of 0.01 um}

test params-3.3 {pmos_l abc fails and names its range} -body {
    params::check INVX1 {pmos_l abc}
} -returnCodes error -result {pmos_l: 'abc' is not a length in um; allowed: 0.40 to 2.00 um in steps of 0.01 um}

test params-3.4 {multiplier abc fails and names its range} -body {
    params::check INVX1 {multiplier abc}
} -returnCodes error -result {multiplier: 'abc' is not a positive integer; allowed: 1 to 4 at drive 1}

test params-3.5 {nmos_l NaN fails as no length} -body {
    params::check INVX1 {nmos_l NaN}
} -returnCodes error -result {nmos_l: 'NaN' is not a length in um; allowed: 0.45 to 2.00 um in steps of 0.01 um}

test params-3.6 {pmos_l Inf fails as no length} -body {
    params::check INVX1 {pmos_l Inf}
} -returnCodes error -result {pmos_l: 'Inf' is not a length in um; allowed: 0.40 to 2.00 um in steps of 0.01 um}

test params-3.7 {counts in octal, hex or signed form fail} -body {
    set failed {}
    foreach value {010 0x2 +1 { 2}} {
        lappend failed [catch {params::check INVX1 [list drive $value]}]
    }
    set failed
} -result {1 1 1 1}

test params-3.8 {lengths in exponent or signed form fail} -body {
    set failed {}
    foreach value {6e-1 -0.60 +0.60 0,60} {
        lappend failed [catch {params::check INVX1 [list nmos_l $value]}]
    }
    set failed
} -result {1 1 1 1}

#------------------------------------------------------------------------
# Names
#------------------------------------------------------------------------

test params-4.1 {an unknown cell fails and lists the cells} -body {
    params::check NOPE {}
} -returnCodes error -match glob -result {cell: 'NOPE' is not in the cell list; allowed: INVX1, NAND2X1, *, DFFRX1}

test params-4.2 {an unknown parameter fails and lists the parameters} -body {
    params::check INVX1 {width 2}
} -returnCodes error -result {width: unknown parameter; allowed: kit, drive, nmos_l, pmos_l, multiplier}

test params-4.3 {a wrong kit fails and names the kit} -body {
    params::check INVX1 {kit nokit}
} -returnCodes error -result {kit: 'nokit' is not supported; allowed: ihp-sg13g2}

#------------------------------------------------------------------------
# Outside the 3.3 V condition
#------------------------------------------------------------------------

test params-5.1 {release lengths are inside the condition} -body {
    params::outside_condition [params::check INVX1 {}]
} -result 0

test params-5.2 {nmos_l 0.55 is outside the condition} -body {
    params::outside_condition [params::check INVX1 {nmos_l 0.55}]
} -result 1

test params-5.3 {pmos_l 0.45 is outside the condition} -body {
    params::outside_condition [params::check INVX1 {pmos_l 0.45}]
} -result 1

#------------------------------------------------------------------------
# Stacked cells take the inverter's limits
#------------------------------------------------------------------------

test params-6.1 {NAND2X1 takes multiplier 2 at both minimum lengths} -body {
    params::check NAND2X1 {multiplier 2 nmos_l 0.45 pmos_l 0.40}
} -result {kit ihp-sg13g2 drive 1 nmos_l 0.45 pmos_l 0.40 multiplier 2}

test params-6.2 {NOR2X1 takes both lengths at 2.00 um} -body {
    params::check NOR2X1 {nmos_l 2.00 pmos_l 2.00}
} -result {kit ihp-sg13g2 drive 1 nmos_l 2.00 pmos_l 2.00 multiplier 1}

test params-6.3 {AOI21X1 takes drive 2 and multiplier 2} -body {
    params::check AOI21X1 {drive 2 multiplier 2}
} -result {kit ihp-sg13g2 drive 2 nmos_l 0.60 pmos_l 0.50 multiplier 2}

test params-6.4 {NAND2X1 nmos_l 0.44 fails} -body {
    params::check NAND2X1 {nmos_l 0.44}
} -returnCodes error -result {nmos_l: '0.44' is under the layout-rule minimum; allowed: 0.45 to 2.00 um in steps of 0.01 um}

test params-6.5 {NOR2X1 pmos_l 0.39 fails} -body {
    params::check NOR2X1 {pmos_l 0.39}
} -returnCodes error -result {pmos_l: '0.39' is under the layout-rule minimum; allowed: 0.40 to 2.00 um in steps of 0.01 um}

test params-6.6 {AOI21X1 nmos_l 2.01 fails} -body {
    params::check AOI21X1 {nmos_l 2.01}
} -returnCodes error -result {nmos_l: '2.01' is over the longest gate drawn; allowed: 0.45 to 2.00 um in steps of 0.01 um}

test params-6.7 {NAND2X1 multiplier 5 fails} -body {
    params::check NAND2X1 {multiplier 5}
} -returnCodes error -result {multiplier: '5' at drive 1 makes 5 fingers, over 4; allowed: 1 to 4 at drive 1}

test params-6.8 {NOR2X1 multiplier 3 at drive 2 fails} -body {
    params::check NOR2X1 {drive 2 multiplier 3}
} -returnCodes error -result {multiplier: '3' at drive 2 makes 6 fingers, over 4; allowed: 1 to 2 at drive 2}

#------------------------------------------------------------------------
# Options of the cell list
#------------------------------------------------------------------------

test params-7.1 {NAND2X2 takes multiplier 2 from the cell list} -body {
    params::check NAND2X2 {}
} -result {kit ihp-sg13g2 drive 1 nmos_l 0.60 pmos_l 0.50 multiplier 2}

test params-7.2 {INVX1L10 takes 1.00 um on both devices from the cell list} -body {
    params::check INVX1L10 {}
} -result {kit ihp-sg13g2 drive 1 nmos_l 1.00 pmos_l 1.00 multiplier 1}

test params-7.3 {an option given for a variant overrides the cell's own} -body {
    list [params::check INVX1L10 {nmos_l 0.45}] [params::check NAND2X2 {multiplier 1}]
} -result {{kit ihp-sg13g2 drive 1 nmos_l 0.45 pmos_l 1.00 multiplier 1} {kit ihp-sg13g2 drive 1 nmos_l 0.60 pmos_l 0.50 multiplier 1}}

test params-7.4 {NAND2X2 at multiplier 2 takes no more than drive 2} -body {
    list [dict get [params::check NAND2X2 {drive 2}] multiplier] \
        [catch {params::check NAND2X2 {drive 3}} problem] $problem
} -result {2 1 {multiplier: '2' at drive 3 makes 6 fingers, over 4; allowed: 1 at drive 3}}

test params-7.5 {a cell's own option out of range fails like a given one} -body {
    set saved $::cell_options
    try {
        set ::cell_options {INVX1L10 {nmos_l 0.44 pmos_l 1.00}}
        params::check INVX1L10 {}
    } finally {
        set ::cell_options $saved
    }
} -returnCodes error -result {nmos_l: '0.44' is under the layout-rule minimum; allowed: 0.45 to 2.00 um in steps of 0.01 um}

test params-7.6 {a garbled option table fails the check} -body {
    with_case odd_options {params::check INVX1 {}}
} -returnCodes error -result {cells: options 'nmos_l 1.00 pmos_l' of INVX1L10 are not parameter and value pairs}

#------------------------------------------------------------------------
# Release cells
#------------------------------------------------------------------------

test params-8.1 {no listed cell is drawn outside the condition} -body {
    lmap cell [cells::names] {expr {[params::cell_note $cell] eq "" ? [continue] : $cell}}
} -result {}

test params-8.2 {a case cell at nmos_l 0.50 carries the note} -body {
    with_case outside {list [params::cell_note INVX1L05] [params::cell_note INVX1L10]}
} -result {{drawn below L 0.60/0.50 um} {}}

test params-8.3 {the release cells are the built ones, without a case cell outside} -body {
    list [expr {[params::release_cells] eq [cells::names yes]}] \
        [with_case outside {expr {[params::release_cells] eq [cells::names yes]}}] \
        [with_case outside {lsearch -exact [params::release_cells] INVX1L05}] \
        [with_case outside {expr {"INVX1L05" in [cells::names yes]}}]
} -result {1 0 -1 1}

test params-8.4 {the condition note holds at the release lengths and 0.01 um under} -body {
    list [params::condition_note [params::check INVX1 {}]] \
        [params::condition_note [params::check INVX1 {nmos_l 0.59}]] \
        [params::condition_note [params::check INVX1 {pmos_l 0.49}]]
} -result {{} {drawn below L 0.60/0.50 um} {drawn below L 0.60/0.50 um}}

test params-8.5 {the sign-off configuration lists the release cells} -body {
    set channel [open $root/signoff/tub-smith.toml]
    set text [read $channel]
    close $channel
    if {![regexp -line {^cells\s*=\s*\[(.*)\]\s*$} $text -> body]} {
        error "signoff/tub-smith.toml has no cells line"
    }
    set listed [regexp -all -inline {[A-Za-z0-9_]+} $body]
    list [lsort $listed] [llength $listed]
} -result [list [lsort [params::release_cells]] [llength [params::release_cells]]]

#------------------------------------------------------------------------
# Cell list fields
#------------------------------------------------------------------------

test cells-1.1 {a known field of a known cell} -body {
    list [cells::field INVX1 recipe] [cells::field INVX1 ports]
} -result {inverter {A Y VDD VNB VSS}}

test cells-1.2 {an unknown field fails and lists the fields} -body {
    cells::field INVX1 colour
} -returnCodes error -result {cells: unknown field 'colour'; fields are function, ports, drive, recipe, release, built}

test cells-1.3 {an unknown cell fails and lists the cells} -body {
    cells::field NOPE drive
} -returnCodes error -match glob -result {cell: unknown cell 'NOPE'; cells are INVX1, NAND2X1, *, DFFRX1}

cleanupTests
