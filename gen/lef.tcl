#------------------------------------------------------------------------
# lef.tcl  Library LEF from Magic's per-cell abstracts
#------------------------------------------------------------------------

# Run as: tclsh gen/lef.tcl BUILD_LEF_FOLDER OUT_FOLDER CELL ...

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/tech/template.tcl
source $root/cells.tcl
source $root/gen/params.tcl
source $root/char/lefsize.tcl

proc fail {message} {
    puts stderr "lef: $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} {
        fail "$path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# {header body {pin text ...} tail} of one Magic macro
proc split_macro {cell text} {
    if {![regexp "MACRO $cell\n(.*?)\nEND $cell\n" $text -> body]} {
        fail "no MACRO $cell in its abstract"
    }
    set lines [split $body \n]
    set head {}
    set pins [dict create]
    set tail {}
    set pin ""
    foreach line $lines {
        if {$pin ne ""} {
            lappend block $line
            if {[regexp "^  END $pin\$" $line]} {
                dict set pins $pin [join $block \n]
                set pin ""
            }
        } elseif {[regexp {^  PIN (\S+)$} $line -> pin]} {
            set block [list $line]
        } elseif {[dict size $pins] == 0 && $tail eq ""} {
            lappend head $line
        } else {
            lappend tail $line
        }
    }
    if {$pin ne ""} {
        fail "PIN $pin of $cell has no END"
    }
    return [list $head $pins $tail]
}

# Magic lists the poly of a gate under its pin, which no router uses
proc drop_poly {text} {
    set kept {}
    set in_poly 0
    foreach line [split $text \n] {
        if {[regexp {^\s+LAYER (\S+) ;} $line -> layer]} {
            set in_poly [expr {$layer eq "GatPoly"}]
        } elseif {[regexp {^\s+END$} $line]} {
            set in_poly 0
        }
        if {!$in_poly} {
            lappend kept $line
        }
    }
    return [join $kept \n]
}

# OpenROAD warns on every placed instance whose VNB has no shape
# (ODB-0034), and the kit's technology LEF has no well layer. So the tub
# of a cell without a tie is given on LOCKED, a masterslice layer that no
# router uses and the kit's stream map does not name. Magic's lef read
# reports LOCKED as unknown and skips the shape.
proc tub_pin {cell port text} {
    if {[catch {lefsize::of [lefsize::parse $text "abstract of $cell"] $cell "abstract of $cell"} size]} {
        fail $size
    }
    set width [dict get $size width]
    set rect [format "RECT %.3f %.3f %.3f %.3f ;" 0 $template::tub_bottom $width $template::tub_top]
    return [join [list "  PIN $port" "    DIRECTION INOUT ;" "    USE [cells::port $port lef] ;" "    PORT" \
        "      LAYER LOCKED ;" "        $rect" "    END" "  END $port"] \n]
}

if {[llength $argv] < 3} {
    fail "usage: tclsh gen/lef.tcl BUILD_LEF_FOLDER OUT_FOLDER CELL ..."
}
set cells [lassign $argv from to]
file mkdir $to

# cells drawn outside the 3.3 V condition carry its note as a property
set notes [dict create]
foreach cell $cells {
    if {[catch {params::cell_note $cell} note]} {
        fail $note
    }
    if {$note ne ""} {
        dict set notes $cell $note
    }
}

set out [list "# tubsmith.lef  Cells of the tub-smith library" \
    "# Written by gen/lef.tcl from Magic's lef write; do not edit." \
    "VERSION 5.7 ;" "BUSBITCHARS \"\[\]\" ;" "DIVIDERCHAR \"/\" ;" ""]
if {[dict size $notes] > 0} {
    lappend out "PROPERTYDEFINITIONS" "  MACRO outside_condition STRING ;" "END PROPERTYDEFINITIONS" ""
}
foreach cell $cells {
    set text [read_text $from/$cell.lef]
    lassign [split_macro $cell $text] head pins tail
    lappend out "MACRO $cell" {*}$head
    if {[dict exists $notes $cell]} {
        lappend out "  PROPERTY outside_condition \"[dict get $notes $cell]\" ;"
    }
    foreach port [cells::field $cell ports] {
        if {[dict exists $pins $port]} {
            lappend out [drop_poly [dict get $pins $port]]
        } elseif {[cells::role $port] eq "tub"} {
            lappend out [tub_pin $cell $port $text]
        } else {
            fail "$cell has no pin $port in its abstract"
        }
    }
    foreach extra [dict keys $pins] {
        if {$extra ni [cells::field $cell ports]} {
            fail "$cell has a pin $extra that is not among its ports"
        }
    }
    lappend out {*}$tail "END $cell" ""
}
lappend out "END LIBRARY"
set channel [open $to/tubsmith.lef w]
puts $channel [join $out \n]
close $channel

set site [list "# tubsmith_site.lef  Site of the tub-smith rows" \
    "# Written by gen/lef.tcl from tech/template.tcl; do not edit." \
    "VERSION 5.7 ;" "" \
    "SITE $template::site_name" \
    "  CLASS CORE ;" \
    "  SYMMETRY Y ;" \
    [format "  SIZE %.3f BY %.3f ;" $template::site_width $template::row_height] \
    "END $template::site_name" "" "END LIBRARY"]
set channel [open $to/tubsmith_site.lef w]
puts $channel [join $site \n]
close $channel
