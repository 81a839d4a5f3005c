#------------------------------------------------------------------------
# rails.tcl  Junction leakage between the rails of one cell
#------------------------------------------------------------------------

# Run as: tclsh bench/rails.tcl CELL

source [file join [file dirname [file dirname [file normalize [info script]]]] bench tub.tcl]

namespace eval rails {
    variable supplies {vdd vss vnb}

    # ngspice puts gmin across every diode element of the kit's junction
    # models. At 1e-15 that conductance carried more current than the
    # junctions themselves at 25 C and below, so the bench runs far lower
    # and checks what gmin still carries.
    variable gmin   1e-24
    variable abstol 1e-25

    # Two lengths of a row piece, um. Their difference gives the current
    # per um of row without the piece's ends, and without the current
    # that the capacitance elements of the kit's ddnwpsub carry whatever
    # its size (default ibv with nbv of 200, about 1.3 pA at 125 C).
    variable row_lengths {10.0 20.0}
}

proc rails::fail {message} {
    puts stderr "rails: $message"
    exit 1
}

#------------------------------------------------------------------------
# Junctions from the template
#------------------------------------------------------------------------

# cell width, left edge of its tub, and the sides where its tub and
# nBuLay end in a row, um
proc rails::extent {cell} {
    switch -- $cell {
        FILL {
            set width $template::site_width
            set tub_left 0.0
            set outer_sides 0
        }
        ENDCAP {
            set width [expr {$template::endcap_sites * $template::site_width}]
            set tub_left $template::wall_width
            set outer_sides 1
        }
        default {
            error "no rails geometry for $cell; the bench knows FILL and ENDCAP"
        }
    }
    return [list $width $tub_left $outer_sides]
}

# The tub piece to the nBuLay (dpwdnw, isolbox margin added) and the
# nBuLay rectangle to the substrate (ddnwpsub, drawn size), in um, with
# their nodes named after suffix.
#
# In a row the tub and the nBuLay run on through the neighbouring cells,
# so the edge of each is only the top and bottom of the piece, and the
# outer side of an end cap. Unless pw and pb are given, the kit's dpwdnw
# and ddnwpsub take the whole rectangle as their edge, which is the piece
# standing alone.
proc rails::junctions {width tub_left outer_sides context {suffix ""}} {
    if {$context ni {row lone}} {
        error "context '$context' is neither row nor lone"
    }
    set tub_width [expr {$width - $tub_left}]
    set tub_height [tub::tub_height]
    lassign [tub::junction_size $tub_width] tub_w tub_l
    set nbl_l [expr {$template::nbl_top - $template::nbl_bottom}]
    set tub [dict create model dpwdnw nodes [list vnb tub_well$suffix] \
        probe [list vdd tub_well$suffix] w $tub_w l $tub_l]
    set nbl [dict create model ddnwpsub nodes [list nbl_well$suffix vss] \
        probe [list vdd nbl_well$suffix] w $width l $nbl_l]
    if {$context eq "row"} {
        dict set tub pw [expr {2 * $tub_width + $outer_sides * $tub_height}]
        dict set nbl pb [expr {2 * $width + $outer_sides * $nbl_l}]
    }
    return [list tub$suffix $tub nbl$suffix $nbl]
}

proc rails::pieces {cell {context row}} {
    return [junctions {*}[extent $cell] $context]
}

# two lone pieces of row without tie or wall, short and long
proc rails::row_pieces {} {
    variable row_lengths
    set pieces {}
    foreach length $row_lengths suffix {_short _long} {
        lappend pieces {*}[junctions $length 0.0 0 lone $suffix]
    }
    return $pieces
}

#------------------------------------------------------------------------
# Decks
#------------------------------------------------------------------------

# Each junction reaches VDD through its own 0 V probe, so that its
# current can be read apart. omit lists junctions left out, for the
# tests of the deck check.
proc rails::junction_deck {title header netlist cell pieces vdd vnb omit} {
    variable gmin
    variable abstol
    set lines [list "* $title" ".include $header"]
    if {$cell ne ""} {
        lappend lines ".include $netlist"
    }
    lappend lines ".option gmin=$gmin abstol=$abstol" "" \
        [tub::element vdd  {vdd 0} "dc $vdd"] \
        [tub::element vvss {vss 0} "dc 0"] \
        [tub::element vvnb {vnb 0} "dc $vnb"] \
        ""
    if {$cell ne ""} {
        lappend lines [tub::element xcell [tub::pins $cell [cells::supply_nodes $cell]] $cell] ""
    }
    dict for {name piece} $pieces {
        lappend lines [tub::element vprobe_$name [dict get $piece probe] "dc 0"]
        if {$name ni $omit} {
            set sizes {}
            foreach key {w l pw pb} {
                if {[dict exists $piece $key]} {
                    lappend sizes "$key=[tub::micro [dict get $piece $key]]"
                }
            }
            lappend lines [tub::element x$name [dict get $piece nodes] "[dict get $piece model] [join $sizes]"]
        }
    }
    lappend lines "" ".control" "set num_threads=1" "op"
    foreach source {vdd vvss vvnb} name {vdd vss vnb} {
        lappend lines "let current_$name = -i($source)" "print current_$name"
    }
    foreach name [dict keys $pieces] {
        lappend lines "let junction_$name = i(vprobe_$name)" "print junction_$name"
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

proc rails::deck {cell header netlist vdd vnb {omit {}} {context row}} {
    return [junction_deck "Rails leakage of $cell through its modelled junctions" \
        $header $netlist $cell [pieces $cell $context] $vdd $vnb $omit]
}

proc rails::row_deck {header vdd vnb {omit {}}} {
    return [junction_deck "Junction leakage of two lone row pieces" \
        $header "" "" [row_pieces] $vdd $vnb $omit]
}

# each junction expected once, at its size, and no other
proc rails::check_junctions {text expected where} {
    set models [join [dict keys $tub::diode_elements] |]
    set found {}
    foreach line [split $text \n] {
        if {![regexp -nocase "^\\s*(x\\S+)\\s+(\\S+)\\s+(\\S+)\\s+($models)\\s+(.*)\$" $line \
                -> instance first second model parameters]} {
            continue
        }
        set name [string range $instance 1 end]
        if {![dict exists $expected $name]} {
            error "$where: junction $instance is not one the template calls for"
        }
        if {[dict exists $found $name]} {
            error "$where: junction $instance is in the deck twice"
        }
        set piece [dict get $expected $name]
        if {$model ne [dict get $piece model] || [list $first $second] ne [dict get $piece nodes]} {
            error "$where: junction $instance is '$model $first $second', not\
                '[dict get $piece model] [dict get $piece nodes]'"
        }
        foreach key {w l pw pb} {
            if {![dict exists $piece $key]} {
                if {[regexp "(^|\\s)$key=" $parameters]} {
                    error "$where: junction $instance has a $key that the template does not call for"
                }
                continue
            }
            if {![regexp "(^|\\s)$key=(\\S+)u(\\s|$)" $parameters -> - value]
                    || ![tub::is_number $value]
                    || abs($value - [dict get $piece $key]) > 1e-6} {
                error "$where: junction $instance has no $key of [tub::micro [dict get $piece $key]]"
            }
        }
        dict set found $name 1
    }
    set missing {}
    foreach name [dict keys $expected] {
        if {![dict exists $found $name]} {
            lappend missing $name
        }
    }
    if {[llength $missing] > 0} {
        error "$where: the deck lacks the junction(s) [join $missing {, }] of the template"
    }
    return [dict size $found]
}

proc rails::check_deck {text cell {context row}} {
    return [check_junctions $text [pieces $cell $context] $cell]
}

proc rails::check_row_deck {text} {
    return [check_junctions $text [row_pieces] "row pieces"]
}

#------------------------------------------------------------------------
# Gmin
#------------------------------------------------------------------------

# Current that gmin alone carries through the deck's junctions, in A,
# with the voltages of their nodes from the deck's dc sources
proc rails::gmin_current {text} {
    set sources {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(v\S*)\s+(\S+)\s+(\S+)\s+dc\s+(\S+)\s*$} $line -> name first second value]} {
            if {![tub::is_number $value]} {
                error "source $name of the deck is 'dc $value', not a number"
            }
            lappend sources [string tolower $first] [string tolower $second] $value
        }
    }
    set volts [dict create 0 0.0]
    set changed 1
    while {$changed} {
        set changed 0
        foreach {first second value} $sources {
            if {[dict exists $volts $first] && ![dict exists $volts $second]} {
                dict set volts $second [expr {[dict get $volts $first] - $value}]
                set changed 1
            } elseif {[dict exists $volts $second] && ![dict exists $volts $first]} {
                dict set volts $first [expr {[dict get $volts $second] + $value}]
                set changed 1
            }
        }
    }
    return [tub::gmin_current [tub::deck_gmin $text] [tub::deck_junctions $text] $volts \
        "no source of the deck sets"]
}

proc rails::check_gmin {text figure where} {
    return [tub::check_gmin_share [gmin_current $text] $figure $where]
}

#------------------------------------------------------------------------
# Figures
#------------------------------------------------------------------------

# Leakage is the largest magnitude among the currents that the VDD, VSS
# and VNB sources deliver; the sum of all three is zero.
proc rails::figures {text cell} {
    variable supplies
    set figures {}
    foreach name $supplies {
        dict set figures current_$name [tub::parse_value $text current_$name]
    }
    foreach name [dict keys [pieces $cell]] {
        set current [tub::parse_value $text junction_$name]
        if {$current == 0} {
            error "$cell: junction $name carries no current"
        }
        dict set figures junction_$name $current
    }
    dict set figures leakage [tub::worst [lmap name $supplies {dict get $figures current_$name}]]
    return $figures
}

# Current per um of row, in A/um: what the long piece carries beyond the
# short one, over the length between them. Each piece's current is the
# sum of its tub and nBuLay junctions, both fed from VDD.
proc rails::row_figure {text} {
    variable row_lengths
    lassign $row_lengths short long
    if {!($long > $short)} {
        error "row piece lengths '$row_lengths' do not grow"
    }
    set currents {}
    foreach suffix {_short _long} {
        set sum 0.0
        foreach name [list tub$suffix nbl$suffix] {
            set current [tub::parse_value $text junction_$name]
            if {$current == 0} {
                error "row piece: junction $name carries no current"
            }
            set sum [expr {$sum + $current}]
        }
        lappend currents $sum
    }
    lassign $currents short_current long_current
    set per_um [expr {($long_current - $short_current) / ($long - $short)}]
    if {$per_um <= 0} {
        error [format "row piece: the %g um piece carries %.4g pA, no more than the %g um piece (%.4g pA)" \
            $long [expr {$long_current * 1e12}] $short [expr {$short_current * 1e12}]]
    }
    return $per_um
}

# printed lines, all in pA
proc rails::report {figures} {
    set lines [list [format "leakage = %.4g" [expr {[dict get $figures leakage] * 1e12}]]]
    dict for {name value} $figures {
        if {$name ne "leakage"} {
            lappend lines [format "%s = %.4g" $name [expr {$value * 1e12}]]
        }
    }
    return $lines
}

#------------------------------------------------------------------------
# Attempt records
#------------------------------------------------------------------------

# signoff's out_of_reach cannot be given to a row of the locked file, so
# the records of a row out of reach are held to its terms here: three
# different files, each with the attempt's figure at every corner in the
# first column of its table and a miss of the limit at one corner at least.
proc rails::attempt_figures {path corners} {
    if {![file readable $path]} {
        error "attempt record $path cannot be read"
    }
    set figures {}
    foreach line [split [tub::read_text $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ni $corners} {
            continue
        }
        set value [lindex $words 1]
        if {![tub::is_number $value]} {
            error "attempt record $path gives '$value' at [lindex $words 0], not a number"
        }
        if {[dict exists $figures [lindex $words 0]]} {
            error "attempt record $path gives [lindex $words 0] twice"
        }
        dict set figures [lindex $words 0] $value
    }
    foreach corner $corners {
        if {![dict exists $figures $corner]} {
            error "attempt record $path gives no figure at $corner"
        }
    }
    return $figures
}

proc rails::check_attempts {paths corners limit} {
    set texts {}
    foreach path $paths {
        set figures [attempt_figures $path $corners]
        lappend texts [tub::read_text $path]
        if {[tcl::mathfunc::max {*}[dict values $figures]] <= $limit} {
            error "attempt record $path meets $limit at every corner, so the row is not out of reach"
        }
    }
    set count [llength [lsort -unique $texts]]
    if {$count < 3} {
        error "an unmet row needs the records of three different attempts; given $count"
    }
    return $count
}

#------------------------------------------------------------------------
# Entry
#------------------------------------------------------------------------

proc rails::main {arguments} {
    variable row_lengths
    if {[llength $arguments] != 1} {
        error "usage: tclsh bench/rails.tcl CELL"
    }
    set cell [lindex $arguments 0]
    set setting [tub::environment]
    set header  [file normalize [dict get $setting SIGNOFF_HEADER]]
    set netlist [file normalize [dict get $setting SIGNOFF_NETLIST]]
    set out     [file normalize [dict get $setting SIGNOFF_DIR]]
    set vdd [dict get $setting SIGNOFF_VDD]
    set vnb [dict get $setting SIGNOFF_VNB]

    # decks
    set text [deck $cell $header $netlist $vdd $vnb]
    check_deck $text $cell
    set lone [deck $cell $header $netlist $vdd $vnb {} lone]
    check_deck $lone $cell lone
    set row [row_deck $header $vdd $vnb]
    check_row_deck $row

    # runs
    set figures [figures [tub::run [file join $out op] $text] $cell]
    check_gmin $text [dict get $figures leakage] "$cell in a row"
    set alone [figures [tub::run [file join $out lone] $lone] $cell]
    check_gmin $lone [dict get $alone leakage] "$cell alone"
    set per_um [row_figure [tub::run [file join $out row] $row]]
    lassign $row_lengths short long
    check_gmin $row [expr {$per_um * ($long - $short)}] "row pieces"

    foreach line [report $figures] {
        puts $line
    }
    puts [format "leakage_lone = %.4g" [expr {[dict get $alone leakage] * 1e12}]]
    puts [format "row_leakage_per_um = %.4g" [expr {$per_um * 1e12}]]
}

if {[info exists argv0] && [file tail $argv0] eq "rails.tcl"} {
    if {[catch {rails::main $argv} problem]} {
        rails::fail $problem
    }
}
