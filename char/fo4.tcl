#------------------------------------------------------------------------
# fo4.tcl  Fanout-of-4 delay of INVX1 beside the kit's inverter
#------------------------------------------------------------------------

# Run as: tclsh char/fo4.tcl OUT_FOLDER
# One ngspice run holds both chains: INVX1 from its extracted netlist at
# the tt corner's supply, and the kit's sg13g2_inv_1 from its own SPICE
# netlist at 1.2 V. Each stage drives four copies of its own cell.

namespace eval fo4 {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable kit_volts 1.2
    variable edge 100e-12
}

source [file join $fo4::root char corners.tcl]

proc fo4::fail {message} {
    puts stderr "fo4: $message"
    exit 1
}

# A chain of fanout-of-four stages: a drives b (with three more loads
# on b), b drives c, the measured stage, whose four loads each drive four.
proc fo4::chain {prefix cell ports supply} {
    set stages [list ${prefix}a ${prefix}b]
    foreach copy {0 1 2} {
        lappend stages ${prefix}b ${prefix}x$copy
    }
    lappend stages ${prefix}b ${prefix}c
    foreach load {0 1 2 3} {
        lappend stages ${prefix}c ${prefix}d$load
        foreach copy {0 1 2 3} {
            lappend stages ${prefix}d$load ${prefix}e$load$copy
        }
    }
    set lines {}
    set count 0
    foreach {input output} $stages {
        set nodes [lmap port $ports {
            switch -- $port {
                A       { set input }
                Y       { set output }
                VDD     { set supply }
                default { expr 0 }
            }
        }]
        lappend lines "x${prefix}[incr count] $nodes $cell"
    }
    return $lines
}

proc fo4::measure {prefix volts} {
    set half [expr {$volts / 2.0}]
    return [list \
        "meas tran ${prefix}_fall trig v(${prefix}b) val=$half rise=1 targ v(${prefix}c) val=$half fall=1" \
        "meas tran ${prefix}_rise trig v(${prefix}b) val=$half fall=1 targ v(${prefix}c) val=$half rise=1"]
}

proc fo4::parse {text names} {
    set found {}
    foreach name $names {
        set matches [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)" $text]
        if {[llength $matches] != 2} {
            error "the log has [expr {[llength $matches] / 2}] values of $name, not one"
        }
        set value [lindex $matches 1]
        if {![string is double -strict $value] || [string tolower $value] in {nan inf -inf} || $value <= 0} {
            error "$name is '$value', which is no delay"
        }
        dict set found $name $value
    }
    return $found
}

proc fo4::run {out} {
    global env
    variable root
    variable kit_volts
    variable edge
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set corner [dict get [corners::read [file join $root signoff tub-smith.limits.toml]] tt]
    set volts [dict get $corner vdd]
    set netlist [file join $root build extracted INVX1.spice]
    set kit_netlist [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    foreach path [list $netlist $kit_netlist $models/cornerMOShv.lib $models/cornerMOSlv.lib] {
        if {![file readable $path]} {
            error "$path is missing"
        }
    }
    set stop 6e-9
    set lines [list "* INVX1 and sg13g2_inv_1, fanout of four, in one run" \
        ".lib $models/cornerMOShv.lib mos_tt" ".lib $models/cornerMOSlv.lib mos_tt" \
        ".include $netlist" ".include $kit_netlist" ".temp [dict get $corner temp]" \
        "vhv hv 0 $volts" "vlv lv 0 $kit_volts" \
        "vina ta 0 pwl(0 0 1n 0 [expr {1e-9 + $edge}] $volts 3n $volts [expr {3e-9 + $edge}] 0)" \
        "vinb ka 0 pwl(0 0 1n 0 [expr {1e-9 + $edge}] $kit_volts 3n $kit_volts [expr {3e-9 + $edge}] 0)"]
    lappend lines {*}[fo4::chain t INVX1 {A Y VDD VNB VSS} hv]
    lappend lines {*}[fo4::chain k sg13g2_inv_1 {Y A VDD VSS} lv]
    lappend lines ".control" "set num_threads=1" "tran 1p $stop" \
        {*}[fo4::measure t $volts] {*}[fo4::measure k $kit_volts] "quit" ".endc" ".end"

    file mkdir $out
    file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] [file join $out .spiceinit]
    set channel [open [file join $out fo4.sp] w]
    puts $channel [join $lines \n]
    close $channel
    set env(PDK) ihp-sg13g2
    set env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $out
    set status [catch {exec ngspice -b fo4.sp > fo4.out 2>@1}]
    cd $here
    set channel [open [file join $out fo4.out]]
    set text [read $channel]
    close $channel
    if {$status || [regexp -line {^\s*(Error|ERROR)\y} $text]} {
        error "ngspice failed; see [file join $out fo4.out]"
    }
    set found [fo4::parse $text {t_fall t_rise k_fall k_rise}]

    set rows [list [format "# %-14s %-6s %-8s %-10s %-10s %s" cell volts corner "fall ps" "rise ps" "mean ps"]]
    foreach {cell prefix supply} [list INVX1 t $volts sg13g2_inv_1 k $kit_volts] {
        set fall [expr {[dict get $found ${prefix}_fall] * 1e12}]
        set rise [expr {[dict get $found ${prefix}_rise] * 1e12}]
        lappend rows [format "%-16s %-6.2f %-8s %-10.1f %-10.1f %.1f" $cell $supply tt $fall $rise [expr {($fall + $rise) / 2}]]
    }
    set channel [open [file join $out fo4.txt] w]
    puts $channel [join $rows \n]
    close $channel
}

if {[info exists argv0] && [file tail $argv0] eq "fo4.tcl"} {
    if {[llength $argv] != 1} {
        fo4::fail "usage: tclsh char/fo4.tcl OUT_FOLDER"
    }
    if {[catch {fo4::run [lindex $argv 0]} problem]} {
        fo4::fail $problem
    }
}
