#------------------------------------------------------------------------
# resistance.test  Device resistance and sizing study checks
#------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases resistance]
source $root/char/resistance.tcl

#------------------------------------------------------------------------
# Helpers
#------------------------------------------------------------------------

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# {status stderr} of one char/resistance.tcl run; changes holds
# environment variables to set for the run, an empty value unsets one
proc run_resistance {out arguments {changes {}}} {
    global root env
    set saved [array get env]
    dict for {key value} $changes {
        if {$value eq ""} { unset -nocomplain env($key) } else { set env($key) $value }
    }
    set errors [exec mktemp -t tub-smith-resistance-err.XXXXXX]
    try {
        set status 0
        if {[catch {exec [info nameofexecutable] $root/char/resistance.tcl $out {*}$arguments \
                > /dev/null 2> $errors} problem options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] ne "CHILDSTATUS"} {
                error "char/resistance.tcl did not run: $problem"
            }
            set status [lindex $code 2]
        }
        return [list $status [string trim [read_text $errors]]]
    } finally {
        dict for {key value} $changes {
            unset -nocomplain env($key)
            if {[dict exists $saved $key]} { set env($key) [dict get $saved $key] }
        }
        file delete $errors
    }
}

# tables of a report, each a list of rows keyed by the table's header
proc report_tables {path} {
    set tables {}
    set rows {}
    set header {}
    foreach line [split [read_text $path] \n] {
        if {[string trim $line] eq ""} {
            if {$header ne ""} {
                lappend tables $rows
            }
            set rows {}
            set header {}
            continue
        }
        if {[string match #* $line]} {
            continue
        }
        if {$header eq ""} {
            set header $line
            continue
        }
        set row {}
        foreach key $header value $line {
            dict set row $key $value
        }
        lappend rows $row
    }
    if {$header ne ""} {
        lappend tables $rows
    }
    return $tables
}

proc pick {rows args} {
    set found {}
    foreach row $rows {
        set match 1
        foreach {key value} $args {
            if {![dict exists $row $key] || [dict get $row $key] ne $value} {
                set match 0
            }
        }
        if {$match} {
            lappend found $row
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] rows with $args"
    }
    return [lindex $found 0]
}

proc within {value low high} {
    expr {$value >= $low && $value <= $high}
}

#------------------------------------------------------------------------
# Shared results
#------------------------------------------------------------------------

# One default run (tt and ss) and one run at the two bias corners serve
# every test below; a failed run fails each test that reads it.
set shared [exec mktemp -d -t tub-smith-resistance.XXXXXX]
set default_run [run_resistance $shared/default {}]
set bias_run [run_resistance $shared/bias {bias_m1:tt:3.3:25:-1.0 bias_p03:tt:3.3:25:0.3}]

proc results {name file {table 0}} {
    global shared
    upvar #0 ${name}_run run
    lassign $run status message
    if {$status != 0} {
        error "the $name run failed: $message"
    }
    set tables [report_tables [file join $shared $name $file]]
    if {$table >= [llength $tables]} {
        error "$name/$file holds [llength $tables] tables, not [expr {$table + 1}]"
    }
    return [lindex $tables $table]
}

#------------------------------------------------------------------------
# Saturation current against the process specification
#------------------------------------------------------------------------

test resistance-1.1 {HV saturation current lies in the process specification window} -body {
    set rows [results default idsat.txt]
    set nmos [dict get [pick $rows parameter IDSNHV045 device nmos] id_uA_um]
    set pmos [dict get [pick $rows parameter IDSPHV04 device pmos] id_uA_um]
    list [within $nmos 480 640] [expr {$pmos < 0}] [within [expr {abs($pmos)}] 190 290] \
         [within [expr {$nmos / abs($pmos)}] 1.5 3.5]
} -result {1 1 1 1}

test resistance-1.2 {each ngspice run keeps its own deck, log and kit spiceinit} -body {
    global shared
    set folders [lsort [glob -directory $shared/default -type d */*]]
    lappend folders $shared/default/idsat
    set wrong {}
    foreach folder $folders {
        foreach file {deck.sp deck.log .spiceinit} {
            if {![file exists $folder/$file]} {
                lappend wrong "$folder/$file missing"
            }
        }
        set deck [read_text $folder/deck.sp]
        if {![string match "\\* *" $deck] || ![regexp {\nset num_threads=1\n} $deck]} {
            lappend wrong "$folder/deck.sp"
        }
    }
    list [expr {[llength $folders] - 4 * [llength $resistance::corners]}] $wrong
} -result {1 {}}

#------------------------------------------------------------------------
# Methods against each other and a hand estimate
#------------------------------------------------------------------------

test resistance-2.1 {tt NMOS dc resistance is near 3/4 VDD over Idsat of the unit device} -body {
    set row [pick [results default resistance.txt] corner tt device nmos method dc]
    set estimate [expr {0.75 * [dict get $row vdd] / ([dict get $row idsat_uA] * 1e-6)}]
    within [expr {[dict get $row r_ohm] / $estimate}] 0.6 1.4
} -result 1

test resistance-2.2 {tt step resistance is within a factor of 2 of the dc one} -body {
    set rows [results default resistance.txt]
    set ratios {}
    foreach device {nmos pmos} {
        set dc   [dict get [pick $rows corner tt device $device method dc] r_ohm]
        set step [dict get [pick $rows corner tt device $device method step] r_ohm]
        lappend ratios [within [expr {$step / $dc}] 0.5 2.0]
    }
    set ratios
} -result {1 1}

# printed to 0.1 ohm, so each side may be off by half of that
test resistance-2.3 {resistance per um is the resistance times the width} -body {
    set wrong {}
    foreach row [results default resistance.txt] {
        set width [dict get $row w_um]
        set product [expr {[dict get $row r_ohm] * $width}]
        if {abs($product - [dict get $row r_ohm_um]) > 0.05 * $width + 0.051} {
            lappend wrong $row
        }
    }
    set wrong
} -result {}

test resistance-2.4 {the ss corner is slower than tt for both devices and methods} -body {
    set rows [results default resistance.txt]
    set slower {}
    foreach device {nmos pmos} {
        foreach method {dc step} {
            set tt [dict get [pick $rows corner tt device $device method $method] r_ohm_um]
            set ss [dict get [pick $rows corner ss device $device method $method] r_ohm_um]
            lappend slower [expr {$ss > $tt}]
        }
    }
    set slower
} -result {1 1 1 1}

test resistance-2.5 {tub bias moves the NMOS resistance and leaves the PMOS alone} -body {
    set tt   [results default resistance.txt]
    set bias [results bias resistance.txt]
    set found {}
    foreach method {dc step} {
        set nominal [dict get [pick $tt corner tt device nmos method $method] r_ohm]
        set reverse [dict get [pick $bias corner bias_m1 device nmos method $method] r_ohm]
        set forward [dict get [pick $bias corner bias_p03 device nmos method $method] r_ohm]
        set pmos    [dict get [pick $tt corner tt device pmos method $method] r_ohm]
        set pmos_m1 [dict get [pick $bias corner bias_m1 device pmos method $method] r_ohm]
        lappend found [expr {$reverse > $nominal}] [expr {$forward < $nominal}] \
            [expr {$pmos_m1 == $pmos}]
    }
    set found
} -result {1 1 1 1 1 1}

#------------------------------------------------------------------------
# P/N ratio
#------------------------------------------------------------------------

test resistance-3.1 {tt P/N ratio lies in 1.8..3.0 and is Rp/Rn as printed} -body {
    set rows   [results default resistance.txt]
    set ratios [results default resistance.txt 1]
    set found {}
    foreach method {dc step} {
        set ratio [pick $ratios corner tt method $method]
        set rn [dict get [pick $rows corner tt device nmos method $method] r_ohm_um]
        set rp [dict get [pick $rows corner tt device pmos method $method] r_ohm_um]
        set printed [dict get $ratio wp_wn]
        lappend found [within $printed 1.8 3.0] \
            [expr {abs($printed - $rp / $rn) < 0.001}] \
            [expr {$rn == [dict get $ratio rn_ohm_um] && $rp == [dict get $ratio rp_ohm_um]}]
    }
    set found
} -result {1 1 1 1 1 1}

#------------------------------------------------------------------------
# ngspice output parser
#------------------------------------------------------------------------

test resistance-4.1 {a good log gives its measure and its printed vector} -body {
    set text [read_text $cases/good.txt]
    list [resistance::parse_measure $text r_area] [resistance::parse_measure $text idsat]
} -result {12018.1 0.0003499206}

test resistance-4.2 {a failed measure raises an error} -body {
    resistance::parse_measure [read_text $cases/failed.txt] t50
} -returnCodes error -result {measure t50 failed: Error: measure  t50  trig(TARG) : out of interval}

test resistance-4.3 {a nan value raises an error} -body {
    resistance::parse_measure [read_text $cases/nan.txt] idsat
} -returnCodes error -result {idsat reads '-nan', not a number}

test resistance-4.4 {a missing name raises an error} -body {
    resistance::parse_measure [read_text $cases/missing.txt] idsat
} -returnCodes error -result {no value of idsat in the ngspice output}

test resistance-4.5 {a name given twice raises an error} -body {
    resistance::parse_measure "t50 = 1.0e-10\nt50 = 2.0e-10\n" t50
} -returnCodes error -result {t50 is given 2 times in the ngspice output}

test resistance-4.6 {the log check refuses a failed measure} -body {
    resistance::check_log [read_text $cases/failed.txt]
} -returnCodes error -result {ngspice reported: Error: measure  t50  trig(TARG) : out of interval}

test resistance-4.7 {garbled or failing ngspice stops the study} -body {
    set bin [exec mktemp -d -t tub-smith-resistance-bin.XXXXXX]
    try {
        set found {}
        foreach {body expected} {
            {echo "garbled output"; exit 0}  {*: no value of id_nmos in the ngspice output}
            {echo "doAnalyses: TRAN"; exit 3} {resistance: ngspice failed in *}
        } {
            set channel [open $bin/ngspice w]
            puts $channel "#!/bin/sh\n$body"
            close $channel
            file attributes $bin/ngspice -permissions 0755
            lassign [run_resistance $bin/out {} [list PATH $bin:$::env(PATH)]] status message
            lappend found $status [string match $expected $message] \
                [file exists $bin/out/resistance.txt]
        }
        set found
    } finally {
        file delete -force $bin
    }
} -result {1 1 0 1 1 0}

#------------------------------------------------------------------------
# Refused corners and kit
#------------------------------------------------------------------------

test resistance-5.1 {a corner with a vdd that is not a number is refused} -body {
    set out [exec mktemp -d -t tub-smith-resistance.XXXXXX]
    try {
        lassign [run_resistance $out/run {tt:tt:abc:25:0}] status message
        list $status $message [file exists $out/run]
    } finally {
        file delete -force $out
    }
} -result {1 {resistance: corner 'tt:tt:abc:25:0': vdd 'abc' is not a number} 0}

test resistance-5.2 {a process outside the kit's corners is refused} -body {
    set out [exec mktemp -d -t tub-smith-resistance.XXXXXX]
    try {
        lassign [run_resistance $out/run {x:nokit:3.3:25:0}] status message
        list $status $message [file exists $out/run]
    } finally {
        file delete -force $out
    }
} -result {1 {resistance: corner 'x:nokit:3.3:25:0': process 'nokit' is not one of tt, ss, ff, sf, fs} 0}

test resistance-5.3 {corners with four or six fields are refused} -body {
    list [catch {resistance::parse_corner tt:tt:3.3:25} four] $four \
         [catch {resistance::parse_corner tt:tt:3.3:25:0:1} six] $six
} -result {1 {corner 'tt:tt:3.3:25' needs five fields, name:process:vdd:temp:vnb} 1 {corner 'tt:tt:3.3:25:0:1' needs five fields, name:process:vdd:temp:vnb}}

test resistance-5.4 {a bias corner is taken with colons or spaces} -body {
    list [resistance::parse_corner bias_m1:tt:3.3:25:-1.0] \
         [resistance::parse_corner "bias_p03 ss 3.0 125 +0.3"]
} -result {{name bias_m1 process tt vdd 3.3 temp 25 vnb -1.0} {name bias_p03 process ss vdd 3.0 temp 125 vnb +0.3}}

test resistance-5.5 {a missing kit stops the study with a message} -body {
    set out [exec mktemp -d -t tub-smith-resistance.XXXXXX]
    try {
        set found {}
        foreach kit [list $out/kit ""] {
            lassign [run_resistance $out/run {} [list PDK_ROOT $kit]] status message
            lappend found $status [file exists $out/run/resistance.txt]
        }
        lappend found $message
    } finally {
        file delete -force $out
    }
} -result {1 0 1 0 {resistance: PDK_ROOT is not set; the IHP SG13G2 kit is needed}}

test resistance-5.6 {the default corners are those of the configuration, over the locked limits} -body {
    global root
    set limits {}
    set inside 0
    foreach line [split [read_text $root/signoff/tub-smith.limits.toml] \n] {
        if {[regexp {^\[\[?(\w+)\]\]?} $line -> table]} {
            if {$inside} { lappend limits $corner }
            set inside [expr {$table eq "corner"}]
            set corner {}
        } elseif {$inside && [regexp {^(\w+)\s*=\s*"?([^"]*?)"?\s*$} $line -> key value]} {
            if {$key eq "params" && [regexp {vnb\s*=\s*([-+0-9.eE]+)} $value -> vnb]} {
                dict set corner vnb $vnb
            } else {
                dict set corner $key $value
            }
        }
    }
    if {$inside} { lappend limits $corner }
    set compared {}
    foreach expected $limits actual [lrange $resistance::corners 0 [llength $limits]-1] {
        set same 1
        foreach key {name process} {
            if {[dict get $expected $key] ne [dict get $actual $key]} { set same 0 }
        }
        foreach key {vdd temp vnb} {
            if {[dict get $expected $key] != [dict get $actual $key]} { set same 0 }
        }
        lappend compared [dict get $actual name] $same
    }
    list $compared [lmap corner $resistance::corners {dict get $corner name}]
} -result {{tt 1 ss 1 tt_rbb 1 tt_fbb 1 ss_rbb 1 ss_fbb 1 ff_fbb 1 ff_hot_fbb 1} {tt ss tt_rbb tt_fbb ss_rbb ss_fbb ff_fbb ff_hot_fbb}}

file delete -force $shared
cleanupTests
