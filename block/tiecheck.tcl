#------------------------------------------------------------------------
# tiecheck.tcl  Tub tie distances along every row of a block
#------------------------------------------------------------------------

# Run as: tclsh block/tiecheck.tcl DATABASE
#     or: TUB_ODB=DATABASE openroad -exit -no_init block/tiecheck.tcl

# OpenROAD refuses arguments after its command file, so under tclsh the
# check starts OpenROAD on itself and hands the database over in TUB_ODB.
if {[info commands ::ord::get_db] eq ""} {
    if {[llength $argv] != 1} {
        puts stderr "tiecheck: usage: tclsh block/tiecheck.tcl DATABASE"
        exit 1
    }
    if {[auto_execok openroad] eq ""} {
        puts stderr "tiecheck: openroad is not on PATH"
        exit 1
    }
    set env(TUB_ODB) [file normalize [lindex $argv 0]]
    set script [file normalize [info script]]
    if {[catch {exec openroad -exit -no_init -no_splash $script < /dev/null >@ stdout 2>@ stderr} \
            problem options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS { exit [expr {max(1, [lindex $code 2])}] }
            CHILDKILLED { puts stderr "tiecheck: openroad was killed by [lindex $code 2]" }
            default     { puts stderr "tiecheck: openroad did not run: $problem" }
        }
        exit 1
    }
    exit 0
}

source [file join [file dirname [file normalize [info script]]] taps.tcl]

namespace eval tiecheck {}

proc tiecheck::fail {message} {
    puts "tiecheck: $message"
    exit 1
}

proc tiecheck::um {value dbu} {
    return [format %.3f [expr {$value / double($dbu)}]]
}

#------------------------------------------------------------------------
# Ties and logic cells by row
#------------------------------------------------------------------------

# {rows problems}: rows is a list of {name orient ties cells}, with tie
# centres and logic spans {name a b ...} in database units
proc tiecheck::survey {block dbu} {
    set tie_masters [list [taps::cell tap] [taps::cell endcap]]
    set rows {}
    set by_height [dict create]
    foreach row [$block getRows] {
        set box [$row getBBox]
        dict lappend by_height [$box yMin] [llength $rows] [$box xMin] [$box xMax]
        lappend rows [list [$row getName] [$row getOrient] {} {}]
    }

    set problems {}
    foreach inst [$block getInsts] {
        set master [$inst getMaster]
        set tie [expr {[$master getName] in $tie_masters}]
        if {!$tie && [$master getType] ne "CORE"} {
            continue
        }
        set name [$inst getName]
        if {[$inst getPlacementStatus] in {NONE UNPLACED}} {
            lappend problems "$name is not placed"
            continue
        }
        set box [$inst getBBox]
        set at ""
        if {[dict exists $by_height [$box yMin]]} {
            foreach {index left right} [dict get $by_height [$box yMin]] {
                if {[$box xMin] >= $left && [$box xMax] <= $right} {
                    set at $index
                }
            }
        }
        if {$at eq ""} {
            lappend problems "$name stands in no row"
            continue
        }
        set entry [lindex $rows $at]
        if {$tie} {
            lset entry 2 [linsert [lindex $entry 2] end [taps::tie_centre $inst $dbu]]
        } else {
            lset entry 3 [linsert [lindex $entry 3] end $name [$box xMin] [$box xMax]]
        }
        lset rows $at $entry
    }
    return [list $rows $problems]
}

#------------------------------------------------------------------------
# Report
#------------------------------------------------------------------------

proc tiecheck::report {block} {
    set dbu   [$block getDbUnitsPerMicron]
    set pitch [taps::dbu $template::tie_pitch $dbu]
    lassign [tiecheck::survey $block $dbu] rows problems
    if {[llength $rows] == 0} {
        tiecheck::fail "the block has no rows"
    }

    puts "tiecheck: tie centres at most [tiecheck::um $pitch $dbu] um apart,\
        every logic cell within [tiecheck::um [expr {$pitch / 2.0}] $dbu] um of a tie centre"
    puts [format "%-16s %-6s %5s %9s %6s %9s  %-14s %s" \
        row orient ties "gap um" logic "reach um" result "farthest cell"]

    set failed 0
    set worst_gap ""
    set worst_reach ""
    foreach entry $rows {
        lassign $entry name orient ties cells
        lassign [taps::row_figures $ties $cells] count gap logic reach farthest
        set reasons {}
        if {$count == 0} {
            lappend reasons no-tie
        }
        if {$gap ne "" && $gap > $pitch} {
            lappend reasons "gap"
        }
        if {$reach ne "" && $reach > $pitch} {
            lappend reasons "reach"
        }
        set result pass
        if {[llength $reasons]} {
            set result FAIL:[join $reasons ,]
            incr failed
        }
        if {$gap ne "" && ($worst_gap eq "" || $gap > [lindex $worst_gap 1])} {
            set worst_gap [list $name $gap]
        }
        if {$reach ne "" && ($worst_reach eq "" || $reach > [lindex $worst_reach 1])} {
            set worst_reach [list $name $reach $farthest]
        }
        set gap_text -
        if {$gap ne ""} {
            set gap_text [tiecheck::um $gap $dbu]
        }
        set reach_text -
        if {$reach ne ""} {
            set reach_text [tiecheck::um [expr {$reach / 2.0}] $dbu]
        }
        puts [string trimright [format "%-16s %-6s %5d %9s %6d %9s  %-14s %s" \
            $name $orient $count $gap_text $logic $reach_text $result $farthest]]
    }

    if {$worst_gap ne ""} {
        lassign $worst_gap name gap
        puts "worst gap    $name [tiecheck::um $gap $dbu] um"
    }
    if {$worst_reach ne ""} {
        lassign $worst_reach name reach farthest
        puts "worst reach  $name [tiecheck::um [expr {$reach / 2.0}] $dbu] um ($farthest)"
    }
    foreach problem $problems {
        puts "tiecheck: $problem"
    }
    if {[llength $problems]} {
        tiecheck::fail "FAILED, $failed of [llength $rows] rows, [llength $problems] cells unplaced or in no row"
    }
    if {$failed} {
        tiecheck::fail "FAILED, $failed of [llength $rows] rows"
    }
    puts "tiecheck: passed, [llength $rows] rows"
}

#------------------------------------------------------------------------
# Database
#------------------------------------------------------------------------

if {![info exists env(TUB_ODB)] || $env(TUB_ODB) eq ""} {
    tiecheck::fail "TUB_ODB names no database"
}
set database $env(TUB_ODB)
if {![file isfile $database] || ![file readable $database]} {
    tiecheck::fail "$database is missing"
}
if {[catch {read_db $database} problem]} {
    tiecheck::fail "$database is no readable database: $problem"
}
set chip [[ord::get_db] getChip]
if {$chip eq "NULL" || [$chip getBlock] eq "NULL"} {
    tiecheck::fail "$database holds no block"
}
if {[catch {tiecheck::report [$chip getBlock]} problem]} {
    tiecheck::fail $problem
}
exit 0
