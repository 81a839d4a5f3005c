#------------------------------------------------------------------------
# vtc.tcl  Noise margins from a cell's DC transfer curves
#------------------------------------------------------------------------

# Run as: tclsh bench/vtc.tcl CELL, as the signoff bench vtc_CELL

namespace eval vtc {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable step   0.001
    variable window 0.005
    variable wobble 0.001
    variable fewest 20
}

source [file join $vtc::root cells.tcl]
source [file join $vtc::root char logic.tcl]

# Tcl takes nan and inf as doubles; ngspice writes them for a failed point.
proc vtc::finite {text} {
    return [expr {[string is double -strict $text]
        && [string tolower [string trimleft $text +-]] ni {nan inf infinity}
        && abs(double($text)) < 1e30}]
}

proc vtc::fail {message} {
    puts stderr "vtc: $message"
    exit 1
}

#------------------------------------------------------------------------
# Curve files
#------------------------------------------------------------------------

# {xs ys} of a wrdata file of one vector. With from and to, the sweep
# must start and end there to within half a step, so that a file cut
# short at a line end is refused as well.
proc vtc::read_curve {path {from {}} {to {}}} {
    variable fewest
    if {![file readable $path]} {
        error "$path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set xs {}
    set ys {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != 2} {
            error "$path line $number holds [llength $fields] [expr {[llength $fields] == 1 ? "field" : "fields"}], not 2"
        }
        foreach field $fields {
            if {![vtc::finite $field]} {
                error "$path line $number holds '$field', which is no number"
            }
        }
        lassign $fields x y
        if {[llength $xs] > 0 && $x <= [lindex $xs end]} {
            error "$path line $number: the input steps from [lindex $xs end] to $x, not upward"
        }
        lappend xs [expr {double($x)}]
        lappend ys [expr {double($y)}]
    }
    if {[llength $xs] < $fewest} {
        error "$path holds [llength $xs] points, fewer than $fewest"
    }
    if {$from ne "" && $to ne ""} {
        set half [expr {([lindex $xs end] - [lindex $xs 0]) / ([llength $xs] - 1) / 2.0}]
        if {abs([lindex $xs 0] - $from) > $half || abs([lindex $xs end] - $to) > $half} {
            error [format "%s sweeps %.4g to %.4g V, not %.4g to %.4g V; it is cut short" \
                $path [lindex $xs 0] [lindex $xs end] $from $to]
        }
    }
    return [list $xs $ys]
}

#------------------------------------------------------------------------
# Figures of one curve
#------------------------------------------------------------------------

# falling or rising. A move against that direction larger than wobble
# is a bump in the curve; smaller ones are solver noise on the rails.
proc vtc::direction {xs ys} {
    variable wobble
    if {abs([lindex $ys end] - [lindex $ys 0]) <= $wobble} {
        error "the output does not switch: Vout ends within [expr {$wobble * 1e3}] mV of where it starts"
    }
    set sense [expr {[lindex $ys end] < [lindex $ys 0] ? "falling" : "rising"}]
    set sign  [expr {$sense eq "falling" ? -1 : 1}]
    set extreme [lindex $ys 0]
    foreach x $xs y $ys {
        set against [expr {($extreme - $y) * $sign}]
        if {$against > $wobble} {
            error [format "the curve is not monotonic: Vout turns back by %.1f mV at Vin = %.4f V on a %s curve" \
                [expr {$against * 1e3}] $x $sense]
        }
        if {($y - $extreme) * $sign > 0} {
            set extreme $y
        }
    }
    return $sense
}

# dVout/dVin at each sample, from a straight-line fit over window volts
# either side, so that the steps of the sweep do not show in the slope
proc vtc::slopes {xs ys} {
    variable window
    set count [llength $xs]
    set pitch [expr {([lindex $xs end] - [lindex $xs 0]) / ($count - 1)}]
    set reach [expr {max(1, int(round($window / $pitch)))}]
    set found {}
    for {set index 0} {$index < $count} {incr index} {
        set first [expr {max(0, $index - $reach)}]
        set last  [expr {min($count - 1, $index + $reach)}]
        set points [expr {$last - $first + 1}]
        set sum_x 0.0
        set sum_y 0.0
        for {set at $first} {$at <= $last} {incr at} {
            set sum_x [expr {$sum_x + [lindex $xs $at]}]
            set sum_y [expr {$sum_y + [lindex $ys $at]}]
        }
        set mean_x [expr {$sum_x / $points}]
        set mean_y [expr {$sum_y / $points}]
        set upper 0.0
        set lower 0.0
        for {set at $first} {$at <= $last} {incr at} {
            set dx [expr {[lindex $xs $at] - $mean_x}]
            set upper [expr {$upper + $dx * ([lindex $ys $at] - $mean_y)}]
            set lower [expr {$lower + $dx * $dx}]
        }
        lappend found [expr {$upper / $lower}]
    }
    return $found
}

# Input voltages where values crosses zero upward (way up) or downward
# (way down), interpolated between samples
proc vtc::crossings {xs values way} {
    set found {}
    set sign [expr {$way eq "up" ? 1 : -1}]
    for {set index 0} {$index < [llength $xs] - 1} {incr index} {
        set here [expr {[lindex $values $index] * $sign}]
        set next [expr {[lindex $values [expr {$index + 1}]] * $sign}]
        if {$here < 0 && $next >= 0} {
            set x0 [lindex $xs $index]
            set x1 [lindex $xs [expr {$index + 1}]]
            lappend found [expr {$x0 + ($x1 - $x0) * $here / ($here - $next)}]
        }
    }
    return $found
}

# Vout at an input voltage inside the sweep, interpolated
proc vtc::at {xs ys x} {
    set low 0
    set high [expr {[llength $xs] - 1}]
    if {$x < [lindex $xs $low] || $x > [lindex $xs $high]} {
        error "Vin = $x V lies outside the sweep"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $xs $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set x0 [lindex $xs $low]
    set x1 [lindex $xs $high]
    set y0 [lindex $ys $low]
    set y1 [lindex $ys $high]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# vm, vil, vih, voh, vol, nml, nmh and sense of one curve. On a rising
# (positive-unate) curve the unity-gain points are those of slope +1, and
# a low input gives vol.
proc vtc::figures {xs ys} {
    set sense [vtc::direction $xs $ys]
    set sign  [expr {$sense eq "falling" ? -1 : 1}]
    set unity [expr {$sign > 0 ? "+1" : "-1"}]

    set above [lmap slope [vtc::slopes $xs $ys] {expr {$slope * $sign - 1.0}}]
    set entries [vtc::crossings $xs $above up]
    set exits   [vtc::crossings $xs $above down]
    if {[llength $entries] == 0 && [llength $exits] == 0} {
        error "the slope never reaches $unity"
    }
    if {[llength $entries] == 0 || [llength $exits] == 0
            || [lindex $exits end] <= [lindex $entries 0]} {
        error "the slope crosses $unity only once"
    }
    set vil [lindex $entries 0]
    set vih [lindex $exits end]

    set apart [lmap x $xs y $ys {expr {($y - $x) * $sign}}]
    set meets [vtc::crossings $xs $apart up]
    if {[llength $meets] == 0} {
        error "the curve never crosses Vout = Vin"
    }
    set vm [lindex $meets 0]

    set low_out  [vtc::at $xs $ys $vil]
    set high_out [vtc::at $xs $ys $vih]
    if {$sense eq "falling"} {
        set voh $low_out
        set vol $high_out
    } else {
        set vol $low_out
        set voh $high_out
    }
    return [dict create vm $vm vil $vil vih $vih voh $voh vol $vol \
        nml [expr {$vil - $vol}] nmh [expr {$voh - $vih}] sense $sense]
}

#------------------------------------------------------------------------
# Worst curve and report
#------------------------------------------------------------------------

proc vtc::margin {figures} {
    return [expr {min([dict get $figures nml], [dict get $figures nmh])}]
}

# Index of the figures with the smallest margin; the first of equals
proc vtc::worst {list} {
    if {[llength $list] == 0} {
        error "no curve to choose from"
    }
    set chosen 0
    set index 0
    foreach figures $list {
        if {[vtc::margin $figures] < [vtc::margin [lindex $list $chosen]]} {
            set chosen $index
        }
        incr index
    }
    return $chosen
}

# Lines of `name = number` for signoff. inputs run in the cell's input
# order, and curves holds one list per input, with the figures of each
# of its side states. nml and nmh are each the lowest of any curve, so
# that either row sees its own worst input. vm to vol and worst_input
# belong to the curve of the smallest margin, and vm of each input to
# its own. Values go out as Tcl's shortest exact form of the double,
# with no rounding or clipping.
proc vtc::report {inputs curves} {
    if {[llength $inputs] != [llength $curves] || [llength $inputs] == 0} {
        error "[llength $inputs] inputs and [llength $curves] sets of curves"
    }
    set chosen [lmap list $curves {lindex $list [vtc::worst $list]}]
    set index [vtc::worst $chosen]
    set worst [lindex $chosen $index]

    set lines {}
    foreach name {vm vil vih voh vol} {
        lappend lines "$name = [expr {double([dict get $worst $name])}]"
    }
    foreach name {nml nmh} {
        lappend lines "$name = [expr {double([vtc::lowest [concat {*}$curves] $name])}]"
    }
    lappend lines "worst_input = $index"
    foreach input $inputs list $curves entry $chosen {
        foreach name {nml nmh} {
            lappend lines "${name}_$input = [expr {double([vtc::lowest $list $name])}]"
        }
        lappend lines "vm_$input = [expr {double([dict get $entry vm])}]"
    }
    return $lines
}

proc vtc::lowest {list name} {
    return [tcl::mathfunc::min {*}[lmap figures $list {dict get $figures $name}]]
}

#------------------------------------------------------------------------
# Deck and ngspice run
#------------------------------------------------------------------------

# Port names of CELL in the netlist, continuation lines included
proc vtc::subckt_ports {netlist cell} {
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    set text [regsub -all {\n\+} $text " "]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt]
                && [string equal -nocase [lindex $words 1] $cell]} {
            return [lsearch -all -inline -not -regexp [lrange $words 2 end] =]
        }
    }
    error "$netlist holds no .subckt $cell"
}

# One curve per input and side state: {input levels sense file}
proc vtc::curves {cell} {
    set function [cells::field $cell function]
    set inputs [cells::inputs $cell]
    if {$function eq "" || [llength $inputs] == 0} {
        error "$cell has no logic input to sweep"
    }
    set found {}
    foreach input $inputs {
        set count 0
        foreach entry [logic::side_states $function $inputs $input] {
            lassign $entry levels sense
            lappend found [list $input $levels $sense vtc_${input}_[incr count].txt]
        }
        if {$count == 0} {
            error "the output of $cell never follows $input"
        }
    }
    return $found
}

proc vtc::deck {cell ports header netlist vdd vnb curves} {
    variable step
    set inputs [cells::inputs $cell]
    set nodes {}
    foreach port $ports {
        set upper [string toupper $port]
        if {$upper ni [cells::field $cell ports]} {
            error "$cell has a port $port that the bench cannot drive"
        } elseif {$upper in $inputs} {
            lappend nodes in_[string tolower $port]
        } elseif {[cells::is_supply $upper]} {
            lappend nodes [cells::node $upper]
        } else {
            lappend nodes out
        }
    }
    set outputs [cells::outputs $cell]
    if {[llength $outputs] != 1} {
        error "$cell has [llength $outputs] outputs; the bench sweeps a cell with one"
    }
    foreach needed [concat $inputs $outputs] {
        if {$needed ni [lmap port $ports {string toupper $port}]} {
            error "the .subckt $cell has no port $needed"
        }
    }

    set lines [list "* vtc $cell" ".include \"$header\"" ".include \"$netlist\""]
    foreach {node volts} [cells::supply_levels $cell [list vdd $vdd vnb $vnb]] {
        lappend lines "v$node $node 0 $volts"
    }
    foreach input $inputs {
        lappend lines "vin_[string tolower $input] in_[string tolower $input] 0 0"
    }
    lappend lines "xdut [join $nodes] $cell" ".control" "set num_threads=1" "set wr_singlescale"
    foreach curve $curves {
        lassign $curve input levels sense file
        foreach {name level} $levels {
            lappend lines "alter vin_[string tolower $name] dc = [expr {$level ? $vdd : 0}]"
        }
        lappend lines "dc vin_[string tolower $input] 0 $vdd $step" "wrdata $file v(out)"
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# Lines of an ngspice log that void its results. The first point of a DC
# sweep that only the transient fallback solved is no DC point either.
proc vtc::log_errors {text} {
    set pattern {^\s*(Error|ERROR|Fatal|FATAL)\y|error:|simulation\(s\) aborted|Timestep too small|iteration limit|no such command|Unable to open|Undefined parameter|is not a valid|Too (few|many) parameters|could not find|nknown subckt|source stepping failed|Transient op\y}
    return [lsearch -all -inline -regexp [split $text \n] $pattern]
}

proc vtc::setting {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set; the bench runs under signoff sim or signoff run"
    }
    return $env($name)
}

proc vtc::volts {name value} {
    if {![vtc::finite $value]} {
        error "$name is '$value', which is no voltage"
    }
    return [expr {double($value)}]
}

# VNB from the corner, else from the header's own parameter
proc vtc::tub_bias {header} {
    global env
    if {[info exists env(SIGNOFF_VNB)] && $env(SIGNOFF_VNB) ne ""} {
        return [vtc::volts SIGNOFF_VNB $env(SIGNOFF_VNB)]
    }
    set channel [open $header]
    set text [read $channel]
    close $channel
    if {![regexp -line -nocase {^\s*\.param\s+vnb\s*=\s*(\S+)\s*$} $text -> vnb]} {
        error "neither SIGNOFF_VNB nor a .param vnb in $header gives the tub bias"
    }
    return [vtc::volts "vnb in $header" $vnb]
}

proc vtc::run {cell} {
    global env
    set header  [file normalize [vtc::setting SIGNOFF_HEADER]]
    set netlist [file normalize [vtc::setting SIGNOFF_NETLIST]]
    set folder  [file normalize [vtc::setting SIGNOFF_DIR]]
    set vdd [vtc::volts SIGNOFF_VDD [vtc::setting SIGNOFF_VDD]]
    if {$vdd <= 0} {
        error "SIGNOFF_VDD is $vdd V; the sweep needs a positive supply"
    }
    foreach path [list $header $netlist] {
        if {![file readable $path]} {
            error "$path is missing"
        }
    }

    set vnb [vtc::tub_bias $header]
    set curves [vtc::curves $cell]
    set ports [vtc::subckt_ports $netlist $cell]
    file mkdir $folder
    set channel [open [file join $folder vtc.sp] w]
    puts -nonewline $channel [vtc::deck $cell $ports $header $netlist $vdd $vnb $curves]
    close $channel

    # Run alone (not under signoff), ngspice needs the kit's start-up file here.
    if {![info exists env(SPICE_USERINIT_DIR)] && ![file exists [file join $folder .spiceinit]]} {
        if {![info exists env(PDK_ROOT)]} {
            error "PDK_ROOT is not set, so the kit's .spiceinit cannot be found"
        }
        file copy [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] [file join $folder .spiceinit]
    }
    set env(PDK) ihp-sg13g2
    set env(OMP_NUM_THREADS) 1
    foreach curve $curves {
        file delete [file join $folder [lindex $curve 3]]
    }
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b vtc.sp > vtc.log 2>@1} problem]
    cd $here
    set channel [open [file join $folder vtc.log]]
    set text [read $channel]
    close $channel
    set errors [vtc::log_errors $text]
    if {$status || [llength $errors] > 0} {
        set first [expr {[llength $errors] ? [string trim [lindex $errors 0]] : $problem}]
        error "ngspice failed: $first; see [file join $folder vtc.log]"
    }

    # figures of every curve, then the worst side state of each input
    set table [list [format "%-6s %-14s %-9s %-8s %-8s %-8s %-8s %-8s %-8s %s" \
        input side sense vm vil vih voh vol nml nmh]]
    set inputs [cells::inputs $cell]
    array set kept {}
    foreach curve $curves {
        lassign $curve input levels sense file
        set side [expr {[llength $levels] ? [join [lmap {name level} $levels {string cat $name = $level}] ,] : "-"}]
        try {
            lassign [vtc::read_curve [file join $folder $file] 0.0 $vdd] xs ys
            set figures [vtc::figures $xs $ys]
        } on error message {
            error "$cell input $input, side $side: $message"
        }
        set expected [expr {$sense eq "negative" ? "falling" : "rising"}]
        if {[dict get $figures sense] ne $expected} {
            error "$cell input $input, side $side: the curve is [dict get $figures sense], but the function makes it $expected"
        }
        lappend table [format "%-6s %-14s %-9s %-8.4f %-8.4f %-8.4f %-8.4f %-8.4f %-8.4f %.4f" \
            $input $side $sense {*}[lmap name {vm vil vih voh vol nml nmh} {dict get $figures $name}]]
        lappend kept($input) $figures
    }
    set channel [open [file join $folder vtc.txt] w]
    puts $channel [join $table \n]
    close $channel

    return [vtc::report $inputs [lmap input $inputs {set kept($input)}]]
}

if {[info exists argv0] && [file tail $argv0] eq "vtc.tcl"} {
    if {[llength $argv] != 1} {
        vtc::fail "usage: tclsh bench/vtc.tcl CELL"
    }
    if {[catch {vtc::run [lindex $argv 0]} lines]} {
        vtc::fail $lines
    }
    puts [join $lines \n]
}
