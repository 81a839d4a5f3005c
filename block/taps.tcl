#------------------------------------------------------------------------
# taps.tcl  End caps and tub ties of every row
#------------------------------------------------------------------------

namespace eval taps {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

source $taps::root/tech/template.tcl
source $taps::root/cells.tcl

#------------------------------------------------------------------------
# Tie geometry from the template
#------------------------------------------------------------------------

# built cell that a recipe draws
proc taps::cell {recipe} {
    set found {}
    foreach name [cells::names yes] {
        if {[cells::field $name recipe] eq $recipe} {
            lappend found $name
        }
    }
    if {[llength $found] != 1} {
        error "taps: cells.tcl holds [llength $found] built cells of recipe $recipe"
    }
    return [lindex $found 0]
}

# {width tie_left tie_right} in um, from the cell's own left edge with
# the master unflipped. The ENDCAP's outer edge is its left edge.
proc taps::shape {recipe} {
    switch -- $recipe {
        endcap {
            set width [expr {$template::endcap_sites * $template::site_width}]
            return [list $width $template::nbl_enclosure [expr {$width - $template::tie_inset}]]
        }
        tap {
            set width [expr {$template::tap_sites * $template::site_width}]
            return [list $width $template::tie_inset [expr {$width - $template::tie_inset}]]
        }
    }
    error "taps: no tie in recipe $recipe"
}

proc taps::dbu {um dbu} {
    return [expr {int(round($um * $dbu))}]
}

# {width centre} in database units, the centre from the unflipped left edge
proc taps::tie {recipe dbu} {
    lassign [taps::shape $recipe] width left right
    return [list [taps::dbu $width $dbu] [taps::dbu [expr {($left + $right) / 2.0}] $dbu]]
}

proc taps::flipped {orient} {
    switch -- $orient {
        R0 - MX   { return 0 }
        MY - R180 { return 1 }
    }
    error "taps: orientation $orient is not one of a row cell"
}

# orientation of the right-hand end cap in a row of this orientation
proc taps::mirror {orient} {
    return [dict get {R0 MY MY R0 MX R180 R180 MX} $orient]
}

#------------------------------------------------------------------------
# Spread along a row
#------------------------------------------------------------------------

# Left edges of the TAPBB between the two end caps of a row from left to
# right, all in database units. Tie centres are spread evenly and each
# TAPBB is put on the nearest site. One more gap is taken whenever the
# rounding pushes a gap past the pitch.
proc taps::spread {left right site pitch endcap_width endcap_tie tap_width} {
    if {$right - $left < 2 * $endcap_width} {
        error "taps: a row of [expr {$right - $left}] units has no room for two end caps of $endcap_width"
    }
    set first [expr {$left + $endcap_tie}]
    set last  [expr {$right - $endcap_tie}]
    set span  [expr {$last - $first}]
    set low   [expr {$left + $endcap_width}]
    set high  [expr {$right - $endcap_width - $tap_width}]
    set half  [expr {$tap_width / 2.0}]

    set gaps [expr {max(1, int(ceil(double($span) / $pitch)))}]
    while {$gaps <= $span / $site + 1} {
        set edges {}
        set centres [list $first]
        for {set k 1} {$k < $gaps} {incr k} {
            set ideal [expr {$first + double($k) * $span / $gaps - $half}]
            set edge  [expr {$left + int(round(($ideal - $left) / $site)) * $site}]
            set edge  [expr {min(max($edge, $low), $high)}]
            if {[llength $edges] && $edge < [lindex $edges end] + $tap_width} {
                error "taps: a row of $span units between end-cap ties cannot hold taps at pitch $pitch"
            }
            lappend edges $edge
            lappend centres [expr {$edge + $half}]
        }
        lappend centres $last
        if {[taps::largest_gap $centres] <= $pitch} {
            return $edges
        }
        incr gaps
    }
    error "taps: a row of $span units between end-cap ties cannot hold taps at pitch $pitch"
}

proc taps::largest_gap {centres} {
    set largest ""
    foreach a [lrange $centres 0 end-1] b [lrange $centres 1 end] {
        set gap [expr {$b - $a}]
        if {$largest eq "" || $gap > $largest} {
            set largest $gap
        }
    }
    return $largest
}

#------------------------------------------------------------------------
# Placement
#------------------------------------------------------------------------

proc taps::master {name recipe dbu} {
    set master [[ord::get_db] findMaster $name]
    if {$master eq "NULL"} {
        error "taps: no master $name in the database"
    }
    set width [lindex [taps::tie $recipe $dbu] 0]
    if {[$master getWidth] != $width} {
        error [format "taps: %s is %.3f um wide in the database, the template gives %.3f" \
            $name [expr {[$master getWidth] / double($dbu)}] [expr {$width / double($dbu)}]]
    }
    return $master
}

proc taps::place {block master name x y orient} {
    set inst [odb::dbInst_create $block $master $name]
    if {$inst eq "NULL"} {
        error "taps: instance $name exists already"
    }
    $inst setOrient $orient
    $inst setLocation $x $y
    $inst setPlacementStatus FIRM
    return $inst
}

# ENDCAP at both ends of every row and TAPBB between them. FIRM is the
# database name of DEF FIXED.
proc taps::insert {} {
    set block [ord::get_db_block]
    if {$block eq "NULL"} {
        error "taps: no block is loaded"
    }
    set dbu    [$block getDbUnitsPerMicron]
    set pitch  [taps::dbu $template::tie_pitch $dbu]
    set site   [taps::dbu $template::site_width $dbu]
    set endcap [taps::cell endcap]
    set tap    [taps::cell tap]
    set endcap_master [taps::master $endcap endcap $dbu]
    set tap_master    [taps::master $tap tap $dbu]
    lassign [taps::tie endcap $dbu] endcap_width endcap_tie
    set tap_width [lindex [taps::tie tap $dbu] 0]

    set rows [$block getRows]
    if {[llength $rows] == 0} {
        error "taps: the block has no rows"
    }
    set endcaps 0
    set taps 0
    set index 0
    foreach row $rows {
        set box    [$row getBBox]
        set left   [$box xMin]
        set right  [$box xMax]
        set y      [$box yMin]
        set orient [$row getOrient]
        if {[[$row getSite] getWidth] != $site} {
            error "taps: row [$row getName] is not on sites of $template::site_width um"
        }
        taps::flipped $orient

        set edges [taps::spread $left $right $site $pitch $endcap_width $endcap_tie $tap_width]
        taps::place $block $endcap_master ${endcap}_LEFT_$index $left $y $orient
        taps::place $block $endcap_master ${endcap}_RIGHT_$index \
            [expr {$right - $endcap_width}] $y [taps::mirror $orient]
        set number 0
        foreach edge $edges {
            taps::place $block $tap_master ${tap}_${index}_[incr number] $edge $y $orient
        }
        incr endcaps 2
        incr taps [llength $edges]
        incr index
    }
    puts "taps: $endcaps $endcap and $taps $tap in $index rows"
    return [expr {$endcaps + $taps}]
}

#------------------------------------------------------------------------
# Measurement
#------------------------------------------------------------------------

# tie centre of a placed TAPBB or ENDCAP, in database units
proc taps::tie_centre {inst dbu} {
    set name [[$inst getMaster] getName]
    if {$name eq [taps::cell tap]} {
        set recipe tap
    } elseif {$name eq [taps::cell endcap]} {
        set recipe endcap
    } else {
        error "taps: $name holds no tub tie"
    }
    set centre [lindex [taps::tie $recipe $dbu] 1]
    set box [$inst getBBox]
    if {[taps::flipped [$inst getOrient]]} {
        return [expr {[$box xMax] - $centre}]
    }
    return [expr {[$box xMin] + $centre}]
}

# Twice the largest distance from any point of the span {a b} to its
# nearest tie, in database units. Doubling keeps a midpoint between two
# ties a whole number.
proc taps::reach {a b ties} {
    set worst 0
    foreach point [list $a $b] {
        set nearest ""
        foreach tie $ties {
            set distance [expr {abs($point - $tie)}]
            if {$nearest eq "" || $distance < $nearest} {
                set nearest $distance
            }
        }
        set worst [expr {max($worst, 2 * $nearest)}]
    }
    foreach low [lrange $ties 0 end-1] high [lrange $ties 1 end] {
        if {2 * $a <= $low + $high && $low + $high <= 2 * $b} {
            set worst [expr {max($worst, $high - $low)}]
        }
    }
    return $worst
}

# {ties gap logic reach cell} of one row from its tie centres and its
# logic cells {name a b ...}. gap and reach are empty where there is
# nothing to measure, and reach is twice the distance.
proc taps::row_figures {ties cells} {
    set ties [lsort -integer $ties]
    set gap [taps::largest_gap $ties]
    set reach ""
    set farthest ""
    if {[llength $ties]} {
        foreach {name a b} $cells {
            set value [taps::reach $a $b $ties]
            if {$reach eq "" || $value > $reach} {
                set reach $value
                set farthest $name
            }
        }
    }
    return [list [llength $ties] $gap [expr {[llength $cells] / 3}] $reach $farthest]
}
