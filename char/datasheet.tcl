#------------------------------------------------------------------------
# datasheet.tcl  Library datasheet from the sign-off run
#------------------------------------------------------------------------

# Run as: tclsh char/datasheet.tcl OUT_FILE, after signoff run. The corner
# Liberty files are the [[corner]] lib entries of the sign-off
# configuration; each must name its own corner in operating_conditions.

package require json
package require sha256

namespace eval datasheet {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # corner whose delay tables are printed whole; the others get an excerpt
    variable full_corner tt

    # sections in order, numbered from 1
    variable sections {
        design cells corners pins timing bias sizing fo4 margins sigma tub block signoff source
    }

    # the kit's 1.2 V cells beside ours
    variable kit_cells {
        sg13g2_inv_1    INVX1
        sg13g2_nand2_1  NAND2X1
        sg13g2_a21oi_1  AOI21X1
        sg13g2_inv_2    INVX2
        sg13g2_inv_4    INVX4
        sg13g2_buf_2    BUFX2
        sg13g2_nor2_1   NOR2X1
        sg13g2_tiehi    TIEHI
        sg13g2_tielo    TIELO
    }

    # what a cell without a function is, by recipe
    variable recipes {
        tap     "none, tub and well tie"
        fill    "none, filler"
        endcap  "none, row end"
    }

    variable verdicts {
        PASS  "The library is signed off, as every check passed."
        OPEN  "The library is not signed off, but every item that failed stands in the pending list."
        FAIL  "The library is not signed off, as an item failed that is not in the pending list."
    }

    variable report_keys {version name verdict release not_run figures checks inputs}
}

source [file join $datasheet::root cells.tcl]
source [file join $datasheet::root char model.tcl]
source [file join $datasheet::root char lefsize.tcl]
source [file join $datasheet::root char corners.tcl]
source [file join $datasheet::root char liberty.tcl]
source [file join $datasheet::root char spice.tcl]
source [file join $datasheet::root char bias.tcl]
source [file join $datasheet::root char sigma.tcl]
source [file join $datasheet::root char fbb.tcl]
source [file join $datasheet::root bench rails.tcl]

#------------------------------------------------------------------------
# Files
#------------------------------------------------------------------------

proc datasheet::require {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        error "datasheet: $what $path is missing"
    }
}

proc datasheet::read_text {path what} {
    datasheet::require $path $what
    set channel [open $path]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

# The file appears whole or not at all.
proc datasheet::write_text {path text} {
    set channel [open $path.part w]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.part $path
}

# lines without comments, each {number text}
proc datasheet::lines {text} {
    set found {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        lappend found [list $number $line]
    }
    return $found
}

#------------------------------------------------------------------------
# Sign-off report
#------------------------------------------------------------------------

proc datasheet::read_report {path} {
    variable report_keys
    variable verdicts
    set text [string trim [datasheet::read_text $path "sign-off report"]]

    # The JSON reader stops after the first value and passes what follows.
    if {[string index $text 0] ne "\{" || [string index $text end] ne "\}"} {
        error "datasheet: sign-off report $path is not one JSON object"
    }
    if {[catch {json::json2dict $text} report]} {
        error "datasheet: sign-off report $path is not JSON: $report"
    }
    if {[catch {dict size $report}]} {
        error "datasheet: sign-off report $path is not one JSON object"
    }

    foreach key $report_keys {
        if {![dict exists $report $key]} {
            error "datasheet: sign-off report $path has no key '$key'"
        }
    }

    set verdict [dict get $report verdict]
    if {![dict exists $verdicts $verdict]} {
        error "datasheet: sign-off report $path has the verdict '$verdict'; a datasheet is made only from a whole run, which ends [datasheet::list_words [dict keys $verdicts]]"
    }

    # checks
    set checks [dict get $report checks]
    if {[catch {dict size $checks} count] || $count == 0} {
        error "datasheet: sign-off report $path holds no checks"
    }
    dict for {name check} $checks {
        foreach key {status items} {
            if {[catch {dict exists $check $key} found] || !$found} {
                error "datasheet: sign-off report $path: check '$name' has no '$key'"
            }
        }
        foreach item [dict get $check items] {
            foreach key {name status} {
                if {[catch {dict exists $item $key} found] || !$found} {
                    error "datasheet: sign-off report $path: an item of check '$name' has no '$key'"
                }
            }
        }
    }

    # input hashes
    set inputs [dict get $report inputs]
    if {[catch {dict size $inputs}]} {
        error "datasheet: sign-off report $path: inputs is not a table of files"
    }
    dict for {file hash} $inputs {
        if {![regexp {^[0-9a-f]{64}$} $hash]} {
            error "datasheet: sign-off report $path: input $file has the hash '$hash', not a SHA-256"
        }
    }
    return $report
}

# Every file the datasheet reads that the run also read must be the one
# the run hashed, so that the figures belong to that run.
proc datasheet::check_hash {report root relative} {
    set inputs [dict get $report inputs]
    if {![dict exists $inputs $relative]} {
        error "datasheet: the sign-off run's inputs do not list $relative"
    }
    set hash [sha2::sha256 -hex -filename [file join $root $relative]]
    if {$hash ne [dict get $inputs $relative]} {
        error "datasheet: $relative changed after the sign-off run; run signoff again"
    }
}

#------------------------------------------------------------------------
# Sign-off configuration and pending list
#------------------------------------------------------------------------

# {key reason} of every row
proc datasheet::read_pending {path} {
    set rows {}
    foreach entry [datasheet::lines [datasheet::read_text $path "pending list"]] {
        lassign $entry number line
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            error "datasheet: pending list $path line $number: '$line' has no reason"
        }
        lappend rows [list $key $reason]
    }
    return $rows
}

# A key is the run's when its NAME part covers the run's name.
proc datasheet::signoff_key {key name} {
    set head [lindex [split $key :] 0]
    return [expr {$head eq $name || [string match $head $name] || [string match "$name-*" $head]}]
}

#------------------------------------------------------------------------
# Characterisation
#------------------------------------------------------------------------

# {condition C rows {{parameter device w l current typ min max result} ...}}
proc datasheet::read_idsat {path} {
    set text [datasheet::read_text $path "saturation current file"]
    if {![regexp -line {^#.*saturation current at (.+), drain current per width\s*$} $text -> condition]} {
        error "datasheet: saturation current file $path has no line naming its bias condition"
    }
    set heads {parameter device w_um l_um id_uA_um typ min max verdict}
    set header 0
    set rows {}
    foreach entry [datasheet::lines $text] {
        lassign $entry number line
        if {!$header} {
            if {[regsub -all {\s+} $line " "] ne [join $heads]} {
                error "datasheet: saturation current file $path line $number: header '$line' is not '[join $heads]'"
            }
            set header 1
            continue
        }
        if {[catch {llength $line} count] || $count != [llength $heads]} {
            error "datasheet: saturation current file $path line $number: '$line' does not fill the [llength $heads] columns"
        }
        lassign $line parameter device w l current typ low high verdict
        foreach value [list $w $l $current $typ $low $high] {
            if {![string is double -strict $value]} {
                error "datasheet: saturation current file $path line $number: '$value' is no number"
            }
        }
        set result [expr {$current >= $low && $current <= $high ? "inside" : "outside"}]
        if {$verdict ne $result} {
            error "datasheet: saturation current file $path line $number: $current against $low to $high is $result, not $verdict"
        }
        lappend rows [list $parameter $device $w $l $current $typ $low $high $result]
    }
    if {[llength $rows] == 0} {
        error "datasheet: saturation current file $path holds no row"
    }
    return [dict create condition $condition rows $rows]
}

# {row {where value}} of the specification rows that the run measured
proc datasheet::read_values {path} {
    set text [datasheet::read_text $path "specification values"]
    set lines [datasheet::lines $text]
    if {[lindex $lines 0 1] ne "row,where,value,unit,netlist"} {
        error "datasheet: $path does not begin with the columns row,where,value,unit,netlist"
    }
    set found [dict create]
    foreach entry [lrange $lines 1 end] {
        lassign $entry number line
        if {![regexp {^(\w+),("[^"]*"|[^,]*),([^,]+),([^,]*),(\w+)$} $line -> row where value unit netlist]} {
            error "datasheet: $path line $number cannot be read: $line"
        }
        set value [datasheet::number $value "$row in $path"]
        dict set found $row [string trim $where \"] $value
    }
    return $found
}

# one row's value where it was measured, e.g. at tt or "tt, sigma of 100 samples"
proc datasheet::value {values row where} {
    if {![dict exists $values $row]} {
        error "datasheet: the run measured no row $row"
    }
    foreach {place value} [dict get $values $row] {
        if {$place eq $where || [string match "$where,*" $place]} {
            return $value
        }
    }
    error "datasheet: row $row has no value at $where"
}

# {name value} of the figures that a bench printed at one corner
proc datasheet::read_bench_log {path} {
    set text [datasheet::read_text $path "bench log"]
    set found [dict create]
    foreach entry [datasheet::lines $text] {
        if {[regexp {^(\w+) = (\S+)$} [lindex $entry 1] -> name value]} {
            dict set found $name [datasheet::number $value "$name in $path"]
        }
    }
    return $found
}

#------------------------------------------------------------------------
# Layout
#------------------------------------------------------------------------

# inside or outside the 3.3 V condition, from the Magic view
proc datasheet::read_mag {path} {
    set text [datasheet::read_text $path "Magic view"]
    set lines [split [string trim $text] \n]
    if {[lindex $lines 0] ne "magic" || [lindex $lines end] ne "<< end >>"} {
        error "datasheet: Magic view $path is not a whole .mag file"
    }
    if {[lsearch -regexp $lines {^string\s+outside_condition(\s|$)}] >= 0} {
        return outside
    }
    return inside
}

#------------------------------------------------------------------------
# Routed block
#------------------------------------------------------------------------

# A printed decimal. Tcl's own test also takes Inf, NaN and hexadecimal.
interp alias {} datasheet::decimal {} spice::is_number

# {key {number value}} of a file of key and value lines
proc datasheet::read_pairs {path what} {
    set found [dict create]
    foreach entry [datasheet::lines [datasheet::read_text $path $what]] {
        lassign $entry number line
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key value]} {
            error "datasheet: $what $path line $number: '$line' is not a key and a value"
        }
        if {[dict exists $found $key]} {
            error "datasheet: $what $path line $number: $key is given twice"
        }
        dict set found $key [list $number $value]
    }
    return $found
}

# one value as printed, checked by kind: integer, number, size or word
proc datasheet::pair {pairs key kind path what} {
    if {![dict exists $pairs $key]} {
        error "datasheet: $what $path has no $key"
    }
    lassign [dict get $pairs $key] number value
    switch -- $kind {
        integer { set good [regexp {^[0-9]+$} $value]; set name "a count" }
        number  { set good [expr {[datasheet::decimal $value] && $value >= 0}]; set name "a number of 0 or more" }
        size    { set good [regexp {^[0-9]+(\.[0-9]+)? x [0-9]+(\.[0-9]+)?$} $value]; set name "a size W x H" }
        word    { set good [regexp {^[A-Za-z_][A-Za-z0-9_]*$} $value]; set name "a name" }
    }
    if {!$good} {
        error "datasheet: $what $path line $number: $key '$value' is not $name"
    }
    return $value
}

proc datasheet::read_flow {path cells} {
    set what "flow report"
    set pairs [datasheet::read_pairs $path $what]
    set found [dict create]
    foreach {key kind} {
        design          word
        rows            integer
        core_um         size
        die_um          size
        core_area_um2   number
        logic_area_um2  number
        utilisation     number
        wire_length_um  number
        vias            integer
        instances       integer
    } {
        dict set found $key [datasheet::pair $pairs $key $kind $path $what]
    }

    # instances by cell, which must add up to the total
    set instances [dict create]
    set sum 0
    foreach cell $cells {
        set count [datasheet::pair $pairs instances_$cell integer $path $what]
        dict set instances $cell $count
        incr sum $count
    }
    if {$sum != [dict get $found instances]} {
        error "datasheet: $what $path: the library's cells add up to $sum instances, not the [dict get $found instances] it gives"
    }
    dict set found by_cell $instances

    # detailed-route iterations, from 0 and without a gap
    set iterations [lsort -integer [lmap key [dict keys $pairs] {
        expr {[regexp {^drt_violations_([0-9]+)$} $key -> at] ? $at : [continue]}
    }]]
    if {[llength $iterations] == 0} {
        error "datasheet: $what $path has no drt_violations_0"
    }
    set violations {}
    for {set at 0} {$at < [llength $iterations]} {incr at} {
        lappend violations [datasheet::pair $pairs drt_violations_$at integer $path $what]
    }
    if {[lindex $violations end] != 0} {
        error "datasheet: $what $path: detailed routing ended with [lindex $violations end] violations after iteration [expr {[llength $violations] - 1}]"
    }
    dict set found violations $violations

    # wall time of each step, in file order; the table adds its own total
    set times {}
    dict for {key entry} $pairs {
        if {[regexp {^time_(.+)_s$} $key -> step] && $step ne "total"} {
            lappend times [string map {_ " "} $step] [datasheet::pair $pairs $key number $path $what]
        }
    }
    if {[llength $times] == 0} {
        error "datasheet: $what $path has no time_STEP_s"
    }
    dict set found times $times
    return $found
}

# limits, rows, worst gap and worst reach of the tie check on the routed block
proc datasheet::read_ties {path} {
    set what "tie check report"
    set lines [datasheet::lines [datasheet::read_text $path $what]]
    if {[llength $lines] < 3} {
        error "datasheet: $what $path is cut short"
    }
    lassign [lindex $lines end] number last
    if {![regexp {^tiecheck: passed, ([0-9]+) rows$} $last -> passed]} {
        error "datasheet: $what $path ends '$last', not 'tiecheck: passed'; a block that failed its tie check is not shown"
    }

    lassign [lindex $lines 0] number line
    if {![regexp {^tiecheck: tie centres at most (\S+) um apart, every logic cell within (\S+) um of a tie centre$} \
            $line -> gap_limit reach_limit]
            || ![datasheet::decimal $gap_limit] || ![datasheet::decimal $reach_limit]} {
        error "datasheet: $what $path line $number: '$line' does not give the limits"
    }
    set heads "row orient ties gap um logic reach um result farthest cell"
    lassign [lindex $lines 1] number line
    if {[regsub -all {\s+} $line " "] ne $heads} {
        error "datasheet: $what $path line $number: header '$line' is not '$heads'"
    }

    set rows [dict create]
    set worst [dict create]
    foreach entry [lrange $lines 2 end-1] {
        lassign $entry number line
        if {[regexp {^worst gap\s+(\S+)\s+(\S+) um$} $line -> row value]} {
            dict set worst gap [list $number $row $value ""]
        } elseif {[regexp {^worst reach\s+(\S+)\s+(\S+) um \((\S+)\)$} $line -> row value cell]} {
            dict set worst reach [list $number $row $value $cell]
        } elseif {[regexp {^(\S+)\s+(\S+)\s+([0-9]+)\s+(\S+)\s+([0-9]+)\s+(\S+)\s+(\S+)(?:\s+(\S+))?$} \
                $line -> row orient ties gap logic reach result cell]} {
            foreach value [list $gap $reach] {
                if {$value ne "-" && ![datasheet::decimal $value]} {
                    error "datasheet: $what $path line $number: '$value' is no number"
                }
            }
            if {$result ne "pass"} {
                error "datasheet: $what $path line $number: row $row has the result '$result'"
            }
            if {[dict exists $rows $row]} {
                error "datasheet: $what $path line $number: row $row is given twice"
            }
            dict set rows $row [dict create orient $orient ties $ties gap $gap logic $logic reach $reach cell $cell]
        } else {
            error "datasheet: $what $path line $number: '$line' cannot be read"
        }
    }
    if {[dict size $rows] != $passed} {
        error "datasheet: $what $path lists [dict size $rows] rows but passed $passed"
    }

    # each worst row as printed, held against its own row and its limit
    set found [dict create gap_limit $gap_limit reach_limit $reach_limit rows $passed]
    foreach {kind limit} [list gap $gap_limit reach $reach_limit] {
        if {![dict exists $worst $kind]} {
            error "datasheet: $what $path has no worst $kind line"
        }
        lassign [dict get $worst $kind] number row value cell
        if {![datasheet::decimal $value]} {
            error "datasheet: $what $path line $number: worst $kind '$value' is no number"
        }
        if {![dict exists $rows $row]} {
            error "datasheet: $what $path line $number: worst $kind row $row is not in the table"
        }
        set listed [dict get $rows $row]
        if {[dict get $listed $kind] ne $value || ($kind eq "reach" && [dict get $listed cell] ne $cell)} {
            error "datasheet: $what $path line $number: worst $kind of $row is not the one its row gives"
        }
        dict for {other entry} $rows {
            set listed_value [dict get $entry $kind]
            if {$listed_value ne "-" && $listed_value > $value} {
                error "datasheet: $what $path line $number: $other has a larger $kind ($listed_value um) than the worst, $row"
            }
        }
        if {$value > $limit} {
            error "datasheet: $what $path line $number: worst $kind $value um of $row is over the limit of $limit um"
        }
        dict set found $kind [dict create row $row value $value cell $cell \
            orient [dict get $listed orient] ties [dict get $listed ties] logic [dict get $listed logic]]
    }
    return $found
}

# design, parasitics, constraint and the path of every corner
proc datasheet::read_sta {path corners} {
    set what "timing summary"
    set lines [datasheet::lines [datasheet::read_text $path $what]]
    lassign [lindex $lines 0] number line
    if {![regexp {^Critical path of (\S+)$} $line -> design]} {
        error "datasheet: $what $path does not begin 'Critical path of DESIGN'"
    }
    set keys [dict create]
    set heads "corner arrival ns slack ns cells startpoint endpoint"
    set paths [dict create]
    set header 0
    foreach entry [lrange $lines 1 end] {
        lassign $entry number line
        if {!$header} {
            if {[regsub -all {\s+} $line " "] eq $heads} {
                set header 1
            } elseif {[regexp {^(\w+)\s+(\S.*)$} $line -> key value]} {
                dict set keys $key $value
            } else {
                error "datasheet: $what $path line $number: '$line' cannot be read"
            }
            continue
        }
        if {![regexp {^(\S+)\s+(\S+)\s+(\S+)\s+([0-9]+)\s+(\S+)\s+(\S+)$} $line -> corner arrival slack cells start end]} {
            error "datasheet: $what $path line $number: '$line' does not fill the columns '$heads'"
        }
        foreach value [list $arrival $slack] {
            if {![datasheet::decimal $value]} {
                error "datasheet: $what $path line $number: '$value' is no number"
            }
        }
        if {$cells == 0} {
            error "datasheet: $what $path line $number: the path at $corner passes no cell"
        }
        if {[dict exists $paths $corner]} {
            error "datasheet: $what $path line $number: corner $corner is given twice"
        }
        dict set paths $corner [list $arrival $slack $cells $start $end]
    }
    set found [dict create design $design]
    foreach key {parasitics constraint} {
        if {![dict exists $keys $key]} {
            error "datasheet: $what $path has no $key line"
        }
        dict set found $key [dict get $keys $key]
    }
    if {!$header} {
        error "datasheet: $what $path has no header '$heads'"
    }
    foreach corner $corners {
        if {![dict exists $paths $corner]} {
            error "datasheet: $what $path has no path at $corner"
        }
    }
    dict set found paths $paths
    return $found
}

# {width height} of a PNG that ends with its IEND chunk
proc datasheet::read_png {path} {
    datasheet::require $path "block picture"
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    if {[string range $data 0 7] ne "\x89PNG\r\n\x1a\n" || [string range $data 12 15] ne "IHDR"
            || [string range $data end-7 end-4] ne "IEND"} {
        error "datasheet: block picture $path is not a whole PNG"
    }
    binary scan [string range $data 16 23] II width height
    if {$width <= 0 || $height <= 0} {
        error "datasheet: block picture $path has no pixels"
    }
    return [list $width $height]
}

#------------------------------------------------------------------------
# Liberty
#------------------------------------------------------------------------

# {tree T voltage V temperature T vnb B} of one corner's Liberty
proc datasheet::read_liberty {path corner} {
    datasheet::require $path "Liberty file"
    set tree [libparse::read_file $path]
    set conditions [libparse::attribute $tree default_operating_conditions ""]
    if {$conditions eq ""} {
        error "datasheet: Liberty file $path has no default_operating_conditions"
    }
    if {$conditions ne $corner} {
        error "datasheet: Liberty file $path is for corner $conditions, but the sign-off configuration lists it under $corner"
    }
    set group [libparse::child $tree operating_conditions $conditions]
    set found [dict create tree $tree]
    foreach key {voltage temperature} {
        set value [libparse::attribute $group $key]
        if {![string is double -strict $value]} {
            error "datasheet: Liberty file $path: operating condition $key '$value' is no number"
        }
        dict set found $key $value
    }
    set vnb ""
    foreach entry [libparse::complex_all $tree voltage_map] {
        if {[lindex $entry 0] eq "VNB"} {
            set vnb [lindex $entry 1]
        }
    }
    if {![string is double -strict $vnb]} {
        error "datasheet: Liberty file $path has no voltage_map of VNB"
    }
    dict set found vnb $vnb
    return $found
}

# A Liberty file must be at the supply, temperature and bias of the
# corner that the configuration files it under.
proc datasheet::check_corner {library values corner path} {
    foreach {key name unit} {voltage vdd V temperature temp C vnb vnb V} {
        if {abs([dict get $library $key] - [dict get $values $name]) > 1e-6} {
            error "datasheet: Liberty file $path is at $key [dict get $library $key] $unit, but corner $corner at [dict get $values $name] $unit"
        }
    }
}

# {corner {process vdd temp vnb}} of the configuration over the file it includes
proc datasheet::corner_values {root configuration} {
    set path [file join $root $configuration]
    set files {}
    if {[regexp -line {^\s*include\s*=\s*"([^"]+)"} [datasheet::read_text $path "sign-off configuration"] -> include]} {
        datasheet::require [file join $root $include] "limits file"
        lappend files [file join $root $include]
    }
    lappend files $path
    return [corners::read {*}$files]
}

# size of one Liberty unit such as "1pW" or "1ns", in base units
proc datasheet::unit {tree key base} {
    set text [libparse::attribute $tree $key]
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 "" 1.0}
    if {![regexp "^\\s*(\[0-9.eE+-\]+)\\s*(\[fpnum\]?)${base}\\s*\$" $text -> size prefix]
            || ![string is double -strict $size]} {
        error "datasheet: Liberty $key '$text' cannot be read"
    }
    return [expr {$size * [dict get $scales $prefix]}]
}

proc datasheet::number {value what} {
    if {![string is double -strict $value]} {
        error "datasheet: $what '$value' is no number"
    }
    return $value
}

# {slews loads values}: slews in ns, loads in fF, values in ps
proc datasheet::delay_table {timing kind seconds farads what} {
    if {[catch {libparse::table $timing $kind} table]} {
        error "datasheet: $what: [regsub {^libparse: } $table {}]"
    }
    set variable_1 [expr {[dict exists $table variable_1] ? [dict get $table variable_1] : ""}]
    set slews [dict get $table index_1]
    if {![dict exists $table index_2] || [dict exists $table index_3]} {
        error "datasheet: $what is not a table over slew and load"
    }
    set loads [dict get $table index_2]
    set values [dict get $table values]
    if {$variable_1 eq "total_output_net_capacitance"} {
        lassign [list $loads $slews] slews loads
        set turned {}
        for {set column 0} {$column < [llength $slews]} {incr column} {
            lappend turned [lmap row $values {lindex $row $column}]
        }
        set values $turned
    }
    return [list \
        [lmap slew $slews {expr {$slew * $seconds / 1e-9}}] \
        [lmap load $loads {expr {$load * $farads / 1e-15}}] \
        [lmap row $values {lmap value $row {expr {$value * $seconds / 1e-12}}}]]
}

# {output related timing} of every delay arc of one cell
proc datasheet::arcs {tree cell_name} {
    set cell [libparse::cell $tree $cell_name]
    set found {}
    foreach pin [libparse::groups $cell pin] {
        if {[libparse::attribute $pin direction ""] ne "output"} {
            continue
        }
        foreach timing [libparse::timings $pin] {
            foreach related [libparse::attribute $timing related_pin ""] {
                lappend found [list [dict get $pin name] $related $timing]
            }
        }
    }
    if {[llength $found] == 0 && [llength [cells::inputs $cell_name]] > 0} {
        error "datasheet: Liberty cell $cell_name has no timing arc"
    }
    return $found
}

proc datasheet::timing {tree cell_name output related} {
    foreach arc [datasheet::arcs $tree $cell_name] {
        lassign $arc pin from timing
        if {$pin eq $output && $from eq $related} {
            return $timing
        }
    }
    error "datasheet: Liberty cell $cell_name has no arc from $related to $output"
}

#------------------------------------------------------------------------
# Bias study
#------------------------------------------------------------------------

# Sweep, comparison and trims of the study. The sweep must hold every
# logic cell at the supply and temperature of every corner, and the
# comparison every corner.
proc datasheet::read_bias {root sources logic libraries plots} {
    set sweep [bias::read_sweep [file join $root [dict get $sources bias_sweep]]]
    set compare [bias::read_compare [file join $root [dict get $sources bias_compare]]]
    dict for {corner library} $libraries {
        set condition [bias::condition_name [dict get $library values]]
        if {![dict exists $sweep conditions $condition]} {
            error "datasheet: the bias sweep has no condition $condition of corner $corner"
        }
        set found [lmap row $compare {
            expr {[dict get $row corner] eq $corner ? [dict get $row cell] : [continue]}
        }]
        set missing [lmap cell $logic {expr {$cell in $found ? [continue] : $cell}}]
        if {[llength $missing]} {
            error "datasheet: the bias comparison has no point of [datasheet::list_words $missing] at $corner"
        }
    }
    dict for {condition -} [dict get $sweep conditions] {
        set found [bias::cells $sweep $condition]
        set missing [lmap cell $logic {expr {$cell in $found ? [continue] : $cell}}]
        if {[llength $missing]} {
            error "datasheet: the bias sweep has no rows of [datasheet::list_words $missing] at $condition"
        }
    }
    foreach path $plots {
        bias::check_svg $path
    }
    return [dict create sweep $sweep compare $compare trims [bias::trims $sweep] plots $plots]
}

#------------------------------------------------------------------------
# Sigma study
#------------------------------------------------------------------------

# The table must come from the run of this datasheet, at its corner and
# sample count, and hold every series of the study as listed.
proc datasheet::read_sigma {root sources report} {
    variable full_corner
    set path [file join $root [dict get $sources sigma_table]]
    set table [sigma::read_table $path]
    set relative [dict get $sources sigma_table]
    set hash [sha2::sha256 -hex -filename [file join $root [dict get $sources report]]]
    if {[dict get $table report] ne $hash || [dict get $table run] ne [dict get $report name]
            || [dict get $table signoff] ne [dict get $report version]} {
        error "datasheet: $relative is not from the sign-off run of [dict get $sources report]; make it again"
    }
    foreach {key wanted} [list corner $full_corner samples $sigma::samples] {
        if {[dict get $table $key] ne $wanted} {
            error "datasheet: $relative is at $key [dict get $table $key], not $wanted"
        }
    }

    set listed [dict create]
    foreach row [dict get $table rows] {
        dict set listed [dict get $row cell] [list [dict get $row reference] [dict get $row m] [dict get $row L_um]]
    }
    set cells [sigma::check_series $sigma::series]
    dict for {cell entry} $cells {
        if {![dict exists $listed $cell]} {
            error "datasheet: $relative has no row of $cell"
        }
        if {[dict get $listed $cell] ne $entry} {
            error "datasheet: $relative gives $cell as [join [dict get $listed $cell]], not [join $entry]"
        }
    }
    dict for {cell -} $listed {
        if {![dict exists $cells $cell]} {
            error "datasheet: $relative has a row of $cell, which is no series of the study"
        }
    }
    sigma::check_svg [file join $root [dict get $sources sigma_plot]]
    return $table
}

# a file of the forward-bias study, which must name the sign-off run
proc datasheet::read_fbb {root sources report key reader} {
    set relative [dict get $sources $key]
    if {[catch {{*}$reader [file join $root $relative]} found]} {
        error "datasheet: $found"
    }
    set hash [sha2::sha256 -hex -filename [file join $root [dict get $sources report]]]
    if {[dict get $found report] ne $hash || [dict get $found run] ne [dict get $report name]
            || [dict get $found signoff] ne [dict get $report version]} {
        error "datasheet: $relative is not from the sign-off run of [dict get $sources report]; make it again"
    }
    return $found
}

#------------------------------------------------------------------------
# Commit
#------------------------------------------------------------------------

# git's output; its complaint, if any, goes into the error
proc datasheet::git {root args} {
    lassign [chan pipe] reader writer
    set status [catch {exec git -C $root {*}$args 2>@ $writer} output]
    close $writer
    set complaint [string trim [read $reader]]
    close $reader
    if {$status} {
        error "datasheet: git $args failed in $root: [expr {$complaint ne "" ? $complaint : $output}]"
    }
    return $output
}

# {short dirty}, dirty 1 when a tracked file differs from the commit
proc datasheet::commit {root} {
    set short [string trim [datasheet::git $root rev-parse --short HEAD]]
    if {![regexp {^[0-9a-f]{4,40}$} $short]} {
        error "datasheet: git gives '$short' for the commit of $root"
    }
    set dirty 0
    foreach line [split [datasheet::git $root status --porcelain] \n] {
        if {$line ne "" && [string range $line 0 1] ne "??"} {
            set dirty 1
        }
    }
    return [list $short $dirty]
}

#------------------------------------------------------------------------
# reStructuredText
#------------------------------------------------------------------------

# Simple table. A column is as wide as its widest entry, heading included.
# aligns holds l or r a column; numbers are set right.
proc datasheet::table {heads rows {aligns {}}} {
    set count [llength $heads]
    set widths [lmap head $heads {string length $head}]
    foreach row $rows {
        if {[llength $row] != $count} {
            error "datasheet: table row '$row' has [llength $row] entries under [llength $heads] headings"
        }
        if {[regexp {^[-=\s]*$} [lindex $row 0]]} {
            error "datasheet: table row '$row' has no first entry"
        }
        set column 0
        foreach value $row {
            if {[string first \n $value] >= 0} {
                error "datasheet: table entry '$value' spans lines"
            }
            lset widths $column [expr {max([lindex $widths $column], [string length $value])}]
            incr column
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule [datasheet::table_line $heads $widths {}] $rule]
    foreach row $rows {
        lappend lines [datasheet::table_line $row $widths $aligns]
    }
    lappend lines $rule
    return [join $lines \n]
}

proc datasheet::table_line {values widths aligns} {
    set fields {}
    set column 0
    foreach value $values width $widths {
        set align [expr {$column > 0 && [lindex $aligns $column] eq "r" ? "%*s" : "%-*s"}]
        lappend fields [format $align $width $value]
        incr column
    }
    return [string trimright [join $fields "  "]]
}

proc datasheet::heading {text mark {over 0}} {
    set rule [string repeat $mark [string length $text]]
    return [expr {$over ? "$rule\n$text\n$rule" : "$text\n$rule"}]
}

# paragraph filled to 100 columns
proc datasheet::paragraph {text} {
    set lines {}
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > 100} {
            lappend lines $line
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " " $word
        }
    }
    lappend lines $line
    return [join $lines \n]
}

# text from an input file, with the characters of inline markup escaped
proc datasheet::escape {text} {
    return [string map {\\ \\\\ | \\| * \\* ` \\`} $text]
}

proc datasheet::literal {text} {
    return "``$text``"
}

# about three significant digits
proc datasheet::figure {value} {
    set size [expr {abs($value)}]
    set digits [expr {$size >= 100 ? 0 : $size >= 10 ? 1 : $size >= 1 ? 2 : 3}]
    return [format %.${digits}f $value]
}

# a signed figure with a fixed number of decimals, and no sign on zero
proc datasheet::signed {value digits} {
    set text [format %+.${digits}f $value]
    if {[regexp {^[-+]0\.?0*$} $text]} {
        return [string range $text 1 end]
    }
    return $text
}

# a bias in mV as volts, signed where it is not zero
proc datasheet::millivolts {value} {
    set text [format %g [expr {$value / 1000.0}]]
    if {$value > 0} {
        return "+$text"
    }
    return $text
}

proc datasheet::list_words {words} {
    if {[llength $words] < 2} {
        return [join $words]
    }
    return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
}

#------------------------------------------------------------------------
# Inputs
#------------------------------------------------------------------------

# paths relative to root, but for the kit's LEF
proc datasheet::sources {root kit_lef} {
    return [dict create root $root \
        configuration signoff/tub-smith.toml \
        pending       signoff/pending \
        report        build/signoff/tub-smith/report.json \
        resistance    build/char/resistance/resistance.txt \
        idsat         build/char/resistance/idsat.txt \
        fo4           build/char/fo4/fo4.txt \
        values        build/signoff/tub-smith/spec/values.csv \
        tub_logs      build/signoff/tub-smith/spec/tub \
        rails_logs    build/signoff/tub-smith/spec/rails_FILL \
        lef           build/abstract/tubsmith.lef \
        mag           build/mag \
        block_flow    build/block/flow_report.txt \
        block_ties    build/block/tiecheck_routed.txt \
        block_sta     build/block/sta.txt \
        block_picture build/block/routed.png \
        bias_sweep    build/char/bias/sweep.txt \
        bias_compare  build/char/bias/compare.txt \
        bias_plots    build/char/bias/plots \
        sigma_table   build/char/sigma/sigma.txt \
        sigma_plot    build/char/sigma/sigma.svg \
        fbb_table     build/char/fbb/fbb.txt \
        fbb_static    build/char/fbb/static.txt \
        kit_lef       $kit_lef]
}

proc datasheet::kit_lef {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "datasheet: PDK_ROOT is not set, so the kit's LEF cannot be found"
    }
    return [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]
}

#------------------------------------------------------------------------
# Datasheet
#------------------------------------------------------------------------

proc datasheet::make {sources {commit ""}} {
    variable full_corner

    set root [dict get $sources root]
    set built [cells::names yes]
    set logic [lmap cell $built {
        expr {[cells::field $cell function] ne "" ? $cell : [continue]}
    }]
    set configuration [dict get $sources configuration]
    set lef [dict get $sources lef]
    set mags [dict create]
    foreach cell $built {
        dict set mags $cell [file join $root [dict get $sources mag] $cell.mag]
    }
    set plots [lmap name [bias::plot_names [bias::swept_cells]] {
        file join $root [dict get $sources bias_plots] $name
    }]

    # presence of every input
    datasheet::require [file join $root $configuration] "sign-off configuration"
    set corners [corners::libraries [file join $root $configuration]]
    if {![dict exists $corners $full_corner]} {
        error "datasheet: sign-off configuration $configuration has no corner $full_corner"
    }
    set corner_values [datasheet::corner_values $root $configuration]
    set wanted {
        report        "sign-off report"
        resistance    "resistance file"
        idsat         "saturation current file"
        fo4           "fanout-of-four file"
        values        "specification values"
        lef           "LEF"
        pending       "pending list"
        kit_lef       "kit's LEF"
        block_flow    "flow report"
        block_ties    "tie check report"
        block_sta     "timing summary"
        block_picture "block picture"
        bias_sweep    "bias sweep"
        bias_compare  "bias comparison"
        sigma_table   "sigma table"
        sigma_plot    "sigma plot"
        fbb_table     "forward-bias study"
        fbb_static    "quasi-static check"
    }
    foreach {key what} $wanted {
        datasheet::require [file join $root [dict get $sources $key]] $what
    }
    dict for {corner library} $corners {
        datasheet::require [file join $root $library] "Liberty file of corner $corner"
    }
    dict for {cell path} $mags {
        datasheet::require $path "Magic view"
    }
    foreach path $plots {
        datasheet::require $path "bias plot"
    }
    if {$commit eq ""} {
        set commit [datasheet::commit $root]
    }

    # the run, and the files it judged
    set report [datasheet::read_report [file join $root [dict get $sources report]]]
    dict for {corner library} $corners {
        datasheet::check_hash $report $root $library
    }
    datasheet::check_hash $report $root $lef

    # readers
    set libraries [dict create]
    dict for {corner library} $corners {
        if {![dict exists $corner_values $corner]} {
            error "datasheet: corner $corner of $configuration has no process, supply or temperature"
        }
        set found [datasheet::read_liberty [file join $root $library] $corner]
        datasheet::check_corner $found [dict get $corner_values $corner] $corner $library
        dict set found values [dict get $corner_values $corner]
        dict set found file $library
        dict set libraries $corner $found
    }
    set sizes [lefsize::read [file join $root $lef]]
    set kit_sizes [lefsize::read [file join $root [dict get $sources kit_lef]] "kit's LEF"]
    set resistances [model::read_resistance [file join $root [dict get $sources resistance]]]
    set idsat [datasheet::read_idsat [file join $root [dict get $sources idsat]]]
    set fo4 [fo4::read [file join $root [dict get $sources fo4]] [datasheet::fo4_wanted $sizes]]
    set pending [datasheet::read_pending [file join $root [dict get $sources pending]]]
    set values [datasheet::read_values [file join $root [dict get $sources values]]]
    set tub_logs [dict create]
    foreach corner [dict keys $corners] {
        dict set tub_logs $corner [datasheet::read_bench_log \
            [file join $root [dict get $sources tub_logs] $corner command.log]]
    }
    set rails_logs [dict create]
    foreach corner [dict keys $corners] {
        dict set rails_logs $corner [datasheet::read_bench_log \
            [file join $root [dict get $sources rails_logs] $corner command.log]]
    }
    set conditions [dict map {cell path} $mags {datasheet::read_mag $path}]
    set flow [datasheet::read_flow [file join $root [dict get $sources block_flow]] $built]
    set ties [datasheet::read_ties [file join $root [dict get $sources block_ties]]]
    set sta [datasheet::read_sta [file join $root [dict get $sources block_sta]] [list $full_corner]]
    foreach corner [dict keys [dict get $sta paths]] {
        if {![dict exists $corners $corner]} {
            error "datasheet: the timing summary gives a path at $corner, which is no corner of $configuration"
        }
    }
    datasheet::read_png [file join $root [dict get $sources block_picture]]
    if {[dict get $sta design] ne [dict get $flow design]} {
        error "datasheet: the timing summary is of [dict get $sta design], but the flow report of [dict get $flow design]"
    }
    set study [datasheet::read_bias $root $sources [bias::swept_cells] $libraries $plots]
    set spread [datasheet::read_sigma $root $sources $report]
    set fbb [datasheet::read_fbb $root $sources $report fbb_table fbb::read_table]
    set static [datasheet::read_fbb $root $sources $report fbb_static fbb::read_static]

    # sections
    set parts {}
    lappend parts [datasheet::heading "tub-smith library datasheet" = 1]
    lappend parts [datasheet::part_design]
    lappend parts [datasheet::part_cells $built $sizes $kit_sizes $conditions $lef $fo4]
    lappend parts [datasheet::part_corners $libraries $fbb]
    lappend parts [datasheet::part_pins $logic $libraries $rails_logs $values]
    lappend parts [datasheet::part_timing $logic $corners $libraries $resistances]
    lappend parts [datasheet::part_bias [bias::swept_cells] $study $commit]
    lappend parts [datasheet::part_sizing $corners $resistances $idsat]
    lappend parts [datasheet::part_fo4 $fo4 [dict get $libraries $full_corner tree]]
    lappend parts [datasheet::part_margins $logic [dict keys $corners] $values $report]
    lappend parts [datasheet::part_sigma $spread $report]
    lappend parts [datasheet::part_tub [dict keys $corners] $values $tub_logs $static]
    lappend parts [datasheet::part_block $flow $ties $sta]
    lappend parts [datasheet::part_signoff $report $pending]
    lappend parts [datasheet::part_source $report $commit]
    return "[join $parts \n\n]\n"
}

# section number of a key of the sections list, and its heading
proc datasheet::section_number {key} {
    variable sections
    set at [lsearch -exact $sections $key]
    if {$at < 0} {
        error "datasheet: no section '$key'"
    }
    return [expr {$at + 1}]
}

proc datasheet::section {key title} {
    return [datasheet::heading "[datasheet::section_number $key]. $title" =]
}

proc datasheet::part_design {} {
    set ratio [expr {$template::pmos_width / $template::nmos_width}]
    set text [datasheet::section design "Design"]
    append text \n\n [datasheet::paragraph "tub-smith is a library of 3.3 V standard cells for IHP\
        SG13G2, built from the kit's thick-oxide devices $template::nmos_device and\
        $template::pmos_device. Every NMOS sits in an isolated p-tub, a PWell over nBuLay closed by\
        an NWell ring, so that its back gate is biased through the net VNB to trim speed and\
        leakage. The PMOS bodies are tied to VDD inside every cell."]
    append text \n\n [datasheet::paragraph "Cells stand on rows of [format %.2f $template::row_height] um\
        with sites of [format %.2f $template::site_width] um ($template::site_name). The X1 devices\
        are [format %.2f $template::nmos_width] um wide for the NMOS and [format %.2f $template::pmos_width] um\
        for the PMOS, a ratio of [format %.2f $ratio], at the release gate lengths of\
        [format %.2f $template::nmos_length] um and [format %.2f $template::pmos_length] um, which\
        meet the 3.3 V condition of the process specification."]
    return $text
}

proc datasheet::part_cells {built sizes kit_sizes conditions lef fo4} {
    variable recipes
    set later [llength [cells::names no]]

    set rows {}
    foreach cell $built {
        set size [lefsize::of $sizes $cell $lef]
        set width [dict get $size width]
        set height [dict get $size height]
        if {abs($height - $template::row_height) > 1e-6} {
            error "datasheet: $lef gives $cell a height of $height um, not the row's $template::row_height um"
        }
        set area [expr {$width * $height}]
        set function [cells::field $cell function]
        if {$function ne ""} {
            set function [datasheet::literal $function]
        } else {
            set recipe [cells::field $cell recipe]
            set function [expr {[dict exists $recipes $recipe] ? [dict get $recipes $recipe] : "none"}]
        }
        set condition [dict get $conditions $cell]
        if {$condition eq "outside"} {
            set condition "outside the 3.3 V condition of the process specification"
        }
        lappend rows [list $cell $function [format %.2f $width] [format %.2f $area] \
            [join [cells::field $cell ports]] $condition]
    }

    set text [datasheet::section cells "Cells"]
    set coming [expr {$later == 0 ? "" : $later == 1 ? "One more cell of the cell list comes with a later release."
        : "$later more cells of the cell list come with later releases."}]
    append text \n\n [datasheet::paragraph "The cells built in this commit are listed below, with\
        their widths from the library's LEF. $coming A cell drawn at the release gate lengths is\
        inside the 3.3 V condition of the process specification."]
    append text \n\n [datasheet::table \
        {cell function "width (um)" "area (um2)" pins "3.3 V condition"} $rows {l l r r l l}]

    append text \n\n [datasheet::paragraph "Each cell is compared below with the kit's own 1.2 V\
        cell of the same function. Areas come from the SIZE lines of the two LEF files. For the\
        inverters and the buffer, the fanout-of-four delays are the means of rise and fall at\
        $datasheet::full_corner from the ngspice run of section [datasheet::section_number fo4].\
        Ratios are ours over the kit's. The kit's rows are lower and its thin-oxide devices shorter,\
        so the 3.3 V cells take more area and time."]
    append text \n\n [datasheet::table \
        {cell "kit cell" "area (um2)" "kit area (um2)" "area ratio" "FO4 (ps)" "kit FO4 (ps)" "FO4 ratio"} \
        [datasheet::kit_rows [datasheet::kit_pairs] $sizes $kit_sizes $fo4] {l l r r r r r r}]
    return $text
}

# {kit cell ...} of the cells on the cell list
proc datasheet::kit_pairs {} {
    variable kit_cells
    set listed [cells::names]
    set found {}
    foreach {kit cell} $kit_cells {
        if {$cell in $listed} {
            lappend found $kit $cell
        }
    }
    return $found
}

# Rows of the comparison with the kit. A cell missing from our LEF is not
# built yet. Fanouts of four are given where the kit's cell forms a chain
# in the fanout-of-four run.
proc datasheet::kit_rows {pairs sizes kit_sizes fo4} {
    set rows {}
    foreach {kit cell} $pairs {
        set size [lefsize::of $kit_sizes $kit "the kit's LEF"]
        set kit_area [expr {[dict get $size width] * [dict get $size height]}]
        set built [dict exists $sizes $cell]
        if {$built} {
            set size [dict get $sizes $cell]
            set area [expr {[dict get $size width] * [dict get $size height]}]
            set row [list $cell $kit [format %.2f $area] [format %.2f $kit_area] \
                [format %.2f [expr {$area / $kit_area}]]]
        } else {
            set row [list $cell $kit "not built yet" [format %.2f $kit_area] -]
        }

        if {![fo4::is_kit $kit]} {
            lappend row - - -
        } else {
            set kit_mean [datasheet::fo4_mean $fo4 $kit]
            if {$built} {
                set mean [datasheet::fo4_mean $fo4 $cell]
                lappend row [format %.1f $mean] [format %.1f $kit_mean] [format %.2f [expr {$mean / $kit_mean}]]
            } else {
                lappend row "not built yet" [format %.1f $kit_mean] -
            }
        }
        lappend rows $row
    }
    return $rows
}

proc datasheet::fo4_mean {fo4 cell} {
    if {![dict exists $fo4 $cell]} {
        error "datasheet: the fanout-of-four file has no row for $cell"
    }
    return [dict get $fo4 $cell mean]
}

# cells whose fanout-of-four rows the datasheet needs: INVX1 and its kit
# inverter, every kit cell of a chain, and ours when built
proc datasheet::fo4_wanted {sizes} {
    set wanted {INVX1 sg13g2_inv_1}
    foreach {kit cell} [datasheet::kit_pairs] {
        if {![fo4::is_kit $kit]} {
            continue
        }
        lappend wanted $kit
        if {[dict exists $sizes $cell]} {
            lappend wanted $cell
        }
    }
    return [lsort -unique $wanted]
}

proc datasheet::corner_title {corner library} {
    return [format "%s (%.2f V, %g C, VNB %s V)" $corner [dict get $library voltage] \
        [dict get $library temperature] [datasheet::signed [dict get $library vnb] 1]]
}

proc datasheet::part_corners {libraries fbb} {
    set rows {}
    dict for {corner library} $libraries {
        set values [dict get $library values]
        lappend rows [list $corner [dict get $values process] [format %.2f [dict get $library voltage]] \
            [format %g [dict get $library temperature]] [datasheet::signed [dict get $library vnb] 1] \
            [datasheet::literal [file tail [dict get $library file]]]]
    }
    set text [datasheet::section corners "Corners"]
    append text \n\n [datasheet::paragraph "The library is characterised and signed off at the corners\
        below. Each corner has its own Liberty file, whose name gives the process, the supply, the\
        temperature and the tub bias VNB. The corners at one supply and temperature differ in VNB\
        alone. Section [datasheet::section_number bias] gives the delay and leakage between these\
        bias points."]
    append text \n\n [datasheet::table {corner process "VDD (V)" "temperature (C)" "VNB (V)" "Liberty file"} \
        $rows {l l r r r l}]
    append text \n\n [datasheet::part_forward_limit $libraries $fbb]
    return $text
}

# forward-bias limit beside the corners, from the study of fbb.txt
proc datasheet::part_forward_limit {libraries fbb} {
    set forward [dict filter $libraries script {corner library} {
        expr {[dict get $library values vnb] > 0}
    }]
    set studied [dict get $fbb corners]
    dict for {corner library} $forward {
        if {![dict exists $studied $corner]} {
            error "datasheet: the forward-bias study gives no limit at $corner"
        }
        foreach key {process vdd temp vnb} {
            set study [dict get $studied $corner $key]
            set wanted [dict get $library values $key]
            if {$key eq "process" ? $study ne $wanted : abs($study - $wanted) > 1e-6} {
                error "datasheet: the forward-bias study has $corner at $key $study, but the configuration at $wanted"
            }
        }
    }
    dict for {corner entry} $studied {
        if {![dict exists $forward $corner]} {
            error "datasheet: the forward-bias study gives a limit at $corner, which is no forward-biased corner"
        }
    }
    if {[dict size $forward] == 0} {
        return [datasheet::paragraph "No corner forward-biases the tub, so no forward-bias limit is given."]
    }

    set maxima [dict get $fbb max]
    foreach name {forward_peak conduction_peak} {
        if {![dict exists $maxima $name]} {
            error "datasheet: the forward-bias study gives no limit of $name"
        }
    }
    # both rows first, then the forward peak alone where it was searched
    set rows {}
    set alone 1
    dict for {corner entry} $studied {
        set row [list $corner [dict get $entry process] [format %.2f [dict get $entry vdd]] \
            [format %g [dict get $entry temp]] [datasheet::signed [dict get $entry vnb] 2]]
        set limits [dict get $entry limits]
        if {[lindex $limits 0] ne {forward_peak conduction_peak}} {
            error "datasheet: the forward-bias study at $corner first searched [join [lindex $limits 0] ,],\
                not forward_peak,conduction_peak"
        }
        if {[llength $limits] != 4 || [lindex $limits 2] ne "forward_peak"} {
            set alone 0
        }
        foreach {names limit} [lrange $limits 0 3] {
            if {$limit eq "none"} {
                lappend row none
            } else {
                lappend row [datasheet::signed $limit 2]
            }
        }
        lappend rows $row
    }
    set heads {corner process "VDD (V)" "temperature (C)" "VNB (V)" "limit (V)"}
    if {$alone} {
        lappend heads "forward peak alone (V)"
    } else {
        set rows [lmap row $rows {lrange $row 0 5}]
    }

    # conduction at zero bias where no VNB meets both rows
    set zero {}
    dict for {corner entry} $studied {
        foreach point [dict get $entry points] {
            lassign $point vnb figures
            if {abs($vnb) < 1e-6 && [lindex [dict get $entry limits] 1] eq "none"} {
                lappend zero [dict get $figures conduction_peak]
            }
        }
    }

    set text [datasheet::paragraph "The forward bias that the tub rows of section\
        [datasheet::section_number tub] allow is given below for the process, supply and temperature\
        of each forward-biased corner. The forward peak must stay within\
        [format %g [dict get $maxima forward_peak]] V and the tub conduction within\
        [format %g [dict get $maxima conduction_peak]] uA. The limit is the largest\
        VNB at which they hold, searched from [datasheet::millivolts $fbb::lowest] to\
        [datasheet::millivolts $fbb::highest] V in steps of [format %g [expr {$fbb::coarse / 1000.0}]] V\
        and then [format %g [expr {$fbb::fine / 1000.0}]] V by the transient of the tub bench alone ([datasheet::literal char/fbb.tcl], run by\
        [datasheet::literal "make datasheet"] into [datasheet::literal build/char/fbb/fbb.txt] on the\
        headers and netlists of the sign-off run of section [datasheet::section_number signoff]).\
        Points at the bias of a sign-off corner are taken from that run. The search takes both rows\
        to fail at every VNB above one at which they fail, and stops once it has bracketed the limit.\
        [expr {$alone ? "The limit of the forward peak alone, searched in the same way, is given beside it." : ""}]\
        The corners keep their own bias."]
    if {[llength $zero] > 0 && [llength $zero] == [dict size $studied]} {
        append text \n\n [datasheet::paragraph [format "At none of these corners do both rows hold at\
            any VNB from 0 V up, as the tub conduction already exceeds its limit at 0 V (%s to %s uA)." \
            [format %.3g [tcl::mathfunc::min {*}$zero]] [format %.3g [tcl::mathfunc::max {*}$zero]]]]
    }
    append text \n\n [datasheet::table $heads $rows [lrange {l l r r r r r} 0 [llength $heads]-1]]
    return $text
}

proc datasheet::part_pins {logic libraries rails_logs values} {
    set pins {}
    foreach cell $logic {
        foreach input [cells::inputs $cell] {
            lappend pins $cell $input
        }
    }

    # one row per pin and per cell, one column per corner
    set capacitance [dict create]
    set mean [dict create]
    set highest [dict create]
    dict for {corner library} $libraries {
        set tree [dict get $library tree]
        set farads [lindex [model::units $tree] 1]
        set watts [datasheet::unit $tree leakage_power_unit W]
        foreach {cell input} $pins {
            set pin [libparse::pin [libparse::cell $tree $cell] $input]
            set value [datasheet::number [libparse::attribute $pin capacitance] "$cell pin $input capacitance at $corner"]
            dict lappend capacitance "$cell $input" [format %.2f [expr {$value * $farads / 1e-15}]]
        }
        foreach cell $logic {
            set group [libparse::cell $tree $cell]
            set total [datasheet::number [libparse::attribute $group cell_leakage_power] "$cell cell_leakage_power at $corner"]
            set states [libparse::groups $group leakage_power]

            # a cell without inputs has one state, the cell leakage itself
            if {[llength $states] == 0 && [llength [cells::inputs $cell]] > 0} {
                error "datasheet: Liberty cell $cell at $corner has no leakage_power group"
            }
            set most $total
            if {[llength $states]} {
                set most [tcl::mathfunc::max {*}[lmap state $states {
                    datasheet::number [libparse::attribute $state value] "$cell leakage_power value at $corner"
                }]]
            }
            dict lappend mean $cell [datasheet::figure [expr {$total * $watts / 1e-12}]]
            dict lappend highest $cell [datasheet::figure [expr {$most * $watts / 1e-12}]]
        }
    }
    set corners [dict keys $libraries]
    set align [list l {*}[lrepeat [llength $corners] r]]

    # junctions of the row, per um
    set row [datasheet::row_leakage $libraries $rails_logs]
    set currents [list "current (pA/um)"]
    set powers [list "power (pW/um)"]
    dict for {corner figures} $row {
        lappend currents [format %.3g [dict get $figures current]]
        lappend powers [format %.3g [dict get $figures power]]
    }
    set most [datasheet::leakiest $row]
    set per_um [dict get $row $most current]
    set fill [datasheet::value $values FILL_leakage $most]
    set share [expr {$template::site_width * $per_um}]

    set text [datasheet::section pins "Pin capacitance and leakage"]
    append text \n\n [datasheet::paragraph "The input capacitance of each logic cell at every corner is\
        as follows, in fF. It is the charge that the pin draws over an input edge in which the output\
        switches, divided by the supply, at an input slew of\
        [format %g [expr {$liberty::pin_slew * 1000}]] ps and an output load of\
        [format %g [expr {$liberty::pin_load * 1000}]] fF, the fanout-of-four point of INVX1. Where\
        several states of the other inputs let the output switch, the largest charge is taken. The\
        figure is the mean of the rising and the falling edge."]
    append text \n\n [datasheet::table [list pin {*}$corners] \
        [lmap {name values} $capacitance {list $name {*}$values}] $align]
    append text \n\n [datasheet::paragraph "The leakage power of each logic cell is given below in pW,\
        as the Liberty's cell leakage, which is the mean over the input states. A tie cell has a single\
        state. A state whose power lies within [format %g $liberty::leakage_floor] A times the sum of\
        the supply voltages, the resolution of the operating point, is written as 0 in the Liberty."]
    append text \n\n [datasheet::table [list "cell leakage" {*}$corners] \
        [lmap {name values} $mean {list $name {*}$values}] $align]
    append text \n\n [datasheet::paragraph "The leakage of the input state that leaks most is as follows."]
    append text \n\n [datasheet::table [list "highest state" {*}$corners] \
        [lmap {name values} $highest {list $name {*}$values}] $align]
    append text \n\n [datasheet::paragraph "The cell leakage above leaves out the tub and nBuLay\
        junctions under the cells. Magic extracts no well junction, so the extracted netlists hold\
        none, and the Liberty is kept equal to what sign-off re-simulates from those netlists. The\
        rails bench models both junctions with the kit's dpwdnw and ddnwpsub. Their leakage per um of\
        row is given below at every corner, as the current from VDD and as that current times VDD.\
        It is the difference between lone row pieces of\
        [datasheet::list_words [lmap length $rails::row_lengths {format %g $length}]] um, over the\
        difference of their lengths, so that the ends of a piece cancel. To the leakage of a cell in\
        a row, its width times this figure must be added."]
    append text \n\n [datasheet::table [list "row junctions" {*}$corners] [list $currents $powers] $align]
    append text \n\n [datasheet::paragraph [format "The row leaks most at %s, where %g um of row carries\
        %.3g pA by this figure. FILL, which is %g um wide, reads %.3g pA at %s in the same sign-off run\
        (section %d). The difference of %.3g pA is carried by the capacitance elements of the kit's\
        ddnwpsub, which conduct the same current whatever the size of the junction, so it stands once\
        for each separate nBuLay and not per um." \
        $most $template::site_width $share $template::site_width $fill $most \
        [datasheet::section_number tub] [expr {$fill - $share}]]]
    return $text
}

# {corner {current power}} of the row junctions, in pA/um and pW/um
proc datasheet::row_leakage {libraries rails_logs} {
    set found [dict create]
    dict for {corner library} $libraries {
        if {![dict exists $rails_logs $corner]} {
            error "datasheet: no rails bench log at $corner"
        }
        set log [dict get $rails_logs $corner]
        if {![dict exists $log row_leakage_per_um]} {
            error "datasheet: the rails bench printed no row_leakage_per_um at $corner"
        }
        set current [dict get $log row_leakage_per_um]
        if {$current <= 0} {
            error "datasheet: the rails bench printed a row leakage of $current pA/um at $corner"
        }
        dict set found $corner [dict create current $current \
            power [expr {$current * [dict get $library voltage]}]]
    }
    return $found
}

# corner of the largest row current, the first of equal ones
proc datasheet::leakiest {row} {
    set most ""
    dict for {corner figures} $row {
        if {$most eq "" || [dict get $figures current] > [dict get $row $most current]} {
            set most $corner
        }
    }
    return $most
}

# input and output thresholds in percent, one set for every corner
proc datasheet::thresholds {libraries} {
    set found ""
    dict for {corner library} $libraries {
        set tree [dict get $library tree]
        set values {}
        foreach key {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall} {
            lappend values [datasheet::number [libparse::attribute $tree $key] "$key at $corner"]
        }
        if {$found ne "" && $found ne $values} {
            error "datasheet: corner $corner measures delay at other thresholds ([join $values {, }]) than the others ([join $found {, }])"
        }
        set found $values
    }
    return $found
}

proc datasheet::part_timing {logic corners libraries resistances} {
    variable full_corner
    lassign [datasheet::thresholds $libraries] input_rise input_fall output_rise output_fall
    if {$input_rise != $input_fall || $output_rise != $output_fall} {
        error "datasheet: rise and fall thresholds differ ($input_rise, $input_fall, $output_rise, $output_fall)"
    }
    set others [lmap corner [dict keys $corners] {expr {$corner eq $full_corner ? [continue] : $corner}}]

    # model rows of each corner
    set models [dict create]
    foreach corner [dict keys $corners] {
        set per_um [model::per_um $resistances $corner]
        dict set models $corner [model::arcs [dict get $libraries $corner tree] $per_um]
    }

    set section [datasheet::section_number timing]
    set text [datasheet::section timing "Timing"]
    append text \n\n [datasheet::paragraph "Delays are the cell_rise and cell_fall tables of the\
        Liberty files, from [format %g $input_rise] % of the input to [format %g $output_rise] % of the output, in ps. The\
        input slew is in ns and the load in fF. The tables are given whole at $full_corner."]
    if {[llength $others]} {
        append text \n\n [datasheet::paragraph "The other corners share one excerpt table for each\
            arc, at the middle slew of the table and at its first, middle and last load."]
    }
    append text \n\n [datasheet::paragraph "Beside each arc stand, for comparison only, the linear\
        model t = p + k C_L and the RC prediction at no load and at the largest load. Neither is\
        used for timing."]
    append text \n\n [datasheet::paragraph "The linear model is fitted at the input slew that the\
        cell itself gives at a fanout of four. This slew is the fixed point of the arc's\
        rise_transition and fall_transition tables at a load of four times the capacitance of the\
        input pin, with both tables interpolated linearly. In a negative unate arc the rise delay is\
        taken at the fall slew and the fall delay at the rise slew, and in a positive unate arc\
        each at its own edge. The delay table is\
        interpolated along slew to that slew, and p and k are then fitted by least squares over\
        every load of the table."]
    append text \n\n [datasheet::paragraph "The RC prediction takes the dc resistance per um of\
        section [datasheet::section_number sizing] and the worst driving stack of the cell."]

    set number 0
    foreach cell $logic {
        incr number
        append text \n\n [datasheet::heading "$section.$number $cell" -]
        foreach arc [datasheet::arcs [dict get $libraries $full_corner tree] $cell] {
            lassign $arc output related
            set excerpts [dict create]
            foreach corner [dict keys $corners] {
                set library [dict get $libraries $corner]
                set tree [dict get $library tree]
                lassign [model::units $tree] seconds farads
                set timing [datasheet::timing $tree $cell $output $related]
                set tables {}
                foreach kind {cell_rise cell_fall} {
                    lappend tables [datasheet::delay_table $timing $kind $seconds $farads \
                        "$cell $output from $related $kind at $corner"]
                }
                if {$corner eq $full_corner} {
                    set title [datasheet::corner_title $corner $library]
                    append text \n\n [datasheet::paragraph "The delay of $output after $related at $title\
                        is as follows, in ps."]
                    append text \n\n [datasheet::delay_rows $tables 1]
                } else {
                    dict set excerpts $corner $tables
                }
            }
            if {[dict size $excerpts]} {
                lassign [datasheet::excerpt_rows $excerpts] slew table
                append text \n\n [datasheet::paragraph "An excerpt of the delay of $output after $related\
                    at the other corners and an input slew of $slew ns follows, in ps."]
                append text \n\n $table
            }
            append text \n\n [datasheet::paragraph "For comparison only, the linear model and the RC\
                prediction of $output after $related are as follows."]
            append text \n\n [datasheet::model_rows $models $cell $output $related]
        }
    }
    return $text
}

# one table of rise and fall; whole, or at the first, middle and last index
proc datasheet::delay_rows {tables whole} {
    lassign [lindex $tables 0] slews loads
    foreach table [lrange $tables 1 end] {
        if {[lindex $table 0] ne $slews || [lindex $table 1] ne $loads} {
            error "datasheet: rise and fall tables of one arc have different indices"
        }
    }
    set slew_at [datasheet::picks [llength $slews] $whole]
    set load_at [datasheet::picks [llength $loads] $whole]
    set heads [list edge "slew (ns)" {*}[lmap at $load_at {format "%g fF" [lindex $loads $at]}]]
    set rows {}
    foreach table $tables edge {rise fall} {
        set values [lindex $table 2]
        foreach at $slew_at {
            lappend rows [list $edge [format %g [lindex $slews $at]] \
                {*}[lmap column $load_at {format %.1f [lindex $values $at $column]}]]
        }
    }
    return [datasheet::table $heads $rows [list l r {*}[lmap at $load_at {expr {"r"}}]]]
}

# {slew table} of rise and fall at several corners, at the middle slew
# and the first, middle and last load. Every table must have the same
# indices.
proc datasheet::excerpt_rows {excerpts} {
    set slews ""
    set rows {}
    dict for {corner tables} $excerpts {
        foreach table $tables edge {rise fall} {
            lassign $table table_slews table_loads values
            if {$slews eq ""} {
                lassign $table slews loads
                set slew_at [expr {([llength $slews] - 1) / 2}]
                set load_at [datasheet::picks [llength $loads] 0]
            } elseif {$table_slews ne $slews || $table_loads ne $loads} {
                error "datasheet: the $edge table at $corner has other indices than those of [lindex [dict keys $excerpts] 0]"
            }
            lappend rows [list $corner $edge {*}[lmap column $load_at {format %.1f [lindex $values $slew_at $column]}]]
        }
    }
    set heads [list corner edge {*}[lmap at $load_at {format "%g fF" [lindex $loads $at]}]]
    return [list [format %g [lindex $slews $slew_at]] \
        [datasheet::table $heads $rows [list l l {*}[lmap at $load_at {expr {"r"}}]]]]
}

proc datasheet::picks {count whole} {
    if {$whole} {
        set picks {}
        for {set at 0} {$at < $count} {incr at} {
            lappend picks $at
        }
        return $picks
    }
    return [lsort -integer -unique [list 0 [expr {($count - 1) / 2}] [expr {$count - 1}]]]
}

proc datasheet::model_rows {models cell output related} {
    set rows {}
    dict for {corner arcs} $models {
        foreach edge {rise fall} {
            set found {}
            foreach row $arcs {
                if {[dict get $row cell] eq $cell && [dict get $row pin] eq $output
                        && [dict get $row related] eq $related && [dict get $row edge] eq $edge} {
                    lappend found $row
                }
            }
            if {[llength $found] != 1} {
                error "datasheet: the linear model gives [llength $found] $edge rows for $cell $output from $related at $corner"
            }
            set row [lindex $found 0]
            lappend rows [list $corner $edge [format %.3f [expr {[dict get $row slew] / 1e3}]] \
                [format %.1f [dict get $row p]] [format %.2f [dict get $row k]] \
                [format %.1f [dict get $row rc_zero]] [format %g [dict get $row load_max]] \
                [format %.1f [dict get $row rc_max]] [format %.1f [dict get $row liberty_max]]]
        }
    }
    return [datasheet::table \
        {corner edge "slew (ns)" "p (ps)" "k (ps/fF)" "RC at 0 (ps)" "C_L max (fF)" "RC at C_L max (ps)" "table at C_L max (ps)"} \
        $rows {l l r r r r r r r}]
}

proc datasheet::condition_label {entry} {
    return "[dict get $entry process] [dict get $entry vdd] V [dict get $entry temp] C"
}

# "A to B", or "A" where both are printed alike
proc datasheet::span {low high} {
    if {$low eq $high} {
        return $low
    }
    return "$low to $high"
}

# how many of a group do something, with the verb in agreement
proc datasheet::share_words {count total verb} {
    if {$count == $total && $total > 1} {
        return "all $total ${verb}"
    }
    if {$count == 0} {
        return "none ${verb}s"
    }
    if {$count == 1} {
        return "one of the $total ${verb}s"
    }
    return "$count of the $total ${verb}"
}

# one value of an ngspice option line such as "gmin=1e-15 abstol=1e-17"
proc datasheet::option_value {options name} {
    if {![regexp "(^|\\s)$name=(\\S+)" $options -> - value]} {
        error "datasheet: the option line '$options' sets no $name"
    }
    return $value
}

proc datasheet::part_bias {logic study commit} {
    set sweep [dict get $study sweep]
    set compare [dict get $study compare]
    set trims [dict get $study trims]
    set conditions [dict get $sweep conditions]
    set points [bias::points]
    set low_point [lindex $points 0]
    set high_point [lindex $points end]
    set delay_pct [format %g [expr {100 * $bias::delay_limit}]]
    set leakage_pct [format %g [expr {100 * $bias::leakage_limit}]]
    lassign $commit short dirty
    set made [expr {$dirty ? "commit $short with uncommitted changes" : "commit $short"}]

    set text [datasheet::section bias "Body bias"]
    append text \n\n [datasheet::paragraph "VNB biases the back gate of every NMOS and so trims the\
        speed and the leakage of the cells. Its effect is measured by a sweep of VNB from\
        $low_point V to +$high_point V in steps of 0.1 V on the extracted netlists of the logic cells,\
        at the supply and temperature of each corner. The delay of every arc is taken at an input slew\
        of [format %g [expr {1000 * [dict get $sweep slew_ns]}]] ps and a load of\
        [format %g [dict get $sweep load_ff]] fF, the fanout-of-four point of INVX1, in the side\
        state with the longest delay. The leakage of every input state is the power drawn from VDD\
        and VNB at a gmin of [datasheet::option_value $liberty::leakage_options gmin] S and a current\
        tolerance of [datasheet::option_value $liberty::leakage_options abstol] A. Both are taken as in\
        the Liberty files."]

    # Liberty against the sweep
    set order {}
    foreach row $compare {
        if {[dict get $row corner] ni $order} {
            lappend order [dict get $row corner]
        }
    }
    set rows {}
    foreach corner $order {
        set chosen [lmap row $compare {expr {[dict get $row corner] eq $corner ? $row : [continue]}}]
        set row [list $corner [datasheet::signed [dict get [lindex $chosen 0] vnb] 1] [llength $chosen]]
        foreach quantity {delay leakage} {
            set worst [bias::worst [lmap entry $chosen {
                expr {[dict get $entry quantity] eq $quantity ? $entry : [continue]}
            }]]
            if {$worst eq ""} {
                error "datasheet: the bias comparison has no $quantity at $corner"
            }
            set name [dict get $worst name]
            lappend row [datasheet::signed [expr {100 * [dict get $worst diff]}] 2] \
                [expr {$quantity eq "delay" ? "[dict get $worst cell] $name" : "[dict get $worst cell] [datasheet::literal $name]"}]
        }
        lappend rows $row
    }
    append text \n\n [datasheet::paragraph "The Liberty file of each corner, read at the same slew and\
        load by linear interpolation of its tables, is compared with the sweep at the corner's own\
        VNB. The characterisation fails when a delay differs from the sweep by more than\
        $delay_pct % or a leakage by more than $leakage_pct %. The largest difference of each kind at\
        every corner is given below, in % of the sweep, with the arc or state where it occurs."]
    append text \n\n [datasheet::table {corner "VNB (V)" points "delay (%)" "delay arc" "leakage (%)" "leakage state"} \
        $rows {l r r r l r l}]

    # delay
    set heads {cell input "output edge"}
    foreach condition [dict keys $conditions] {
        lappend heads [datasheet::condition_label [dict get $conditions $condition]]
    }
    set by_name [dict create]
    foreach entry $trims {
        dict set by_name [list [dict get $entry quantity] [dict get $entry condition] [dict get $entry cell] \
            [dict get $entry name]] $entry
    }
    set rows {}
    foreach cell $logic {
        foreach pin [cells::inputs $cell] {
            foreach edge {rise fall} {
                set row [list $cell $pin $edge]
                foreach condition [dict keys $conditions] {
                    set entry [dict get $by_name [list delay $condition $cell "$pin $edge"]]
                    lappend row [datasheet::signed [expr {100 * [dict get $entry change]}] 1]
                }
                lappend rows $row
            }
        }
    }
    append text \n\n [datasheet::paragraph "The change in delay from VNB = $low_point V to +$high_point V is\
        given below for every arc and output edge at each supply and temperature, in % of the delay at\
        0 V."]
    append text \n\n [datasheet::table $heads $rows [list l l l {*}[lrepeat [dict size $conditions] r]]]
    set sentences {}
    set sizes [dict create]
    foreach edge {fall rise} {
        set chosen [lmap entry $trims {
            expr {[dict get $entry quantity] eq "delay" && [lindex [dict get $entry name] 1] eq $edge ? $entry : [continue]}
        }]
        set changes [lmap entry $chosen {expr {100 * [dict get $entry change]}}]
        set moving [llength [lmap entry $chosen {expr {[dict get $entry moves] ? 1 : [continue]}}]]
        dict set sizes $edge [lmap change $changes {expr {abs($change)}}]
        dict set sizes ${edge}_all [expr {$moving == [llength $chosen]}]
        lappend sentences "The delay of the [dict get {fall falling rise rising} $edge] outputs changes by\
            [datasheet::span [datasheet::signed [tcl::mathfunc::min {*}$changes] 1] \
                [datasheet::signed [tcl::mathfunc::max {*}$changes] 1]] %,\
            and [datasheet::share_words $moving [llength $chosen] change] by more than the $delay_pct %\
            to which the Liberty is held."
    }
    if {[dict get $sizes fall_all]
            && [tcl::mathfunc::max {*}[dict get $sizes rise]] < [tcl::mathfunc::min {*}[dict get $sizes fall]]} {
        lappend sentences "The bias thus trims the falling edges. The rising outputs are pulled up by the\
            PMOS, whose body is tied to VDD, and move far less."
    }
    append text \n\n [datasheet::paragraph [join $sentences]]

    # leakage of each state
    set heads {cell state "off network"}
    foreach condition [dict keys $conditions] {
        lappend heads [datasheet::condition_label [dict get $conditions $condition]]
    }
    set rows {}
    foreach cell $logic {
        foreach state [bias::names $sweep leakage [lindex [dict keys $conditions] 0] $cell] {
            set row [list $cell [datasheet::literal $state] [bias::off_network $cell $state]]
            foreach condition [dict keys $conditions] {
                lappend row [datasheet::figure [dict get [dict get $by_name [list leakage $condition $cell $state]] change]]
            }
            lappend rows $row
        }
    }
    append text \n\n [datasheet::paragraph "The leakage of every input state at VNB = +$high_point V is\
        given below at each supply and temperature as a ratio to that at $low_point V. The network that\
        is off in the state, and so sets its leakage, stands beside it."]
    append text \n\n [datasheet::table $heads $rows [list l l l {*}[lrepeat [dict size $conditions] r]]]

    set nmos [lmap entry $trims {
        expr {[dict get $entry quantity] eq "leakage" && [dict get $entry network] eq "NMOS" ? $entry : [continue]}
    }]
    set pmos [lmap entry $trims {
        expr {[dict get $entry quantity] eq "leakage" && [dict get $entry network] eq "PMOS" ? $entry : [continue]}
    }]
    set sentences {}
    if {[llength $nmos]} {
        set ratios [lmap entry $nmos {dict get $entry change}]
        set inside [lmap entry $nmos {
            expr {[dict get $entry least_at] ne $low_point ? [dict get $entry least_at] : [continue]}
        }]
        lappend sentences "With the NMOS off, the leakage at +$high_point V is\
            [datasheet::span [datasheet::figure [tcl::mathfunc::min {*}$ratios]] \
                [datasheet::figure [tcl::mathfunc::max {*}$ratios]]] times that at $low_point V."
        if {[llength $inside]} {
            set inside [lsort -real $inside]
            lappend sentences "The least leakage of [llength $inside] of these [llength $nmos] states lies\
                inside the sweep, at VNB = [datasheet::span [datasheet::signed [lindex $inside 0] 1] \
                [datasheet::signed [lindex $inside end] 1]] V, so reverse bias beyond that point raises\
                the leakage again."
        }
    }
    if {[llength $pmos]} {
        # the power drawn from VDD alone, less that of the VNB source
        set spread 0.0
        set gains {}
        foreach entry $pmos {
            dict with entry {}
            set base $zero
            foreach point $points {
                set supply [expr {[bias::value $sweep leakage $condition $cell $name $point]
                    - $point * [bias::value $sweep current $condition $cell $name $point]}]
                set spread [expr {max($spread, abs($supply - $base) / $base)}]
            }
            lappend gains [expr {$high / $zero}]
        }
        lappend sentences "With the PMOS off, the power drawn from VDD changes by at most\
            [datasheet::figure [expr {100 * $spread}]] % over the whole sweep, as the PMOS sets it.\
            Such a state gains only the power drawn from VNB itself, VNB times the current of the\
            table below, which makes its leakage at +$high_point V\
            [datasheet::span [datasheet::figure [tcl::mathfunc::min {*}$gains]] \
                [datasheet::figure [tcl::mathfunc::max {*}$gains]]] times that at 0 V."
    }
    append text \n\n [datasheet::paragraph [join $sentences]]

    # cell leakage and VNB current
    set leakage_rows {}
    set current_rows {}
    dict for {condition entry} $conditions {
        set label [datasheet::condition_label $entry]
        foreach cell $logic {
            set series [bias::mean_series $sweep leakage $condition $cell]
            set least $low_point
            dict for {point value} $series {
                if {$value < [dict get $series $least]} {
                    set least $point
                }
            }
            lappend leakage_rows [list $label $cell \
                {*}[lmap point [list $low_point 0.0 $high_point] {datasheet::figure [dict get $series $point]}] \
                [datasheet::figure [dict get $series $least]] [datasheet::signed $least 1]]
            set series [bias::mean_series $sweep current $condition $cell]
            lappend current_rows [list $label $cell \
                {*}[lmap point [list $low_point 0.0 $high_point] {format %.3g [dict get $series $point]}]]
        }
    }
    append text \n\n [datasheet::paragraph "The leakage of each cell, the mean over its input states as\
        in the Liberty's cell leakage, is given below in pW at both ends of the sweep and at 0 V,\
        with the least value of the sweep and the VNB where it occurs."]
    append text \n\n [datasheet::table [list condition cell "$low_point V (pW)" "0 V (pW)" "+$high_point V (pW)" \
        "least (pW)" "at VNB (V)"] $leakage_rows {l l r r r r r}]
    append text \n\n [datasheet::paragraph "The current that the VNB source delivers into each cell, the\
        mean over its input states, is as follows in pA. A negative current flows from the cell into\
        the source. The extracted netlists hold no junction between the tub and nBuLay, so this is\
        the current of the NMOS junctions alone. The tub current of section\
        [datasheet::section_number tub] includes the tub junction."]
    append text \n\n [datasheet::table [list condition cell "$low_point V (pA)" "0 V (pA)" "+$high_point V (pA)"] \
        $current_rows {l l r r r}]

    # largest trims
    set largest [bias::largest $trims]
    set rows {}
    dict for {condition entry} $conditions {
        foreach cell $logic {
            set delay [dict get $largest [list $condition $cell delay]]
            set leakage [dict get $largest [list $condition $cell leakage]]
            lappend rows [list [datasheet::condition_label $entry] $cell [dict get $delay name] \
                [datasheet::signed [expr {100 * [dict get $delay change]}] 1] [datasheet::literal [dict get $leakage name]] \
                [datasheet::figure [dict get $leakage change]]]
        }
    }
    append text \n\n [datasheet::paragraph "The arc and the input state that the bias moves most in each\
        cell are as follows, with the same measures as above."]
    append text \n\n [datasheet::table {condition cell arc "delay change (%)" state "leakage ratio"} \
        $rows {l l l r l r}]

    # plots
    append text \n\n [datasheet::paragraph "The delay and the leakage of each cell are plotted below\
        against VNB, with one panel for each supply and temperature. Lines are the sweep and circles\
        the Liberty at its own VNB."]
    foreach path [dict get $study plots] {
        set name [file tail $path]
        regexp {^bias_(delay|leakage)_(.+)\.svg$} $name -> quantity cell
        append text \n\n [join [list \
            ".. figure:: $name" \
            "   :width: 700px" \
            "   :alt: $quantity of $cell versus VNB" \
            "" \
            "   [string totitle $quantity] of $cell versus VNB, drawn by char/bias.tcl from the sweep of\
                $made."] \n]
    }
    return $text
}

proc datasheet::part_sizing {corners resistances idsat} {
    set rows {}
    foreach corner [dict keys $corners] {
        foreach method {dc step} {
            set per_um [model::per_um $resistances $corner $method]
            set rn [dict get $per_um nmos]
            set rp [dict get $per_um pmos]
            lappend rows [list $corner $method [format %.0f $rn] [format %.0f $rp] [format %.2f [expr {$rp / $rn}]]]
        }
    }
    set drawn [expr {$template::pmos_width / $template::nmos_width}]

    set text [datasheet::section sizing "Sizing study"]
    append text \n\n [datasheet::paragraph "The effective resistance of the unit NMOS and PMOS,\
        [format %.2f $template::nmos_width] um by [format %.2f $template::nmos_length] um and\
        [format %.2f $template::pmos_width] um by [format %.2f $template::pmos_length] um, is\
        given below per um of width, in ohm um. The dc method averages VDS/ID over VDS from VDD/2\
        to VDD at VGS = VDD. The step method takes t50 / (C ln 2) for a gate step into a 100 fF\
        load. The P/N ratio Wp/Wn = Rp / Rn gives equal rise and fall resistance."]
    append text \n\n [datasheet::table {corner method "R NMOS (ohm um)" "R PMOS (ohm um)" "Wp/Wn"} \
        $rows {l l r r r}]
    append text \n\n [datasheet::paragraph "The X1 cells are drawn at a ratio of [format %.2f $drawn]."]

    set rows {}
    foreach row [dict get $idsat rows] {
        lassign $row parameter device w l current typ low high result
        lappend rows [list $parameter $device [format %.2f $w] [format %.2f $l] [format %.1f $current] \
            $typ $low $high $result]
    }
    append text \n\n [datasheet::paragraph "As a check of the device models, the saturation current\
        per um of width at [datasheet::escape [dict get $idsat condition]] is held against the\
        limits of the SG13G2 Process Specification, sections 2.4 (HV-NMOS) and 2.5 (HV-PMOS). Currents\
        are in uA/um."]
    append text \n\n [datasheet::table {parameter device "W (um)" "L (um)" "ID (uA/um)" typ min max result} \
        $rows {l l r r r r r r l}]
    return $text
}

proc datasheet::part_fo4 {fo4 tree} {
    variable full_corner
    foreach cell {INVX1 sg13g2_inv_1} {
        if {![dict exists $fo4 $cell]} {
            error "datasheet: the fanout-of-four file has no row for $cell"
        }
    }
    set rows {}
    set slews {}
    set kit_volts {}
    dict for {cell row} $fo4 {
        if {[dict get $row corner] ne $full_corner} {
            error "datasheet: the fanout-of-four row of $cell is at [dict get $row corner], not $full_corner"
        }
        if {[fo4::is_kit $cell]} {
            lappend kit_volts [format %.1f [dict get $row volts]]
        }
        lappend rows [list $cell [format %.2f [dict get $row volts]] [dict get $row corner] \
            [format %.1f [dict get $row fall]] [format %.1f [dict get $row rise]] [format %.1f [dict get $row mean]]]
        foreach edge {fall rise} {
            set input [dict get $row ${edge}_slew_in]
            set output [dict get $row ${edge}_slew_out]
            lappend slews [list $cell $edge [format %.1f $input] [format %.1f $output] \
                [format %+.1f [expr {100.0 * ($output - $input) / $input}]]]
        }
    }
    set compared [model::fo4_compare $tree $fo4]

    set text [datasheet::section fo4 "Fanout of four"]
    append text \n\n [datasheet::paragraph "The fanout-of-four delays of our cells at\
        $full_corner are given beside those of the kit's cells at [datasheet::list_words [lsort -unique $kit_volts]] V.\
        Each of our cells runs in one ngspice run with the kit's cell of its function. The kit's\
        cells are simulated from their schematic netlist and ours from their extracted ones, so only our cells carry their wiring capacitance. Section\
        [datasheet::section_number cells] gives the ratio of each cell to the kit's cell of the same\
        function."]
    append text \n\n [datasheet::paragraph "Each cell is measured in a chain of $fo4::stages\
        stages of its own cell, driven by an ideal ramp of [format %g [expr {$fo4::edge / 1e-12}]] ps. Every\
        cell of the chain drives four copies of the cell, the next stage and three side loads,\
        and every side load in turn drives four copies, so that each load is itself loaded as in\
        the chain. The delay is taken at stage $fo4::measured, from 50 % of its input to 50 % of its\
        output, and is named by the output edge. A buffer chain switches every stage the same way,\
        so its delays pair like edges. Just before the ramp falls again, the input and output of the\
        measured stage must lie within [format %g [expr {100 * $fo4::level_limit}]] % of the supply\
        of the levels that the function of the cell gives, or the run fails, so every delay pairs\
        the edges it is named by. Delays are in ps."]
    append text \n\n [datasheet::table {cell "supply (V)" corner "fall (ps)" "rise (ps)" "mean (ps)"} \
        $rows {l r l r r r}]
    append text \n\n [datasheet::paragraph "The 20 % to 80 % slews at the input and the output of\
        the measured stage show that the chain has settled. Each edge is compared with the same\
        edge, and the run fails when the output slew differs from the input slew by more than\
        [format %g [expr {100 * $fo4::slew_limit}]] % of the input slew. Slews are in ps."]
    append text \n\n [datasheet::table {cell edge "input slew (ps)" "output slew (ps)" "change (%)"} \
        $slews {l l r r r}]
    append text \n\n [datasheet::paragraph "The linear model of section [datasheet::section_number timing] gives p + 4 k C_in =\
        [format %.1f [dict get $compared estimate]] ps for INVX1 at $full_corner, the mean of rise\
        and fall with C_in = [format %.2f [dict get $compared cin]] fF, which is\
        [format %.3f [dict get $compared ratio]] times the measured mean. The characterisation fails\
        when the two differ by more than [format %g [expr {100 * $model::fo4_limit}]] %."]
    return $text
}

proc datasheet::part_margins {logic corners values report} {
    variable full_corner
    set gates [lmap cell $logic {expr {[llength [cells::inputs $cell]] ? $cell : [continue]}}]
    set ties [lmap cell $logic {expr {[llength [cells::inputs $cell]] ? [continue] : $cell}}]
    set margin_rows {}
    foreach cell $gates {
        foreach kind {nml nmh} {
            set row [list "$cell [string toupper $kind]"]
            foreach corner $corners {
                lappend row [format %.3f [datasheet::value $values ${cell}_$kind $corner]]
            }
            lappend margin_rows $row
        }
    }
    set margin_heads [list margin {*}$corners]
    set tie_rows {}
    foreach cell $ties {
        foreach kind {level hold} {
            set row [list "$cell $kind"]
            foreach corner $corners {
                lappend row [format [expr {$kind eq "hold" ? "%.3g" : "%.3f"}] \
                    [datasheet::value $values ${cell}_$kind $corner]]
            }
            lappend tie_rows $row
        }
    }
    set logic $gates

    set spread_rows {}
    set figures [dict get $report figures]
    foreach cell $logic {
        if {![dict exists $figures ${cell}_vm_room]} {
            error "datasheet: the run computed no goal ${cell}_vm_room"
        }
        lappend spread_rows [list $cell \
            [format %.2f [expr {1e3 * [datasheet::value $values ${cell}_vm_sigma $full_corner]}]] \
            [format %.2f [expr {100 * [datasheet::value $values ${cell}_tpd_sigma $full_corner]}]] \
            [format %.2f [expr {100 * [datasheet::value $values ${cell}_mismatch_acts $full_corner]}]] \
            [format %.3f [dict get $figures ${cell}_vm_room]]]
    }

    set text [datasheet::section margins "Noise margins and spread"]
    append text \n\n [datasheet::paragraph "The noise margins come from the DC transfer curve of every\
        input, with the other inputs at each of their non-controlling levels, taken at the unity-gain\
        points. The worst input and state of each gate is given below at every corner, in V."]
    append text \n\n [datasheet::table $margin_heads $margin_rows [concat l [lrepeat [expr {[llength $margin_heads] - 1}] r]]]
    if {[llength $tie_rows]} {
        append text \n\n [datasheet::paragraph "A tie cell is judged by its output level while it\
            holds ten INVX4 inputs and 1 uA of leakage, as the distance of its output from the rail\
            in mV, and by how far the gate of its output device lies beyond its own rail (hold, in mV,\
            negative beyond the rail). The figures are as follows."]
        append text \n\n [datasheet::table $margin_heads $tie_rows [concat l [lrepeat [expr {[llength $margin_heads] - 1}] r]]]
    }
    append text \n\n [datasheet::paragraph "The spread of the switching threshold of input A and of its\
        delay into a fanout of four, driven by INVX1, comes from 100 mismatch samples at $full_corner\
        with the kit's mismatch models. The probe mismatch is the mean relative current difference of\
        two unit NMOS beside the cell, which shows that the samples carry mismatch. The vm room is\
        the smallest noise margin of all corners less three sigma of the threshold. The figures are\
        as follows."]
    append text \n\n [datasheet::table {cell "sigma vm (mV)" "sigma/mean tpd (%)" "probe mismatch (%)" "vm room (V)"} \
        $spread_rows {l r r r r}]
    return $text
}

# gate lengths of a series row as NMOS/PMOS, in um
proc datasheet::sigma_lengths {length} {
    return [join [lmap value [sigma::lengths $length] {format %.2f $value}] /]
}

proc datasheet::part_sigma {table report} {
    set rows [dict get $table rows]
    set count [dict get $table samples]
    lassign [dict get $table chi2] lower upper
    set dof [expr {$count - 1}]
    set confidence [format %g [expr {100 * $sigma::confidence}]]

    set text [datasheet::section sigma "Mismatch versus size"]
    append text \n\n [datasheet::paragraph "By Pelgrom's law the sigma of the mismatch of a device is\
        inversely proportional to the square root of its gate area. The spread of the switching threshold vm and of the delay tpd of\
        section [datasheet::section_number margins] is therefore compared between cells of one function\
        and different sizes. A cell of multiplier m repeats every device of its X1 cell m times, so its\
        sigma is predicted as that of the X1 cell divided by sqrt(m). The samples are the $count mismatch\
        samples at [dict get $table corner] of each Monte Carlo bench in the sign-off run of section\
        [datasheet::section_number signoff] ([dict get $report name], signoff [dict get $report version]),\
        read by [datasheet::literal char/sigma.tcl]. Every cell is driven by INVX1 and loads four copies\
        of itself, so the input edge of a larger cell is slower and its delay is not that of the X1 cell\
        scaled alone."]
    append text \n\n [datasheet::paragraph "Every measured sigma s carries the $confidence % confidence\
        interval of a sigma of $count samples, from s sqrt($dof / [format %.2f $upper]) to\
        s sqrt($dof / [format %.2f $lower]), with the chi-square quantiles of $dof degrees of freedom. A\
        point misses when its prediction lies outside this interval. The interval of sigma/mean takes\
        the mean as exact. The sigma of the reference cell is taken as exact as well, so a point misses\
        more often than the confidence level alone would suggest."]

    # cells of another gate length
    set sentences {}
    foreach {cell reference multiplier length} $sigma::series {
        if {$length eq "-"} {
            continue
        }
        lassign [sigma::area_ratios $sigma::series $cell] nmos pmos
        lappend sentences "$cell is $reference drawn at a gate length of [format %.2f $length] um on both\
            devices with the widths of $reference. Its gate area is [format %.2f [expr {1.0 / $nmos}]] times\
            that of $reference for the NMOS and [format %.2f [expr {1.0 / $pmos}]] times for the PMOS, so\
            its prediction is the band between the sigma of $reference times sqrt([format %.2f $nmos]) and\
            times sqrt([format %.2f $pmos]). It misses when its interval does not overlap the band."
    }
    if {[llength $sentences]} {
        append text \n\n [datasheet::paragraph [join $sentences]]
    }

    foreach quantity {vm tpd} intro {
        "The sigma of vm is given below in mV for every cell, with its interval and the prediction from its reference."
        "The sigma/mean of tpd is given below in % in the same way."
    } {
        set unit [dict get $sigma::units $quantity]
        set digits [expr {$quantity eq "vm" ? 2 : 3}]
        set table_rows {}
        foreach row $rows {
            if {[dict get $row quantity] ne $quantity} {
                continue
            }
            dict with row {
                set values [lmap value [list $sigma $low $high] {format %.${digits}f $value}]
                if {$verdict eq "reference"} {
                    set prediction -
                } else {
                    set prediction [datasheet::span [format %.${digits}f $predict_low] [format %.${digits}f $predict_high]]
                }
                lappend table_rows [list $cell $reference $m [datasheet::sigma_lengths $L_um] {*}$values $prediction $verdict]
            }
        }
        append text \n\n [datasheet::paragraph $intro]
        append text \n\n [datasheet::table [list cell reference m "L NMOS/PMOS (um)" "sigma ($unit)" "low ($unit)" \
            "high ($unit)" "prediction ($unit)" result] $table_rows {l l r r r r r r l}]
    }

    # misses and the furthest points
    set misses [lmap row $rows {expr {[dict get $row verdict] eq "miss" ? "[dict get $row cell] [dict get $row quantity]" : [continue]}}]
    set sentences {}
    if {[llength $misses] == 1} {
        lappend sentences "One of the [dict get $table compared] compared points misses its prediction,\
            [lindex $misses 0]."
    } elseif {[llength $misses]} {
        lappend sentences "[llength $misses] of the [dict get $table compared] compared points miss their\
            predictions: [datasheet::list_words $misses]."
    } else {
        lappend sentences "None of the [dict get $table compared] compared points misses its prediction."
    }
    dict for {quantity entry} [dict get $table worst] {
        lassign $entry cell deviation
        lappend sentences "The $quantity point furthest from its prediction is that of $cell, at\
            [datasheet::signed $deviation 1] % of the nearest predicted value."
    }
    append text \n\n [datasheet::paragraph [join $sentences]]

    append text \n\n [datasheet::paragraph "Both quantities are plotted below against the multiplier, with\
        the interval of every point and the curve sigma / sqrt(m) of each reference. A cell of another\
        gate length stands at the multiplier of equal gate area, with a bar across its two devices."]
    append text \n\n [join [list \
        ".. figure:: sigma.svg" \
        "   :width: 900px" \
        "   :alt: sigma of vm and tpd against the width multiplier" \
        "" \
        "   Sigma of vm and sigma/mean of tpd against the width multiplier, drawn by char/sigma.tcl\
            from the samples of the sign-off run of section [datasheet::section_number signoff]."] \n]
    return $text
}

# one figure that the tub bench printed at a corner
proc datasheet::tub_figure {tub_logs corner name} {
    set log [dict get $tub_logs $corner]
    if {![dict exists $log $name]} {
        error "datasheet: the tub bench printed no $name at $corner"
    }
    return [dict get $log $name]
}

proc datasheet::part_tub {corners values tub_logs static} {
    set rows {}
    set peaks {}
    foreach corner $corners {
        set row [list $corner]
        foreach name {bounce_inv bounce_inv4 bounce_nand bounce} {
            lappend row [format %.3f [datasheet::tub_figure $tub_logs $corner $name]]
        }
        foreach name {tub_current_rbb tub_current_zero tub_current_fbb} {
            lappend row [format %.3g [datasheet::tub_figure $tub_logs $corner $name]]
        }
        lappend rows $row
        set row [list $corner [format %.3f [datasheet::tub_figure $tub_logs $corner forward_peak]]]
        foreach name {tie_current_peak conduction_peak conduction_net_peak junction_peak impact_peak} {
            lappend row [format %.3g [datasheet::tub_figure $tub_logs $corner $name]]
        }
        lappend peaks $row
    }
    set leak {}
    foreach corner $corners {
        lappend leak [list $corner [format %.3g [datasheet::value $values FILL_leakage $corner]] \
            [format %.3g [datasheet::value $values ENDCAP_leakage $corner]]]
    }

    set text [datasheet::section tub "Tub and rails"]
    append text \n\n [datasheet::paragraph "The tub bounce is the peak excursion of the tub midway\
        between two ties [format %g $template::tie_pitch] um apart, when every cell of the\
        segment switches together. One segment holds INVX1 and one NAND2X1 with both inputs\
        switching, each driven by an INVX1, and one holds INVX4, each driven by an INVX4. The worst\
        is taken over both input edges. The tub is a resistor ladder of 3 kOhm/sq with\
        the kit's tub junction at every cell. The tub current is the current out of the VNB source\
        with VNB at -1.0, 0 and +0.3 V. Because ngspice puts its gmin across every diode element of\
        the kit's tub junction, these DC runs take a gmin of [format %g $tub::dc_gmin] S and fail\
        when the current that gmin carries reaches [format %g [expr {$tub::gmin_share * 100}]] % of\
        a tub current. Bounce is in V, current in pA."]
    append text \n\n [datasheet::table {corner "INVX1 (V)" "INVX4 (V)" "NAND2X1 (V)" "worst (V)" \
        "VNB -1.0 (pA)" "VNB 0 (pA)" "VNB +0.3 (pA)"} $rows {l r r r r r r r}]
    append text \n\n [datasheet::paragraph "During the same edges the bench also records the peaks\
        below, each the largest of the three segments at the corner's own VNB. The forward peak is\
        the highest tub potential of any cell against VSS. The tie current is the largest current in\
        the VNB ties of a segment, most of it the displacement current that charges the tub\
        through the NMOS gate, junction and wiring capacitance. The tub conduction leaves that out.\
        At every time point ngspice sums, over every NMOS on the segment's tub, the model's DC bulk\
        current (source and drain junctions, impact ionisation, GIDL and gate current, no charge\
        term), and over every tub junction the diode current less its charging current and its gmin\
        conductance. Current out of VNB into the tub counts positive. The junction part and the\
        impact ionisation part are summed apart. Impact ionisation drives current out of the tub\
        while a forward junction draws it in, so the net sum can cancel. The conduction is therefore\
        the sum of the magnitudes of the junction part, the impact ionisation part and the rest, and\
        its peak is taken over both edges. The net current is given beside it. The peaks of the parts\
        fall at different instants, so they need not add up to the peak of the whole. Currents are\
        in uA."]
    append text \n\n [datasheet::table {corner "forward peak (V)" "tie current (uA)" "conduction (uA)" \
        "net (uA)" "junction (uA)" "impact ionisation (uA)"} $peaks {l r r r r r r}]
    append text \n\n [datasheet::paragraph [format "The sum was checked at the peak of the net current\
        of the %s segment at %s (%s V VNB, %.3f ns), where it gave %.4g uA. A DC run with every tub\
        piece, input and output of that segment's cells held at the level of that instant gave %.4g\
        uA from the sources on the tub pieces, %.1f %% apart. The kit's NMOS model puts its\
        junctions and channel bulk behind a bulk resistance network, whose inner nodes lag the tub\
        terminal during an edge and which the DC run holds at the terminal, so the two are held to\
        agree within %g %% (%s, from the sign-off run of section %d)." \
        [dict get $static cell] [dict get $static corner] \
        [datasheet::signed [dict get $static vnb_V] 2] [dict get $static time_ns] \
        [dict get $static transient_uA] [dict get $static static_uA] [dict get $static difference_pct] \
        [dict get $static tolerance_pct] [datasheet::literal build/char/fbb/static.txt] \
        [datasheet::section_number signoff]]]
    append text \n\n [datasheet::paragraph "Forward bias conducts. At 125 C a VNB of +0.3 V is about\
        9 kT/q across every NMOS source junction, and the tub bounce adds to it during an edge. The\
        parasitic NPN formed by an NMOS source, the tub and the nBuLay at VDD is modelled by no\
        model of the kit, so no figure of this datasheet contains the current it would carry. A design\
        that forward-biases the tub at 125 C must allow for that current, which is not given here."]
    append text \n\n [datasheet::paragraph "The leakage of FILL and ENDCAP is the largest current of\
        the VDD, VSS and VNB sources through the modelled tub and nBuLay junctions alone. In a row the\
        tub and the nBuLay run on through the neighbouring cells, so the edge of each junction is\
        counted at the top and bottom of the cell and at the outer side of ENDCAP. Magic extracts no\
        well junction, so only these modelled junctions are judged. Because ngspice puts its gmin\
        across every diode element of the kit's models, the bench runs at a gmin of\
        [format %g $rails::gmin] S and fails when the current that gmin carries reaches\
        [format %g [expr {$tub::gmin_share * 100}]] % of a figure. Currents are in pA."]
    append text \n\n [datasheet::table {corner "FILL (pA)" "ENDCAP (pA)"} $leak {l r r}]
    return $text
}

proc datasheet::part_block {flow ties sta} {
    set design [dict get $flow design]
    set text [datasheet::section block "Routed block"]
    append text \n\n [datasheet::paragraph "The test block [datasheet::literal $design] is built by\
        [datasheet::literal "make block"] in the same CI run as the sign-off run of section\
        [datasheet::section_number signoff],\
        and its netlist is synthesised by Yosys onto the logic cells. OpenROAD places and routes it\
        on rows of the $template::site_name site. The figures are given as the flow, the tie check\
        and the timing run printed them."]

    # floorplan and routing
    set rows [list \
        [list rows [dict get $flow rows]] \
        [list "core (um)" [dict get $flow core_um]] \
        [list "die (um)" [dict get $flow die_um]] \
        [list "core area (um2)" [dict get $flow core_area_um2]] \
        [list "logic area (um2)" [dict get $flow logic_area_um2]] \
        [list "logic utilisation" [dict get $flow utilisation]] \
        [list "wire length (um)" [dict get $flow wire_length_um]] \
        [list vias [dict get $flow vias]]]
    append text \n\n [datasheet::paragraph "The floorplan and the routed wiring of the block are as\
        follows. The logic utilisation is the area of the logic cells over the core area."]
    append text \n\n [datasheet::table {quantity value} $rows {l r}]

    set rows {}
    dict for {cell count} [dict get $flow by_cell] {
        lappend rows [list $cell $count]
    }
    lappend rows [list total [dict get $flow instances]]
    append text \n\n [datasheet::paragraph "The block holds the instances below, counted by cell."]
    append text \n\n [datasheet::table {cell instances} $rows {l r}]

    set rows {}
    set iteration 0
    foreach count [dict get $flow violations] {
        lappend rows [list $iteration $count]
        incr iteration
    }
    append text \n\n [datasheet::paragraph "Detailed routing left the design-rule violations below\
        after each iteration."]
    append text \n\n [datasheet::table {iteration violations} $rows {l r}]

    # Sum at the finest precision printed, so that the total reads like its parts.
    set rows {}
    set total 0.0
    set digits 0
    foreach {step seconds} [dict get $flow times] {
        lappend rows [list $step $seconds]
        set total [expr {$total + $seconds}]
        if {[regexp {\.([0-9]+)$} $seconds -> fraction]} {
            set digits [expr {max($digits, [string length $fraction])}]
        }
    }
    lappend rows [list total [format %.${digits}f $total]]
    append text \n\n [datasheet::paragraph "The wall time of each step of the flow is as follows."]
    append text \n\n [datasheet::table {step "wall time (s)"} $rows {l r}]

    # tie check
    set rows {}
    foreach {kind label limit} [list \
            gap   "gap between ties"  [dict get $ties gap_limit] \
            reach "cell to tie"       [dict get $ties reach_limit]] {
        set worst [dict get $ties $kind]
        set cell [dict get $worst cell]
        lappend rows [list $label [dict get $worst row] [dict get $worst orient] [dict get $worst ties] \
            [dict get $worst logic] [dict get $worst value] $limit [expr {$cell eq "" ? "" : [datasheet::literal $cell]}]]
    }
    append text \n\n [datasheet::paragraph "The tie check reads the routed database. In every row it\
        measures the gap between neighbouring tie centres and the distance from each logic cell to\
        the nearest tie centre. It passed on all [dict get $ties rows] rows. The row with the largest\
        gap and the row with the farthest logic cell are given below against the limits that the\
        check prints."]
    append text \n\n [datasheet::table {figure row orient ties "logic cells" "value (um)" "limit (um)" "farthest cell"} \
        $rows {l l l r r r r l}]

    # critical path
    set rows {}
    dict for {corner path} [dict get $sta paths] {
        lassign $path arrival slack cells start end
        lappend rows [list $corner $arrival $slack $cells [datasheet::literal $start] [datasheet::literal $end]]
    }
    append text \n\n [datasheet::paragraph "The critical path is found by OpenSTA in OpenROAD at the\
        [datasheet::list_words [dict keys [dict get $sta paths]]] corners, with the parasitics of the routed block from\
        [datasheet::escape [dict get $sta parasitics]]. The timing run states its constraint as\
        follows: [datasheet::escape [string trimright [dict get $sta constraint] .]]. The arrival is that of\
        the longest path from an input to an output."]
    append text \n\n [datasheet::table {corner "arrival (ns)" "slack (ns)" cells startpoint endpoint} \
        $rows {l r r r l l}]

    # picture
    append text \n\n [datasheet::paragraph "The routed block is shown below. The picture is written by\
        [datasheet::literal block/merge.py] from the merged GDS."]
    append text \n\n [join {
        ".. image:: block.png"
        "   :width: 600px"
        "   :alt: routed test block"
    } \n]
    return $text
}

proc datasheet::part_signoff {report pending} {
    variable verdicts
    set name [dict get $report name]
    set verdict [dict get $report verdict]

    set rows {}
    set passed {}
    dict for {check entry} [dict get $report checks] {
        set items [dict get $entry items]
        set counts [dict create pass 0 pending 0 failed 0]
        foreach item $items {
            if {[dict get $item status] eq "pass"} {
                dict incr counts pass
            } elseif {[dict exists $item pending]} {
                dict incr counts pending
            } else {
                dict incr counts failed
            }
        }
        if {[dict get $entry status] eq "pass"} {
            lappend passed $check
        }
        lappend rows [list $check [dict get $entry status] [llength $items] \
            [dict get $counts pass] [dict get $counts pending] [dict get $counts failed]]
    }

    set text [datasheet::section signoff "Sign-off"]
    set release [expr {[dict get $report release] in {true 1} ? "with" : "without"}]
    append text \n\n [datasheet::paragraph "The sign-off run of $name ended $verdict.\
        [dict get $verdicts $verdict] It was run $release the release bars, under which nothing\
        may be open. [llength $passed] of its [dict size [dict get $report checks]] checks passed,\
        namely [datasheet::list_words $passed]."]
    set not_run [dict get $report not_run]
    if {[llength $not_run] > 0} {
        append text \n\n [datasheet::paragraph "The run did not reach the checks\
            [datasheet::list_words $not_run]."]
    }
    append text \n\n [datasheet::paragraph "Each check of the run is given below with its items,\
        those that passed, those open on the pending list and those that failed otherwise."]
    append text \n\n [datasheet::table {check result items passed pending failed} $rows {l l r r r r}]

    # open items
    set own {}
    set groups [dict create]
    foreach row $pending {
        lassign $row key reason
        if {[datasheet::signoff_key $key $name]} {
            lappend own [list [datasheet::literal $key] [datasheet::escape $reason]]
        } else {
            dict incr groups [lindex [split $key :] 0]
        }
    }
    append text \n\n [datasheet::paragraph "The pending list holds [llength $pending] open items.\
        [llength $own] of them are sign-off items of $name, listed below with their reasons."]
    append text \n\n [datasheet::table {key reason} $own]
    set group_rows {}
    dict for {group count} $groups {
        lappend group_rows [list [datasheet::literal $group] $count]
    }
    if {[llength $group_rows] > 0} {
        append text \n\n [datasheet::paragraph "The other [expr {[llength $pending] - [llength $own]}]\
            rows are the project's own and cover later work. They are counted by group below."]
        append text \n\n [datasheet::table {group rows} $group_rows {l r}]
    }
    return $text
}

proc datasheet::part_source {report commit} {
    lassign $commit short dirty
    set state [expr {$dirty ? "commit $short with uncommitted changes" : "commit $short"}]
    set text [datasheet::section source "Source of the figures"]
    append text \n\n [datasheet::paragraph "This datasheet describes the tub-smith library at $state.\
        Every figure in it comes from the sign-off run of section [datasheet::section_number signoff],\
        made with signoff\
        [dict get $report version], and from the characterisation and the routed block of that\
        commit."]
    return $text
}

#------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------

# base and kit_lef stand in for the project's own in tests
proc datasheet::main {arguments {base ""} {kit_lef ""}} {
    variable root
    if {[llength $arguments] != 1} {
        error "datasheet: usage: tclsh char/datasheet.tcl OUT_FILE"
    }
    if {$base eq ""} {
        set base $root
    }
    if {$kit_lef eq ""} {
        set kit_lef [datasheet::kit_lef]
    }
    set sources [datasheet::sources $base $kit_lef]
    set text [datasheet::make $sources]

    # The pictures go beside the datasheet, where its image directives look.
    set out [lindex $arguments 0]
    set pictures [list [file join $base [dict get $sources block_picture]] block.png]
    foreach name [bias::plot_names [bias::swept_cells]] {
        lappend pictures [file join $base [dict get $sources bias_plots] $name] $name
    }
    lappend pictures [file join $base [dict get $sources sigma_plot]] sigma.svg
    foreach {source name} $pictures {
        set picture [file join [file dirname $out] $name]
        file copy -force $source $picture.part
        file rename -force $picture.part $picture
    }
    datasheet::write_text $out $text
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $::argv} problem]} {
        puts stderr $problem
        exit 1
    }
}
