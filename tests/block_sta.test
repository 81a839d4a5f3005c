#------------------------------------------------------------------------
# block_sta.test  Critical path report of a placed or routed block
#------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases block]

#------------------------------------------------------------------------
# Helpers
#------------------------------------------------------------------------

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# {status output} of one OpenROAD run of a script
proc run_openroad {script {environment {}}} {
    set status 0
    if {[catch {exec env {*}$environment openroad -exit -no_init -no_splash -threads 1 $script \
            < /dev/null 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "openroad did not run: $output"
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# {status output} of block/sta.tcl with TUB_STA_ settings
proc run_sta {settings} {
    global root
    set environment {}
    dict for {key value} $settings {
        lappend environment TUB_STA_$key=$value
    }
    return [run_openroad $root/block/sta.tcl $environment]
}

# corner {arrival slack cells start end} rows of a summary
proc summary_rows {path} {
    set rows {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^(\w+)\s+([0-9.]+)\s+(-?[0-9.]+)\s+(\d+)\s+(\S+)\s+(\S+)$} $line -> corner arrival slack cells start end]} {
            dict set rows $corner [list $arrival $slack $cells $start $end]
        }
    }
    return $rows
}

set scratch [exec mktemp -d -t tub-smith-sta.XXXXXX]

# placed and routed vote
set channel [open $scratch/route.tcl w]
puts $channel [list set out $scratch]
puts $channel [list source $cases/vote_route.tcl]
close $channel
set routing [run_openroad $scratch/route.tcl]

#------------------------------------------------------------------------
# Reports
#------------------------------------------------------------------------

test block_sta-1.1 {the case block is placed and routed} -body {
    list [lindex $routing 0] [file exists $scratch/placed.odb] [file exists $scratch/routed.odb]
} -result {0 1 1}

test block_sta-1.2 {extraction on the routed block reports both corners} -body {
    lassign [run_sta [list DB $scratch/routed.odb OUT $scratch/extract]] status output
    set rows [summary_rows $scratch/extract/sta.txt]
    set tt [read_text $scratch/extract/sta_tt.txt]
    list $status [dict keys $rows] \
         [regexp {parasitics\s+extract_parasitics with IHP_rcx_patterns.rules} $tt] \
         [regexp {Startpoint: \S+ \(input port} $tt] [regexp {_\d+_/Y \((INVX1|NAND2X1)\)} $tt] \
         [file exists $scratch/extract/sta.spef]
} -result {0 {tt ss} 1 1 1 1}

test block_sta-1.3 {the slow corner has the longer path} -body {
    set rows [summary_rows $scratch/extract/sta.txt]
    expr {[lindex [dict get $rows ss] 0] > [lindex [dict get $rows tt] 0]}
} -result 1

test block_sta-1.4 {the summary counts the cells of the reported path} -body {
    set rows [summary_rows $scratch/extract/sta.txt]
    set report [read_text $scratch/extract/sta_tt.txt]
    set listed [regexp -all {\n[^\n]*_\d+_/Y \(\w+\)} $report]
    list [expr {$listed == [lindex [dict get $rows tt] 2]}] [expr {$listed > 0}]
} -result {1 1}

test block_sta-1.5 {placement parasitics on the placed block} -body {
    lassign [run_sta [list DB $scratch/placed.odb OUT $scratch/placement PARASITICS placement]] status output
    list $status [dict keys [summary_rows $scratch/placement/sta.txt]] \
         [regexp {parasitics\s+estimate_parasitics -placement} [read_text $scratch/placement/sta_ss.txt]]
} -result {0 {tt ss} 1}

test block_sta-1.6 {corners follow TUB_STA_LIBERTY} -body {
    set liberty [list ss $root/lib/tubsmith_ss_3p00V_125C_0p00VNB.lib]
    lassign [run_sta [list DB $scratch/placed.odb OUT $scratch/ss_only PARASITICS placement LIBERTY $liberty]] status
    list $status [dict keys [summary_rows $scratch/ss_only/sta.txt]] [file exists $scratch/ss_only/sta_tt.txt]
} -result {0 ss 0}

#------------------------------------------------------------------------
# Refused inputs
#------------------------------------------------------------------------

test block_sta-2.1 {extraction on an unrouted block fails} -body {
    lassign [run_sta [list DB $scratch/placed.odb OUT $scratch/unrouted]] status output
    list $status [regexp {sta: \d+ signal net\(s\) have no routed wire} $output] \
         [file exists $scratch/unrouted/sta.txt]
} -result {1 1 0}

test block_sta-2.2 {a missing database fails} -body {
    lassign [run_sta [list DB $scratch/none.odb OUT $scratch/none]] status output
    list $status [string match "sta: database */none.odb is missing" $output]
} -result {1 1}

test block_sta-2.3 {a garbled database fails} -body {
    lassign [run_sta [list DB $cases/vote_mapped.v OUT $scratch/garbled]] status output
    list $status [file exists $scratch/garbled/sta.txt]
} -result {1 0}

test block_sta-2.4 {a missing Liberty fails} -body {
    set liberty [list tt $root/lib/tubsmith_tt_3p30V_25C_0p00VNB.lib ss $scratch/none.lib]
    lassign [run_sta [list DB $scratch/routed.odb OUT $scratch/no_lib LIBERTY $liberty]] status output
    list $status [string match "sta: Liberty */none.lib of corner ss is missing" $output]
} -result {1 1}

test block_sta-2.5 {a Liberty list without pairs fails} -body {
    lassign [run_sta [list DB $scratch/routed.odb OUT $scratch/odd LIBERTY tt]] status output
    list $status [string match "sta: TUB_STA_LIBERTY must hold corner and Liberty pairs*" $output]
} -result {1 1}

test block_sta-2.6 {an unknown parasitics source fails} -body {
    lassign [run_sta [list DB $scratch/routed.odb OUT $scratch/wire PARASITICS wireload]] status output
    list $status [string match "sta: TUB_STA_PARASITICS is 'wireload'*" $output]
} -result {1 1}

test block_sta-2.7 {extraction without FLOW_HOME fails} -body {
    set status 0
    if {[catch {exec env -u FLOW_HOME TUB_STA_DB=$scratch/routed.odb TUB_STA_OUT=$scratch/no_flow \
            openroad -exit -no_init -no_splash -threads 1 $root/block/sta.tcl < /dev/null 2>@1} output]} {
        set status 1
    }
    list $status [string match "sta: FLOW_HOME is not set*" $output]
} -result {1 1}

file delete -force $scratch
cleanupTests
