#------------------------------------------------------------------------
# lefsize.tcl  Macro sizes read from a LEF file
#------------------------------------------------------------------------

namespace eval lefsize {}

# {macro {width W height H} ...} from the SIZE line of every MACRO. A
# MACRO without exactly one SIZE, an unclosed MACRO or a SIZE that is no
# pair of positive numbers fails the read.
proc lefsize::read {path {what LEF}} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$what $path is missing"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel
    return [lefsize::parse $text "$what $path"]
}

proc lefsize::parse {text where} {
    set found [dict create]
    set current ""
    set sizes 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {#.*$} $line ""]]
        if {[regexp {^MACRO\s+(\S+)$} $line -> name]} {
            if {$current ne ""} {
                error "$where line $number: MACRO $name opens inside MACRO $current"
            }
            set current $name
            set sizes 0
            continue
        }
        if {$current eq ""} {
            continue
        }
        if {[regexp {^SIZE\M} $line]} {
            if {![regexp {^SIZE\s+(\S+)\s+BY\s+(\S+)\s*;$} $line -> width height]
                    || ![lefsize::positive $width] || ![lefsize::positive $height]} {
                error "$where line $number: cannot read '$line'"
            }
            if {[incr sizes] > 1} {
                error "$where line $number: MACRO $current has a second SIZE"
            }
            dict set found $current [dict create width $width height $height]
            continue
        }
        if {$line eq "END $current"} {
            if {$sizes == 0} {
                error "$where: MACRO $current has no SIZE"
            }
            set current ""
        }
    }
    if {$current ne ""} {
        error "$where: MACRO $current is not closed"
    }
    if {[dict size $found] == 0} {
        error "$where holds no MACRO"
    }
    return $found
}

proc lefsize::positive {text} {
    expr {[regexp {^([0-9]+\.?[0-9]*|\.[0-9]+)$} $text] && $text > 0}
}

proc lefsize::of {sizes cell where} {
    if {![dict exists $sizes $cell]} {
        error "$where has no MACRO $cell"
    }
    return [dict get $sizes $cell]
}
