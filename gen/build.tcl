#------------------------------------------------------------------------
# build.tcl  Batch entry: one cell into .mag, GDS and LEF
#------------------------------------------------------------------------

# Run as: TUB_CELL=INVX1 [TUB_VARIANT=NAME TUB_OPTIONS="drive 2"] [TUB_OUT=build]
#   magic -dnull -noconsole -rcfile <kit magicrc> gen/build.tcl

namespace eval recipe {}
namespace eval build {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable scratch ""
    variable made {}
}

# A failed build leaves neither views nor its scratch folder behind. A
# variant also takes away the empty folders that it made on the way there.
# Release builds run in parallel and share build/run, so they leave it.
proc build::fail {message} {
    variable scratch
    variable made
    puts stderr "build: $message"
    if {$scratch ne ""} {
        cd /
        file delete -force $scratch
        foreach folder $made {
            catch {file delete $folder}
        }
    }
    exit 1
}

proc build::source_file {path what} {
    if {![file readable $path]} {
        build::fail "$what: $path is missing"
    }
    uplevel #0 [list source $path]
}

# bounding box of each layer group of the check, in um
proc build::boxes {} {
    set boxes [dict create]
    foreach {group layers vertical} $check::groups {
        select clear
        box -1000 -1000 1000 1000
        select area [join $layers ,]
        dict set boxes $group [select bbox]
    }
    select clear
    return $boxes
}

proc build::run {} {
    variable root
    variable scratch
    variable made
    global env
    build::source_file $root/tech/template.tcl template

    # inputs
    if {![info exists env(PDK_ROOT)] || ![file isdirectory $env(PDK_ROOT)/$template::kit]} {
        build::fail "kit: PDK_ROOT must name the folder that holds $template::kit"
    }
    if {![info exists env(TUB_CELL)] || $env(TUB_CELL) eq ""} {
        build::fail "cell: TUB_CELL is not set; allowed: a name from cells.tcl"
    }
    set cell $env(TUB_CELL)
    set given [expr {[info exists env(TUB_OPTIONS)] ? $env(TUB_OPTIONS) : ""}]
    set variant [expr {[info exists env(TUB_VARIANT)] ? $env(TUB_VARIANT) : ""}]
    set out [expr {[info exists env(TUB_OUT)] ? $env(TUB_OUT) : "$root/build"}]

    # A release cell takes its parameters from the cell list alone, so
    # options are honoured only for a named variant, in a folder of its own.
    if {$variant eq "" && [string trim $given] ne ""} {
        build::fail "options: TUB_OPTIONS is given without TUB_VARIANT; a release cell is built from cells.tcl alone"
    }
    if {$variant ne ""} {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $variant]} {
            build::fail "variant: '$variant' is no name; allowed: a letter, then letters, digits and _"
        }
        set out $out/variant/$variant
    }
    if {[catch {llength $given}] || [llength $given] % 2} {
        build::fail "options: '$given' is not a list of parameter and value pairs"
    }

    build::source_file $root/cells.tcl "cell list"
    foreach part {params route device row stack check} {
        build::source_file $root/gen/$part.tcl generator
    }
    if {[catch {params::check $cell $given} options]} {
        build::fail $options
    }
    set recipe [cells::field $cell recipe]
    build::source_file $root/gen/cells/$recipe.tcl recipe
    if {[info commands ::recipe::$recipe] eq ""} {
        build::fail "recipe: gen/cells/$recipe.tcl defines no recipe::$recipe"
    }

    # draw in a scratch folder, then move every view into place together
    file delete -force $out/run/$cell
    set made {}
    if {$variant ne ""} {
        for {set folder $out/run} {![file exists $folder]} {set folder [file dirname $folder]} {
            lappend made $folder
        }
    }
    set scratch $out/run/$cell
    file mkdir $scratch
    cd $scratch
    set draft ${cell}_draft
    load $draft -force
    if {[catch {::recipe::$recipe $cell $options} width]} {
        build::fail "recipe $recipe: $width"
    }
    select top cell
    flatten -nolabels $cell
    load $cell
    cellname delete $draft
    set width [route::um $width]

    # a logic cell must fit between two tub ties of a row
    set room [expr {$template::tie_pitch - $template::tap_sites * $template::site_width}]
    if {$recipe ni {tap endcap fill} && $width > $room + 1e-9} {
        build::fail [format "width: %s at %s is %.2f um wide, more than the %.2f um between two tub ties at the %.1f um tie pitch; allowed: fewer fingers or shorter gates" \
            $cell [join [lmap key {drive multiplier nmos_l pmos_l} {string cat $key " " [dict get $options $key]}] ", "] \
            $width $room $template::tie_pitch]
    }
    property FIXED_BBOX "0 0 $width [route::um $template::row_height]"
    row::thick_oxide $width
    row::apply_hints
    property LEFclass [expr {$recipe eq "tap" ? "CORE WELLTAP" : $recipe eq "endcap" ? "ENDCAP PRE" : $recipe eq "fill" ? "CORE SPACER" : "CORE"}]
    property LEFsite $template::site_name
    property LEFsymmetry "X Y"
    if {[catch {route::label_pins [cells::field $cell ports]} problem]} {
        build::fail $problem
    }
    set note [params::condition_note $options]
    if {$note ne ""} {
        property outside_condition $note
    }
    set problems [check::inside [build::boxes] $width $template::row_height]
    if {$problems ne ""} {
        build::fail [join $problems "\nbuild: "]
    }
    save $cell.mag
    gds write $cell.gds
    lef write $cell.lef

    foreach {kind extension} {mag mag gds gds lef lef} {
        if {![file exists $cell.$extension]} {
            build::fail "write: $cell.$extension was not written"
        }
    }
    foreach {kind extension} {mag mag gds gds lef lef} {
        file mkdir $out/$kind
        file rename -force $cell.$extension $out/$kind/$cell.$extension
    }
    cd $root
    file delete -force $scratch
    if {$variant ne ""} {
        catch {file delete $out/run}
    }
    set scratch ""
    puts "build: $cell done, width $width um"
}

if {[catch build::run problem]} {
    build::fail $problem
}
quit -noprompt
