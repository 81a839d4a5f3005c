#------------------------------------------------------------------------
# lef.test  Library LEF writer checks
#------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases lef]
source $root/tech/template.tcl
source $root/cells.tcl

#------------------------------------------------------------------------
# Helpers
#------------------------------------------------------------------------

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# {status stderr written text} of one gen/lef.tcl run into a fresh folder
proc run_lef {from cells} {
    global root
    set out [exec mktemp -d -t tub-smith-lef.XXXXXX]
    try {
        set status 0
        if {[catch {exec [info nameofexecutable] $root/gen/lef.tcl $from $out {*}$cells \
                2> $out/lef.err} problem options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] ne "CHILDSTATUS"} {
                error "gen/lef.tcl did not run: $problem"
            }
            set status [lindex $code 2]
        }
        set written [file exists $out/tubsmith.lef]
        set text    [expr {$written ? [read_text $out/tubsmith.lef] : ""}]
        return [list $status [string trim [read_text $out/lef.err]] $written $text]
    } finally {
        file delete -force $out
    }
}

# pin blocks of one macro, in file order, as {name text ...}
proc macro_pins {text cell} {
    if {![regexp "\nMACRO $cell\n(.*?)\nEND $cell\n" $text -> body]} {
        error "no MACRO $cell in the library LEF"
    }
    set pins {}
    set pin ""
    foreach line [split $body \n] {
        if {$pin eq "" && [regexp {^  PIN (\S+)$} $line -> pin]} {
            set block [list $line]
        } elseif {$pin ne ""} {
            lappend block $line
            if {$line eq "  END $pin"} {
                lappend pins $pin [join $block \n]
                set pin ""
            }
        }
    }
    if {$pin ne ""} {
        error "PIN $pin of $cell has no END in the library LEF"
    }
    return $pins
}

proc tech_lef {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    return $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
}

# ODB-0034 lines of OpenROAD for one placed INVX1 of the given library
# LEF, its VNB on a net, after optimize_mirroring, which locates every pin
proc located {text} {
    global root
    set folder [exec mktemp -d -t tub-smith-lef-or.XXXXXX]
    try {
        set channel [open $folder/tubsmith.lef w]
        puts -nonewline $channel $text
        close $channel
        set channel [open $folder/place.tcl w]
        puts $channel [join [list \
            [list read_lef [tech_lef]] \
            [list read_lef $root/lef/tubsmith_site.lef] \
            [list read_lef $folder/tubsmith.lef] \
            {set db [ord::get_db]} \
            {set block [odb::dbBlock_create [odb::dbChip_create $db [$db getTech]] top]} \
            {foreach lib [$db getLibs] { if {[$lib findSite TubSite] ne "NULL"} { set site [$lib findSite TubSite] } }} \
            {odb::dbRow_create $block ROW_0 $site 0 0 R0 HORIZONTAL 20 500} \
            {set inst [odb::dbInst_create $block [$db findMaster INVX1] INV_0]} \
            {$inst setLocation 2000 0} \
            {$inst setPlacementStatus PLACED} \
            {[$inst findITerm VNB] connect [odb::dbNet_create $block VNB]} \
            {optimize_mirroring} \
            {puts "located: done"}] \n]
        close $channel
        set status [catch {exec openroad -exit -no_init -no_splash $folder/place.tcl < /dev/null 2>@1} output]
    } finally {
        file delete -force $folder
    }
    if {$status || ![regexp -line {^located: done$} $output]} {
        error "OpenROAD did not place INVX1: $output"
    }
    return [lsort -unique [regexp -all -inline -line {^.*ODB-0034.*$} $output]]
}

#------------------------------------------------------------------------
# Faulty abstracts
#------------------------------------------------------------------------

test lef-1.1 {a missing per-cell LEF fails and writes no library} -body {
    lrange [run_lef $cases/good {INVX1 FILL}] 0 2
} -match glob -result {1 {lef: */tests/cases/lef/good/FILL.lef is missing} 0}

test lef-1.2 {a LEF cut off before END INVX1 fails} -body {
    lrange [run_lef $cases/garbled INVX1] 0 2
} -result {1 {lef: no MACRO INVX1 in its abstract} 0}

test lef-1.3 {a pin without END fails} -body {
    lrange [run_lef $cases/pin_without_end INVX1] 0 2
} -result {1 {lef: PIN A of INVX1 has no END} 0}

test lef-1.4 {a pin that is not a port of the cell fails} -body {
    lrange [run_lef $cases/foreign_pin INVX1] 0 2
} -result {1 {lef: INVX1 has a pin B that is not among its ports} 0}

test lef-1.5 {a port with no pin other than VNB fails} -body {
    lrange [run_lef $cases/missing_port INVX1] 0 2
} -result {1 {lef: INVX1 has no pin Y in its abstract} 0}

test lef-1.6 {no cells given fails with the usage} -body {
    lrange [run_lef $cases/good {}] 0 2
} -match glob -result {1 {lef: usage: *} 0}

test lef-1.7 {a cell without SIZE gets no tub pin and fails} -body {
    lrange [run_lef $cases/no_size INVX1] 0 2
} -result {1 {lef: abstract of INVX1: MACRO INVX1 has no SIZE} 0}

#------------------------------------------------------------------------
# Good abstracts
#------------------------------------------------------------------------

# The case pins run VSS Y A VDD, so a writer that kept Magic's order fails.
test lef-2.1 {the case input is out of port order and carries gate poly} -body {
    set text [read_text $cases/good/INVX1.lef]
    list [regexp -all -inline -line {^  PIN \S+$} $text] [regexp {LAYER GatPoly} $text]
} -result {{{  PIN VSS} {  PIN Y} {  PIN A} {  PIN VDD}} 1}

test lef-2.2 {a good input writes the library LEF} -body {
    lrange [run_lef $cases/good {INVX1 TAPBB}] 0 2
} -result {0 {} 1}

test lef-2.3 {pins follow the port order of cells.tcl} -body {
    set text [lindex [run_lef $cases/good {INVX1 TAPBB}] 3]
    set found {}
    foreach cell {INVX1 TAPBB} {
        lappend found [expr {[dict keys [macro_pins $text $cell]] eq [cells::field $cell ports]}]
    }
    set found
} -result {1 1}

test lef-2.4 {INVX1 gets its tub as the VNB port, on LOCKED} -body {
    set text [lindex [run_lef $cases/good INVX1] 3]
    dict get [macro_pins $text INVX1] VNB
} -result [join {
    {  PIN VNB}
    {    DIRECTION INOUT ;}
    {    USE GROUND ;}
    {    PORT}
    {      LAYER LOCKED ;}
    {        RECT 0.000 0.310 1.500 2.360 ;}
    {    END}
    {  END VNB}
} \n]

test lef-2.5 {TAPBB keeps the VNB shapes of its abstract} -body {
    set text [lindex [run_lef $cases/good TAPBB] 3]
    regexp -all -inline {LAYER \S+} [dict get [macro_pins $text TAPBB] VNB]
} -result {{LAYER Metal1} {LAYER Metal2} {LAYER Metal3}}

test lef-2.6 {no pin carries gate poly} -body {
    set text [lindex [run_lef $cases/good {INVX1 TAPBB}] 3]
    set found {}
    foreach cell {INVX1 TAPBB} {
        dict for {pin block} [macro_pins $text $cell] {
            if {[string match "*LAYER GatPoly*" $block]} {
                lappend found $cell/$pin
            }
        }
    }
    set found
} -result {}

test lef-2.7 {pin A keeps its Metal1 shape after the poly} -body {
    set text [lindex [run_lef $cases/good INVX1] 3]
    set block [dict get [macro_pins $text INVX1] A]
    list [regexp -all -inline {LAYER \S+} $block] [regexp -all -inline {RECT [^;]*;} $block]
} -result {{{LAYER Metal1}} {{RECT 0.620 1.900 0.880 2.820 ;}}}

test lef-2.8 {the tub port spans the cell's SIZE} -body {
    set text [lindex [run_lef $cases/wide INVX1] 3]
    regexp -all -inline {RECT [^;]*;} [dict get [macro_pins $text INVX1] VNB]
} -result {{RECT 0.000 0.310 3.000 2.360 ;}}

#------------------------------------------------------------------------
# Cells outside the 3.3 V condition
#------------------------------------------------------------------------

# {status stderr written text} of gen/lef.tcl in a copy of the project
# whose cell list takes the case of tests/cases/cells
proc run_lef_case {case from cells} {
    global root
    set tree [exec mktemp -d -t tub-smith-lef-case.XXXXXX]
    try {
        file mkdir $tree/char
        foreach part {tech gen cells.tcl char/lefsize.tcl} {
            file copy $root/$part $tree/$part
        }
        set channel [open $tree/cells.tcl a]
        puts $channel [read_text $root/tests/cases/cells/$case.tcl]
        close $channel
        set out $tree/out
        file mkdir $out
        set status 0
        if {[catch {exec [info nameofexecutable] $tree/gen/lef.tcl $from $out {*}$cells \
                2> $out/lef.err} problem options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] ne "CHILDSTATUS"} {
                error "gen/lef.tcl did not run: $problem"
            }
            set status [lindex $code 2]
        }
        set written [file exists $out/tubsmith.lef]
        set text    [expr {$written ? [read_text $out/tubsmith.lef] : ""}]
        return [list $status [string trim [read_text $out/lef.err]] $written $text]
    } finally {
        file delete -force $tree
    }
}

test lef-4.1 {a cell below the condition carries it as a macro property} -body {
    lassign [run_lef_case outside $cases/outside {INVX1 INVX1L05}] status problem written text
    list $status $problem \
        [regexp -all -inline -line {^\s*MACRO outside_condition STRING ;$} $text] \
        [regexp -all -inline -line {^\s*PROPERTY .*$} $text] \
        [regexp {\nMACRO INVX1L05\n(?:  [^\n]*\n)*?  PROPERTY outside_condition} $text]
} -result {0 {} {{  MACRO outside_condition STRING ;}} {{  PROPERTY outside_condition "drawn below L 0.60/0.50 um" ;}} 1}

test lef-4.2 {cells inside the condition get no property and no definition} -body {
    lassign [run_lef_case outside $cases/outside INVX1] status problem written text
    list $status [regexp {PROPERTY} $text] [expr {$text eq [lindex [run_lef $cases/outside INVX1] 3]}]
} -result {0 0 1}

test lef-4.3 {a garbled option table stops the writer} -body {
    lrange [run_lef_case odd_options $cases/outside INVX1] 0 2
} -result {1 {lef: cells: options 'nmos_l 1.00 pmos_l' of INVX1L10 are not parameter and value pairs} 0}

test lef-4.4 {OpenROAD reads the property of a cell below the condition} -body {
    source $root/gen/lefcheck.tcl
    set folder [exec mktemp -d -t tub-smith-lef-read.XXXXXX]
    try {
        set channel [open $folder/tubsmith.lef w]
        puts -nonewline $channel [lindex [run_lef_case outside $cases/outside {INVX1 INVX1L05}] 3]
        close $channel
        lefcheck::run [tech_lef] $root/lef/tubsmith_site.lef $folder/tubsmith.lef
    } finally {
        file delete -force $folder
    }
} -result {INVX1 CORE INVX1L05 CORE}

#------------------------------------------------------------------------
# OpenROAD read
#------------------------------------------------------------------------

test lef-3.1 {the written LEF passes the OpenROAD read of gen/lefcheck.tcl} -body {
    source $root/gen/lefcheck.tcl
    set folder [exec mktemp -d -t tub-smith-lef-read.XXXXXX]
    try {
        set channel [open $folder/tubsmith.lef w]
        puts -nonewline $channel [lindex [run_lef $cases/good {INVX1 TAPBB}] 3]
        close $channel
        lefcheck::run [tech_lef] $root/lef/tubsmith_site.lef $folder/tubsmith.lef
    } finally {
        file delete -force $folder
    }
} -result {INVX1 CORE TAPBB CORE_WELLTAP}

test lef-3.2 {OpenROAD locates the VNB pin of a placed INVX1} -body {
    located [lindex [run_lef $cases/good {INVX1 TAPBB}] 3]
} -result {}

# The pin as it was written before, without a port, to show that the
# warning is seen where it arises.
test lef-3.3 {a VNB pin without a port gives ODB-0034} -body {
    set text [lindex [run_lef $cases/good {INVX1 TAPBB}] 3]
    set port "    PORT\n      LAYER LOCKED ;\n        RECT 0.000 0.310 1.500 2.360 ;\n    END\n  END VNB"
    if {[string first $port $text] < 0} {
        error "the written LEF holds no tub port"
    }
    located [string map [list $port "  END VNB"] $text]
} -result {{[WARNING ODB-0034] Can not find physical location of iterm INV_0/VNB}}

cleanupTests
