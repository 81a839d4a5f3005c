#------------------------------------------------------------------------
# sigma.tcl  Mismatch sigma against width multiplier and gate area
#------------------------------------------------------------------------

# Run as: tclsh char/sigma.tcl RUN_FOLDER OUT_FOLDER, after signoff run

package require json
package require sha256

namespace eval sigma {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    variable corner      tt
    variable samples     100
    variable confidence  0.95

    # A cell is held against its reference by Pelgrom's law, sigma over
    # the square root of gate area, device by device. A length of "-" is
    # the release length of the template.
    # cell      reference  multiplier  length (um)
    variable series {
        INVX1     INVX1      1  -
        INVX2     INVX1      2  -
        INVX4     INVX1      4  -
        NAND2X1   NAND2X1    1  -
        NAND2X2   NAND2X1    2  -
        INVX1L10  INVX1      1  1.0
    }

    # sigma of vm in mV, sigma over mean of tpd in %
    variable quantities {vm tpd}
    variable scales     {vm 1e3 tpd 1e2}
    variable units      {vm mV tpd %}

    # Simpson intervals of the chi-square integral
    variable steps 2000

    variable plot_size {1000 550}

    variable columns {
        cell reference m L_um quantity samples mean sigma low high
        predict_low predict_high deviation_pct verdict
    }
}

source [file join $sigma::root char spice.tcl]
source [file join $sigma::root tech template.tcl]

proc sigma::number {value what} {
    if {![spice::is_number $value] || [catch {expr {double($value)}} number] || abs($number) > 1e300} {
        error "$what: '$value' is no finite number"
    }
    return $number
}

#------------------------------------------------------------------------
# Statistics
#------------------------------------------------------------------------

# ln of the gamma function at half an integer
proc sigma::log_gamma_half {twice} {
    if {$twice < 1 || $twice != int($twice)} {
        error "sigma: the gamma function is taken at halves of whole numbers, not at $twice / 2"
    }
    if {$twice % 2 == 0} {
        set value 0.0
        set at 1.0
    } else {
        set value [expr {0.5 * log(acos(-1))}]
        set at 0.5
    }
    while {$at < $twice / 2.0 - 1e-9} {
        set value [expr {$value + log($at)}]
        set at [expr {$at + 1.0}]
    }
    return $value
}

# Simpson's rule from 0, where the density is 0 at 3 or more degrees of
# freedom
proc sigma::chi2_cdf {x dof} {
    variable steps
    if {$x <= 0} {
        return 0.0
    }
    set scale [expr {$dof / 2.0 * log(2.0) + [sigma::log_gamma_half $dof]}]
    set step [expr {double($x) / $steps}]
    set total 0.0
    for {set i 1} {$i <= $steps} {incr i} {
        set t [expr {$i * $step}]
        set density [expr {exp(($dof / 2.0 - 1.0) * log($t) - $t / 2.0 - $scale)}]
        set weight [expr {$i == $steps ? 1 : ($i % 2 ? 4 : 2)}]
        set total [expr {$total + $weight * $density}]
    }
    return [expr {$total * $step / 3.0}]
}

proc sigma::chi2_quantile {p dof} {
    if {$dof < 3 || $dof != int($dof)} {
        error "sigma: a chi-square quantile needs 3 or more degrees of freedom, not $dof"
    }
    if {!($p > 0 && $p < 1)} {
        error "sigma: probability $p is not between 0 and 1"
    }
    set low 0.0
    set high [expr {$dof + 20.0 * sqrt(2.0 * $dof)}]
    while {[sigma::chi2_cdf $high $dof] < $p} {
        set high [expr {2.0 * $high}]
    }
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        if {[sigma::chi2_cdf $middle $dof] < $p} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# {lower upper} chi-square quantiles of the two-sided interval
proc sigma::quantiles {count} {
    variable confidence
    set tail [expr {(1.0 - $confidence) / 2.0}]
    set dof [expr {$count - 1}]
    return [list [sigma::chi2_quantile $tail $dof] [sigma::chi2_quantile [expr {1.0 - $tail}] $dof]]
}

# {low high} factors on a sigma of count samples
proc sigma::interval_factors {count quantiles} {
    lassign $quantiles lower upper
    set dof [expr {$count - 1}]
    return [list [expr {sqrt($dof / $upper)}] [expr {sqrt($dof / $lower)}]]
}

# count, mean and sigma with n - 1
proc sigma::measure {values what} {
    set count [llength $values]
    if {$count < 4} {
        error "sigma: $what has $count samples, fewer than the 4 that an interval needs"
    }
    set total 0.0
    foreach value $values {
        set total [expr {$total + $value}]
    }
    set mean [expr {$total / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set spread [expr {sqrt($squares / ($count - 1))}]
    if {$spread == 0} {
        error "sigma: the $count samples of $what are all equal, so they carry no mismatch"
    }
    return [dict create count $count mean $mean sigma $spread]
}

#------------------------------------------------------------------------
# Samples
#------------------------------------------------------------------------

# {name value} of the figures in one sample's log
proc sigma::read_log {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "sigma: $path is missing"
    }
    set found [dict create]
    foreach line [split [spice::read_text $path] \n] {
        if {![regexp {^\s*(\w+)\s*=\s*(\S*)\s*$} $line -> name value]} {
            continue
        }
        if {[dict exists $found $name]} {
            error "sigma: $path gives $name twice"
        }
        dict set found $name $value
    }
    foreach name {vm tpd sample} {
        if {![dict exists $found $name]} {
            error "sigma: $path gives no $name"
        }
    }
    foreach name {vm tpd} {
        dict set found $name [sigma::number [dict get $found $name] "sigma: $path: $name"]
    }
    if {[dict get $found tpd] <= 0} {
        error "sigma: $path: tpd [dict get $found tpd] is no delay"
    }
    if {![regexp {^[1-9][0-9]*$} [dict get $found sample]]} {
        error "sigma: $path: sample '[dict get $found sample]' is no sample number"
    }
    return $found
}

# {vm {values} tpd {values}} of samples 1 to count of one bench, in order
proc sigma::read_samples {run cell count} {
    variable corner
    set folder [file join $run spec mc_$cell]
    if {![file isdirectory $folder]} {
        error "sigma: the samples of $cell are missing, as $folder is no folder"
    }

    set numbers [dict create]
    foreach path [glob -nocomplain -types d -directory $folder ${corner}_sample_*] {
        set name [file tail $path]
        if {![regexp "^${corner}_sample_(\[1-9\]\[0-9\]*)\$" $name -> number]} {
            error "sigma: $folder holds $name, which names no sample"
        }
        dict set numbers $number $name
    }
    set extra [lsort -integer [lmap number [dict keys $numbers] {expr {$number > $count ? $number : [continue]}}]]
    if {[llength $extra]} {
        error "sigma: $folder holds samples past $count ([join $extra {, }]); exactly samples 1 to $count are read"
    }

    # the log's own number must be its folder's
    set owners [dict create]
    set found [dict create vm {} tpd {}]
    for {set number 1} {$number <= $count} {incr number} {
        if {![dict exists $numbers $number]} {
            error "sigma: sample $number of $cell is missing from $folder"
        }
        set name [dict get $numbers $number]
        set log [sigma::read_log [file join $folder $name command.log]]
        set sample [dict get $log sample]
        if {[dict exists $owners $sample]} {
            error "sigma: sample $sample of $cell is given twice, by [dict get $owners $sample] and $name"
        }
        if {$sample != $number} {
            error "sigma: $folder/$name holds sample $sample, not $number"
        }
        dict set owners $sample $name
        dict lappend found vm [dict get $log vm]
        dict lappend found tpd [dict get $log tpd]
    }
    return $found
}

# {cell {vm stats tpd stats}}, stats from sigma::measure with the value
# of the study beside them
proc sigma::read_run {run series count} {
    variable scales
    set found [dict create]
    foreach {cell reference multiplier length} $series {
        set values [sigma::read_samples $run $cell $count]
        foreach quantity {vm tpd} {
            set stats [sigma::measure [dict get $values $quantity] "$quantity of $cell"]
            set value [dict get $stats sigma]
            if {$quantity eq "tpd"} {
                set value [expr {$value / [dict get $stats mean]}]
            }
            dict set stats value [expr {$value * [dict get $scales $quantity]}]
            dict set found $cell $quantity $stats
        }
    }
    return $found
}

proc sigma::read_report {run} {
    return [spice::read_report $run sigma]
}

#------------------------------------------------------------------------
# Series
#------------------------------------------------------------------------

proc sigma::check_series {series} {
    if {[llength $series] == 0 || [llength $series] % 4} {
        error "sigma: the series table has no whole rows of cell, reference, multiplier and length"
    }
    set cells [dict create]
    foreach {cell reference multiplier length} $series {
        if {[dict exists $cells $cell]} {
            error "sigma: the series table lists $cell twice"
        }
        if {![regexp {^[1-9][0-9]*$} $multiplier]} {
            error "sigma: multiplier '$multiplier' of $cell is no whole number"
        }
        if {$length ne "-" && (![spice::is_number $length] || $length <= 0)} {
            error "sigma: length '$length' of $cell is no length"
        }
        dict set cells $cell [list $reference $multiplier $length]
    }
    dict for {cell entry} $cells {
        set reference [lindex $entry 0]
        if {![dict exists $cells $reference] || [lindex [dict get $cells $reference] 0] ne $reference} {
            error "sigma: $reference, the reference of $cell, is no reference row of the series table"
        }
    }
    return $cells
}

# gate length of each device, NMOS then PMOS
proc sigma::lengths {length} {
    if {$length eq "-"} {
        return [list $template::nmos_length $template::pmos_length]
    }
    return [list $length $length]
}

# area of the reference over that of the cell, NMOS then PMOS
proc sigma::area_ratios {series cell} {
    set cells [sigma::check_series $series]
    lassign [dict get $cells $cell] reference multiplier length
    set reference_multiplier [lindex [dict get $cells $reference] 1]
    set reference_length [lindex [dict get $cells $reference] 2]
    return [lmap own [sigma::lengths $length] base [sigma::lengths $reference_length] {
        expr {double($reference_multiplier * $base) / ($multiplier * $own)}
    }]
}

#------------------------------------------------------------------------
# Comparison
#------------------------------------------------------------------------

# Where the NMOS and PMOS areas scale by different ratios, the prediction
# is the band between them and a point misses when its interval does not
# overlap the band.
proc sigma::verdict {low high predict_low predict_high} {
    return [expr {$predict_high < $low || $predict_low > $high ? "miss" : "pass"}]
}

# distance of the measured value from the nearest predicted one, relative
proc sigma::deviation {value predict_low predict_high} {
    set nearest [expr {min(max($value, $predict_low), $predict_high)}]
    return [expr {($value - $nearest) / $nearest}]
}

# One row a cell and quantity, in table order. The interval of sigma over
# mean takes the mean as exact, because the relative error of a mean of
# 100 samples is a hundredth of that of their sigma here.
proc sigma::compare {stats series quantiles} {
    variable quantities
    sigma::check_series $series
    set rows {}
    foreach {cell reference multiplier length} $series {
        set ratios [sigma::area_ratios $series $cell]
        foreach quantity $quantities {
            if {![dict exists $stats $cell $quantity]} {
                error "sigma: no $quantity samples of $cell were read"
            }
            set own [dict get $stats $cell $quantity]
            set value [dict get $own value]
            lassign [sigma::interval_factors [dict get $own count] $quantiles] low_factor high_factor
            set base [dict get $stats $reference $quantity value]
            set predictions [lmap ratio $ratios {expr {$base * sqrt($ratio)}}]
            set predict_low [tcl::mathfunc::min {*}$predictions]
            set predict_high [tcl::mathfunc::max {*}$predictions]
            set low [expr {$value * $low_factor}]
            set high [expr {$value * $high_factor}]
            if {$cell eq $reference} {
                set verdict reference
                set deviation 0.0
            } else {
                set verdict [sigma::verdict $low $high $predict_low $predict_high]
                set deviation [sigma::deviation $value $predict_low $predict_high]
            }
            lappend rows [dict create cell $cell reference $reference m $multiplier L_um $length \
                quantity $quantity samples [dict get $own count] mean [dict get $own mean] sigma $value \
                low $low high $high predict_low $predict_low predict_high $predict_high \
                deviation $deviation verdict $verdict]
        }
    }
    return $rows
}

# {quantity row} of the compared row furthest from its prediction, the
# first of equals
proc sigma::worst {rows} {
    set found [dict create]
    foreach row $rows {
        if {[dict get $row verdict] eq "reference"} {
            continue
        }
        set quantity [dict get $row quantity]
        if {![dict exists $found $quantity]
                || abs([dict get $row deviation]) > abs([dict get $found $quantity deviation])} {
            dict set found $quantity $row
        }
    }
    return $found
}

#------------------------------------------------------------------------
# Table
#------------------------------------------------------------------------

proc sigma::row_line {row} {
    dict with row {
        return [format "%-9s %-9s %2s %5s  %-8s %7d %10.6g %10.6g %10.6g %10.6g %12.6g %12.6g %+13.3f  %s" \
            $cell $reference $m $L_um $quantity $samples $mean $sigma $low $high \
            $predict_low $predict_high [expr {100.0 * $deviation}] $verdict]
    }
}

proc sigma::header_line {} {
    variable columns
    return [format "%-9s %-9s %2s %5s  %-8s %7s %10s %10s %10s %10s %12s %12s %13s  %s" {*}$columns]
}

proc sigma::report {run rows quantiles} {
    variable corner
    variable confidence
    set count [dict get [lindex $rows 0] samples]
    set lines [list \
        "# sigma.txt  Mismatch sigma against width multiplier and gate area" \
        "# Written by char/sigma.tcl; do not edit." \
        "# sigma of vm in mV and mean in V, sigma over mean of tpd in % and mean in ns" \
        "# interval at [format %g [expr {100 * $confidence}]] % from chi-square with [expr {$count - 1}] degrees of freedom" \
        "run        [dict get $run run]" \
        "signoff    [dict get $run signoff]" \
        "report     [dict get $run report]" \
        "corner     $corner" \
        "samples    $count" \
        [format "chi2       %.4f %.4f" {*}$quantiles] \
        [sigma::header_line]]
    foreach row $rows {
        lappend lines [sigma::row_line $row]
    }
    dict for {quantity row} [sigma::worst $rows] {
        lappend lines [format "worst      %-4s %-9s %+9.3f" $quantity [dict get $row cell] \
            [expr {100.0 * [dict get $row deviation]}]]
    }
    set compared [llength [lmap row $rows {expr {[dict get $row verdict] eq "reference" ? [continue] : 1}}]]
    set misses [llength [lmap row $rows {expr {[dict get $row verdict] eq "miss" ? 1 : [continue]}}]]
    lappend lines "sigma: $compared points compared, $misses misses"
    return "[join $lines \n]\n"
}

# {run signoff report corner samples chi2 rows worst compared misses} of
# a table, each row a dict of the columns
proc sigma::read_table {path} {
    variable columns
    if {![file isfile $path] || ![file readable $path]} {
        error "sigma: table $path is missing"
    }
    set where "sigma: table $path"
    set found [dict create rows {} worst [dict create]]
    set header 0
    set number 0
    foreach line [split [spice::read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} count]} {
            error "$where line $number cannot be read: $line"
        }
        set kind [lindex $line 0]
        if {[regexp {^sigma: ([0-9]+) points compared, ([0-9]+) misses$} $line -> compared misses]} {
            dict set found compared $compared
            dict set found misses $misses
            continue
        }
        if {[dict exists $found compared]} {
            error "$where line $number follows the summary line"
        }
        switch -- $kind {
            run - signoff - report - corner {
                if {$count != 2} {
                    error "$where line $number: $kind takes one word"
                }
                dict set found $kind [lindex $line 1]
            }
            samples {
                if {$count != 2 || ![regexp {^[0-9]+$} [lindex $line 1]]} {
                    error "$where line $number: samples takes a count"
                }
                dict set found samples [lindex $line 1]
            }
            chi2 {
                if {$count != 3} {
                    error "$where line $number: chi2 takes two quantiles"
                }
                dict set found chi2 [lmap value [lrange $line 1 end] {sigma::number $value "$where line $number"}]
            }
            cell {
                if {[regsub -all {\s+} $line " "] ne [join $columns]} {
                    error "$where line $number: header '$line' is not '[join $columns]'"
                }
                set header 1
            }
            worst {
                if {$count != 4} {
                    error "$where line $number: worst takes a quantity, a cell and a deviation"
                }
                lassign $line - quantity cell deviation
                dict set found worst $quantity [list $cell [sigma::number $deviation "$where line $number"]]
            }
            default {
                if {!$header} {
                    error "$where line $number comes before the header"
                }
                if {$count != [llength $columns]} {
                    error "$where line $number: '$line' does not fill the [llength $columns] columns"
                }
                dict set found rows [concat [dict get $found rows] [list [sigma::read_row $line "$where line $number"]]]
            }
        }
    }
    foreach key {run signoff report corner samples chi2 compared} {
        if {![dict exists $found $key]} {
            error "$where has no [expr {$key eq "compared" ? "summary" : $key}] line"
        }
    }
    sigma::check_table $found $where
    return $found
}

proc sigma::read_row {line where} {
    variable columns
    set row [dict create]
    foreach name $columns value $line {
        if {$name in {mean sigma low high predict_low predict_high deviation_pct}} {
            set value [sigma::number $value $where]
        }
        dict set row $name $value
    }
    dict with row {}
    if {![regexp {^[1-9][0-9]*$} $samples] || ![regexp {^[1-9][0-9]*$} $m]} {
        error "$where: samples '$samples' or multiplier '$m' is no count"
    }
    if {$quantity ni {vm tpd}} {
        error "$where: quantity '$quantity' is neither vm nor tpd"
    }
    if {$verdict ni {reference pass miss}} {
        error "$where: verdict '$verdict' is not reference, pass or miss"
    }
    if {!($sigma > 0 && $low <= $sigma && $sigma <= $high && $predict_low <= $predict_high)} {
        error "$where: sigma $sigma does not lie in its interval $low to $high above 0"
    }
    if {$verdict ne "reference" && $verdict ne [sigma::verdict $low $high $predict_low $predict_high]} {
        error "$where: $cell $quantity against $predict_low to $predict_high is not a $verdict"
    }
    return $row
}

# every cell with both quantities once, the worst lines and the counts
# as the rows give them
proc sigma::check_table {table where} {
    set rows [dict get $table rows]
    if {![llength $rows]} {
        error "$where holds no row"
    }
    set seen [dict create]
    foreach row $rows {
        set key [list [dict get $row cell] [dict get $row quantity]]
        if {[dict exists $seen $key]} {
            error "$where gives $key twice"
        }
        if {[dict get $row samples] != [dict get $table samples]} {
            error "$where: [join $key] has [dict get $row samples] samples, not [dict get $table samples]"
        }
        dict set seen $key 1
    }
    foreach row $rows {
        foreach quantity {vm tpd} {
            if {![dict exists $seen [list [dict get $row cell] $quantity]]} {
                error "$where has no $quantity row of [dict get $row cell]"
            }
        }
    }
    set compared [lmap row $rows {expr {[dict get $row verdict] eq "reference" ? [continue] : $row}}]
    set misses [lmap row $compared {expr {[dict get $row verdict] eq "miss" ? $row : [continue]}}]
    if {[llength $compared] != [dict get $table compared] || [llength $misses] != [dict get $table misses]} {
        error "$where counts [dict get $table compared] points and [dict get $table misses] misses, but its rows [llength $compared] and [llength $misses]"
    }
    foreach quantity {vm tpd} {
        set chosen [lmap row $compared {expr {[dict get $row quantity] eq $quantity ? $row : [continue]}}]
        if {![llength $chosen]} {
            continue
        }
        if {![dict exists $table worst $quantity]} {
            error "$where has no worst $quantity line"
        }
        lassign [dict get $table worst $quantity] cell deviation
        set largest [tcl::mathfunc::max {*}[lmap row $chosen {expr {abs([dict get $row deviation_pct])}}]]
        set listed [lmap row $chosen {expr {[dict get $row cell] eq $cell ? [dict get $row deviation_pct] : [continue]}}]
        if {[llength $listed] != 1 || $listed != $deviation || abs($deviation) < $largest} {
            error "$where: the worst $quantity, $cell, is not the row furthest from its prediction"
        }
    }
}

#------------------------------------------------------------------------
# Plot
#------------------------------------------------------------------------

# Two panels, vm and tpd, over the width multiplier. A cell of another
# length stands at the multiplier of equal gate area, with the span of
# its two devices as its horizontal bar.
proc sigma::plot_script {rows series out} {
    variable plot_size
    variable corner
    variable units
    set cells [sigma::check_series $series]
    set count [dict get [lindex $rows 0] samples]
    set references [lmap {cell reference multiplier length} $series {
        expr {$cell eq $reference ? $cell : [continue]}
    }]

    set lines [list "set terminal svg size [join $plot_size ,] noenhanced font 'sans,11' background rgb 'white'" \
        "set output '$out'" "set grid" "set key below font 'sans,10' maxrows 3" "set logscale x 2" \
        "set xrange \[0.8:5.5\]" "set xtics (1, 2, 4)" "set xlabel 'width multiplier m'"]

    # data blocks
    set by_key [dict create]
    foreach row $rows {
        dict set by_key [list [dict get $row cell] [dict get $row quantity]] $row
    }
    foreach quantity {vm tpd} {
        foreach reference $references {
            set width {}
            foreach {cell owner multiplier length} $series {
                if {$owner ne $reference} {
                    continue
                }
                set row [dict get $by_key [list $cell $quantity]]
                set values [lmap name {sigma low high} {format %.6g [dict get $row $name]}]
                if {$length eq "-"} {
                    lappend width "$multiplier [join $values]"
                } else {
                    set base [lindex [dict get $cells $reference] 1]
                    set places [lmap ratio [sigma::area_ratios $series $cell] {expr {$base / $ratio}}]
                    set left [tcl::mathfunc::min {*}$places]
                    set right [tcl::mathfunc::max {*}$places]
                    lassign $values value low high
                    lappend lines "\$${quantity}_area_$cell << EOD" [format "%.6g %s %.6g %.6g %s %s" \
                        [expr {($left + $right) / 2.0}] $value $left $right $low $high] EOD
                }
            }
            lappend lines "\$${quantity}_$reference << EOD" {*}$width EOD
        }
    }

    # panels
    lappend lines "set multiplot layout 1,2 title 'Mismatch sigma against size at $corner, $count samples, 95 % intervals'"
    foreach quantity {vm tpd} label {"sigma of vm" "sigma/mean of tpd"} {
        lappend lines "set title '$quantity'" "set ylabel '$label ([dict get $units $quantity])'"
        set plots {}
        set colour 0
        set area_colour [llength $references]
        foreach reference $references {
            incr colour
            set base [dict get $by_key [list $reference $quantity] sigma]
            set multiplier [lindex [dict get $cells $reference] 1]
            set members [lmap {cell owner m length} $series {
                expr {$owner eq $reference && $length eq "-" ? $cell : [continue]}
            }]
            lappend plots "\$${quantity}_$reference using 1:2:3:4 with yerrorbars pt 7 ps 1 lc $colour title '[join $members {, }]'" \
                "[format %.6g $base] * sqrt($multiplier.0 / x) with lines lw 2 lc $colour title '$reference / sqrt(m)'"
            foreach {cell owner m length} $series {
                if {$owner eq $reference && $length ne "-"} {
                    incr area_colour
                    lappend plots "\$${quantity}_area_$cell using 1:2:3:4:5:6 with xyerrorbars pt 5 ps 1 lc $area_colour title '$cell at equal gate area'"
                }
            }
        }
        lappend lines "plot [join $plots {, }]"
    }
    lappend lines "unset multiplot"
    return "[join $lines \n]\n"
}

proc sigma::check_svg {path} {
    spice::check_svg $path sigma
}

# script and SVG into folder; no gnuplot or a bad picture fails
proc sigma::plot {rows series folder} {
    if {[auto_execok gnuplot] eq ""} {
        error "sigma: gnuplot is not installed, so the plot cannot be drawn"
    }
    file mkdir $folder
    set svg [file join $folder sigma.svg]
    set script [file join $folder sigma.gp]
    spice::write_text $script [sigma::plot_script $rows $series $svg.part]
    file delete $svg.part
    if {[catch {exec gnuplot $script 2>@1} output]} {
        error "sigma: gnuplot failed on $script: $output"
    }
    sigma::check_svg $svg.part
    file rename -force $svg.part $svg
    return $svg
}

#------------------------------------------------------------------------
# Entry
#------------------------------------------------------------------------

# The table is written last, so that make runs again after a failed plot.
# A miss is a finding of the study and does not fail it.
proc sigma::run {run folder series count} {
    sigma::check_series $series
    set report [sigma::read_report $run]
    set stats [sigma::read_run $run $series $count]
    set quantiles [sigma::quantiles $count]
    set rows [sigma::compare $stats $series $quantiles]
    set text [sigma::report $report $rows $quantiles]
    sigma::plot $rows $series $folder
    set path [file join $folder sigma.txt]
    spice::write_text $path.check $text
    try {
        sigma::read_table $path.check
    } finally {
        file delete $path.check
    }
    spice::write_text $path $text
    return [lindex [split [string trim $text] \n] end]
}

proc sigma::main {arguments} {
    variable series
    variable samples
    if {[llength $arguments] != 2} {
        error "usage: tclsh char/sigma.tcl RUN_FOLDER OUT_FOLDER"
    }
    lassign $arguments run folder
    puts [sigma::run $run $folder $series $samples]
}

if {[info exists argv0] && [file tail $argv0] eq "sigma.tcl"} {
    if {[catch {sigma::main $argv} problem]} {
        puts stderr "sigma: [regsub {^sigma: } $problem {}]"
        exit 1
    }
}
