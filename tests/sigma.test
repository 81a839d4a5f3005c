#------------------------------------------------------------------------
# sigma.test  Mismatch sigma against width multiplier and gate area
#------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases sigma]
source $root/char/sigma.tcl

#------------------------------------------------------------------------
# Helpers
#------------------------------------------------------------------------

proc failure {script} {
    if {![catch {uplevel 1 $script} message]} {
        error "no failure from: $script"
    }
    return $message
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc scratch {} {
    return [exec mktemp -d -t tub-smith-sigma.XXXXXX]
}

# The case run in a scratch folder, each command.txt renamed to the
# command.log that signoff writes. edit runs with run set.
proc case_run {{edit {}}} {
    global cases
    set run [file join [scratch] tub-smith]
    file copy [file join $cases run] $run
    foreach folder [glob -directory $run/spec -types d *] {
        foreach sample [glob -directory $folder -types d *] {
            file rename $sample/command.txt $sample/command.log
        }
    }
    apply [list run $edit] $run
    return $run
}

proc forget {args} {
    foreach path $args {
        file delete -force [file dirname $path]
    }
}

# INVX1 and its two followers of the case run, five samples each
set case_series {
    INVX1     INVX1  1  -
    INVX2     INVX1  2  -
    INVX1L10  INVX1  1  1.0
}

# stats of a reference and one other cell, 100 samples, vm alone varied
proc pair_stats {other value} {
    set reference {count 100 mean 1.5 sigma 0.01 value 10.0}
    return [dict create INVX1 [dict create vm $reference tpd $reference] \
        $other [dict create vm [dict create count 100 mean 1.5 sigma 0.01 value $value] tpd $reference]]
}

proc verdict_of {rows cell quantity} {
    foreach row $rows {
        if {[dict get $row cell] eq $cell && [dict get $row quantity] eq $quantity} {
            return [dict get $row verdict]
        }
    }
    error "no row $cell $quantity"
}

proc deviation_row {cell quantity deviation} {
    return [dict create cell $cell quantity $quantity deviation $deviation verdict pass]
}

#------------------------------------------------------------------------
# Statistics
#------------------------------------------------------------------------

test sigma-1.1 {chi-square quantiles agree with the tables at 99 and 4 degrees of freedom} -body {
    lmap value [concat [sigma::quantiles 100] [sigma::quantiles 5]] {format %.3f $value}
} -result {73.361 128.422 0.484 11.143}

test sigma-1.2 {the interval of a 100-sample sigma spans 0.878 to 1.162 of it} -body {
    lmap value [sigma::interval_factors 100 [sigma::quantiles 100]] {format %.4f $value}
} -result {0.8780 1.1617}

test sigma-1.3 {the gamma function at halves of whole numbers} -body {
    list [format %.6f [expr {exp([sigma::log_gamma_half 9])}]] [format %.1f [expr {exp([sigma::log_gamma_half 10])}]] \
        [failure {sigma::log_gamma_half 0}]
} -result {11.631728 24.0 {sigma: the gamma function is taken at halves of whole numbers, not at 0 / 2}}

test sigma-1.4 {fewer than four samples, equal samples or too few degrees of freedom fail} -body {
    list [failure {sigma::measure {1.0 1.1 1.2} "vm of INVX1"}] \
        [failure {sigma::measure {1.5 1.5 1.5 1.5} "vm of INVX1"}] \
        [failure {sigma::chi2_quantile 0.5 2}] [failure {sigma::chi2_quantile 1.0 10}]
} -result {{sigma: vm of INVX1 has 3 samples, fewer than the 4 that an interval needs} {sigma: the 4 samples of vm of INVX1 are all equal, so they carry no mismatch} {sigma: a chi-square quantile needs 3 or more degrees of freedom, not 2} {sigma: probability 1.0 is not between 0 and 1}}

# INVX1 vm 1.50 1.52 1.49 1.51 1.48 V: squares 0.001 V2 over 4, sigma
# 15.8114 mV; tpd 0.150 0.153 0.147 0.150 0.150 ns: squares 1.8e-5 over
# 4, sigma 2.12132 ps over 0.150 ns, 1.41421 %
test sigma-1.5 {sigma of vm and sigma over mean of tpd against a hand calculation} -setup {
    set run [case_run]
} -body {
    set stats [sigma::read_run $run {INVX1 INVX1 1 -} 5]
    list [format %.4f [dict get $stats INVX1 vm value]] [format %.5f [dict get $stats INVX1 tpd value]] \
        [format %.3f [dict get $stats INVX1 vm mean]] [dict get $stats INVX1 tpd count]
} -cleanup {
    forget $run
} -result {15.8114 1.41421 1.500 5}

#------------------------------------------------------------------------
# Samples
#------------------------------------------------------------------------

test sigma-2.1 {the samples of a bench are read in sample order} -setup {
    set run [case_run]
} -body {
    set values [sigma::read_samples $run INVX1 5]
    list [dict get $values vm] [dict get $values tpd]
} -cleanup {
    forget $run
} -result {{1.5 1.52 1.49 1.51 1.48} {0.15 0.153 0.147 0.15 0.15}}

test sigma-2.2 {a missing sample file or sample folder fails} -setup {
    set file [case_run {file delete $run/spec/mc_INVX2/tt_sample_3/command.log}]
    set folder [case_run {file delete -force $run/spec/mc_INVX2/tt_sample_5}]
} -body {
    list [failure {sigma::read_samples $file INVX2 5}] [failure {sigma::read_samples $folder INVX2 5}]
} -cleanup {
    forget $file $folder
} -match glob -result {{sigma: */mc_INVX2/tt_sample_3/command.log is missing} {sigma: sample 5 of INVX2 is missing from */mc_INVX2}}

test sigma-2.3 {a garbled, unparsed or non-finite value fails} -setup {
    set runs {}
    foreach {from to} {
        "vm = 1.514000"  "vm = 1.51x"
        "tpd = 0.162000" "tpd: 0.162000"
        "vm = 1.514000"  "vm = nan"
        "tpd = 0.162000" "tpd = 1e999"
        "tpd = 0.162000" "tpd = -0.162"
        "sample = 2"     "sample = two"
    } {
        lappend runs [case_run "[list apply {{from to run} {
            set path $run/spec/mc_INVX2/tt_sample_2/command.log
            write_file $path [string map [list $from $to] [read_text $path]]
        }} $from $to] \$run"]
    }
} -body {
    lmap run $runs {failure {sigma::read_samples $run INVX2 5}}
} -cleanup {
    forget {*}$runs
} -match glob -result {{sigma: */tt_sample_2/command.log: vm: '1.51x' is no finite number} {sigma: */tt_sample_2/command.log gives no tpd} {sigma: */tt_sample_2/command.log: vm: 'nan' is no finite number} {sigma: */tt_sample_2/command.log: tpd: '1e999' is no finite number} {sigma: */tt_sample_2/command.log: tpd -0.162 is no delay} {sigma: */tt_sample_2/command.log: sample 'two' is no sample number}}

test sigma-2.4 {a sample number given twice, or in another folder, fails} -setup {
    set twice [case_run {
        set path $run/spec/mc_INVX2/tt_sample_3/command.log
        write_file $path [string map {"sample = 3" "sample = 2"} [read_text $path]]
    }]
    set moved [case_run {
        set path $run/spec/mc_INVX2/tt_sample_3/command.log
        write_file $path [string map {"sample = 3" "sample = 9"} [read_text $path]]
    }]
} -body {
    list [failure {sigma::read_samples $twice INVX2 5}] [failure {sigma::read_samples $moved INVX2 5}]
} -cleanup {
    forget $twice $moved
} -match glob -result {{sigma: sample 2 of INVX2 is given twice, by tt_sample_2 and tt_sample_3} {sigma: */mc_INVX2/tt_sample_3 holds sample 9, not 3}}

test sigma-2.5 {a figure given twice in one log fails} -setup {
    set run [case_run {
        set path $run/spec/mc_INVX2/tt_sample_4/command.log
        write_file $path "vm = 1.5\n[read_text $path]"
    }]
} -body {
    failure {sigma::read_samples $run INVX2 5}
} -cleanup {
    forget $run
} -match glob -result {sigma: */tt_sample_4/command.log gives vm twice}

test sigma-2.6 {samples past the count or a folder that names no sample fail} -setup {
    set extra [case_run {file copy $run/spec/mc_INVX2/tt_sample_5 $run/spec/mc_INVX2/tt_sample_6}]
    set odd [case_run {file copy $run/spec/mc_INVX2/tt_sample_5 $run/spec/mc_INVX2/tt_sample_05}]
} -body {
    list [failure {sigma::read_samples $extra INVX2 5}] [failure {sigma::read_samples $odd INVX2 5}]
} -cleanup {
    forget $extra $odd
} -match glob -result {{sigma: */mc_INVX2 holds samples past 5 (6); exactly samples 1 to 5 are read} {sigma: */mc_INVX2 holds tt_sample_05, which names no sample}}

test sigma-2.7 {a listed cell without samples fails and leaves no table} -setup {
    set run [case_run]
    set out [scratch]
} -body {
    list [failure {sigma::run $run $out $sigma::series 5}] [glob -nocomplain -tails -directory $out *]
} -cleanup {
    forget $run
    file delete -force $out
} -match glob -result {{sigma: the samples of INVX4 are missing, as */spec/mc_INVX4 is no folder} {}}

#------------------------------------------------------------------------
# Series
#------------------------------------------------------------------------

test sigma-3.1 {the project's series and their area ratios} -body {
    set cells [sigma::check_series $sigma::series]
    list [dict keys $cells] [sigma::area_ratios $sigma::series INVX4] [sigma::area_ratios $sigma::series NAND2X2] \
        [sigma::area_ratios $sigma::series INVX1L10] [sigma::area_ratios $sigma::series INVX1] $sigma::samples
} -result {{INVX1 INVX2 INVX4 NAND2X1 NAND2X2 INVX1L10} {0.25 0.25} {0.5 0.5} {0.6 0.5} {1.0 1.0} 100}

test sigma-3.2 {a table with a loose reference, a cell twice or a bad multiplier fails} -body {
    list [failure {sigma::check_series {INVX2 INVX1 2 -}}] \
        [failure {sigma::check_series {INVX1 INVX1 1 - INVX2 INVX4 2 - INVX4 INVX1 4 -}}] \
        [failure {sigma::check_series {INVX1 INVX1 1 - INVX1 INVX1 1 -}}] \
        [failure {sigma::check_series {INVX1 INVX1 1.5 -}}] [failure {sigma::check_series {INVX1 INVX1 1}}]
} -result {{sigma: INVX1, the reference of INVX2, is no reference row of the series table} {sigma: INVX4, the reference of INVX2, is no reference row of the series table} {sigma: the series table lists INVX1 twice} {sigma: multiplier '1.5' of INVX1 is no whole number} {sigma: the series table has no whole rows of cell, reference, multiplier and length}}

#------------------------------------------------------------------------
# Comparison
#------------------------------------------------------------------------

# INVX1 at 10 mV predicts 5 mV for INVX4. Each INVX4 sigma puts one end
# of its interval a millionth past or short of 5 mV.
test sigma-4.1 {a prediction just past either end of the interval misses, just inside it passes} -body {
    set quantiles [sigma::quantiles 100]
    lassign [sigma::interval_factors 100 $quantiles] low_factor high_factor
    set series {INVX1 INVX1 1 - INVX4 INVX1 4 -}
    lmap value [list \
            [expr {5.0 / $high_factor * (1 - 1e-6)}] [expr {5.0 / $high_factor * (1 + 1e-6)}] \
            [expr {5.0 / $low_factor * (1 + 1e-6)}] [expr {5.0 / $low_factor * (1 - 1e-6)}]] {
        verdict_of [sigma::compare [pair_stats INVX4 $value] $series $quantiles] INVX4 vm
    }
} -result {miss pass miss pass}

# INVX1 at 10 mV predicts 7.071 to 7.746 mV for INVX1L10.
test sigma-4.2 {a gate-area band misses only when the interval does not overlap it} -body {
    set quantiles [sigma::quantiles 100]
    lassign [sigma::interval_factors 100 $quantiles] low_factor high_factor
    set series {INVX1 INVX1 1 - INVX1L10 INVX1 1 1.0}
    set band [lmap ratio {0.5 0.6} {expr {10.0 * sqrt($ratio)}}]
    lmap value [list \
            [expr {[lindex $band 0] / $high_factor * (1 - 1e-6)}] [expr {[lindex $band 0] / $high_factor * (1 + 1e-6)}] \
            [expr {[lindex $band 1] / $low_factor * (1 + 1e-6)}] [expr {[lindex $band 1] / $low_factor * (1 - 1e-6)}] \
            7.4] {
        verdict_of [sigma::compare [pair_stats INVX1L10 $value] $series $quantiles] INVX1L10 vm
    }
} -result {miss pass miss pass pass}

test sigma-4.3 {the case run against Pelgrom and gate area} -setup {
    set run [case_run]
} -body {
    set quantiles [sigma::quantiles 5]
    set rows [sigma::compare [sigma::read_run $run $case_series 5] $case_series $quantiles]
    lmap row $rows {
        list [dict get $row cell] [dict get $row quantity] [format %.4f [dict get $row predict_low]] \
            [format %.4f [dict get $row predict_high]] [dict get $row verdict]
    }
} -cleanup {
    forget $run
} -result {{INVX1 vm 15.8114 15.8114 reference} {INVX1 tpd 1.4142 1.4142 reference} {INVX2 vm 11.1803 11.1803 pass} {INVX2 tpd 1.0000 1.0000 pass} {INVX1L10 vm 11.1803 12.2474 pass} {INVX1L10 tpd 1.0000 1.0954 miss}}

test sigma-4.4 {a distance is taken from the nearest end of the prediction} -body {
    list [sigma::deviation 11.0 10.0 10.0] [sigma::deviation 9.0 10.0 12.0] [sigma::deviation 11.0 10.0 12.0] \
        [sigma::deviation 15.0 10.0 12.0]
} -result {0.1 -0.1 0.0 0.25}

#------------------------------------------------------------------------
# Worst
#------------------------------------------------------------------------

test sigma-5.1 {the worst of each quantity is the furthest, whichever comes first} -body {
    set first [list [deviation_row INVX2 vm 0.10] [deviation_row INVX4 vm -0.20] [deviation_row INVX2 tpd 0.05]]
    set second [list [deviation_row INVX4 vm -0.20] [deviation_row INVX2 vm 0.10] [deviation_row INVX2 tpd 0.05]]
    lmap rows [list $first $second] {
        lmap {quantity row} [sigma::worst $rows] {list $quantity [dict get $row cell]}
    }
} -result {{{vm INVX4} {tpd INVX2}} {{vm INVX4} {tpd INVX2}}}

test sigma-5.2 {of equals the first is the worst, and reference rows are never worst} -body {
    set rows [list [deviation_row INVX2 vm 0.10] [deviation_row INVX4 vm -0.10] \
        [dict create cell INVX1 quantity vm deviation 0.5 verdict reference]]
    dict get [sigma::worst $rows] vm cell
} -result INVX2

#------------------------------------------------------------------------
# Table
#------------------------------------------------------------------------

set run [case_run]
set out [scratch]
set summary [sigma::run $run $out $case_series 5]
set table [sigma::read_table $out/sigma.txt]

test sigma-6.1 {the case run writes its table with the miss, the run and the worst points} -body {
    list $summary [dict get $table run] [dict get $table signoff] \
        [expr {[dict get $table report] eq [sha2::sha256 -hex -filename $run/report.json]}] \
        [dict get $table samples] [dict get $table chi2] [dict get $table worst] \
        [lsort [glob -tails -directory $out *]]
} -result {{sigma: 4 points compared, 1 misses} tub-smith 1.6c 1 5 {0.4844 11.1433} {vm {INVX1L10 -15.147} tpd {INVX1L10 222.749}} {sigma.gp sigma.svg sigma.txt}}

# right ends of the sigma and deviation columns in the header and a row
test sigma-6.2 {the table lines up its columns under the header} -body {
    set lines [split [read_text $out/sigma.txt] \n]
    set header [lsearch -inline -regexp $lines {^cell }]
    set row [lsearch -inline -regexp $lines {^INVX1L10 .* tpd }]
    list [expr {[string first " sigma " $header] + 6 == [string first " 3.53553" $row] + 8}] \
        [expr {[string first deviation_pct $header] + 13 == [string first +222.749 $row] + 8}] \
        [lrange $row 6 end]
} -result {1 1 {0.2 3.53553 2.11826 10.1596 1 1.09545 +222.749 miss}}

test sigma-6.3 {a table cut short, with a false verdict, count or worst, or missing fails} -setup {
    set text [read_text $out/sigma.txt]
    set folder [scratch]
    foreach {name from to} {
        cut      "  +222.749  miss"               ""
        verdict  "  +222.749  miss"               "  +222.749  pass"
        count    "4 points compared, 1 misses"    "4 points compared, 0 misses"
        worst    "tpd  INVX1L10   +222.749"        "tpd  INVX2      +222.749"
        header   "predict_high deviation_pct"     "predict_high deviation"
        summary  "sigma: 4 points compared, 1 misses" ""
    } {
        write_file $folder/$name.txt [string map [list $from $to] $text]
    }
} -body {
    list [failure {sigma::read_table $folder/cut.txt}] [failure {sigma::read_table $folder/verdict.txt}] \
        [failure {sigma::read_table $folder/count.txt}] [failure {sigma::read_table $folder/worst.txt}] \
        [failure {sigma::read_table $folder/header.txt}] [failure {sigma::read_table $folder/summary.txt}] \
        [failure {sigma::read_table $folder/none.txt}]
} -cleanup {
    file delete -force $folder
} -match glob -result {{sigma: table */cut.txt line 17: '*' does not fill the 14 columns} {sigma: table */verdict.txt line 17: INVX1L10 tpd against 1.0 to 1.09545 is not a pass} {sigma: table */count.txt counts 4 points and 0 misses, but its rows 4 and 1} {sigma: table */worst.txt: the worst tpd, INVX2, is not the row furthest from its prediction} {sigma: table */header.txt line 11: header '*' is not '*'} {sigma: table */summary.txt has no summary line} {sigma: table */none.txt is missing}}

#------------------------------------------------------------------------
# Plot
#------------------------------------------------------------------------

test sigma-7.1 {the plot holds each family with its curve and the gate-area point} -body {
    set script [read_text $out/sigma.gp]
    list [regexp -all -line {^plot \$vm_INVX1 using 1:2:3:4 with yerrorbars .* title 'INVX1, INVX2', 15\.8114 \* sqrt\(1\.0 / x\) with lines .* title 'INVX1 / sqrt\(m\)', \$vm_area_INVX1L10 using 1:2:3:4:5:6 with xyerrorbars .* title 'INVX1L10 at equal gate area'$} $script] \
        [regexp -line {^1\.83333 9\.48683 1\.66667 2 5\.68} $script] [regexp -line {^2 0\.883883 } $script] \
        [sigma::check_svg $out/sigma.svg]
} -result {1 1 1 {}}

test sigma-7.2 {without gnuplot nothing is written} -setup {
    set folder [scratch]
    set saved $env(PATH)
    set env(PATH) $folder
    auto_reset
} -body {
    list [failure {sigma::run $run $folder $case_series 5}] [glob -nocomplain -directory $folder *]
} -cleanup {
    set env(PATH) $saved
    auto_reset
    file delete -force $folder
} -result {{sigma: gnuplot is not installed, so the plot cannot be drawn} {}}

test sigma-7.3 {a picture cut short or missing is no SVG} -setup {
    set folder [scratch]
    write_file $folder/cut.svg [string range [read_text $out/sigma.svg] 0 end-10]
} -body {
    list [failure {sigma::check_svg $folder/cut.svg}] [failure {sigma::check_svg $folder/none.svg}]
} -cleanup {
    file delete -force $folder
} -match glob -result {{sigma: plot */cut.svg is not a whole SVG} {sigma: plot */none.svg is missing}}

forget $run
file delete -force $out

#------------------------------------------------------------------------
# Command line and make
#------------------------------------------------------------------------

test sigma-8.1 {a report that is missing or no JSON fails} -setup {
    set missing [case_run {file delete $run/report.json}]
    set garbled [case_run {write_file $run/report.json "\{\"name\": \"tub-smith\",\n"}]
} -body {
    list [failure {sigma::read_report $missing}] [failure {sigma::read_report $garbled}]
} -cleanup {
    forget $missing $garbled
} -match glob -result {{sigma: sign-off report */report.json is missing} {sigma: sign-off report */report.json is not one JSON object}}

test sigma-8.2 {make builds the table from the run's report, before the datasheet} -body {
    set text [read_text $root/Makefile]
    list [regexp -line {^build/char/sigma/sigma\.txt build/char/sigma/sigma\.svg &: build/signoff/tub-smith/report\.json char/sigma\.tcl} $text] \
        [regexp -line {^\ttclsh char/sigma\.tcl build/signoff/tub-smith build/char/sigma$} $text] \
        [regexp -line {^datasheet: .*build/char/sigma/sigma\.txt} $text]
} -result {1 1 1}

cleanupTests
