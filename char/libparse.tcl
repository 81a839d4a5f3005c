#------------------------------------------------------------------------
# libparse.tcl  Liberty reader into nested Tcl dicts
#------------------------------------------------------------------------

namespace eval libparse {
    # comment, string, continuation, punctuation, word, any other character;
    # a string crosses a line only after a backslash, and a word may hold a
    # bus range such as din[31:0]
    variable token_pattern {/\*(?:[^*]|\*+[^*/])*\*+/|"(?:[^"\\\n]|\\.)*"|\\[ \t]*\r?\n|[(){}:;,]|(?:[^\s(){}:;,"/\\]|/(?!\*)|\[\d+:\d+\])+|\S}

    # parser state of the file being read
    variable source    ""
    variable kinds     {}
    variable texts     {}
    variable lines     {}
    variable at        0
    variable count     0
    variable templates {}
}

proc libparse::fail {line message} {
    variable source
    return -code error -errorcode [list LIBPARSE $line] "libparse: $source line $line: $message"
}

#------------------------------------------------------------------------
# Reading
#------------------------------------------------------------------------

# A group is a dict:
#   type        group type, such as cell or cell_rise
#   name        its one argument; several are joined with ", "
#   arguments   every argument, as a list
#   line        line of the group's first word
#   attributes  simple attributes, key value ...
#   complex     complex attributes, key {value ...} ..., in file order;
#               a key such as voltage_map may come more than once
#   groups      child groups in file order
#   table       only in a group with values: index_1, index_2 ..., the
#               template's variable_1, variable_2 ... and values {{row} ...};
#               an index the group lacks is taken from its template
# Quotes are stripped. Every table is checked against its indices while
# the file is read, so a tree that comes back holds no short table.
proc libparse::read_file {path} {
    if {![file exists $path]} {
        error "libparse: $path is missing" {} [list LIBPARSE 0]
    }
    if {![file isfile $path] || ![file readable $path]} {
        error "libparse: $path is not a readable file" {} [list LIBPARSE 0]
    }
    set channel [open $path]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return [libparse::parse $text $path]
}

proc libparse::parse {text {name text}} {
    variable source
    variable kinds
    variable texts
    variable lines
    variable at
    variable count
    variable templates

    set source $name
    set templates [dict create]
    try {
        lassign [libparse::tokenize $text] kinds texts lines
        set at 0
        set count [llength $kinds]
        if {$count == 0} {
            libparse::fail 1 "the file holds no library group"
        }

        lassign [libparse::statement 0] form key tree line
        if {$form ne "group"} {
            libparse::fail $line "the file must open with a group; found the attribute '$key'"
        }
        if {$at < $count} {
            libparse::fail [lindex $lines $at] \
                "'[lindex $texts $at]' follows the end of group $key ([dict get $tree name]); a '\}' too many above?"
        }
        return $tree
    } finally {
        set kinds {}
        set texts {}
        set lines {}
        set templates {}
    }
}

# {kinds texts lines}: kind is word, string or the punctuation character
proc libparse::tokenize {text} {
    variable token_pattern

    set breaks [regexp -all -indices -inline \n $text]
    set total [llength $breaks]
    set next 0
    set line 1
    set kinds {}
    set texts {}
    set lines {}
    foreach span [regexp -all -indices -inline $token_pattern $text] {
        lassign $span first last
        while {$next < $total && [lindex $breaks $next 0] < $first} {
            incr next
            incr line
        }
        set token [string range $text $first $last]
        switch -glob -- $token {
            {/\**} {
                continue
            }
            {/} {
                if {[string index $text $last+1] eq "*"} {
                    libparse::fail $line "comment is not closed"
                }
                lappend kinds word
                lappend texts $token
            }
            {\\*} {
                if {$token eq "\\"} {
                    libparse::fail $line "a backslash that does not end the line"
                }
                continue
            }
            {"} {
                libparse::fail $line "string is not closed"
            }
            {"*} {
                lappend kinds string
                lappend texts [regsub -all {\\[ \t]*\r?\n} [string range $token 1 end-1] ""]
            }
            {[(){}:;,]} {
                lappend kinds $token
                lappend texts $token
            }
            default {
                lappend kinds word
                lappend texts $token
            }
        }
        lappend lines $line
    }
    return [list $kinds $texts $lines]
}

#------------------------------------------------------------------------
# Statements
#------------------------------------------------------------------------

# {kind text line} of the next token, or a failure at the end of the file
proc libparse::take {wanted} {
    variable kinds
    variable texts
    variable lines
    variable at
    variable count

    if {$at >= $count} {
        libparse::fail [lindex $lines end] "the file ends where $wanted should follow"
    }
    set token [list [lindex $kinds $at] [lindex $texts $at] [lindex $lines $at]]
    incr at
    return $token
}

# {form key value line}, form simple, complex or group. A ';' left off
# at the end of a line passes, as in several kit files; one left off
# before more text on the same line is refused.
proc libparse::statement {depth} {
    variable at

    lassign [libparse::take "a statement"] kind key line
    if {$kind ne "word"} {
        libparse::fail $line "a statement cannot begin with '$key'"
    }

    lassign [libparse::take "':' or '(' after '$key'"] kind text where
    switch -- $kind {
        : {
            lassign [libparse::take "the value of '$key'"] kind value where
            if {$kind ni {word string}} {
                libparse::fail $where "'$key :' is followed by '$value', not a value"
            }
            set value_line $where
            lassign [libparse::take "';' after '$key : $value'"] kind text where
            if {$kind ne ";"} {
                if {$where == $value_line} {
                    libparse::fail $where "'$key : $value' is followed by '$text', not ';'"
                }
                incr at -1
            }
            return [list simple $key $value $line]
        }
        ( {
            set arguments [libparse::arguments $key close_line]
            lassign [libparse::take "';' or '\{' after '$key (...)'"] kind text where
            switch -- $kind {
                ; {
                    return [list complex $key $arguments $line]
                }
                \{ {
                    return [list group $key [libparse::group $key $arguments $line $depth] $line]
                }
                default {
                    if {$where == $close_line} {
                        libparse::fail $where "'$key (...)' is followed by '$text', not ';' or '\{'"
                    }
                    incr at -1
                    return [list complex $key $arguments $line]
                }
            }
        }
        default {
            libparse::fail $where "'$key' is followed by '$text', not ':' or '('"
        }
    }
}

# values up to the closing parenthesis, whose line goes to close_name
proc libparse::arguments {key close_name} {
    upvar 1 $close_name close_line
    set arguments {}
    lassign [libparse::take "')' after '$key ('"] kind text where
    set close_line $where
    if {$kind eq ")"} {
        return $arguments
    }
    while 1 {
        if {$kind ni {word string}} {
            libparse::fail $where "'$text' inside '$key (...)' is not a value"
        }
        lappend arguments $text
        lassign [libparse::take "',' or ')' in '$key (...)'"] kind text where
        if {$kind eq ")"} {
            set close_line $where
            return $arguments
        }
        if {$kind ne ","} {
            libparse::fail $where "'$text' inside '$key (...)' where ',' or ')' should be"
        }
        lassign [libparse::take "a value in '$key (...)'"] kind text where
    }
}

proc libparse::group {type arguments line depth} {
    variable at
    variable count
    variable kinds
    variable templates

    set name [join $arguments ", "]
    set attributes [dict create]
    set attribute_lines [dict create]
    set complex {}
    set complex_lines [dict create]
    set groups {}
    while 1 {
        if {$at >= $count} {
            libparse::fail $line "group $type ($name) is not closed by the end of the file"
        }
        if {[lindex $kinds $at] eq "\}"} {
            incr at
            break
        }
        lassign [libparse::statement [expr {$depth + 1}]] form key value where
        switch -- $form {
            simple {
                # Some writers repeat an attribute; the same value again
                # passes, a different one is refused.
                if {[dict exists $attribute_lines $key] && [dict get $attributes $key] ne $value} {
                    libparse::fail $where "attribute '$key' is '$value' here but '[dict get $attributes $key]' on line [dict get $attribute_lines $key]"
                }
                if {![dict exists $attribute_lines $key]} {
                    dict set attributes $key $value
                    dict set attribute_lines $key $where
                }
            }
            complex {
                lappend complex $key $value
                if {![dict exists $complex_lines $key]} {
                    dict set complex_lines $key $where
                }
            }
            group {
                lappend groups $value
            }
        }
    }

    set group [dict create type $type name $name arguments $arguments line $line \
        attributes $attributes complex $complex groups $groups]
    if {[dict exists $complex_lines values]} {
        dict set group table [libparse::check_table $group $complex_lines]
    }
    if {$depth == 1 && [string match *_template $type]} {
        if {[dict exists $templates $name]} {
            libparse::fail $line "template '$name' repeats the one on line [dict get $templates $name line]"
        }
        dict set templates $name [libparse::template $group $complex_lines]
    }
    return $group
}

#------------------------------------------------------------------------
# Tables
#------------------------------------------------------------------------

# numbers of a complex attribute, whether quoted as one string or not
proc libparse::numbers {arguments line what} {
    set numbers {}
    foreach item [split [join $arguments ,] ,] {
        set item [string trim $item]
        if {$item eq ""} {
            continue
        }
        if {![string is double -strict $item]} {
            libparse::fail $line "$what holds '$item', which is no number"
        }
        lappend numbers $item
    }
    return $numbers
}

# the one occurrence of a complex attribute, or {} with found set to 0
proc libparse::single {group key lines found_name} {
    upvar 1 $found_name found
    set found 0
    set values {}
    foreach {name arguments} [dict get $group complex] {
        if {$name ne $key} {
            continue
        }
        if {$found} {
            libparse::fail [dict get $lines $key] \
                "$key comes more than once in [dict get $group type] ([dict get $group name])"
        }
        set found 1
        set values $arguments
    }
    return $values
}

# highest N of the keys named PREFIX_N, 0 if none
proc libparse::highest {keys prefix} {
    set highest 0
    foreach key $keys {
        if {[regexp "^${prefix}_(\\d+)\$" $key -> number] && $number > $highest} {
            set highest $number
        }
    }
    return $highest
}

proc libparse::template {group complex_lines} {
    set entry [dict create line [dict get $group line]]
    set attributes [dict get $group attributes]
    set last [expr {max([libparse::highest [dict keys $attributes] variable],
                        [libparse::highest [dict keys $complex_lines] index])}]
    for {set number 1} {$number <= $last} {incr number} {
        if {[dict exists $attributes variable_$number]} {
            dict set entry variable_$number [dict get $attributes variable_$number]
        }
        set arguments [libparse::single $group index_$number $complex_lines found]
        if {$found} {
            set numbers [libparse::numbers $arguments [dict get $complex_lines index_$number] index_$number]
            dict set entry index_$number $numbers
        }
    }
    return $entry
}

proc libparse::check_table {group complex_lines} {
    variable templates

    set type [dict get $group type]
    set name [dict get $group name]
    set arguments [dict get $group arguments]
    set values_line [dict get $complex_lines values]

    # template, unless the table is scalar or names none
    set template [dict create]
    if {[llength $arguments] == 1 && $name ni {scalar ""}} {
        if {![dict exists $templates $name]} {
            libparse::fail [dict get $group line] "$type names the table template '$name', which is not defined above it"
        }
        set template [dict get $templates $name]
    }

    # indices: the table's own, else the template's
    set table [dict create]
    set sizes {}
    set last [expr {max([libparse::highest [dict keys $complex_lines] index],
                        [libparse::highest [dict keys $template] index])}]
    for {set number 1} {$number <= $last} {incr number} {
        set key index_$number
        set arguments [libparse::single $group $key $complex_lines found]
        if {$found} {
            set index [libparse::numbers $arguments [dict get $complex_lines $key] $key]
        } elseif {[dict exists $template $key]} {
            set index [dict get $template $key]
        } else {
            libparse::fail $values_line "$type ($name) has index_$last but no $key"
        }
        if {[llength $index] == 0} {
            libparse::fail $values_line "$type ($name) has an empty $key"
        }
        dict set table $key $index
        lappend sizes [llength $index]
    }
    set variables [libparse::highest [dict keys $template] variable]
    for {set number 1} {$number <= $variables} {incr number} {
        if {[dict exists $template variable_$number]} {
            dict set table variable_$number [dict get $template variable_$number]
        }
    }
    if {$variables > 0 && $variables != [llength $sizes]} {
        libparse::fail $values_line "$type ($name) has [llength $sizes] indices for a template of $variables variables"
    }

    # values: one row for each combination of all indices but the last
    set rows 1
    set columns 1
    if {[llength $sizes] > 0} {
        foreach size [lrange $sizes 0 end-1] {
            set rows [expr {$rows * $size}]
        }
        set columns [lindex $sizes end]
    }
    set arguments [libparse::single $group values $complex_lines found]
    if {[llength $arguments] != $rows} {
        libparse::fail $values_line "$type ($name) values hold [llength $arguments] rows where its indices ask for $rows"
    }
    set matrix {}
    set row_number 0
    foreach row $arguments {
        incr row_number
        set numbers [libparse::numbers [list $row] $values_line "row $row_number of $type ($name)"]
        if {[llength $numbers] != $columns} {
            libparse::fail $values_line "$type ($name) values row $row_number holds [llength $numbers] numbers where its indices ask for $columns"
        }
        lappend matrix $numbers
    }
    dict set table values $matrix
    return $table
}

#------------------------------------------------------------------------
# Lookups
#------------------------------------------------------------------------

proc libparse::label {group} {
    return "[dict get $group type] ([dict get $group name]) on line [dict get $group line]"
}

# child groups of one type, optionally with one name
proc libparse::groups {group type args} {
    set found {}
    foreach child [dict get $group groups] {
        if {[dict get $child type] ne $type} {
            continue
        }
        if {[llength $args] > 0 && [lindex $args 0] ni [dict get $child arguments]} {
            continue
        }
        lappend found $child
    }
    return $found
}

proc libparse::names {group type} {
    set names {}
    foreach child [libparse::groups $group $type] {
        lappend names {*}[dict get $child arguments]
    }
    return $names
}

proc libparse::child {group type name} {
    set found [libparse::groups $group $type $name]
    if {[llength $found] == 0} {
        error "libparse: [libparse::label $group] has no $type '$name'; it has [join [libparse::names $group $type] {, }]"
    }
    if {[llength $found] > 1} {
        error "libparse: [libparse::label $group] has [llength $found] groups $type '$name'"
    }
    return [lindex $found 0]
}

proc libparse::cells {tree} {
    return [libparse::names $tree cell]
}

proc libparse::cell {tree name} {
    return [libparse::child $tree cell $name]
}

proc libparse::pins {cell} {
    return [libparse::names $cell pin]
}

proc libparse::pin {cell name} {
    return [libparse::child $cell pin $name]
}

proc libparse::pg_pins {cell} {
    return [libparse::names $cell pg_pin]
}

proc libparse::timings {pin} {
    return [libparse::groups $pin timing]
}

proc libparse::attribute {group key args} {
    if {[dict exists $group attributes $key]} {
        return [dict get $group attributes $key]
    }
    if {[llength $args] > 0} {
        return [lindex $args 0]
    }
    error "libparse: [libparse::label $group] has no attribute '$key'"
}

# values of the first occurrence of a complex attribute
proc libparse::complex {group key args} {
    foreach {name values} [dict get $group complex] {
        if {$name eq $key} {
            return $values
        }
    }
    if {[llength $args] > 0} {
        return [lindex $args 0]
    }
    error "libparse: [libparse::label $group] has no complex attribute '$key'"
}

# values of every occurrence, as a list of lists
proc libparse::complex_all {group key} {
    set found {}
    foreach {name values} [dict get $group complex] {
        if {$name eq $key} {
            lappend found $values
        }
    }
    return $found
}

proc libparse::table {group type} {
    set found [libparse::groups $group $type]
    if {[llength $found] == 0} {
        error "libparse: [libparse::label $group] has no $type table"
    }
    if {[llength $found] > 1} {
        error "libparse: [libparse::label $group] has [llength $found] $type tables"
    }
    set child [lindex $found 0]
    if {![dict exists $child table]} {
        error "libparse: [libparse::label $child] holds no values"
    }
    return [dict get $child table]
}
