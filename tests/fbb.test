#------------------------------------------------------------------------
# fbb.test  Forward-bias study checks
#------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases fbb]
source $root/char/fbb.tcl

#------------------------------------------------------------------------
# Helpers
#------------------------------------------------------------------------

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Figures of a made-up corner: the forward peak is VNB plus the bounce,
# the conduction rises with VNB. Every VNB asked for is noted.
proc fake_point {bounce conduction millivolts} {
    global asked
    lappend asked $millivolts
    set vnb [expr {$millivolts / 1000.0}]
    return [dict create forward_peak [expr {$vnb + $bounce}] \
        conduction_peak [expr {$conduction + 10.0 * $vnb}]]
}

# figures from a table of VNB in mV -> forward peak
proc table_point {table millivolts} {
    global asked
    lappend asked $millivolts
    return [dict create forward_peak [dict get $table $millivolts] conduction_peak 0.1]
}

set limits {forward_peak 0.5 conduction_peak 1}
set scratch [exec mktemp -d -t tub-smith-fbb.XXXXXX]

#------------------------------------------------------------------------
# Search
#------------------------------------------------------------------------

test fbb-1.1 {a corner that fails at its bias steps down, then halves the last step} -body {
    set asked {}
    list [fbb::search {fake_point 0.24 0.0} $limits forward_peak 300] $asked
} -result {250 {300 0 200 250}}

test fbb-1.2 {a corner that holds at its bias steps up until it fails, then halves the step} -body {
    set asked {}
    list [fbb::search {fake_point 0.19 0.0} $limits forward_peak 300] $asked
} -result {300 {300 400 350}}

test fbb-1.3 {a corner that fails at 0 V has no limit, and the search stops there} -body {
    set asked {}
    list [fbb::search {fake_point 0.24 5.0} $limits {forward_peak conduction_peak} 300] $asked
} -result {none {300 0}}

test fbb-1.4 {a forward peak of exactly the limit holds, and just past fails} -body {
    lmap peak {0.5 0.5001} {
        set asked {}
        fbb::search [list table_point [dict create 300 0.55 0 0.26 200 0.45 250 $peak]] $limits forward_peak 300
    }
} -result {250 200}

test fbb-1.5 {a corner that holds up to the top of the range takes the top} -body {
    set asked {}
    list [fbb::search {fake_point -0.1 0.0} $limits forward_peak 300] $asked
} -result {500 {300 400 500}}

test fbb-1.6 {the search steps down past a failing point to the one below} -body {
    set asked {}
    list [fbb::search [list table_point [dict create 300 0.6 0 0.3 200 0.52 100 0.41 150 0.47]] \
        $limits forward_peak 300] $asked
} -result {150 {300 0 200 100 150}}

test fbb-1.7 {either row failing fails the point, in either order} -body {
    list [fbb::holds {forward_peak 0.4 conduction_peak 1.01} $limits {forward_peak conduction_peak}] \
        [fbb::holds {forward_peak 0.51 conduction_peak 0.4} $limits {forward_peak conduction_peak}] \
        [fbb::holds {forward_peak 0.5 conduction_peak 1} $limits {forward_peak conduction_peak}] \
        [fbb::holds {forward_peak 0.51 conduction_peak 9} $limits {conduction_peak}] \
        [catch {fbb::holds {forward_peak 0.4} $limits {forward_peak conduction_peak}} problem] $problem
} -result {0 0 1 0 1 {no figure conduction_peak}}

test fbb-1.8 {rows that hold above a bias at which they fail stop the study} -body {
    set points [dict create \
        -1000 {{forward_peak -0.8 conduction_peak 3} signoff:a} \
        0     {{forward_peak 0.2 conduction_peak 0.5} study} \
        300   {{forward_peak 0.49 conduction_peak 1.35} signoff:b} \
        350   {{forward_peak 0.49 conduction_peak 0.94} study}]
    list [catch {fbb::check_order $points $limits {forward_peak conduction_peak}} problem] $problem \
        [catch {fbb::check_order [dict remove $points 350] $limits {forward_peak conduction_peak}}]
} -result {1 {forward_peak and conduction_peak hold at 0.35 V but fail at 0.30 V, so no single limit can be given} 0}

#------------------------------------------------------------------------
# Inputs
#------------------------------------------------------------------------

test fbb-2.1 {the limits are the max of the rows on the tub figures} -body {
    fbb::limits $cases/config.toml {forward_peak conduction_peak}
} -result {forward_peak 0.5 conduction_peak 1}

test fbb-2.2 {a row missing, given twice or without max fails} -body {
    set text [read_text $cases/config.toml]
    write_text $scratch/missing.toml [string map {tub.conduction_peak tub.tie_current_peak} $text]
    write_text $scratch/twice.toml "$text\n\[\[spec\]\]\nname = \"again\"\nfigure = \"tub.forward_peak\"\nmax = 0.4\n"
    write_text $scratch/nomax.toml [regsub -line {^max\s+=\s+1$} $text {min = 0}]
    lmap name {missing twice nomax} {
        catch {fbb::limits $scratch/$name.toml {forward_peak conduction_peak}} problem
        string map [list $scratch/ ""] $problem
    }
} -result {{missing.toml has 0 rows on tub.conduction_peak, not one} {twice.toml has 2 rows on tub.forward_peak, not one} {the row on tub.conduction_peak in nomax.toml has no max}}

test fbb-2.3 {a sign-off log gives the figures; a missing log, figure or number fails} -body {
    set run $scratch/run
    write_text $run/spec/tub/tt/command.log "bounce = 0.2\nforward_peak = 0.2356\nconduction_peak = 5.022\n"
    write_text $run/spec/tub/ss/command.log "forward_peak = 0.1886\n"
    write_text $run/spec/tub/ff/command.log "forward_peak = 0.2#9\nconduction_peak = 5\n"
    list [fbb::logged $run tt {forward_peak conduction_peak}] \
        {*}[lmap corner {ss ff sf} {
            catch {fbb::logged $run $corner {forward_peak conduction_peak}} problem
            string map [list $run/ ""] $problem
        }]
} -result {{forward_peak 0.2356 conduction_peak 5.022} {spec/tub/ss/command.log gives no conduction_peak} {spec/tub/ff/command.log: forward_peak reads '0.2#9', not a number} {the sign-off run has no tub log at sf (spec/tub/sf/command.log)}}

test fbb-2.4 {only corners with a positive VNB are searched} -body {
    dict keys [fbb::forward_corners {
        tt {process tt vdd 3.3 temp 25 vnb 0.0} tt_fbb {process tt vdd 3.3 temp 25 vnb 0.3}
        ss_rbb {process ss vdd 3.0 temp 125 vnb -1.0} ff_fbb {process ff vdd 3.6 temp -40 vnb 0.3}
    }]
} -result {tt_fbb ff_fbb}

#------------------------------------------------------------------------
# Files
#------------------------------------------------------------------------

test fbb-3.1 {the study's table is read with its run, limits, points and limits of each corner} -body {
    set table [fbb::read_table $cases/fbb.txt]
    list [dict get $table run] [dict get $table max] [dict keys [dict get $table corners]] \
        [dict get $table corners ff_hot_fbb limits] [lindex [dict get $table corners ss_fbb points] 2]
} -result {tub-smith {conduction_peak 1.0 forward_peak 0.5} {ss_fbb ff_hot_fbb} {{forward_peak conduction_peak} none forward_peak 0.2} {0.3 {conduction_peak 1.834 forward_peak 0.4934} signoff:ss_fbb}}

test fbb-3.2 {a garbled line, a point before its corner, a point of no run or a corner without limit fails} -body {
    set text [read_text $cases/fbb.txt]
    set variants [list \
        [string map {"forward_peak     0.5974" "forward_peak     0.59#74"} $text] \
        [regsub -line {^corner\s+ff_hot_fbb .*\n} $text {}] \
        [string map {"0.545       study" "0.545       guess"} $text] \
        [regsub -all -line {^limit\s+ss_fbb .*\n} $text {}] \
        [string map {"limit      ss_fbb" "bound      ss_fbb"} $text]]
    lmap variant $variants {
        write_text $scratch/table.txt $variant
        catch {fbb::read_table $scratch/table.txt} problem
        string map [list $scratch/ ""] $problem
    }
} -result {{table.txt line 15: forward_peak reads '0.59#74', not a number} {table.txt line 18: a point of ff_hot_fbb before its corner line} {table.txt line 14 names no run: point      ss_fbb        0.35  conduction_peak  2.884       forward_peak     0.545       guess} {table.txt gives no limit at ss_fbb} {table.txt line 16 cannot be read: bound      ss_fbb      forward_peak,conduction_peak     none}}

test fbb-3.3 {the quasi-static record is read; a missing key or number fails} -body {
    set static [fbb::read_static $cases/static.txt]
    set text [read_text $cases/static.txt]
    write_text $scratch/cut.txt [regsub -line {^static_uA .*\n} $text {}]
    write_text $scratch/garbled.txt [string map {-11.32 -11.3#2} $text]
    list [dict get $static cell] [dict get $static difference_pct] \
        {*}[lmap name {cut garbled} {
            catch {fbb::read_static $scratch/$name.txt} problem
            string map [list $scratch/ ""] $problem
        }]
} -result {INVX4 4.06 {cut.txt gives no static_uA} {garbled.txt: static_uA reads '-11.3#2', not a number}}

test fbb-3.4 {parts from another sign-off run, or with other limits, are not merged} -body {
    set run $scratch/merge
    write_text $run/report.json "{\"name\": \"tub-smith\", \"version\": \"1.6c\"}"
    set report [fbb::read_report $run]
    set head [join [fbb::run_lines $report {forward_peak 0.5}] \n]
    write_text $scratch/good.txt "$head\ncorner     tt_fbb      tt 3.3 25 0.30\nlimit      tt_fbb      forward_peak 0.25\n"
    write_text $scratch/other.txt [string map [list [dict get $report report] abc] [read_text $scratch/good.txt]]
    write_text $scratch/limits.txt [string map {"forward_peak     0.5" "forward_peak     0.4"} [read_text $scratch/good.txt]]
    set saved $fbb::run
    set fbb::run $run
    try {
        fbb::merge $scratch/fbb.txt [list $scratch/good.txt $scratch/good.txt]
        list [llength [lsearch -all [split [read_text $scratch/fbb.txt] \n] {corner *}]] \
            {*}[lmap name {other limits} {
                catch {fbb::merge $scratch/fbb.txt [list $scratch/good.txt $scratch/$name.txt]} problem
                string map [list $scratch/ ""] $problem
            }]
    } finally {
        set fbb::run $saved
    }
} -result {2 {other.txt is not from the sign-off run of merge/report.json; make it again} {limits.txt holds other row limits than good.txt}}

test fbb-3.5 {a report missing, not JSON or without a name fails} -body {
    write_text $scratch/broken/report.json "\{\"name\": "
    write_text $scratch/nameless/report.json "{\"version\": \"1.6c\"}"
    lmap name {none broken nameless} {
        catch {fbb::read_report $scratch/$name} problem
        string map [list $scratch/ ""] $problem
    }
} -result {{sign-off report none/report.json is missing} {sign-off report broken/report.json is not one JSON object} {sign-off report nameless/report.json gives no name}}

test fbb-3.6 {the command names its usage, and a corner that does not forward-bias fails} -body {
    list [catch {fbb::main {search}} first] $first \
        [catch {fbb::search_corner tt $scratch/tt.txt} second] $second
} -result {1 {usage: tclsh char/fbb.tcl corners | search CORNER OUT [ROWS...] | static OUT | merge OUT PART...} 1 {tt is no corner of the configuration that forward-biases the tub}}

file delete -force $scratch

cleanupTests
