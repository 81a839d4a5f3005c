#------------------------------------------------------------------------
# aoi21.tcl  AOI21 with mixed series stacks
#------------------------------------------------------------------------

# NMOS  Y | A | n1 | B | VSS | A | n2 | B | Y | C | VSS | C | Y   (n1, n2 uncontacted)
# PMOS  p | A | VDD | B | p | A | VDD | B | p | C | Y | C | p | C | Y
# Lane 1 carries A, lane 2 B and the C pad, lane 3 the output. The PMOS
# node p joins on a Metal2 bar across its band, as no lane is left.

# A is the upper device of one NMOS stack and B of the other. With A on
# top of both, input A missed NMH at ss_rbb and input B missed NML at the
# fbb corners and fs, and no pull-up size held both. The second C
# pull-down and third C pull-up fingers keep input C inside both margins.

# The finger factor f (drive times multiplier) draws the pattern f times,
# every other copy mirrored so that neighbours share an end column, with
# the C fingers of a pair side by side on one poly bar. With two copies or
# more, lane 1 runs from the first A gate to the last, so the NMOS outputs
# after the first stop at their contacts and join on a Metal2 bar. The C
# pads cut lane 2 into pieces of B, which join on a bar of their own, as
# do the C pads from three copies on. Between two tub ties this reaches
# f 1 up to a longer gate of 0.90 um. Two copies are 13.00 um wide at the
# shortest gates, so the build refuses f 2 to 4.

# {inputs nmos pmos} of f copies: the input of each gate, and the net of
# each column in either band ("" where a band has no diffusion, n for an
# uncontacted series node)
proc recipe::aoi21_pattern {copies} {
    set count [expr {7 * $copies}]
    set inputs [lrepeat $count ""]
    set nmos [lrepeat [expr {$count + 1}] ""]
    set pmos [lrepeat [expr {$count + 1}] ""]
    for {set copy 0} {$copy < $copies} {incr copy} {
        set base [expr {7 * $copy}]
        set mirrored [expr {$copy % 2}]
        foreach input {A B A B C C C} local {0 1 2 3 4 5 6} {
            lset inputs [expr {$mirrored ? $base + 6 - $local : $base + $local}] $input
        }
        foreach lower {Y n VSS n Y VSS Y ""} upper {p VDD p VDD p Y p Y} local {0 1 2 3 4 5 6 7} {
            set column [expr {$mirrored ? $base + 7 - $local : $base + $local}]
            if {$lower ne ""} {
                lset nmos $column $lower
            }
            lset pmos $column $upper
        }
    }
    return [list $inputs $nmos $pmos]
}

proc recipe::aoi21 {cell options} {
    set copies [recipe::copies $options]
    set count [expr {7 * $copies}]
    lassign [recipe::grid $count $options] width columns gates
    lassign [recipe::aoi21_pattern $copies] inputs nmos pmos

    # gates of each input, and those over the NMOS band
    foreach input {A B C} {
        set on($input) [lsearch -all -exact $inputs $input]
    }
    set lower {}
    for {set index 0} {$index < $count} {incr index} {
        if {[lindex $nmos $index] ne "" && [lindex $nmos [expr {$index + 1}]] ne ""} {
            lappend lower $index
        }
    }

    row::frame $width
    row::pmos_implant $width
    set series [lsearch -all -exact $nmos n]
    foreach run [recipe::runs $lower] {
        lassign $run first last
        set inside {}
        foreach column $series {
            if {$column > $first && $column <= $last} {
                lappend inside $column
            }
        }
        recipe::band nmos $columns $first [expr {$last + 1}] $options $inside
    }
    recipe::band pmos $columns 0 $count $options

    # B pieces on lane 2 end where C fingers stand between
    set pieces {}
    foreach index $on(B) {
        if {[llength $pieces] && "C" ni [lrange $inputs [lindex $pieces end end] $index]} {
            lset pieces end end $index
        } else {
            lappend pieces [list $index $index]
        }
    }

    # gates
    set bridge [recipe::bridge $options]
    foreach index $lower {
        route::gate_poly [lindex $gates $index] $template::nmos_top $template::pmos_bottom $bridge
    }
    set pads {}
    foreach run [recipe::runs $on(C)] {
        lassign $run first last
        route::gate_bar top [lindex $gates $first] [lindex $gates $last] $bridge
        route::gate_contact [lindex $gates $first] 2
        lappend pads [expr {[lindex $gates $first] + $template::pad_shift}]
    }
    foreach index $on(A) {
        route::gate_contact [lindex $gates $index] 1
    }
    foreach index $on(B) {
        route::gate_contact [lindex $gates $index] 2
    }
    route::lane 1 [lindex $gates [lindex $on(A) 0]] [lindex $gates [lindex $on(A) end]] A
    set middles {}
    foreach piece $pieces {
        lassign $piece first last
        route::lane 2 [lindex $gates $first] [lindex $gates $last] B
        lappend middles [expr {([lindex $gates $first] + [lindex $gates $last]) / 2.0}]
    }
    foreach x $pads {
        route::pad 2 $x C
    }

    # rails
    foreach column [lsearch -all -exact $nmos VSS] {
        recipe::to_vss [lindex $columns $column]
    }
    foreach column [lsearch -all -exact $pmos VDD] {
        recipe::to_vdd [lindex $columns $column]
    }

    # Output. One copy takes every NMOS output column up through the gaps
    # in its lanes; more copies take only the first.
    set outputs [lsearch -all -exact $nmos Y]
    set rising [expr {$copies == 1 ? $outputs : [lrange $outputs 0 0]}]
    foreach column $rising {
        recipe::nmos_up [lindex $columns $column] 3 Y
    }
    set falling [lsearch -all -exact $pmos Y]
    foreach column $falling {
        recipe::pmos_down [lindex $columns $column] 3 Y
    }
    set right [expr {max([lindex $rising end], [lindex $falling end])}]
    route::lane 3 [lindex $columns 0] [lindex $columns $right] Y

    # PMOS node p on Metal2
    set nodes {}
    foreach column [lsearch -all -exact $pmos p] {
        lappend nodes [lindex $columns $column]
    }
    recipe::metal2_bar $nodes [expr {($template::pmos_bottom + $template::pmos_top) / 2.0}]

    # joins of a pattern drawn more than once
    if {$copies > 1} {
        set xs {}
        foreach column $outputs {
            if {$column ni $rising} {
                recipe::nmos_column [lindex $columns $column]
            }
            lappend xs [lindex $columns $column]
        }
        recipe::metal2_bar $xs $template::output_bar
    }
    if {[llength $middles] > 1} {
        recipe::lane_join 2 $middles $template::lower_bar
    }
    if {[llength $pads] > 1} {
        recipe::lane_join 2 $pads $template::upper_bar
    }

    route::pin VNB pwell 0 $template::tub_bottom $width $template::tub_top
    return $width
}
