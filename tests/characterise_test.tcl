# Liberty characteriser

source [file join $root char characterise.tcl]

set cases [file join $root tests cases char]
set work [file join [file normalize /tmp] usg_characterise_[pid]]
file delete -force $work
file mkdir $work
set char::work $work
set char::workers 1
set vdd 3.3
char::check_setup

# Return a rising trace that the run stops at one time
proc rising_run {stop} {
    set times {0 1e-9 1.2e-9 1.3e-9}
    set values {0 1.0 1.5 1.8}
    set kept {}
    set levels {}
    foreach time $times value $values {
        if {$time <= $stop} {
            lappend kept $time
            lappend levels $value
        }
    }
    list $kept $levels
}

# Crossing of VDD/2 at 1.25 ns, the run ending just after it
test char.crossing_inside {
    lassign [rising_run 1.3e-9] times values
    format %.4e [char::crossing $times $values 1.65 rise 0 [lindex $times end]]
} 1.2500e-09

# The same crossing, the run ending just before it
test_error char.crossing_outside {
    lassign [rising_run 1.2e-9] times values
    char::crossing $times $values 1.65 rise 0 [lindex $times end]
} {no rise crossing of 1.65 V between 0 s and 1.2e-09 s}

# A window that closes just after and just before the crossing
test char.window_inside {
    llength [bench::crossings {0 1e-9 2e-9} {0 1.0 3.3} 1.65 0 1.29e-9]
} 1
test char.window_outside {
    llength [bench::crossings {0 1e-9 2e-9} {0 1.0 3.3} 1.65 0 1.28e-9]
} 0

# Worst of two unequal delays, in both orders
test char.worst_first {bench::worst {0.6417e-9 1.0134e-9}} 1.0134e-9
test char.worst_second {bench::worst {1.0134e-9 0.6417e-9}} 1.0134e-9

# Worst edge of two side states, delay from one and slew from the other
test char.worst_edge_first {
    char::worst_edge [list {delay 2e-10 slew 5e-11} {delay 1e-10 slew 9e-11}]
} {delay 2e-10 slew 9e-11}
test char.worst_edge_second {
    char::worst_edge [list {delay 1e-10 slew 9e-11} {delay 2e-10 slew 5e-11}]
} {delay 2e-10 slew 9e-11}

# Worst of an empty list
test_error char.worst_empty {bench::worst {}} {no values to pick the worst from}

# Search stand-in: a trial passes at and above a threshold
proc threshold_case {key value} {
    dict create key $key value $value
}
proc char::run_cases {corner name order inputs outputs cases} {
    set results [dict create]
    foreach case $cases {
        dict set results [dict get $case key] [expr {[dict get $case value] >= $::threshold}]
    }
    return $results
}

# Run one search from -1 ns to 2 ns, return its result
proc search_for {threshold {floor 0}} {
    set ::threshold $threshold
    set search [dict create key setup label "setup stand-in" low -1e-9 high 2e-9 make threshold_case]
    if {$floor} {
        dict set search floor 1
    }
    dict get [char::search {} stand_in {} {} {} [list $search]] setup
}

# Setup search brackets a threshold of 0.37 ns within one step above it
test char.search_brackets {
    set found [search_for 0.37e-9]
    set step [expr {3e-9 / pow(2, $char::steps)}]
    expr {$found >= 0.37e-9 && $found - 0.37e-9 < $step}
} 1

# A threshold below and above the search
test_error char.search_below {search_for -1.5e-9} {setup stand-in: the cell still works at -1e-09 s, the low end of the search}
test_error char.search_above {search_for 2.5e-9} {setup stand-in: the cell fails at 2e-09 s, the high end of the search}

# A pulse search that works at its own edges takes the low end
test char.search_floor {expr {[search_for -1.5e-9 1] == -1e-9}} 1

# Put the real runner back
rename char::run_cases {}
source [file join $root char characterise.tcl]
set char::work $work
set char::workers 1

# Write a worker folder with a log and a case file, return it
proc worker_folder {name log case} {
    set folder [file join $::work $name]
    file mkdir $folder
    file copy -force [file join $::cases $log] [file join $folder trial.log]
    if {$case ne ""} {
        file copy -force [file join $::cases $case] [file join $folder case0.txt]
    }
    return $folder
}

# Job of one clock pair case, CK0 rising at 0.15 ns and CKA falling
proc clock_job {} {
    set vectors [char::case_vectors {CK0 CK1} {CKA CKB}]
    set case [dict create label "usg_ckpair_1 stand-in case" vectors $vectors stop 1e-9 \
        measure [list char::measure_transient $::vdd {CK0 CK1} {CKA fall} {CKB} 1.5e-10]]
    dict create cell usg_ckpair_1 label "usg_ckpair_1 stand-in job" cases [list $case]
}

# Clean output: delay, slew, supply energy and input charge
test char.collect_clean {
    set folder [worker_folder clean clean_log.txt clean_case.txt]
    set result [lindex [char::collect [clock_job] $folder 0 ""] 0]
    list [format %.3g [dict get $result edges CKA delay]] [format %.3g [dict get $result edges CKA slew]] \
        [format %.3g [dict get $result energy]] [format %.3g [dict get $result charges CK0]]
} {1.5e-10 1.2e-10 3.3e-14 2e-14}

# Garbled row in the case file
test_error char.collect_garbled {
    char::collect [clock_job] [worker_folder garbled clean_log.txt garbled_case.txt] 0 ""
} {usg_ckpair_1 stand-in case: waveform */case0.txt has an unparsed row*}

# Case file that was never written
test_error char.collect_missing {
    char::collect [clock_job] [worker_folder missing clean_log.txt ""] 0 ""
} {usg_ckpair_1 stand-in case: waveform */case0.txt was not written}

# Error line in the log
test_error char.collect_error_line {
    char::collect [clock_job] [worker_folder error error_log.txt clean_case.txt] 0 ""
} {usg_ckpair_1 stand-in job: ngspice reported "Error: no such vector v(cka)"*}

# ngspice that exits with a failure
test_error char.collect_status {
    char::collect [clock_job] [worker_folder status clean_log.txt clean_case.txt] 1 "child process exited abnormally"
} {usg_ckpair_1 stand-in job: ngspice failed:*}

# Output that has not settled by the end of the run
test_error char.not_settled {
    set wave [dict create time {0 1e-9 2e-9} v(y) {0 2.0 3.0}]
    char::output_edge $wave Y rise $vdd 0 2e-9
} {Y ends at 3.000 V, not within 2% of 3.3 V by 2e-09 s}

# Output that crosses VDD/2 three times
test_error char.glitch {
    set wave [dict create time {0 1e-9 2e-9 3e-9 4e-9} v(y) {0 3.3 0 3.3 3.3}]
    char::output_edge $wave Y rise $vdd 0 4e-9
} {Y crosses VDD/2 2 times rising and 1 times falling}

# Operating point, clean and garbled
test char.printed_clean {
    char::printed [char::slurp [file join $cases operating_point.txt]] {power level_y}
} {power 1.234500000e-12 level_y 1.000000000e-06}
test_error char.printed_garbled {
    char::printed [char::slurp [file join $cases garbled_operating_point.txt]] {power level_y}
} {printed value level_y is not a number: *}
test_error char.printed_missing {
    char::printed [char::slurp [file join $cases operating_point.txt]] {power level_y level_z}
} {printed value level_z is missing}

# Netlist that is not there, and a cell the characteriser does not know
test_error char.missing_netlist {
    char::plan {usg_nosuch_1} {}
} {usg_nosuch_1: netlist */usg_nosuch_1.spice does not exist}
test_error char.unknown_cell {
    set saved $char::netlists
    set char::netlists $cases
    set status [catch {char::plan {usg_inv_1} {}} message]
    set char::netlists $saved
    error $message
} {usg_inv_1: a cell of \[library\] that the characteriser does not know, with pins A Y}

# Array over two lines of a configuration
test char.toml_array {
    set path [file join $work two_lines.toml]
    set channel [open $path w]
    puts $channel "\[\[cell\]\]\nname = \"usg_dicedff_1\"\nvectors = \[\"CKA=1 CKB=1\",\n    \"CKA=0 CKB=0\"\]"
    close $channel
    dict get [lindex [char::toml_all [char::toml_tables $path] cell] 0] vectors
} {{CKA=1 CKB=1} {CKA=0 CKB=0}}

# Legal entry that holds other pins equal than the characteriser does
test_error char.other_legal {
    char::check_legal usg_dicedff_1 [dict get $char::cells usg_dicedff_1] {usg_dicedff_1 "!(CKA ^ CKB)"}
} {usg_dicedff_1: the configuration holds {{CKA CKB}} equal, and the characteriser holds {{CKA CKB} {DA DB DC DD}} equal}

# Lone clock and data pins need no legal entry, and joining them is refused
test char.lone_pins_legal {
    char::check_legal usg_dff_1 [dict get $char::cells usg_dff_1] {}
} {}
test_error char.lone_pins_other_legal {
    char::check_legal usg_dff_1 [dict get $char::cells usg_dff_1] {usg_dff_1 "!(CK ^ D)"}
} {usg_dff_1: the configuration holds {{CK D}} equal, and the characteriser holds {} equal}

# Clock function and timing names of each capturing edge
test char.falling_names {
    char::edge_names usg_dicedff_1 [dict get $char::cells usg_dicedff_1]
} {{!CKA & !CKB} falling}
test char.rising_names {
    char::edge_names usg_dicedff_1 [dict replace [dict get $char::cells usg_dicedff_1] edge rise]
} {{CKA & CKB} rising}

# Edge that is neither, and no edge at all
test_error char.unknown_edge {
    char::flop_lines usg_dff_1 [dict replace [dict get $char::cells usg_dff_1] edge both] {pins {}}
} {usg_dff_1: capturing edge "both" is neither rise nor fall}
test_error char.missing_edge {
    char::capture_edge usg_dff_1 [dict remove [dict get $char::cells usg_dff_1] edge]
} {usg_dff_1: the flip-flop states no capturing edge}

# Return the tables of a small rising-edge result, two slews and two loads
proc rising_result {} {
    dict create pins [dict create \
        CK [dict create capacitance 7e-15 power {rise {1e-13 2e-13} fall {3e-13 4e-13}} \
            pulse {high {0.5e-9 0.6e-9} low {0.7e-9 0.8e-9}}] \
        D [dict create capacitance 5e-15 power {rise {5e-13 6e-13} fall {7e-13 8e-13}} \
            setup {rise {0.31e-9 0.32e-9 0.33e-9 0.34e-9} fall {0.41e-9 0.42e-9 0.43e-9 0.44e-9}} \
            hold {rise {-0.11e-9 -0.12e-9 -0.13e-9 -0.14e-9} fall {-0.21e-9 -0.22e-9 -0.23e-9 -0.24e-9}}] \
        Q [dict create max_capacitance 5e-13 loads {2e-15 5e-13} timing [dict create \
            rise {delay {1.1e-9 1.2e-9 2.1e-9 2.2e-9} transition {0.1e-9 0.2e-9 0.3e-9 0.4e-9} \
                power {1e-12 2e-12 3e-12 4e-12}} \
            fall {delay {1.4e-9 1.5e-9 2.4e-9 2.5e-9} transition {0.5e-9 0.6e-9 0.7e-9 0.8e-9} \
                power {5e-12 6e-12 7e-12 8e-12}}]]]
}

# Liberty text of the rising-edge flip-flop
test char.rising_flop_text {
    set saved [list $char::slews $char::constraint_slews]
    set char::slews {0.1e-9 0.4e-9}
    set char::constraint_slews {0.1e-9 0.4e-9}
    set status [catch {char::flop_lines usg_dff_1 [dict get $char::cells usg_dff_1] [rising_result]} lines]
    lassign $saved char::slews char::constraint_slews
    if {$status} {
        error $lines
    }
    expr {[join $lines \n] eq [string trimright [char::slurp [file join $cases rising_flop.txt]] \n]}
} 1

# Return the clock's first and last level, the capture time in ns and the
# latch levels of a judged trial
proc trial_summary {case clock} {
    set points [dict get $case sources $clock]
    list [expr {[lindex $points 1] > 0}] [expr {[lindex $points end] > 0}] \
        [format %.4g [expr {[lindex [dict get $case measure] 4] * 1e9}]] [dict get $case ics]
}

# Return a pulse trial of 1 ns at 0.05 ns of slew
proc pulse_trial {kind name bit} {
    char::pulse_case $kind $name [dict get $char::cells $name] netlist $::vdd $bit 0.05e-9 {Q 0.3e-9} \
        "$name $kind pulse" [list $kind $bit] 1e-9
}

# Pulses of the rising-edge flop: a low one writes the master and the rise
# ending it captures, a high one starts with the capture
test char.rising_pulse_low {
    trial_summary [pulse_trial low usg_dff_1 1] CK
} {1 1 1.142 {master 0 master_b 1 slave 0 slave_b 1}}
test char.rising_pulse_high {
    trial_summary [pulse_trial high usg_dff_1 1] CK
} {0 0 0.1417 {master 1 master_b 0 slave 0 slave_b 1}}

# The same for the falling-edge flop
test char.falling_pulse_high {
    trial_summary [pulse_trial high usg_dicedff_1 1] CKA
} {0 0 1.142 {X0 0 X1 1 X2 0 X3 1 Y0 0 Y1 1 Y2 0 Y3 1}}
test char.falling_pulse_low {
    trial_summary [pulse_trial low usg_dicedff_1 1] CKA
} {1 1 0.1417 {X0 1 X1 0 X2 1 X3 0 Y0 0 Y1 1 Y2 0 Y3 1}}

# Setup trials of 0.2 ns, on the rising edge and on the falling
proc setup_trial {name} {
    char::constraint_case setup $name [dict get $char::cells $name] netlist $::vdd 0 0.05e-9 0.05e-9 {Q 0.3e-9} \
        "$name setup" {setup 0} 0.2e-9
}
test char.rising_setup_clock {
    lrange [trial_summary [setup_trial usg_dff_1] CK] 0 2
} {0 1 0.3833}
test char.falling_setup_clock {
    lrange [trial_summary [setup_trial usg_dicedff_1] CKA] 0 2
} {1 0 0.3833}

# Master of each leakage state, clock, data and stored bit counting up
test char.rising_leakage_states {
    lmap state [char::flop_states [dict get $char::cells usg_dff_1]] {dict get $state nodesets master}
} {0 0 1 1 0 1 0 1}
test char.falling_leakage_states {
    lmap state [char::flop_states [dict get $char::cells usg_dicedff_1]] {dict get $state nodesets X0}
} {0 1 0 1 0 0 1 1}

# Write and run a deck, return its measured delay
proc deck_delay {folder name deck} {
    set channel [open [file join $folder $name.sp] w]
    puts $channel $deck
    close $channel
    set output [bench::run_ngspice $folder $name.sp $name.log]
    dict get [bench::parse_measures $output delay] delay
}

# Clock pair at the middle slew and 50 fF: CKA rising from CK0 falling, by
# the characteriser and by a deck written here with its own source and measure
set slew 0.4e-9
set load 50e-15
set corner {name tt process tt vdd 3.3 temp 25 res typ cap typ}
set netlist [file normalize [file join $root build extracted usg_ckpair_1.spice]]
set order [bench::check_netlist $netlist usg_ckpair_1 {CK0 CK1 CKA CKB VDD VSS} {}]

# Largest step of a clock pair case 6 ns long, in ps
proc largest_step {edge} {
    set cell [dict get $char::cells usg_ckpair_1]
    set case [char::logic_case $cell stand_in.spice $::vdd point "usg_ckpair_1 step case" \
        {CK1 0} CK0 rise $::slew 10e-15 5.233333e-9 $edge]
    set deck [char::transient_deck $::corner usg_ckpair_1 $::order {CK0 CK1} {CKA CKB} {} [list $case]]
    if {![regexp -line {^tran \S+ (\S+) 0 (\S+)$} $deck -> length largest]} {
        error "the deck has no tran line"
    }
    format "%.4g %.4g" [expr {$length * 1e9}] [expr {$largest * 1e12}]
}

# A sixtieth of the run, or a tenth of the output slew where that is less
test char.step_without_edge {largest_step ""} {6 100}
test char.step_run_least {largest_step 1.01e-9} {6 100}
test char.step_edge_least {largest_step 0.99e-9} {6 99}

# Output slew of the sizing line at a load, and a line without one
test char.edge_time {
    format %.4g [char::edge_time {1e-10 1e3 5e-11 2e3} 1e-13]
} 2.5e-10
test_error char.edge_time_zero {
    char::edge_time {1e-10 1e3 0.0 0.0} 1e-13
} {the sizing line gives no output slew at 1e-13 F}

# Measure it with the characteriser
proc characterised_delay {} {
    set cell [dict get $char::cells usg_ckpair_1]
    set case [char::logic_case $cell $::netlist $::vdd point "usg_ckpair_1 test point" \
        {CK1 0} CK0 fall $::slew $::load 3e-9]
    puts "  characterise: running the clock pair at one table point"
    set results [char::run_cases $::corner usg_ckpair_1 $::order {CK0 CK1} {CKA CKB} [list $case]]
    dict get $results point edges CKA delay
}

# Measure it with a PULSE source and .meas in a deck of its own
proc independent_delay {} {
    set folder [file join $::work independent]
    file mkdir $folder
    set ramp [expr {$::slew / 0.6}]
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOShv.lib]
    set deck [join [list \
        "* Clock pair inverter, CK0 falling" \
        ".lib $models mos_tt" \
        ".temp 25" \
        ".include \"$::netlist\"" \
        "vsupply supply 0 3.3" \
        "vclock clock 0 pulse(3.3 0 1n $ramp $ramp 10n 20n)" \
        "xpair clock 0 line_a line_b supply 0 usg_ckpair_1" \
        "cline line_a 0 $::load" \
        "cother line_b 0 $::load" \
        ".meas tran delay trig v(clock) val=1.65 fall=1 targ v(line_a) val=1.65 rise=1" \
        ".tran 1p 6n" \
        ".end"] \n]
    puts "  characterise: running the independent deck"
    deck_delay $folder independent $deck
}

# Agree within 3% or 2 ps, which a factor of 2 or the falling edge would break
test char.independent_delay {
    set mine [characterised_delay]
    set theirs [independent_delay]
    puts "  characterise: [format %.2f [expr {$mine * 1e12}]] ps against [format %.2f [expr {$theirs * 1e12}]] ps"
    expr {abs($mine - $theirs) <= max(0.03 * $theirs, 2e-12)}
} 1

# Stand-in rising-edge flip-flop at the middle slew and 10 fF, capturing a
# 1, by the characteriser and by a deck of its own that writes the master
# in a clock cycle
set dff_load 10e-15
set dff_netlist [file normalize [file join $cases usg_dff_1.spice]]
set dff_order [bench::check_netlist $dff_netlist usg_dff_1 {CK D Q VDD VSS} {master master_b slave slave_b}]

# Measure it with the characteriser
proc characterised_capture {} {
    set cell [dict get $char::cells usg_dff_1]
    set case [char::capture_case usg_dff_1 $cell $::dff_netlist $::vdd 1 $::slew $::dff_load 3e-9]
    puts "  characterise: running the stand-in flip-flop at one table point"
    set results [char::run_cases $::corner usg_dff_1 $::dff_order {CK D} {Q} [list $case]]
    dict get $results [list capture 1 $::slew $::dff_load] edges Q delay
}

# Measure it with a PULSE clock, D rising while the clock is low, and .meas
proc independent_capture {} {
    set folder [file join $::work independent_dff]
    file mkdir $folder
    set ramp [expr {$::slew / 0.6}]
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOShv.lib]
    set connections [dict create D data CK clock Q out VDD supply VSS 0]
    set deck [join [list \
        "* Stand-in flip-flop, D taken on the second rising edge of CK" \
        ".lib $models mos_tt" \
        ".temp 25" \
        ".include \"$::dff_netlist\"" \
        "vsupply supply 0 3.3" \
        "vdata data 0 pwl(0 0 7n 0 7.2n 3.3)" \
        "vclock clock 0 pulse(0 3.3 1n $ramp $ramp 4n 9n)" \
        [bench::instance xflop usg_dff_1 $::dff_order $connections] \
        "cout out 0 $::dff_load" \
        ".meas tran delay trig v(clock) val=1.65 rise=2 targ v(out) val=1.65 rise=1" \
        ".tran 1p 13n" \
        ".end"] \n]
    puts "  characterise: running the independent flip-flop deck"
    deck_delay $folder independent $deck
}

# Agree within 3% or 2 ps, which a capture on the falling edge would break
test char.rising_capture_delay {
    set mine [characterised_capture]
    set theirs [independent_capture]
    puts "  characterise: [format %.2f [expr {$mine * 1e12}]] ps against [format %.2f [expr {$theirs * 1e12}]] ps"
    expr {abs($mine - $theirs) <= max(0.03 * $theirs, 2e-12)}
} 1

# Clock pair at the table point of 1.1 ns and 71 fF at tt, the fall delays
# of CKA and CKB read from the Liberty file and re-simulated at a 1 ps step
source [file join $root char specify.tcl]
set fine_slew 1.1
set fine_load 0.071

# Liberty tolerance of 5% or 2 ps
proc within_tolerance {value reference} {
    expr {abs($value - $reference) <= max(0.05 * abs($reference), 2e-12)}
}

# Read one delay entry of a Liberty file, in seconds
proc liberty_delay {path cell output related table slew load} {
    set library [specify::read_liberty $path]
    set templates [specify::templates $library]
    set group [specify::named [specify::children $library cell] $cell library]
    set pin [specify::named [specify::pins $group] $output "cell $cell"]
    foreach timing [specify::children $pin timing] {
        set attributes [dict get $timing attributes]
        if {[dict exists $attributes related_pin] && [dict get $attributes related_pin] eq $related} {
            set first [specify::place [specify::axis $timing $table 1 $templates] $slew "$table of $output"]
            set second [specify::place [specify::axis $timing $table 2 $templates] $load "$table of $output"]
            return [expr {[specify::entry $timing $table $first $second] * 1e-9}]
        }
    }
    error "pin $output has no timing related to $related"
}

# Re-simulate one rising input, the other held low, with a largest step of 1 ps
proc fine_fall_delay {input output} {
    set folder [file join $::work fine_$input]
    file mkdir $folder
    set ramp [expr {$::fine_slew * 1e-9 / 0.6}]
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOShv.lib]
    set connections [dict create CK0 low CK1 low CKA line_a CKB line_b VDD supply VSS 0]
    dict set connections $input clock
    set deck [join [list \
        "* Clock pair, $input rising" \
        ".lib $models mos_tt" \
        ".temp 25" \
        ".include \"$::netlist\"" \
        "vsupply supply 0 3.3" \
        "vlow low 0 0" \
        "vclock clock 0 pwl(0 0 0.1n 0 [expr {0.1e-9 + $ramp}] 3.3)" \
        [bench::instance xpair usg_ckpair_1 $::order $connections] \
        "cline line_a 0 [expr {$::fine_load * 1e-12}]" \
        "cother line_b 0 [expr {$::fine_load * 1e-12}]" \
        ".meas tran delay trig v(clock) val=1.65 rise=1 targ v([dict get $connections $output]) val=1.65 fall=1" \
        ".tran 0.1p 4n 0 1p" \
        ".end"] \n]
    puts "  characterise: re-simulating $input to $output at a 1 ps step"
    deck_delay $folder fine $deck
}

# Compare one fall delay with its Liberty entry
proc fall_entry_holds {input output} {
    set liberty [liberty_delay [file join $::root lib usg_tt.lib] usg_ckpair_1 $output $input cell_fall $::fine_slew $::fine_load]
    set fine [fine_fall_delay $input $output]
    puts "  characterise: $input to $output fall [format %.2f [expr {$fine * 1e12}]] ps against [format %.2f [expr {$liberty * 1e12}]] ps in Liberty"
    within_tolerance $fine $liberty
}

# Tolerance just inside and past 5% and 2 ps, each way
test char.tolerance_share_inside {within_tolerance 104.9e-12 100e-12} 1
test char.tolerance_share_past {within_tolerance 94.9e-12 100e-12} 0
test char.tolerance_floor_inside {within_tolerance -15.5e-12 -13.55e-12} 1
test char.tolerance_floor_past {within_tolerance -11.5e-12 -13.55e-12} 0

# Entry of a missing point, a missing file and a garbled table
test_error char.liberty_delay_missing_point {
    liberty_delay [file join $root lib usg_tt.lib] usg_ckpair_1 CKA CK0 cell_fall 1.2 $fine_load
} {cell_fall of CKA has no point at 1.2}
test_error char.liberty_delay_missing_file {
    liberty_delay [file join $cases no_such.lib] usg_ckpair_1 CKA CK0 cell_fall $fine_slew $fine_load
} {Liberty file * does not exist}
test_error char.liberty_delay_garbled {
    liberty_delay [file join $cases garbled_delay.lib] usg_ckpair_1 CKA CK0 cell_fall $fine_slew $fine_load
} {cell_fall has no entry at index *}

# Both fall delays near zero, within the Liberty tolerance
test char.clock_pair_fall_a_fine_step {fall_entry_holds CK0 CKA} 1
test char.clock_pair_fall_b_fine_step {fall_entry_holds CK1 CKB} 1

file delete -force $work
