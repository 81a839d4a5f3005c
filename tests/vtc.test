#------------------------------------------------------------------------
# vtc.test  Noise-margin bench checks
#------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases vtc]
source $root/bench/vtc.tcl

#------------------------------------------------------------------------
# Helpers
#------------------------------------------------------------------------

# {xs ys} of Vout = f(Vin) from 0 to top in steps of pitch
proc sampled {body {top 3.3} {pitch 0.001}} {
    set xs {}
    set ys {}
    set count [expr {int(round($top / $pitch))}]
    for {set index 0} {$index <= $count} {incr index} {
        set x [expr {$index * $pitch}]
        lappend xs $x
        lappend ys [apply [list x $body] $x]
    }
    return [list $xs $ys]
}

# uniform in -1..1 from a fixed linear congruential sequence
proc jitter {} {
    set ::seed [expr {($::seed * 1103515245 + 12345) % 2147483648}]
    return [expr {2.0 * $::seed / 2147483648 - 1.0}]
}

proc atanh {value} {
    expr {0.5 * log((1.0 + $value) / (1.0 - $value))}
}

# Unity-gain points of Vout = c (1 -+ tanh(g (Vin - c))), which meets
# Vout = Vin at c. The slope is -+1 where c g sech^2 = 1.
proc expected {c g} {
    set s [expr {sqrt(1.0 - 1.0 / ($c * $g))}]
    set half [expr {[atanh $s] / $g}]
    return [dict create vm $c vil [expr {$c - $half}] vih [expr {$c + $half}] \
        high [expr {$c * (1 + $s)}] low [expr {$c * (1 - $s)}]]
}

# names whose figures differ from the expected ones by more than limit
proc apart {figures expected limit} {
    set wrong {}
    dict for {name value} $expected {
        if {abs([dict get $figures $name] - $value) > $limit} {
            lappend wrong [format "%s %.6f against %.6f" $name [dict get $figures $name] $value]
        }
    }
    return $wrong
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# printed `name = value` lines as a dict
proc printed {lines} {
    set found {}
    foreach line $lines {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            error "line '$line' is not `name = number`"
        }
        dict set found $name $value
    }
    return $found
}

proc figures_of {nml nmh {vm 1.6}} {
    dict create vm $vm vil 1.3 vih 1.9 voh 3.0 vol 0.3 nml $nml nmh $nmh sense falling
}

# {status stdout stderr} of one bench run; changes holds environment
# variables to set, an empty value unsets one
proc run_bench {cell changes} {
    global root env
    set saved [array get env]
    dict for {key value} $changes {
        if {$value eq ""} { unset -nocomplain env($key) } else { set env($key) $value }
    }
    set output [exec mktemp -t tub-smith-vtc-out.XXXXXX]
    set errors [exec mktemp -t tub-smith-vtc-err.XXXXXX]
    try {
        set status 0
        if {[catch {exec [info nameofexecutable] $root/bench/vtc.tcl $cell > $output 2> $errors} problem options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] ne "CHILDSTATUS"} {
                error "bench/vtc.tcl did not run: $problem"
            }
            set status [lindex $code 2]
        }
        return [list $status [string trim [read_text $output]] [string trim [read_text $errors]]]
    } finally {
        dict for {key value} $changes {
            unset -nocomplain env($key)
            if {[dict exists $saved $key]} { set env($key) [dict get $saved $key] }
        }
        file delete $output $errors
    }
}

# {status stdout stderr} of INVX1 with a stand-in ngspice, a shell
# script that runs in the bench's run folder
proc fake_run {script} {
    global cases
    set folder [exec mktemp -d -t tub-smith-vtc.XXXXXX]
    try {
        file mkdir $folder/bin $folder/run
        set channel [open $folder/bin/ngspice w]
        puts $channel "#!/bin/sh\n$script\nexit 0"
        close $channel
        file attributes $folder/bin/ngspice -permissions 0755
        write_header $folder/header.spice
        return [run_bench INVX1 [list PATH $folder/bin:$::env(PATH) SIGNOFF_HEADER $folder/header.spice \
            SIGNOFF_NETLIST $cases/INVX1.spice SIGNOFF_DIR $folder/run SIGNOFF_VDD 3.3 SIGNOFF_VNB 0]]
    } finally {
        file delete -force $folder
    }
}

# the tt header that signoff would write, models from the kit
proc write_header {path} {
    global env
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set channel [open $path w]
    puts $channel "* tt\n.lib $models/cornerMOShv.lib mos_tt\n.temp 25\n.param vdd=3.3\n.param vnb=0.0"
    close $channel
}

#------------------------------------------------------------------------
# Unity-gain points and switching threshold against the closed form
#------------------------------------------------------------------------

test vtc-1.1 {centred tanh inverter: vm, vil, vih, voh and vol within 1 mV of the closed form} -body {
    set figures [vtc::figures {*}[sampled {expr {1.65 * (1 - tanh(8 * ($x - 1.65)))}}]]
    set hand [expected 1.65 8]
    set wrong [apart $figures [dict create vm [dict get $hand vm] vil [dict get $hand vil] \
        vih [dict get $hand vih] voh [dict get $hand high] vol [dict get $hand low]] 0.001]
    list [dict get $figures sense] $wrong
} -result {falling {}}

test vtc-1.2 {off-centre inverter: the margins are the hand values} -body {
    set figures [vtc::figures {*}[sampled {expr {1.4 * (1 - tanh(5 * ($x - 1.4)))}}]]
    set hand [expected 1.4 5]
    set nml [expr {[dict get $hand vil] - [dict get $hand low]}]
    set nmh [expr {[dict get $hand high] - [dict get $hand vih]}]
    apart $figures [dict create vm 1.4 vil [dict get $hand vil] vih [dict get $hand vih] \
        voh [dict get $hand high] vol [dict get $hand low] nml $nml nmh $nmh] 0.001
} -result {}

test vtc-1.3 {a rising curve uses slope +1, and a low input gives vol} -body {
    set figures [vtc::figures {*}[sampled {expr {1.65 * (1 + tanh(8 * ($x - 1.65)))}}]]
    set hand [expected 1.65 8]
    list [dict get $figures sense] [apart $figures [dict create vm 1.65 vil [dict get $hand vil] \
        vih [dict get $hand vih] vol [dict get $hand low] voh [dict get $hand high]] 0.001]
} -result {rising {}}

# A slope from neighbouring samples alone moves vih by over 10 mV here.
test vtc-1.4 {300 uV of sample-to-sample noise moves no figure by 1 mV} -body {
    set clean [vtc::figures {*}[sampled {expr {1.65 * (1 - tanh(8 * ($x - 1.65)))}}]]
    set ::seed 12345
    set noisy [vtc::figures {*}[sampled {expr {1.65 * (1 - tanh(8 * ($x - 1.65))) + 3e-4 * [jitter]}}]]
    apart $noisy [dict remove $clean sense] 0.001
} -result {}

test vtc-1.5 {a coarse 10 mV curve file gives the closed form within 1 mV} -body {
    lassign [vtc::read_curve $cases/inverter.txt 0 3.3] xs ys
    set figures [vtc::figures $xs $ys]
    set hand [expected 1.65 8]
    list [llength $xs] [apart $figures [dict create vm 1.65 vil [dict get $hand vil] vih [dict get $hand vih]] 0.001]
} -result {331 {}}

#------------------------------------------------------------------------
# Worst input
#------------------------------------------------------------------------

test vtc-2.1 {the smaller margin wins in either order} -body {
    set weak   [figures_of 0.95 1.20]
    set strong [figures_of 1.10 1.00]
    list [vtc::worst [list $weak $strong]] [vtc::worst [list $strong $weak]]
} -result {0 1}

test vtc-2.2 {nmh can decide as well as nml} -body {
    set low_nmh [figures_of 1.30 0.92]
    set low_nml [figures_of 0.93 1.30]
    list [vtc::worst [list $low_nml $low_nmh]] [vtc::worst [list $low_nmh $low_nml]]
} -result {1 0}

test vtc-2.3 {equal margins go to the first input} -body {
    vtc::worst [list [figures_of 1.0 1.2] [figures_of 1.2 1.0] [figures_of 1.0 1.0]]
} -result 0

test vtc-2.4 {the report gives the worst input and its figures, A worse then B worse} -body {
    set a [figures_of 0.91 1.40 1.50]
    set b [figures_of 1.05 1.20 1.70]
    set first  [printed [vtc::report {A B} [list [list $a] [list $b]]]]
    set second [printed [vtc::report {A B} [list [list $b] [list $a]]]]
    list [dict get $first worst_input] [dict get $first nml] [dict get $first vm] \
         [dict get $second worst_input] [dict get $second nml] [dict get $second vm]
} -result {0 0.91 1.5 1 0.91 1.5}

test vtc-2.5 {an empty list has no worst} -body {
    vtc::worst {}
} -returnCodes error -result {no curve to choose from}

test vtc-2.6 {nml and nmh each come from their own worst input, in either order} -body {
    set low_nmh [figures_of 1.00 0.85 1.5]
    set low_nml [figures_of 0.88 1.20 1.7]
    lmap pair [list [list $low_nmh $low_nml] [list $low_nml $low_nmh]] {
        set found [printed [vtc::report {A B} [lmap figures $pair {list $figures}]]]
        lmap name {nml nmh vm worst_input} {dict get $found $name}
    }
} -result {{0.88 0.85 1.5 0} {0.88 0.85 1.5 1}}

test vtc-2.7 {each input gives its lowest nml and nmh over its side states, in either order} -body {
    set first  [figures_of 1.10 0.95 1.5]
    set second [figures_of 0.97 1.30 1.7]
    lmap states [list [list $first $second] [list $second $first]] {
        set found [printed [vtc::report {C} [list $states]]]
        lmap name {nml nmh nml_C nmh_C vm_C vm} {dict get $found $name}
    }
} -result {{0.97 0.95 0.97 0.95 1.5 1.5} {0.97 0.95 0.97 0.95 1.5 1.5}}

test vtc-2.8 {an input without a curve fails the report} -body {
    vtc::report {A B} [list [list [figures_of 1.0 1.0]] {}]
} -returnCodes error -result {no curve to choose from}

#------------------------------------------------------------------------
# Printed figures
#------------------------------------------------------------------------

test vtc-3.1 {every figure is printed once, in order, equal to the computed one} -body {
    set a [vtc::figures {*}[sampled {expr {1.6 * (1 - tanh(7 * ($x - 1.6)))}}]]
    set b [vtc::figures {*}[sampled {expr {1.5 * (1 - tanh(6 * ($x - 1.5)))}}]]
    set lines [vtc::report {A B} [list [list $a] [list $b]]]
    set found [printed $lines]
    set chosen [lindex [list $a $b] [dict get $found worst_input]]
    set wrong {}
    foreach name {vm vil vih voh vol} {
        if {[dict get $found $name] != [dict get $chosen $name]} { lappend wrong $name }
    }
    foreach name {nml nmh} {
        if {[dict get $found $name] != min([dict get $a $name], [dict get $b $name])} { lappend wrong $name }
    }
    foreach input {A B} figures [list $a $b] {
        foreach name {nml nmh vm} {
            if {[dict get $found ${name}_$input] != [dict get $figures $name]} { lappend wrong ${name}_$input }
        }
    }
    list [dict keys $found] [llength $lines] $wrong
} -result {{vm vil vih voh vol nml nmh worst_input nml_A nmh_A vm_A nml_B nmh_B vm_B} 14 {}}

test vtc-3.2 {margins either side of 0.9 V are printed as they are} -body {
    set lines {}
    foreach nml {0.899 0.901 0.8999999} {
        lappend lines [lsearch -inline [vtc::report A [list [list [figures_of $nml 1.2]]]] "nml = *"]
    }
    set lines
} -result {{nml = 0.899} {nml = 0.901} {nml = 0.8999999}}

test vtc-3.3 {a negative margin of a low-gain curve is printed, not clipped} -body {
    set figures [vtc::figures {*}[sampled {expr {1.65 * (1 - tanh(0.7 * ($x - 0.6)))}}]]
    set found [printed [vtc::report A [list [list $figures]]]]
    list [expr {[dict get $figures nml] < -0.5}] [expr {[dict get $found nml] == [dict get $figures nml]}] \
         [expr {[dict get $found nml_A] < 0}]
} -result {1 1 1}

#------------------------------------------------------------------------
# Garbled and unusable curves
#------------------------------------------------------------------------

test vtc-4.1 {a field that is no number fails} -body {
    vtc::read_curve $cases/nonnumber.txt 0 3.3
} -returnCodes error -result "$cases/nonnumber.txt line 101 holds '1.6500000O+00', which is no number"

test vtc-4.2 {nan from ngspice fails} -body {
    vtc::read_curve $cases/nan.txt 0 3.3
} -returnCodes error -result "$cases/nan.txt line 201 holds '-nan', which is no number"

test vtc-4.3 {a file cut short at a line end fails} -body {
    vtc::read_curve $cases/truncated.txt 0 3.3
} -returnCodes error -result "$cases/truncated.txt sweeps 0 to 1.2 V, not 0 to 3.3 V; it is cut short"

test vtc-4.4 {a file cut inside a line fails} -body {
    vtc::read_curve $cases/cut_line.txt 0 3.3
} -returnCodes error -result "$cases/cut_line.txt line 151 holds 1 field, not 2"

test vtc-4.5 {a missing or empty file fails} -body {
    set empty [exec mktemp -t tub-smith-vtc-empty.XXXXXX]
    try {
        list [catch {vtc::read_curve $cases/none.txt} missing] $missing \
             [catch {vtc::read_curve $empty} short] [string match "* holds 0 points, fewer than 20" $short]
    } finally {
        file delete $empty
    }
} -result [list 1 "$cases/none.txt is missing" 1 1]

test vtc-4.6 {an input that does not step upward fails} -body {
    set path [exec mktemp -t tub-smith-vtc-order.XXXXXX]
    try {
        set channel [open $path w]
        puts $channel "0.0 3.3\n0.2 3.3\n0.1 3.2"
        close $channel
        vtc::read_curve $path
    } finally {
        file delete $path
    }
} -returnCodes error -match glob -result {* line 3: the input steps from 0.2 to 0.1, not upward}

test vtc-4.7 {a straight line never reaches slope -1} -body {
    vtc::figures {*}[vtc::read_curve $cases/straight.txt 0 3.3]
} -returnCodes error -result {the slope never reaches -1}

test vtc-4.8 {a curve that starts steep crosses slope -1 only once} -body {
    vtc::figures {*}[vtc::read_curve $cases/steep_start.txt 0 3.3]
} -returnCodes error -result {the slope crosses -1 only once}

test vtc-4.9 {a bump of 50 mV makes the curve non-monotonic} -body {
    vtc::figures {*}[vtc::read_curve $cases/bump.txt 0 3.3]
} -returnCodes error -match glob -result {the curve is not monotonic: Vout turns back by * mV at Vin = 0.5* V on a falling curve}

test vtc-4.10 {a low-swing rising curve never crosses Vout = Vin} -body {
    vtc::figures {*}[vtc::read_curve $cases/low_swing.txt 0 3.3]
} -returnCodes error -result {the curve never crosses Vout = Vin}

test vtc-4.11 {an output that does not move has no direction} -body {
    vtc::figures {*}[sampled {expr {3.3}}]
} -returnCodes error -result {the output does not switch: Vout ends within 1.0 mV of where it starts}

#------------------------------------------------------------------------
# Curves, deck and settings
#------------------------------------------------------------------------

test vtc-5.1 {each input is swept in every state where the output follows it} -body {
    lmap curve [vtc::curves AOI21X1] {
        lassign $curve input levels sense file
        list $input $levels $file
    }
} -result {{A {B 1 C 0} vtc_A_1.txt} {B {A 1 C 0} vtc_B_1.txt} {C {A 0 B 0} vtc_C_1.txt} {C {A 0 B 1} vtc_C_2.txt} {C {A 1 B 0} vtc_C_3.txt}}

test vtc-5.2 {the deck sets the side levels before each sweep and leaves the output unloaded} -body {
    set deck [vtc::deck NAND2X1 {A B Y VDD VNB VSS} /h.spice /c.spice 3.0 -0.5 [vtc::curves NAND2X1]]
    set lines [split [string trim $deck] \n]
    list [lrange $lines 3 8] [lrange $lines 12 end]
} -result {{{vvdd vdd 0 3.0} {vvnb vnb 0 -0.5} {vvss vss 0 0} {vin_a in_a 0 0} {vin_b in_b 0 0} {xdut in_a in_b out vdd vnb vss NAND2X1}} {{alter vin_b dc = 3.0} {dc vin_a 0 3.0 0.001} {wrdata vtc_A_1.txt v(out)} {alter vin_a dc = 3.0} {dc vin_b 0 3.0 0.001} {wrdata vtc_B_1.txt v(out)} quit .endc .end}}

test vtc-5.3 {ports are taken in the netlist's order} -body {
    set path [exec mktemp -t tub-smith-vtc-net.XXXXXX]
    try {
        set channel [open $path w]
        puts $channel ".subckt INVX1 VSS Y\n+ A VDD VNB\n.ends"
        close $channel
        set ports [vtc::subckt_ports $path INVX1]
        list $ports [lindex [split [vtc::deck INVX1 $ports /h /c 3.3 0 [vtc::curves INVX1]] \n] 7]
    } finally {
        file delete $path
    }
} -result {{VSS Y A VDD VNB} {xdut vss out in_a vdd vnb INVX1}}

test vtc-5.4 {a port the bench cannot drive, or a missing cell, fails} -body {
    list [catch {vtc::deck INVX1 {A Y VDD VNB VSS VDDL} /h /c 3.3 0 {}} odd] $odd \
         [catch {vtc::subckt_ports $cases/no_cell.spice INVX1} none] [string match "* holds no .subckt INVX1" $none] \
         [catch {vtc::curves FILL} fill] $fill
} -result {1 {INVX1 has a port VDDL that the bench cannot drive} 1 1 1 {FILL has no logic input to sweep}}

test vtc-5.5 {VNB comes from SIGNOFF_VNB, else from the header} -body {
    global env
    set header [exec mktemp -t tub-smith-vtc-header.XXXXXX]
    set saved [array get env SIGNOFF_VNB]
    try {
        set channel [open $header w]
        puts $channel "* x\n.param vdd=3.3\n.param vnb = -1.0"
        close $channel
        unset -nocomplain env(SIGNOFF_VNB)
        set from_header [vtc::tub_bias $header]
        set env(SIGNOFF_VNB) 0.3
        set from_corner [vtc::tub_bias $header]
        unset env(SIGNOFF_VNB)
        set channel [open $header w]
        puts $channel "* x\n.param vdd=3.3"
        close $channel
        list $from_header $from_corner [catch {vtc::tub_bias $header} message] [string match "neither SIGNOFF_VNB *" $message]
    } finally {
        unset -nocomplain env(SIGNOFF_VNB)
        array set env $saved
        file delete $header
    }
} -result {-1.0 0.3 1 1}

test vtc-5.6 {the log check finds ngspice errors} -body {
    llength [vtc::log_errors "Circuit: x\nError: unknown subckt: xdut in_a out INVX1\nngspice-45 done\nError on line 3 :\n doAnalyses: iteration limit reached"]
} -result 3

test vtc-5.7 {a sweep whose first point took the transient fallback fails, a recovered gmin step passes} -body {
    list [vtc::log_errors "Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\nNote: Source stepping completed"] \
        [vtc::log_errors "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully"]
} -result {{} {{Warning: source stepping failed} {Note: Transient op started} {Note: Transient op finished successfully}}}

#------------------------------------------------------------------------
# Bench runs
#------------------------------------------------------------------------

test vtc-6.1 {without the signoff settings the bench stops with a message} -body {
    run_bench INVX1 {SIGNOFF_HEADER "" SIGNOFF_NETLIST "" SIGNOFF_DIR "" SIGNOFF_VDD ""}
} -result {1 {} {vtc: SIGNOFF_HEADER is not set; the bench runs under signoff sim or signoff run}}

test vtc-6.2 {an error in the ngspice log fails the bench, and nothing is printed} -body {
    lassign [fake_run {echo 'Error: unknown subckt: xdut in_a out vdd vnb 0 invx1'}] status output message
    list $status $output $message
} -match glob -result {1 {} {vtc: ngspice failed: Error: unknown subckt: * see */run/vtc.log}}

test vtc-6.3 {a missing curve after a clean ngspice run fails the bench} -body {
    fake_run {echo 'ngspice-45 done'}
} -match glob -result {1 {} {vtc: INVX1 input A, side -: */run/vtc_A_1.txt is missing}}

test vtc-6.4 {a curve that rises where the function falls fails the bench} -body {
    fake_run "cp $cases/rising.txt vtc_A_1.txt"
} -result {1 {} {vtc: INVX1 input A, side -: the curve is rising, but the function makes it falling}}

test vtc-6.5 {the bench prints the figures of its curve file exactly} -body {
    lassign [fake_run "cp $cases/inverter.txt vtc_A_1.txt"] status output message
    set found [printed [split $output \n]]
    set figures [vtc::figures {*}[vtc::read_curve $cases/inverter.txt 0 3.3]]
    set wrong {}
    foreach name {vm vil vih voh vol nml nmh} {
        if {[dict get $found $name] != [dict get $figures $name]} { lappend wrong $name }
    }
    list $status $message $wrong [dict get $found worst_input]
} -result {0 {} {} 0}

test vtc-6.6 {INVX1 schematic at tt: margins and switching threshold} -body {
    set folder [exec mktemp -d -t tub-smith-vtc.XXXXXX]
    try {
        write_header $folder/header.spice
        lassign [run_bench INVX1 [list SIGNOFF_HEADER $folder/header.spice SIGNOFF_NETLIST $cases/INVX1.spice \
            SIGNOFF_DIR $folder/run SIGNOFF_VDD 3.3 SIGNOFF_VNB "" SPICE_USERINIT_DIR ""]] status output message
        if {$status != 0} {
            error "the run failed: $message"
        }
        set found [printed [split $output \n]]
        set nml [dict get $found nml]
        set nmh [dict get $found nmh]
        set vm  [dict get $found vm]
        list [expr {$nml >= 0.5 && $nml <= 1.6}] [expr {$nmh >= 0.5 && $nmh <= 1.6}] \
             [expr {abs($vm - 1.589) < 0.02}] [dict get $found worst_input] \
             [expr {$nml == [dict get $found nml_A]}] [file exists $folder/run/vtc_A_1.txt]
    } finally {
        file delete -force $folder
    }
} -result {1 1 1 0 1 1}

cleanupTests
