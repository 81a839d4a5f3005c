#------------------------------------------------------------------------
# verdict.tcl  Sign-off verdict of a report.json
#------------------------------------------------------------------------

package require json

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh .ci/verdict.tcl REPORT_JSON"
    exit 1
}
set path [lindex $argv 0]
if {![file readable $path]} {
    puts stderr "$path is missing"
    exit 1
}
set channel [open $path]
set text [read $channel]
close $channel
if {[catch {json::json2dict $text} report] || ![dict exists $report verdict]} {
    puts stderr "$path holds no verdict"
    exit 1
}
puts "SIGNOFF [dict get $report verdict]"
