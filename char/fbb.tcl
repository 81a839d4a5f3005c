#------------------------------------------------------------------------
# fbb.tcl  Largest forward bias that the tub rows allow
#------------------------------------------------------------------------

# Run as: tclsh char/fbb.tcl corners | search CORNER OUT [ROWS...] |
# static OUT | merge OUT PART..., after signoff run. Each ROWS is a comma
# list of tub figures, forward_peak,conduction_peak when none is given.

package require json
package require sha256

namespace eval fbb {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # sign-off run whose tub headers, netlists and figures are reused
    variable run build/signoff/tub-smith

    # Each search finds the largest VNB at which every row on its
    # figures holds; the rows come from the sign-off configuration.
    variable searches {
        {forward_peak conduction_peak}
    }

    # search range and steps, mV
    variable lowest  0
    variable highest 500
    variable coarse  100
    variable fine    50

    # point of the quasi-static check of the conduction sum
    variable static_corner  ff_hot_fbb
    variable static_segment inv4

    # VNB in mV -> {figures source} of the corner searched
    variable points {}
}

source [file join $fbb::root bench tub.tcl]
source [file join $fbb::root char corners.tcl]

proc fbb::volts {millivolts} {
    return [format %.2f [expr {$millivolts / 1000.0}]]
}

proc fbb::millivolts {volts} {
    return [expr {int(round($volts * 1000.0))}]
}

#------------------------------------------------------------------------
# Inputs
#------------------------------------------------------------------------

proc fbb::read_report {folder} {
    return [spice::read_report $folder]
}

# {figure max} of the rows on the tub bench's figures that a search holds
proc fbb::limits {path names} {
    set rows {}
    set current {}
    set inside 0
    foreach line [split [tub::read_text $path] \n] {
        set line [string trim [regsub {(^|\s)#.*$} $line ""]]
        if {[regexp {^\[\[?([\w.]+)\]\]?$} $line -> table]} {
            if {$inside} {
                lappend rows $current
            }
            set inside [expr {$table eq "spec"}]
            set current {}
        } elseif {$inside && [regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            dict set current $key [string trim $value \"]
        }
    }
    if {$inside} {
        lappend rows $current
    }

    set found {}
    foreach name $names {
        set matches {}
        foreach row $rows {
            if {[dict exists $row figure] && [dict get $row figure] eq "tub.$name"} {
                lappend matches $row
            }
        }
        if {[llength $matches] != 1} {
            error "$path has [llength $matches] rows on tub.$name, not one"
        }
        set row [lindex $matches 0]
        if {![dict exists $row max] || ![tub::is_number [dict get $row max]]} {
            error "the row on tub.$name in $path has no max"
        }
        dict set found $name [dict get $row max]
    }
    return $found
}

# corners that forward-bias the tub, each with its values
proc fbb::forward_corners {corners} {
    return [dict filter $corners script {name values} {
        expr {[dict get $values vnb] > 0}
    }]
}

# name = value lines of a bench run
proc fbb::printed {text where} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]} {
            if {![tub::is_number $value]} {
                error "$where: $name reads '$value', not a number"
            }
            dict set found $name $value
        }
    }
    return $found
}

# figures of one sign-off run of the tub bench
proc fbb::logged {folder corner names} {
    set path [file join $folder spec tub $corner command.log]
    if {![file readable $path]} {
        error "the sign-off run has no tub log at $corner ($path)"
    }
    set figures [printed [tub::read_text $path] $path]
    set found {}
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "$path gives no $name"
        }
        dict set found $name [dict get $figures $name]
    }
    return $found
}

#------------------------------------------------------------------------
# Search
#------------------------------------------------------------------------

proc fbb::holds {figures limits names} {
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "no figure $name"
        }
        if {[dict get $figures $name] > [dict get $limits $name]} {
            return 0
        }
    }
    return 1
}

# Largest VNB in mV on the search grid at which every row on names
# holds, or none. The rows are taken to fail at every VNB above one at
# which they fail, so a failure at the lowest point ends the search.
# evaluate is a command prefix that gives the figures at a VNB in mV.
proc fbb::search {evaluate limits names start} {
    variable lowest
    variable highest
    variable coarse
    variable fine
    set check [list apply {{evaluate limits names millivolts} {
        fbb::holds [{*}$evaluate $millivolts] $limits $names
    }} $evaluate $limits $names]

    if {[{*}$check $start]} {
        set low $start
        set high ""
        while {$low + $coarse <= $highest} {
            if {![{*}$check [expr {$low + $coarse}]]} {
                set high [expr {$low + $coarse}]
                break
            }
            incr low $coarse
        }
        if {$high eq ""} {
            return $low
        }
    } else {
        if {$start <= $lowest || ![{*}$check $lowest]} {
            return none
        }
        set high $start
        set low $lowest
        while {$high - $coarse > $lowest} {
            if {[{*}$check [expr {$high - $coarse}]]} {
                set low [expr {$high - $coarse}]
                break
            }
            incr high -$coarse
        }
    }
    set middle [expr {$low + $fine}]
    if {$middle < $high && [{*}$check $middle]} {
        return $middle
    }
    return $low
}

# A row set that holds at some VNB and fails at a lower one breaks the
# search's premise, so the study stops rather than give a limit.
proc fbb::check_order {points limits names} {
    variable lowest
    variable highest
    set failed ""
    foreach millivolts [lsort -integer [dict keys $points]] {
        if {$millivolts < $lowest || $millivolts > $highest} {
            continue
        }
        set holds [holds [lindex [dict get $points $millivolts] 0] $limits $names]
        if {!$holds && $failed eq ""} {
            set failed $millivolts
        } elseif {$holds && $failed ne ""} {
            error "[join $names { and }] hold at [volts $millivolts] V but fail at [volts $failed] V,\
                so no single limit can be given"
        }
    }
}

# figures at one VNB of the corner: a sign-off run's where one is at
# that bias, else a run of the bench's transient
proc fbb::point {setting millivolts} {
    variable points
    if {![dict exists $points $millivolts]} {
        set folder [file join [dict get $setting out] vnb_[string map {. p - m} [volts $millivolts]]]
        dict set points $millivolts [list [measure $folder $setting [volts $millivolts]] study]
    }
    return [lindex [dict get $points $millivolts] 0]
}

# the tub bench's transient alone at one VNB, on a sign-off run's
# header and netlist
proc fbb::measure {folder setting vnb} {
    set header  [dict get $setting header]
    set netlist [dict get $setting netlist]
    set probed [tub::probed_segments $netlist [dict get $setting lef] $template::tie_pitch]
    dict with probed {}

    set deck [tub::tran_deck $header $netlist $segments [dict get $setting vdd] $vnb]
    tub::check_junctions $deck [concat {*}[lmap segment $segments {dict get $segment nodes}]]
    tub::check_conduction $deck $segments $subckts $diodes
    set text [tub::run $folder $deck]
    set bounces [tub::bounce_figures $text $segments]
    set lines [tub::peak_lines [tub::peak_figures $text $segments] [tub::prefixes $bounces]]
    return [printed [join $lines \n] $folder]
}

#------------------------------------------------------------------------
# Runs
#------------------------------------------------------------------------

# Every ngspice run takes the kit's .spiceinit from a folder of its own.
proc fbb::kit_init {folder} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    file mkdir $folder
    file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set env(SPICE_USERINIT_DIR) [file normalize $folder]
    set env(PDK) ihp-sg13g2
}

# header, netlist and supply of one corner's sign-off run of the bench
proc fbb::setting {corner values out} {
    variable root
    variable run
    set folder [file join $root $run spec tub $corner]
    set found [dict create out $out vdd [dict get $values vdd] lef $tub::lef]
    foreach {key name} {header header.spice netlist cells.spice} {
        set path [file join $folder $name]
        if {![file readable $path]} {
            error "the sign-off run has no tub $name at $corner ($path)"
        }
        dict set found $key $path
    }
    return $found
}

proc fbb::run_lines {report limits} {
    set lines [list \
        [format "%-10s %s" run [dict get $report run]] \
        [format "%-10s %s" signoff [dict get $report signoff]] \
        [format "%-10s %s" report [dict get $report report]]]
    dict for {name value} $limits {
        lappend lines [format "%-10s %-16s %s" max $name $value]
    }
    return $lines
}

proc fbb::point_line {corner millivolts figures source names} {
    set line [format "%-10s %-11s %6s" point $corner [volts $millivolts]]
    foreach name $names {
        append line [format "  %-16s %-10s" $name [dict get $figures $name]]
    }
    return "$line  $source"
}

# search of one corner, its sign-off runs at the same process, supply
# and temperature taken as points
proc fbb::search_corner {corner out {searches ""}} {
    variable root
    variable run
    variable points
    if {$searches eq ""} {
        set searches $fbb::searches
    }

    set corners [corners::project $root]
    if {![dict exists [forward_corners $corners] $corner]} {
        error "$corner is no corner of the configuration that forward-biases the tub"
    }
    set values [dict get $corners $corner]
    set names [lsort -unique [concat {*}$searches]]
    set limits [limits [file join $root signoff tub-smith.toml] $names]
    set report [read_report [file join $root $run]]

    set points {}
    dict for {name other} $corners {
        if {[dict get $other process] eq [dict get $values process]
                && [dict get $other vdd] == [dict get $values vdd]
                && [dict get $other temp] == [dict get $values temp]} {
            dict set points [millivolts [dict get $other vnb]] \
                [list [logged [file join $root $run] $name $names] signoff:$name]
        }
    }

    set folder [file join [file dirname [file normalize $out]] $corner]
    kit_init [file join $folder init]
    set setting [setting $corner $values $folder]
    set start [millivolts [dict get $values vnb]]
    set results {}
    foreach rows $searches {
        lappend results $rows [search [list fbb::point $setting] $limits $rows $start]
        check_order $points $limits $rows
    }

    set lines [run_lines $report $limits]
    lappend lines [format "%-10s %-11s %s %s %s %s" corner $corner [dict get $values process] \
        [dict get $values vdd] [dict get $values temp] [volts $start]]
    foreach millivolts [lsort -integer [dict keys $points]] {
        lassign [dict get $points $millivolts] figures source
        lappend lines [point_line $corner $millivolts $figures $source $names]
    }
    foreach {rows limit} $results {
        if {$limit ne "none"} {
            set limit [volts $limit]
        }
        lappend lines [format "%-10s %-11s %-32s %s" limit $corner [join $rows ,] $limit]
    }
    tub::write_text $out "[join $lines \n]\n"
}

#------------------------------------------------------------------------
# Quasi-static check
#------------------------------------------------------------------------

proc fbb::static {out} {
    variable root
    variable run
    variable static_corner
    variable static_segment

    set corners [corners::project $root]
    if {![dict exists $corners $static_corner]} {
        error "the configuration has no corner $static_corner"
    }
    set values [dict get $corners $static_corner]
    set report [read_report [file join $root $run]]
    set folder [file join [file dirname [file normalize $out]] static]
    kit_init [file join $folder init]
    set setting [setting $static_corner $values $folder]

    set netlist [dict get $setting netlist]
    set probed [tub::probed_segments $netlist [dict get $setting lef] $template::tie_pitch]
    dict with probed {}
    set at [lsearch -exact [lmap segment $segments {dict get $segment prefix}] $static_segment]
    if {$at < 0} {
        error "the tub bench has no segment $static_segment"
    }
    set segment [lindex $segments $at]

    set check [tub::static_check $folder [dict get $setting header] $netlist $segment \
        [dict get $values vdd] [dict get $values vnb] $subckts $diodes]
    set difference [tub::static_difference $check]

    set lines [run_lines $report {}]
    lappend lines \
        [format "%-14s %s" corner $static_corner] \
        [format "%-14s %s" segment $static_segment] \
        [format "%-14s %s" cell [dict get $segment cell]] \
        [format "%-14s %s" vnb_V [volts [millivolts [dict get $values vnb]]]] \
        [format "%-14s %.4f" time_ns [expr {[dict get $check time] * 1e9}]] \
        [format "%-14s %.4g" transient_uA [expr {[dict get $check transient] * 1e6}]] \
        [format "%-14s %.4g" static_uA [expr {[dict get $check static] * 1e6}]] \
        [format "%-14s %.2f" difference_pct [expr {$difference * 100}]] \
        [format "%-14s %g" tolerance_pct [expr {$tub::static_tolerance * 100}]]
    tub::write_text $out "[join $lines \n]\n"
}

#------------------------------------------------------------------------
# Merge
#------------------------------------------------------------------------

proc fbb::merge {out parts} {
    variable root
    variable run
    set report [read_report [file join $root $run]]
    set limits ""
    set body {}
    foreach part $parts {
        set lines [split [string trim [tub::read_text $part]] \n]
        foreach key {run signoff report} line [lrange $lines 0 2] {
            if {[lindex $line 0] ne $key || [lindex $line 1] ne [dict get $report $key]} {
                error "$part is not from the sign-off run of [file join $run report.json]; make it again"
            }
        }
        set maxima [lsearch -all -inline -regexp [lrange $lines 3 end] {^max }]
        if {$limits eq ""} {
            set limits $maxima
        } elseif {$maxima ne $limits} {
            error "$part holds other row limits than [lindex $parts 0]"
        }
        lappend body {*}[lsearch -all -inline -not -regexp [lrange $lines 3 end] {^max }]
    }
    set lines [list \
        "#------------------------------------------------------------------------" \
        "# fbb.txt  Largest forward bias that the tub rows allow" \
        "#------------------------------------------------------------------------" \
        "# Written by char/fbb.tcl from the tub bench's transient; do not edit."]
    lappend lines {*}[run_lines $report {}] {*}$limits {*}$body
    tub::write_text $out "[join $lines \n]\n"
}

#------------------------------------------------------------------------
# Readers
#------------------------------------------------------------------------

proc fbb::number {text what} {
    if {![tub::is_number $text]} {
        error "$what reads '$text', not a number"
    }
    return [expr {double($text)}]
}

# {run signoff report max corners} of fbb.txt; each corner holds its
# process, vdd, temp, vnb, points {{vnb figures source} ..} and limits
# {rows limit ..}, a limit in V or none
proc fbb::read_table {path} {
    if {![file readable $path]} {
        error "$path is missing"
    }
    set found [dict create max {} corners {}]
    set number 0
    foreach line [split [tub::read_text $path] \n] {
        incr number
        set where "$path line $number"
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "#"} {
            continue
        }
        set words [lassign $words key]
        switch -- $key {
            run - signoff - report {
                if {[llength $words] != 1} {
                    error "$where cannot be read: $line"
                }
                dict set found $key [lindex $words 0]
            }
            max {
                if {[llength $words] != 2} {
                    error "$where cannot be read: $line"
                }
                dict set found max [lindex $words 0] [number [lindex $words 1] "$where: max"]
            }
            corner {
                if {[llength $words] != 5 || [lindex $words 1] ni {tt ss ff sf fs}} {
                    error "$where cannot be read: $line"
                }
                lassign $words corner process vdd temp vnb
                dict set found corners $corner [dict create process $process \
                    vdd [number $vdd "$where: vdd"] temp [number $temp "$where: temp"] \
                    vnb [number $vnb "$where: vnb"] points {} limits {}]
            }
            point {
                set words [lassign $words corner bias]
                set source [lindex $words end]
                set pairs [lrange $words 0 end-1]
                if {![dict exists $found corners $corner]} {
                    error "$where: a point of $corner before its corner line"
                }
                if {[llength $pairs] == 0 || [llength $pairs] % 2} {
                    error "$where cannot be read: $line"
                }
                if {$source ne "study" && ![string match signoff:* $source]} {
                    error "$where names no run: $line"
                }
                set figures [dict map {name value} $pairs {number $value "$where: $name"}]
                set point [list [number $bias "$where: vnb"] $figures $source]
                dict with found corners $corner {
                    lappend points $point
                }
            }
            limit {
                if {[llength $words] != 3 || ![dict exists $found corners [lindex $words 0]]} {
                    error "$where cannot be read: $line"
                }
                lassign $words corner rows limit
                if {$limit ne "none"} {
                    set limit [number $limit "$where: limit"]
                }
                set pair [list [split $rows ,] $limit]
                dict with found corners $corner {
                    lappend limits {*}$pair
                }
            }
            default {
                error "$where cannot be read: $line"
            }
        }
    }
    foreach key {run signoff report} {
        if {![dict exists $found $key]} {
            error "$path gives no $key"
        }
    }
    dict for {corner entry} [dict get $found corners] {
        if {[llength [dict get $entry limits]] == 0} {
            error "$path gives no limit at $corner"
        }
    }
    return $found
}

# {key value} of static.txt
proc fbb::read_static {path} {
    if {![file readable $path]} {
        error "$path is missing"
    }
    set found {}
    foreach line [split [string trim [tub::read_text $path]] \n] {
        set words [regexp -all -inline {\S+} $line]
        dict set found [lindex $words 0] [lrange $words 1 end]
    }
    set numbers {vnb_V time_ns transient_uA static_uA difference_pct tolerance_pct}
    foreach key [concat {run signoff report corner segment cell} $numbers] {
        if {![dict exists $found $key] || [dict get $found $key] eq ""} {
            error "$path gives no $key"
        }
    }
    foreach key $numbers {
        dict set found $key [number [dict get $found $key] "$path: $key"]
    }
    return $found
}

#------------------------------------------------------------------------
# Entry
#------------------------------------------------------------------------

proc fbb::main {arguments} {
    variable root
    set usage "usage: tclsh char/fbb.tcl corners | search CORNER OUT \[ROWS...\] | static OUT | merge OUT PART..."
    set arguments [lassign $arguments command]
    switch -- $command {
        corners {
            puts [dict keys [forward_corners [corners::project $root]]]
        }
        search {
            if {[llength $arguments] < 2} {
                error $usage
            }
            lassign $arguments corner out
            search_corner $corner $out [lmap rows [lrange $arguments 2 end] {split $rows ,}]
        }
        static {
            if {[llength $arguments] != 1} {
                error $usage
            }
            static [lindex $arguments 0]
        }
        merge {
            if {[llength $arguments] < 2} {
                error $usage
            }
            merge [lindex $arguments 0] [lrange $arguments 1 end]
        }
        default {
            error $usage
        }
    }
}

if {[info exists argv0] && [file tail $argv0] eq "fbb.tcl"} {
    if {[catch {fbb::main $argv} problem]} {
        puts stderr "fbb: $problem"
        exit 1
    }
}
