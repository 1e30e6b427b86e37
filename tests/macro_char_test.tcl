# Liberty of the register macro

source [file join $root char characterise.tcl]
source [file join $root char specify.tcl]

set cases [file join $root tests cases macro_char]
set work [file join [file normalize /tmp] usg_macro_char_[pid]]
file delete -force $work
file mkdir $work
source [file join $root tests harness.tcl]
lassign [corner_header tt] header vdd

set cell [dict get $char::cells usg_cfgreg8]
set netlist [file join $root build extracted usg_cfgreg8.spice]
set liberty [file join $root lib usg_tt.lib]

# Table point of the second simulation, slews from 20% to 80% as the
# Liberty file declares, so that each ramp runs rail to rail in slew / 0.6
set slew 0.4e-9
set ramp [expr {$slew / 0.6}]
set light 2e-15
set lead 0.1e-9

# A capture passes when Q[0] switches once to the right rail, no more than
# 10% later than with settled data
set push_out 0.1

# Agreement with the Liberty file. The two edges of clock to Q differ by
# about 60 ps at tt and those of setup and hold by 46 to 66 ps, so 30 ps
# or 3% tells a swapped edge apart.
set share 0.03
set least_gap 30e-12

# ---------------------------------------------------------------------------
# Shift register patterns

test macro_char.alternating {char::alternating 8 0} {0 1 0 1 0 1 0 1}
test macro_char.alternating_one {char::alternating 1 1} {1}
test_error macro_char.alternating_none {char::alternating 0 0} {an alternating pattern takes a count of 1 or more, not "0"}
test_error macro_char.alternating_word {char::alternating eight 0} {an alternating pattern takes a count of 1 or more, not "eight"}
test_error macro_char.alternating_level {char::alternating 8 2} {an alternating pattern starts at 0 or 1, not "2"}

test macro_char.shifted {char::shifted {0 1 1} 0} {0 0 1}
test_error macro_char.shifted_data {char::shifted {0 1 1} 2} {level "2" is neither 0 nor 1}
test_error macro_char.shifted_garbled {char::shifted {0 x 1} 1} {level "x" is neither 0 nor 1}

# Each master holds the bit ahead of it, the first one the data
test macro_char.levels {
    set levels [char::block_levels $cell [char::alternating 8 0] 1]
    lmap node {xflop0_X0 xflop0_X1 xflop0_Y0 xflop1_X0 xflop1_Y0 xflop7_X2 xflop7_Y3} {dict get $levels $node}
} {1 0 0 0 1 0 0}
test_error macro_char.levels_count {
    char::block_levels $cell {0 1 0} 1
} {3 stored bits for a block of 8}

# Trial states set the slaves alone, each holding the bit
test macro_char.slave_levels {
    set levels [char::slave_levels $cell [char::alternating 8 1]]
    list [dict size $levels] [lmap node {xflop0_Y0 xflop0_Y1 xflop1_Y0 xflop7_Y3} {dict get $levels $node}]
} {32 {1 0 0 1}}
test_error macro_char.slave_levels_count {
    char::slave_levels $cell {0 1 0 1 0 1 0 1 0}
} {9 stored bits for a block of 8}
test_error macro_char.slave_levels_garbled {
    char::slave_levels $cell {0 1 0 1 0 1 0 x}
} {level "x" is neither 0 nor 1}

# The pattern and its inverse move every output, each way once
test macro_char.moves_pattern {
    set moves [char::block_moves $cell [char::alternating 8 0] 1]
    lmap pin {Q[0] Q[1] Q[6] Q[7] SO[0] SO[3]} {dict get $moves $pin}
} {rise fall rise fall fall fall}
test macro_char.moves_inverse {
    set moves [char::block_moves $cell [char::alternating 8 1] 0]
    lmap pin {Q[0] Q[1] Q[6] Q[7] SO[0] SO[3]} {dict get $moves $pin}
} {fall rise fall rise rise rise}
test macro_char.moves_quiet {
    dict get [char::block_moves $cell [char::alternating 8 0] 0] {Q[0]}
} quiet
test_error macro_char.moves_missing_bit {
    char::block_moves [dict replace $cell output_bits [dict merge [dict get $cell output_bits] {SO[3] 8}]] \
        [char::alternating 8 0] 1
} {SO\[3\] shows bit 8, which a block of 8 bits lacks}

# ---------------------------------------------------------------------------
# Bus names

test macro_char.bus_bit {char::bus_bit {Q[3]}} {Q 3}
test macro_char.plain_pin {char::bus_bit CK0} {CK0 {}}
test_error macro_char.bus_bit_open {char::bus_bit {Q[3}} {pin name "Q\[3" is neither a plain name nor a bus bit}
test_error macro_char.bus_bit_word {char::bus_bit {Q[x]}} {pin name "Q\[x\]" is neither a plain name nor a bus bit}

test macro_char.pin_groups {
    char::pin_groups {CK0 SI[0] SI[1] Q[1] Q[0] CK1}
} {{CK0 {}} {SI {{SI[0]} {SI[1]}}} {Q {{Q[1]} {Q[0]}}} {CK1 {}}}
test_error macro_char.pin_groups_clash {
    char::pin_groups {Q Q[0]}
} {pin Q is both a plain pin and a bus, or named twice}
test_error macro_char.pin_groups_twice {
    char::pin_groups {Q[0] Q[1] Q[0]}
} {bus bit Q\[0\] is named twice}

# Least and greatest bit, in both orders, and a bus of one bit
test macro_char.bus_range_up {char::bus_range {Q[0] Q[1] Q[2]}} {bus_2_to_0 2 0}
test macro_char.bus_range_down {char::bus_range {Q[2] Q[1] Q[0]}} {bus_2_to_0 2 0}
test macro_char.bus_range_one {char::bus_range {Q[5]}} {bus_5_to_5 5 5}
test_error macro_char.bus_range_gap {char::bus_range {Q[0] Q[2]}} {bus bits Q\[0\] Q\[2\] leave a gap}

# Legal entry of the macro, and one that leaves a data pin out
test macro_char.legal {
    set library [char::library [file join $root signoff shiftguard.toml]]
    char::check_legal usg_cfgreg8 $cell [dict get $library legal]
    dict get $library blocks
} {usg_cfgreg8}
test_error macro_char.legal_short {
    char::check_legal usg_cfgreg8 $cell {usg_cfgreg8 "!(CK0 ^ CK1) & !(SI[0] ^ SI[1]) & !(SI[0] ^ SI[2])"}
} {usg_cfgreg8: the configuration holds {{CK0 CK1} {{SI\[0\]} {SI\[1\]} {SI\[2\]}}} equal, and the characteriser holds {{CK0 CK1} {{SI\[0\]} {SI\[1\]} {SI\[2\]} {SI\[3\]}}} equal}

# A block without a name
test_error macro_char.block_unnamed {
    set path [file join $work unnamed.toml]
    set channel [open $path w]
    puts $channel "\[library\]\ncells = \[\"usg_tap_1\"\]\n\n\[\[cell\]\]\nrow = false"
    close $channel
    char::library $path
} {* has a \[\[cell\]\] with row = false and no name}

# ---------------------------------------------------------------------------
# Solutions, load axis and brackets

set sources {ck0 ck1 si_0 si_1 si_2 si_3}
test macro_char.solution {
    char::operating_nodes [file join $cases solution.txt] $sources
} {q_0 3.20192796e-10 xdut.xflop0_x0 3.30000000e+00 {xdut.qa[0]} 2.45265000e-10}
test_error macro_char.solution_garbled {
    char::operating_nodes [file join $cases solution_garbled.txt] $sources
} {solution */solution_garbled.txt has a value 3.2#192796e-10 for q_0}
test_error macro_char.solution_headless {
    char::operating_nodes [file join $cases solution_headless.txt] $sources
} {solution */solution_headless.txt does not begin with a row of names}
test_error macro_char.solution_short {
    char::operating_nodes [file join $cases solution_short.txt] $sources
} {solution */solution_short.txt has 4 names and 3 values}
test_error macro_char.solution_missing {
    char::operating_nodes [file join $cases no_such.txt] $sources
} {solution */no_such.txt was not written}

# Run time: delays add, the greater slew counts, in both orders
test macro_char.settle_first {
    format %.4g [char::path_settle {{1e-10 0 3e-10 0} {2e-10 0 1e-10 0}} 0]
} 2.8e-09
test macro_char.settle_second {
    format %.4g [char::path_settle {{2e-10 0 1e-10 0} {1e-10 0 3e-10 0}} 0]
} 2.8e-09

# Return the load axis of the macro with stand-in leaves
proc stand_in_loads {flop_last voter_last} {
    set kept $char::characterised
    set char::characterised [dict create \
        usg_dicedff_1 [dict create loads [list 2e-15 $flop_last] fit {0 0 0 0}] \
        usg_vote3_1 [dict create loads [list 2e-15 $voter_last] fit {0 0 0 0}]]
    set status [catch {char::block_loads usg_cfgreg8 $::cell} result]
    set char::characterised $kept
    if {$status} {error $result}
    lindex $result 0
}

# The least last load of the leaves, in both orders
test macro_char.loads_flop_least {stand_in_loads 2.7e-13 5.1e-13} {2e-15 2.3e-14 2.7e-13}
test macro_char.loads_voter_least {stand_in_loads 5.1e-13 2.7e-13} {2e-15 2.3e-14 2.7e-13}
test_error macro_char.loads_missing_leaf {
    char::block_loads usg_cfgreg8 $cell
} {usg_cfgreg8: its leaf cell usg_dicedff_1 is not characterised ahead of it in this run}

test macro_char.axis_place {char::axis_place {0.05e-9 0.4e-9 3e-9} 0.4e-9 slews} 1
test_error macro_char.axis_place_off {
    char::axis_place {0.05e-9 0.4e-9 3e-9} 0.41e-9 slews
} {slews has no point at 4.1e-10}

# The flip-flop's figure at 0.4 ns of data and clock slew, data slews by row
test macro_char.flop_figure {
    set kept $char::characterised
    set values [lmap index [lsearch -all [lrepeat 16 x] x] {expr {$index * 1e-10}}]
    set char::characterised [dict create usg_dicedff_1 [dict create pins [dict create DA [dict create setup [dict create rise $values]]]]]
    set status [catch {char::flop_figure usg_cfgreg8 $cell setup rise} result]
    set char::characterised $kept
    if {$status} {error $result}
    set result
} 5e-10
test_error macro_char.flop_figure_missing {
    set kept $char::characterised
    set char::characterised [dict create usg_dicedff_1 [dict create pins {}]]
    set status [catch {char::flop_figure usg_cfgreg8 $cell hold fall} result]
    set char::characterised $kept
    error $result
} {usg_cfgreg8: its flip-flop usg_dicedff_1 has no hold fall on DA}

# Return the middle of a source's first edge in ns, or none
proc first_edge {points} {
    if {[llength $points] < 6} {return none}
    format %.4g [expr {([lindex $points 2] + [lindex $points 4]) / 2.0 * 1e9}]
}

# Return the clock's first and last level and first edge, the data's
# levels in order and first edge, the judged bit and the count of .ic
# nodes of a trial or capture
proc trial_summary {case} {
    set clock [dict get $case sources CK0]
    set data [dict get $case sources {SI[3]}]
    set levels {}
    foreach {time volts} $data {
        set level [expr {$volts > 1.65}]
        if {[llength $levels] == 0 || [lindex $levels end] != $level} {lappend levels $level}
    }
    set measure [dict get $case measure]
    list [expr {[lindex $clock 1] > 1.65}] [expr {[lindex $clock end] > 1.65}] [first_edge $clock] \
        $levels [first_edge $data] \
        [expr {[lindex $measure 0] eq "char::judge_capture" ? [lindex $measure 3] : ""}] [dict size [dict get $case ics]]
}

# Trials of 0.2 ns at 0.4 ns of slew from every bit holding 0: setup moves
# the data to 1 before the clock, hold starts at 1 and leaves it after
set zero [char::start_state [lrepeat 8 0] 0 [char::slave_levels $cell [lrepeat 8 0]]]
proc block_trial {kind} {
    char::block_trial $kind usg_cfgreg8 $::cell netlist $::vdd $::zero 0.4e-9 {Q[0] 1.2e-9} "$kind trial" [list $kind 1] 0.2e-9
}
test macro_char.setup_trial {trial_summary [block_trial setup]} {0 1 0.9667 {0 1} 0.7667 1 32}
test macro_char.hold_trial {trial_summary [block_trial hold]} {0 1 0.9667 {1 0} 1.167 1 32}

# A capture moves the data pins late only when it asks for their charge
proc block_capture {charge} {
    set state [char::start_state [char::alternating 8 0] 1 [char::block_levels $::cell [char::alternating 8 0] 1]]
    char::block_capture usg_cfgreg8 $::cell netlist $::vdd $state 0.05e-9 2e-15 2e-9 $charge
}
test macro_char.capture_charge {trial_summary [block_capture 1]} {0 1 0.1417 {1 0} 2.225 {} 64}
test macro_char.capture_quiet_data {trial_summary [block_capture 0]} {0 1 0.1417 1 none {} 64}

# ---------------------------------------------------------------------------
# Liberty and Verilog text

# Return a stand-in two-bit block and its tables, two slews by two loads
proc small_block {} {
    dict create kind block edge rise clocks {CK0 CK1} data {SI[0] SI[1]} outputs {Q[0] Q[1] SO[0]} \
        output_bits {Q[0] 0 Q[1] 1 SO[0] 1} bits 2 prefix xflop master {X0 1} slave {Y0 1}
}
proc small_result {} {
    set tables [dict create \
        rise {delay {1.1e-9 1.2e-9 2.1e-9 2.2e-9} transition {0.1e-9 0.2e-9 0.3e-9 0.4e-9}} \
        fall {delay {1.4e-9 1.5e-9 2.4e-9 2.5e-9} transition {0.5e-9 0.6e-9 0.7e-9 0.8e-9}}]
    set output [dict create loads {2e-15 2e-13} max_capacitance 2e-13 timing $tables]
    set input [dict create capacitance 3e-15 setup {rise {0.81e-9} fall {0.87e-9}} hold {rise {-0.64e-9} fall {-0.7e-9}}]
    dict create kind block slews {0.05e-9 0.4e-9} loads {2e-15 2e-13} \
        pins [dict create CK0 {capacitance 37e-15} CK1 {capacitance 38e-15} SI\[0\] $input SI\[1\] $input \
            Q\[0\] $output Q\[1\] $output SO\[0\] $output]
}

# The cell text of the stand-in block
test macro_char.block_text {
    set lines [char::block_lines small_shift [small_block] [small_result]]
    expr {[join $lines \n] eq [string trimright [char::slurp [file join $cases small_block.txt]] \n]}
} 1

# Return the bus types that the header writes for a block
proc header_types {name cell} {
    set result [dict merge [small_result] [dict create cell $cell]]
    set corner {name tt process tt res typ cap typ vdd 3.3 temp 25}
    set types {}
    foreach line [char::library_header tt $corner [list $name $result]] {
        if {[regexp {^  type \((\w+)\) \{$} $line -> type]} {
            lappend types $type
        }
    }
    return $types
}

# One type for each width, SO taking the type of SI
test macro_char.header_types {header_types usg_cfgreg8 $cell} {bus_3_to_0 bus_7_to_0}
test macro_char.header_types_small {header_types small_shift [small_block]} {bus_1_to_0 bus_0_to_0}

# Verilog delays of a bus: a full path to each bit, the data taken in by
# the first state, and the checks of each data bit
set shift [specify::read_liberty [file join $cases small_shift.lib]]
proc shift_cell {name} {
    specify::named [specify::children $::shift cell] $name library
}
test macro_char.specify_bus {
    specify::cell_lines [shift_cell small_shift_2] [specify::templates $shift]
} [list \
    "    (posedge CK *> (Q\[0\] +: SI\[0\] & SI\[1\])) = (1.22, 1.25);" \
    "    (posedge CK *> (Q\[1\] +: SI\[0\] & SI\[1\])) = (2.22, 2.25);" \
    "    \$setuphold(posedge CK, posedge SI\[0\], 0.81, -0.64);" \
    "    \$setuphold(posedge CK, negedge SI\[0\], 0.87, -0.7);"]
test_error macro_char.specify_loop {
    specify::cell_lines [shift_cell small_loop_2] [specify::templates $shift]
} {next state "SI\[0\] & IQ1" of IQ1 names state IQ1}

# ---------------------------------------------------------------------------
# Liberty values of the macro

# Read a file whole
proc slurp {path} {
    if {![file isfile $path]} {error "file $path does not exist"}
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Return the bodies of the groups whose heads match a pattern
proc group_bodies {text pattern what} {
    set bodies {}
    foreach match [regexp -all -indices -inline -- "${pattern}\\s*\\x7b" $text] {
        set start [expr {[lindex $match 1] + 1}]
        set depth 1
        set index $start
        set length [string length $text]
        while {$depth > 0 && $index < $length} {
            switch -- [string index $text $index] {
                \{ {incr depth}
                \} {incr depth -1}
            }
            incr index
        }
        if {$depth > 0} {error "$what has no closing brace"}
        lappend bodies [string range $text $start [expr {$index - 2}]]
    }
    return $bodies
}

# Return the one group whose head matches a pattern
proc one_group {text pattern what} {
    set bodies [group_bodies $text $pattern $what]
    if {[llength $bodies] != 1} {error "[llength $bodies] groups of $what"}
    lindex $bodies 0
}

# Read a quoted list of numbers
proc numbers {text what} {
    set values {}
    foreach word [split [string map {\" "" \\ "" \n ""} $text] ,] {
        set word [string trim $word]
        if {![bench::is_number $word]} {error "$what holds \"$word\", which is no number"}
        lappend values $word
    }
    return $values
}

# Return the place of a value on an index, in the index's unit
proc index_place {values value what} {
    set place 0
    foreach point $values {
        if {abs($point - $value) <= 1e-6 * abs($value)} {return $place}
        incr place
    }
    error "$what has no point at $value"
}

# Read one table entry of a pin of the macro, in s. A delay table is read
# at the slew and a load in pF, a constraint table at the slew on both axes.
#   pin       Q[0] or SI[0]
#   kind      rising_edge, setup_rising or hold_rising
#   table     cell_rise, cell_fall, rise_constraint or fall_constraint
proc liberty_value {path pin kind table {load ""}} {
    set text [slurp $path]
    if {![regexp {time_unit\s*:\s*"1ns"\s*;} $text]} {error "$path does not give times in ns"}
    set what "$kind $table of $pin in $path"
    set body [one_group $text {cell\s*\(\s*usg_cfgreg8\s*\)} "usg_cfgreg8 in $path"]
    set pin_body [one_group $body "pin\\s*\\(\\s*[string map {[ \\[ ] \\]} $pin]\\s*\\)" "pin $pin in $path"]
    set found {}
    foreach timing [group_bodies $pin_body {timing\s*\(\s*\)} "a timing group of $pin in $path"] {
        if {[regexp "timing_type\\s*:\\s*$kind\\s*;" $timing]} {lappend found $timing}
    }
    if {[llength $found] != 1} {error "[llength $found] timing groups of $kind on $pin in $path"}
    set group [one_group [lindex $found 0] "$table\\s*\\(\\s*\\w+\\s*\\)" $what]
    if {![regexp {index_1\s*\(([^)]*)\)} $group -> first]} {error "$what has no index_1"}
    if {![regexp {index_2\s*\(([^)]*)\)} $group -> second]} {error "$what has no index_2"}
    if {![regexp {values\s*\(([^)]*)\)} $group -> values]} {error "$what has no values"}
    set row [index_place [numbers $first "index_1 of $what"] [expr {$::slew * 1e9}] "index_1 of $what"]
    set point [expr {$load eq "" ? $::slew * 1e9 : $load * 1e12}]
    set column [index_place [numbers $second "index_2 of $what"] $point "index_2 of $what"]
    set rows [lmap {-> line} [regexp -all -inline {"([^"]*)"} $values] {numbers $line "values of $what"}]
    set value [lindex $rows $row $column]
    if {$value eq ""} {error "$what has no value at row $row, column $column"}
    expr {$value * 1e-9}
}

# Tell whether a measured figure agrees with the Liberty file
proc agrees {measured listed} {
    expr {abs($measured - $listed) <= max($::share * abs($listed), $::least_gap)}
}

# Format a time in ps
proc ps {time} {
    format %.1f [expr {$time * 1e12}]
}

test macro_char.liberty_clock {ps [liberty_value [file join $cases point.lib] {Q[0]} rising_edge cell_fall 2e-15]} 1120.2
test macro_char.liberty_setup {ps [liberty_value [file join $cases point.lib] {SI[0]} setup_rising fall_constraint]} 873.9
test_error macro_char.liberty_garbled {
    liberty_value [file join $cases garbled_value.lib] {SI[0]} hold_rising rise_constraint
} {values of hold_rising rise_constraint of SI\[0\] in */garbled_value.lib holds "-0.6#3", which is no number}
test_error macro_char.liberty_no_load {
    liberty_value [file join $cases point.lib] {Q[0]} rising_edge cell_rise 5e-15
} {index_2 of rising_edge cell_rise of Q\[0\] in */point.lib has no point at 0.005}
test_error macro_char.liberty_missing {
    liberty_value [file join $cases no_such.lib] {Q[0]} rising_edge cell_rise 2e-15
} {file */no_such.lib does not exist}

# Agreement just inside and just past 3% of 2 ns, and 30 ps of 0.2 ns
test macro_char.agrees_share_inside {agrees 2.059e-9 2.0e-9} 1
test macro_char.agrees_share_past {agrees 2.061e-9 2.0e-9} 0
test macro_char.agrees_gap_inside {agrees -0.629e-9 -0.6e-9} 1
test macro_char.agrees_gap_past {agrees -0.631e-9 -0.6e-9} 0

# ---------------------------------------------------------------------------
# Second simulation: a deck of its own in an ngspice session

# Start ngspice in pipe mode in a folder of its own
proc session_open {folder} {
    file mkdir $folder
    bench::startup_file $folder
    set saved {}
    foreach {variable value} [list PDK $bench::kit OMP_NUM_THREADS 1] {
        lappend saved $variable [expr {[info exists ::env($variable)] ? $::env($variable) : ""}]
        set ::env($variable) $value
    }
    set here [pwd]
    cd $folder
    set status [catch {open "|ngspice -p 2>@1" r+} channel]
    cd $here
    foreach {variable value} $saved {
        if {$value eq ""} {unset -nocomplain ::env($variable)} else {set ::env($variable) $value}
    }
    if {$status} {error "ngspice did not start: $channel"}
    fconfigure $channel -buffering line
    set ::session [dict create channel $channel folder $folder marker 0 state "" runs 0]
    session_send {"set wr_singlescale" "set wr_vecnames"}
}

# Send commands and wait for ngspice to echo a marker after them
proc session_send {commands} {
    dict incr ::session marker
    set marker @@macro[dict get $::session marker]
    set channel [dict get $::session channel]
    foreach command $commands {puts $channel $command}
    puts $channel "echo $marker"
    flush $channel
    set answer {}
    while {[gets $channel line] >= 0} {
        if {[string match *$marker* $line]} {
            bench::check_output $answer ngspice
            return $answer
        }
        append answer $line \n
    }
    error "ngspice ended before it answered: [string range $answer end-400 end]"
}

# Return the CPU seconds of the ngspice session
proc session_cpu {} {
    set channel [open /proc/[lindex [pid [dict get $::session channel]] 0]/stat]
    set text [read $channel]
    close $channel
    set fields [regexp -all -inline {\S+} [string range $text [string last ) $text]+1 end]]
    expr {([lindex $fields 11] + [lindex $fields 12]) / 100.0}
}

# Quit the session
proc session_close {} {
    set channel [dict get $::session channel]
    catch {puts $channel quit; flush $channel}
    catch {close $channel}
}

# Load the macro with its slaves holding some bits, unless it is loaded.
# Only the slaves are set: the clock starts low, so the masters are open
# and the operating point writes each of them from the bit ahead. Both
# clock pins share one source, and so do the four data pins.
proc use_state {slaves} {
    global vdd
    if {[dict get $::session state] eq $slaves} return

    # Name the nets of the pins, and check the slave nodes
    set subckt [bench::read_subckt $::netlist usg_cfgreg8]
    set levels {}
    for {set bit 0} {$bit < 8} {incr bit} {
        set stored [lindex $slaves $bit]
        foreach {node polarity} {y0 1 y1 0 y2 1 y3 0} {
            set net xflop${bit}_$node
            if {$net ni [dict get $subckt nets]} {error "netlist $::netlist: node [string toupper $net] is missing"}
            lappend levels "v(xreg.$net)=[expr {($polarity ? $stored : 1 - $stored) * $vdd}]"
        }
    }
    set connections [lmap port [dict get $subckt ports] {
        set name [string toupper $port]
        switch -glob -- $name {
            CK? {string cat clock}
            SI* {string cat data}
            VDD {string cat vdd}
            VSS {string cat 0}
            default {string map {[ _ ] {}} [string tolower $name]}
        }
    }]
    set lines [list "* register holding [join $slaves {}]" ".include $::header" ".include $::netlist" \
        ".option method=gear reltol=1e-3 trtol=1 klu" \
        "vsupply vdd 0 $vdd" "vclock clock 0 pwl(0 0 1 0)" "vdata data 0 pwl(0 0 1 0)" \
        "xreg [join $connections] usg_cfgreg8"]
    foreach output {q_0 q_1 q_2 q_3 q_4 q_5 q_6 q_7 so_0 so_1 so_2 so_3} {
        lappend lines "cload_$output $output 0 $::light"
    }
    lappend lines ".ic [join $levels]" ".end"

    # Write the deck and load it
    set path [file join [dict get $::session folder] state_[join $slaves {}].sp]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    session_send [list "source $path"]
    dict set ::session state $slaves
}

# Return the points of a rail-to-rail source: a start level, then edges
# given by their middle and the level after them
proc ramp_points {start edges} {
    global vdd
    set level $start
    set points [list 0 [expr {$level * $vdd}]]
    foreach edge $edges {
        lassign $edge middle after
        set begin [expr {$middle - $::ramp / 2.0}]
        if {$begin <= [lindex $points end-1]} {error "edge at [ps $middle] ps overlaps the one before it"}
        lappend points $begin [expr {$level * $vdd}] [expr {$middle + $::ramp / 2.0}] [expr {$after * $vdd}]
        set level $after
    }
    return $points
}

# Run one trial on the loaded circuit and return Q[0] and Q[1]
proc run_trial {clock data stop} {
    set wave_path [file join [dict get $::session folder] wave.txt]
    file delete -force $wave_path
    session_send [list \
        "alter @vclock\[pwl\] = \[ [ramp_points {*}$clock] \]" \
        "alter @vdata\[pwl\] = \[ [ramp_points {*}$data] \]" \
        "tran 10p $stop 0 20p" \
        "wrdata $wave_path v(q_0) v(q_1)" \
        "destroy all"]
    dict incr ::session runs
    bench::read_wave $wave_path {v(q_0) v(q_1)} $stop
}

# Return the crossings of a level as {time direction}
proc level_crossings {times values level} {
    set found {}
    foreach time [lrange $times 1 end] value [lrange $values 1 end] before_time [lrange $times 0 end-1] before [lrange $values 0 end-1] {
        if {($before < $level) == ($value < $level)} continue
        set at [expr {$before_time + ($level - $before) / double($value - $before) * ($time - $before_time)}]
        lappend found [list $at [expr {$value >= $level ? "rise" : "fall"}]]
    }
    return $found
}

# Return the delay of an output that switches once to a bit after an edge,
# or raise the reason it does not as a failed capture
proc clock_to_output {wave vector bit edge} {
    global vdd
    set values [dict get $wave $vector]
    set found [level_crossings [dict get $wave time] $values [expr {$vdd / 2.0}]]
    set direction [expr {$bit ? "rise" : "fall"}]
    set reason ""
    if {[llength $found] != 1 || [lindex $found 0 1] ne $direction} {
        set reason "$vector crosses VDD/2 [llength $found] times, not once to $bit"
    } elseif {[lindex $found 0 0] <= $edge} {
        set reason "$vector switches before the clock edge"
    } elseif {abs([lindex $values end] - $bit * $vdd) > 0.1 * $vdd} {
        set reason "$vector ends at [format %.3f [lindex $values end]] V"
    }
    if {$reason ne ""} {return -code error -errorcode {CAPTURE FAILED} $reason}
    expr {[lindex $found 0 0] - $edge}
}

# Return "" for a capture of Q[0] within the push-out of the reference, or why not
proc judge {wave bit edge reference} {
    try {
        set delay [clock_to_output $wave v(q_0) $bit $edge]
    } trap {CAPTURE FAILED} reason {
        return $reason
    }
    set limit [expr {(1.0 + $::push_out) * $reference}]
    if {$delay > $limit} {
        return "Q\[0\] is [ps $delay] ps after the edge, past [ps $limit] ps"
    }
    return ""
}

# Stand-in wave of Q[0] and Q[1] rising through 1.65 V at a time
proc rising_wave {time {end 3.3}} {
    dict create time [list 0.0 $time [expr {$time + 1e-9}]] v(q_0) [list 0.0 1.65 $end] v(q_1) [list 0.0 1.65 $end]
}

# Clock to Q[0] just inside and just past 10% over a reference of 1.2 ns
test macro_char.judge_inside {judge [rising_wave 1.419e-9] 1 0.1e-9 1.2e-9} {}
test macro_char.judge_past {
    judge [rising_wave 1.421e-9] 1 0.1e-9 1.2e-9
} {Q[0] is 1321.0 ps after the edge, past 1320.0 ps}
test macro_char.judge_wrong_bit {
    judge [rising_wave 1.3e-9] 0 0.1e-9 1.2e-9
} {v(q_0) crosses VDD/2 1 times, not once to 0}
test macro_char.judge_ends_short {
    judge [rising_wave 1.3e-9 2.9] 1 0.1e-9 1.2e-9
} {v(q_0) ends at 2.900 V}
test_error macro_char.judge_missing_output {
    judge [dict remove [rising_wave 1.3e-9] v(q_0)] 1 0.1e-9 1.2e-9
} {key "v(q_0)" not known in dictionary}
test_error macro_char.garbled_wave {
    bench::read_wave [file join $cases garbled_wave.txt] {v(q_0) v(q_1)} 2e-9
} {waveform */garbled_wave.txt has an unparsed row*}

# A netlist without a slave node ends the run before ngspice
test_error macro_char.missing_node {
    set kept $netlist
    set netlist [file join $cases renamed_node.spice]
    set session [dict create state ""]
    set status [catch {use_state {0 0 0 0 0 0 0 0}} message]
    set netlist $kept
    if {$status} {error $message} else {set message}
} {netlist */renamed_node.spice: node XFLOP3_Y2 is missing}

# ---------------------------------------------------------------------------
# Trials

# Return the stop of a trial: room for a late capture after the edge, and
# for the last source edge
proc trial_stop {edge last reference} {
    expr {max($edge + (1.0 + $::push_out) * $reference + 0.4e-9, $last + $::ramp / 2.0 + 0.4e-9)}
}

# Clock to Q[0] and Q[1] with the alternating pattern or its inverse, data
# settled and the first bit flipping
proc capture {first} {
    set slaves [char::alternating 8 $first]
    set bit [expr {1 - $first}]
    use_state $slaves
    set edge [expr {$::lead + $::ramp / 2.0}]
    set wave [run_trial [list 0 [list [list $edge 1]]] [list $bit {}] [expr {$edge + 3e-9}]]
    set delays [list [clock_to_output $wave v(q_0) $bit $edge] [clock_to_output $wave v(q_1) $first $edge]]
    puts "  macro_char: clock to Q\[0\] [expr {$bit ? "rising" : "falling"}] [ps [lindex $delays 0]] ps,\
        Q\[1\] [expr {$first ? "rising" : "falling"}] [ps [lindex $delays 1]] ps"
    return $delays
}

# Setup trial: the data pins move to the bit a time before the clock edge,
# every bit holding the old one
proc setup_trial {bit value} {
    use_state [lrepeat 8 [expr {1 - $bit}]]
    set edge [expr {max($::lead + $::ramp / 2.0 + $value, $::lead + $::ramp / 2.0)}]
    set moved [expr {$edge - $value}]
    set reference [dict get $::references $bit]
    set wave [run_trial [list 0 [list [list $edge 1]]] [list [expr {1 - $bit}] [list [list $moved $bit]]] \
        [trial_stop $edge $moved $reference]]
    report_trial "setup of $bit" $value [judge $wave $bit $edge $reference]
}

# Hold trial: the data pins hold the bit from the start, which the open
# master takes in, and leave it a time after the clock edge
proc hold_trial {bit value} {
    use_state [lrepeat 8 [expr {1 - $bit}]]
    set edge [expr {max($::lead + $::ramp / 2.0, $::lead + $::ramp / 2.0 - $value)}]
    set moved [expr {$edge + $value}]
    set reference [dict get $::references $bit]
    set wave [run_trial [list 0 [list [list $edge 1]]] [list $bit [list [list $moved [expr {1 - $bit}]]]] \
        [trial_stop $edge $moved $reference]]
    report_trial "hold of $bit" $value [judge $wave $bit $edge $reference]
}

# Print a trial's outcome and return whether it passed
proc report_trial {name value reason} {
    puts "  macro_char: $name at [ps $value] ps [expr {$reason eq {} ? {passes} : "fails: $reason"}]"
    expr {$reason eq ""}
}

# Return the time short of a Liberty figure at which a trial must fail
proc short_of {listed} {
    expr {$listed - max($::share * abs($listed), $::least_gap)}
}

# ---------------------------------------------------------------------------
# The extracted macro at tt

set listed [dict create]
foreach {kind type} {setup setup_rising hold hold_rising} {
    foreach edge {rise fall} {
        dict set listed $kind $edge [liberty_value $liberty SI\[0\] $type ${edge}_constraint]
    }
}
foreach edge {rise fall} {
    foreach pin {Q[0] Q[1]} {
        dict set listed $pin $edge [liberty_value $liberty $pin rising_edge cell_$edge $light]
    }
}
puts "  macro_char: running ngspice on the extracted usg_cfgreg8 at tt, slews of [ps $slew] ps"
session_open [file join $work session]
set measured [dict create]
set references [dict create]
set outcomes [dict create]
if {[catch {

    # The pattern raises Q[0] and drops Q[1], its inverse the other way
    lassign [capture 0] rise fall
    dict set measured Q\[0\] rise $rise
    dict set measured Q\[1\] fall $fall
    dict set references 1 $rise
    lassign [capture 1] fall rise
    dict set measured Q\[0\] fall $fall
    dict set measured Q\[1\] rise $rise
    dict set references 0 $fall

    # Data edges named as Liberty names them: a rising setup captures 1, and
    # a rising hold is the data pins leaving 0 after the edge
    foreach bit {1 0} {
        foreach {kind edge} [list setup [expr {$bit ? "rise" : "fall"}] hold [expr {$bit ? "fall" : "rise"}]] {
            set value [dict get $listed $kind $edge]
            dict set outcomes $kind $edge [list [${kind}_trial $bit $value] [${kind}_trial $bit [short_of $value]]]
        }
    }
} message]} {
    session_close
    error $message $::errorInfo
}
puts "  macro_char: [dict get $session runs] runs in [format %.1f [session_cpu]] s of ngspice CPU"
session_close

# Clock to Q[0] and Q[1] at 0.4 ns and the light load
foreach pin {Q[0] Q[1]} {
    foreach edge {rise fall} {
        puts "  macro_char: clock to $pin $edge [ps [dict get $measured $pin $edge]] ps,\
            Liberty [ps [dict get $listed $pin $edge]] ps"
        test macro_char.clock_[string map {[ _ ] {}} $pin]_$edge {
            agrees [dict get $measured $pin $edge] [dict get $listed $pin $edge]
        } 1
    }
}

# The other edge's Liberty value fails against each measured edge, and so
# does twice each value
foreach pin {Q[0] Q[1]} {
    test macro_char.clock_[string map {[ _ ] {}} $pin]_swapped {
        list [agrees [dict get $measured $pin rise] [dict get $listed $pin fall]] \
            [agrees [dict get $measured $pin fall] [dict get $listed $pin rise]]
    } {0 0}
    test macro_char.clock_[string map {[ _ ] {}} $pin]_doubled {
        lmap edge {rise fall} {agrees [dict get $measured $pin $edge] [expr {2.0 * [dict get $listed $pin $edge]}]}
    } {0 0}
}

# Each setup and hold of the Liberty file passes, and a trial 30 ps or 3%
# short of it fails. Half or twice the figure, or the other edge's, which
# lies about 60 ps away, breaks one of the two.
foreach kind {setup hold} {
    foreach edge {rise fall} {
        puts "  macro_char: $kind $edge at the Liberty [ps [dict get $listed $kind $edge]] ps and\
            [ps [short_of [dict get $listed $kind $edge]]] ps, [lmap ok [dict get $outcomes $kind $edge] {expr {$ok ? "passes" : "fails"}}]"
        test macro_char.${kind}_$edge {dict get $outcomes $kind $edge} {1 0}
    }
}

# The two edges of each constraint lie further apart than the trials' step
foreach kind {setup hold} {
    test macro_char.${kind}_edges_apart {
        expr {abs([dict get $listed $kind rise] - [dict get $listed $kind fall]) > max($share * abs([dict get $listed $kind rise]), $least_gap)}
    } 1
}

file delete -force $work
