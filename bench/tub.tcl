#------------------------------------------------------------------------
# tub.tcl  Tub bounce across one tap segment
#------------------------------------------------------------------------

# Run as: tclsh bench/tub.tcl [-pitch UM] [-lef PATH]

namespace eval tub {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # tub sheet resistance, SG13G2 Layout Rules, 6.5 nmosi and nmosiHV, note 4
    variable sheet_resistance 3000.0

    # The kit's dpwdnw takes an isolbox ring of 1.05 um off each side of
    # the w and l it is given, so each is called 2.1 um larger.
    variable isolbox 2.1

    # Tie contact: four diffusion contacts at 17 ohm in parallel, then one
    # Via1 and one Via2 at 9 ohm each (the kit's Magic extraction values),
    # rounded up to 30 ohm. It is small beside one ladder step of 2.2 kohm.
    variable tie_resistance 30.0

    variable edge    100e-12
    variable fanout  4
    variable biases  {rbb -1.0 zero 0.0 fbb 0.3}
    variable states  {low high}
    variable edges   {rise fall}
    variable lef     [file join $root build abstract tubsmith.lef]

    # segment cells and the inverter that drives and loads each
    # prefix  cell     driver
    variable segment_cells {
        inv     INVX1    INVX1
        inv4    INVX4    INVX4
        nand    NAND2X1  INVX1
    }

    # tub offset allowed before the first edge, V
    variable rest_limit 1e-3

    # The conduction sums probe the PSP instance inside the kit's NMOS
    # and the diodes of the kit's tub junction, read from diodes.lib.
    variable nmos_model     sg13_hv_nmos
    variable nmos_device    nsg13_hv_nmos
    variable junction_model dpwdnw
    variable gmin           1e-15

    # ngspice puts gmin across every diode element of the kit's junction
    # models. At 1e-15 that conductance carried more current than the
    # tub itself in the DC runs at 25 C and below, so they run far lower
    # and check what gmin still carries. An abstol of 1e-17 leaves the
    # points at ff_fbb to the transient fallback; from 2e-17 to 1e-15
    # the currents there agree to ten digits.
    variable dc_gmin    1e-24
    variable dc_abstol  1e-16

    # largest share of a figure that the gmin current may reach
    variable gmin_share 1e-3

    # diode elements of each junction model of the kit, all of them
    # across the junction's two nodes
    variable diode_elements {dpwdnw 6 ddnwpsub 4}

    # quasi-static check of the conduction sum, relative
    variable static_tolerance 0.05
}

source [file join $tub::root tech template.tcl]
source [file join $tub::root cells.tcl]
source [file join $tub::root char spice.tcl]
source [file join $tub::root char lefsize.tcl]

# shared readers and writers of ngspice files
foreach name {read_text write_text is_number} {
    interp alias {} tub::$name {} spice::$name
}

proc tub::fail {message} {
    puts stderr "tub: $message"
    exit 1
}

#------------------------------------------------------------------------
# Geometry
#------------------------------------------------------------------------

# width of one macro of a LEF read by lefsize::read
proc tub::macro_width {sizes cell where} {
    return [expr {double([dict get [lefsize::of $sizes $cell $where] width])}]
}

proc tub::tub_height {} {
    return [expr {$template::tub_top - $template::tub_bottom}]
}

proc tub::strip_resistance {length} {
    variable sheet_resistance
    return [expr {$sheet_resistance * $length / [tub_height]}]
}

# cells that fill one pitch beside one tap
proc tub::cell_count {pitch tap width} {
    set room [expr {$pitch - $tap}]
    set count [expr {int(floor($room / $width + 1e-9))}]
    if {$count < 1} {
        error "a pitch of $pitch um leaves $room um beside the tap, less than one cell of $width um"
    }
    return $count
}

# Tie centres stand one pitch apart, and the cells sit in the middle
# between them, so the space left over splits between both ends.
proc tub::ladder_lengths {pitch width count} {
    set end [expr {($pitch - ($count - 1) * $width) / 2.0}]
    set lengths [list $end]
    for {set step 1} {$step < $count} {incr step} {
        lappend lengths $width
    }
    lappend lengths $end
    return $lengths
}

# dpwdnw w and l for a tub piece of the given width, in um
proc tub::junction_size {width {height ""}} {
    variable isolbox
    if {$height eq ""} {
        set height [tub_height]
    }
    return [list [expr {$width + $isolbox}] [expr {$height + $isolbox}]]
}

# ladder node farthest from both ties, counted from 1; of the two
# middle nodes of an even count, the first
proc tub::middle {count} {
    return [expr {($count + 1) / 2}]
}

#------------------------------------------------------------------------
# Netlist
#------------------------------------------------------------------------

# node list in the cell's port order
proc tub::pins {cell nodes} {
    set found {}
    foreach port [cells::field $cell ports] {
        if {![dict exists $nodes $port]} {
            error "no node given for pin $port of $cell"
        }
        lappend found [dict get $nodes $port]
    }
    return $found
}

# supply nodes of a cell, its tub on the node given
proc tub::supplies {cell tub} {
    set map {}
    foreach {port node} [cells::supply_nodes $cell] {
        lappend map $port [expr {[cells::role $port] eq "tub" ? $tub : $node}]
    }
    return $map
}

# inverter that drives a segment cell and loads its output
proc tub::driver {cell} {
    variable segment_cells
    foreach {prefix name driver} $segment_cells {
        if {$name eq $cell} {
            return $driver
        }
    }
    set known [lmap {prefix name driver} $segment_cells {set name}]
    error "no driver is given for $cell; segment cells are [join $known {, }]"
}

# pins of a driver or load between two nodes, on the ideal VNB
proc tub::inverter_pins {cell input output} {
    set inputs  [cells::inputs $cell]
    set outputs [cells::outputs $cell]
    if {[llength $inputs] != 1 || [llength $outputs] != 1} {
        error "a driver needs one input and one output; $cell has inputs {$inputs} and outputs {$outputs}"
    }
    set map [supplies $cell vnb]
    dict set map [lindex $inputs 0] $input
    dict set map [lindex $outputs 0] $output
    return [pins $cell $map]
}

proc tub::element {name nodes value} {
    return [format "%-16s %-28s %s" $name [join $nodes] $value]
}

proc tub::micro {value} {
    return [format %.4gu $value]
}

# The inverter that drives a cell is also its fanout of four, so INVX4
# sees four INVX4 inputs and the edge and the load scale with the cell.
# Drivers and loads sit on the ideal VNB. omit leaves cells without a
# junction, for the tests of the deck check.
proc tub::segment {prefix cell width tap pitch {omit {}}} {
    variable tie_resistance
    variable fanout

    set driver [driver $cell]

    set count [cell_count $pitch $tap $width]
    set resistors [lmap length [ladder_lengths $pitch $width $count] {strip_resistance $length}]
    lassign [junction_size $width] junction_w junction_l
    set last [expr {$count + 1}]
    set lines {}

    # ties
    foreach end [list 0 $last] {
        set node ${prefix}_t$end
        lappend lines \
            [element x${prefix}_tap$end [pins TAPBB [supplies TAPBB $node]] TAPBB] \
            [element r${prefix}_tie$end [list $node ${prefix}_vnb] [format %g $tie_resistance]]
    }

    # ladder
    set step 0
    foreach resistance $resistors {
        lappend lines [element r${prefix}_$step \
            [list ${prefix}_t$step ${prefix}_t[incr step]] [format %.6g $resistance]]
    }

    # cells with drivers, loads and junctions
    set nodes {}
    for {set index 1} {$index <= $count} {incr index} {
        set node ${prefix}_t$index
        lappend nodes $node
        set map [supplies $cell $node]
        foreach output [cells::outputs $cell] {
            dict set map $output ${prefix}_y$index
        }
        foreach input [cells::inputs $cell] {
            set net ${prefix}_[string tolower $input]$index
            dict set map $input $net
            lappend lines [element x${prefix}_drive${index}[string tolower $input] \
                [inverter_pins $driver ramp $net] $driver]
        }
        lappend lines [element x${prefix}_cell$index [pins $cell $map] $cell]
        for {set load 1} {$load <= $fanout} {incr load} {
            lappend lines [element x${prefix}_load${index}_$load \
                [inverter_pins $driver ${prefix}_y$index ${prefix}_z${index}_$load] $driver]
        }
        if {$index ni $omit} {
            lappend lines [element x${prefix}_junction$index [list $node vdd] \
                "dpwdnw w=[micro $junction_w] l=[micro $junction_l]"]
        }
    }

    return [dict create prefix $prefix cell $cell count $count lines $lines nodes $nodes \
        middle ${prefix}_t[middle $count] resistors $resistors]
}

# one segment of every cell in the table
proc tub::build_segments {sizes where pitch} {
    variable segment_cells
    set tap [macro_width $sizes TAPBB $where]
    set segments {}
    foreach {prefix cell driver} $segment_cells {
        lappend segments [segment $prefix $cell [macro_width $sizes $cell $where] $tap $pitch]
    }
    return $segments
}

# series resistance from the first tie to a ladder node
proc tub::resistance_to {segment node} {
    set prefix [dict get $segment prefix]
    if {![regexp "^${prefix}_t(\\d+)$" $node -> index]} {
        error "$node is no ladder node of segment $prefix"
    }
    set total 0.0
    foreach resistance [lrange [dict get $segment resistors] 0 [expr {$index - 1}]] {
        set total [expr {$total + $resistance}]
    }
    return $total
}

# one dpwdnw on every ladder node, none elsewhere
proc tub::check_junctions {text nodes} {
    set counts {}
    foreach node $nodes {
        dict set counts $node 0
    }
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*(x\S+)\s+(\S+)\s+(\S+)\s+dpwdnw(\s|$)} $line -> name tub well]} {
            continue
        }
        if {![dict exists $counts $tub]} {
            error "junction $name sits on $tub, which is no ladder node"
        }
        dict incr counts $tub
    }
    set problems {}
    dict for {node count} $counts {
        if {$count != 1} {
            lappend problems "$node has $count dpwdnw junctions"
        }
    }
    if {[llength $problems] > 0} {
        error "the deck does not model every tub piece once: [join $problems {; }]"
    }
    return [llength $nodes]
}

#------------------------------------------------------------------------
# Conduction probes
#------------------------------------------------------------------------

# words of a netlist line without its key=value parameters
proc tub::plain_words {line} {
    set words {}
    foreach word [regexp -all -inline {\S+} $line] {
        if {[string first = $word] < 0} {
            lappend words $word
        }
    }
    return $words
}

# Subcircuits of a SPICE text as {name {ports {..} elements {{name
# nodes model} ..}}}, in lower case, with their X and D elements
proc tub::read_subckts {text where} {
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*\+(.*)$} $line -> rest]} {
            if {[llength $lines] > 0} {
                lset lines end 1 "[lindex $lines end 1] $rest"
            }
            continue
        }
        lappend lines [list $number $line]
    }

    set found {}
    set current ""
    foreach entry $lines {
        lassign $entry number line
        set words [plain_words [string tolower $line]]
        set first [lindex $words 0]
        if {$first eq "" || [string index $first 0] eq "*"} {
            continue
        }
        switch -glob -- $first {
            .subckt {
                set name [lindex $words 1]
                if {$current ne ""} {
                    error "$where line $number: .subckt $name inside .subckt $current"
                }
                if {$name eq ""} {
                    error "$where line $number: a .subckt without a name"
                }
                if {[dict exists $found $name]} {
                    error "$where line $number: .subckt $name is given twice"
                }
                dict set found $name [dict create ports [lrange $words 2 end] elements {}]
                set current $name
            }
            .ends {
                if {$current eq ""} {
                    error "$where line $number: .ends outside a .subckt"
                }
                set current ""
            }
            x* - d* {
                if {$current eq ""} {
                    continue
                }
                if {[llength $words] < 4} {
                    error "$where line $number: cannot read '[string trim $line]'"
                }
                if {[string index $first 0] eq "x"} {
                    set element [list $first [lrange $words 1 end-1] [lindex $words end]]
                } else {
                    set element [list $first [lrange $words 1 2] [lindex $words 3]]
                }
                dict update found $current cell {
                    dict lappend cell elements $element
                }
            }
        }
    }
    if {$current ne ""} {
        error "$where: .subckt $current has no .ends"
    }
    return $found
}

# diodes of the kit's tub junction, each signed +1 where its anode is
# the tub and -1 where it is the well
proc tub::junction_diodes {subckts where} {
    variable junction_model
    if {![dict exists $subckts $junction_model]} {
        error "$where has no .subckt $junction_model"
    }
    lassign [dict get $subckts $junction_model ports] tub well
    set found {}
    foreach element [dict get $subckts $junction_model elements] {
        lassign $element name nodes
        lassign $nodes anode cathode
        if {[string index $name 0] ne "d"} {
            error "$where: $junction_model holds $name, which is no diode"
        } elseif {$anode eq $tub && $cathode eq $well} {
            lappend found $name 1
        } elseif {$anode eq $well && $cathode eq $tub} {
            lappend found $name -1
        } else {
            error "$where: diode $name of $junction_model lies between $anode and $cathode, not across its ports"
        }
    }
    if {[llength $found] == 0} {
        error "$where: $junction_model holds no diode"
    }
    return $found
}

proc tub::kit_diodes {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set, so the kit's tub junction cannot be read"
    }
    set path [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models diodes.lib]
    if {![file readable $path]} {
        error "the kit's diode models $path cannot be read"
    }
    return [junction_diodes [read_subckts [read_text $path] $path] $path]
}

# every node of a segment's ladder, ties included
proc tub::ladder {segment} {
    set prefix [dict get $segment prefix]
    set nodes {}
    for {set index 0} {$index <= [dict get $segment count] + 1} {incr index} {
        lappend nodes ${prefix}_t$index
    }
    return $nodes
}

# NMOS with their bulk and tub junctions with their tub side on the
# ladder, found from a deck's instance lines through the cell netlists.
# Each is {kind device node sign}, the device as ngspice names it.
proc tub::probes {lines subckts diodes ladder} {
    set found {}
    foreach line $lines {
        set words [plain_words [string tolower $line]]
        if {[string index [lindex $words 0] 0] ne "x"} {
            continue
        }
        lappend found {*}[instance_probes [lindex $words 0] [lrange $words 1 end-1] \
            [lindex $words end] $subckts $diodes $ladder]
    }
    return $found
}

proc tub::instance_probes {path nodes model subckts diodes ladder} {
    variable nmos_model
    variable nmos_device
    variable junction_model
    set found {}
    if {$model eq $nmos_model} {
        if {[llength $nodes] != 4} {
            error "$path has [llength $nodes] nodes, but $nmos_model has 4"
        }
        set bulk [lindex $nodes 3]
        if {$bulk in $ladder} {
            lappend found [list nmos n.$path.$nmos_device $bulk 1]
        }
    } elseif {$model eq $junction_model} {
        set tub [lindex $nodes 0]
        if {$tub in $ladder} {
            foreach {diode sign} $diodes {
                lappend found [list diode d.$path.$diode $tub $sign]
            }
        }
    } elseif {[dict exists $subckts $model]} {
        set ports [dict get $subckts $model ports]
        if {[llength $ports] != [llength $nodes]} {
            error "$path has [llength $nodes] nodes, but $model has [llength $ports] ports"
        }
        set map {0 0}
        foreach port $ports node $nodes {
            dict set map $port $node
        }
        foreach element [dict get $subckts $model elements] {
            lassign $element name inner child
            set mapped [lmap node $inner {
                expr {[dict exists $map $node] ? [dict get $map $node] : "$path.$node"}
            }]
            if {[string index $name 0] eq "d"} {
                foreach node $mapped {
                    if {$node in $ladder} {
                        error "diode $path.$name of $model sits on $node, and the conduction sum cannot probe it"
                    }
                }
                continue
            }
            lappend found {*}[instance_probes $path.$name $mapped $child $subckts $diodes $ladder]
        }
    } elseif {[string match *nmos* $model]} {
        error "$path is an NMOS of model $model; the conduction sum probes $nmos_model only"
    }
    return $found
}

proc tub::vector {device quantity} {
    return "@$device\[$quantity\]"
}

# The diode current less its charging current and its gmin conductance,
# both of which ngspice adds to id in a transient.
proc tub::diode_current {device} {
    variable gmin
    return "([vector $device id] - [vector $device capcur] - $gmin * [vector $device vd])"
}

# sums of one segment, as current out of VNB into the tub: the net
# conduction, its junction part and its impact ionisation part
proc tub::sum_terms {probe} {
    lassign $probe kind device node sign
    set operator [expr {$sign > 0 ? "+" : "-"}]
    if {$kind eq "nmos"} {
        return [list \
            net      "+ [vector $device ibe]" \
            junction "+ [vector $device ijs] + [vector $device ijd]" \
            impact   "- [vector $device iavl]"]
    }
    set current [diode_current $device]
    return [list net "$operator $current" junction "$operator $current"]
}

proc tub::probe_vectors {probe} {
    lassign $probe kind device
    set quantities [expr {$kind eq "nmos" ? {ibe ijs ijd iavl} : {id capcur vd}}]
    return [lmap quantity $quantities {vector $device $quantity}]
}

proc tub::save_lines {segments} {
    set lines [list "save all"]
    foreach segment $segments {
        foreach probe [dict get $segment probes] {
            lappend lines "save [join [probe_vectors $probe]]"
        }
    }
    return $lines
}

# Impact ionisation drives current out of the tub while a forward
# junction draws it in, so the net sum can cancel. The conduction is the
# sum of the magnitudes of the junction part, the impact ionisation part
# and the rest (GIDL and gate current).
proc tub::sum_lines {segment} {
    set prefix [dict get $segment prefix]
    set lines {}
    foreach sum {net junction impact} {
        lappend lines "let ${prefix}_$sum = 0 * time"
    }
    foreach probe [dict get $segment probes] {
        foreach {sum term} [sum_terms $probe] {
            lappend lines "let ${prefix}_$sum = ${prefix}_$sum $term"
        }
    }
    lappend lines "let ${prefix}_conduction = abs(${prefix}_junction) + abs(${prefix}_impact)\
        + abs(${prefix}_net - ${prefix}_junction - ${prefix}_impact)"
    return $lines
}

# segments of a LEF at a pitch, with their conduction probes, and the
# cell netlist and tub diodes that the probes were found from
proc tub::probed_segments {netlist lef pitch} {
    set subckts [read_subckts [read_text $netlist] $netlist]
    set diodes  [kit_diodes]
    set segments [with_probes [build_segments [lefsize::read $lef] "LEF $lef" $pitch] $subckts $diodes]
    return [dict create subckts $subckts diodes $diodes segments $segments]
}

# probes of every segment, from its own lines
proc tub::with_probes {segments subckts diodes} {
    return [lmap segment $segments {
        dict set segment probes [probes [dict get $segment lines] $subckts $diodes [ladder $segment]]
    }]
}

# Every NMOS on a segment's ladder once in each of its three sums, and
# every diode of its tub junctions once in the net and junction sums,
# each with its own vectors and sign
proc tub::check_conduction {text segments subckts diodes} {
    set lines [split $text \n]
    set problems {}
    set count 0
    foreach segment $segments {
        set prefix [dict get $segment prefix]
        set expected {}
        foreach probe [probes $lines $subckts $diodes [ladder $segment]] {
            foreach {sum term} [sum_terms $probe] {
                dict set expected $sum [lindex $probe 1] $term
            }
        }
        if {[dict size $expected] == 0} {
            lappend problems "the $prefix segment has no NMOS and no junction on its ladder"
            continue
        }
        incr count [dict size [dict get $expected net]]
        foreach sum {net junction impact} {
            set found {}
            foreach line $lines {
                if {![regexp "^let ${prefix}_$sum = ${prefix}_$sum (\[-+\] .*)\$" $line -> term]} {
                    continue
                }
                set devices [lsort -unique [lmap {whole device} \
                    [regexp -all -inline {@([nd]\.[^\[\s]+)\[} $term] {set device}]]
                if {[llength $devices] != 1} {
                    lappend problems "the $sum sum of $prefix has a term of [llength $devices] devices: $term"
                    continue
                }
                set device [lindex $devices 0]
                if {![dict exists $expected $sum $device]} {
                    lappend problems "the $sum sum of $prefix holds $device, which is not on its ladder"
                } elseif {[dict exists $found $device]} {
                    lappend problems "the $sum sum of $prefix holds $device twice"
                } elseif {$term ne [dict get $expected $sum $device]} {
                    lappend problems "the $sum sum of $prefix takes $device as '$term'"
                }
                dict set found $device 1
            }
            if {[dict exists $expected $sum]} {
                foreach device [dict keys [dict get $expected $sum]] {
                    if {![dict exists $found $device]} {
                        lappend problems "the $sum sum of $prefix leaves out $device"
                    }
                }
            }
        }
    }
    if {[llength $problems] > 0} {
        error "the deck does not sum the tub conduction: [join $problems {; }]"
    }
    return $count
}

proc tub::deck_head {title header netlist {options {}} {gmin ""}} {
    if {$gmin eq ""} {
        set gmin $tub::gmin
    }
    return [list \
        "* $title" \
        ".include $header" \
        ".include $netlist" \
        [string trim ".option gmin=$gmin $options"] \
        ""]
}

proc tub::supply_lines {segments vdd vnb ramp} {
    set lines [list \
        [element vdd   {vdd 0}  "dc $vdd"] \
        [element vvss  {vss 0}  "dc 0"] \
        [element vvnb  {vnb 0}  "dc $vnb"] \
        [element vramp {ramp 0} $ramp]]
    foreach segment $segments {
        set prefix [dict get $segment prefix]
        lappend lines [element v${prefix}_vnb [list ${prefix}_vnb 0] "dc $vnb"]
    }
    return $lines
}

# Reached through the ladder, the kit's dpwdnw can settle on a false
# operating point, its edge diode deep in breakdown, the tub volts below
# VNB and milliamperes flowing. Every tub node starts at VNB, and both
# decks check that the middle node rests there.
proc tub::nodeset_lines {segments vnb} {
    set lines {}
    foreach segment $segments {
        set prefix [dict get $segment prefix]
        set pairs {}
        for {set index 0} {$index <= [dict get $segment count] + 1} {incr index} {
            lappend pairs "v(${prefix}_t$index)=$vnb"
        }
        lappend lines ".nodeset [join $pairs]"
    }
    return $lines
}

proc tub::circuit {title header netlist segments vdd vnb ramp {options {}} {gmin ""}} {
    set lines [deck_head $title $header $netlist $options $gmin]
    lappend lines {*}[supply_lines $segments $vdd $vnb $ramp] {*}[nodeset_lines $segments $vnb] ""
    foreach segment $segments {
        lappend lines "* [dict get $segment cell] segment, [dict get $segment count] cells" \
            {*}[dict get $segment lines] ""
    }
    return $lines
}

proc tub::cell_names {segments} {
    set names [lmap segment $segments {dict get $segment cell}]
    if {[llength $names] < 3} {
        return [join $names " and "]
    }
    return "[join [lrange $names 0 end-1] {, }] and [lindex $names end]"
}

# The ramp feeds the drivers, so the cells' inputs rise at the ramp's
# falling edge and fall at its rising edge.
# Each segment needs its conduction probes (with_probes). record names
# a segment whose sum and forced nodes go to record.txt for the
# quasi-static check.
proc tub::tran_deck {header netlist segments vdd vnb {record ""}} {
    variable edge
    set start 1e-9
    set turn  4e-9
    set stop  7e-9
    set ramp [format "pwl(0 %s %g %s %g 0 %g 0 %g %s)" $vdd $start $vdd \
        [expr {$start + $edge}] $turn [expr {$turn + $edge}] $vdd]
    foreach segment $segments {
        if {![dict exists $segment probes]} {
            error "the [dict get $segment prefix] segment has no conduction probes"
        }
    }

    set lines [circuit "Tub bounce of [cell_names $segments] tap segments" \
        $header $netlist $segments $vdd $vnb $ramp]
    lappend lines ".control" "set num_threads=1" {*}[save_lines $segments] \
        "tran 1p [format %g $stop] 0 2p"
    set span "from=[format %g $start] to=[format %g $stop]"
    foreach segment $segments {
        set prefix [dict get $segment prefix]
        lappend lines "let ${prefix}_excursion = v([dict get $segment middle]) - v(${prefix}_vnb)"
        foreach {name from to} [list rest 0 $start rise $start $turn fall $turn $stop] {
            set window "from=[format %g $from] to=[format %g $to]"
            lappend lines \
                "meas tran ${prefix}_${name}_high max ${prefix}_excursion $window" \
                "meas tran ${prefix}_${name}_low min ${prefix}_excursion $window"
            if {$name ne "rest"} {
                lappend lines "meas tran ${prefix}_${name}_settled find ${prefix}_excursion at=[format %g $to]"
            }
        }

        # source junctions and tie
        foreach node [dict get $segment nodes] {
            lappend lines \
                "let ${node}_forward = v($node) - v(vss)" \
                "meas tran ${node}_peak max ${node}_forward $span"
        }
        lappend lines \
            "let ${prefix}_tie = -i(v${prefix}_vnb)" \
            "meas tran ${prefix}_tie_high max ${prefix}_tie $span" \
            "meas tran ${prefix}_tie_low min ${prefix}_tie $span"

        # conduction sums
        lappend lines {*}[sum_lines $segment]
        foreach sum {conduction net junction impact} {
            lappend lines \
                "meas tran ${prefix}_${sum}_high max ${prefix}_$sum $span" \
                "meas tran ${prefix}_${sum}_low min ${prefix}_$sum $span"
        }
        if {$prefix eq $record} {
            lappend lines "set wr_singlescale" "set wr_vecnames" \
                "wrdata record.txt ${prefix}_net [join [lmap node [forced_nodes $segment] {format v(%s) $node}]]"
        }
    }
    if {$record ne "" && $record ni [lmap segment $segments {dict get $segment prefix}]} {
        error "no segment $record to record"
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# Currents are taken positive out of each segment's VNB source. The
# cells' inputs are low while the drivers' ramp is high. Each point also
# prints the voltage of every node that a junction sits on, for the
# gmin check.
proc tub::dc_deck {header netlist segments vdd vnb} {
    variable biases
    variable states
    variable dc_gmin
    variable dc_abstol
    set nodes [junction_nodes [join [concat {*}[lmap segment $segments {dict get $segment lines}]] \n]]
    set lines [circuit "Tub current of [cell_names $segments] tap segments" \
        $header $netlist $segments $vdd $vnb "dc $vdd" abstol=$dc_abstol $dc_gmin]
    lappend lines ".control" "set num_threads=1"
    foreach state $states {
        set level [expr {$state eq "low" ? $vdd : 0}]
        foreach {bias volts} $biases {
            lappend lines "alter vramp dc = $level"
            foreach segment $segments {
                lappend lines "alter v[dict get $segment prefix]_vnb dc = $volts"
            }
            lappend lines "op"
            foreach segment $segments {
                set prefix [dict get $segment prefix]
                lappend lines \
                    "let ${prefix}_${bias}_$state = -i(v${prefix}_vnb)" \
                    "let ${prefix}_offset_${bias}_$state = v([dict get $segment middle]) - v(${prefix}_vnb)" \
                    "print ${prefix}_${bias}_$state" \
                    "print ${prefix}_offset_${bias}_$state"
            }
            foreach node $nodes {
                set name [node_level $node $bias $state]
                lappend lines "let $name = v($node)" "print $name"
            }
        }
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# printed voltage of a node at one DC point
proc tub::node_level {node bias state} {
    return v_${node}_${bias}_$state
}

#------------------------------------------------------------------------
# ngspice
#------------------------------------------------------------------------

proc tub::parse_value {text name} {
    spice::parse_value $text $name
}

proc tub::check_log {text} {
    spice::check_log $text 1
}

# one ngspice run in a fresh folder
proc tub::run {folder deck} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    file delete -force $folder
    file mkdir $folder
    write_text [file join $folder deck.sp] $deck

    set here [pwd]
    cd $folder
    try {
        set status [catch {exec env OMP_NUM_THREADS=1 ngspice -b deck.sp >& deck.out} problem]
    } finally {
        cd $here
    }
    set path [file join $folder deck.out]
    set text [expr {[file exists $path] ? [read_text $path] : ""}]
    if {$status} {
        set tail [join [lrange [split [string trim $text] \n] end-4 end] "\n    "]
        error "ngspice failed in $folder: $problem\n    $tail"
    }
    if {[catch {check_log $text} problem]} {
        error "$folder: $problem"
    }
    return $text
}

#------------------------------------------------------------------------
# Gmin
#------------------------------------------------------------------------

# gmin that a deck sets, or ngspice's own
proc tub::deck_gmin {text} {
    set gmin 1e-12
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.options?\s} $line]
                && [regexp -nocase {\sgmin\s*=\s*(\S+)} $line -> value]} {
            if {![is_number $value]} {
                error "the deck's gmin '$value' is not a number"
            }
            set gmin $value
        }
    }
    return $gmin
}

# junctions of the kit's diode models in a deck, each {instance model
# first second}, in lower case
proc tub::deck_junctions {text} {
    variable diode_elements
    set models [join [dict keys $diode_elements] |]
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\s*(x\\S+)\\s+(\\S+)\\s+(\\S+)\\s+($models)(\\s|\$)" $line \
                -> instance first second model]} {
            lappend found [string tolower [list $instance $model $first $second]]
        }
    }
    return $found
}

proc tub::junction_nodes {text} {
    set nodes {}
    foreach junction [deck_junctions $text] {
        foreach node [lrange $junction 2 3] {
            if {$node ni $nodes} {
                lappend nodes $node
            }
        }
    }
    return $nodes
}

# Current in A that gmin alone carries through junctions as
# deck_junctions lists them. Every diode element holds gmin across its
# junction's two nodes, at the voltages that levels gives; unset ends
# the message for a node that levels lacks.
proc tub::gmin_current {gmin junctions levels unset} {
    variable diode_elements
    if {[llength $junctions] == 0} {
        error "the deck holds no junction"
    }
    set total 0.0
    foreach junction $junctions {
        lassign $junction instance model first second
        foreach node [list $first $second] {
            if {![dict exists $levels $node]} {
                error "junction $instance sits on $node, whose voltage $unset"
            }
        }
        set across [expr {abs([dict get $levels $first] - [dict get $levels $second])}]
        set total [expr {$total + [dict get $diode_elements $model] * $gmin * $across}]
    }
    return $total
}

# A figure within reach of the gmin current is gmin, not junction current.
proc tub::check_gmin_share {current figure where} {
    variable gmin_share
    if {![is_number $figure]} {
        error "$where: the figure '$figure' is not a number"
    }
    if {$current >= $gmin_share * abs($figure)} {
        error [format "%s: gmin carries %.4g pA through the junctions' diode elements, over %g of the\
            figure of %.4g pA, so the figure is not the junction current" \
            $where [expr {$current * 1e12}] $gmin_share [expr {$figure * 1e12}]]
    }
    return $current
}

# Gmin current of each segment's junctions at every DC point, keyed as
# the currents, from the node voltages that the run printed
proc tub::dc_gmin {deck text segments} {
    variable biases
    variable states
    set gmin [deck_gmin $deck]
    set junctions [deck_junctions $deck]
    set found {}
    foreach segment $segments {
        set prefix [dict get $segment prefix]
        set ladder [ladder $segment]
        set own [lmap junction $junctions {
            expr {[lindex $junction 2] in $ladder ? $junction : [continue]}
        }]
        if {[llength $own] == 0} {
            error "the $prefix segment has no junction in the deck"
        }
        foreach {bias volts} $biases {
            foreach state $states {
                set levels {}
                foreach junction $own {
                    foreach node [lrange $junction 2 3] {
                        dict set levels $node [parse_value $text [node_level $node $bias $state]]
                    }
                }
                dict set found ${prefix}_${bias}_$state \
                    [gmin_current $gmin $own $levels "the run did not print"]
            }
        }
    }
    return $found
}

# The larger gmin current of the two input states must stay under the
# share of the figure of its segment and bias. Returns that current and
# its share of each figure.
proc tub::check_dc_gmin {deck text segments currents} {
    variable biases
    variable states
    set carried [dc_gmin $deck $text $segments]
    set found {}
    foreach segment $segments {
        set prefix [dict get $segment prefix]
        foreach {bias volts} $biases {
            set current [tcl::mathfunc::max {*}[lmap state $states {
                dict get $carried ${prefix}_${bias}_$state
            }]]
            set figure [figure $currents ${prefix}_$bias]
            check_gmin_share $current $figure "the $prefix segment at $bias"
            dict set found ${prefix}_$bias [list $current [expr {$current / abs($figure)}]]
        }
    }
    return $found
}

#------------------------------------------------------------------------
# Figures
#------------------------------------------------------------------------

proc tub::worst {values} {
    if {[llength $values] == 0} {
        error "no value to take the worst of"
    }
    return [tcl::mathfunc::max {*}[lmap value $values {expr {abs($value)}}]]
}

proc tub::check_rest {offset where} {
    variable rest_limit
    if {abs($offset) > $rest_limit} {
        error "the tub stands [format %.3g $offset] V off VNB $where; the operating point is false"
    }
}

# the current of larger magnitude, sign kept
proc tub::larger {first second} {
    return [expr {abs($second) > abs($first) ? $second : $first}]
}

proc tub::bounce_figures {text segments} {
    variable edges
    set figures {}
    foreach segment $segments {
        set prefix [dict get $segment prefix]
        foreach side {high low} {
            check_rest [parse_value $text ${prefix}_rest_$side] "in the $prefix segment before the first edge"
        }
        foreach name $edges {
            check_rest [parse_value $text ${prefix}_${name}_settled] "in the $prefix segment after the $name edge"
            dict set figures ${prefix}_$name [worst [list \
                [parse_value $text ${prefix}_${name}_high] \
                [parse_value $text ${prefix}_${name}_low]]]
        }
    }
    return $figures
}

# Highest tub potential over the cells of each segment, against VSS, and
# the tie current and conduction sums of larger magnitude, all over the
# two edges
proc tub::peak_figures {text segments} {
    set figures {}
    foreach segment $segments {
        set prefix [dict get $segment prefix]
        set peaks [lmap node [dict get $segment nodes] {parse_value $text ${node}_peak}]
        dict set figures ${prefix}_forward [tcl::mathfunc::max {*}$peaks]
        foreach name {tie conduction net junction impact} {
            dict set figures ${prefix}_$name [worst [list \
                [parse_value $text ${prefix}_${name}_high] \
                [parse_value $text ${prefix}_${name}_low]]]
        }
    }
    return $figures
}

proc tub::current_figures {text segments} {
    variable biases
    variable states
    set figures {}
    foreach segment $segments {
        set prefix [dict get $segment prefix]
        foreach {bias volts} $biases {
            foreach state $states {
                check_rest [parse_value $text ${prefix}_offset_${bias}_$state] \
                    "in the $prefix segment at $bias with the inputs $state"
            }
        }
        foreach {bias volts} $biases {
            dict set figures ${prefix}_$bias [larger \
                [parse_value $text ${prefix}_${bias}_low] \
                [parse_value $text ${prefix}_${bias}_high]]
        }
    }
    return $figures
}

# a figure that must be there
proc tub::figure {figures key} {
    if {![dict exists $figures $key]} {
        error "no figure $key"
    }
    return [dict get $figures $key]
}

# segment prefixes, in the order of the bounce figures
proc tub::prefixes {bounces} {
    variable edges
    set pattern "^(.+)_([join $edges |])\$"
    set found {}
    foreach key [dict keys $bounces] {
        if {![regexp $pattern $key -> prefix]} {
            error "bounce figure $key names no edge"
        }
        if {$prefix ni $found} {
            lappend found $prefix
        }
    }
    if {[llength $found] == 0} {
        error "no bounce figure"
    }
    return $found
}

# the current of largest magnitude in a list, sign kept
proc tub::largest {values} {
    set found [lindex $values 0]
    foreach value [lrange $values 1 end] {
        set found [larger $found $value]
    }
    return $found
}

# printed lines: bounce and forward peak in V, tie and conduction peaks
# in uA, tub currents in pA
proc tub::report {bounces currents peaks} {
    variable edges
    variable biases
    set prefixes [prefixes $bounces]
    set lines {}

    # bounce over segments, then over edges
    foreach name $edges {
        lappend lines [format "bounce_%s = %.4g" $name \
            [worst [lmap prefix $prefixes {figure $bounces ${prefix}_$name}]]]
    }
    foreach prefix $prefixes {
        lappend lines [format "bounce_%s = %.4g" $prefix \
            [worst [lmap name $edges {figure $bounces ${prefix}_$name}]]]
    }
    lappend lines [format "bounce = %.4g" [worst [dict values $bounces]]]

    # tub currents at rest
    foreach {bias volts} $biases {
        set values [lmap prefix $prefixes {figure $currents ${prefix}_$bias}]
        lappend lines [format "tub_current_%s = %.4g" $bias [expr {[largest $values] * 1e12}]]
        foreach prefix $prefixes value $values {
            lappend lines [format "tub_current_%s_%s = %.4g" $bias $prefix [expr {$value * 1e12}]]
        }
    }

    lappend lines {*}[peak_lines $peaks $prefixes]
    return $lines
}

# peaks during the edges, the largest segment first
proc tub::peak_lines {peaks prefixes} {
    set lines {}
    foreach {name figure scale} {
        forward     forward_peak         1.0
        tie         tie_current_peak     1e6
        conduction  conduction_peak      1e6
        net         conduction_net_peak  1e6
        junction    junction_peak        1e6
        impact      impact_peak          1e6
    } {
        set values [lmap prefix $prefixes {figure $peaks ${prefix}_$name}]
        lappend lines [format "%s = %.4g" $figure [expr {[tcl::mathfunc::max {*}$values] * $scale}]]
        foreach prefix $prefixes value $values {
            lappend lines [format "%s_%s = %.4g" $figure $prefix [expr {$value * $scale}]]
        }
    }
    return $lines
}

#------------------------------------------------------------------------
# Quasi-static check
#------------------------------------------------------------------------

# cell instances and tub junctions of a segment, without the ladder,
# the ties, the drivers and the loads
proc tub::segment_cells {segment} {
    set prefix [dict get $segment prefix]
    return [lsearch -all -inline -regexp [dict get $segment lines] "^x${prefix}_(cell|junction)\\d+ "]
}

# nodes of the segment's cells but the supplies: tub pieces, inputs
# and outputs
proc tub::forced_nodes {segment} {
    set prefix [dict get $segment prefix]
    set nodes {}
    foreach line [lsearch -all -inline -regexp [dict get $segment lines] "^x${prefix}_cell\\d+ "] {
        foreach node [lrange [plain_words $line] 1 end-1] {
            if {$node ni {vdd vss} && $node ni $nodes} {
                lappend nodes $node
            }
        }
    }
    return $nodes
}

# The segment's cells and junctions alone, each of their nodes held at
# its level; the tub sources then carry the DC conduction current.
proc tub::static_deck {header netlist segment vdd levels} {
    set prefix [dict get $segment prefix]
    set lines [deck_head "Quasi-static tub conduction of the [dict get $segment cell] segment" \
        $header $netlist abstol=1e-16]
    lappend lines [element vdd {vdd 0} "dc $vdd"] [element vvss {vss 0} "dc 0"]
    foreach node [forced_nodes $segment] {
        if {![dict exists $levels $node]} {
            error "no level is given for node $node"
        }
        lappend lines [element vf_$node [list $node 0] "dc [format %.10g [dict get $levels $node]]"]
    }
    lappend lines "" {*}[segment_cells $segment] ""
    set currents [lmap node [dict get $segment nodes] {format i(vf_%s) $node}]
    lappend lines ".control" "set num_threads=1" "op" \
        "let ${prefix}_static = -([join $currents { + }])" \
        "print ${prefix}_static" ".endc" ".end"
    return "[join $lines \n]\n"
}

# wrdata table with one time column under a line of vector names
proc tub::read_record {path} {
    if {![file readable $path]} {
        error "the record $path is missing"
    }
    set lines [split [string trim [read_text $path]] \n]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2 || [lindex $names 0] ne "time"} {
        error "$path does not begin with a line of vector names"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "$path line $number holds [llength $values] values, not [llength $names]"
        }
        foreach value $values {
            if {![is_number $value]} {
                error "$path line $number: '$value' is not a number"
            }
        }
        lappend rows $values
    }
    if {[llength $rows] == 0} {
        error "$path holds no time point"
    }
    return [dict create names $names rows $rows]
}

# time, sum and node levels where a recorded net conduction sum is
# largest in magnitude
proc tub::peak_point {record prefix} {
    set names [dict get $record names]
    set column [lsearch -exact $names ${prefix}_net]
    if {$column < 0} {
        error "the record holds no ${prefix}_net"
    }
    set best {}
    foreach row [dict get $record rows] {
        if {$best eq "" || abs([lindex $row $column]) > abs([lindex $best $column])} {
            set best $row
        }
    }
    set levels {}
    foreach name $names value $best {
        if {[regexp {^v\((.+)\)$} $name -> node]} {
            dict set levels $node $value
        }
    }
    return [dict create time [lindex $best 0] net [lindex $best $column] levels $levels]
}

# The net conduction of one segment at its peak, once as the
# transient's sum and once from a DC run with the segment's nodes held
# at the levels of that instant
proc tub::static_check {folder header netlist segment vdd vnb subckts diodes} {
    set prefix [dict get $segment prefix]
    set tran [tran_deck $header $netlist [list $segment] $vdd $vnb $prefix]
    check_conduction $tran [list $segment] $subckts $diodes
    run [file join $folder tran] $tran
    set peak [peak_point [read_record [file join $folder tran record.txt]] $prefix]
    set text [run [file join $folder static] \
        [static_deck $header $netlist $segment $vdd [dict get $peak levels]]]
    return [dict create time [dict get $peak time] transient [dict get $peak net] \
        static [parse_value $text ${prefix}_static]]
}

# the relative difference of the two, which must be within the tolerance
proc tub::static_difference {check} {
    variable static_tolerance
    set transient [dict get $check transient]
    set static [dict get $check static]
    if {$transient == 0.0} {
        error "the transient conduction sum is zero at its peak"
    }
    set difference [expr {abs($static - $transient) / abs($transient)}]
    if {$difference > $static_tolerance} {
        error [format "the DC run gives %.4g A where the transient's sum gives %.4g A, %.1f %% apart" \
            $static $transient [expr {$difference * 100}]]
    }
    return $difference
}

#------------------------------------------------------------------------
# Entry
#------------------------------------------------------------------------

proc tub::environment {} {
    global env
    set found {}
    foreach key {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_VNB} {
        if {![info exists env($key)] || $env($key) eq ""} {
            error "$key is not set"
        }
        dict set found $key $env($key)
    }
    foreach key {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![file readable [dict get $found $key]]} {
            error "$key names [dict get $found $key], which cannot be read"
        }
    }
    foreach key {SIGNOFF_VDD SIGNOFF_VNB} {
        if {![is_number [dict get $found $key]]} {
            error "$key is '[dict get $found $key]', not a number"
        }
    }
    return $found
}

proc tub::options {arguments} {
    variable lef
    set options [dict create pitch $template::tie_pitch lef $lef]
    set usage "usage: tclsh bench/tub.tcl \[-pitch UM\] \[-lef PATH\]"
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments option]
        if {$option ni {-pitch -lef}} {
            error "unknown option '$option'; $usage"
        }
        if {[llength $arguments] == 0} {
            error "$option needs a value; $usage"
        }
        set arguments [lassign $arguments value]
        dict set options [string range $option 1 end] $value
    }
    set pitch [dict get $options pitch]
    if {![is_number $pitch] || $pitch <= 0} {
        error "-pitch '$pitch' is not a length in um"
    }
    dict set options pitch [expr {double($pitch)}]
    return $options
}

proc tub::main {arguments} {
    set options [options $arguments]
    set setting [environment]
    set header  [file normalize [dict get $setting SIGNOFF_HEADER]]
    set netlist [file normalize [dict get $setting SIGNOFF_NETLIST]]
    set out     [file normalize [dict get $setting SIGNOFF_DIR]]
    set vdd     [dict get $setting SIGNOFF_VDD]
    set vnb     [dict get $setting SIGNOFF_VNB]
    set pitch   [dict get $options pitch]
    set lef     [dict get $options lef]

    set probed [probed_segments $netlist $lef $pitch]
    dict with probed {}

    set tran [tran_deck $header $netlist $segments $vdd $vnb]
    set dc   [dc_deck   $header $netlist $segments $vdd $vnb]
    set nodes [concat {*}[lmap segment $segments {dict get $segment nodes}]]
    foreach deck [list $tran $dc] {
        check_junctions $deck $nodes
    }
    check_conduction $tran $segments $subckts $diodes

    set text     [run [file join $out tran] $tran]
    set bounces  [bounce_figures $text $segments]
    set peaks    [peak_figures $text $segments]
    set dc_text  [run [file join $out dc] $dc]
    set currents [current_figures $dc_text $segments]
    check_dc_gmin $dc $dc_text $segments $currents
    foreach line [report $bounces $currents $peaks] {
        puts $line
    }
}

if {[info exists argv0] && [file tail $argv0] eq "tub.tcl"} {
    if {[catch {tub::main $argv} problem]} {
        tub::fail $problem
    }
}
