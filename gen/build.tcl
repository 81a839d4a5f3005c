#------------------------------------------------------------------------
# build.tcl  Batch entry: one cell into .mag, GDS and LEF
#------------------------------------------------------------------------

# Run as: TUB_CELL=INVX1 [TUB_OPTIONS="drive 2"] [TUB_OUT=build]
#   magic -dnull -noconsole -rcfile <kit magicrc> gen/build.tcl
# A failed build exits 1 and leaves no view behind.

namespace eval recipe {}
namespace eval build {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc build::fail {message} {
    puts stderr "build: $message"
    exit 1
}

proc build::source_file {path what} {
    if {![file readable $path]} {
        build::fail "$what: $path is missing"
    }
    uplevel #0 [list source $path]
}

proc build::run {} {
    variable root
    global env

    # inputs
    foreach name {TUB_CELL} {
        if {![info exists env($name)] || $env($name) eq ""} {
            build::fail "cell: TUB_CELL is not set; allowed: a name from cells.tcl"
        }
    }
    set cell $env(TUB_CELL)
    set given [expr {[info exists env(TUB_OPTIONS)] ? $env(TUB_OPTIONS) : ""}]
    set out [expr {[info exists env(TUB_OUT)] ? $env(TUB_OUT) : "$root/build"}]
    if {[catch {llength $given}] || [llength $given] % 2} {
        build::fail "options: '$given' is not a list of parameter and value pairs"
    }

    build::source_file $root/tech/template.tcl template
    build::source_file $root/cells.tcl "cell list"
    foreach part {params route device row stack} {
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
    set scratch $out/run/$cell
    file delete -force $scratch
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
    property FIXED_BBOX "0 0 $width [route::um $template::row_height]"
    row::thick_oxide $width
    row::apply_hints
    property LEFclass [expr {$recipe eq "tap" ? "CORE WELLTAP" : $recipe eq "endcap" ? "ENDCAP" : $recipe eq "fill" ? "CORE SPACER" : "CORE"}]
    property LEFsite $template::site_name
    property LEFsymmetry "X Y"
    if {[catch {route::label_pins [cells::field $cell ports]} problem]} {
        build::fail $problem
    }
    if {[params::outside_condition $options]} {
        property outside_condition "drawn below L 0.60/0.50 um"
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
    catch {file delete $out/run}
    puts "build: $cell done, width $width um"
}

if {[catch build::run problem]} {
    build::fail $problem
}
quit -noprompt
