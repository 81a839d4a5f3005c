#------------------------------------------------------------------------
# build.test  Magic batch build in a scratch copy
#------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

#------------------------------------------------------------------------
# Helpers
#------------------------------------------------------------------------

proc magicrc {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set path $env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
    if {![file readable $path]} {
        error "$path is missing"
    }
    return $path
}

proc scratch_copy {} {
    global root
    set scratch [exec mktemp -d -t tub-smith-build.XXXXXX]
    foreach part {tech cells.tcl gen} {
        file copy $root/$part $scratch/$part
    }
    return $scratch
}

# {status stdout stderr} of one build run from the scratch folder; options
# are given under a variant name unless the caller names one
proc run_build {scratch cell options {variant ""} {environment {}}} {
    if {[auto_execok magic] eq ""} {
        error "magic is not on PATH"
    }
    if {$variant eq "" && $options ne ""} {
        set variant trial
    }
    set command [list env TUB_CELL=$cell TUB_VARIANT=$variant TUB_OPTIONS=$options \
        TUB_OUT=$scratch/build {*}$environment magic -dnull -noconsole -rcfile [magicrc] gen/build.tcl]
    set here [pwd]
    cd $scratch
    try {
        # Magic reads its console when a script stops short of quit, so
        # stdin comes from /dev/null to end such a run instead of hanging.
        set status 0
        if {[catch {exec {*}$command < /dev/null > magic.out 2> magic.err} problem options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] ne "CHILDSTATUS"} {
                error "magic did not run to an exit: $problem"
            }
            set status [lindex $code 2]
        }
        return [list $status [read_text magic.out] [read_text magic.err]]
    } finally {
        cd $here
    }
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# build: lines that gen/build.tcl writes to stderr
proc build_messages {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^build: (.*)$} $line -> message]} {
            lappend found $message
        }
    }
    return $found
}

# every file under build, so that a view left in any folder shows
proc views_left {scratch cell} {
    set found {}
    set folders [list $scratch/build]
    while {[llength $folders]} {
        set folders [lassign $folders folder]
        foreach path [lsort [glob -nocomplain -directory $folder *]] {
            if {[file isdirectory $path]} {
                lappend folders $path
            } else {
                lappend found [string range $path [string length $scratch/build/] end]
            }
        }
    }
    return $found
}

# folders left under build, empty ones included
proc folders_left {scratch} {
    set found {}
    set folders [list $scratch/build]
    while {[llength $folders]} {
        set folders [lassign $folders folder]
        foreach path [lsort [glob -nocomplain -directory $folder -types d *]] {
            lappend folders $path
            lappend found [string range $path [string length $scratch/build/] end]
        }
    }
    return $found
}

# {status messages views} of a build expected to fail
proc failed_build {scratch cell options {variant ""}} {
    lassign [run_build $scratch $cell $options $variant] status out err
    return [list $status [build_messages $err] [views_left $scratch $cell]]
}

set setup   {set scratch [scratch_copy]}
set cleanup {file delete -force $scratch}

#------------------------------------------------------------------------
# Missing inputs
#------------------------------------------------------------------------

test build-1.1 {a missing row template fails and leaves no view} -setup $setup -body {
    file delete $scratch/tech/template.tcl
    failed_build $scratch INVX1 {}
} -cleanup $cleanup -match glob -result {1 {{template: */tech/template.tcl is missing}} {}}

test build-1.2 {a missing recipe fails and leaves no view} -setup $setup -body {
    file delete $scratch/gen/cells/inverter.tcl
    failed_build $scratch INVX1 {}
} -cleanup $cleanup -match glob -result {1 {{recipe: */gen/cells/inverter.tcl is missing}} {}}

#------------------------------------------------------------------------
# Rejected parameters
#------------------------------------------------------------------------

test build-2.1 {a wrong kit fails and leaves no view} -setup $setup -body {
    failed_build $scratch INVX1 {kit nokit}
} -cleanup $cleanup -result {1 {{kit: 'nokit' is not supported; allowed: ihp-sg13g2}} {}}

test build-2.2 {drive 0 fails and leaves no view} -setup $setup -body {
    failed_build $scratch INVX1 {drive 0}
} -cleanup $cleanup -result {1 {{drive: '0' is not a finger count; allowed: 1 to 4}} {}}

test build-2.3 {nmos_l 0.44 fails and leaves no view} -setup $setup -body {
    failed_build $scratch INVX1 {nmos_l 0.44}
} -cleanup $cleanup -result {1 {{nmos_l: '0.44' is under the layout-rule minimum; allowed: 0.45 to 2.00 um in steps of 0.01 um}} {}}

test build-2.4 {multiplier 0 fails and leaves no view} -setup $setup -body {
    failed_build $scratch INVX1 {multiplier 0}
} -cleanup $cleanup -result {1 {{multiplier: '0' is not a positive integer; allowed: 1 to 4 at drive 1}} {}}

test build-2.5 {an unknown cell fails and leaves no view} -setup $setup -body {
    failed_build $scratch NOPE {}
} -cleanup $cleanup -match glob -result {1 {{cell: 'NOPE' is not in the cell list; allowed: INVX1, *}} {}}

#------------------------------------------------------------------------
# Release build
#------------------------------------------------------------------------

test build-3.1 {INVX1 with defaults writes all three views} -setup $setup -body {
    lassign [run_build $scratch INVX1 {}] status out err
    set sizes {}
    foreach view [views_left $scratch INVX1] {
        lappend sizes $view [expr {[file size $scratch/build/$view] > 0}]
    }
    set macro [regexp {\nMACRO INVX1\n} [read_text $scratch/build/lef/INVX1.lef]]
    list $status [build_messages $out] [build_messages $err] $sizes $macro
} -cleanup $cleanup -match glob -result {0 {{INVX1 done, width * um}} {} {gds/INVX1.gds 1 lef/INVX1.lef 1 mag/INVX1.mag 1} 1}

test build-3.2 {the variants take their options from the cell list} -setup $setup -body {
    set found {}
    foreach cell {NAND2X2 INVX1L10} {
        lassign [run_build $scratch $cell {}] status out err
        lappend found $status [build_messages $out]
    }
    set found
} -cleanup $cleanup -result {0 {{NAND2X2 done, width 8.500 um}} 0 {{INVX1L10 done, width 2.000 um}}}

test build-3.3 {a case cell below the 3.3 V condition is marked in its layout, a release cell is not} -setup $setup -body {
    set channel [open $scratch/cells.tcl a]
    puts $channel [read_text $root/tests/cases/cells/outside.tcl]
    close $channel
    set found {}
    foreach cell {INVX1L05 INVX1L10} {
        lassign [run_build $scratch $cell {}] status
        lappend found $status [regexp -all -inline -line {^string outside_condition .*$} \
            [read_text $scratch/build/mag/$cell.mag]]
    }
    set found
} -cleanup $cleanup -result {0 {{string outside_condition drawn below L 0.60/0.50 um}} 0 {}}

#------------------------------------------------------------------------
# Release build and variants
#------------------------------------------------------------------------

test build-4.1 {options without a variant name are refused and leave no view} -setup $setup -body {
    lassign [run_build $scratch INVX1 {nmos_l 0.45} {} {TUB_VARIANT=}] status out err
    list $status [build_messages $err] [views_left $scratch INVX1]
} -cleanup $cleanup -result {1 {{options: TUB_OPTIONS is given without TUB_VARIANT; a release cell is built from cells.tcl alone}} {}}

test build-4.2 {a variant goes to its own folder and never over the release views} -setup $setup -body {
    lassign [run_build $scratch INVX1 {}] first
    set release [file mtime $scratch/build/gds/INVX1.gds]
    set before [exec md5sum $scratch/build/gds/INVX1.gds]
    after 1100
    lassign [run_build $scratch INVX1 {pmos_l 0.60} L060] second
    list $first $second [views_left $scratch INVX1] \
        [expr {[exec md5sum $scratch/build/gds/INVX1.gds] eq $before}] \
        [expr {[file mtime $scratch/build/gds/INVX1.gds] == $release}]
} -cleanup $cleanup -result {0 0 {gds/INVX1.gds lef/INVX1.lef mag/INVX1.mag variant/L060/gds/INVX1.gds variant/L060/lef/INVX1.lef variant/L060/mag/INVX1.mag} 1 1}

test build-4.3 {a variant name that is no name is refused} -setup $setup -body {
    failed_build $scratch INVX1 {pmos_l 0.60} ../INVX1
} -cleanup $cleanup -result {1 {{variant: '../INVX1' is no name; allowed: a letter, then letters, digits and _}} {}}

test build-4.4 {a recipe that fails leaves no scratch folder, only the shared run folder} -setup $setup -body {
    set recipe $scratch/gen/cells/inverter.tcl
    set channel [open $recipe a]
    puts $channel {proc recipe::inverter {cell options} { error "deliberate stop" }}
    close $channel
    lassign [run_build $scratch INVX1 {}] status out err
    list $status [build_messages $err] [folders_left $scratch]
} -cleanup $cleanup -result {1 {{recipe inverter: deliberate stop}} run}

test build-4.5 {a PDK_ROOT without the kit is named in the message} -setup $setup -body {
    lassign [run_build $scratch INVX1 {} {} [list PDK_ROOT=$scratch/nokit]] status out err
    list $status [build_messages $err] [views_left $scratch INVX1]
} -cleanup $cleanup -result {1 {{kit: PDK_ROOT must name the folder that holds ihp-sg13g2}} {}}

test build-4.6 {a cell with options of its own still refuses options without a variant name} -setup $setup -body {
    lassign [run_build $scratch NAND2X2 {multiplier 1} {} {TUB_VARIANT=}] status out err
    list $status [build_messages $err] [views_left $scratch NAND2X2]
} -cleanup $cleanup -result {1 {{options: TUB_OPTIONS is given without TUB_VARIANT; a release cell is built from cells.tcl alone}} {}}

cleanupTests
