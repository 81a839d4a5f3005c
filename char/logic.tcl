#------------------------------------------------------------------------
# logic.tcl  Cell functions, side states and timing senses
#------------------------------------------------------------------------

namespace eval logic {}

# Liberty function to a Tcl expression over the array `value`. Liberty's
# precedence (!, ^, &, |) is Tcl's for !, ^, && and ||.
proc logic::expression {function inputs} {
    if {![regexp {^[A-Za-z0-9_!&|^() ]+$} $function]} {
        error "logic: function '$function' holds a character outside names, !, &, |, ^ and parentheses"
    }
    set text [string map {& && | ||} $function]
    foreach name [lsort -unique [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $function]] {
        if {$name ni $inputs} {
            error "logic: function '$function' names '$name', which is not an input"
        }
    }
    return [regsub -all {([A-Za-z_][A-Za-z0-9_]*)} $text {$value(\1)}]
}

proc logic::evaluate {function inputs levels} {
    if {$function in {0 1}} {
        return $function
    }
    array set value $levels
    set text [logic::expression $function $inputs]
    return [expr "($text) ? 1 : 0"]
}

# every assignment of the inputs, as {name level ...}
proc logic::states {inputs} {
    set count [llength $inputs]
    set found {}
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set levels {}
        for {set bit 0} {$bit < $count} {incr bit} {
            lappend levels [lindex $inputs $bit] [expr {($code >> ($count - 1 - $bit)) & 1}]
        }
        lappend found $levels
    }
    return $found
}

# Side states of the other inputs in which the output follows `pin`,
# as {levels sense} with sense positive or negative.
proc logic::side_states {function inputs pin} {
    set others [lsearch -all -inline -not -exact $inputs $pin]
    set found {}
    foreach levels [logic::states $others] {
        set low  [logic::evaluate $function $inputs [concat $levels [list $pin 0]]]
        set high [logic::evaluate $function $inputs [concat $levels [list $pin 1]]]
        if {$low != $high} {
            lappend found [list $levels [expr {$high ? "positive" : "negative"}]]
        }
    }
    return $found
}

proc logic::sense {function inputs pin} {
    set senses [lsort -unique [lmap entry [logic::side_states $function $inputs $pin] {lindex $entry 1}]]
    switch -- [join $senses ,] {
        positive { return positive_unate }
        negative { return negative_unate }
        ""       { error "logic: the output never follows $pin" }
        default  { return non_unate }
    }
}

# Liberty `when` text of a set of levels
proc logic::when {levels} {
    set terms {}
    foreach {name level} $levels {
        lappend terms [expr {$level ? $name : "!$name"}]
    }
    return [join $terms " & "]
}
