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

# {name {process P vdd V temp T vnb B} ...} of the corners of one or more
# files, in file order. A corner named in several files gathers its keys
# from all of them, so the configuration can add Liberty files and corners
# of its own to those of the limits file it includes.
proc corners::read {args} {
    set merged [dict create]
    set sources [dict create]
    foreach path $args {
        foreach entry [corners::tables $path] {
            if {![dict exists $entry name]} {
                error "corners: a corner in $path has no name"
            }
            set name [dict get $entry name]
            set current [expr {[dict exists $merged $name] ? [dict get $merged $name] : {}}]
            dict for {key value} $entry {
                if {[dict exists $current $key] && [dict get $current $key] ne $value} {
                    error "corners: corner $name has $key '[dict get $current $key]' in [dict get $sources $name] and '$value' in $path"
                }
                dict set current $key $value
            }
            dict set merged $name $current
            dict set sources $name $path
        }
    }
    if {[dict size $merged] == 0} {
        error "corners: [join $args {, }] holds no corner"
    }
    set found [dict create]
    dict for {name entry} $merged {
        dict set found $name [corners::complete $entry [dict get $sources $name]]
    }
    return $found
}

# corners of the project: the limits file and the configuration over it
proc corners::project {root} {
    corners::read [file join $root signoff tub-smith.limits.toml] [file join $root signoff tub-smith.toml]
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
