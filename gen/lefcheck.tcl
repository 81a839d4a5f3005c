#------------------------------------------------------------------------
# lefcheck.tcl  Library LEF as OpenROAD reads it
#------------------------------------------------------------------------

# Run as: tclsh gen/lefcheck.tcl TECH_LEF SITE_LEF CELL_LEF

source [file join [file dirname [file dirname [file normalize [info script]]]] char lefsize.tcl]

namespace eval lefcheck {
    variable listing {
foreach lib [[ord::get_db] getLibs] {
    foreach master [$lib getMasters] {
        puts "master [$master getName] [$master getType]"
    }
}
puts "lefcheck: read"
}
}

proc lefcheck::fail {message} {
    puts stderr "lefcheck: $message"
    exit 1
}

# Lines of an OpenROAD log that void the read. OpenROAD reports a LEF
# syntax fault as a warning and then drops the whole file, so every
# warning counts.
proc lefcheck::faults {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {\[(WARNING|ERROR|CRITICAL)\s|LEFPARS|^Error:} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# {name type ...} of the masters that OpenROAD printed
proc lefcheck::masters {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^master (\S+) (\S+)$} $line -> name type]} {
            lappend found $name $type
        }
    }
    return $found
}

proc lefcheck::run {tech site cells} {
    if {[auto_execok openroad] eq ""} {
        error "openroad is not on PATH"
    }
    foreach path [list $tech $site $cells] {
        if {![file isfile $path] || ![file readable $path]} {
            error "$path is missing"
        }
    }
    set expected [dict keys [lefsize::read $cells]]
    set folder [exec mktemp -d -t tub-smith-lefcheck.XXXXXX]
    try {
        set script [file join $folder read.tcl]
        set channel [open $script w]
        foreach path [list $tech $site $cells] {
            puts $channel [list read_lef [file normalize $path]]
        }
        puts $channel $lefcheck::listing
        close $channel
        set status [catch {exec openroad -exit -no_init $script < /dev/null 2>@1} text]
    } finally {
        file delete -force $folder
    }

    set faults [lefcheck::faults $text]
    if {[llength $faults]} {
        error "OpenROAD: [join $faults { | }]"
    }
    if {$status || ![regexp -line {^lefcheck: read$} $text]} {
        error "OpenROAD did not finish reading: [string trim $text]"
    }
    set read [lefcheck::masters $text]
    set names [lsort [dict keys $read]]
    foreach name $expected {
        if {$name ni $names} {
            error "OpenROAD holds no master $name of $cells"
        }
    }
    return $read
}

if {[info exists argv0] && [file tail $argv0] eq "lefcheck.tcl"} {
    if {[llength $argv] != 3} {
        lefcheck::fail "usage: tclsh gen/lefcheck.tcl TECH_LEF SITE_LEF CELL_LEF"
    }
    if {[catch {lefcheck::run {*}$argv} result]} {
        lefcheck::fail $result
    }
    dict for {name type} $result {
        puts [format "%-10s %s" $name $type]
    }
}
