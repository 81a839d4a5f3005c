#------------------------------------------------------------------------
# rails.tcl  Junction leakage between the rails of one cell
#------------------------------------------------------------------------

# Run as: tclsh bench/rails.tcl CELL

source [file join [file dirname [file dirname [file normalize [info script]]]] bench tub.tcl]

namespace eval rails {
    variable supplies {vdd vss vnb}
}

proc rails::fail {message} {
    puts stderr "rails: $message"
    exit 1
}

#------------------------------------------------------------------------
# Junctions from the template
#------------------------------------------------------------------------

# cell width, left edge of its tub, and the sides where its nBuLay ends
# in a row, um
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

# Every junction the template calls for: the tub piece to the nBuLay
# (dpwdnw, isolbox margin added) and the nBuLay rectangle to the
# substrate (ddnwpsub, drawn size). Sizes are in um.
#
# In a row the nBuLay runs on through the neighbouring cells, so its
# edge to the substrate is only the top and bottom of the cell, and the
# outer side of an end cap. The kit's ddnwpsub takes the whole rectangle
# as its edge unless pb is given, which is the cell standing alone.
proc rails::pieces {cell {context row}} {
    lassign [extent $cell] width tub_left outer_sides
    lassign [tub::junction_size [expr {$width - $tub_left}]] tub_w tub_l
    set nbl_l [expr {$template::nbl_top - $template::nbl_bottom}]
    set nbl [dict create model ddnwpsub nodes {nbl_well vss} probe {vdd nbl_well} w $width l $nbl_l]
    if {$context eq "row"} {
        dict set nbl pb [expr {2 * $width + $outer_sides * $nbl_l}]
    } elseif {$context ne "lone"} {
        error "context '$context' is neither row nor lone"
    }
    return [list \
        tub [dict create model dpwdnw nodes {vnb tub_well} probe {vdd tub_well} w $tub_w l $tub_l] \
        nbl $nbl]
}

#------------------------------------------------------------------------
# Deck
#------------------------------------------------------------------------

# Each junction reaches VDD through its own 0 V probe, so that its
# current can be read apart. omit lists junctions left out, for the
# tests of the deck check.
proc rails::deck {cell header netlist vdd vnb {omit {}} {context row}} {
    set pieces [pieces $cell $context]
    set lines [list \
        "* Rails leakage of $cell through its modelled junctions" \
        ".include $header" \
        ".include $netlist" \
        ".option gmin=1e-15 abstol=1e-16" \
        "" \
        [tub::element vdd  {vdd 0} "dc $vdd"] \
        [tub::element vvss {vss 0} "dc 0"] \
        [tub::element vvnb {vnb 0} "dc $vnb"] \
        "" \
        [tub::element xcell [tub::pins $cell [cells::supply_nodes $cell]] $cell] \
        ""]
    dict for {name piece} $pieces {
        dict with piece {}
        lappend lines [tub::element vprobe_$name $probe "dc 0"]
        if {$name ni $omit} {
            set sizes "w=[tub::micro $w] l=[tub::micro $l]"
            if {[info exists pb]} {
                append sizes " pb=[tub::micro $pb]"
                unset pb
            }
            lappend lines [tub::element x$name $nodes "$model $sizes"]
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

# each junction of the template once, at its size, and no other
proc rails::check_deck {text cell {context row}} {
    set expected [pieces $cell $context]
    set found {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*(x\S+)\s+(\S+)\s+(\S+)\s+(dpwdnw|ddnwpsub)\s+(.*)$} $line \
                -> instance first second model parameters]} {
            continue
        }
        set name [string range $instance 1 end]
        if {![dict exists $expected $name]} {
            error "$cell: junction $instance is not one the template calls for"
        }
        if {[dict exists $found $name]} {
            error "$cell: junction $instance is in the deck twice"
        }
        set piece [dict get $expected $name]
        if {$model ne [dict get $piece model] || [list $first $second] ne [dict get $piece nodes]} {
            error "$cell: junction $instance is '$model $first $second', not\
                '[dict get $piece model] [dict get $piece nodes]'"
        }
        foreach key {w l pb} {
            if {![dict exists $piece $key]} {
                if {[regexp "(^|\\s)$key=" $parameters]} {
                    error "$cell: junction $instance has a $key that the template does not call for"
                }
                continue
            }
            if {![regexp "(^|\\s)$key=(\\S+)u(\\s|$)" $parameters -> - value]
                    || ![tub::is_number $value]
                    || abs($value - [dict get $piece $key]) > 1e-6} {
                error "$cell: junction $instance has no $key of [tub::micro [dict get $piece $key]]"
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
        error "$cell: the deck lacks the junction(s) [join $missing {, }] of the template"
    }
    return [dict size $found]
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
# Entry
#------------------------------------------------------------------------

proc rails::main {arguments} {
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
    set text [deck $cell $header $netlist $vdd $vnb]
    check_deck $text $cell
    set lone [deck $cell $header $netlist $vdd $vnb {} lone]
    check_deck $lone $cell lone
    set figures [figures [tub::run [file join $out op] $text] $cell]
    set alone [figures [tub::run [file join $out lone] $lone] $cell]
    foreach line [report $figures] {
        puts $line
    }
    puts [format "leakage_lone = %.4g" [expr {[dict get $alone leakage] * 1e12}]]
}

if {[info exists argv0] && [file tail $argv0] eq "rails.tcl"} {
    if {[catch {rails::main $argv} problem]} {
        rails::fail $problem
    }
}
