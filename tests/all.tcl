#------------------------------------------------------------------------
# all.tcl  Runs every unit test file with tcltest
#------------------------------------------------------------------------

# Run as: tclsh tests/all.tcl [tcltest options such as -match or -verbose]

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root

set totals [dict create tests 0 passed 0 left_out 0 failed 0]
set broken {}
set files  [lsort [glob -nocomplain -directory $here *.test]]

if {[llength $files] == 0} {
    lappend broken "no *.test files in $here"
}

# tcltest output lines
set summary_line    {^\S+:\tTotal\t(\d+)\tPassed\t(\d+)\t\S+\t(\d+)\tFailed\t(\d+)$}
set constraint_head {^Number of tests \S+ for each constraint:$}
set constraint_line {^\t(\d+)\t(.+)$}

#------------------------------------------------------------------------
# One child tclsh per file
#------------------------------------------------------------------------

foreach file $files {
    set name [file tail $file]
    puts $name
    flush stdout

    set channel [open |[list [info nameofexecutable] $file {*}$argv 2>@1] r]
    set output [read $channel]
    set status 0
    if {[catch {close $channel} problem options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS { set status "exit status [lindex $code 2]" }
            CHILDKILLED { set status "killed by [lindex $code 2]" }
            default     { set status $problem }
        }
    }

    # Tests that the caller's -match or its like leaves out fall under the
    # userSpecified constraints and are only counted; a test held back by
    # any other constraint did not run, so its file fails.
    set counts {}
    set listing 0
    foreach line [split [string trimright $output \n] \n] {
        if {[regexp $summary_line $line -> total passed left_out failed]} {
            set counts [list $total $passed $left_out $failed]
        } elseif {[regexp $constraint_head $line]} {
            set listing 1
        } elseif {$listing && [regexp $constraint_line $line -> count constraint]} {
            if {![string match userSpecified* $constraint]} {
                lappend broken "$name: $count test(s) held back by constraint $constraint"
            }
        } else {
            set listing 0
        }
        puts $line
    }

    if {$status ne "0"} {
        lappend broken "$name: $status"
    }
    if {$counts eq ""} {
        lappend broken "$name: no tcltest summary line"
        continue
    }
    if {[lindex $counts 0] == 0} {
        lappend broken "$name: no tests"
    }
    foreach key {tests passed left_out failed} value $counts {
        dict incr totals $key $value
    }
}

#------------------------------------------------------------------------
# Summary
#------------------------------------------------------------------------

puts ""
foreach problem $broken {
    puts "file error: $problem"
}
puts [format "all.tcl: files %d  tests %d  passed %d  left out %d  failed %d  file errors %d" \
    [llength $files] [dict get $totals tests] [dict get $totals passed] \
    [dict get $totals left_out] [dict get $totals failed] [llength $broken]]

# counts for CI, where it asks for them
if {[info exists env(TUB_COUNTS)]} {
    set channel [open $env(TUB_COUNTS) w]
    puts $channel "[dict get $totals passed] [expr {[dict get $totals failed] + [llength $broken]}]"
    close $channel
}

if {[dict get $totals failed] > 0 || [llength $broken] > 0} {
    puts "all.tcl: FAILED"
    exit 1
}
puts "all.tcl: passed"
