#------------------------------------------------------------------------
# corners.tcl  Corners read from the sign-off limits file
#------------------------------------------------------------------------

namespace eval corners {}

# {name {process P vdd V temp T vnb B} ...} from every [[corner]] table.
# Only the flat keys and the params table of a corner are read; any other
# line inside a corner is refused rather than passed over.
proc corners::read {path} {
    if {![file readable $path]} {
        error "corners: $path is missing"
    }
    set channel [open $path]
    set lines [split [::read $channel] \n]
    close $channel

    set found [dict create]
    set inside 0
    set current {}
    set number 0
    foreach line $lines {
        incr number
        set text [string trim [regsub {#.*$} $line ""]]
        if {$text eq ""} {
            continue
        }
        if {[regexp {^\[\[?([\w.]+)\]\]?$} $text -> table]} {
            if {$inside} {
                dict set found [dict get $current name] [corners::complete $current $path]
            }
            set inside [expr {$table eq "corner"}]
            set current {}
            continue
        }
        if {!$inside} {
            continue
        }
        if {[regexp {^(\w+)\s*=\s*"([^"]*)"$} $text -> key value]
                || [regexp {^(\w+)\s*=\s*([-+0-9.eE]+)$} $text -> key value]} {
            dict set current $key $value
        } elseif {[regexp {^params\s*=\s*\{(.*)\}$} $text -> body]} {
            foreach pair [split $body ,] {
                if {![regexp {^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$} $pair -> key value]} {
                    error "corners: $path line $number: cannot read parameter '$pair'"
                }
                dict set current param_$key $value
            }
        } else {
            error "corners: $path line $number: cannot read '$text' in a corner"
        }
    }
    if {$inside} {
        dict set found [dict get $current name] [corners::complete $current $path]
    }
    if {[dict size $found] == 0} {
        error "corners: $path holds no corner"
    }
    return $found
}

proc corners::complete {entry path} {
    foreach key {name process vdd temp} {
        if {![dict exists $entry $key]} {
            error "corners: a corner in $path has no $key"
        }
    }
    set name [dict get $entry name]
    if {[dict get $entry process] ni {tt ss ff sf fs}} {
        error "corners: corner $name has process '[dict get $entry process]'; allowed: tt, ss, ff, sf, fs"
    }
    foreach key {vdd temp} {
        if {![string is double -strict [dict get $entry $key]]} {
            error "corners: corner $name has $key '[dict get $entry $key]', which is no number"
        }
    }
    set vnb [expr {[dict exists $entry param_vnb] ? [dict get $entry param_vnb] : 0.0}]
    return [dict create process [dict get $entry process] vdd [dict get $entry vdd] \
        temp [dict get $entry temp] vnb $vnb]
}
