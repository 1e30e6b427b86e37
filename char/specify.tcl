# Verilog delays from Liberty

namespace eval specify {
    # Table point of the delays and the timing checks: the input slew in ns,
    # on the middle load of each delay table
    variable slew 0.4
    variable script char/specify.tcl
}

# Split Liberty text into tokens, leaving out comments and line joins
proc specify::tokens {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    set tokens {}
    foreach token [regexp -all -inline {"[^"]*"|[(){}:;,]|[^\s(){}:;,"]+} $text] {
        lappend tokens $token
    }
    return $tokens
}

# Drop the quotes around a token
proc specify::bare {token} {
    if {[string index $token 0] eq "\"" && [string index $token end] eq "\""} {
        return [string range $token 1 end-1]
    }
    return $token
}

# Read a group's body from a token position, return {group position}
proc specify::group {tokens position kind names} {
    set group [dict create kind $kind names $names attributes {} groups {}]
    while {$position < [llength $tokens]} {
        set name [lindex $tokens $position]
        if {$name eq "\}"} {
            return [list $group [expr {$position + 1}]]
        }
        set next [lindex $tokens [expr {$position + 1}]]

        # Simple attribute
        if {$next eq ":"} {
            set value [bare [lindex $tokens [expr {$position + 2}]]]
            if {[lindex $tokens [expr {$position + 3}]] ne ";"} {
                error "Liberty attribute $name has no closing semicolon"
            }
            dict set group attributes $name $value
            incr position 4
            continue
        }

        # Group or complex attribute: a name and its arguments
        if {$next ne "("} {
            error "Liberty statement $name is not read"
        }
        set arguments {}
        incr position 2
        while {[lindex $tokens $position] ne ")"} {
            if {$position >= [llength $tokens]} {
                error "Liberty statement $name has no closing parenthesis"
            }
            set token [lindex $tokens $position]
            if {$token ne ","} {
                lappend arguments [bare $token]
            }
            incr position
        }
        incr position
        if {[lindex $tokens $position] eq "\{"} {
            lassign [group $tokens [expr {$position + 1}] $name $arguments] child position
            dict lappend group groups $child
        } else {
            dict set group attributes $name $arguments
            if {[lindex $tokens $position] eq ";"} {
                incr position
            }
        }
    }
    error "Liberty group $kind ended without its closing brace"
}

# Read a Liberty file into its library group
proc specify::read_liberty {path} {
    if {![file isfile $path]} {
        error "Liberty file $path does not exist"
    }
    set channel [open $path]
    set tokens [tokens [read $channel]]
    close $channel
    if {[lindex $tokens 0] ne "library" || [lindex $tokens 1] ne "("} {
        error "$path does not start with a library group"
    }
    set close [lsearch -exact $tokens ")"]
    lassign [group $tokens [expr {$close + 2}] library [lrange $tokens 2 [expr {$close - 1}]]] library position
    if {$position != [llength $tokens]} {
        error "$path has text after its library group"
    }
    return $library
}

# Return the child groups of one kind
proc specify::children {group kind} {
    set found {}
    foreach child [dict get $group groups] {
        if {[dict get $child kind] eq $kind} {
            lappend found $child
        }
    }
    return $found
}

# Return one table entry of a timing group
proc specify::entry {timing table first {second ""}} {
    set groups [children $timing $table]
    if {[llength $groups] != 1} {
        error "timing group has [llength $groups] $table tables"
    }
    set group [lindex $groups 0]
    set rows [dict get $group attributes values]
    set row [lindex $rows [expr {$second eq "" ? 0 : $first}]]
    set values [lmap word [split $row ,] {string trim $word}]
    set value [lindex $values [expr {$second eq "" ? $first : $second}]]
    if {![string is double -strict $value]} {
        error "$table has no entry at index $first $second"
    }
    return $value
}

# Return the index values of one axis of a table of a timing group. A
# table without an index of its own takes its template's.
proc specify::axis {timing table number templates} {
    set group [lindex [children $timing $table] 0]
    set attributes [dict get $group attributes]
    if {![dict exists $attributes index_1]} {
        set template [lindex [dict get $group names] 0]
        if {![dict exists $templates $template]} {
            error "$table has no index and no template $template"
        }
        set attributes [dict get $templates $template attributes]
    }
    if {![dict exists $attributes index_$number]} {
        return {}
    }
    lmap word [split [lindex [dict get $attributes index_$number] 0] ,] {string trim $word}
}

# Return the place of a value on an axis
proc specify::place {axis value what} {
    set position 0
    foreach point $axis {
        if {[string is double -strict $point] && abs($point - $value) < 1e-9} {
            return $position
        }
        incr position
    }
    error "$what has no point at $value"
}

# Return the table entry of a delay at the slew, on the middle load
proc specify::delay_entry {timing table templates} {
    variable slew
    set slews [axis $timing $table 1 $templates]
    set loads [axis $timing $table 2 $templates]
    entry $timing $table [place $slews $slew "$table index_1"] [expr {([llength $loads] - 1) / 2}]
}

# Return the table entry of a timing check at the slew on every axis
proc specify::check_entry {timing table templates} {
    variable slew
    set first [place [axis $timing $table 1 $templates] $slew "$table index_1"]
    set related [axis $timing $table 2 $templates]
    if {[llength $related] == 0} {
        return [entry $timing $table $first]
    }
    entry $timing $table $first [place $related $slew "$table index_2"]
}

# Return the lookup table templates of a library by name
proc specify::templates {library} {
    set found {}
    foreach group [children $library lu_table_template] {
        dict set found [lindex [dict get $group names] 0] $group
    }
    return $found
}

# Return the data that a state takes in, as a Verilog expression. A state
# that takes another's, as in a shift register, is followed back to the
# inputs of the first.
proc specify::next_state {cell state} {
    set groups {}
    foreach group [children $cell ff] {
        dict set groups [lindex [dict get $group names] 0] [dict get $group attributes]
    }
    if {[dict size $groups] == 0} {
        error "cell has no ff group"
    }
    set expression $state
    set left $groups
    while {[dict exists $left $expression]} {
        set attributes [dict get $left $expression]
        dict unset left $expression
        if {![dict exists $attributes next_state]} {
            error "ff group $expression has no next_state"
        }
        set expression [dict get $attributes next_state]
    }
    foreach name [dict keys $groups] {
        if {[regexp "\\m$name\\M" $expression]} {
            error "next state \"$expression\" of $state names state $name"
        }
    }
    if {$expression eq $state} {
        error "output function \"$state\" is no state of an ff group"
    }
    string map {! ~ * &} $expression
}

# Return the one group of a list that has a name
proc specify::named {groups name what} {
    set found {}
    foreach group $groups {
        if {[lindex [dict get $group names] 0] eq $name} {
            lappend found $group
        }
    }
    if {[llength $found] != 1} {
        error "Liberty $what has [llength $found] groups $name"
    }
    lindex $found 0
}

# Return the pins of a cell, those of its buses included
proc specify::pins {cell} {
    set found [children $cell pin]
    foreach bus [children $cell bus] {
        lappend found {*}[children $bus pin]
    }
    return $found
}

# Write the specify lines of one cell, in ns. A path to a bus bit is a full
# connection, since Icarus with -gspecify takes no parallel path to a bit.
proc specify::cell_lines {cell {templates {}}} {
    set paths {}
    set checks {}
    foreach pin [pins $cell] {
        set name [lindex [dict get $pin names] 0]
        set arrow [expr {[string match {*\[*\]} $name] ? "*>" : "=>"}]
        foreach timing [children $pin timing] {
            set attributes [dict get $timing attributes]
            set type [expr {[dict exists $attributes timing_type] ? [dict get $attributes timing_type] : "combinational"}]
            foreach related [dict get $attributes related_pin] {
                switch -- $type {
                    combinational {
                        set rise [delay_entry $timing cell_rise $templates]
                        set fall [delay_entry $timing cell_fall $templates]
                        lappend paths "    ($related $arrow $name) = ($rise, $fall);"
                    }
                    falling_edge - rising_edge {
                        set edge [expr {$type eq "falling_edge" ? "negedge" : "posedge"}]
                        set rise [delay_entry $timing cell_rise $templates]
                        set fall [delay_entry $timing cell_fall $templates]
                        set pin_attributes [dict get $pin attributes]
                        if {![dict exists $pin_attributes function]} {
                            error "pin $name has a $type arc and no function"
                        }
                        set data [next_state $cell [dict get $pin_attributes function]]
                        lappend paths "    ($edge $related $arrow ($name +: $data)) = ($rise, $fall);"
                    }
                    setup_falling - setup_rising {
                        set edge [expr {$type eq "setup_falling" ? "negedge" : "posedge"}]
                        dict set checks [list $edge $related $name] setup \
                            [list [check_entry $timing rise_constraint $templates] \
                                [check_entry $timing fall_constraint $templates]]
                    }
                    hold_falling - hold_rising {
                        set edge [expr {$type eq "hold_falling" ? "negedge" : "posedge"}]
                        dict set checks [list $edge $related $name] hold \
                            [list [check_entry $timing rise_constraint $templates] \
                                [check_entry $timing fall_constraint $templates]]
                    }
                    min_pulse_width {
                        lappend paths "    \$width(posedge $name, [check_entry $timing rise_constraint $templates]);"
                        lappend paths "    \$width(negedge $name, [check_entry $timing fall_constraint $templates]);"
                    }
                    default {
                        error "timing type $type of pin $name has no specify form here"
                    }
                }
            }
        }
    }

    # Pair each setup with its hold, one line for each data edge
    dict for {key check} $checks {
        lassign $key edge clock data
        foreach kind {setup hold} {
            if {![dict exists $check $kind]} {
                error "$data has a [expr {$kind eq "setup" ? "hold" : "setup"}] to $clock and no $kind"
            }
        }
        foreach data_edge {posedge negedge} position {0 1} {
            lappend paths "    \$setuphold($edge $clock, $data_edge $data, [lindex [dict get $check setup] $position],\
                [lindex [dict get $check hold] $position]);"
        }
    }
    return $paths
}

# Write one include file for each cell that has timing
proc specify::main {arguments} {
    variable script
    if {[llength $arguments] != 2} {
        error "usage: tclsh $script LIBERTY FOLDER"
    }
    lassign $arguments path folder
    set library [read_liberty $path]
    set templates [templates $library]
    file mkdir $folder
    foreach cell [children $library cell] {
        set name [lindex [dict get $cell names] 0]
        set lines [cell_lines $cell $templates]
        if {[llength $lines] == 0} continue

        # Name the table point in the title line
        set timing ""
        foreach pin [pins $cell] {
            foreach candidate [children $pin timing] {
                if {[llength [children $candidate cell_rise]] > 0} {
                    set timing $candidate
                }
            }
        }
        set slews [axis $timing cell_rise 1 $templates]
        set loads [axis $timing cell_rise 2 $templates]
        set slew [lindex $slews [place $slews $specify::slew "cell_rise index_1"]]
        set load [lindex $loads [expr {([llength $loads] - 1) / 2}]]
        set target [file join $folder ${name}_specify.vh]
        set channel [open $target w]
        puts $channel "// Generated by $script from $path, delays at $slew ns and $load pF. Do not edit."
        puts $channel "specify"
        puts $channel [join $lines \n]
        puts $channel "endspecify"
        close $channel
        puts "specify: wrote $target"
    }
}

# Run as a program, not when a test sources the file
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {specify::main $argv} message]} {
        puts stderr "specify: $message"
        exit 1
    }
}
