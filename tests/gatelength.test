#------------------------------------------------------------------------
# gatelength.test  Variant gate lengths, drawn and refused
#------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases $root/tests/cases/gatelength

#------------------------------------------------------------------------
# Helpers
#------------------------------------------------------------------------

proc magicrc {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set path $env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
    if {![file readable $path]} {
        error "$path is missing"
    }
    return $path
}

proc python {} {
    global env
    if {![info exists env(PYTHON_EXE)] || ![file executable $env(PYTHON_EXE)]} {
        error "PYTHON_EXE does not name a Python with KLayout's module"
    }
    return $env(PYTHON_EXE)
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc scratch_copy {} {
    global root
    set scratch [exec mktemp -d -t tub-smith-gatelength.XXXXXX]
    foreach part {tech cells.tcl gen} {
        file copy $root/$part $scratch/$part
    }
    return $scratch
}

# {status stdout stderr} of a command run from a folder, its output kept
# in a folder of its own so that nothing is written beside the cases
proc run {folder command} {
    set output [exec mktemp -d -t tub-smith-run.XXXXXX]
    set here [pwd]
    cd $folder
    try {
        set status 0
        if {[catch {exec {*}$command < /dev/null > $output/out 2> $output/err} problem options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] ne "CHILDSTATUS"} {
                error "[lindex $command 0] did not run to an exit: $problem"
            }
            set status [lindex $code 2]
        }
        return [list $status [read_text $output/out] [read_text $output/err]]
    } finally {
        cd $here
        file delete -force $output
    }
}

proc messages {text prefix} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp "^$prefix: (.*)\$" $line -> message]} {
            lappend found $message
        }
    }
    return $found
}

# {status messages} of one variant build; Magic reads its console when a
# script stops short of quit, so stdin comes from /dev/null.
proc build {scratch cell variant options} {
    if {[auto_execok magic] eq ""} {
        error "magic is not on PATH"
    }
    set command [list env TUB_CELL=$cell TUB_VARIANT=$variant TUB_OPTIONS=$options \
        TUB_OUT=$scratch/build magic -dnull -noconsole -rcfile [magicrc] gen/build.tcl]
    lassign [run $scratch $command] status out err
    return [list $status [concat [messages $out build] [messages $err build]]]
}

# every file under a variant's folder
proc left {scratch variant} {
    set found {}
    set folders [list $scratch/build/variant/$variant]
    while {[llength $folders]} {
        set folders [lassign $folders folder]
        foreach path [lsort [glob -nocomplain -directory $folder *]] {
            if {[file isdirectory $path]} {
                lappend folders $path
            } else {
                lappend found [string range $path [string length $scratch/build/] end]
            }
        }
    }
    return $found
}

# {status gates error} from the reader, each gate as {kind length width}
proc gates {path} {
    global root
    lassign [run $root [list [python] $root/tests/gates.py $path]] status out err
    set found {}
    foreach line [split [string trim $out] \n] {
        if {[regexp {^gate (\S+) length (\S+) width (\S+) at} $line -> kind length width]} {
            lappend found [list $kind $length $width]
        } elseif {$line ne ""} {
            error "gates.py printed '$line'"
        }
    }
    return [list $status $found [messages $err gates]]
}

# distinct drawn lengths of each kind
proc lengths {found} {
    set result {}
    foreach kind {nmos pmos} {
        set seen {}
        foreach gate $found {
            if {[lindex $gate 0] eq $kind && [lindex $gate 1] ni $seen} {
                lappend seen [lindex $gate 1]
            }
        }
        lappend result $kind [lsort $seen]
    }
    return $result
}

# gates of each kind
proc fingers {found} {
    set result {}
    foreach kind {nmos pmos} {
        lappend result $kind [llength [lsearch -all -index 0 -exact $found $kind]]
    }
    return $result
}

# {status messages lengths gates} of a variant built and read back
proc drawn {scratch variant options} {
    lassign [build $scratch INVX1 $variant $options] status messages
    if {$status != 0} {
        return [list $status $messages]
    }
    lassign [gates $scratch/build/variant/$variant/gds/INVX1.gds] read found problem
    return [list $status $messages [lengths $found] [llength $found]]
}

# {status messages lengths fingers} of a variant of any cell
proc drawn_cell {scratch cell variant options} {
    lassign [build $scratch $cell $variant $options] status messages
    if {$status != 0} {
        return [list $status $messages]
    }
    lassign [gates $scratch/build/variant/$variant/gds/$cell.gds] read found problem
    return [list $status $messages [lengths $found] [fingers $found]]
}

set scratch [scratch_copy]

#------------------------------------------------------------------------
# Gate reader
#------------------------------------------------------------------------

test gatelength-1.1 {gates are measured along their channel, either way round} -body {
    gates $cases/turned.txt
} -result {0 {{nmos 0.450 0.810} {pmos 0.400 1.890}} {}}

test gatelength-1.2 {a layout without a gate fails} -body {
    gates $cases/nogate.txt
} -result {1 {} {{no gate (GatPoly AND Activ) in NOGATE}}}

test gatelength-1.3 {a missing file fails} -body {
    gates $cases/absent.gds
} -match glob -result {1 {} {{*/absent.gds is missing}}}

test gatelength-1.4 {a file that is no layout fails} -body {
    gates $cases/garbled.gds
} -match glob -result {1 {} {{*garbled.gds is no readable layout: *}}}

test gatelength-1.5 {a gate that is not a rectangle fails} -body {
    gates $cases/notched.txt
} -result {1 {} {{gate at (0.5,0;1.2,0.81) is not a rectangle}}}

#------------------------------------------------------------------------
# Inverter gate lengths drawn as asked
#------------------------------------------------------------------------

test gatelength-2.1 {NMOS at the 0.45 um minimum} -body {
    drawn $scratch N045 {nmos_l 0.45}
} -result {0 {{INVX1 done, width 1.500 um}} {nmos 0.450 pmos 0.500} 2}

test gatelength-2.2 {NMOS at its release 0.60 um} -body {
    drawn $scratch N060 {nmos_l 0.60}
} -result {0 {{INVX1 done, width 1.500 um}} {nmos 0.600 pmos 0.500} 2}

test gatelength-2.3 {NMOS at the 2.00 um upper end widens the cell} -body {
    drawn $scratch N200 {nmos_l 2.0}
} -result {0 {{INVX1 done, width 3.000 um}} {nmos 2.000 pmos 0.500} 2}

test gatelength-2.4 {PMOS at the 0.40 um minimum} -body {
    drawn $scratch P040 {pmos_l 0.40}
} -result {0 {{INVX1 done, width 1.500 um}} {nmos 0.600 pmos 0.400} 2}

test gatelength-2.5 {PMOS at its release 0.50 um} -body {
    drawn $scratch P050 {pmos_l 0.50}
} -result {0 {{INVX1 done, width 1.500 um}} {nmos 0.600 pmos 0.500} 2}

test gatelength-2.6 {PMOS at the 2.00 um upper end widens the cell} -body {
    drawn $scratch P200 {pmos_l 2.0}
} -result {0 {{INVX1 done, width 3.000 um}} {nmos 0.600 pmos 2.000} 2}

test gatelength-2.7 {four fingers at 1.86 um, the widest inverter between two tub ties} -body {
    drawn $scratch D4L186 {drive 4 nmos_l 1.86 pmos_l 1.86}
} -result {0 {{INVX1 done, width 9.500 um}} {nmos 1.860 pmos 1.860} 8}

test gatelength-2.7a {four fingers at 1.87 um are wider than the room between ties and leave no view} -body {
    set result [drawn $scratch D4L187 {drive 4 nmos_l 1.87 pmos_l 1.87}]
    list {*}$result [file exists $scratch/build/variant/D4L187]
} -result {1 {{width: INVX1 at drive 4, multiplier 1, nmos_l 1.87, pmos_l 1.87 is 10.00 um wide, more than the 9.50 um between two tub ties at the 10.5 um tie pitch; allowed: fewer fingers or shorter gates}} 0}

test gatelength-2.8 {two fingers by multiplier at both minimum lengths} -body {
    drawn $scratch M2MIN {multiplier 2 nmos_l 0.45 pmos_l 0.40}
} -result {0 {{INVX1 done, width 2.500 um}} {nmos 0.450 pmos 0.400} 4}

#------------------------------------------------------------------------
# Refused values leave no view
#------------------------------------------------------------------------

set refused {
    3.1  INVX1   nmos_l_text  {nmos_l abc}
        {nmos_l: 'abc' is not a length in um; allowed: 0.45 to 2.00 um in steps of 0.01 um}
    3.2  INVX1   nmos_l_short {nmos_l 0.44}
        {nmos_l: '0.44' is under the layout-rule minimum; allowed: 0.45 to 2.00 um in steps of 0.01 um}
    3.3  INVX1   pmos_l_short {pmos_l 0.39}
        {pmos_l: '0.39' is under the layout-rule minimum; allowed: 0.40 to 2.00 um in steps of 0.01 um}
    3.4  INVX1   nmos_l_long  {nmos_l 2.01}
        {nmos_l: '2.01' is over the longest gate drawn; allowed: 0.45 to 2.00 um in steps of 0.01 um}
    3.5  INVX1   pmos_l_long  {pmos_l 2.01}
        {pmos_l: '2.01' is over the longest gate drawn; allowed: 0.40 to 2.00 um in steps of 0.01 um}
    3.6  INVX1   drive_zero   {drive 0}
        {drive: '0' is not a finger count; allowed: 1 to 4}
    3.7  INVX1   drive_wide   {drive 5}
        {drive: '5' makes more than 4 fingers; allowed: 1 to 4}
    3.8  INVX1   mult_zero    {multiplier 0}
        {multiplier: '0' is not a positive integer; allowed: 1 to 4 at drive 1}
    3.9  INVX1   mult_half    {multiplier 1.5}
        {multiplier: '1.5' is not a positive integer; allowed: 1 to 4 at drive 1}
    3.10 INVX1   mult_wide    {drive 2 multiplier 3}
        {multiplier: '3' at drive 2 makes 6 fingers, over 4; allowed: 1 to 2 at drive 2}
    3.11 INVX1   unknown      {width 2}
        {width: unknown parameter; allowed: kit, drive, nmos_l, pmos_l, multiplier}
    3.12 INVX1   wrong_kit    {kit nokit}
        {kit: 'nokit' is not supported; allowed: ihp-sg13g2}
    3.13 NAND2X1 nand_n_short {nmos_l 0.44}
        {nmos_l: '0.44' is under the layout-rule minimum; allowed: 0.45 to 2.00 um in steps of 0.01 um}
    3.14 NAND2X1 nand_p_long  {pmos_l 2.01}
        {pmos_l: '2.01' is over the longest gate drawn; allowed: 0.40 to 2.00 um in steps of 0.01 um}
    3.15 NAND2X1 nand_mult    {multiplier 5}
        {multiplier: '5' at drive 1 makes 5 fingers, over 4; allowed: 1 to 4 at drive 1}
    3.16 NOR2X1  nor_p_short  {pmos_l 0.39}
        {pmos_l: '0.39' is under the layout-rule minimum; allowed: 0.40 to 2.00 um in steps of 0.01 um}
    3.17 NOR2X1  nor_n_long   {nmos_l 2.01}
        {nmos_l: '2.01' is over the longest gate drawn; allowed: 0.45 to 2.00 um in steps of 0.01 um}
    3.18 NOR2X1  nor_drive    {drive 5}
        {drive: '5' makes more than 4 fingers; allowed: 1 to 4}
    3.19 AOI21X1 aoi21_n_short {nmos_l 0.44}
        {nmos_l: '0.44' is under the layout-rule minimum; allowed: 0.45 to 2.00 um in steps of 0.01 um}
    3.20 AOI21X1 aoi21_p_long {pmos_l 2.01}
        {pmos_l: '2.01' is over the longest gate drawn; allowed: 0.40 to 2.00 um in steps of 0.01 um}
    3.21 AOI21X1 aoi21_mult   {drive 2 multiplier 3}
        {multiplier: '3' at drive 2 makes 6 fingers, over 4; allowed: 1 to 2 at drive 2}
    3.22 AOI21X1 aoi21_step   {nmos_l 0.455}
        {nmos_l: '0.455' is off the 0.01 um step; allowed: 0.45 to 2.00 um in steps of 0.01 um}
}

foreach {number cell variant options message} $refused {
    test gatelength-$number "$cell $options fails and leaves no view" -body {
        lassign [build $scratch $cell $variant $options] status messages
        list $status $messages [left $scratch $variant] [file exists $scratch/build/variant/$variant]
    } -result [list 1 [list $message] {} 0]
}

#------------------------------------------------------------------------
# Cells drawn out of bounds or with a cut net fail
#------------------------------------------------------------------------

proc patch_inverter {scratch body} {
    set channel [open $scratch/gen/cells/inverter.tcl a]
    puts $channel "rename recipe::inverter recipe::inverter_drawn"
    puts $channel [list proc recipe::inverter {cell options} \
        "set width \[recipe::inverter_drawn \$cell \$options\]\n$body\nreturn \$width"]
    close $channel
}

set setup   {set patched [scratch_copy]}
set cleanup {file delete -force $patched}

test gatelength-4.1 {poly off the cell's side fails the build} -setup $setup -body {
    patch_inverter $patched {route::rect poly -0.20 1.00 0.05 1.20}
    lassign [build $patched INVX1 OUT {nmos_l 0.45}] status messages
    list $status $messages [left $patched OUT] [file exists $patched/build/variant/OUT]
} -cleanup $cleanup -match glob -result {1 {{bounds: devices reaches -0.2 *, outside the cell 0 0 1.500 5.460}} {} 0}

#------------------------------------------------------------------------
# Stacked recipes drawn as asked
#------------------------------------------------------------------------

# Each longest gate is the last that keeps the cell within the 9.50 um
# between two tub ties, drawn beside the other gate at its minimum.
set stacked {
    5.1  NAND2X1 NF1MIN  {nmos_l 0.45 pmos_l 0.40}
        4.500 {nmos 0.450 pmos 0.400} {nmos 4 pmos 4}
    5.2  NAND2X1 NF1N186 {nmos_l 1.86 pmos_l 0.40}
        9.500 {nmos 1.860 pmos 0.400} {nmos 4 pmos 4}
    5.3  NAND2X1 NF1P186 {nmos_l 0.45 pmos_l 1.86}
        9.500 {nmos 0.450 pmos 1.860} {nmos 4 pmos 4}
    5.4  NAND2X1 NF2     {multiplier 2}
        8.500 {nmos 0.600 pmos 0.500} {nmos 8 pmos 8}
    5.5  NAND2X1 NF2DRV  {drive 2}
        8.500 {nmos 0.600 pmos 0.500} {nmos 8 pmos 8}
    5.6  NAND2X1 NF2MIN  {multiplier 2 nmos_l 0.45 pmos_l 0.40}
        8.000 {nmos 0.450 pmos 0.400} {nmos 8 pmos 8}
    5.7  NAND2X1 NF2L074 {multiplier 2 nmos_l 0.74 pmos_l 0.74}
        9.500 {nmos 0.740 pmos 0.740} {nmos 8 pmos 8}
    5.8  NOR2X1  RF1MIN  {nmos_l 0.45 pmos_l 0.40}
        8.000 {nmos 0.450 pmos 0.400} {nmos 6 pmos 8}
    5.9  NOR2X1  RF1N074 {nmos_l 0.74 pmos_l 0.40}
        9.500 {nmos 0.740 pmos 0.400} {nmos 6 pmos 8}
    5.10 NOR2X1  RF1P074 {nmos_l 0.45 pmos_l 0.74}
        9.500 {nmos 0.450 pmos 0.740} {nmos 6 pmos 8}
    5.11 AOI21X1 AF1MIN  {nmos_l 0.45 pmos_l 0.40}
        7.000 {nmos 0.450 pmos 0.400} {nmos 6 pmos 7}
    5.12 AOI21X1 AF1N090 {nmos_l 0.90 pmos_l 0.40}
        9.500 {nmos 0.900 pmos 0.400} {nmos 6 pmos 7}
    5.13 AOI21X1 AF1P090 {nmos_l 0.45 pmos_l 0.90}
        9.500 {nmos 0.450 pmos 0.900} {nmos 6 pmos 7}
}

foreach {number cell variant options width lengths counts} $stacked {
    test gatelength-$number "$cell $options is drawn at its lengths and fingers" -body {
        drawn_cell $scratch $cell $variant $options
    } -result [list 0 [list "$cell done, width $width um"] $lengths $counts]
}

#------------------------------------------------------------------------
# Stacked recipes wider than the room between ties
#------------------------------------------------------------------------

set wide {
    6.1  NAND2X1 NF1N187 {nmos_l 1.87 pmos_l 0.40}
        {width: NAND2X1 at drive 1, multiplier 1, nmos_l 1.87, pmos_l 0.40 is 10.00 um wide, more than the 9.50 um between two tub ties at the 10.5 um tie pitch; allowed: fewer fingers or shorter gates}
    6.2  NAND2X1 NF1P187 {nmos_l 0.45 pmos_l 1.87}
        {width: NAND2X1 at drive 1, multiplier 1, nmos_l 0.45, pmos_l 1.87 is 10.00 um wide, more than the 9.50 um between two tub ties at the 10.5 um tie pitch; allowed: fewer fingers or shorter gates}
    6.3  NAND2X1 NF2N075 {multiplier 2 nmos_l 0.75 pmos_l 0.40}
        {width: NAND2X1 at drive 1, multiplier 2, nmos_l 0.75, pmos_l 0.40 is 10.00 um wide, more than the 9.50 um between two tub ties at the 10.5 um tie pitch; allowed: fewer fingers or shorter gates}
    6.4  NAND2X1 NF2P075 {drive 2 nmos_l 0.45 pmos_l 0.75}
        {width: NAND2X1 at drive 2, multiplier 1, nmos_l 0.45, pmos_l 0.75 is 10.00 um wide, more than the 9.50 um between two tub ties at the 10.5 um tie pitch; allowed: fewer fingers or shorter gates}
    6.5  NAND2X1 NF3MIN  {multiplier 3 nmos_l 0.45 pmos_l 0.40}
        {width: NAND2X1 at drive 1, multiplier 3, nmos_l 0.45, pmos_l 0.40 is 11.50 um wide, more than the 9.50 um between two tub ties at the 10.5 um tie pitch; allowed: fewer fingers or shorter gates}
    6.6  NOR2X1  RF1N075 {nmos_l 0.75 pmos_l 0.40}
        {width: NOR2X1 at drive 1, multiplier 1, nmos_l 0.75, pmos_l 0.40 is 10.00 um wide, more than the 9.50 um between two tub ties at the 10.5 um tie pitch; allowed: fewer fingers or shorter gates}
    6.7  NOR2X1  RF1P075 {nmos_l 0.45 pmos_l 0.75}
        {width: NOR2X1 at drive 1, multiplier 1, nmos_l 0.45, pmos_l 0.75 is 10.00 um wide, more than the 9.50 um between two tub ties at the 10.5 um tie pitch; allowed: fewer fingers or shorter gates}
    6.8  NOR2X1  RF2MIN  {multiplier 2 nmos_l 0.45 pmos_l 0.40}
        {width: NOR2X1 at drive 1, multiplier 2, nmos_l 0.45, pmos_l 0.40 is 15.00 um wide, more than the 9.50 um between two tub ties at the 10.5 um tie pitch; allowed: fewer fingers or shorter gates}
    6.9  AOI21X1 AF1N091 {nmos_l 0.91 pmos_l 0.40}
        {width: AOI21X1 at drive 1, multiplier 1, nmos_l 0.91, pmos_l 0.40 is 10.00 um wide, more than the 9.50 um between two tub ties at the 10.5 um tie pitch; allowed: fewer fingers or shorter gates}
    6.10 AOI21X1 AF1P091 {nmos_l 0.45 pmos_l 0.91}
        {width: AOI21X1 at drive 1, multiplier 1, nmos_l 0.45, pmos_l 0.91 is 10.00 um wide, more than the 9.50 um between two tub ties at the 10.5 um tie pitch; allowed: fewer fingers or shorter gates}
    6.11 AOI21X1 AF2MIN  {multiplier 2 nmos_l 0.45 pmos_l 0.40}
        {width: AOI21X1 at drive 1, multiplier 2, nmos_l 0.45, pmos_l 0.40 is 13.00 um wide, more than the 9.50 um between two tub ties at the 10.5 um tie pitch; allowed: fewer fingers or shorter gates}
}

foreach {number cell variant options message} $wide {
    test gatelength-$number "$cell $options is wider than the room and leaves no view" -body {
        lassign [build $scratch $cell $variant $options] status messages
        list $status $messages [left $scratch $variant] [file exists $scratch/build/variant/$variant]
    } -result [list 1 [list $message] {} 0]
}

file delete -force $scratch
cleanupTests
