#------------------------------------------------------------------------
# lefcheck.test  Library LEF read by OpenROAD
#------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/gen/lefcheck.tcl
source $root/cells.tcl

#------------------------------------------------------------------------
# Helpers
#------------------------------------------------------------------------

proc tech_lef {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    return $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# copy of the committed cell LEF with one change, in a fresh folder
proc changed_lef {folder from to} {
    global root
    set text [read_text $root/lef/tubsmith.lef]
    if {[string first $from $text] < 0} {
        error "the committed LEF holds no '$from'"
    }
    set path [file join $folder tubsmith.lef]
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    return $path
}

# {status stderr} of one gen/lefcheck.tcl run
proc run_check {arguments {environment {}}} {
    global root
    set status 0
    set command [list env {*}$environment [info nameofexecutable] $root/gen/lefcheck.tcl {*}$arguments]
    if {[catch {exec {*}$command 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "gen/lefcheck.tcl did not run: $output"
        }
        set status [lindex $code 2]
        regsub {\nchild process exited abnormally$} $output "" output
    }
    return [list $status $output]
}

set setup   {set folder [exec mktemp -d -t tub-smith-lefcheck-test.XXXXXX]}
set cleanup {file delete -force $folder}

#------------------------------------------------------------------------
# Committed views
#------------------------------------------------------------------------

test lefcheck-1.1 {OpenROAD reads the committed LEF with every macro and its class} -body {
    set classes {tap CORE_WELLTAP fill CORE_SPACER endcap ENDCAP_PRE}
    set expected {}
    foreach cell [cells::names yes] {
        set recipe [cells::field $cell recipe]
        lappend expected $cell [expr {[dict exists $classes $recipe] ? [dict get $classes $recipe] : "CORE"}]
    }
    set found [lefcheck::run [tech_lef] $root/lef/tubsmith_site.lef $root/lef/tubsmith.lef]
    list [expr {$found eq $expected}] [lsort -unique [dict values $found]]
} -result {1 {CORE CORE_SPACER CORE_WELLTAP ENDCAP_PRE}}

#------------------------------------------------------------------------
# Faulty inputs
#------------------------------------------------------------------------

test lefcheck-2.1 {a bare CLASS ENDCAP makes OpenROAD drop the LEF, and the check fails} -setup $setup -body {
    set lef [changed_lef $folder "CLASS ENDCAP PRE ;" "CLASS ENDCAP ;"]
    lassign [run_check [list [tech_lef] $root/lef/tubsmith_site.lef $lef]] status output
    list $status [string match "*LEFPARS-1*" $output] [string match "*ODB-0292*" $output]
} -cleanup $cleanup -result {1 1 1}

test lefcheck-2.2 {a missing cell LEF fails} -setup $setup -body {
    lassign [run_check [list [tech_lef] $root/lef/tubsmith_site.lef $folder/none.lef]] status output
    list $status $output
} -cleanup $cleanup -match glob -result {1 {lefcheck: */none.lef is missing}}

test lefcheck-2.3 {a LEF without macros fails} -setup $setup -body {
    set lef [file join $folder empty.lef]
    set channel [open $lef w]
    puts $channel "VERSION 5.7 ;\nEND LIBRARY"
    close $channel
    lassign [run_check [list [tech_lef] $root/lef/tubsmith_site.lef $lef]] status output
    list $status $output
} -cleanup $cleanup -match glob -result {1 {lefcheck: */empty.lef holds no MACRO}}

test lefcheck-2.4 {without openroad on PATH the check fails} -body {
    run_check [list [tech_lef] $root/lef/tubsmith_site.lef $root/lef/tubsmith.lef] {PATH=/usr/bin:/bin}
} -result {1 {lefcheck: openroad is not on PATH}}

test lefcheck-2.5 {a wrong argument count fails} -body {
    run_check [list [tech_lef]]
} -result {1 {lefcheck: usage: tclsh gen/lefcheck.tcl TECH_LEF SITE_LEF CELL_LEF}}

#------------------------------------------------------------------------
# Log lines
#------------------------------------------------------------------------

test lefcheck-3.1 {warnings and errors count as faults, notes do not} -body {
    lefcheck::faults [join {
        {[INFO ODB-0227] LEF file: a.lef, created 6 library cells}
        {[WARNING ODB-0034] Can not find physical location}
        {[ERROR ORD-0001] b.lef does not exist.}
        {Error: read.tcl, 3 ORD-0001}
    } \n]
} -result {{[WARNING ODB-0034] Can not find physical location} {[ERROR ORD-0001] b.lef does not exist.} {Error: read.tcl, 3 ORD-0001}}

cleanupTests
