# Strike benches

source [file join $root seu strike.tcl]

set cases [file join $root tests cases strike]
set small [file join $cases small.spice]
set work [file join [file normalize /tmp] usg_strike_[pid]]
file delete -force $work
file mkdir $work

# Run a deck in batch mode in its own folder, return the output
proc run_deck {name lines} {
    set folder [file join $::work $name]
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts $channel [join $lines \n]
    close $channel
    bench::startup_file $folder

    # Name the kit for this run only
    set saved {}
    foreach {variable value} {PDK ihp-sg13g2 OMP_NUM_THREADS 1} {
        lappend saved $variable [expr {[info exists ::env($variable)] ? $::env($variable) : ""}]
        set ::env($variable) $value
    }
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.sp 2>@1} output]
    cd $here
    foreach {variable value} $saved {
        if {$value eq ""} {unset -nocomplain ::env($variable)} else {set ::env($variable) $value}
    }

    # Fail on the exit status and on error lines
    if {$status} {
        error "ngspice failed on $name: [string range $output end-400 end]"
    }
    bench::check_output $output [file join $folder deck.sp]
    return $output
}

# Read one measurement, and its time when there is one
proc measure {output name} {
    if {![regexp -line -nocase "^\\s*$name\\s*=\\s*(\\S+)(.*)$" $output -> value rest]} {
        error "measurement $name is missing"
    }
    if {![bench::is_number $value]} {
        error "measurement $name is not a number: $value"
    }
    if {[regexp {^\s*at=\s*(\S+)\s*$} $rest -> time]} {
        if {![bench::is_number $time]} {
            error "time of measurement $name is not a number: $time"
        }
        return [list $value $time]
    }
    return $value
}

# Pick the first case of a net that matches some keys
proc pick_case {net kinds match} {
    foreach case [strike::cases strike $net $kinds] {
        set found 1
        dict for {key value} $match {
            if {[dict get $case $key] ne $value} {set found 0}
        }
        if {$found} {return $case}
    }
    error "no case of $net matches {$match}"
}

# Pulse of 1.04 pC into 1 kOhm: v(n) = -1 kOhm * i
test strike.pulse_charge_and_peak {
    set start 1e-9
    set output [run_deck pulse [list \
        "* Strike pulse into a resistor" \
        [strike::pulse Itest n [strike::peak_current 1.04e-12] $start] \
        "Rload n 0 1k" \
        ".tran 1p 4n 0 1p" \
        ".meas tran area integ v(n) from=0 to=4n" \
        ".meas tran low min v(n)" \
        ".end"]]
    set charge [expr {-[measure $output area] / 1e3}]
    lassign [measure $output low] low peak_time
    if {$peak_time eq ""} {error "measurement low has no time"}

    # Compare with the double exponential's peak
    set tau1 200e-12
    set tau2 50e-12
    set expected [expr {$start + $tau1 * $tau2 * log($tau1 / $tau2) / ($tau1 - $tau2)}]
    set charge_error [expr {abs($charge / 1.04e-12 - 1.0)}]
    set time_error [expr {abs($peak_time - $expected)}]
    if {$charge_error > 0.01 || $time_error > 5e-12} {
        format "charge %.4g C, peak at %.4g s, expected %.4g s" $charge $peak_time $expected
    } else {
        set close close
    }
} close

# Hand calculation: dV = Q/C = 1.04 pC / 100 fF = 10.4 V, downward for a
# positive current. The 1 GOhm path has RC = 100 us and drains under 4e-5
# of the swing over the 4 ns run.
test strike.capacitor_swing {
    set output [run_deck capacitor [list \
        "* Strike on a bare capacitor node" \
        [strike::pulse Itest n [strike::peak_current 1.04e-12] 1e-9] \
        "Cnode n 0 100f" \
        "Rpath n 0 1G" \
        ".tran 1p 4n 0 1p" \
        ".meas tran swing find v(n) at=4n" \
        ".end"]]
    set swing [measure $output swing]
    if {abs($swing / -10.4 - 1.0) > 0.02} {
        set close "swing $swing V, expected -10.4 V"
    } else {
        set close close
    }
} close

# Directions of each diffusion
test strike.directions_n {strike::directions {n}} down
test strike.directions_p {strike::directions {p}} up
test strike.directions_both {strike::directions {n p}} {down up}
test_error strike.directions_none {strike::directions {}} {no diffusion type in {}}

# Kinds and places of the small harness
test strike.nets_nmos_only {
    dict get [strike::harness_nets $small $small $small] nets xflop.x0
} {kinds n place ahead}

test strike.nets_pmos_only {
    dict get [strike::harness_nets $small $small $small] nets xflop.x1
} {kinds p place ahead}

test strike.nets_mixed {
    dict get [strike::harness_nets $small $small $small] nets xflop.x2
} {kinds {n p} place ahead}

test strike.nets_voter {
    dict get [strike::harness_nets $small $small $small] nets xvoter.minority
} {kinds {n p} place voter}

test strike.nets_output_ahead {
    dict get [strike::harness_nets $small $small $small] nets QA place
} ahead

# Whole list, with no supply, D or CK
test strike.nets_list {
    lsort [dict keys [dict get [strike::harness_nets $small $small $small] nets]]
} {CKA CKB QA QB QC Y xflop.x0 xflop.x1 xflop.x2 xvoter.minority}

# Directions of the cases of a net
test strike.cases_nmos {
    set directions {}
    foreach case [strike::cases strike xflop.x0 {n}] {lappend directions [dict get $case direction]}
    lsort -unique $directions
} down

test strike.cases_mixed {
    set directions {}
    foreach case [strike::cases strike xflop.x2 {n p}] {lappend directions [dict get $case direction]}
    lsort -unique $directions
} {down up}

# Return a wave holding bit 1, with some samples of some nodes pulled low
proc held_wave {dips} {
    set times {0 1.0e-9 1.5e-9 1.6e-9 1.7e-9 1.8e-9 2.5e-9 7.0e-9}
    set wave [dict create time $times]
    foreach node {x0 x1 x2 x3 y0 y1 y2 y3} level {3.3 0.0 3.3 0.0 3.3 0.0 3.3 0.0} {
        dict set wave v(xflop.$node) [lrepeat [llength $times] $level]
    }
    dict set wave v(y) [lrepeat [llength $times] 3.3]

    # Apply the dips
    foreach {vector index} $dips {
        set values [dict get $wave $vector]
        lset values $index 0.3
        dict set wave $vector $values
    }
    return $wave
}

set held [pick_case xflop.x0 {n} {waveform rise data same bit 1 phase mid}]

# X0 and X2 wrong at one sample
test strike.judge_pair_together {
    set failures [lindex [strike::judge $held [held_wave {v(xflop.x0) 3 v(xflop.x2) 3}] 3.3 ahead xflop.x0] 0]
    expr {[lsearch -glob $failures "*X0 and X2 wrong*"] >= 0 ? "named" : $failures}
} named

# X0 and X2 wrong at different samples, in both orders
test strike.judge_pair_x0_first {
    lindex [strike::judge $held [held_wave {v(xflop.x0) 3 v(xflop.x2) 4}] 3.3 ahead xflop.x0] 0
} {}

test strike.judge_pair_x2_first {
    lindex [strike::judge $held [held_wave {v(xflop.x2) 3 v(xflop.x0) 4}] 3.3 ahead xflop.x0] 0
} {}

# Y low for one 100 ps sample
test strike.judge_output_ahead {
    lindex [strike::judge $held [held_wave {v(y) 3}] 3.3 ahead xflop.x0] 0
} {{Y crossed VDD/2}}

test strike.judge_output_voter {
    lassign [strike::judge $held [held_wave {v(y) 3}] 3.3 voter xflop.x0] failures peak excursion
    list $failures [format %.1f $excursion]
} {{} 100.0}

# Least charge in both orders
test strike.least_high_first {strike::least {2.5e-12 1.04e-12}} 1.04e-12
test strike.least_low_first {strike::least {1.04e-12 2.5e-12}} 1.04e-12
test_error strike.least_empty {strike::least {}} {no charges to pick the least from}
test_error strike.least_word {strike::least {1.04e-12 high}} {charge high is not a number}

# Test command that fails from a threshold and counts its calls
proc fails_from {threshold charge} {
    incr ::calls
    expr {$charge >= $threshold}
}

# Bisection just past a threshold
test strike.bisect_past {
    set result [strike::bisect {fails_from 1.05e-12}]
    lassign $result outcome charge
    expr {$outcome eq "at" && $charge >= 1.05e-12 && $charge <= 1.05e-12 * 1.01 ? "inside" : $result}
} inside

test strike.bisect_below_reference {
    set result [strike::bisect {fails_from 1.03e-12}]
    lassign $result outcome charge
    expr {$outcome eq "at" && $charge >= 1.03e-12 && $charge < 1.04e-12 ? "below" : $result}
} below

test strike.bisect_never {
    set ::calls 0
    list [strike::bisect {fails_from 1.0}] $::calls
} {{above 10e-12} 1}

# Bad netlists
test_error strike.renamed_port {
    strike::harness_nets [file join $cases renamed_port.spice] $small $small
} {netlist */renamed_port.spice: usg_dicedff_1 has no port QA}

test_error strike.empty_netlist {
    strike::harness_nets [file join $cases empty.spice] $small $small
} {netlist */empty.spice is empty}

test_error strike.missing_netlist {
    strike::harness_nets [file join $cases no_such_flop.spice] $small $small
} {netlist */no_such_flop.spice does not exist}

# Listed net outside the harness. Stand in for the worker pool, so that a
# missing check fails here instead of starting ngspice on every net.
test_error strike.unknown_net {
    set saved {}
    set settings [list HEADER [file join $work header.sp] NETLIST $small \
        DIR [file join $work unknown_net] CORNER tt VDD 3.3]
    foreach {key value} $settings {
        set variable SIGNOFF_$key
        lappend saved $variable [expr {[info exists ::env($variable)] ? $::env($variable) : ""}]
        set ::env($variable) $value
    }
    rename strike::run_pool strike::kept_run_pool
    proc strike::run_pool {jobs} {error "workers started on [llength $jobs] nets"}
    set status [catch {
        strike::main strike [list --voter $small --clock $small --nets {no_such_net}]
    } message]
    rename strike::run_pool {}
    rename strike::kept_run_pool strike::run_pool
    foreach {variable value} $saved {
        if {$value eq ""} {unset -nocomplain ::env($variable)} else {set ::env($variable) $value}
    }
    if {$status} {error $message} else {set message}
} {listed net no_such_net is not in the harness}

# Broken waveform row
test_error strike.garbled_wave {
    bench::read_wave [file join $cases garbled_wave.txt] {v(xflop.x0) v(y)} 3e-9
} {waveform */garbled_wave.txt has an unparsed row "*3.2#@0000e+00*"}

# Stalled time step
test_error strike.timestep_line {
    bench::check_output "doAnalyses: TRAN:  Timestep too small; time = 1e-9" strike.log
} {ngspice reported "doAnalyses: TRAN:  Timestep too small; time = 1e-9", see strike.log}

# Swing just short of and just past 0.5 V, each way
set down [pick_case xflop.x2 {n p} {direction down phase mid}]
set up [pick_case xflop.x2 {n p} {direction up phase mid}]

test_error strike.swing_down_short {
    strike::check_swing xflop.x2 $down 2.81 3.3
} {a strike on xflop.x2 (down, mid) moved it only 0.490 V*}

test strike.swing_down_past {strike::check_swing xflop.x2 $down 2.79 3.3} {}

test_error strike.swing_up_short {
    strike::check_swing xflop.x2 $up 0.49 0.0
} {a strike on xflop.x2 (up, mid) moved it only 0.490 V*}

test strike.swing_up_past {strike::check_swing xflop.x2 $up 0.51 0.0} {}

file delete -force $work
