#------------------------------------------------------------------------
# params.tcl  Build parameters and their allowed ranges
#------------------------------------------------------------------------

namespace eval params {}

proc params::is_count {value} {
    return [regexp {^[1-9][0-9]*$} $value]
}

# a plain decimal in um; NaN and Inf would compare false against any limit
proc params::is_length {value} {
    return [regexp {^([0-9]+(\.[0-9]*)?|\.[0-9]+)$} $value]
}

proc params::length_range {low high} {
    return [format "%.2f to %.2f um in steps of %.2f um" $low $high $template::length_step]
}

proc params::count_range {high} {
    return [expr {$high == 1 ? "1" : "1 to $high"}]
}

# Each failure names the parameter and its range, and nothing is drawn.
# Recipes that draw less than this narrow it themselves.
proc params::check {cell options} {
    set known [cells::names]
    if {$cell ni $known} {
        error "cell: '$cell' is not in the cell list; allowed: [join $known {, }]"
    }
    set result [dict create \
        kit        $template::kit \
        drive      [cells::field $cell drive] \
        nmos_l     $template::nmos_length \
        pmos_l     $template::pmos_length \
        multiplier 1]
    foreach {key value} [concat [cells::options $cell] $options] {
        if {![dict exists $result $key]} {
            error "$key: unknown parameter; allowed: [join [dict keys $result] {, }]"
        }
        dict set result $key $value
    }

    # kit
    set kit [dict get $result kit]
    if {$kit ne $template::kit} {
        error "kit: '$kit' is not supported; allowed: $template::kit"
    }

    # fingers
    set most $template::finger_max
    set drive [dict get $result drive]
    if {![params::is_count $drive]} {
        error "drive: '$drive' is not a finger count; allowed: [params::count_range $most]"
    }
    if {$drive > $most} {
        error "drive: '$drive' makes more than $most fingers; allowed: [params::count_range $most]"
    }

    # gate lengths
    foreach {key lmin lmax} [list \
            nmos_l $template::nmos_lmin $template::nmos_lmax \
            pmos_l $template::pmos_lmin $template::pmos_lmax] {
        set length [dict get $result $key]
        set range [params::length_range $lmin $lmax]
        if {![params::is_length $length]} {
            error "$key: '$length' is not a length in um; allowed: $range"
        }
        if {$length < $lmin - 1e-9} {
            error "$key: '$length' is under the layout-rule minimum; allowed: $range"
        }
        if {$length > $lmax + 1e-9} {
            error "$key: '$length' is over the longest gate drawn; allowed: $range"
        }
        set steps [expr {$length / $template::length_step}]
        if {abs($steps - round($steps)) > 1e-6} {
            error "$key: '$length' is off the [format %.2f $template::length_step] um step; allowed: $range"
        }
    }

    # multiplier, within the fingers that the drive leaves
    set multiplier [dict get $result multiplier]
    set room [expr {$most / $drive}]
    if {![params::is_count $multiplier]} {
        error "multiplier: '$multiplier' is not a positive integer; allowed: [params::count_range $room] at drive $drive"
    }
    if {$drive * $multiplier > $most} {
        error "multiplier: '$multiplier' at drive $drive makes [expr {$drive * $multiplier}] fingers, over $most; allowed: [params::count_range $room] at drive $drive"
    }
    return $result
}

#------------------------------------------------------------------------
# 3.3 V condition
#------------------------------------------------------------------------

# Cells drawn shorter than the 3.3 V condition of the process specification.
proc params::outside_condition {options} {
    return [expr {[dict get $options nmos_l] < $template::nmos_length - 1e-9
                  || [dict get $options pmos_l] < $template::pmos_length - 1e-9}]
}

# note that the layout, LEF and Liberty of such a cell carry, else empty
proc params::condition_note {options} {
    if {![params::outside_condition $options]} {
        return ""
    }
    return [format "drawn below L %.2f/%.2f um" $template::nmos_length $template::pmos_length]
}

# condition note of a listed cell at its release parameters
proc params::cell_note {cell} {
    return [params::condition_note [params::check $cell {}]]
}

# A built cell outside the condition is drawn and characterised, but it
# is no release cell, so the sign-off configuration leaves it out.
proc params::release_cells {} {
    return [lmap cell [cells::names yes] {
        expr {[params::cell_note $cell] eq "" ? $cell : [continue]}
    }]
}
