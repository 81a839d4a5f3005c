#------------------------------------------------------------------------
# spice.tcl  Strict reading of ngspice output
#------------------------------------------------------------------------

namespace eval spice {}

proc spice::is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# Value of one measure or printed vector. A failed measure, a missing or
# repeated name, or a value that is not a finite decimal number raises an
# error instead of returning a stand-in.
proc spice::parse_value {text name} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        error "'$name' is not a measure name"
    }
    set values {}
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\s*Error: measure\\s+$name\\s" $line]
                || [regexp -nocase "^\\s*meas\\s+\\S+\\s+$name\\s.*failed!" $line]} {
            error "measure $name failed: [string trim $line]"
        }
        if {[regexp -nocase "^\\s*$name\\s*=\\s*(\\S+)" $line -> value]} {
            lappend values $value
        }
    }
    if {[llength $values] == 0} {
        error "no value of $name in the ngspice output"
    }
    if {[llength $values] > 1} {
        error "$name is given [llength $values] times in the ngspice output"
    }
    set value [lindex $values 0]
    if {![is_number $value]} {
        error "$name reads '$value', not a number"
    }
    if {[catch {expr {double($value)}} number] || abs($number) > 1e300} {
        error "$name reads '$value', not a finite number"
    }
    return $number
}

# Lines that void a run, whatever it printed after them. With analysis
# set, a log that ran no analysis at all fails too.
#
# Once gmin and source stepping have both failed, ngspice takes the end
# of a short transient as the operating point and still prints its
# values, so the last step of that ladder fails the run. A failed gmin
# step that source stepping recovers is a true DC solution and passes.
proc spice::check_log {text {analysis 0}} {
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\M|error:|failed!|timestep too small|aborted|singular matrix|no such command|unable to open} $line]} {
            error "ngspice reported: [string trim $line]"
        }
        if {[regexp -nocase {source stepping failed|transient op\M} $line]} {
            error "ngspice found no DC operating point: [string trim $line]"
        }
    }
    if {$analysis && ![regexp -line {^No\. of Data Rows : [1-9][0-9]*\s*$} $text]} {
        error "the ngspice output holds no analysis"
    }
}

proc spice::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# the file appears whole or not at all
proc spice::write_text {path text} {
    set channel [open $path.part w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.part $path
}

# a whole SVG picture, as gnuplot writes it; owner names the caller
proc spice::check_svg {path owner} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$owner: plot $path is missing"
    }
    set text [string trim [spice::read_text $path]]
    if {![regexp {^<\?xml[^>]*\?>\s*(<!DOCTYPE[^>]*>\s*)?<svg\M} $text] || ![string match "*</svg>" $text]} {
        error "$owner: plot $path is not a whole SVG"
    }
}

# name, signoff version and SHA-256 of a sign-off run's report; owner,
# when given, opens every message
proc spice::read_report {folder {owner ""}} {
    package require json
    package require sha256
    set lead [expr {$owner eq "" ? "" : "$owner: "}]
    set path [file join $folder report.json]
    if {![file isfile $path] || ![file readable $path]} {
        error "${lead}sign-off report $path is missing"
    }
    set text [string trim [spice::read_text $path]]
    if {[string index $text 0] ne "\{" || [string index $text end] ne "\}"
            || [catch {json::json2dict $text} report] || [catch {dict size $report}]} {
        error "${lead}sign-off report $path is not one JSON object"
    }
    foreach key {name version} {
        if {![dict exists $report $key] || ![regexp {^[A-Za-z0-9_.+-]+$} [dict get $report $key]]} {
            error "${lead}sign-off report $path gives no $key"
        }
    }
    return [dict create run [dict get $report name] signoff [dict get $report version] \
        report [sha2::sha256 -hex -filename $path]]
}
