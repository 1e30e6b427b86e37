# Strike benches of the hardened bit

source [file join [file dirname [file normalize [info script]]] bench.tcl]

namespace eval strike {
    variable script [file normalize [info script]]

    # Cells of the one-bit harness and the nets never struck
    variable flop usg_dicedff_1
    variable voter usg_vote3_1
    variable clock usg_ckpair_1
    variable flop_ports {D CKA CKB QA QB QC VDD VSS}
    variable voter_ports {A B C Y VDD VSS}
    variable clock_ports {CK CKA CKB VDD VSS}
    variable latches {master {X0 X1 X2 X3} slave {Y0 Y1 Y2 Y3}}
    variable skipped {VDD VSS D CK}
    variable extracted build/extracted

    # Pulse of Eq. 3, tau1 200 ps and tau2 50 ps, and the charges in C
    variable tau_fall 200e-12
    variable tau_rise 50e-12
    variable decay_delay 0.1e-12
    variable reference_charge 1.04e-12
    variable least_charge 10e-15
    variable most_charge 10e-12
    variable steps 10

    # Clock and case timing in s. CK crosses VDD/2 at the edge, and each
    # case starts from .ic and stops 3.4 ns after it.
    variable edge 3.6e-9
    variable ramp 0.2e-9
    variable stop 7.0e-9
    variable mid_phase 1.5e-9
    variable offsets {0.5e-9 0.3e-9 0.1e-9}
    variable print_step 100e-12

    # Loads: seven more flip-flops on each clock line (17.8 fF each by
    # charge over swing at tt), and D of the next bit on Y
    variable clock_load 125e-15
    variable output_load 15e-15

    # A latch may take this long after the edge to settle on new data
    variable settle 3.0e-9

    # A struck net must move at least this far, or the strike missed it
    variable least_swing 0.5
}

# Map a cell's nets to harness nets, with their diffusion types
proc strike::cell_nets {path cell ports connections instance} {
    set subckt [bench::read_subckt $path $cell]
    set order [dict get $subckt ports]
    foreach port $ports {
        if {[string tolower $port] ni [string tolower $order]} {
            error "netlist $path: $cell has no port $port"
        }
    }

    # Read the diffusion on each net from the terminals of the cell's devices
    set types [dict create]
    set seen [dict create]
    set inside 0
    foreach line [bench::netlist_lines $path] {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            set inside [string equal -nocase [lindex $words 1] $cell]
            continue
        }
        if {$keyword eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || [string index [lindex $words 0] 0] ni {X x M m}} continue
        set terminals [bench::terminals $words]
        set model [lindex [lsearch -all -inline -not -glob [lrange $words 1 end] *=*] end]
        foreach net $terminals {dict set seen [string tolower $net] 1}
        if {[llength $terminals] < 4} continue
        if {[string match *nmos* $model]} {
            set kind n
        } elseif {[string match *pmos* $model]} {
            set kind p
        } else {
            continue
        }
        foreach net [list [lindex $terminals 0] [lindex $terminals 2]] {
            dict set types [string tolower $net] $kind 1
        }
    }

    # Name each net as the harness sees it
    set nets [dict create]
    foreach net [dict keys $seen] {
        set port [lsearch -inline -nocase $order $net]
        if {$port ne ""} {
            set name [dict get $connections [string toupper $port]]
        } else {
            set name $instance.$net
        }
        set kinds [expr {[dict exists $types $net] ? [lsort [dict keys [dict get $types $net]]] : {}}]
        dict set nets $name $kinds
    }
    return [dict create order $order nets $nets]
}

# List the struck nets of the harness with their diffusion and place
proc strike::harness_nets {flop_path voter_path clock_path} {
    variable flop
    variable voter
    variable clock
    variable flop_ports
    variable voter_ports
    variable clock_ports
    variable skipped

    set cells [list \
        $flop $flop_path $flop_ports xflop {D D CKA CKA CKB CKB QA QA QB QB QC QC VDD VDD VSS VSS} ahead \
        $voter $voter_path $voter_ports xvoter {A QA B QB C QC Y Y VDD VDD VSS VSS} voter \
        $clock $clock_path $clock_ports xclock {CK CK CKA CKA CKB CKB VDD VDD VSS VSS} ahead]
    set nets [dict create]
    set orders [dict create]
    foreach {cell path ports instance connections place} $cells {
        set read [cell_nets $path $cell $ports $connections $instance]
        dict set orders $cell [dict get $read order]
        dict for {net kinds} [dict get $read nets] {
            if {$net in $skipped} continue

            # Merge a net shared by two cells; the voter's inputs stay ahead of it
            set where $place
            if {[dict exists $nets $net]} {
                set kinds [lsort -unique [concat $kinds [dict get $nets $net kinds]]]
                if {[dict get $nets $net place] eq "ahead"} {set where ahead}
            }
            dict set nets $net [dict create kinds $kinds place $where]
        }
    }

    # Every struck net needs diffusion, or it has no strike direction
    dict for {net info} $nets {
        if {[llength [dict get $info kinds]] == 0} {
            error "net $net of the harness has no diffusion on any device"
        }
    }
    return [dict create nets $nets orders $orders]
}

# Return the strike directions of a net: n-type pulls down, p-type pulls up
proc strike::directions {kinds} {
    set directions {}
    if {"n" in $kinds} {lappend directions down}
    if {"p" in $kinds} {lappend directions up}
    if {[llength $directions] == 0} {
        error "no diffusion type in {$kinds}"
    }
    return $directions
}

# Return the peak current of a pulse that carries a charge
proc strike::peak_current {charge} {
    variable tau_fall
    variable tau_rise
    expr {$charge / ($tau_fall - $tau_rise)}
}

# List the timed cases of one net: waveform, data, strike time
#   rise      CK rises at the edge: master closes, slave opens
#   fall      CK falls at the edge: slave closes, master opens
#   same      D and both latches hold the bit, for strike and qcrit
#   opposite  for false_write, D opposes the closed master (fall), or the
#             master and D oppose the closed slave (rise, mid-phase only)
proc strike::timings {mode} {
    variable edge
    variable mid_phase
    variable offsets
    set data [expr {$mode eq "false_write" ? "opposite" : "same"}]
    set timings {}
    foreach waveform {rise fall} {
        lappend timings [list $waveform $data mid $mid_phase]

        # A rising edge hands the opposite master to the slave, which then
        # holds the new bit, so only its mid-phase case tests a false write
        if {$data eq "opposite" && $waveform eq "rise"} continue
        foreach offset $offsets {
            lappend timings [list $waveform $data [format %.1fns [expr {$offset * 1e9}]] [expr {$edge - $offset}]]
        }
    }
    return $timings
}

# List every case of one net
proc strike::cases {mode net kinds} {
    set cases {}
    foreach direction [directions $kinds] {
        foreach bit {0 1} {
            foreach timing [timings $mode] {
                lassign $timing waveform data phase time
                lappend cases [dict create net $net direction $direction bit $bit \
                    waveform $waveform data $data phase $phase time $time]
            }
        }
    }
    return $cases
}

# Return the expected bits of a case: master and slave before and after the
# edge, and which latch changes legitimately at the edge
proc strike::expected {case} {
    set bit [dict get $case bit]
    set other [expr {1 - $bit}]
    switch -- [dict get $case waveform],[dict get $case data] {
        rise,same - fall,same {
            return [dict create master [list $bit $bit] slave [list $bit $bit] changes {}]
        }
        rise,opposite {
            return [dict create master [list $other $other] slave [list $bit $other] changes slave]
        }
        fall,opposite {
            return [dict create master [list $bit $other] slave [list $bit $bit] changes master]
        }
    }
    error "unknown case [dict get $case waveform],[dict get $case data]"
}

# Return the .ic value of each latch node for a case, as a dict
proc strike::initial_levels {case vdd} {
    variable latches
    set expected [expected $case]
    set levels [dict create]
    dict for {latch nodes} $latches {
        set bit [lindex [dict get $expected $latch] 0]
        foreach node $nodes index {0 1 2 3} {
            set level [expr {($index % 2 == 0) ? $bit : 1 - $bit}]
            dict set levels xflop.$node [expr {$level * $vdd}]
        }
    }
    return $levels
}

# Return the source line of a strike. A positive current leaves the net and
# pulls it down. The decay starts 0.1 ps after the rise, since breakpoints
# closer than that can stall the time step; the charge grows by 0.07%.
proc strike::pulse {name net current start} {
    variable tau_rise
    variable tau_fall
    variable decay_delay
    set decay [expr {[string match \{*\} $start] ? "\{[string range $start 1 end-1]+$decay_delay\}" : $start + $decay_delay}]
    return "$name $net 0 EXP(0 $current $start $tau_rise $decay $tau_fall)"
}

# Find the least failing charge by bisection on a log scale
#   test      command prefix that takes a charge and tells whether it fails
#   returns   {above most} when the most charge passes, else {at charge}
proc strike::bisect {test} {
    variable least_charge
    variable most_charge
    variable steps
    if {![{*}$test $most_charge]} {
        return [list above $most_charge]
    }
    set low $least_charge
    set high $most_charge
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[{*}$test $middle]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [list at $high]
}

# Write the harness deck that a worker loads once
proc strike::write_deck {path settings orders struck} {
    variable flop
    variable voter
    variable clock
    variable edge
    variable ramp
    variable clock_load
    variable output_load
    variable latches

    set lines [list "* One-bit strike harness"]
    lappend lines ".include [dict get $settings header]"
    foreach key {flop_path voter_path clock_path} {
        lappend lines ".include [file normalize [dict get $settings $key]]"
    }

    # Case parameters, changed between runs by alterparam
    set ic {}
    dict for {latch nodes} $latches {
        foreach node $nodes {lappend ic "v(xflop.$node)=\{level_[string tolower $node]\}"}
    }
    set parameters "ck0=0 ck1=1 dval=0 current=0 start=1n"
    dict for {latch nodes} $latches {
        foreach node $nodes {append parameters " level_[string tolower $node]=0"}
    }
    lappend lines ".param $parameters"

    # Supply, clock and data
    set first [expr {$edge - $ramp / 2.0}]
    set second [expr {$edge + $ramp / 2.0}]
    lappend lines "Vsupply VDD 0 \{vdd\}"
    lappend lines "Vground VSS 0 0"
    lappend lines "Vclock CK 0 PWL(0 \{ck0*vdd\} $first \{ck0*vdd\} $second \{ck1*vdd\})"
    lappend lines "Vdata D 0 \{dval*vdd\}"

    # The bit and its loads
    lappend lines [bench::instance xclock $clock [dict get $orders $clock] {CK CK CKA CKA CKB CKB VDD VDD VSS VSS}]
    lappend lines [bench::instance xflop $flop [dict get $orders $flop] {D D CKA CKA CKB CKB QA QA QB QB QC QC VDD VDD VSS VSS}]
    lappend lines [bench::instance xvoter $voter [dict get $orders $voter] {A QA B QB C QC Y Y VDD VDD VSS VSS}]
    lappend lines "Cload_a CKA 0 $clock_load"
    lappend lines "Cload_b CKB 0 $clock_load"
    lappend lines "Cload_y Y 0 $output_load"

    lappend lines [pulse Istrike $struck \{current\} \{start\}]
    lappend lines ".ic [join $ic]"
    lappend lines ".end"

    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Return the vectors a case writes, in order
proc strike::vectors {struck} {
    variable latches
    set vectors {}
    dict for {latch nodes} $latches {
        foreach node $nodes {lappend vectors v(xflop.[string tolower $node])}
    }
    lappend vectors v(y)
    if {"v($struck)" ni $vectors} {lappend vectors v($struck)}
    return $vectors
}

# Judge one case from its waveform
#   place     ahead or voter
#   returns   {failures peak excursion_ps}
proc strike::judge {case wave vdd place struck} {
    variable latches
    variable edge
    variable settle
    variable stop
    set half [expr {$vdd / 2.0}]
    set expected [expected $case]
    set times [dict get $wave time]
    set failures {}

    # Latch nodes: final levels, and same-state pairs wrong together
    dict for {latch nodes} $latches {
        lassign [dict get $expected $latch] before after
        set changes [expr {[dict get $expected changes] eq $latch}]
        foreach node $nodes index {0 1 2 3} {
            set want [expr {($index % 2 == 0) ? $after : 1 - $after}]
            set final [lindex [dict get $wave v(xflop.[string tolower $node])] end]
            if {($final > $half) != $want} {
                lappend failures "$latch bit changed"
                break
            }
        }
        foreach pair {{0 2} {1 3}} {
            set first [dict get $wave v(xflop.[string tolower [lindex $nodes [lindex $pair 0]]])]
            set second [dict get $wave v(xflop.[string tolower [lindex $nodes [lindex $pair 1]]])]
            set parity [lindex $pair 0]
            foreach time $times a $first b $second {
                if {$changes && $time >= $edge && $time < $edge + $settle} continue
                set bit [expr {($changes && $time >= $edge) ? $after : $before}]
                set want [expr {$parity == 0 ? $bit : 1 - $bit}]
                if {($a > $half) != $want && ($b > $half) != $want} {
                    lappend failures "$latch nodes [lindex $nodes [lindex $pair 0]] and [lindex $nodes [lindex $pair 1]] wrong at [format %.2f [expr {$time * 1e9}]] ns"
                    break
                }
            }
        }
    }

    # Voted output against the slave's value, outside a legitimate change
    lassign [dict get $expected slave] before after
    set changes [expr {[dict get $expected changes] eq "slave"}]
    set wrong 0.0
    set previous_time 0.0
    set crossed 0
    foreach time $times value [dict get $wave v(y)] {
        set step [expr {$time - $previous_time}]
        set previous_time $time
        if {$changes && $time >= $edge && $time < $edge + $settle} continue
        set bit [expr {($changes && $time >= $edge) ? $after : $before}]
        if {($value > $half) != $bit} {
            set wrong [expr {$wrong + $step}]
            set crossed 1
        }
    }
    set final [lindex [dict get $wave v(y)] end]
    if {($final > $half) != $after} {
        lappend failures "Y ends wrong"
    } elseif {$crossed && $place eq "ahead"} {
        lappend failures "Y crossed VDD/2"
    }

    # Peak of the struck net in the strike's direction, while the pulse lasts
    set peak [peak $case $wave $struck]
    return [list [lsort -unique $failures] $peak [expr {$wrong * 1e12}]]
}

# Return the extreme of the struck net from the strike's start to five
# decay constants later, so that a clock edge in the run does not count
proc strike::peak {case wave struck} {
    variable tau_fall
    set start [dict get $case time]
    set end [expr {$start + 5.0 * $tau_fall}]
    set values {}
    foreach time [dict get $wave time] value [dict get $wave v($struck)] {
        if {$time >= $start && $time <= $end} {lappend values $value}
    }
    if {[llength $values] == 0} {
        error "no sample of $struck between [expr {$start * 1e9}] and [expr {$end * 1e9}] ns"
    }
    expr {[dict get $case direction] eq "down" ? [tcl::mathfunc::min {*}$values] : [tcl::mathfunc::max {*}$values]}
}

# Return the level a net holds when the strike starts
proc strike::level_at {wave vector time} {
    set level [lindex [dict get $wave $vector] 0]
    foreach sample [dict get $wave time] value [dict get $wave $vector] {
        if {$sample > $time} break
        set level $value
    }
    return $level
}

# Send commands to an ngspice pipe and return its answer
proc strike::send {channel commands} {
    variable marker
    incr marker
    foreach command $commands {puts $channel $command}
    puts $channel "echo @@done$marker"
    flush $channel
    set answer {}
    while {[gets $channel line] >= 0} {
        if {[string match *@@done$marker* $line]} {
            bench::check_output $answer ngspice
            return $answer
        }
        append answer $line \n
    }
    error "ngspice ended before it answered: [string range $answer end-400 end]"
}

# Start ngspice on the harness in the current folder
proc strike::start {} {
    set channel [open "|ngspice -p harness.sp 2>@1" r+]
    fconfigure $channel -buffering line
    send $channel {"set wr_singlescale" "set wr_vecnames"}
    return $channel
}

# Run one case, and again with finer time steps, then with Gear's method,
# if the step stalls. A strike of several pC drives a junction far into
# conduction, and one of these gets past it; five stalls end the run.
proc strike::run_case {channel case charge vdd place struck wave_path} {
    variable print_step
    set methods {{trap 1} {trap 2} {trap 4} {gear 2} {gear 8}}
    foreach method $methods {
        lassign $method integration divider
        set step [expr {$print_step / $divider}]
        set status [catch {attempt $channel $case $charge $vdd $place $struck $wave_path $step $integration} result options]
        if {!$status} {
            return $result
        }
        if {![string match "*Timestep too small*" $result]} {
            return -options $options $result
        }
        puts "time step stalled with $integration at [format %.1f [expr {$step * 1e12}]] ps: $result"
    }
    return -options $options $result
}

# Run one case at a charge and judge it
proc strike::attempt {channel case charge vdd place struck wave_path step {integration trap}} {
    variable stop
    set sign [expr {[dict get $case direction] eq "down" ? 1.0 : -1.0}]
    set commands {}

    # Clock levels, data and initial levels
    if {[dict get $case waveform] eq "rise"} {set ck {0 1}} else {set ck {1 0}}
    set expected [expected $case]
    set bit [dict get $case bit]
    set data [expr {[dict get $case data] eq "same" ? $bit : 1 - $bit}]
    lappend commands "alterparam ck0=[lindex $ck 0]" "alterparam ck1=[lindex $ck 1]" "alterparam dval=$data"
    dict for {node level} [initial_levels $case $vdd] {
        lappend commands "alterparam level_[string tolower [lindex [split $node .] end]]=$level"
    }

    # Strike, run and write the waveform
    lappend commands "alterparam current=[expr {$sign * [peak_current $charge]}]"
    lappend commands "alterparam start=[dict get $case time]"
    lappend commands "option method=$integration" "reset" "tran $step $stop" "wrdata $wave_path [join [vectors $struck]]"
    file delete -force $wave_path
    send $channel $commands
    set wave [bench::read_wave $wave_path [vectors $struck] $stop]
    set result [judge $case $wave $vdd $place $struck]
    lappend result [level_at $wave v($struck) [dict get $case time]]
    return $result
}

# Check that a strike reached its net
proc strike::check_swing {struck case peak level} {
    variable least_swing
    if {abs($peak - $level) < $least_swing} {
        error "a strike on $struck ([dict get $case direction], [dict get $case phase]) moved it only [format %.3f [expr {abs($peak - $level)}]] V, so it did not reach the net"
    }
}

# Run one bisection trial and keep its outcome; the first, at the most
# charge, must reach the net
proc strike::trial {channel case vdd place net wave_path charge} {
    variable trial
    variable most_charge
    lassign [run_case $channel $case $charge $vdd $place $net $wave_path] failures peak excursion level
    if {$charge == $most_charge} {
        check_swing $net $case $peak $level
    }
    dict set trial $charge [list $failures $peak]
    expr {[llength $failures] > 0}
}

# Work through the cases of one net in one ngspice process
proc strike::worker {job_path result_path} {
    variable marker 0
    variable reference_charge
    set channel [open $job_path]
    set job [read $channel]
    close $channel
    set mode [dict get $job mode]
    set net [dict get $job net]
    set folder [dict get $job folder]
    set vdd [dict get $job vdd]
    set place [dict get $job place]

    # Start ngspice on the harness in this worker's folder
    file mkdir $folder
    set deck [file join $folder harness.sp]
    write_deck $deck $job [dict get $job orders] $net
    bench::startup_file $folder
    set ::env(PDK) $bench::kit
    set ::env(OMP_NUM_THREADS) 1
    cd $folder
    set channel [start]
    set wave_path [file join $folder wave.txt]

    set results {}
    foreach case [dict get $job cases] {
        puts "case [dict get $case direction] bit [dict get $case bit] [dict get $case waveform] [dict get $case data] [dict get $case phase]"
        flush stdout
        if {$mode ne "qcrit"} {

            # One run at the reference charge
            lassign [run_case $channel $case $reference_charge $vdd $place $net $wave_path] failures peak excursion level
            check_swing $net $case $peak $level
            lappend results [dict merge $case [dict create charge $reference_charge peak $peak excursion $excursion failures $failures]]
        } else {

            # Most charge first, then bisection on a log scale
            variable trial [dict create]
            lassign [bisect [list strike::trial $channel $case $vdd $place $net $wave_path]] critical charge
            set outcome [dict get $trial $charge]
            lappend results [dict merge $case [dict create charge $charge critical $critical \
                peak [lindex $outcome 1] failures [lindex $outcome 0]]]
        }
    }
    catch {puts $channel quit; flush $channel}
    catch {close $channel}

    set channel [open $result_path w]
    puts $channel $results
    close $channel
}

# Run the workers, as many at once as there are cores
proc strike::run_pool {jobs} {
    variable script
    set cores [exec nproc]
    set running [dict create]
    set queue $jobs
    set failed {}
    set done 0
    while {[llength $queue] > 0 || [dict size $running] > 0} {

        # Start workers up to the core count
        while {[llength $queue] > 0 && [dict size $running] < $cores} {
            set queue [lassign $queue job]
            lassign $job job_path result_path log_path
            set channel [open "|[list [info nameofexecutable] $script worker $job_path $result_path] 2>@1" r]
            fconfigure $channel -blocking 0
            set log [open $log_path w]
            dict set running $channel [list $job $log]
            fileevent $channel readable [list set ::strike::event $channel]
        }

        # Copy output to each worker's log until one ends
        vwait ::strike::event
        set channel $::strike::event
        lassign [dict get $running $channel] job log
        puts -nonewline $log [read $channel]
        if {![eof $channel]} continue
        close $log
        dict unset running $channel
        fconfigure $channel -blocking 1
        if {[catch {close $channel}]} {
            lappend failed $job
        }
        incr done
        bench::progress "[lindex $job 3] done, $done of [llength $jobs]"
    }

    # Any worker that failed voids the run
    if {[llength $failed] > 0} {
        set job [lindex $failed 0]
        set channel [open [lindex $job 2]]
        set text [string trim [read $channel]]
        close $channel
        error "the worker for [lindex $job 3] failed: [lindex [split $text \n] end]"
    }
}

# Format a charge in fC
proc strike::femto {charge} {
    format %.1f [expr {$charge * 1e15}]
}

# Write the table of every case
proc strike::write_table {path mode corner records} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "Cases of the $mode bench at corner $corner; charge in fC, peak in V"
    puts $channel [format "%-22s %-9s %-4s %-8s %-5s %-8s %9s %9s  %s" net diffusion bit waveform data phase charge peak result]
    foreach record $records {
        set charge [femto [dict get $record charge]]
        if {$mode eq "qcrit" && [dict get $record critical] eq "above"} {set charge ">$charge"}
        set result [expr {[llength [dict get $record failures]] == 0 ? "pass" : "fail: [join [dict get $record failures] {; }]"}]
        puts $channel [format "%-22s %-9s %-4s %-8s %-5s %-8s %9s %9.2f  %s" \
            [dict get $record net] [dict get $record direction] [dict get $record bit] \
            [dict get $record waveform] [dict get $record data] [dict get $record phase] \
            $charge [dict get $record peak] $result]
    }
    close $channel
}

# Run a bench at one corner
proc strike::main {mode arguments} {
    variable flop
    variable voter
    variable clock
    variable extracted
    set bench::name $mode
    if {$mode ni {strike false_write qcrit}} {error "unknown bench $mode"}

    # Inputs from signoff, and the other two cells from their extraction
    set settings [bench::environment {HEADER NETLIST DIR CORNER VDD}]
    dict set settings flop_path [dict get $settings netlist]
    dict set settings voter_path [file join $extracted $voter.spice]
    dict set settings clock_path [file join $extracted $clock.spice]
    foreach {option value} $arguments {
        switch -- $option {
            --voter {dict set settings voter_path $value}
            --clock {dict set settings clock_path $value}
            --nets {dict set settings only $value}
            default {error "unknown option $option"}
        }
    }
    set vdd [dict get $settings vdd]
    if {![bench::is_number $vdd] || $vdd <= 0} {error "SIGNOFF_VDD is not a positive number: $vdd"}

    # Struck nets from the device terminals of the netlists
    bench::progress "corner [dict get $settings corner], reading the harness netlists"
    set harness [harness_nets [dict get $settings flop_path] [dict get $settings voter_path] [dict get $settings clock_path]]
    set nets [dict get $harness nets]
    if {[dict exists $settings only]} {
        set chosen [dict create]
        foreach net [dict get $settings only] {
            if {![dict exists $nets $net]} {error "listed net $net is not in the harness"}
            dict set chosen $net [dict get $nets $net]
        }
        set nets $chosen
    }

    # One job for each net, direction and stored bit, so that no slow net
    # runs alone at the end; qcrit needs only the nets ahead of the voter
    set jobs {}
    set folder [file normalize [dict get $settings dir]]
    set count 0
    dict for {net info} $nets {
        if {$mode eq "qcrit" && [dict get $info place] ne "ahead"} continue
        foreach direction [directions [dict get $info kinds]] {
            foreach bit {0 1} {
                set cases {}
                foreach case [cases $mode $net [dict get $info kinds]] {
                    if {[dict get $case direction] eq $direction && [dict get $case bit] == $bit} {
                        lappend cases $case
                    }
                }
                incr count [llength $cases]
                set name [string map {. _} $net]_${direction}_$bit
                set work [file join $folder $name]
                file mkdir $work
                set job [dict merge $settings [dict create mode $mode net $net place [dict get $info place] \
                    cases $cases folder $work orders [dict get $harness orders] vdd $vdd]]
                set job_path [file join $work job.tcl]
                set channel [open $job_path w]
                puts $channel $job
                close $channel
                lappend jobs [list $job_path [file join $work results.tcl] [file join $work worker.log] "$net $direction $bit"]
            }
        }
    }
    bench::progress "[dict size $nets] nets, $count cases, [exec nproc] workers"

    # Start the jobs with most cases first
    set order {}
    foreach job $jobs {
        set channel [open [lindex $job 0]]
        lappend order [list [llength [dict get [read $channel] cases]] $job]
        close $channel
    }
    set jobs {}
    foreach entry [lsort -integer -decreasing -index 0 $order] {
        lappend jobs [lindex $entry 1]
    }
    run_pool $jobs

    # Collect the results
    set records {}
    foreach job $jobs {
        set channel [open [lindex $job 1]]
        set results [read $channel]
        close $channel
        if {[llength $results] == 0} {error "no results for [lindex $job 3]"}
        lappend records {*}$results
    }
    if {[llength $records] != $count} {error "[llength $records] results for $count cases"}
    set table [file join build seu ${mode}_[dict get $settings corner].txt]
    write_table $table $mode [dict get $settings corner] $records
    file copy -force $table [file join $folder [file tail $table]]
    bench::progress "wrote $table"

    # Figures
    if {$mode ne "qcrit"} {
        set upsets 0
        set excursions {0.0}
        foreach record $records {
            set place [dict get $nets [dict get $record net] place]
            if {[llength [dict get $record failures]] > 0} {incr upsets}
            if {$place eq "voter"} {lappend excursions [dict get $record excursion]}
        }
        bench::figure upsets $upsets
        if {$mode eq "strike"} {
            bench::figure output_set_ps [format %.1f [bench::worst $excursions]]
        }
    } else {
        set least {}
        foreach record $records {
            if {[dict get $record critical] eq "at"} {lappend least [dict get $record charge]}
        }
        set figure [expr {[llength $least] == 0 ? $strike::most_charge : [least $least]}]
        bench::figure min_fC [femto $figure]
    }
}

# Pick the least of a list of charges
proc strike::least {values} {
    if {[llength $values] == 0} {error "no charges to pick the least from"}
    set least [lindex $values 0]
    foreach value $values {
        if {![bench::is_number $value]} {error "charge $value is not a number"}
        if {$value < $least} {set least $value}
    }
    return $least
}

# Run as a program: strike, false_write, qcrit, or a worker
if {[info exists argv0] && [file normalize $argv0] eq $strike::script} {
    set command [lindex $argv 0]
    if {[catch {
        if {$command eq "worker"} {
            strike::worker [lindex $argv 1] [lindex $argv 2]
        } else {
            strike::main $command [lrange $argv 1 end]
        }
    } message]} {
        puts stderr "$command: $message"
        exit 1
    }
    exit 0
}
