#------------------------------------------------------------------------
# mc.test  Monte Carlo bench: figures, log reader and spread
#------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases mc]
source [file join $root bench mc.tcl]

proc read_case {name} {
    return [mc::read_text [file join $::cases $name.txt]]
}

#------------------------------------------------------------------------
# Mismatch figure
#------------------------------------------------------------------------

test mc-1.1 {equal currents give exactly zero} -body {
    mc::mismatch 3.15e-4 3.15e-4
} -result 0.0

test mc-1.2 {the currents in either order give the same positive figure} -body {
    set forward  [mc::mismatch 3.20e-4 3.10e-4]
    set backward [mc::mismatch 3.10e-4 3.20e-4]
    list [expr {$forward == $backward}] [format %.6f $forward]
} -result {1 0.031746}

test mc-1.3 {a missing current fails} -body {
    mc::mismatch "" 3.1e-4
} -returnCodes error -result {current one reads '', not a finite number}

test mc-1.4 {a current that is no number fails} -body {
    mc::mismatch 3.1e-4 nan
} -returnCodes error -result {current two reads 'nan', not a finite number}

test mc-1.5 {a zero current fails, the least positive one counts} -body {
    list [catch {mc::mismatch 0 3.1e-4} problem] $problem [expr {[mc::mismatch 1e-30 1e-30] == 0}]
} -result {1 {current one is 0.0 A, not a positive current} 1}

test mc-1.6 {the probe currents are read from the log} -body {
    mc::parse_currents [read_case good]
} -result {0.000315094133 0.00031905528291}

test mc-1.7 {a log without the second probe fails} -body {
    mc::parse_currents [regsub -line {^probe_two = .*$} [read_case good] {}]
} -returnCodes error -result {no value of probe_two in the ngspice output}

#------------------------------------------------------------------------
# Log reader
#------------------------------------------------------------------------

test mc-2.1 {vm and tpd of a good log, tpd in ns} -body {
    set text [read_case good]
    list [mc::parse_vm $text] [format %.7f [mc::parse_tpd $text]] [mc::check_log $text]
} -result {1.581405 0.1549057 {}}

test mc-2.2 {a failed vm measure fails} -body {
    mc::parse_vm [read_case vm_failed]
} -returnCodes error -result {measure vm failed: Error: measure  vm  when(WHEN) : out of interval}

test mc-2.3 {a failed coarse sweep fails, though vm was read from it} -body {
    set text [read_case vm_coarse_failed]
    list [catch {mc::parse_vm $text} problem] $problem [catch {mc::check_log $text}]
} -result {1 {measure vm_coarse failed: Error: measure  vm_coarse  when(WHEN) : out of interval} 1}

test mc-2.4 {a vm of nan fails} -body {
    mc::parse_vm [read_case vm_nan]
} -returnCodes error -result {vm reads 'nan', not a number}

test mc-2.5 {a missing vm line fails} -body {
    mc::parse_vm [read_case vm_missing]
} -returnCodes error -result {no value of vm in the ngspice output}

test mc-2.6 {a failed delay measure fails} -body {
    mc::parse_tpd [read_case tpd_failed]
} -returnCodes error -result {measure delay_fall failed: Error: measure  delay_fall  trig(TARG) : out of interval}

test mc-2.7 {a delay of nan fails} -body {
    mc::parse_tpd [read_case tpd_nan]
} -returnCodes error -result {delay_fall reads 'nan', not a number}

test mc-2.8 {a missing delay line fails} -body {
    mc::parse_tpd [read_case tpd_missing]
} -returnCodes error -result {no value of delay_rise in the ngspice output}

test mc-2.9 {each garbled case leaves the other figure readable} -body {
    list [mc::parse_vm [read_case tpd_failed]] [format %.7f [mc::parse_tpd [read_case vm_failed]]]
} -result {1.581405 0.1549057}

test mc-2.10 {vm just inside the fine window is read, just past it fails} -body {
    set inside  [expr {1.5 + $mc::window - 1e-6}]
    set outside [expr {1.5 + $mc::window + 1e-6}]
    list [format %.6f [mc::parse_vm "vm_coarse = 1.5\nvm = $inside\n"]] \
        [catch {mc::parse_vm "vm_coarse = 1.5\nvm = $outside\n"}]
} -result {1.549999 1}

test mc-2.11 {a zero delay fails} -body {
    mc::parse_tpd "delay_rise = 1.5e-10\ndelay_fall = 0\n"
} -returnCodes error -result {delay_fall is 0.0 s, which is no delay}

test mc-2.12 {a value given twice fails} -body {
    mc::parse_vm "vm_coarse = 1.5\nvm = 1.5\nvm = 1.5\n"
} -returnCodes error -result {vm is given 2 times in the ngspice output}

test mc-2.13 {the sample number} -body {
    list [mc::sample ""] [mc::sample 7] [catch {mc::sample -1}] [catch {mc::sample 1.5}]
} -result {0 7 1 1}

test mc-1.8 {the PMOS probe currents are read from the log, and differ from the NMOS ones} -body {
    set text [read_case good_pmos]
    list [mc::parse_currents $text pprobe] [mc::parse_currents $text]
} -result {{0.0003161423 0.0003110803} {0.0003226034 0.0003133885}}

test mc-1.9 {a log without the second PMOS probe fails} -body {
    mc::parse_currents [regsub -line {^pprobe_two = .*$} [read_case good_pmos] {}] pprobe
} -returnCodes error -result {no value of pprobe_two in the ngspice output}

test mc-1.10 {PMOS mismatch against a hand figure} -body {
    format %.6f [mc::mismatch {*}[mc::parse_currents [read_case good_pmos] pprobe]]
} -result [format %.6f [expr {(3.161423e-4 - 3.110803e-4) / ((3.161423e-4 + 3.110803e-4) / 2)}]]

#------------------------------------------------------------------------
# Deck
#------------------------------------------------------------------------

test mc-3.1 {AOI21X1: B high and C low, four A pins on Y} -body {
    set deck [mc::deck AOI21X1 3.3 0 header.spice cells.spice 3]
    list [regexp -line {^xdut +tr_a vdd vss tr_y vdd vnb vss +AOI21X1$} $deck] \
        [llength [regexp -all -line -inline {^xload\d +tr_y vdd vss load\d vdd vnb vss +AOI21X1$} $deck]] \
        [regexp -line {^xdc +dc_a vdd vss dc_y vdd vnb vss +AOI21X1$} $deck] \
        [regexp -line {^xdrive +ramp tr_a vdd vnb vss +INVX1$} $deck] \
        [lmap line [regexp -all -line -inline {^vv(?:dd|nb|ss) .*$} $deck] {regsub -all {\s+} $line " "}]
} -result {1 4 1 1 {{vvdd vdd 0 3.3} {vvnb vnb 0 0} {vvss vss 0 0}}}

test mc-3.2 {the output rises on the falling edge of A} -body {
    set deck [mc::deck NAND2X1 3.3 0 header.spice cells.spice 3]
    regexp -all -line -inline {^meas tran .*$} $deck
} -result {{meas tran delay_rise trig v(tr_a) val=1.65 fall=1 targ v(tr_y) val=1.65 rise=1} {meas tran delay_fall trig v(tr_a) val=1.65 rise=1 targ v(tr_y) val=1.65 fall=1}}

test mc-3.2a {an inverting cell switches where output meets input, a buffer at half the supply} -body {
    list [regexp -all -line -inline {^meas dc vm.*$} [mc::deck NAND2X1 3.3 0 header.spice cells.spice 3]] \
        [regexp -all -line -inline {^meas dc vm.*$} [mc::deck BUFX2 3.3 0 header.spice cells.spice 3]]
} -result {{{meas dc vm_coarse when v(dc_y)=v(dc_a)} {meas dc vm when v(dc_y)=v(dc_a)}} {{meas dc vm_coarse when v(dc_y)=1.65} {meas dc vm when v(dc_y)=1.65}}}

test mc-3.3 {the probes are unit NMOS of the row template, body on VNB} -body {
    set deck [mc::deck INVX1 3.3 0 header.spice cells.spice 3]
    lmap line [regexp -all -line -inline {^xprobe_\w+ .*$} $deck] {regsub -all {\s+} $line " "}
} -result [list \
    "xprobe_one drain_one vdd 0 vnb $template::nmos_device w=${template::nmos_width}u l=${template::nmos_length}u ng=1" \
    "xprobe_two drain_two vdd 0 vnb $template::nmos_device w=${template::nmos_width}u l=${template::nmos_length}u ng=1"]

test mc-3.3a {the PMOS probes are unit PMOS of the row template, body on VDD, drain at half the supply} -body {
    set deck [mc::deck INVX1 3.3 0 header.spice cells.spice 3]
    list {*}[lmap line [regexp -all -line -inline {^x?v?pprobe_\w+ .*$} $deck] {regsub -all {\s+} $line " "}] \
        [regexp -line {^let pprobe_one = i\(vpprobe_one\)$} $deck]
} -result [list \
    "vpprobe_one pdrain_one 0 1.65" \
    "xpprobe_one pdrain_one 0 vdd vdd $template::pmos_device w=${template::pmos_width}u l=${template::pmos_length}u ng=1" \
    "vpprobe_two pdrain_two 0 1.65" \
    "xpprobe_two pdrain_two 0 vdd vdd $template::pmos_device w=${template::pmos_width}u l=${template::pmos_length}u ng=1" 1]

test mc-3.4 {a cell without input A fails} -body {
    mc::deck TIEHI 3.3 0 header.spice cells.spice 3
} -returnCodes error -result {TIEHI has no input A}

#------------------------------------------------------------------------
# Bench runs in ngspice
#------------------------------------------------------------------------

# A run folder of its own for each call, an ngspice start-up folder, and
# the INVX1 schematic with its devices as kit subcircuit calls.
proc bench_setup {} {
    global env root
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set; the IHP SG13G2 kit is needed"
    }
    set ::scratch [exec mktemp -d -t tub-smith-mc.XXXXXX]
    file mkdir $::scratch/init
    file copy [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $::scratch/init
    set schematic [mc::read_text [file join $root cdl INVX1.cdl]]
    mc::write_text $::scratch/cells.spice [regsub -all -line {^M} $schematic XM]
    set ::saved_env [array get env]
    set env(SPICE_USERINIT_DIR) $::scratch/init
    set env(PDK) ihp-sg13g2
}

# Unset and reset the entries one by one: unsetting the whole env array
# cuts it off from the environment of the child processes.
proc bench_cleanup {} {
    foreach name [array names ::env] {
        if {![dict exists $::saved_env $name]} {
            unset ::env($name)
        }
    }
    dict for {name value} $::saved_env {
        set ::env($name) $value
    }
    file delete -force $::scratch
}

proc header {section seed} {
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    return [join [list "* test header, seed $seed" \
        ".lib $models/cornerMOShv.lib $section" \
        ".option seed=$seed" \
        ".temp 25" \
        ".param vdd=3.3" \
        ".param vnb=0"] \n]\n
}

# figures of one bench call, as a dict
proc run_bench {cell section seed {netlist ""} {bench ""}} {
    global env root
    set folder $::scratch/$section.$seed
    file mkdir $folder
    mc::write_text $folder/header.spice [header $section $seed]
    set env(SIGNOFF_HEADER)  $folder/header.spice
    set env(SIGNOFF_NETLIST) [expr {$netlist eq "" ? "$::scratch/cells.spice" : $netlist}]
    set env(SIGNOFF_DIR)     $folder
    set env(SIGNOFF_CORNER)  tt
    set env(SIGNOFF_PROCESS) tt
    set env(SIGNOFF_VDD)     3.3
    set env(SIGNOFF_VNB)     0
    set env(SIGNOFF_TEMP)    25
    set env(SIGNOFF_SEED)    $seed
    if {$bench eq ""} {
        set bench [file join $root bench mc.tcl]
    }
    set output [exec [info nameofexecutable] $bench $cell 2>@1]
    set figures {}
    foreach line [split [string trim $output] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![mc::is_number $value]} {
            error "the bench printed '$line'"
        }
        dict set figures $name $value
    }
    if {[lsort [dict keys $figures]] ne {mismatch pmos_mismatch sample tpd vm}} {
        error "the bench printed [dict keys $figures], not vm, tpd, mismatch, pmos_mismatch and sample"
    }
    return $figures
}

proc kit_parameter {name} {
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models sg13g2_moshv_mismatch.lib]
    if {![regexp -line "^\\.param\\s+$name\\s*=\\s*(\\S+)\\s*$" [mc::read_text $path] -> value]} {
        error "$path holds no $name"
    }
    return $value
}

# W and L in um of the INVX1 device on the given gate model
proc device_area {model} {
    set schematic [mc::read_text [file join $::root cdl INVX1.cdl]]
    if {![regexp -line "^M\\S+ .* $model .*\\yw=(\\S+)u l=(\\S+)u" $schematic -> width length]} {
        error "INVX1.cdl has no $model device"
    }
    return [expr {$width * $length}]
}

proc sigma {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

# Pelgrom: sigma(VT) = A / sqrt(W L). The sensitivities of VM to each
# threshold are those of INVX1 on its transfer curve at tt.
test mc-4.1 {sigma(vm) of INVX1 within a factor of two of Pelgrom} -setup bench_setup -body {
    set sigma_n [expr {[kit_parameter sg13g2_hv_nmos_delvto_mm] / sqrt([device_area sg13_hv_nmos])}]
    set sigma_p [expr {[kit_parameter sg13g2_hv_pmos_delvto_mm] / sqrt([device_area sg13_hv_pmos])}]
    set hand [expr {hypot(0.49 * $sigma_n, 0.48 * $sigma_p)}]
    set samples {}
    for {set seed 1} {$seed <= 20} {incr seed} {
        lappend samples [dict get [run_bench INVX1 mos_tt_mismatch $seed] vm]
    }
    set ratio [expr {[sigma $samples] / $hand}]
    if {$ratio < 0.5 || $ratio > 2.0} {
        error [format "sigma(vm) %.2f mV against %.2f mV by Pelgrom" [expr {[sigma $samples] * 1e3}] [expr {$hand * 1e3}]]
    }
    format "%.1f mV" [expr {$hand * 1e3}]
} -cleanup bench_cleanup -result {5.4 mV}

test mc-4.2 {the typical section alone: seeds agree, probes match} -setup bench_setup -body {
    set first  [run_bench INVX1 mos_tt 1]
    set second [run_bench INVX1 mos_tt 2]
    list [expr {[dict get $first vm] == [dict get $second vm]}] \
        [dict get $first mismatch] [dict get $second mismatch] \
        [dict get $first sample] [dict get $second sample]
} -cleanup bench_cleanup -result {1 0 0 1 2}

test mc-4.3 {a netlist without the cell fails and prints no figure} -setup bench_setup -body {
    mc::write_text $scratch/empty.spice "* no cells\n"
    list [catch {run_bench INVX1 mos_tt_mismatch 1 $scratch/empty.spice} problem] \
        [regexp -line {^mc: ngspice failed } $problem] [regexp -line {^\w+ = } $problem]
} -cleanup bench_cleanup -result {1 1 0}

test mc-4.4 {a missing netlist fails before ngspice} -setup bench_setup -body {
    list [catch {run_bench INVX1 mos_tt_mismatch 1 $scratch/none.spice} problem] \
        [regexp -line {^mc: \S+/none\.spice is missing$} $problem] [file exists $scratch/mos_tt_mismatch.1/mc.log]
} -cleanup bench_cleanup -result {1 1 0}

test mc-4.5 {the planted fault reads the typical section: mismatch is 0} -setup bench_setup -body {
    foreach path {bench/mc.tcl cells.tcl char/logic.tcl char/spice.tcl tech/template.tcl} {
        file mkdir [file dirname $scratch/copy/$path]
        file copy [file join $root $path] $scratch/copy/$path
    }
    exec patch -p1 -d $scratch/copy -i [file join $root tests faults mc_typical_only.patch]
    set faulty [run_bench INVX1 mos_tt_mismatch 1 "" $scratch/copy/bench/mc.tcl]
    set sound  [run_bench INVX1 mos_tt_mismatch 2]
    list [dict get $faulty mismatch] [expr {[dict get $sound mismatch] > 0}]
} -cleanup bench_cleanup -result {0 1}

test mc-4.6 {the planted PMOS fault leaves the PMOS probes equal while the NMOS still vary} -setup bench_setup -body {
    foreach path {bench/mc.tcl cells.tcl char/logic.tcl char/spice.tcl tech/template.tcl} {
        file mkdir [file dirname $scratch/copy/$path]
        file copy [file join $root $path] $scratch/copy/$path
    }
    exec patch -p1 -d $scratch/copy -i [file join $root tests faults mc_pmos_typical.patch]
    set faulty [run_bench INVX1 mos_tt_mismatch 1 "" $scratch/copy/bench/mc.tcl]
    set sound  [run_bench INVX1 mos_tt_mismatch 2]
    list [dict get $faulty pmos_mismatch] [expr {[dict get $faulty mismatch] > 0}] \
        [expr {[dict get $sound pmos_mismatch] > 0}]
} -cleanup bench_cleanup -result {0 1 1}

cleanupTests
