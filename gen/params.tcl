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

# Each failure names the parameter and its range, and nothing is drawn.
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
    foreach {key value} $options {
        if {![dict exists $result $key]} {
            error "$key: unknown parameter; allowed: [join [dict keys $result] {, }]"
        }
        dict set result $key $value
    }

    set kit [dict get $result kit]
    if {$kit ne $template::kit} {
        error "kit: '$kit' is not supported; allowed: $template::kit"
    }
    set drive [dict get $result drive]
    if {![params::is_count $drive]} {
        error "drive: '$drive' is not a finger count; allowed: an integer of 1 or more"
    }
    foreach {key lmin} [list nmos_l $template::nmos_lmin pmos_l $template::pmos_lmin] {
        set length [dict get $result $key]
        if {![params::is_length $length]} {
            error "$key: '$length' is not a length in um; allowed: $lmin um or more"
        }
        if {$length < $lmin - 1e-9} {
            error "$key: '$length' is under the layout-rule minimum; allowed: $lmin um or more"
        }
    }
    set multiplier [dict get $result multiplier]
    if {![params::is_count $multiplier]} {
        error "multiplier: '$multiplier' is not a positive integer; allowed: 1, 2, 3 and up"
    }
    return $result
}

# Cells drawn shorter than the 3.3 V condition of the process specification.
proc params::outside_condition {options} {
    return [expr {[dict get $options nmos_l] < $template::nmos_length - 1e-9
                  || [dict get $options pmos_l] < $template::pmos_length - 1e-9}]
}
