#------------------------------------------------------------------------
# mc.tcl  One mismatch sample of a cell
#------------------------------------------------------------------------

# Run as: tclsh bench/mc.tcl CELL, the sign-off bench mc_CELL, once for
# each sample with the SIGNOFF_* variables set.

namespace eval mc {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # driver input ramp, 0 to VDD in 100 ps (0 to 100 %), and transient; s
    variable edge     100e-12
    variable rise_at  0.1e-9
    variable fall_at  2.1e-9
    variable stop     3e-9
    variable step     10e-12

    # transfer curve sweeps, V
    variable coarse_step 0.05
    variable window      0.05
    variable fine_step   0.002

    variable fanout 4
}

source [file join $mc::root cells.tcl]
source [file join $mc::root char logic.tcl]
source [file join $mc::root tech template.tcl]
source [file join $mc::root char spice.tcl]

# shared readers and writers of ngspice files
foreach name {read_text write_text is_number} {
    interp alias {} mc::$name {} spice::$name
}

proc mc::fail {message} {
    puts stderr "mc: $message"
    exit 1
}

proc mc::finite {name text} {
    if {![is_number $text] || [catch {expr {double($text)}} number] || abs($number) > 1e300} {
        error "$name reads '$text', not a finite number"
    }
    return $number
}

#------------------------------------------------------------------------
# ngspice output
#------------------------------------------------------------------------

proc mc::check_log {text} {
    spice::check_log $text
}

proc mc::value {text name} {
    spice::parse_value $text $name
}

# A vm outside the window around the coarse crossing was read from some
# other sweep, as when the fine sweep failed to start.
proc mc::parse_vm {text} {
    variable window
    set coarse [value $text vm_coarse]
    set vm [value $text vm]
    if {abs($vm - $coarse) > $window} {
        error "vm $vm V lies outside the fine sweep about $coarse V"
    }
    return $vm
}

# mean of the two output edges, in ns
proc mc::parse_tpd {text} {
    set total 0.0
    foreach name {delay_rise delay_fall} {
        set delay [value $text $name]
        if {$delay <= 0} {
            error "$name is $delay s, which is no delay"
        }
        set total [expr {$total + $delay}]
    }
    return [expr {$total / 2 * 1e9}]
}

# currents of one probe pair, prefix probe (NMOS) or pprobe (PMOS)
proc mc::parse_currents {text {prefix probe}} {
    return [list [value $text ${prefix}_one] [value $text ${prefix}_two]]
}

# relative difference of the two probe currents
proc mc::mismatch {one two} {
    foreach name {one two} {
        set current [finite "current $name" [set $name]]
        if {$current <= 0} {
            error "current $name is $current A, not a positive current"
        }
        set $name $current
    }
    return [expr {abs($one - $two) / (($one + $two) / 2.0)}]
}

proc mc::sample {seed} {
    if {$seed eq ""} {
        return 0
    }
    if {![regexp {^[0-9]+$} $seed]} {
        error "SIGNOFF_SEED '$seed' is not a sample number"
    }
    return [scan $seed %d]
}

#------------------------------------------------------------------------
# Deck
#------------------------------------------------------------------------

# Deck lines from rows of {name nodes value}, columns lined up; a row
# of one field is a comment that opens a group.
proc mc::columns {rows} {
    set name_width 0
    set node_width 0
    foreach row $rows {
        if {[llength $row] == 3} {
            lassign $row name nodes
            set name_width [expr {max($name_width, [string length $name])}]
            set node_width [expr {max($node_width, [string length $nodes])}]
        }
    }
    set lines {}
    foreach row $rows {
        if {[llength $row] == 1} {
            lappend lines "" [lindex $row 0]
        } else {
            lassign $row name nodes value
            lappend lines [format "%-*s  %-*s  %s" $name_width $name $node_width $nodes $value]
        }
    }
    return $lines
}

# instance row of a cell: A on input, the output on output, the other
# inputs at their side levels and the supplies on their own nodes
proc mc::instance {name cell input output levels} {
    set nodes [lmap port [cells::field $cell ports] {
        if {$port eq "A"} {
            set input
        } elseif {[cells::is_supply $port]} {
            cells::node $port
        } elseif {[cells::role $port] eq "output"} {
            set output
        } else {
            expr {[dict get $levels $port] ? "vdd" : "vss"}
        }
    }]
    return [list $name [join $nodes] $cell]
}

proc mc::deck {cell vdd vnb header netlist sample} {
    variable edge
    variable rise_at
    variable fall_at
    variable stop
    variable step
    variable coarse_step
    variable window
    variable fine_step
    variable fanout

    set inputs [cells::inputs $cell]
    if {"A" ni $inputs} {
        error "$cell has no input A"
    }
    set sides [lindex [logic::side_states [cells::field $cell function] $inputs A] 0]
    if {$sides eq ""} {
        error "the output of $cell never follows A"
    }
    lassign $sides levels sense
    set half [expr {$vdd / 2.0}]

    set ramp [format "pwl(0 0 %g 0 %g %g %g %g %g 0)" $rise_at [expr {$rise_at + $edge}] $vdd \
        $fall_at $vdd [expr {$fall_at + $edge}]]

    set rows [list [list "* supplies"]]
    foreach {node volts} [cells::supply_levels $cell [list vdd $vdd vnb $vnb]] {
        lappend rows [list v$node "$node 0" $volts]
    }
    lappend rows \
        [list "* transfer curve of A"] \
        [list vsweep "dc_a 0" 0] \
        [instance xdc $cell dc_a dc_y $levels] \
        [list "* A driven by INVX1, Y loaded by $fanout A pins"] \
        [list vramp "ramp 0" $ramp] \
        [instance xdrive INVX1 ramp tr_a {}] \
        [instance xdut $cell tr_a tr_y $levels]
    for {set load 0} {$load < $fanout} {incr load} {
        lappend rows [instance xload$load $cell tr_y load$load $levels]
    }
    lappend rows [list "* unit NMOS probes at VGS = VDD, VDS = VDD/2"]
    foreach probe {one two} {
        lappend rows [list vprobe_$probe "drain_$probe 0" $half]
        lappend rows [list xprobe_$probe "drain_$probe vdd 0 vnb" \
            "$template::nmos_device w=${template::nmos_width}u l=${template::nmos_length}u ng=1"]
    }
    lappend rows [list "* unit PMOS probes at VGS = -VDD, VDS = -VDD/2"]
    foreach probe {one two} {
        lappend rows [list vpprobe_$probe "pdrain_$probe 0" $half]
        lappend rows [list xpprobe_$probe "pdrain_$probe 0 vdd vdd" \
            "$template::pmos_device w=${template::pmos_width}u l=${template::pmos_length}u ng=1"]
    }
    set lines [columns $rows]

    # output edges and the input edges that cause them
    if {$sense eq "negative"} {
        set causes {rise fall fall rise}
    } else {
        set causes {rise rise fall fall}
    }
    # An inverting cell switches where its output meets its input. A
    # buffer's output meets its input near both rails as well, so its
    # threshold is taken where the output crosses half the supply.
    set crossing [expr {$sense eq "negative" ? "v(dc_a)" : $half}]

    set measures {}
    foreach {output input} $causes {
        lappend measures "meas tran delay_$output trig v(tr_a) val=$half $input=1 targ v(tr_y) val=$half $output=1"
    }

    return [join [list \
        "* $cell mismatch sample $sample, input A" \
        ".include $header" \
        ".include $netlist" \
        {*}$lines \
        "" \
        ".control" \
        "set num_threads=1" \
        "op" \
        "let probe_one = -i(vprobe_one)" \
        "let probe_two = -i(vprobe_two)" \
        "let pprobe_one = i(vpprobe_one)" \
        "let pprobe_two = i(vpprobe_two)" \
        "print probe_one probe_two pprobe_one pprobe_two" \
        "dc vsweep 0 $vdd $coarse_step" \
        "meas dc vm_coarse when v(dc_y)=$crossing" \
        "let window_low = vm_coarse - $window" \
        "let window_high = vm_coarse + $window" \
        "dc vsweep \$&window_low \$&window_high $fine_step" \
        "meas dc vm when v(dc_y)=$crossing" \
        "tran $step $stop 0 $step" \
        {*}$measures \
        "quit" \
        ".endc" \
        ".end"] \n]\n
}

#------------------------------------------------------------------------
# Run
#------------------------------------------------------------------------

proc mc::setting {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set"
    }
    return $env($name)
}

proc mc::run {cell} {
    global env
    set header  [setting SIGNOFF_HEADER]
    set netlist [setting SIGNOFF_NETLIST]
    set folder  [setting SIGNOFF_DIR]
    set vdd     [finite SIGNOFF_VDD [setting SIGNOFF_VDD]]
    set vnb     [finite SIGNOFF_VNB [setting SIGNOFF_VNB]]
    set sample  [sample [expr {[info exists env(SIGNOFF_SEED)] ? $env(SIGNOFF_SEED) : ""}]]
    foreach path [list $header $netlist] {
        if {![file readable $path]} {
            error "$path is missing"
        }
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }

    file mkdir $folder
    write_text [file join $folder mc.sp] [deck $cell $vdd $vnb $header $netlist $sample]

    # ngspice writes into mc.log alone: signoff reads every 'name = number'
    # line of this command's output as a figure.
    set env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec ngspice -b mc.sp >& mc.log} problem]
    } finally {
        cd $here
    }
    set log [file join $folder mc.log]
    set text [expr {[file exists $log] ? [read_text $log] : ""}]
    if {$status} {
        error "ngspice failed ($problem); see $log"
    }
    if {[catch {check_log $text} problem]} {
        error "$problem; see $log"
    }

    if {[catch {
        set vm       [parse_vm $text]
        set tpd      [parse_tpd $text]
        set mismatch [mismatch {*}[parse_currents $text]]
        set pmos [mismatch {*}[parse_currents $text pprobe]]
    } problem]} {
        error "$problem; see $log"
    }
    puts [format "vm = %.6f" $vm]
    puts [format "tpd = %.6f" $tpd]
    puts [format "mismatch = %.6g" $mismatch]
    puts [format "pmos_mismatch = %.6g" $pmos]
    puts "sample = $sample"
}

if {[info exists argv0] && [file tail $argv0] eq "mc.tcl"} {
    if {[llength $argv] != 1} {
        mc::fail "usage: tclsh bench/mc.tcl CELL"
    }
    if {[catch {mc::run [lindex $argv 0]} problem]} {
        mc::fail $problem
    }
}
