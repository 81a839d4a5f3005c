#------------------------------------------------------------------------
# block_taps.test  Tie placement and tie check of the block
#------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases block_taps]
source $root/block/taps.tcl
source $cases/geometry.tcl

#------------------------------------------------------------------------
# Helpers
#------------------------------------------------------------------------

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# {status output} of one command, stdout and stderr together
proc run {command} {
    set status 0
    if {[catch {exec {*}$command < /dev/null 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "[lindex $command 0] did not run: $output"
        }
        set status [lindex $code 2]
        regsub {\nchild process exited abnormally$} $output "" output
    }
    return [list $status $output]
}

proc run_check {database {environment {}}} {
    global root
    return [run [list env {*}$environment [info nameofexecutable] $root/block/tiecheck.tcl {*}$database]]
}

# The case floorplans are built once, by one OpenROAD run, into a folder
# that is removed at the end of the file.
proc floorplans {} {
    global cases env floorplan_folder
    if {[info exists floorplan_folder]} {
        return $floorplan_folder
    }
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set folder [exec mktemp -d -t tub-smith-taps.XXXXXX]
    lassign [run [list env TUB_CASES_OUT=$folder openroad -exit -no_init -no_splash \
        $cases/floorplans.tcl]] status output
    if {$status || ![regexp -line {^floorplans: written$} $output]} {
        file delete -force $folder
        error "the case floorplans were not built: $output"
    }
    set floorplan_folder $folder
    return $folder
}

proc check_case {name} {
    return [run_check [file join [floorplans] $name.odb]]
}

# {row {orient ties gap logic reach result farthest} ...} of a check
proc row_lines {output} {
    set rows {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+)\s+(R0|MX|MY|R180)\s+(\d+)\s+(\S+)\s+(\d+)\s+(\S+)\s+(\S+)\s*(\S*)$} \
                $line -> name orient ties gap logic reach result farthest]} {
            dict set rows $name [list $orient $ties $gap $logic $reach $result $farthest]
        }
    }
    return $rows
}

proc worst_lines {output} {
    return [regexp -all -inline -line {^worst .*$} $output]
}

proc last_line {output} {
    return [lindex [split [string trimright $output \n] \n] end]
}

# {rows insts count again} of the listing written after taps::insert
proc inserted {} {
    set rows {}
    set insts {}
    set count ""
    set again ""
    foreach line [split [string trim [read_text [file join [floorplans] inserted.txt]]] \n] {
        switch -- [lindex $line 0] {
            count { set count [lindex $line 1] }
            again { set again [lindex $line 1] }
            row   { lappend rows [lrange $line 1 end] }
            inst  { lappend insts [lrange $line 1 end] }
            default { error "inserted.txt: unread line '$line'" }
        }
    }
    return [list $rows $insts $count $again]
}

# figures in database units at 1000 per um, printed as the check does
proc dbu {um} {
    return [expr {int(round($um * 1000))}]
}

proc um {value} {
    return [format %.3f [expr {$value / 1000.0}]]
}

set pitch [dbu $geometry::pitch]
set grid  [dbu $geometry::grid]

proc widest {centres} {
    set widest 0
    foreach a [lrange $centres 0 end-1] b [lrange $centres 1 end] {
        set widest [expr {max($widest, $b - $a)}]
    }
    return $widest
}

# Tie centres that taps::insert should give a row of this many sites
# starting at 0: the fewest gaps within the pitch, each TAPBB on the site
# nearest its even share of the span between the end cap ties.
proc planned {sites} {
    global pitch
    set site  [dbu $geometry::site]
    set half  [dbu $geometry::half]
    set first [dbu $geometry::cap]
    set last  [expr {$sites * $site - $first}]
    set span  [expr {$last - $first}]
    set gaps  [expr {max(1, ($span + $pitch - 1) / $pitch)}]
    set centres [list $first]
    for {set k 1} {$k < $gaps} {incr k} {
        set ideal [expr {$first + double($k) * $span / $gaps}]
        lappend centres [expr {$half + $site * int(round(($ideal - $half) / $site))}]
    }
    lappend centres $last
    return $centres
}

# tie centres in database units, taken from the template alone
proc centre {master orient left right} {
    if {$master eq "TAPBB"} {
        return [expr {($left + $right) / 2}]
    }
    set offset [expr {int(round(1000 * ($template::nbl_enclosure \
        + $template::endcap_sites * $template::site_width - $template::tie_inset) / 2.0))}]
    if {$orient in {MY R180}} {
        return [expr {$right - $offset}]
    }
    return [expr {$left + $offset}]
}

#------------------------------------------------------------------------
# Tie geometry
#------------------------------------------------------------------------

test taps-1.1 {tie widths and centres come from the template} -body {
    list [taps::tie endcap 1000] [taps::tie tap 1000] [taps::cell endcap] [taps::cell tap]
} -result {{2000 1525} {1000 500} ENDCAP TAPBB}

test taps-1.2 {tie centres lie on the VNB Metal1 of the committed LEF} -body {
    set text [read_text $root/lef/tubsmith.lef]
    set found {}
    foreach cell {TAPBB ENDCAP} recipe {tap endcap} {
        regexp "MACRO $cell\n.*?PIN VNB\n.*?LAYER Metal1 ;\\s+RECT (\\S+) \\S+ (\\S+) " $text -> x1 x2
        lappend found [expr {int(round(500 * ($x1 + $x2))) == [lindex [taps::tie $recipe 1000] 1]}]
    }
    set found
} -result {1 1}

test taps-1.3 {the right end cap is mirrored in both row orientations} -body {
    list [taps::mirror R0] [taps::mirror MX] [taps::flipped MY] [taps::flipped R180] [taps::flipped MX]
} -result {MY R180 1 1 0}

test taps-1.4 {a turned orientation is refused} -body {
    taps::flipped R90
} -returnCodes error -result {taps: orientation R90 is not one of a row cell}

test taps-1.5 {a recipe without a tie is refused} -body {
    taps::shape inverter
} -returnCodes error -result {taps: no tie in recipe inverter}

#------------------------------------------------------------------------
# Spread along a row
#------------------------------------------------------------------------

# Rows of 8 to 400 sites, 4.0 to 200.0 um, at 1000 units per um.
proc spread_rows {} {
    set rows {}
    for {set sites 8} {$sites <= 400} {incr sites} {
        set right [expr {$sites * 500}]
        set edges [taps::spread 0 $right 500 $::pitch 2000 1525 1000]
        set centres [list 1525]
        foreach edge $edges {
            lappend centres [expr {$edge + 500}]
        }
        lappend centres [expr {$right - 1525}]
        lappend rows $right $edges $centres
    }
    return $rows
}

test taps-2.1 {every gap is within the pitch, and every TAPBB on a site between the end caps} -body {
    set problems {}
    foreach {right edges centres} [spread_rows] {
        if {[taps::largest_gap $centres] > $pitch} {
            lappend problems "$right: gap [taps::largest_gap $centres]"
        }
        set previous 1000
        foreach edge $edges {
            if {$edge % 500 || $edge < 2000 || $edge + 1000 > $right - 2000 || $edge < $previous + 1000} {
                lappend problems "$right: TAPBB at $edge"
            }
            set previous $edge
        }
    }
    set problems
} -result {}

test taps-2.2 {the fewest TAPBB, each gap within one site of the mean} -body {
    set problems {}
    foreach {right edges centres} [spread_rows] {
        set span [expr {$right - 3050}]
        set gaps [expr {max(1, int(ceil($span / double($pitch))))}]
        if {[llength $edges] != $gaps - 1} {
            lappend problems "$right: [llength $edges] TAPBB"
        }
        set mean [expr {double($span) / $gaps}]
        foreach a [lrange $centres 0 end-1] b [lrange $centres 1 end] {
            if {abs($b - $a - $mean) > 500} {
                lappend problems "$right: gap [expr {$b - $a}] against $mean"
            }
        }
    }
    set problems
} -result {}

test taps-2.3 {a row too short for two end caps is refused} -body {
    taps::spread 0 3500 500 $pitch 2000 1525 1000
} -returnCodes error -result {taps: a row of 3500 units has no room for two end caps of 2000}

#------------------------------------------------------------------------
# taps::insert in OpenROAD
#------------------------------------------------------------------------

set expected_rows {}
set total 0
foreach name {ROW_0 ROW_1 ROW_2 ROW_3 ROW_4} orient {R0 MX R0 MX R0} sites $geometry::inserted {
    set centres [planned $sites]
    lappend expected_rows $name $orient [llength $centres] [widest $centres] 1
    incr total [llength $centres]
}

test taps-3.1 {insert returns its count, and a second insert is refused} -body {
    lassign [inserted] rows insts count again
    list $count [llength $insts] $again
} -result [list $total $total {taps: instance ENDCAP_LEFT_0 exists already}]

test taps-3.2 {end caps stand at both row ends, the right one mirrored} -body {
    lassign [inserted] rows insts
    set found {}
    foreach row $rows {
        lassign $row name orient left right y
        set ends {}
        foreach inst $insts {
            lassign $inst inst_name master inst_orient x1 x2 inst_y
            if {$master eq "ENDCAP" && $inst_y == $y && ($x1 == $left || $x2 == $right)} {
                lappend ends [expr {$x1 == $left ? "left" : "right"}] $inst_orient
            }
        }
        lappend found $name $orient $ends
    }
    set found
} -result {ROW_0 R0 {left R0 right MY} ROW_1 MX {left MX right R180} ROW_2 R0 {left R0 right MY} ROW_3 MX {left MX right R180} ROW_4 R0 {left R0 right MY}}

test taps-3.3 {tie gaps stay within the pitch in R0 and MX rows} -body {
    lassign [inserted] rows insts
    set found {}
    foreach row $rows {
        lassign $row name orient left right y
        set centres {}
        foreach inst $insts {
            lassign $inst inst_name master inst_orient x1 x2 inst_y
            if {$inst_y == $y} {
                lappend centres [centre $master $inst_orient $x1 $x2]
            }
        }
        set gap [taps::largest_gap [lsort -integer $centres]]
        lappend found $name $orient [llength $centres] $gap [expr {$gap <= $pitch}]
    }
    set found
} -result $expected_rows

test taps-3.4 {every tie is FIXED, in its row orientation, and TAPBB on a site} -body {
    lassign [inserted] rows insts
    set orients [dict create]
    foreach row $rows {
        dict set orients [lindex $row 4] [lindex $row 1]
    }
    set problems {}
    foreach inst $insts {
        lassign $inst name master orient x1 x2 y status
        if {$status ne "FIRM"} {
            lappend problems "$name $status"
        }
        if {$master eq "TAPBB" && ($orient ne [dict get $orients $y] || $x1 % 500)} {
            lappend problems "$name $orient $x1"
        }
    }
    set problems
} -result {}

#------------------------------------------------------------------------
# Tie check on placed rows
#------------------------------------------------------------------------

# INV_n_MIDDLE spans the midpoint of the first gap of its row, so the
# check gives half that gap as its reach.
set worst_gap {}
set worst_reach {}
foreach index {0 1 2 3 4} sites $geometry::inserted {
    set centres [planned $sites]
    if {$worst_gap eq "" || [widest $centres] > [lindex $worst_gap 1]} {
        set worst_gap [list ROW_$index [widest $centres]]
    }
    set first [expr {[lindex $centres 1] - [lindex $centres 0]}]
    if {$index <= 2 && ($worst_reach eq "" || $first > [lindex $worst_reach 1])} {
        set worst_reach [list ROW_$index $first INV_${index}_MIDDLE]
    }
}
lassign $worst_gap gap_row gap_value
lassign $worst_reach reach_row reach_value reach_cell

test tiecheck-1.1 {the inserted rows with INVX1 pass} -body {
    lassign [check_case inserted] status output
    list $status [dict keys [row_lines $output]] [worst_lines $output] [last_line $output]
} -result [list 0 {ROW_0 ROW_1 ROW_2 ROW_3 ROW_4} [list \
    "worst gap    $gap_row [um $gap_value] um" \
    "worst reach  $reach_row [um [expr {$reach_value / 2.0}]] um ($reach_cell)"] \
    {tiecheck: passed, 5 rows}]

# INV_0 and INV_1 reach from their right edge back to the left end cap tie
set inner_reach [um [expr {[dbu $geometry::inner] + [dbu $geometry::inverter] - [dbu $geometry::cap]}]]

test tiecheck-1.2 {gaps of exactly the pitch pass in R0 and MX rows} -body {
    lassign [check_case at_pitch] status output
    set rows [row_lines $output]
    list $status [lrange [dict get $rows ROW_0] 0 2] [lrange [dict get $rows ROW_1] 0 2] [last_line $output]
} -result [list 0 [list R0 3 [um $pitch]] [list MX 2 [um $pitch]] {tiecheck: passed, 2 rows}]

test tiecheck-1.3 {a TAPBB one grid step past the pitch fails its R0 row} -body {
    lassign [check_case past_tap] status output
    set rows [row_lines $output]
    list $status [lrange [dict get $rows ROW_0] 2 5] [lindex [dict get $rows ROW_1] 5] [last_line $output]
} -result [list 1 [list [um [expr {$pitch + $grid}]] 1 $inner_reach FAIL:gap] pass {tiecheck: FAILED, 1 of 2 rows}]

test tiecheck-1.4 {a right end cap one grid step past the pitch fails its MX row} -body {
    lassign [check_case past_endcap] status output
    set rows [row_lines $output]
    list $status [lindex [dict get $rows ROW_0] 5] [lrange [dict get $rows ROW_1] 2 5] [worst_lines $output]
} -result [list 1 pass [list [um [expr {$pitch + $grid}]] 1 $inner_reach FAIL:gap] [list \
    "worst gap    ROW_1 [um [expr {$pitch + $grid}]] um" \
    "worst reach  ROW_0 $inner_reach um (INV_0)"]]

set wide   [dbu $geometry::wide_gap]
set narrow [dbu $geometry::narrow_gap]
set wide_row   [list 3 [um $wide] 2 [um [expr {$wide / 2.0}]] pass FAR_WIDE]
set narrow_row [list 3 [um $narrow] 1 [um [expr {$narrow / 2.0}]] pass FAR_NARROW]
set wide_worst [list \
    "worst gap    wide [um $wide] um" \
    "worst reach  wide [um [expr {$wide / 2.0}]] um (FAR_WIDE)"]

test tiecheck-2.1 {the worst row and cell are found with the wider row first} -body {
    lassign [check_case order_a] status output
    set rows [row_lines $output]
    list $status [dict get $rows wide] [dict get $rows narrow] [worst_lines $output]
} -result [list 0 [list R0 {*}$wide_row] [list MX {*}$narrow_row] $wide_worst]

test tiecheck-2.2 {the worst row and cell are found with the wider row last} -body {
    lassign [check_case order_b] status output
    set rows [row_lines $output]
    list $status [dict get $rows wide] [dict get $rows narrow] [worst_lines $output]
} -result [list 0 [list MX {*}$wide_row] [list R0 {*}$narrow_row] $wide_worst]

set half_pitch [um [expr {$pitch / 2.0}]]
set half_past  [um [expr {$pitch / 2.0 + $grid}]]

test tiecheck-3.1 {a cell edge exactly half the pitch from a tie passes} -body {
    lassign [check_case far_at] status output
    set rows [row_lines $output]
    list $status [lrange [dict get $rows ROW_0] 4 5] [lrange [dict get $rows ROW_1] 4 5]
} -result [list 0 [list $half_pitch pass] [list $half_pitch pass]]

test tiecheck-3.2 {a cell edge one grid step farther fails, right and left of the ties} -body {
    lassign [check_case far_past] status output
    set rows [row_lines $output]
    list $status [lrange [dict get $rows ROW_0] 4 6] [lrange [dict get $rows ROW_1] 4 6] [last_line $output]
} -result [list 1 [list $half_past FAIL:reach INV_0] [list $half_past FAIL:reach INV_1] {tiecheck: FAILED, 2 of 2 rows}]

test tiecheck-3.3 {rows without a tie fail, with or without logic} -body {
    lassign [check_case no_tie] status output
    set rows [row_lines $output]
    list $status [dict get $rows ROW_1] [dict get $rows ROW_2] [last_line $output]
} -result {1 {MX 0 - 1 - FAIL:no-tie {}} {R0 0 - 0 - FAIL:no-tie {}} {tiecheck: FAILED, 2 of 3 rows}}

test tiecheck-3.4 {an unplaced logic cell fails} -body {
    lassign [check_case unplaced] status output
    list $status [lrange [regexp -all -inline -line {^tiecheck: .*$} $output] 1 end]
} -result {1 {{tiecheck: INV_0 is not placed} {tiecheck: FAILED, 0 of 1 rows, 1 cells unplaced or in no row}}}

test tiecheck-3.5 {a logic cell off the rows fails} -body {
    lassign [check_case off_row] status output
    list $status [lindex [regexp -all -inline -line {^tiecheck: .*$} $output] 1]
} -result {1 {tiecheck: INV_0 stands in no row}}

#------------------------------------------------------------------------
# Faulty inputs
#------------------------------------------------------------------------

test tiecheck-4.1 {a block without rows fails} -body {
    check_case no_rows
} -result {1 {tiecheck: the block has no rows}}

test tiecheck-4.2 {a database without a block fails} -body {
    check_case no_block
} -match glob -result {1 {tiecheck: */no_block.odb holds no block}}

test tiecheck-4.3 {a missing database fails} -body {
    run_check [file join [floorplans] none.odb]
} -match glob -result {1 {tiecheck: */none.odb is missing}}

test tiecheck-4.4 {a text file in place of a database fails} -body {
    run_check $cases/garbled.odb
} -match glob -result {1 {tiecheck: */garbled.odb is no readable database: *}}

test tiecheck-4.5 {a database cut short fails} -body {
    set folder [floorplans]
    set channel [open $folder/inserted.odb rb]
    set head [read $channel 30000]
    close $channel
    set channel [open $folder/cut.odb wb]
    puts -nonewline $channel $head
    close $channel
    lassign [run_check $folder/cut.odb] status output
    list $status [last_line $output]
} -match glob -result {1 {tiecheck: */cut.odb is no readable database: *}}

test tiecheck-4.6 {no database argument fails with the usage} -body {
    run_check {}
} -result {1 {tiecheck: usage: tclsh block/tiecheck.tcl DATABASE}}

test tiecheck-4.7 {without openroad on PATH the check fails} -body {
    run_check [file join [floorplans] inserted.odb] {PATH=/usr/bin:/bin}
} -result {1 {tiecheck: openroad is not on PATH}}

test tiecheck-4.8 {OpenROAD without TUB_ODB fails} -body {
    run [list env -u TUB_ODB openroad -exit -no_init -no_splash $root/block/tiecheck.tcl]
} -result {1 {tiecheck: TUB_ODB names no database}}

if {[info exists floorplan_folder]} {
    file delete -force $floorplan_folder
}
cleanupTests
