#------------------------------------------------------------------------
# resistance.tcl  Effective resistance of the unit devices
#------------------------------------------------------------------------

# Run as: tclsh char/resistance.tcl OUT_FOLDER [CORNER ...]
# CORNER is name:process:vdd:temp:vnb, e.g. bias_m1:tt:3.3:25:-1.0;
# without one, the tt and ss corners of the locked limits are run.

namespace eval resistance {
    variable processes {tt ss ff sf fs}
    variable load      100e-15

    variable root [file dirname [file dirname [file normalize [info script]]]]
}

source [file join $resistance::root tech template.tcl]
source [file join $resistance::root char corners.tcl]
source [file join $resistance::root char spice.tcl]

namespace eval resistance {
    # corners of the sign-off configuration
    variable corners [lmap {name values} [corners::project $root] {
        dict merge [dict create name $name] $values
    }]

    # unit devices of the X1 cells
    variable devices [list \
        nmos [list subcircuit $template::nmos_device w $template::nmos_width l $template::nmos_length] \
        pmos [list subcircuit $template::pmos_device w $template::pmos_width l $template::pmos_length]]

    # HV saturation current, SG13G2 Process Specification, sections 2.4
    # HV-NMOS and 2.5 HV-PMOS; uA/um at |VGS| = |VDS| = 3.3 V, 27 C
    variable idsat_points {
        nmos {parameter IDSNHV045 subcircuit sg13_hv_nmos w 10 l 0.45 typ 560  min 480  max 640}
        pmos {parameter IDSPHV04  subcircuit sg13_hv_pmos w 10 l 0.40 typ -240 min -290 max -190}
    }
}

# shared readers and writers of ngspice files
foreach name {read_text write_text is_number} {
    interp alias {} resistance::$name {} spice::$name
}

proc resistance::fail {message} {
    puts stderr "resistance: $message"
    exit 1
}

#------------------------------------------------------------------------
# Corners
#------------------------------------------------------------------------

# name:process:vdd:temp:vnb, or the same five fields apart by spaces
proc resistance::parse_corner {spec} {
    variable processes
    if {[string first : $spec] >= 0} {
        set fields [split $spec :]
    } else {
        set fields [regexp -all -inline {\S+} $spec]
    }
    if {[llength $fields] != 5} {
        error "corner '$spec' needs five fields, name:process:vdd:temp:vnb"
    }
    lassign $fields name process vdd temp vnb
    if {![regexp {^[A-Za-z0-9_.+-]+$} $name]} {
        error "corner '$spec': name '$name' holds a character outside letters, digits and _.+-"
    }
    if {$name eq "idsat"} {
        error "corner '$spec': name 'idsat' is the folder of the saturation current run"
    }
    if {$process ni $processes} {
        error "corner '$spec': process '$process' is not one of [join $processes {, }]"
    }
    foreach key {vdd temp vnb} {
        set value [set $key]
        if {![is_number $value]} {
            error "corner '$spec': $key '$value' is not a number"
        }
    }
    if {$vdd <= 0} {
        error "corner '$spec': vdd '$vdd' is not above 0 V"
    }
    return [list name $name process $process vdd $vdd temp $temp vnb $vnb]
}

#------------------------------------------------------------------------
# ngspice output
#------------------------------------------------------------------------

proc resistance::parse_measure {text name} {
    spice::parse_value $text $name
}

proc resistance::check_log {text} {
    spice::check_log $text
}

#------------------------------------------------------------------------
# Kit and runs
#------------------------------------------------------------------------

proc resistance::kit {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set; the IHP SG13G2 kit is needed"
    }
    set ngspice [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    set files [dict create \
        spiceinit [file join $ngspice .spiceinit] \
        models    [file join $ngspice models cornerMOShv.lib] \
        psp       [file join $ngspice osdi psp103.osdi]]
    dict for {key path} $files {
        if {![file readable $path]} {
            error "the kit file $path is missing"
        }
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    return $files
}

# One ngspice run in a fresh folder; returns its log.
proc resistance::run {kit folder deck} {
    file delete -force $folder
    file mkdir $folder
    file copy [dict get $kit spiceinit] [file join $folder .spiceinit]
    write_text [file join $folder deck.sp] $deck

    set here [pwd]
    cd $folder
    try {
        set status [catch {exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 \
            ngspice -b deck.sp >& deck.log} problem]
    } finally {
        cd $here
    }
    set log [file join $folder deck.log]
    set text [expr {[file exists $log] ? [read_text $log] : ""}]
    if {$status} {
        set tail [join [lrange [split [string trim $text] \n] end-4 end] "\n    "]
        error "ngspice failed in $folder: $problem\n    $tail"
    }
    if {[catch {check_log $text} problem]} {
        error "$folder: $problem"
    }
    return $text
}

proc resistance::measure {folder text name} {
    if {[catch {parse_measure $text $name} value]} {
        error "$folder: $value"
    }
    return $value
}

#------------------------------------------------------------------------
# Decks
#------------------------------------------------------------------------

proc resistance::deck_head {title kit process temp} {
    return [join [list \
        "* $title" \
        ".lib [dict get $kit models] mos_$process" \
        ".option seed=1" \
        ".temp $temp" \
        ""] \n]
}

proc resistance::corner_title {corner} {
    dict with corner {}
    return "$name ($process, $vdd V, $temp C, vnb $vnb V)"
}

# Source and body sit on the rails: NMOS body on VNB, PMOS body on its
# source at VDD. The source vds spans drain to source for the NMOS and
# source to drain for the PMOS, so -i(vds) is the on current of either.
proc resistance::device_lines {device corner} {
    variable devices
    set vdd [dict get $corner vdd]
    dict with devices $device {}
    set size [format "w=%.2fu l=%.2fu ng=1" $w $l]
    if {$device eq "nmos"} {
        return [list \
            [format "%-6s %-3s %-3s %-3s %-3s %s %s" xmn d g s b $subcircuit $size] \
            [format "%-6s %-3s %-3s dc %s" vs  s 0 0] \
            [format "%-6s %-3s %-3s dc %s" vnb b 0 [dict get $corner vnb]]]
    }
    return [list \
        [format "%-6s %-3s %-3s %-3s %-3s %s %s" xmp d g s s $subcircuit $size] \
        [format "%-6s %-3s %-3s dc %s" vs s 0 $vdd]]
}

proc resistance::dc_deck {kit device corner} {
    set vdd  [dict get $corner vdd]
    set half [format %.6g [expr {$vdd / 2.0}]]
    set step [format %.6g [expr {$vdd / 200.0}]]
    if {$device eq "nmos"} {
        set drive [list [format "%-6s %-3s %-3s dc %s" vgs g s $vdd] \
                        [format "%-6s %-3s %-3s dc %s" vds d s $vdd]]
        set drop "v(d) - v(s)"
    } else {
        set drive [list [format "%-6s %-3s %-3s dc %s" vsg s g $vdd] \
                        [format "%-6s %-3s %-3s dc %s" vds s d $vdd]]
        set drop "v(s) - v(d)"
    }
    set lines [list [deck_head "unit $device, dc resistance at [corner_title $corner]" \
        $kit [dict get $corner process] [dict get $corner temp]]]
    lappend lines {*}[device_lines $device $corner] {*}$drive "" \
        ".control" \
        "set num_threads=1" \
        "dc vds $half $vdd $step" \
        "let id    = -i(vds)" \
        "let vdrop = $drop" \
        "let r     = vdrop / id" \
        "meas dc r_area integ r from=$half to=$vdd" \
        "op" \
        "let idsat = -i(vds)" \
        "print idsat" \
        ".endc" \
        ".end"
    return "[join $lines \n]\n"
}

# The gate rises (NMOS) or falls (PMOS) in 1 ps while the load starts at
# the opposite rail through .ic.
proc resistance::step_deck {kit device corner} {
    variable load
    set vdd  [dict get $corner vdd]
    set half [format %.6g [expr {$vdd / 2.0}]]
    if {$device eq "nmos"} {
        set pulse "pulse(0 $vdd 100p 1p 1p 20n 40n)"
        set start $vdd
        set edges "trig v(g) val=$half rise=1 targ v(d) val=$half fall=1"
    } else {
        set pulse "pulse($vdd 0 100p 1p 1p 20n 40n)"
        set start 0
        set edges "trig v(g) val=$half fall=1 targ v(d) val=$half rise=1"
    }
    set lines [list [deck_head "unit $device, step resistance at [corner_title $corner]" \
        $kit [dict get $corner process] [dict get $corner temp]]]
    lappend lines {*}[device_lines $device $corner] \
        [format "%-6s %-3s %-3s %s" vgate g 0 $pulse] \
        [format "%-6s %-3s %-3s %s" cload d 0 [format %gf [expr {$load * 1e15}]]] \
        ".ic v(d)=$start" \
        "" \
        ".control" \
        "set num_threads=1" \
        "tran 1p 10n 0 2p" \
        "meas tran t50 $edges" \
        ".endc" \
        ".end"
    return "[join $lines \n]\n"
}

proc resistance::idsat_deck {kit} {
    variable idsat_points
    set lines [list [deck_head "hv saturation current at tt, 3.3 V, 27 C" $kit tt 27]]
    foreach device {nmos pmos} {
        dict with idsat_points $device {}
        set size [format "w=%gu l=%.2fu ng=1" $w $l]
        if {$device eq "nmos"} {
            lappend lines [format "%-6s %-3s %-3s %-3s %-3s %s %s" xmn dn gn 0 0 $subcircuit $size]
        } else {
            lappend lines [format "%-6s %-3s %-3s %-3s %-3s %s %s" xmp dp gp vdd vdd $subcircuit $size]
        }
    }
    lappend lines \
        [format "%-6s %-3s %-3s dc %s" vdd vdd 0 3.3] \
        [format "%-6s %-3s %-3s dc %s" vgn gn 0 3.3] \
        [format "%-6s %-3s %-3s dc %s" vdn dn 0 3.3] \
        [format "%-6s %-3s %-3s dc %s" vgp gp 0 0] \
        [format "%-6s %-3s %-3s dc %s" vdp dp 0 0] \
        "" \
        ".control" \
        "set num_threads=1" \
        "op" \
        "let id_nmos = -i(vdn)" \
        "let id_pmos = -i(vdp)" \
        "print id_nmos" \
        "print id_pmos" \
        ".endc" \
        ".end"
    return "[join $lines \n]\n"
}

#------------------------------------------------------------------------
# Measurements
#------------------------------------------------------------------------

proc resistance::positive {folder name value} {
    if {!($value > 0)} {
        error "$folder: $name is $value, not above zero"
    }
    return $value
}

# DC resistance is the integral average of VDS/ID over VDS = VDD/2..VDD,
# (2/VDD) times the integral of V/I dV, not the mean of the sweep points.
proc resistance::dc_figures {kit out device corner} {
    variable devices
    set folder [file join $out [dict get $corner name] ${device}_dc]
    set text [run $kit $folder [dc_deck $kit $device $corner]]
    set area  [positive $folder r_area [measure $folder $text r_area]]
    set idsat [positive $folder idsat  [measure $folder $text idsat]]
    set r [expr {$area * 2.0 / [dict get $corner vdd]}]
    return [list idsat $idsat r $r r_um [expr {$r * [dict get $devices $device w]}]]
}

# Step resistance is t50 / (C ln 2). The device's own drain junction and
# overlap capacitance, about 0.5 fF (NMOS) and 0.8 fF (PMOS) at mid-rail,
# add to the 100 fF load; nothing is subtracted, so R reads under 1 % high.
proc resistance::step_figures {kit out device corner} {
    variable devices
    variable load
    set folder [file join $out [dict get $corner name] ${device}_step]
    set text [run $kit $folder [step_deck $kit $device $corner]]
    set t50 [positive $folder t50 [measure $folder $text t50]]
    set r [expr {$t50 / ($load * log(2.0))}]
    return [list idsat "" r $r r_um [expr {$r * [dict get $devices $device w]}]]
}

proc resistance::idsat_figures {kit out} {
    variable idsat_points
    set folder [file join $out idsat]
    set text [run $kit $folder [idsat_deck $kit]]
    set figures {}
    foreach device {nmos pmos} {
        set current [measure $folder $text id_$device]
        dict set figures $device [expr {$current / [dict get $idsat_points $device w]}]
    }
    return $figures
}

#------------------------------------------------------------------------
# Reports
#------------------------------------------------------------------------

proc resistance::resistance_report {rows ratios} {
    set format "%-10s %-7s %5s %6s %6s  %-6s %-6s %5s %5s %10s %10s %10s"
    set lines [list \
        "# Effective resistance of the unit devices" \
        "# dc: integral average of VDS/ID over VDS = VDD/2..VDD at VGS = VDD" \
        "# step: t50 / (C ln 2), C = 100 fF plus the drain's own, not subtracted" \
        "# idsat_uA: unit device at |VGS| = |VDS| = VDD" \
        [format $format corner process vdd temp vnb device method w_um l_um \
            idsat_uA r_ohm r_ohm_um]]
    foreach row $rows {
        dict with row {}
        set idsat_text -
        if {$idsat ne ""} {
            set idsat_text [format %.2f [expr {$idsat * 1e6}]]
        }
        lappend lines [format $format $name $process [format %.2f $vdd] [format %g $temp] \
            [format %.2f $vnb] $device $method [format %.2f $w] [format %.2f $l] $idsat_text \
            [format %.1f $r] [format %.1f $r_um]]
    }
    lappend lines "" \
        "# P/N width ratio for equal rise and fall resistance, Wp/Wn = Rp_per_um / Rn_per_um" \
        [format "%-10s %-6s %10s %10s %7s" corner method rn_ohm_um rp_ohm_um wp_wn]
    foreach ratio $ratios {
        dict with ratio {}
        lappend lines [format "%-10s %-6s %10.1f %10.1f %7.3f" $name $method $rn $rp \
            [expr {$rp / $rn}]]
    }
    return "[join $lines \n]\n"
}

proc resistance::idsat_report {figures} {
    variable idsat_points
    set format "%-10s %-6s %5s %5s %9s %6s %6s %6s  %s"
    set lines [list \
        "# HV saturation current at |VGS| = |VDS| = 3.3 V, 27 C, tt, drain current per width" \
        "# limits: SG13G2 Process Specification, sections 2.4 HV-NMOS and 2.5 HV-PMOS" \
        [format $format parameter device w_um l_um id_uA_um typ min max verdict]]
    set outside {}
    foreach device {nmos pmos} {
        dict with idsat_points $device {}
        set value [expr {[dict get $figures $device] * 1e6}]
        set verdict [expr {$value >= $min && $value <= $max ? "inside" : "outside"}]
        if {$verdict eq "outside"} {
            lappend outside [format "%s %.1f uA/um outside %s..%s" $parameter $value $min $max]
        }
        lappend lines [format $format $parameter $device [format %.2f $w] [format %.2f $l] \
            [format %.1f $value] $typ $min $max $verdict]
    }
    return [list "[join $lines \n]\n" $outside]
}

#------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------

proc resistance::main {arguments} {
    variable corners
    variable devices
    if {[llength $arguments] < 1} {
        error "usage: tclsh char/resistance.tcl OUT_FOLDER \[name:process:vdd:temp:vnb ...\]"
    }
    set arguments [lassign $arguments out]
    set chosen {}
    set names {}
    foreach spec $arguments {
        set corner [parse_corner $spec]
        if {[dict get $corner name] in $names} {
            error "corner [dict get $corner name] is given twice"
        }
        lappend names [dict get $corner name]
        lappend chosen $corner
    }
    if {[llength $chosen] == 0} {
        set chosen $corners
    }
    set kit [kit]

    file mkdir $out
    file delete -force [file join $out resistance.txt] [file join $out idsat.txt]

    set idsat [idsat_figures $kit $out]

    set rows {}
    set ratios {}
    foreach corner $chosen {
        foreach method {dc step} {
            set per_um {}
            foreach device {nmos pmos} {
                set figures [${method}_figures $kit $out $device $corner]
                dict set per_um $device [dict get $figures r_um]
                lappend rows [dict merge $corner [dict get $devices $device] $figures \
                    [list device $device method $method]]
            }
            lappend ratios [list name [dict get $corner name] method $method \
                rn [dict get $per_um nmos] rp [dict get $per_um pmos]]
        }
    }

    set report [resistance_report $rows $ratios]
    lassign [idsat_report $idsat] idsat_text outside
    write_text [file join $out resistance.txt] $report
    write_text [file join $out idsat.txt] $idsat_text
    puts -nonewline $report
    puts ""
    puts -nonewline $idsat_text
    if {[llength $outside] > 0} {
        error "saturation current off the process specification: [join $outside {; }]"
    }
}

# run only as a script, so that tests can source the procs
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {resistance::main $argv} problem]} {
        resistance::fail $problem
    }
}
