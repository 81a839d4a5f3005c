#------------------------------------------------------------------------
# corners.tcl  Corners read from sign-off TOML files
#------------------------------------------------------------------------

namespace eval corners {}

# One dict per [[corner]] table, in file order. A corner holds flat keys
# with a quoted or numeric value, a params table (as param_KEY) and arrays
# of quoted strings; any other line inside a corner is refused rather
# than passed over. Tables other than [[corner]] are skipped.
proc corners::tables {path} {
    if {![file readable $path]} {
        error "corners: $path is missing"
    }
    set channel [open $path]
    set lines [split [::read $channel] \n]
    close $channel

    set found {}
    set inside 0
    set current {}
    set number 0
    foreach line $lines {
        incr number
        set text [string trim [regsub {^\s*#.*$|\s#[^"]*$} $line ""]]
        if {$text eq ""} {
            continue
        }
        if {[regexp {^\[\[?([\w.]+)\]\]?$} $text -> table]} {
            if {$inside} {
                lappend found $current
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
        } elseif {[regexp {^(\w+)\s*=\s*\[\s*((?:"[^"]+"\s*,?\s*)*)\]$} $text -> key body]} {
            dict set current $key [regexp -all -inline {[^",\s][^"]*} $body]
        } else {
            error "corners: $path line $number: cannot read '$text' in a corner"
        }
    }
    if {$inside} {
        lappend found $current
    }
    return $found
}

# {name {process P vdd V temp T vnb B} ...} of the limits file's corners
proc corners::read {path} {
    set found [dict create]
    foreach entry [corners::tables $path] {
        if {![dict exists $entry name]} {
            error "corners: a corner in $path has no name"
        }
        dict set found [dict get $entry name] [corners::complete $entry $path]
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

# {name liberty ...} of every corner of a configuration that names its
# Liberty, one file a corner
proc corners::libraries {path} {
    set found {}
    foreach entry [corners::tables $path] {
        if {![dict exists $entry lib]} {
            continue
        }
        if {![dict exists $entry name]} {
            error "corners: $path has a \[\[corner\]\] with a lib entry but no name"
        }
        set name [dict get $entry name]
        set libraries [dict get $entry lib]
        if {[llength $libraries] != 1} {
            error "corners: corner $name of $path names [llength $libraries] Liberty files, not one"
        }
        lappend found $name [lindex $libraries 0]
    }
    if {[llength $found] == 0} {
        error "corners: $path has no \[\[corner\]\] with a lib entry"
    }
    return $found
}
