# Shift bench of the register macro

source [file join $root seu shift.tcl]
source [file join $root tests harness.tcl]
source [file join $root char specify.tcl]

set cases [file join $root tests cases shift]
set work [file join [file normalize /tmp] usg_shift_bench_[pid]]
file delete -force $work
file mkdir $work

# Return measures that hold every probe on its rail for some edges, with
# some levels changed
proc planted {edges vdd {changes {}}} {
    set measures {}
    for {set edge 1} {$edge <= $edges} {incr edge} {
        foreach probe [dict keys [shift::probes]] {
            dict set measures [shift::measure_name $edge $probe] [expr {[shift::expected $probe $edge] * $vdd}]
        }
    }
    return [dict merge $measures $changes]
}

# Summarise a judge: the edges judged, the failures of the last and arrival
proc verdict {measures vdd} {
    set records [shift::judge $measures $vdd]
    list [llength $records] [dict get [lindex $records end] failures] [shift::arrived $records]
}

# Every bit changes on every edge, and bit 0 of each edge moves on to bit 1
test shift.pattern_changes {
    lmap edge {1 2 3 4} {
        set before [shift::pattern [expr {$edge - 1}]]
        set count 0
        foreach old $before new [shift::pattern $edge] {
            if {$old != $new} {incr count}
        }
        set count
    }
} {8 8 8 8}
test shift.pattern_shifts {
    expr {[lrange [shift::pattern 2] 1 end] eq [lrange [shift::pattern 1] 0 end-1]}
} 1

# Master, slave and complement levels before the first edge
test shift.initial_levels {
    lmap probe {bit0_x0 bit0_x1 bit0_y0 bit0_y1 bit7_x0 bit7_y0} {shift::expected $probe 0}
} {0 1 1 0 1 0}

# Every probe on its rail after three edges
test shift.all_arrive {verdict [planted 3 3.3] 3.3} {3 {} 1}

# Slave node of bit 5 half way after edge 2, which ends the judge there
test shift.late_bit {
    verdict [planted 2 3.3 {edge2_bit5_y0 1.65}] 3.3
} {2 {bit5_y0 1.65} 0}

# Voted output of bit 3, a 1 after edge 1, just past and just inside 10% of VDD
test shift.q_past {verdict [planted 3 3.3 {edge1_q3 2.969}] 3.3} {1 {q3 2.969} 0}
test shift.q_inside {verdict [planted 3 3.3 {edge1_q3 2.971}] 3.3} {3 {} 1}

# Serial output, a 0 after edge 2, just past and just inside 10% of VDD
test shift.so_past {verdict [planted 3 3.3 {edge2_so2 0.331}] 3.3} {2 {so2 0.331} 0}
test shift.so_inside {verdict [planted 3 3.3 {edge2_so2 0.329}] 3.3} {3 {} 1}

# Measure missing, and a level that is not a number
test_error shift.missing_measure {
    shift::judge [dict remove [planted 3 3.3] edge2_so1] 3.3
} {measurement edge2_so1 is missing}
test_error shift.garbled_measure {
    shift::judge [planted 3 3.3 {edge1_q0 3.3V}] 3.3
} {measurement edge1_q0 is not a number: 3.3V}

# Stand-in runner: a list of frequencies with a late bit, the rest on time
proc fake_runner {late frequency} {
    lappend ::asked $frequency
    if {$frequency in $late} {
        return [planted 2 3.3 {edge2_bit5_y0 1.65}]
    }
    return [planted 3 3.3]
}

# Search that stops at the first clock on time
test shift.search_stops {
    set ::asked {}
    set results [shift::search {fake_runner {400}} 3.3]
    list $::asked [shift::fastest $results]
} {{400 200} 200}

# Bit 5 never arrives at any clock of the list
test_error shift.never_arrives {
    shift::search {fake_runner {400 200 100 50 25}} 3.3
} {no clock of the list shifts every bit, at 25 MHz bit5_y0 at 1.65 V after edge 2}

# Pick the highest clock on time, in both orders
test shift.fastest_top_first {
    shift::fastest {400 {pass 0} 200 {pass 1} 100 {pass 1}}
} 200
test shift.fastest_top_last {
    shift::fastest {100 {pass 1} 200 {pass 1} 400 {pass 0}}
} 200
test_error shift.fastest_none {
    shift::fastest {400 {pass 0} 200 {pass 0}}
} {no clock of the list shifts every bit}

# Energy per bit and cycle of a known charge, and a charge of the wrong sign
test shift.energy_value {
    format %.3f [shift::energy {supply_charge -2.4e-11} 3.3]
} 3.300
test_error shift.energy_wrong_sign {
    shift::energy {supply_charge 2.4e-11} 3.3
} {VDD delivered no energy: 2.4e-11 C}
test_error shift.energy_missing {
    shift::energy {} 3.3
} {the run has no supply charge}

# Charge of a current step, by trapezoids
test shift.charge {
    format %.3e [shift::supply_charge {time {0 1e-9 2e-9} i(vvdd) {0 -1e-3 -1e-3}}]
} -1.500e-12

# Level read where CK starts to rise, with samples either side
test shift.level_at_edge {
    set wave [dict create time {0 19.9e-9 20e-9 20.1e-9}]
    foreach vector [shift::vectors] {
        dict set wave $vector {0.0 1.0 2.0 3.0}
    }
    dict get [shift::edge_measures $wave 1 50] edge1_q4
} 2.0

# Netlist with node Y2 of bit 3 renamed
test_error shift.missing_node {
    shift::prepare [dict create netlist [file join $cases renamed_y2.spice] dir $work]
} {netlist */renamed_y2.spice: no device of usg_cfgreg8 reaches node xflop3_y2}

# Wave with a garbled row, and one that ends early as a run that did not finish
test_error shift.garbled_wave {
    bench::read_wave [file join $cases garbled_wave.txt] [shift::vectors] 3e-9
} {waveform */garbled_wave.txt has an unparsed row *}
test_error shift.short_wave {
    bench::read_wave [file join $cases short_wave.txt] [shift::vectors] 6e-8
} {waveform */short_wave.txt ends at 1.00000000e-08, before 6e-8}

# Bench run as signoff runs it, on the renamed netlist
test shift.bench_missing_node {
    set status 0
    set saved [array get ::env SIGNOFF_*]
    array set ::env [list SIGNOFF_HEADER [lindex [corner_header tt] 0] \
        SIGNOFF_NETLIST [file join $cases renamed_y2.spice] SIGNOFF_DIR [file join $work missing] \
        SIGNOFF_CORNER tt SIGNOFF_VDD 3.3]
    if {[catch {exec [info nameofexecutable] [file join $root seu shift.tcl] 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] end]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    foreach name [array names ::env SIGNOFF_*] {unset ::env($name)}
    array set ::env $saved
    puts "    $output"
    list $status [string match "*no device of usg_cfgreg8 reaches node xflop3_y2" $output]
} {1 1}

# Session on a deck without the macro, whose vectors ngspice cannot write
test_error shift.session_without_macro {
    set folder [file join $work without_macro]
    file mkdir $folder
    file copy -force [file join $cases without_macro.sp] $folder
    shift::open_session [file join $folder without_macro.sp]
    set status [catch {shift::simulate ::shift::session 3.3 400} message]
    shift::close_session
    if {$status} {error $message}
} {ngspice reported "*no such vector*"*}

# Return a pin of a cell, a bus bit's included
proc liberty_pin {library cell pin} {
    set body [specify::named [specify::children $library cell] $cell library]
    specify::named [specify::pins $body] $pin "cell $cell"
}

# Return a pin's capacitance in pF
proc liberty_capacitance {library cell pin} {
    set attributes [dict get [liberty_pin $library $cell $pin] attributes]
    if {![dict exists $attributes capacitance] || ![bench::is_number [dict get $attributes capacitance]]} {
        error "Liberty pin $cell/$pin has no capacitance"
    }
    dict get $attributes capacitance
}

# Read a table of a pin's timing or internal_power group, with the group's
# related pin or, for an input's own energy, none
proc liberty_table {library cell pin group related kind} {
    set found {}
    foreach parent [specify::children [liberty_pin $library $cell $pin] $group] {
        set attributes [dict get $parent attributes]
        set name [expr {[dict exists $attributes related_pin] ? [dict get $attributes related_pin] : ""}]
        if {$name eq $related} {
            foreach child [specify::children $parent $kind] {lappend found [list $parent $child]}
        }
    }
    if {[llength $found] != 1} {
        error "Liberty pin $cell/$pin has [llength $found] $kind tables related to \"$related\""
    }
    lassign [lindex $found 0] parent child

    # Axes, from the table or its template
    set templates [specify::templates $library]
    set table {}
    foreach number {1 2} {
        set axis [specify::axis $parent $kind $number $templates]
        if {[llength $axis] > 0} {
            dict set table index_$number $axis
        }
    }
    if {![dict exists $child attributes values]} {
        error "Liberty table $kind of $cell/$pin has no values"
    }
    dict set table values [lmap row [dict get $child attributes values] {
        lmap word [split $row ,] {string trim $word}
    }]

    # Check every number
    set numbers [concat {*}[dict get $table values]]
    foreach axis {index_1 index_2} {
        if {[dict exists $table $axis]} {
            lappend numbers {*}[dict get $table $axis]
        }
    }
    foreach value $numbers {
        if {![bench::is_number $value]} {
            error "Liberty table $kind of $cell/$pin has a value $value"
        }
    }
    return $table
}

# Interpolate along one axis, straight past its ends
proc interpolate {axis values point} {
    set last [expr {[llength $axis] - 2}]
    set index 0
    while {$index < $last && $point > [lindex $axis $index+1]} {incr index}
    set low [lindex $axis $index]
    set high [lindex $axis $index+1]
    set fraction [expr {($point - $low) / ($high - $low)}]
    expr {[lindex $values $index] + $fraction * ([lindex $values $index+1] - [lindex $values $index])}
}

# Look a table up at a slew and, for two axes, a load
proc look_up {table slew {load ""}} {
    set rows [dict get $table values]
    if {![dict exists $table index_2]} {
        return [interpolate [dict get $table index_1] [lindex $rows 0] $slew]
    }
    set column [lmap row $rows {interpolate [dict get $table index_2] $row $load}]
    interpolate [dict get $table index_1] $column $slew
}

# Sum the supply energy per bit and cycle in pJ of the bench's three cycles
# from a Liberty file. Each cycle the clock pair drives both spines up and
# down, each flip-flop sees both clock edges, captures its new bit, and its
# master takes the next bit from its data pins, and each voter switches.
proc liberty_energy {path vdd ramp} {
    set library [specify::read_liberty $path]
    set flop usg_dicedff_1
    set voter usg_vote3_1
    set pair usg_ckpair_1

    # Slew of the bench's ideal ramps, 20 to 80%
    set input_slew [expr {0.6 * $ramp}]

    # Spine loads, and each output's load of the next bit and its voter
    set spine_loads {}
    foreach line {CKA CKB} {
        dict set spine_loads $line [expr {8 * [liberty_capacitance $library $flop $line]}]
    }
    set loads {}
    foreach output {QA QB QC QD} data {DA DB DC DD} input {A B C ""} {
        set voter_load [expr {$input eq "" ? 0.0 : [liberty_capacitance $library $voter $input]}]
        dict set loads $output [expr {[liberty_capacitance $library $flop $data] + $voter_load}]
        dict set loads last_$output $voter_load
    }

    # Clock pair, each spine charged from VDD once a cycle
    set cycle 0.0
    foreach line {CKA CKB} clock {CK0 CK1} {
        set load [dict get $spine_loads $line]
        foreach kind {rise_power fall_power} {
            set cycle [expr {$cycle + [look_up [liberty_table $library $pair $line internal_power $clock $kind] $input_slew $load]}]
        }
        set cycle [expr {$cycle + $load * $vdd * $vdd}]
    }

    # Clock pins of every flip-flop, at the spine's own slews
    set spine_slew {}
    foreach direction {rise fall} {
        dict set spine_slew $direction [look_up [liberty_table $library $pair CKA timing CK0 ${direction}_transition] \
            $input_slew [dict get $spine_loads CKA]]
    }
    foreach line {CKA CKB} {
        foreach direction {rise fall} {
            set energy [look_up [liberty_table $library $flop $line internal_power "" ${direction}_power] \
                [dict get $spine_slew $direction]]
            set cycle [expr {$cycle + 8 * $energy}]
        }
    }
    set total [expr {3 * $cycle}]

    # Captures on the falling spine, each bit in the direction of its new level
    for {set edge 1} {$edge <= 3} {incr edge} {
        foreach level [shift::pattern $edge] next [shift::pattern [expr {$edge + 1}]] bit {0 1 2 3 4 5 6 7} {
            set direction [expr {$level ? "rise" : "fall"}]
            foreach output {QA QB QC QD} {
                set load [dict get $loads [expr {$bit == 7 ? "last_$output" : $output}]]
                set energy [look_up [liberty_table $library $flop $output internal_power CKA ${direction}_power] \
                    [dict get $spine_slew fall] $load]
                set total [expr {$total + $energy + ($level ? $load * $vdd * $vdd : 0.0)}]
            }

            # Voter, its output arc from A and the own energies of B and C,
            # at the slew of QA
            set slew [look_up [liberty_table $library $flop QA timing "CKA CKB" ${direction}_transition] \
                [dict get $spine_slew fall] [dict get $loads QA]]
            set total [expr {$total + [look_up [liberty_table $library $voter Y internal_power A ${direction}_power] $slew 0.0]}]
            foreach input {B C} {
                set total [expr {$total + [look_up [liberty_table $library $voter $input internal_power "" ${direction}_power] $slew]}]
            }

            # Master of the bit taking its next level from its data pins, at
            # the slew of SI for bit 0 and of the bit ahead for the others
            set direction [expr {$next ? "rise" : "fall"}]
            set slew [expr {$bit == 0 ? $input_slew : [look_up [liberty_table $library $flop QA timing "CKA CKB" \
                ${direction}_transition] [dict get $spine_slew fall] [dict get $loads QA]]}]
            foreach data {DA DB DC DD} {
                set total [expr {$total + [look_up [liberty_table $library $flop $data internal_power "" ${direction}_power] $slew]}]
            }
        }
    }
    expr {$total / (8 * 3)}
}

# Liberty lookups on a known table, and a pin that is not there
test shift.liberty_lookup {
    set table [liberty_table [specify::read_liberty [file join $root lib usg_tt.lib]] usg_ckpair_1 CKA internal_power CK0 rise_power]
    list [look_up $table 0.05 0.002] [format %.4f [look_up $table 0.10 0.002]]
} {0.25039 0.2906}
test_error shift.liberty_missing_pin {
    liberty_capacitance [specify::read_liberty [file join $root lib usg_tt.lib]] usg_dicedff_1 DE
} {Liberty cell usg_dicedff_1 has 0 groups DE}

# Liberty table with a garbled value
test_error shift.liberty_garbled {
    liberty_table [specify::read_liberty [file join $cases garbled_table.lib]] usg_ckpair_1 CKA internal_power CK0 rise_power
} {Liberty table rise_power of usg_ckpair_1/CKA has a value 0.3229x}

# Energy of one run at 50 MHz and tt against the sum from the typical
# Liberty file. The sum leaves out the wires, whose extracted capacitance is
# about 0.12 pF on each spine and 7 to 12 fF on each hop wire of bit 3, and
# reads the voter as one arc while its three inputs switch together. It came
# to 7% under the run, so a band of 25% holds it and still fails a run at
# twice or half its energy.
test shift.energy_against_liberty {
    lassign [corner_header tt] header vdd
    set settings [dict create header $header netlist [file join $extracted usg_cfgreg8.spice] \
        dir [file join $work energy] corner tt vdd $vdd]
    set before [engine::own_cpu]
    set deck [shift::prepare $settings]
    shift::open_session $deck
    set status [catch {shift::simulate ::shift::session $vdd $shift::energy_frequency} measures]
    shift::close_session
    if {$status} {error $measures}
    set run [shift::energy $measures $vdd]
    set sum [liberty_energy [file join $root lib usg_tt.lib] $vdd $shift::ramp]
    puts "    run [format %.3f $run] pJ, Liberty sum [format %.3f $sum] pJ,\
        [format %.1f [expr {[engine::own_cpu] - $before}]] s of CPU"
    list [shift::arrived [shift::judge $measures $vdd]] [expr {abs($run / $sum - 1.0) <= 0.25}]
} {1 1}

file delete -force $work
