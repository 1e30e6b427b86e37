# Liberty characteriser

source [file join [file dirname [file dirname [file normalize [info script]]]] seu bench.tcl]

namespace eval char {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable config signoff/shiftguard.toml
    variable netlists build/extracted
    variable lef lef
    variable output build/lib
    variable work build/char
    variable library_prefix usg

    # Input slews in seconds, 20% to 80%
    variable slews {0.05e-9 0.15e-9 0.4e-9 1.1e-9 3.0e-9}

    # Constraint slews, a subset of the above so that each has a reference
    # clock to Q for the push-out
    variable constraint_slews {0.05e-9 0.4e-9 1.1e-9 3.0e-9}

    # Load axis
    variable light_load 2e-15
    variable load_count 5
    variable last_slew 3.0e-9
    variable sizing_load 100e-15

    # Thresholds as shares of the swing
    variable lower 0.2
    variable middle 0.5
    variable upper 0.8

    # Constraint searches
    variable steps 7
    variable push_out 0.1

    # Settled output, as a share of VDD
    variable settled 0.02

    # Slew index of the sizing runs
    variable sizing_slew 2

    # Deck size and first edge
    variable deck_cases 10
    variable lead 0.1e-9

    # Transient options, with trtol=1 at half the time of the ngspice
    # default of 7
    variable options "method=gear reltol=1e-3 chgtol=1e-16 trtol=1"

    # Largest time step, a sixtieth of the run, and for a logic cell no more
    # than a tenth of the output slew that the sizing line gives at the load.
    # A sixtieth alone is too coarse for a delay near zero, which the
    # tolerance holds to 2 ps and not to a share. Against runs at a 1 ps
    # step, every delay of the voter and the clock pair lies within 0.3 ps
    # or 0.6%, whichever is larger, and every slew within 2.2%, at tt and ss.
    # The flip-flops' clock to Q lies within 1.2% and their slews within
    # 1.8% at tt.
    variable run_steps 60
    variable edge_steps 10

    # Block runs take the ngspice default chgtol and the KLU solver. On the
    # register macro at tt, chgtol took two fifths of the iterations of
    # 1e-16 and moved clock to output by 0.4% and output slew by 2% at most.
    # KLU left every delay and slew as it was and halved the CPU time.
    variable block_options "method=gear reltol=1e-3 chgtol=1e-14 trtol=1 klu"

    # Block tables, three slews of the axis above by three loads
    variable block_slews {0.05e-9 0.4e-9 3.0e-9}
    variable block_load_count 3

    # Block setup and hold, one point with a bisection of fewer steps over a
    # narrower bracket than the flip-flop's, 16 ps apart at the end
    variable block_constraint_slew 0.4e-9
    variable block_steps 4

    # The clock pair delays the flip-flops' clock, which takes a block's
    # setup below the flip-flop's own figure and its hold above it. The
    # brackets span these shifts. The register macro's shifts were 0.16 to
    # 0.27 ns for setup and 0.21 to 0.24 ns for hold at tt and ss.
    variable shifts {0.1e-9 0.35e-9}

    # Cells with signal pins. A cell whose netlist has only VDD and VSS gets
    # its area and power pins.
    variable cells {
        usg_vote3_1 {
            kind logic
            inputs {A B C}
            outputs {Y}
            functions {Y "(A&B) | (B&C) | (C&A)"}
        }
        usg_ckpair_1 {
            kind logic
            inputs {CK0 CK1}
            outputs {CKA CKB}
            functions {CKA "!CK0" CKB "!CK1"}
        }
        usg_dicedff_1 {
            kind flop
            edge fall
            clocks {CKA CKB}
            data {DA DB DC DD}
            outputs {QA QB QC QD}
            master {X0 1 X1 0 X2 1 X3 0}
            slave {Y0 1 Y1 0 Y2 1 Y3 0}
        }
        usg_dff_1 {
            kind flop
            edge rise
            clocks {CK}
            data {D}
            outputs {Q}
            master {master 1 master_b 0}
            slave {slave 1 slave_b 0}
        }
        usg_cfgreg8 {
            kind block
            edge rise
            clocks {CK0 CK1}
            data {SI[0] SI[1] SI[2] SI[3]}
            outputs {Q[0] Q[1] Q[2] Q[3] Q[4] Q[5] Q[6] Q[7] SO[0] SO[1] SO[2] SO[3]}
            output_bits {Q[0] 0 Q[1] 1 Q[2] 2 Q[3] 3 Q[4] 4 Q[5] 5 Q[6] 6 Q[7] 7 SO[0] 7 SO[1] 7 SO[2] 7 SO[3] 7}
            bits 8
            prefix xflop
            master {X0 1 X1 0 X2 1 X3 0}
            slave {Y0 1 Y1 0 Y2 1 Y3 0}
            flop usg_dicedff_1
            path {usg_dicedff_1 usg_vote3_1}
        }
    }

    # The latch nodes are the labelled nodes of each latch, a 1 marking those
    # that hold the bit, and .ic on them sets the stored bit of each run. The
    # edge is the clock edge that captures the data.
    #
    # A block is a shift register of the flip-flop named: the latch nodes of
    # each bit carry the prefix and the bit's number, as xflop3_X0, and each
    # output shows the bit given. Its load axis and run times come from the
    # leaf cells on the path from its clock lines to its outputs, and its
    # setup and hold brackets from the flip-flop's figures, all characterised
    # ahead of it in the same run.

    variable supplies {VDD VSS}
    variable workers 1
    variable cpu
    array set cpu {}

    # Results of the corner so far, by cell
    variable characterised {}
}

# Print a progress line
proc char::progress {message} {
    puts "characterise: $message"
    flush stdout
}

# Cell progress line
proc char::cell_progress {corner name message} {
    variable cpu
    set spent [expr {[info exists cpu($name)] ? $cpu($name) : 0.0}]
    progress "[dict get $corner name] $name: $message, [format %.0f $spent] s of CPU so far"
}

# Deck number
proc char::number {value} {
    format %.6g $value
}

# Format a number for Liberty
proc char::figure {value} {
    set text [format %.5g $value]
    if {$text eq "-0"} {
        set text 0
    }
    return $text
}

# Read a file whole
proc char::slurp {path} {
    if {![file isfile $path]} {
        error "file $path does not exist"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Read TOML tables
proc char::toml_tables {path} {
    set tables {}
    set name ""
    set entries {}
    set number 0
    set held ""
    foreach line [split [slurp $path] \n] {
        incr number
        set line [string trim $line]
        if {$held eq "" && ($line eq "" || [string index $line 0] eq "#")} continue

        # Join an array that runs over several lines
        set line [string trim "$held $line"]
        if {[regexp -all {\[} $line] > [regexp -all {\]} $line]} {
            set held $line
            continue
        }
        set held ""

        # Table or array of tables
        if {[regexp {^\[\[?\s*([\w.]+)\s*\]\]?$} $line -> next]} {
            lappend tables $name $entries
            set name $next
            set entries {}
            continue
        }
        if {![regexp {^([\w.]+)\s*=\s*(.+)$} $line -> key value]} {
            error "$path line $number is not read: $line"
        }
        dict set entries $key [toml_value [string trim $value] "$path line $number"]
    }
    if {$held ne ""} {
        error "$path ends inside an array: $held"
    }
    lappend tables $name $entries
    return $tables
}

# One TOML value
proc char::toml_value {text where} {
    if {[regexp {^"([^"]*)"$} $text -> value]} {
        return $value
    }
    if {[bench::is_number $text] || $text in {true false}} {
        return $text
    }
    if {[regexp {^\[(.*)\]$} $text -> inside]} {
        set values {}
        foreach item [split $inside ,] {
            set item [string trim $item]
            if {$item eq ""} continue
            if {![regexp {^"([^"]*)"$} $item -> value]} {
                error "$where holds a list item that is not a string: $item"
            }
            lappend values $value
        }
        return $values
    }

    # Keep other values as text
    return $text
}

# Tables of one name
proc char::toml_all {tables name} {
    set found {}
    foreach {table entries} $tables {
        if {$table eq $name} {
            lappend found $entries
        }
    }
    return $found
}

# Library cells, blocks and legal entries
proc char::library {path} {
    set tables [toml_tables $path]
    set library [toml_all $tables library]
    if {[llength $library] != 1 || ![dict exists [lindex $library 0] cells]} {
        error "$path has no \[library\] with cells"
    }
    set legal {}
    set blocks {}
    foreach entry [toml_all $tables cell] {
        if {[dict exists $entry name] && [dict exists $entry legal]} {
            dict set legal [dict get $entry name] [dict get $entry legal]
        }

        # A cell outside the rows is a block
        if {[dict exists $entry row] && [dict get $entry row] eq "false"} {
            if {![dict exists $entry name]} {
                error "$path has a \[\[cell\]\] with row = false and no name"
            }
            lappend blocks [dict get $entry name]
        }
    }

    # Included limits file
    set include ""
    foreach {table entries} $tables {
        if {$table eq "" && [dict exists $entries include]} {
            set include [dict get $entries include]
        }
    }
    return [dict create cells [dict get [lindex $library 0] cells] blocks $blocks legal $legal include $include]
}

# Corners of a limits file
proc char::corners {path} {
    set corners {}
    foreach entry [toml_all [toml_tables $path] corner] {
        foreach key {name process vdd temp} {
            if {![dict exists $entry $key]} {
                error "$path has a \[\[corner\]\] without $key"
            }
        }
        foreach key {res cap} {
            if {![dict exists $entry $key]} {
                dict set entry $key typ
            }
        }
        dict set corners [dict get $entry name] $entry
    }
    if {[dict size $corners] == 0} {
        error "$path has no \[\[corner\]\]"
    }
    return $corners
}

# Held-equal pin groups
proc char::equal_groups {legal} {
    set groups {}
    foreach term [split $legal &] {
        if {![regexp {^\s*!\s*\(\s*(\w+(?:\[\d+\])?)\s*\^\s*(\w+(?:\[\d+\])?)\s*\)\s*$} $term -> first second]} {
            error "legal term \"[string trim $term]\" is not of the form !(P ^ Q)"
        }

        # Merge the groups of either pin
        set joined [list $first $second]
        set kept {}
        foreach group $groups {
            if {$first in $group || $second in $group} {
                set joined [concat $joined $group]
            } else {
                lappend kept $group
            }
        }
        lappend kept [lsort -unique $joined]
        set groups $kept
    }
    return [lsort $groups]
}

# Check a legal entry
proc char::check_legal {name cell legal} {
    set expected {}
    if {[dict get $cell kind] in {flop block}} {

        # Skip a lone clock or data pin, which legal need not name
        foreach key {clocks data} {
            if {[llength [dict get $cell $key]] > 1} {
                lappend expected [lsort [dict get $cell $key]]
            }
        }
        set expected [lsort $expected]
    }
    set found [expr {[dict exists $legal $name] ? [equal_groups [dict get $legal $name]] : {}}]
    if {$found ne $expected} {
        error "$name: the configuration holds {$found} equal, and the characteriser holds {$expected} equal"
    }
}

# Evaluate a Liberty function
proc char::evaluate {function levels} {
    set expression ""
    foreach token [regexp -all -inline {[A-Za-z_]\w*|[^A-Za-z_]+} $function] {
        if {[regexp {^[A-Za-z_]} $token]} {
            if {![dict exists $levels $token]} {
                error "function \"$function\" names $token, which has no level"
            }
            append expression [dict get $levels $token]
        } else {
            append expression [string map {& && | || + ||} $token]
        }
    }
    expr "($expression) ? 1 : 0"
}

# Every vector of some pins
proc char::vectors {pins} {
    set vectors [list {}]
    foreach pin $pins {
        set longer {}
        foreach vector $vectors {
            lappend longer [dict merge $vector [list $pin 0]] [dict merge $vector [list $pin 1]]
        }
        set vectors $longer
    }
    return $vectors
}

# Area from LEF
proc char::area {path cell} {
    set text [slurp $path]
    if {![regexp {\n\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $text -> width height]} {
        error "LEF view $path of $cell has no SIZE"
    }
    expr {$width * $height}
}

# Liberty when string
proc char::when {levels} {
    set terms {}
    foreach {pin level} $levels {
        lappend terms [expr {$level ? $pin : "!$pin"}]
    }
    join $terms &
}

# Model lines of a corner
proc char::header {corner} {
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set lines {}
    lappend lines ".lib [file join $models cornerMOShv.lib] mos_[dict get $corner process]"
    lappend lines ".lib [file join $models cornerRES.lib] res_[dict get $corner res]"
    lappend lines ".lib [file join $models cornerCAP.lib] cap_[dict get $corner cap]"
    lappend lines ".temp [dict get $corner temp]"
    return $lines
}

# Node of a pin, a bus bit as Q[3] taking q_3
proc char::node {pin} {
    string map {\[ _ \] {}} [string tolower $pin]
}

# Write a straight-ramp PWL of time and volts. Each edge is the time of
# its middle crossing, its slew and the level after it.
proc char::pwl {start edges vdd} {
    set level $start
    set points [list 0 [expr {$level * $vdd}]]
    foreach edge [lsort -real -index 0 $edges] {
        lassign $edge middle slew after
        set ramp [ramp $slew]
        set begin [expr {$middle - $ramp / 2.0}]
        set end [expr {$middle + $ramp / 2.0}]
        if {$begin <= [lindex $points end-1]} {
            error "edge at [number $middle] s begins before the one ahead of it ends"
        }
        lappend points $begin [expr {$level * $vdd}] $end [expr {$after * $vdd}]
        set level $after
    }
    return $points
}

# Full length of a ramp
proc char::ramp {slew} {
    variable lower
    variable upper
    expr {$slew / ($upper - $lower)}
}

# PWL text
proc char::pwl_text {points} {
    join [lmap value $points {number $value}]
}

# Deck of one start state. Nodesets, in volts by deck node, start each
# operating point at a known solution of the state.
proc char::transient_deck {corner cell order inputs outputs ics cases {nodesets {}} {options ""}} {
    if {$options eq ""} {
        set options $::char::options
    }
    set vdd [dict get $corner vdd]
    set first [lindex $cases 0]
    set lines [list "* [dict get $first label]"]
    lappend lines {*}[header $corner]
    lappend lines ".include \"[dict get $first netlist]\""
    lappend lines ".option $options"
    lappend lines "vvdd vdd 0 $vdd" "vvss vss 0 0"
    foreach pin $inputs {
        lappend lines "vin_[node $pin] [node $pin] 0 pwl([pwl_text [dict get $first sources $pin]])"
    }
    set connections {}
    foreach port $order {
        lappend connections [node $port]
    }
    lappend lines "xdut [join $connections] $cell"
    foreach pin $outputs {
        lappend lines "cload_[node $pin] [node $pin] 0 [number [dict get $first loads $pin]]"
    }
    if {[dict size $ics] > 0} {
        set terms {}
        foreach {net level} $ics {
            lappend terms "v(xdut.[string tolower $net])=[number [expr {$level * $vdd}]]"
        }
        lappend lines ".ic [join $terms]"
    }
    if {[dict size $nodesets] > 0} {
        set terms {}
        dict for {node level} $nodesets {
            lappend terms "v($node)=[number $level]"
        }
        lappend lines ".nodeset [join $terms]"
    }

    # Cases, altering what changes
    set vectors [case_vectors $inputs $outputs]
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames"
    set previous $first
    set index 0
    foreach case $cases {
        foreach pin $inputs {
            set points [dict get $case sources $pin]
            if {$points ne [dict get $previous sources $pin]} {
                lappend lines "alter @vin_[node $pin]\[pwl\] = \[ [pwl_text $points] \]"
            }
        }
        foreach pin $outputs {
            set load [dict get $case loads $pin]
            if {$load != [dict get $previous loads $pin]} {
                lappend lines "alter cload_[node $pin] = [number $load]"
            }
        }
        set stop [dict get $case stop]
        set largest [expr {$stop / $::char::run_steps}]
        if {[dict exists $case edge]} {
            set largest [expr {min($largest, [dict get $case edge] / $::char::edge_steps)}]
        }
        lappend lines "tran [number [expr {$largest / 20.0}]] [number $stop] 0 [number $largest]"
        lappend lines "wrdata case$index.txt [join $vectors]" "destroy all"
        set previous $case
        incr index
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]
}

# Vectors a case writes
proc char::case_vectors {inputs outputs} {
    set vectors {}
    foreach pin [concat $inputs $outputs] {
        lappend vectors "v([node $pin])"
    }
    lappend vectors "i(vvdd)"
    foreach pin $inputs {
        lappend vectors "i(vin_[node $pin])"
    }
    return $vectors
}

# Operating point deck
proc char::operating_deck {corner cell order inputs outputs levels nodesets netlist label} {
    set vdd [dict get $corner vdd]
    set lines [list "* $label"]
    lappend lines {*}[header $corner]
    lappend lines ".include \"$netlist\""
    lappend lines ".option gmin=1e-15"
    lappend lines "vvdd vdd 0 $vdd" "vvss vss 0 0"
    foreach pin $inputs {
        lappend lines "vin_[node $pin] [node $pin] 0 [number [expr {[dict get $levels $pin] * $vdd}]]"
    }
    set connections {}
    foreach port $order {
        lappend connections [node $port]
    }
    lappend lines "xdut [join $connections] $cell"
    if {[dict size $nodesets] > 0} {
        set terms {}
        foreach {net level} $nodesets {
            lappend terms "v(xdut.[string tolower $net])=[number [expr {$level * $vdd}]]"
        }
        lappend lines ".nodeset [join $terms]"
    }

    # Power of every source at VDD
    set terms [list "$vdd * i(vvdd)"]
    foreach pin $inputs {
        if {[dict get $levels $pin]} {
            lappend terms "$vdd * i(vin_[node $pin])"
        }
    }
    lappend lines ".control" "set numdgt=10" "op"
    lappend lines "let power = -([join $terms { + }])" "print power"
    foreach pin $outputs {
        lappend lines "let level_[node $pin] = v([node $pin])" "print level_[node $pin]"
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]
}

# Read printed values
proc char::printed {output names} {
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {[string tolower $name] ni $names} continue
            if {![bench::is_number $value]} {
                error "printed value $name is not a number: $value"
            }
            dict set values [string tolower $name] $value
        }
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "printed value $name is missing"
        }
    }
    return $values
}

# Half of the cores
proc char::worker_count {} {
    expr {max(1, [bench::cores] / 2)}
}

# Run jobs on the workers
proc char::run_jobs {jobs} {
    variable workers
    variable work
    variable pending
    variable results
    variable failure
    variable running

    set pending {}
    for {set index 0} {$index < [llength $jobs]} {incr index} {
        lappend pending $index
    }
    set results [dict create]
    set failure ""
    set running 0

    # One job on each worker
    for {set worker 0} {$worker < $workers} {incr worker} {
        set folder [file join $work worker$worker]
        file mkdir $folder
        bench::startup_file $folder
        start_next $worker $jobs
    }

    # Wait for the last
    while {$running > 0} {
        vwait char::running
    }
    if {$failure ne ""} {
        error $failure
    }
    set ordered {}
    for {set index 0} {$index < [llength $jobs]} {incr index} {
        lappend ordered [dict get $results $index]
    }
    return $ordered
}

# Start a worker's next job
proc char::start_next {worker jobs} {
    variable work
    variable pending
    variable failure
    variable running
    if {$failure ne "" || [llength $pending] == 0} return
    set pending [lassign $pending index]
    set job [lindex $jobs $index]
    set folder [file join $work worker$worker]

    # Clear the last job's files
    foreach path [glob -nocomplain -directory $folder case*.txt state.txt trial.log cpu.txt] {
        file delete $path
    }
    set channel [open [file join $folder trial.sp] w]
    puts $channel [dict get $job deck]
    close $channel

    # ngspice under GNU time
    set script "cd '$folder' && exec /usr/bin/time -f '%U %S' -o cpu.txt ngspice -b trial.sp > trial.log 2>&1"
    set channel [open [list | sh -c $script] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list char::finished $worker $channel $index $jobs]
    incr running
}

# Collect a finished job
proc char::finished {worker channel index jobs} {
    variable work
    variable results
    variable failure
    variable running
    variable cpu
    read $channel
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    set job [lindex $jobs $index]
    set folder [file join $work worker$worker]

    if {[catch {collect $job $folder $status $message} result]} {
        if {$failure eq ""} {
            set failure $result
        }
    } else {
        dict set results $index $result
    }
    set cell [dict get $job cell]
    if {![info exists cpu($cell)]} {
        set cpu($cell) 0.0
    }
    if {[file isfile [file join $folder cpu.txt]]} {
        set words [regexp -all -inline {[0-9.]+} [lindex [split [string trim [slurp [file join $folder cpu.txt]]] \n] end]]
        if {[llength $words] == 2} {
            set cpu($cell) [expr {$cpu($cell) + [lindex $words 0] + [lindex $words 1]}]
        }
    }
    incr running -1
    start_next $worker $jobs
}

# Measure a job's output
proc char::collect {job folder status message} {
    set log [file join $folder trial.log]
    set label [dict get $job label]
    if {$status} {
        set tail [expr {[file isfile $log] ? [string range [slurp $log] end-300 end] : $message}]
        error "$label: ngspice failed: [string trim $tail]"
    }
    set output [slurp $log]
    if {[catch {bench::check_output $output $log} problem]} {
        error "$label: $problem"
    }

    # Solution of a start state
    if {[dict exists $job state]} {
        if {[catch {operating_nodes [file join $folder state.txt] [dict get $job sources]} nodes]} {
            error "$label: $nodes"
        }
        return $nodes
    }

    # Operating point
    if {[dict exists $job names]} {
        if {[catch {printed $output [dict get $job names]} values]} {
            error "$label: $values"
        }
        if {[catch {{*}[dict get $job measure] $values} result]} {
            error "$label: $result"
        }
        return $result
    }

    # Transient cases
    set found {}
    set index 0
    foreach case [dict get $job cases] {
        set path [file join $folder case$index.txt]
        if {[catch {
            set wave [bench::read_wave $path [dict get $case vectors] [dict get $case stop]]
            {*}[dict get $case measure] $wave
        } result]} {
            error "[dict get $case label]: $result"
        }
        lappend found $result
        incr index
    }
    return $found
}

# Run cases, results by key. Nodesets, by the .ic of a start state, and
# options go into every deck of that state.
proc char::run_cases {corner cell order inputs outputs cases {nodesets {}} {options ""}} {
    variable deck_cases
    set groups [dict create]
    foreach case $cases {
        dict lappend groups [dict get $case ics] $case
    }
    set jobs {}
    dict for {ics group} $groups {
        set guess [expr {[dict exists $nodesets $ics] ? [dict get $nodesets $ics] : {}}]
        for {set first 0} {$first < [llength $group]} {incr first $deck_cases} {
            set part [lrange $group $first [expr {$first + $deck_cases - 1}]]
            set part [lmap case $part {
                dict set case stop [number [dict get $case stop]]
                dict set case vectors [case_vectors $inputs $outputs]
            }]
            set deck [transient_deck $corner $cell $order $inputs $outputs $ics $part $guess $options]
            lappend jobs [dict create cell $cell label [dict get [lindex $part 0] label] \
                deck $deck cases $part]
        }
    }
    set measured [dict create]
    foreach job $jobs result [run_jobs $jobs] {
        foreach case [dict get $job cases] value $result {
            dict set measured [dict get $case key] $value
        }
    }
    return $measured
}

# One vector's trace
proc char::trace {wave vector} {
    if {![dict exists $wave $vector]} {
        error "the run wrote no $vector"
    }
    list [dict get $wave time] [dict get $wave $vector]
}

# Last crossing in one direction
proc char::crossing {times values level direction from to} {
    set found {}
    foreach crossing [bench::crossings $times $values $level $from $to] {
        if {[lindex $crossing 1] eq $direction} {
            set found [lindex $crossing 0]
        }
    }
    if {$found eq ""} {
        error "no $direction crossing of [number $level] V between [number $from] s and [number $to] s"
    }
    return $found
}

# Count crossings each way
proc char::crossing_count {times values level from to} {
    set counts [dict create rise 0 fall 0]
    foreach crossing [bench::crossings $times $values $level $from $to] {
        dict incr counts [lindex $crossing 1]
    }
    return $counts
}

# Measure an output edge
proc char::output_edge {wave pin direction vdd from stop} {
    variable lower
    variable middle
    variable upper
    variable settled
    lassign [trace $wave v([node $pin])] times values
    set end [lindex $values end]
    set rail [expr {$direction eq "rise" ? $vdd : 0.0}]
    if {abs($end - $rail) > $settled * $vdd} {
        error "$pin ends at [format %.3f $end] V, not within [format %g [expr {$settled * 100}]]% of $rail V by [number $stop] s"
    }
    set counts [crossing_count $times $values [expr {$middle * $vdd}] 0 $stop]
    set other [expr {$direction eq "rise" ? "fall" : "rise"}]
    if {[dict get $counts $direction] != 1 || [dict get $counts $other] != 0} {
        error "$pin crosses VDD/2 [dict get $counts rise] times rising and [dict get $counts fall] times falling"
    }
    set half [crossing $times $values [expr {$middle * $vdd}] $direction 0 $stop]
    set first [crossing $times $values [expr {$lower * $vdd}] $direction 0 $stop]
    set last [crossing $times $values [expr {$upper * $vdd}] $direction 0 $stop]
    dict create delay [expr {$half - $from}] slew [expr {abs($last - $first)}]
}

# Check a holding output
proc char::output_quiet {wave pin vdd stop} {
    variable middle
    lassign [trace $wave v([node $pin])] times values
    set counts [crossing_count $times $values [expr {$middle * $vdd}] 0 $stop]
    if {[dict get $counts rise] + [dict get $counts fall] > 0} {
        error "$pin crosses VDD/2 while it should hold"
    }
}

# Charge less standing current
proc char::charge {wave vector} {
    lassign [trace $wave $vector] times values
    set standing [lindex $values end]
    set total 0.0
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set total [expr {$total + ($previous + $value - 2.0 * $standing) / 2.0 * ($time - $previous_time)}]
        set previous_time $time
        set previous $value
    }

    # Current into the source's positive node
    expr {-$total}
}

# Measure a transient case
proc char::measure_transient {vdd inputs switching quiet from wave} {
    set stop [lindex [dict get $wave time] end]
    set result [dict create edges {} charges {}]
    foreach {pin direction} $switching {
        dict set result edges $pin [output_edge $wave $pin $direction $vdd $from $stop]
    }
    foreach pin $quiet {
        output_quiet $wave $pin $vdd $stop
    }
    dict set result energy [expr {$vdd * [charge $wave i(vvdd)]}]
    foreach pin $inputs {
        dict set result charges $pin [charge $wave i(vin_[node $pin])]
    }
    return $result
}

# Geometric load axis
proc char::load_axis {last {load_count ""}} {
    variable light_load
    if {$load_count eq ""} {
        set load_count $::char::load_count
    }
    if {$last <= $light_load * 2} {
        error "the last load [number $last] F is too close to the light load"
    }
    set loads {}
    set ratio [expr {pow($last / $light_load, 1.0 / ($load_count - 1))}]
    for {set index 0} {$index < $load_count} {incr index} {
        set load [expr {$light_load * pow($ratio, $index)}]
        lappend loads [round_load $load]
    }
    return $loads
}

# Two significant figures
proc char::round_load {load} {
    expr {double([format %.2g $load])}
}

# Load of the last slew
proc char::last_load {first_load first_slew second_load second_slew} {
    variable last_slew
    if {$second_slew <= $first_slew || $second_load <= $first_load} {
        error "slew does not grow with load: [number $first_slew] s at [number $first_load] F,\
            [number $second_slew] s at [number $second_load] F"
    }
    set slope [expr {($second_slew - $first_slew) / ($second_load - $first_load)}]
    round_load [expr {$second_load + ($last_slew - $second_slew) / $slope}]
}

# Run time after an edge
proc char::settle_time {fit load} {
    lassign $fit delay_base delay_slope slew_base slew_slope
    set delay [expr {$delay_base + $delay_slope * $load}]
    set slew [expr {$slew_base + $slew_slope * $load}]
    expr {1e-9 + 2.0 * $delay + 4.0 * $slew}
}

# Output slew at a load, from the sizing runs
proc char::edge_time {fit load} {
    lassign $fit delay_base delay_slope slew_base slew_slope
    set edge [expr {$slew_base + $slew_slope * $load}]
    if {$edge <= 0} {
        error "the sizing line gives no output slew at [number $load] F"
    }
    return $edge
}

# Delay and slew lines
proc char::fit {first_load first second_load second} {
    set delay_slope [expr {([dict get $second delay] - [dict get $first delay]) / ($second_load - $first_load)}]
    set slew_slope [expr {([dict get $second slew] - [dict get $first slew]) / ($second_load - $first_load)}]
    list [expr {max(0.0, [dict get $first delay] - $delay_slope * $first_load)}] [expr {max(0.0, $delay_slope)}] \
        [expr {max(0.0, [dict get $first slew] - $slew_slope * $first_load)}] [expr {max(0.0, $slew_slope)}]
}

# Worst delay and slew
proc char::worst_edge {edges} {
    dict create delay [bench::worst [lmap edge $edges {dict get $edge delay}]] \
        slew [bench::worst [lmap edge $edges {dict get $edge slew}]]
}

# Worst edge of results
proc char::worst_result {results} {
    set edges {}
    dict for {key result} $results {
        dict for {pin edge} [dict get $result edges] {
            lappend edges $edge
        }
    }
    worst_edge $edges
}

# Load axis and run time fit
proc char::size_outputs {corner name order inputs outputs make} {
    variable sizing_load
    variable last_slew
    set first [worst_result [run_cases $corner $name $order $inputs $outputs [{*}$make $sizing_load 20e-9]]]
    set second_load [round_load [expr {$sizing_load * $last_slew / [dict get $first slew]}]]
    set second [worst_result [run_cases $corner $name $order $inputs $outputs [{*}$make $second_load 40e-9]]]
    set last [last_load $sizing_load [dict get $first slew] $second_load [dict get $second slew]]
    list [load_axis $last] [fit $sizing_load $first $second_load $second]
}

# ---------------------------------------------------------------------------
# Logic cells

# Logic cell sizing cases
proc char::logic_sizing {name cell netlist vdd arcs slew load stop} {
    set cases {}
    foreach arc $arcs {
        dict with arc {
            foreach side $sides {
                foreach direction {rise fall} {
                    set label "$name $input to $output $direction at [point_text $slew $load], [side_text $side]"
                    lappend cases [logic_case $cell $netlist $vdd [list $input $output $side $direction] \
                        $label $side $input $direction $slew $load $stop]
                }
            }
        }
    }
    return $cases
}

# Arcs of a logic cell
proc char::logic_arcs {cell} {
    set inputs [dict get $cell inputs]
    set arcs {}
    foreach output [dict get $cell outputs] {
        set function [dict get $cell functions $output]
        foreach input $inputs {
            set others [lsearch -all -inline -not -exact $inputs $input]
            set sides {}
            set senses {}
            foreach side [vectors $others] {
                set low [evaluate $function [dict merge $side [list $input 0]]]
                set high [evaluate $function [dict merge $side [list $input 1]]]
                if {$low != $high} {
                    lappend sides $side
                    lappend senses [expr {$high ? "positive_unate" : "negative_unate"}]
                }
            }
            if {[llength $sides] == 0} continue
            set senses [lsort -unique $senses]
            set sense [expr {[llength $senses] == 1 ? [lindex $senses 0] : "non_unate"}]
            lappend arcs [dict create input $input output $output sense $sense sides $sides]
        }
    }
    return $arcs
}

# Logic cell case
proc char::logic_case {cell netlist vdd key label side input direction slew loads stop {edge ""}} {
    variable lead
    set after [expr {$direction eq "rise" ? 1 : 0}]
    set middle [expr {$lead + [ramp $slew] / 2.0}]
    set sources {}
    foreach pin [dict get $cell inputs] {
        if {$pin eq $input} {
            dict set sources $pin [pwl [expr {1 - $after}] [list [list $middle $slew $after]] $vdd]
        } else {
            dict set sources $pin [pwl [dict get $side $pin] {} $vdd]
        }
    }

    # Work out which outputs switch
    set before [dict merge $side [list $input [expr {1 - $after}]]]
    set now [dict merge $side [list $input $after]]
    set switching {}
    set quiet {}
    foreach output [dict get $cell outputs] {
        set function [dict get $cell functions $output]
        set old [evaluate $function $before]
        set new [evaluate $function $now]
        if {$old != $new} {
            lappend switching $output [expr {$new ? "rise" : "fall"}]
        } else {
            lappend quiet $output
        }
    }
    set load_list {}
    foreach output [dict get $cell outputs] {
        dict set load_list $output $loads
    }
    set case [dict create key $key label $label netlist $netlist ics {} sources $sources loads $load_list \
        stop [expr {$middle + [ramp $slew] / 2.0 + $stop}] \
        measure [list char::measure_transient $vdd [dict get $cell inputs] $switching $quiet $middle]]
    if {$edge ne ""} {
        dict set case edge $edge
    }
    return $case
}

# Table point text
proc char::point_text {slew load} {
    format "slew %.3g ns, load %.3g fF" [expr {$slew * 1e9}] [expr {$load * 1e15}]
}

# Side vector text
proc char::side_text {side} {
    set words {}
    foreach {pin level} $side {
        lappend words $pin=$level
    }
    join $words " "
}

# Characterise a logic cell
proc char::logic_cell {corner name cell netlist order} {
    variable slews
    variable light_load
    variable sizing_slew
    set vdd [dict get $corner vdd]
    set inputs [dict get $cell inputs]
    set outputs [dict get $cell outputs]
    set arcs [logic_arcs $cell]
    set sizing [lindex $slews $sizing_slew]

    # Load axis and run times
    cell_progress $corner $name "sizing the outputs"
    lassign [size_outputs $corner $name $order $inputs $outputs \
        [list char::logic_sizing $name $cell $netlist $vdd $arcs $sizing]] loads fit

    # Every arc, side vector, edge, slew and load
    cell_progress $corner $name "delay, slew and energy tables"
    set cases {}
    foreach arc $arcs {
        dict with arc {
            foreach side $sides {
                foreach direction {rise fall} {
                    foreach slew $slews {
                        foreach load $loads {
                            set label "$name $input to $output $direction at [point_text $slew $load], [side_text $side]"
                            set stop [settle_time $fit $load]
                            lappend cases [logic_case $cell $netlist $vdd [list $input $output $side $direction $slew $load] \
                                $label $side $input $direction $slew $load $stop [edge_time $fit $load]]
                        }
                    }
                }
            }
        }
    }

    # Inputs moving alone, for their own energy
    foreach input $inputs {
        set others [lsearch -all -inline -not -exact $inputs $input]
        foreach side [vectors $others] {
            set moves 0
            foreach output $outputs {
                set function [dict get $cell functions $output]
                if {[evaluate $function [dict merge $side [list $input 0]]] != [evaluate $function [dict merge $side [list $input 1]]]} {
                    set moves 1
                }
            }
            if {$moves} continue
            foreach direction {rise fall} {
                foreach slew $slews {
                    set label "$name $input $direction alone at [point_text $slew $light_load], [side_text $side]"
                    lappend cases [logic_case $cell $netlist $vdd [list quiet $input $side $direction $slew] \
                        $label $side $input $direction $slew $light_load 3e-9]
                }
            }
        }
    }
    set measured [run_cases $corner $name $order $inputs $outputs $cases]

    # Worst side vector of each entry
    set pins {}
    foreach arc $arcs {
        dict with arc {
            set function [dict get $cell functions $output]
            foreach edge {rise fall} {
                set delay {}
                set transition {}
                set power {}
                foreach slew $slews {
                    foreach load $loads {
                        set delays {}
                        set transitions {}
                        set energies {}
                        foreach side $sides {
                            set level [expr {[evaluate $function [dict merge $side [list $input 1]]] == ($edge eq "rise")}]
                            set direction [expr {$level ? "rise" : "fall"}]
                            set result [dict get $measured [list $input $output $side $direction $slew $load]]
                            lappend delays [dict get $result edges $output delay]
                            lappend transitions [dict get $result edges $output slew]
                            lappend energies [internal_energy $result $edge $load $vdd 1]
                        }
                        lappend delay [bench::worst $delays]
                        lappend transition [bench::worst $transitions]
                        lappend power [bench::worst $energies]
                    }
                }
                dict set pins $output timing $input $edge [dict create delay $delay transition $transition power $power]
            }
            dict set pins $output timing $input sense $sense
            dict set pins $output loads $loads
            dict set pins $output max_capacitance [lindex $loads end]
        }
    }

    # Input capacitance, quickest slew and light load
    foreach input $inputs {
        set charges {}
        dict for {key result} $measured {
            if {[lindex $key 0] eq "quiet"} {
                lassign $key - pin side direction slew
                set load $light_load
            } else {
                lassign $key pin output side direction slew load
            }
            if {$pin eq $input && $slew == [lindex $slews 0] && $load == $light_load} {
                lappend charges [expr {abs([dict get $result charges $input])}]
            }
        }
        if {[llength $charges] == 0} {
            error "$name: no case moves $input at the quickest slew and light load"
        }
        set total 0.0
        foreach value $charges {
            set total [expr {$total + $value}]
        }
        dict set pins $input capacitance [expr {$total / [llength $charges] / $vdd}]

        # Own energy, worst side vector
        foreach direction {rise fall} {
            set power {}
            foreach slew $slews {
                set energies {}
                dict for {key result} $measured {
                    if {[lindex $key 0] eq "quiet" && [lindex $key 1] eq $input && [lindex $key 3] eq $direction && [lindex $key 4] == $slew} {
                        lappend energies [dict get $result energy]
                    }
                }
                if {[llength $energies] > 0} {
                    lappend power [bench::worst $energies]
                }
            }
            if {[llength $power] > 0} {
                dict set pins $input power $direction $power
            }
        }
    }

    # Leakage of each input state
    cell_progress $corner $name "leakage"
    set states {}
    foreach levels [vectors $inputs] {
        lappend states [dict create levels $levels nodesets {} outputs [output_levels $cell $levels]]
    }
    set leakage [leakage $corner $name $order $inputs $outputs $netlist $states]
    return [dict create kind logic pins $pins loads $loads leakage $leakage fit $fit]
}

# Logic cell output levels
proc char::output_levels {cell levels} {
    set found {}
    foreach output [dict get $cell outputs] {
        dict set found $output [evaluate [dict get $cell functions $output] $levels]
    }
    return $found
}

# Internal energy of an output edge: the supply's energy less the load's
# CV2 where the supply charges it, shared among the outputs that switch
proc char::internal_energy {result direction load vdd sharing} {
    set energy [dict get $result energy]
    if {$direction eq "rise"} {
        set energy [expr {$energy - $load * $vdd * $vdd}]
    }
    expr {$energy / $sharing}
}

# Leakage of each state
proc char::leakage {corner name order inputs outputs netlist states} {
    set vdd [dict get $corner vdd]
    set names [list power]
    foreach pin $outputs {
        lappend names level_[node $pin]
    }
    set jobs {}
    foreach state $states {
        set levels [dict get $state levels]
        set label "$name leakage at [side_text $levels]"
        set deck [operating_deck $corner $name $order $inputs $outputs $levels [dict get $state nodesets] $netlist $label]
        lappend jobs [dict create cell $name label $label deck $deck names $names \
            measure [list char::measure_leakage $vdd $outputs [dict get $state outputs]]]
    }
    set found {}
    foreach state $states power [run_jobs $jobs] {
        lappend found [dict create levels [dict merge [dict get $state levels] [dict get $state outputs]] power $power]
    }
    return $found
}

# Operating point power
proc char::measure_leakage {vdd outputs expected values} {
    foreach pin $outputs {
        set level [dict get $values level_[node $pin]]
        if {![bench::level_ok $level [dict get $expected $pin] $vdd]} {
            error "$pin is at [format %.3f $level] V in the operating point, expected [dict get $expected $pin]"
        }
    }
    set power [dict get $values power]
    if {$power < 0} {
        error "leakage power is negative: [number $power] W"
    }
    return $power
}

# ---------------------------------------------------------------------------
# Flip-flop

# Capturing clock edge
proc char::capture_edge {name cell} {
    if {![dict exists $cell edge]} {
        error "$name: the flip-flop states no capturing edge"
    }
    set edge [dict get $cell edge]
    if {$edge ni {rise fall}} {
        error "$name: capturing edge \"$edge\" is neither rise nor fall"
    }
    return $edge
}

# Clock level after the capturing edge
proc char::captured_level {cell} {
    expr {[dict get $cell edge] eq "rise" ? 1 : 0}
}

# Latch node levels
proc char::latch_levels {cell master slave} {
    set levels {}
    foreach {net polarity} [dict get $cell master] {
        dict set levels $net [expr {$polarity ? $master : 1 - $master}]
    }
    foreach {net polarity} [dict get $cell slave] {
        dict set levels $net [expr {$polarity ? $slave : 1 - $slave}]
    }
    return $levels
}

# Flip-flop case
proc char::flop_case {cell netlist vdd key label clock data ics loads stop measure} {
    set sources {}
    foreach pin [dict get $cell clocks] {
        dict set sources $pin [pwl [lindex $clock 0] [lindex $clock 1] $vdd]
    }
    foreach pin [dict get $cell data] {
        dict set sources $pin [pwl [lindex $data 0] [lindex $data 1] $vdd]
    }
    set load_list {}
    foreach pin [dict get $cell outputs] {
        dict set load_list $pin $loads
    }
    dict create key $key label $label netlist $netlist ics $ics sources $sources loads $load_list \
        stop $stop measure $measure
}

# Measure a capture
proc char::measure_capture {vdd inputs outputs bit from wave} {
    set switching {}
    foreach pin $outputs {
        lappend switching $pin [expr {$bit ? "rise" : "fall"}]
    }
    measure_transient $vdd $inputs $switching {} $from $wave
}

# Judge a search trial
proc char::judge_capture {vdd outputs bit from references wave} {
    variable middle
    variable push_out
    set direction [expr {$bit ? "rise" : "fall"}]
    set other [expr {$bit ? "fall" : "rise"}]
    set times [dict get $wave time]
    set stop [lindex $times end]
    foreach pin $outputs {
        lassign [trace $wave v([node $pin])] times values
        if {![bench::level_ok [lindex $values end] $bit $vdd]} {
            return 0
        }
        set counts [crossing_count $times $values [expr {$middle * $vdd}] 0 $stop]
        if {[dict get $counts $direction] != 1 || [dict get $counts $other] != 0} {
            return 0
        }
        set half [crossing $times $values [expr {$middle * $vdd}] $direction 0 $stop]
        if {$half < $from || $half - $from > (1.0 + $push_out) * [dict get $references $pin]} {
            return 0
        }
    }
    return 1
}

# Run searches side by side. A trial passes at and above the threshold,
# and each search returns the least value that passed. A block gives its
# own step count, and nodesets and options for its decks.
proc char::search {corner name order inputs outputs searches {steps ""} args} {
    if {$steps eq ""} {
        set steps $::char::steps
    }
    set state [dict create]
    foreach search $searches {
        dict set state [dict get $search key] [dict create low [dict get $search low] high [dict get $search high] \
            passed "" failed ""]
    }

    # Fixed count of bisection steps
    for {set step 1} {$step <= $steps} {incr step} {
        set cases {}
        foreach search $searches {
            set key [dict get $search key]
            set value [expr {([dict get $state $key low] + [dict get $state $key high]) / 2.0}]
            lappend cases [{*}[dict get $search make] [list $key $value] $value]
        }
        set results [run_cases $corner $name $order $inputs $outputs $cases {*}$args]
        foreach search $searches {
            set key [dict get $search key]
            set value [expr {([dict get $state $key low] + [dict get $state $key high]) / 2.0}]
            if {[dict get $results [list $key $value]]} {
                dict set state $key high $value
                dict set state $key passed $value
            } else {
                dict set state $key low $value
                dict set state $key failed $value
            }
        }
    }

    # Ends that no step decided
    set cases {}
    foreach search $searches {
        set key [dict get $search key]
        if {[dict get $state $key failed] eq ""} {
            lappend cases [{*}[dict get $search make] [list $key low] [dict get $search low]]
        }
        if {[dict get $state $key passed] eq ""} {
            lappend cases [{*}[dict get $search make] [list $key high] [dict get $search high]]
        }
    }
    set ends [expr {[llength $cases] ? [run_cases $corner $name $order $inputs $outputs $cases {*}$args] : {}}]
    set found [dict create]
    foreach search $searches {
        set key [dict get $search key]
        if {[dict exists $ends [list $key low]] && [dict get $ends [list $key low]]} {
            if {![dict exists $search floor]} {
                error "[dict get $search label]: the cell still works at [number [dict get $search low]] s, the low end of the search"
            }

            # Pulse as short as its own edges
            dict set state $key passed [dict get $search low]
        }
        if {[dict exists $ends [list $key high]]} {
            if {![dict get $ends [list $key high]]} {
                error "[dict get $search label]: the cell fails at [number [dict get $search high]] s, the high end of the search"
            }
            dict set state $key passed [dict get $search high]
        }
        dict set found $key [dict get $state $key passed]
    }
    return $found
}

# Stop of a judged run
proc char::judge_stop {middle reference} {
    variable push_out
    expr {$middle + (1.0 + 2.0 * $push_out) * $reference + 0.5e-9}
}

# Flip-flop sizing cases
proc char::flop_sizing {name cell netlist vdd slew load stop} {
    lmap bit {0 1} {capture_case $name $cell $netlist $vdd $bit $slew $load $stop}
}

# Capture with settled data
proc char::capture_case {name cell netlist vdd bit slew load stop} {
    variable lead
    set middle [expr {$lead + [ramp $slew] / 2.0}]
    set label "$name capture of $bit at [point_text $slew $load]"
    set after [captured_level $cell]
    flop_case $cell $netlist $vdd [list capture $bit $slew $load] $label \
        [list [expr {1 - $after}] [list [list $middle $slew $after]]] [list $bit {}] \
        [latch_levels $cell $bit [expr {1 - $bit}]] $load [expr {$middle + [ramp $slew] / 2.0 + $stop}] \
        [list char::measure_capture $vdd [concat [dict get $cell clocks] [dict get $cell data]] [dict get $cell outputs] $bit $middle]
}

# Characterise the flip-flop
proc char::flop_cell {corner name cell netlist order} {
    variable slews
    variable constraint_slews
    variable light_load
    variable sizing_slew
    variable lead
    set vdd [dict get $corner vdd]
    set clocks [dict get $cell clocks]
    set data [dict get $cell data]
    set outputs [dict get $cell outputs]
    set inputs [concat $clocks $data]
    set sizing [lindex $slews $sizing_slew]
    set clock_edge [capture_edge $name $cell]

    # Load axis and run times
    cell_progress $corner $name "sizing the outputs"
    lassign [size_outputs $corner $name $order $inputs $outputs \
        [list char::flop_sizing $name $cell $netlist $vdd $sizing]] loads fit

    # Captures, and the clock and data moving alone
    cell_progress $corner $name "clock to Q, slew and energy tables"
    set cases {}
    foreach bit {0 1} {
        foreach slew $slews {
            foreach load $loads {
                lappend cases [capture_case $name $cell $netlist $vdd $bit $slew $load [settle_time $fit $load]]
            }
        }
    }
    foreach bit {0 1} {
        foreach slew $slews {
            set middle [expr {$lead + [ramp $slew] / 2.0}]
            set stop [expr {$middle + [ramp $slew] / 2.0 + 3e-9}]

            # Clock edges holding the bit
            foreach direction {fall rise} {
                set before [expr {$direction eq "fall" ? 1 : 0}]
                set label "$name clock $direction holding $bit at [point_text $slew $light_load]"
                lappend cases [flop_case $cell $netlist $vdd [list clock $direction $bit $slew] $label \
                    [list $before [list [list $middle $slew [expr {1 - $before}]]]] [list $bit {}] \
                    [latch_levels $cell $bit $bit] $light_load $stop \
                    [list char::measure_transient $vdd $inputs {} $outputs $middle]]
            }

            # Data edges at each clock level
            set direction [expr {$bit ? "rise" : "fall"}]
            foreach level {1 0} {
                set label "$name data $direction with the clock at $level, [point_text $slew $light_load]"
                lappend cases [flop_case $cell $netlist $vdd [list data $direction $level $slew] $label \
                    [list $level {}] [list [expr {1 - $bit}] [list [list $middle $slew $bit]]] \
                    [latch_levels $cell [expr {1 - $bit}] [expr {1 - $bit}]] $light_load $stop \
                    [list char::measure_transient $vdd $inputs {} $outputs $middle]]
            }
        }
    }
    set measured [run_cases $corner $name $order $inputs $outputs $cases]

    # Output tables
    set pins {}
    foreach pin $outputs {
        dict set pins $pin loads $loads
        dict set pins $pin max_capacitance [lindex $loads end]
    }
    foreach bit {0 1} {
        set direction [expr {$bit ? "rise" : "fall"}]
        foreach pin $outputs {
            set delay {}
            set transition {}
            set power {}
            foreach slew $slews {
                foreach load $loads {
                    set result [dict get $measured [list capture $bit $slew $load]]
                    lappend delay [dict get $result edges $pin delay]
                    lappend transition [dict get $result edges $pin slew]

                    # Capture shared among the outputs, less the clock edge's own
                    set own [bench::worst [lmap held {0 1} {dict get $measured [list clock $clock_edge $held $slew] energy}]]
                    set whole [internal_energy $result $direction [expr {[llength $outputs] * $load}] $vdd 1]
                    lappend power [expr {($whole - $own) / [llength $outputs]}]
                }
            }
            dict set pins $pin timing $direction [dict create delay $delay transition $transition power $power]
        }
    }

    # Clock and data energy, shared among the pins that move together
    foreach direction {rise fall} {
        set clock_power {}
        set data_power {}
        foreach slew $slews {
            lappend clock_power [expr {[bench::worst [lmap held {0 1} {dict get $measured [list clock $direction $held $slew] energy}]] / [llength $clocks]}]
            lappend data_power [expr {[bench::worst [lmap level {0 1} {dict get $measured [list data $direction $level $slew] energy}]] / [llength $data]}]
        }
        foreach pin $clocks {
            dict set pins $pin power $direction $clock_power
        }
        foreach pin $data {
            dict set pins $pin power $direction $data_power
        }
    }

    # Pin capacitance at the quickest slew
    set quickest [lindex $slews 0]
    foreach pin $clocks {
        set charges {}
        foreach direction {rise fall} {
            foreach held {0 1} {
                lappend charges [expr {abs([dict get $measured [list clock $direction $held $quickest] charges $pin])}]
            }
        }
        foreach bit {0 1} {
            lappend charges [expr {abs([dict get $measured [list capture $bit $quickest [lindex $loads 0]] charges $pin])}]
        }
        dict set pins $pin capacitance [expr {[mean $charges] / $vdd}]
    }
    foreach pin $data {
        set charges {}
        foreach direction {rise fall} {
            foreach level {0 1} {
                lappend charges [expr {abs([dict get $measured [list data $direction $level $quickest] charges $pin])}]
            }
        }
        dict set pins $pin capacitance [expr {[mean $charges] / $vdd}]
    }

    # Reference clock to Q at the light load
    set references [dict create]
    foreach bit {0 1} {
        foreach slew $slews {
            set result [dict get $measured [list capture $bit $slew [lindex $loads 0]]]
            foreach pin $outputs {
                dict set references $bit $slew $pin [dict get $result edges $pin delay]
            }
        }
    }

    # Setup and hold. Data pins that legal holds equal move together, so
    # they share one search.
    cell_progress $corner $name "setup and hold, [llength $constraint_slews] by [llength $constraint_slews] slews"
    set searches {}
    foreach kind {setup hold} {
        foreach bit {0 1} {
            foreach clock_slew $constraint_slews {
                foreach data_slew $constraint_slews {
                    set reference [dict get $references $bit $clock_slew]
                    set longest [bench::worst [dict values $reference]]
                    set reach [expr {([ramp $clock_slew] + [ramp $data_slew]) / 2.0}]

                    # Bracket from half the ramps and a fifth of the clock to Q on
                    # the failing side to them and two clocks to Q on the other.
                    # The hardened master takes about 1.5 clocks to Q to write a
                    # 0 at tt, since each of its complement nodes rises beside a
                    # falling node (rule S2).
                    if {$kind eq "setup"} {
                        set low [expr {-$reach - 0.2 * $longest}]
                        set high [expr {$reach + 2.0 * $longest}]
                    } else {
                        set low [expr {-$reach - 2.0 * $longest}]
                        set high [expr {$reach + 0.2 * $longest}]
                    }
                    set direction [expr {$bit ? "rise" : "fall"}]
                    set label "$name $kind of data $direction at clock slew [format %.3g [expr {$clock_slew * 1e9}]] ns,\
                        data slew [format %.3g [expr {$data_slew * 1e9}]] ns"
                    lappend searches [dict create key [list $kind $bit $clock_slew $data_slew] label $label \
                        low $low high $high \
                        make [list char::constraint_case $kind $name $cell $netlist $vdd $bit $clock_slew $data_slew $reference $label]]
                }
            }
        }
    }
    set constraints [search $corner $name $order $inputs $outputs $searches]
    foreach pin $data {
        foreach kind {setup hold} {
            foreach bit {0 1} {

                # Name each table by the data pin's own edge. A hold case
                # captures the bit and then moves the data away from it.
                set edge [expr {$kind eq "setup" ? $bit : 1 - $bit}]
                set direction [expr {$edge ? "rise" : "fall"}]
                set values {}
                foreach data_slew $constraint_slews {
                    foreach clock_slew $constraint_slews {
                        lappend values [dict get $constraints [list $kind $bit $clock_slew $data_slew]]
                    }
                }
                dict set pins $pin $kind $direction $values
            }
        }
    }

    # High and low pulse widths, worse of both bits
    cell_progress $corner $name "clock pulse widths"
    set searches {}
    foreach kind {high low} {
        foreach bit {0 1} {
            foreach slew $constraint_slews {
                set reference [dict get $references $bit $slew]
                set longest [bench::worst [dict values $reference]]
                set label "$name $kind pulse with data $bit at clock slew [format %.3g [expr {$slew * 1e9}]] ns"
                lappend searches [dict create key [list $kind $bit $slew] label $label floor 1 \
                    low [expr {1.02 * [ramp $slew]}] high [expr {[ramp $slew] + 1.5 * $longest + 0.5e-9}] \
                    make [list char::pulse_case $kind $name $cell $netlist $vdd $bit $slew $reference $label]]
            }
        }
    }
    set pulses [search $corner $name $order $inputs $outputs $searches]
    foreach kind {high low} {
        set values {}
        foreach slew $constraint_slews {
            lappend values [bench::worst [lmap bit {0 1} {dict get $pulses [list $kind $bit $slew]}]]
        }
        foreach pin $clocks {
            dict set pins $pin pulse $kind $values
        }
    }

    # Leakage of each clock, data and stored bit
    cell_progress $corner $name "leakage"
    set leakage [leakage $corner $name $order $inputs $outputs $netlist [flop_states $cell]]
    return [dict create kind flop pins $pins loads $loads leakage $leakage fit $fit]
}

# Leakage states of a flip-flop. The master follows the data at the open
# clock level and holds the stored bit at the other.
proc char::flop_states {cell} {
    set open [expr {1 - [captured_level $cell]}]
    set states {}
    foreach clock {0 1} {
        foreach bit {0 1} {
            foreach stored {0 1} {
                set levels {}
                foreach pin [dict get $cell clocks] {
                    dict set levels $pin $clock
                }
                foreach pin [dict get $cell data] {
                    dict set levels $pin $bit
                }
                set master [expr {$clock == $open ? $bit : $stored}]
                set expected {}
                foreach pin [dict get $cell outputs] {
                    dict set expected $pin $stored
                }
                lappend states [dict create levels $levels nodesets [latch_levels $cell $master $stored] outputs $expected]
            }
        }
    }
    return $states
}

# Mean of a list
proc char::mean {values} {
    if {[llength $values] == 0} {
        error "no values to take the mean of"
    }
    set total 0.0
    foreach value $values {
        set total [expr {$total + $value}]
    }
    expr {$total / [llength $values]}
}

# Setup or hold trial
proc char::constraint_case {kind name cell netlist vdd bit clock_slew data_slew references label key value} {
    variable lead
    set clock_ramp [ramp $clock_slew]
    set data_ramp [ramp $data_slew]
    set longest [bench::worst [dict values $references]]
    if {$kind eq "setup"} {
        set clock_middle [expr {$lead + $data_ramp / 2.0 + max(0.0, $value) + $clock_ramp / 2.0 + max(0.0, -$value)}]
        set data_middle [expr {$clock_middle - $value}]
        set data [list [expr {1 - $bit}] [list [list $data_middle $data_slew $bit]]]
        set ics [latch_levels $cell [expr {1 - $bit}] [expr {1 - $bit}]]
    } else {
        set clock_middle [expr {$lead + $clock_ramp / 2.0 + max(0.0, -$value) + $data_ramp / 2.0 + max(0.0, $value)}]
        set data_middle [expr {$clock_middle + $value}]
        set data [list $bit [list [list $data_middle $data_slew [expr {1 - $bit}]]]]
        set ics [latch_levels $cell $bit [expr {1 - $bit}]]
    }

    # Both edges inside the run
    set stop [expr {max([judge_stop $clock_middle $longest], $data_middle + $data_ramp / 2.0 + 0.5e-9)}]
    set after [captured_level $cell]
    flop_case $cell $netlist $vdd $key "$label, trial [format %.4g [expr {$value * 1e9}]] ns" \
        [list [expr {1 - $after}] [list [list $clock_middle $clock_slew $after]]] $data $ics $::char::light_load $stop \
        [list char::judge_capture $vdd [dict get $cell outputs] $bit $clock_middle $references]
}

# Pulse width trial
proc char::pulse_case {kind name cell netlist vdd bit slew references label key value} {
    variable lead
    set ramp [ramp $slew]
    set first [expr {$lead + $ramp / 2.0}]
    set second [expr {$first + $value}]
    set longest [bench::worst [dict values $references]]
    set level [expr {$kind eq "high" ? 1 : 0}]
    set clock [list [expr {1 - $level}] [list [list $first $slew $level] [list $second $slew [expr {1 - $level}]]]]

    # Write the master in a pulse at the open level, or pass it to the
    # slave in a pulse at the captured level
    if {$level != [captured_level $cell]} {
        set ics [latch_levels $cell [expr {1 - $bit}] [expr {1 - $bit}]]
        set capture $second
    } else {
        set ics [latch_levels $cell $bit [expr {1 - $bit}]]
        set capture $first
    }
    set stop [expr {max([judge_stop $capture $longest], $second + $ramp / 2.0 + 0.5e-9)}]
    flop_case $cell $netlist $vdd $key "$label, trial [format %.4g [expr {$value * 1e9}]] ns" \
        $clock [list $bit {}] $ics $::char::light_load $stop \
        [list char::judge_capture $vdd [dict get $cell outputs] $bit $capture $references]
}

# ---------------------------------------------------------------------------
# Block

# Alternating levels from a first one
proc char::alternating {count first} {
    if {![string is integer -strict $count] || $count < 1} {
        error "an alternating pattern takes a count of 1 or more, not \"$count\""
    }
    if {$first ni {0 1}} {
        error "an alternating pattern starts at 0 or 1, not \"$first\""
    }
    set levels {}
    for {set bit 0} {$bit < $count} {incr bit} {
        lappend levels [expr {($first + $bit) % 2}]
    }
    return $levels
}

# Stored bits after one shift
proc char::shifted {slaves data} {
    foreach level [concat $slaves [list $data]] {
        if {$level ni {0 1}} {
            error "level \"$level\" is neither 0 nor 1"
        }
    }
    concat [list $data] [lrange $slaves 0 end-1]
}

# Latch node of one bit of a block
proc char::bit_node {cell bit node} {
    return "[dict get $cell prefix]${bit}_$node"
}

# Latch node levels of a block. The clock is at the level that opens the
# masters, so each master holds the bit ahead of it.
proc char::block_levels {cell slaves data} {
    if {[llength $slaves] != [dict get $cell bits]} {
        error "[llength $slaves] stored bits for a block of [dict get $cell bits]"
    }
    set levels {}
    set bit 0
    foreach master [shifted $slaves $data] slave $slaves {
        dict for {node level} [latch_levels $cell $master $slave] {
            dict set levels [bit_node $cell $bit $node] $level
        }
        incr bit
    }
    return $levels
}

# Slave node levels of a block. The masters are left to the operating
# point, which writes each from the bit ahead while the clock holds them
# open.
proc char::slave_levels {cell slaves} {
    if {[llength $slaves] != [dict get $cell bits]} {
        error "[llength $slaves] stored bits for a block of [dict get $cell bits]"
    }
    set levels {}
    set bit 0
    foreach slave $slaves {
        if {$slave ni {0 1}} {
            error "level \"$slave\" is neither 0 nor 1"
        }
        foreach {node polarity} [dict get $cell slave] {
            dict set levels [bit_node $cell $bit $node] [expr {$polarity ? $slave : 1 - $slave}]
        }
        incr bit
    }
    return $levels
}

# Start state of a block
proc char::start_state {slaves data ics} {
    dict create slaves $slaves data $data ics $ics
}

# Edge of each output over one shift, or quiet
proc char::block_moves {cell slaves data} {
    set after [shifted $slaves $data]
    set moves {}
    foreach pin [dict get $cell outputs] {
        set bit [dict get $cell output_bits $pin]
        set old [lindex $slaves $bit]
        set new [lindex $after $bit]
        if {$old eq "" || $new eq ""} {
            error "$pin shows bit $bit, which a block of [llength $slaves] bits lacks"
        }
        dict set moves $pin [expr {$old == $new ? "quiet" : ($new ? "rise" : "fall")}]
    }
    return $moves
}

# Start state text
proc char::state_text {state} {
    return "stored [join [lreverse [dict get $state slaves]] {}], data [dict get $state data]"
}

# Source levels of a start state, the clock opening the masters
proc char::state_sources {cell state vdd} {
    set data [dict get $state data]
    set sources {}
    foreach pin [dict get $cell clocks] {
        dict set sources $pin [pwl [expr {1 - [captured_level $cell]}] {} $vdd]
    }
    foreach pin [dict get $cell data] {
        dict set sources $pin [pwl $data {} $vdd]
    }
    return $sources
}

# Deck that writes the solution of one start state
proc char::state_deck {corner cell netlist order inputs outputs ics sources label} {
    variable block_options
    variable light_load
    set vdd [dict get $corner vdd]
    set lines [list "* $label"]
    lappend lines {*}[header $corner]
    lappend lines ".include \"$netlist\""
    lappend lines ".option $block_options"
    lappend lines "vvdd vdd 0 $vdd" "vvss vss 0 0"
    foreach pin $inputs {
        lappend lines "vin_[node $pin] [node $pin] 0 pwl([pwl_text [dict get $sources $pin]])"
    }
    lappend lines "xdut [join [lmap port $order {node $port}]] $cell"
    foreach pin $outputs {
        lappend lines "cload_[node $pin] [node $pin] 0 [number $light_load]"
    }
    set terms {}
    foreach {net level} $ics {
        lappend terms "v(xdut.[string tolower $net])=[number [expr {$level * $vdd}]]"
    }
    lappend lines ".ic [join $terms]"

    # The operating point of a short run honours .ic
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "tran 10p 10p" "wrdata state.txt all"
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]
}

# Node voltages of a written solution, without the devices' inner nodes,
# branch currents, supplies and the nodes that sources drive
proc char::operating_nodes {path sources} {
    if {![file isfile $path]} {
        error "solution $path was not written"
    }
    set channel [open $path]
    set header [regexp -all -inline {\S+} [gets $channel]]
    set values [regexp -all -inline {\S+} [gets $channel]]
    close $channel
    if {[lindex $header 0] ne "time"} {
        error "solution $path does not begin with a row of names"
    }
    if {[llength $header] != [llength $values]} {
        error "solution $path has [llength $header] names and [llength $values] values"
    }
    set skipped [concat {time vdd vss} [string tolower $sources]]
    set nodes [dict create]
    foreach name $header value $values {
        if {![bench::is_number $value]} {
            error "solution $path has a value $value for $name"
        }
        if {[string first # $name] >= 0 || [string tolower $name] in $skipped} continue
        dict set nodes [string tolower $name] $value
    }
    if {[dict size $nodes] == 0} {
        error "solution $path holds no node"
    }
    return $nodes
}

# Solutions of start states by their .ic
proc char::block_solutions {corner name cell netlist order inputs outputs states} {
    set vdd [dict get $corner vdd]
    set jobs {}
    foreach state $states {
        set ics [dict get $state ics]
        set label "$name solution, [state_text $state]"
        set deck [state_deck $corner $name $netlist $order $inputs $outputs $ics [state_sources $cell $state $vdd] $label]
        lappend jobs [dict create cell $name label $label deck $deck state $state ics $ics \
            sources [lmap pin $inputs {node $pin}]]
    }
    set solutions [dict create]
    foreach job $jobs nodes [run_jobs $jobs] {
        dict set solutions [dict get $job ics] $nodes
    }
    return $solutions
}

# Run time after the clock edge, from the fits of the leaves on the path:
# their delays add, and the slowest slew counts
proc char::path_settle {fits load} {
    set delay 0.0
    set slew 0.0
    foreach fit $fits {
        lassign $fit delay_base delay_slope slew_base slew_slope
        set delay [expr {$delay + $delay_base + $delay_slope * $load}]
        set slew [expr {max($slew, $slew_base + $slew_slope * $load)}]
    }
    expr {1e-9 + 2.0 * $delay + 4.0 * $slew}
}

# Result of a leaf characterised ahead of a block
proc char::leaf_result {name leaf} {
    variable characterised
    if {![dict exists $characterised $leaf]} {
        error "$name: its leaf cell $leaf is not characterised ahead of it in this run"
    }
    dict get $characterised $leaf
}

# Load axis of a block and the fits of its path, from its leaves
proc char::block_loads {name cell} {
    variable block_load_count
    set last ""
    set fits {}
    foreach leaf [dict get $cell path] {
        set result [leaf_result $name $leaf]
        foreach key {loads fit} {
            if {![dict exists $result $key]} {
                error "$name: its leaf cell $leaf has no $key"
            }
        }

        # Least last load of the leaves that drive the outputs
        set leaf_last [lindex [dict get $result loads] end]
        if {$last eq "" || $leaf_last < $last} {
            set last $leaf_last
        }
        lappend fits [dict get $result fit]
    }
    if {$last eq ""} {
        error "$name: no leaf cell on the path to its outputs"
    }
    list [load_axis $last $block_load_count] $fits
}

# Place of a value on an axis
proc char::axis_place {axis value what} {
    set place 0
    foreach point $axis {
        if {abs($point - $value) <= 1e-6 * abs($value)} {
            return $place
        }
        incr place
    }
    error "$what has no point at [number $value]"
}

# Setup or hold of the block's flip-flop at the block's constraint point
proc char::flop_figure {name cell kind edge} {
    variable constraint_slews
    variable block_constraint_slew
    set flop [dict get $cell flop]
    set result [leaf_result $name $flop]
    set pin [lindex [dict get $::char::cells $flop data] 0]
    if {![dict exists $result pins $pin $kind $edge]} {
        error "$name: its flip-flop $flop has no $kind $edge on $pin"
    }
    set place [axis_place $constraint_slews $block_constraint_slew "the constraint slews"]
    lindex [dict get $result pins $pin $kind $edge] [expr {$place * [llength $constraint_slews] + $place}]
}

# Outputs of a block's first bit
proc char::first_outputs {cell} {
    set found {}
    foreach pin [dict get $cell outputs] {
        if {[dict get $cell output_bits $pin] == 0} {
            lappend found $pin
        }
    }
    if {[llength $found] == 0} {
        error "no output shows bit 0"
    }
    return $found
}

# Block capture from a start state. For their charge, the data pins of a
# case that asks for it leave their level once the outputs have settled
# and the masters have closed.
proc char::block_capture {name cell netlist vdd state slew load settle charge} {
    variable lead
    set slaves [dict get $state slaves]
    set data [dict get $state data]
    set middle [expr {$lead + [ramp $slew] / 2.0}]
    set after [captured_level $cell]
    set stop [expr {$middle + [ramp $slew] / 2.0 + $settle}]
    set edges {}
    if {$charge} {
        set moved [expr {$stop + [ramp $slew] / 2.0}]
        set edges [list [list $moved $slew [expr {1 - $data}]]]
        set stop [expr {$moved + [ramp $slew] / 2.0 + 0.5e-9}]
    }
    set sources {}
    foreach pin [dict get $cell clocks] {
        dict set sources $pin [pwl [expr {1 - $after}] [list [list $middle $slew $after]] $vdd]
    }
    foreach pin [dict get $cell data] {
        dict set sources $pin [pwl $data $edges $vdd]
    }
    set loads {}
    set switching {}
    set quiet {}
    dict for {pin move} [block_moves $cell $slaves $data] {
        dict set loads $pin $load
        if {$move eq "quiet"} {
            lappend quiet $pin
        } else {
            lappend switching $pin $move
        }
    }
    set inputs [concat [dict get $cell clocks] [dict get $cell data]]
    dict create key [list capture $data $slew $load] label "$name capture at [point_text $slew $load], [state_text $state]" \
        netlist $netlist ics [dict get $state ics] sources $sources loads $loads stop $stop \
        measure [list char::measure_transient $vdd $inputs $switching $quiet $middle]
}

# Block setup or hold trial from a start state whose bits all hold the old
# bit and whose .ic leaves the masters to the data. A setup trial moves
# the data to the new bit before the clock edge. A hold trial starts with
# the new bit, which the operating point writes into the first master, and
# moves the data back after the edge.
proc char::block_trial {kind name cell netlist vdd state slew references label key value} {
    variable lead
    set old [dict get $state data]
    set bit [expr {1 - $old}]
    set ramp [ramp $slew]
    set longest [bench::worst [dict values $references]]
    if {$kind eq "setup"} {
        set clock_middle [expr {$lead + $ramp / 2.0 + max(0.0, $value) + $ramp / 2.0 + max(0.0, -$value)}]
        set moved [expr {$clock_middle - $value}]
        set data [list $old [list [list $moved $slew $bit]]]
    } else {
        set clock_middle [expr {$lead + $ramp / 2.0 + max(0.0, -$value) + $ramp / 2.0 + max(0.0, $value)}]
        set moved [expr {$clock_middle + $value}]
        set data [list $bit [list [list $moved $slew $old]]]
    }
    set after [captured_level $cell]
    set sources {}
    foreach pin [dict get $cell clocks] {
        dict set sources $pin [pwl [expr {1 - $after}] [list [list $clock_middle $slew $after]] $vdd]
    }
    foreach pin [dict get $cell data] {
        dict set sources $pin [pwl {*}$data $vdd]
    }
    set loads {}
    foreach pin [dict get $cell outputs] {
        dict set loads $pin $::char::light_load
    }
    set stop [expr {max([judge_stop $clock_middle $longest], $moved + $ramp / 2.0 + 0.5e-9)}]
    dict create key $key label "$label, trial [format %.4g [expr {$value * 1e9}]] ns" netlist $netlist \
        ics [dict get $state ics] sources $sources loads $loads stop $stop \
        measure [list char::judge_capture $vdd [first_outputs $cell] $bit $clock_middle $references]
}

# Characterise a block
proc char::block_cell {corner name cell netlist order} {
    variable block_slews
    variable block_options
    variable block_constraint_slew
    variable block_steps
    variable shifts
    set vdd [dict get $corner vdd]
    set clocks [dict get $cell clocks]
    set data [dict get $cell data]
    set outputs [dict get $cell outputs]
    set inputs [concat $clocks $data]
    set bits [dict get $cell bits]
    capture_edge $name $cell

    # Load axis and run times from the leaves
    lassign [block_loads $name $cell] loads fits

    # Captures start from an alternating pattern with data that flips the
    # first bit, and from its inverse, so that every output moves both ways
    set captures {}
    foreach first {0 1} {
        set slaves [alternating $bits $first]
        lappend captures [start_state $slaves [expr {1 - $first}] [block_levels $cell $slaves [expr {1 - $first}]]]
    }

    # Setup and hold trials start from every bit holding the old bit, so
    # that only the first bit moves
    set trials {}
    foreach old {0 1} {
        set slaves [lrepeat $bits $old]
        lappend trials [start_state $slaves $old [slave_levels $cell $slaves]]
    }

    # Solutions of the start states, which every deck starts from
    cell_progress $corner $name "solutions of the start states"
    set solutions [block_solutions $corner $name $cell $netlist $order $inputs $outputs [concat $captures $trials]]

    # Every output in each capture, the data pins moving late at the
    # quickest slew and light load
    cell_progress $corner $name "clock to output and slew tables, [llength $block_slews] slews by [llength $loads] loads"
    set quickest [lindex $block_slews 0]
    set cases {}
    foreach state $captures {
        foreach slew $block_slews {
            foreach load $loads {
                set charge [expr {$slew == $quickest && $load == [lindex $loads 0]}]
                lappend cases [block_capture $name $cell $netlist $vdd $state $slew $load [path_settle $fits $load] $charge]
            }
        }
    }
    set measured [run_cases $corner $name $order $inputs $outputs $cases $solutions $block_options]

    # Tables of each output, each edge from the state that makes it
    set pins {}
    foreach pin $outputs {
        dict set pins $pin loads $loads
        dict set pins $pin max_capacitance [lindex $loads end]
    }
    foreach state $captures {
        set level [dict get $state data]
        dict for {pin move} [block_moves $cell [dict get $state slaves] $level] {
            if {$move eq "quiet"} continue
            set delay {}
            set transition {}
            foreach slew $block_slews {
                foreach load $loads {
                    set result [dict get $measured [list capture $level $slew $load]]
                    lappend delay [dict get $result edges $pin delay]
                    lappend transition [dict get $result edges $pin slew]
                }
            }
            dict set pins $pin timing $move [dict create delay $delay transition $transition]
        }
    }
    foreach pin $outputs {
        foreach edge {rise fall} {
            if {![dict exists $pins $pin timing $edge]} {
                error "$name: no start state makes $pin $edge"
            }
        }
    }

    # Pin capacitance at the quickest slew and light load
    foreach pin $inputs {
        set charges [lmap state $captures {
            expr {abs([dict get $measured [list capture [dict get $state data] $quickest [lindex $loads 0]] charges $pin])}
        }]
        dict set pins $pin capacitance [expr {[mean $charges] / $vdd}]
    }

    # Clock to the first bit's outputs with settled data, for the judge
    set slew [lindex $block_slews [axis_place $block_slews $block_constraint_slew "the block slews"]]
    set references [dict create]
    foreach state $captures {
        set level [dict get $state data]
        set result [dict get $measured [list capture $level $slew [lindex $loads 0]]]
        foreach pin [first_outputs $cell] {
            dict set references $level $pin [dict get $result edges $pin delay]
        }
    }

    # Setup and hold at one point, bracketed by the flip-flop's figures. A
    # hold case captures the bit and then moves the data away from it, so
    # it is named by that edge.
    cell_progress $corner $name "setup and hold at [format %.3g [expr {$block_constraint_slew * 1e9}]] ns"
    lassign $shifts least most
    set searches {}
    foreach state $trials {
        set bit [expr {1 - [dict get $state data]}]
        foreach kind {setup hold} {
            set edge [expr {($kind eq "setup") == $bit ? "rise" : "fall"}]
            set figure [flop_figure $name $cell $kind $edge]
            if {$kind eq "setup"} {
                set low [expr {$figure - $most}]
                set high [expr {$figure - $least}]
            } else {
                set low [expr {$figure + $least}]
                set high [expr {$figure + $most}]
            }
            set label "$name $kind of data $edge at [format %.3g [expr {$block_constraint_slew * 1e9}]] ns"
            lappend searches [dict create key [list $kind $edge] label $label low $low high $high \
                make [list char::block_trial $kind $name $cell $netlist $vdd $state $block_constraint_slew \
                    [dict get $references $bit] $label]]
        }
    }
    set constraints [search $corner $name $order $inputs $outputs $searches $block_steps $solutions $block_options]
    foreach pin $data {
        foreach kind {setup hold} {
            foreach edge {rise fall} {
                dict set pins $pin $kind $edge [list [dict get $constraints [list $kind $edge]]]
            }
        }
    }

    # Leakage of the first capture state, from its solution. The pattern's
    # inverse leaked the same to five figures at tt and ss.
    cell_progress $corner $name "leakage"
    set leakage_states {}
    foreach state [lrange $captures 0 0] {
        set levels {}
        foreach pin $clocks {
            dict set levels $pin [expr {1 - [captured_level $cell]}]
        }
        foreach pin $data {
            dict set levels $pin [dict get $state data]
        }
        set expected {}
        foreach pin $outputs {
            dict set expected $pin [lindex [dict get $state slaves] [dict get $cell output_bits $pin]]
        }

        # Inner nodes of the solution, as shares of VDD
        set nodesets {}
        dict for {node volts} [dict get $solutions [dict get $state ics]] {
            if {[string match xdut.* $node]} {
                dict set nodesets [string range $node 5 end] [expr {$volts / $vdd}]
            }
        }
        lappend leakage_states [dict create levels $levels nodesets $nodesets outputs $expected]
    }
    set leakage [leakage $corner $name $order $inputs $outputs $netlist $leakage_states]
    return [dict create kind block pins $pins loads $loads slews $block_slews leakage $leakage]
}

# ---------------------------------------------------------------------------
# Liberty

# Index or row of numbers
proc char::row {values scale} {
    join [lmap value $values {figure [expr {$value * $scale}]}] ", "
}

# Write a table
proc char::table {indent group template axes values scale} {
    set pad [string repeat " " $indent]
    set lines [list "$pad$group ($template) \{"]
    set columns 1
    set index 1
    foreach {axis axis_scale} $axes {
        lappend lines "$pad  index_$index (\"[row $axis $axis_scale]\");"
        set columns [llength $axis]
        incr index
    }
    if {[llength $axes] < 4} {
        set columns [llength $values]
    }
    set rows {}
    for {set first 0} {$first < [llength $values]} {incr first $columns} {
        lappend rows "\"[row [lrange $values $first [expr {$first + $columns - 1}]] $scale]\""
    }
    lappend lines "$pad  values ([join $rows ", \\\n$pad          "]);"
    lappend lines "$pad\}"
    return $lines
}

# Write the library header
proc char::library_header {name corner cells} {
    variable slews
    variable constraint_slews
    variable lower
    variable middle
    variable upper
    variable library_prefix
    set vdd [dict get $corner vdd]
    set lines {}
    lappend lines "library (${library_prefix}_$name) \{"
    lappend lines "  comment : \"ugshiftguard thick-oxide cells, corner $name: [dict get $corner process],\
        res [dict get $corner res], cap [dict get $corner cap], $vdd V, [dict get $corner temp] C\";"
    lappend lines "  delay_model : table_lookup;"
    lappend lines "  capacitive_load_unit (1, pf);"
    lappend lines "  current_unit : \"1uA\";"
    lappend lines "  leakage_power_unit : \"1pW\";"
    lappend lines "  pulling_resistance_unit : \"1kohm\";"
    lappend lines "  time_unit : \"1ns\";"
    lappend lines "  voltage_unit : \"1V\";"
    foreach edge {rise fall} {
        lappend lines "  input_threshold_pct_$edge : [figure [expr {$middle * 100}]];"
        lappend lines "  output_threshold_pct_$edge : [figure [expr {$middle * 100}]];"
        lappend lines "  slew_lower_threshold_pct_$edge : [figure [expr {$lower * 100}]];"
        lappend lines "  slew_upper_threshold_pct_$edge : [figure [expr {$upper * 100}]];"
    }
    lappend lines "  slew_derate_from_library : 1;"
    lappend lines "  nom_process : 1;"
    lappend lines "  nom_temperature : [dict get $corner temp];"
    lappend lines "  nom_voltage : $vdd;"
    lappend lines "  operating_conditions ($name) \{"
    lappend lines "    process : 1;"
    lappend lines "    temperature : [dict get $corner temp];"
    lappend lines "    voltage : $vdd;"
    lappend lines "  \}"
    lappend lines "  default_operating_conditions : $name;"
    lappend lines "  voltage_map (VDD, $vdd);"
    lappend lines "  voltage_map (VSS, 0);"

    # Templates of each cell's load axis. A block has slews of its own and
    # no energy tables.
    foreach {cell result} $cells {
        if {![dict exists $result loads]} continue
        set axis [expr {[dict exists $result slews] ? [dict get $result slews] : $slews}]
        foreach {kind group variable} {delay lu_table_template input_net_transition
                energy power_lut_template input_transition_time} {
            if {$kind eq "energy" && [dict get $result kind] eq "block"} continue
            lappend lines "  $group (${kind}_$cell) \{"
            lappend lines "    variable_1 : $variable;"
            lappend lines "    variable_2 : total_output_net_capacitance;"
            lappend lines "    index_1 (\"[row $axis 1e9]\");"
            lappend lines "    index_2 (\"[row [dict get $result loads] 1e12]\");"
            lappend lines "  \}"
        }
    }
    lappend lines "  power_lut_template (input_energy_template) \{"
    lappend lines "    variable_1 : input_transition_time;"
    lappend lines "    index_1 (\"[row $slews 1e9]\");"
    lappend lines "  \}"
    lappend lines "  lu_table_template (constraint_template) \{"
    lappend lines "    variable_1 : constrained_pin_transition;"
    lappend lines "    variable_2 : related_pin_transition;"
    lappend lines "    index_1 (\"[row $constraint_slews 1e9]\");"
    lappend lines "    index_2 (\"[row $constraint_slews 1e9]\");"
    lappend lines "  \}"
    lappend lines "  lu_table_template (pulse_template) \{"
    lappend lines "    variable_1 : constrained_pin_transition;"
    lappend lines "    index_1 (\"[row $constraint_slews 1e9]\");"
    lappend lines "  \}"

    # Bus types of the blocks
    set types {}
    foreach {cell result} $cells {
        if {[dict get $result kind] ne "block"} continue
        set entry [dict get $result cell]
        foreach group [pin_groups [concat [dict get $entry clocks] [dict get $entry data] [dict get $entry outputs]]] {
            lassign $group bus bits
            if {[llength $bits] == 0} continue
            lassign [bus_range $bits] type from to
            if {$type in $types} continue
            lappend types $type
            lappend lines "  type ($type) \{" "    base_type : array;" "    data_type : bit;"
            lappend lines "    bit_width : [expr {abs($from - $to) + 1}];" "    bit_from : $from;" "    bit_to : $to;"
            lappend lines "    downto : [expr {$from > $to ? "true" : "false"}];" "  \}"
        }
    }
    return $lines
}

# Bus and bit of a pin, {Q 3} for Q[3] and {CK0 {}} for a plain pin
proc char::bus_bit {pin} {
    if {[regexp {^([A-Za-z_]\w*)\[(\d+)\]$} $pin -> bus bit]} {
        return [list $bus [scan $bit %d]]
    }
    if {[regexp {^[A-Za-z_]\w*$} $pin]} {
        return [list $pin {}]
    }
    error "pin name \"$pin\" is neither a plain name nor a bus bit"
}

# Pins grouped in order of first use, a plain pin alone and the bits of a
# bus together
proc char::pin_groups {pins} {
    set groups [dict create]
    foreach pin $pins {
        lassign [bus_bit $pin] name bit
        if {[dict exists $groups $name]} {
            set members [dict get $groups $name]
            if {$bit eq "" || [llength $members] == 0} {
                error "pin $name is both a plain pin and a bus, or named twice"
            }
            if {$pin in $members} {
                error "bus bit $pin is named twice"
            }
        } elseif {$bit eq ""} {
            dict set groups $name {}
            continue
        }
        dict lappend groups $name $pin
    }
    set found {}
    dict for {name members} $groups {
        lappend found [list $name $members]
    }
    return $found
}

# Type name and range of a bus's bits, which run without a gap
proc char::bus_range {bits} {
    set numbers [lmap pin $bits {lindex [bus_bit $pin] 1}]
    set sorted [lsort -integer $numbers]
    set low [lindex $sorted 0]
    set high [lindex $sorted end]
    if {$high - $low + 1 != [llength $sorted]} {
        error "bus bits [join $bits] leave a gap"
    }
    list bus_${high}_to_$low $high $low
}

# Indent lines by some spaces, a line that runs over several too
proc char::indent {lines count} {
    set pad [string repeat " " $count]
    lmap line $lines {string cat $pad [string map [list \n \n$pad] $line]}
}

# Power pins
proc char::power_pins {} {
    list "    pg_pin (VDD) \{" "      voltage_name : VDD;" "      pg_type : primary_power;" "    \}" \
        "    pg_pin (VSS) \{" "      voltage_name : VSS;" "      pg_type : primary_ground;" "    \}"
}

# Leakage lines
proc char::leakage_lines {leakage} {
    set powers [lmap state $leakage {dict get $state power}]
    set lines [list "    cell_leakage_power : [figure [expr {[mean $powers] * 1e12}]];"]
    foreach state $leakage {
        lappend lines "    leakage_power () \{"
        lappend lines "      when : \"[when [dict get $state levels]]\";"
        lappend lines "      value : [figure [expr {[dict get $state power] * 1e12}]];"
        lappend lines "    \}"
    }
    return $lines
}

# Write an input pin
proc char::input_lines {pin data {clock 0}} {
    variable slews
    set lines [list "    pin ($pin) \{" "      direction : input;"]
    if {$clock} {
        lappend lines "      clock : true;"
    }
    lappend lines "      related_power_pin : VDD;" "      related_ground_pin : VSS;"
    lappend lines "      capacitance : [figure [expr {[dict get $data capacitance] * 1e12}]];"
    lappend lines "      max_transition : [figure [expr {[lindex $slews end] * 1e9}]];"
    if {[dict exists $data power]} {
        lappend lines "      internal_power () \{"
        foreach edge {rise fall} {
            lappend lines {*}[table 8 ${edge}_power input_energy_template [list $slews 1e9] \
                [dict get $data power $edge] 1e12]
        }
        lappend lines "      \}"
    }
    return $lines
}

# Delay and slew tables
proc char::arc_tables {cell loads tables {axis ""}} {
    set axes [list [expr {$axis eq "" ? $::char::slews : $axis}] 1e9 $loads 1e12]
    set lines {}
    foreach edge {rise fall} {
        lappend lines {*}[table 8 cell_$edge delay_$cell $axes [dict get $tables $edge delay] 1e9]
        lappend lines {*}[table 8 ${edge}_transition delay_$cell $axes [dict get $tables $edge transition] 1e9]
    }
    return $lines
}

# Energy tables of an arc
proc char::energy_tables {cell loads tables} {
    variable slews
    set axes [list $slews 1e9 $loads 1e12]
    set lines {}
    foreach edge {rise fall} {
        lappend lines {*}[table 8 ${edge}_power energy_$cell $axes [dict get $tables $edge power] 1e12]
    }
    return $lines
}

# Write a logic cell
proc char::logic_lines {name cell result} {
    set pins [dict get $result pins]
    set lines {}
    foreach pin [dict get $cell inputs] {
        lappend lines {*}[input_lines $pin [dict get $pins $pin]]
        lappend lines "    \}"
    }
    foreach pin [dict get $cell outputs] {
        set data [dict get $pins $pin]
        lappend lines "    pin ($pin) \{" "      direction : output;"
        lappend lines "      function : \"[dict get $cell functions $pin]\";"
        lappend lines "      related_power_pin : VDD;" "      related_ground_pin : VSS;"
        lappend lines "      max_capacitance : [figure [expr {[dict get $data max_capacitance] * 1e12}]];"
        dict for {input tables} [dict get $data timing] {
            lappend lines "      timing () \{" "        related_pin : \"$input\";"
            lappend lines "        timing_sense : [dict get $tables sense];" "        timing_type : combinational;"
            lappend lines {*}[arc_tables $name [dict get $data loads] $tables]
            lappend lines "      \}"
        }
        dict for {input tables} [dict get $data timing] {
            lappend lines "      internal_power () \{" "        related_pin : \"$input\";"
            lappend lines {*}[energy_tables $name [dict get $data loads] $tables]
            lappend lines "      \}"
        }
        lappend lines "    \}"
    }
    return $lines
}

# Clock function and timing type suffix of the capturing edge
proc char::edge_names {name cell} {
    set clocks [dict get $cell clocks]
    if {[capture_edge $name $cell] eq "rise"} {
        return [list [join $clocks { & }] rising]
    }
    list "![join $clocks { & !}]" falling
}

# Write the flip-flop
proc char::flop_lines {name cell result} {
    variable constraint_slews
    set pins [dict get $result pins]
    set clocks [dict get $cell clocks]
    set data [dict get $cell data]
    lassign [edge_names $name $cell] clocked suffix
    set lines {}
    lappend lines "    ff (IQ, IQN) \{"
    lappend lines "      clocked_on : \"$clocked\";"
    lappend lines "      next_state : \"[join $data { & }]\";"
    lappend lines "    \}"
    foreach pin $clocks {
        set values [dict get $pins $pin]
        lappend lines {*}[input_lines $pin $values 1]
        lappend lines "      timing () \{" "        related_pin : \"$pin\";" "        timing_type : min_pulse_width;"
        lappend lines {*}[table 8 rise_constraint pulse_template [list $constraint_slews 1e9] [dict get $values pulse high] 1e9]
        lappend lines {*}[table 8 fall_constraint pulse_template [list $constraint_slews 1e9] [dict get $values pulse low] 1e9]
        lappend lines "      \}"
        lappend lines "    \}"
    }
    foreach pin $data {
        set values [dict get $pins $pin]
        lappend lines {*}[input_lines $pin $values]
        lappend lines "      nextstate_type : data;"
        foreach kind {setup hold} {
            lappend lines "      timing () \{" "        related_pin : \"[join $clocks]\";" "        timing_type : ${kind}_$suffix;"
            set axes [list $constraint_slews 1e9 $constraint_slews 1e9]
            lappend lines {*}[table 8 rise_constraint constraint_template $axes [dict get $values $kind rise] 1e9]
            lappend lines {*}[table 8 fall_constraint constraint_template $axes [dict get $values $kind fall] 1e9]
            lappend lines "      \}"
        }
        lappend lines "    \}"
    }
    foreach pin [dict get $cell outputs] {
        set values [dict get $pins $pin]
        lappend lines "    pin ($pin) \{" "      direction : output;" "      function : \"IQ\";"
        lappend lines "      related_power_pin : VDD;" "      related_ground_pin : VSS;"
        lappend lines "      max_capacitance : [figure [expr {[dict get $values max_capacitance] * 1e12}]];"
        lappend lines "      timing () \{" "        related_pin : \"[join $clocks]\";"
        lappend lines "        timing_sense : non_unate;" "        timing_type : ${suffix}_edge;"
        lappend lines {*}[arc_tables $name [dict get $values loads] [dict get $values timing]]
        lappend lines "      \}"
        lappend lines "      internal_power () \{" "        related_pin : \"[lindex $clocks 0]\";"
        lappend lines {*}[energy_tables $name [dict get $values loads] [dict get $values timing]]
        lappend lines "      \}"
        lappend lines "    \}"
    }
    return $lines
}

# Write a block: one state for each bit, each taking the bit ahead, and
# the pins of each bus inside it
proc char::block_lines {name cell result} {
    set data [dict get $cell data]
    set outputs [dict get $cell outputs]
    lassign [edge_names $name $cell] clocked suffix
    set lines {}
    for {set bit 0} {$bit < [dict get $cell bits]} {incr bit} {
        set next [expr {$bit == 0 ? [join $data { & }] : "IQ[expr {$bit - 1}]"}]
        lappend lines "    ff (IQ$bit, IQN$bit) \{" "      clocked_on : \"$clocked\";" "      next_state : \"$next\";" "    \}"
    }
    foreach group [pin_groups [concat [dict get $cell clocks] $data $outputs]] {
        lassign $group bus bits
        if {[llength $bits] == 0} {
            lappend lines {*}[block_pin_lines $name $cell $result $bus]
            continue
        }
        set direction [expr {[lindex $bits 0] in $outputs ? "output" : "input"}]
        lappend lines "    bus ($bus) \{" "      bus_type : [lindex [bus_range $bits] 0];" "      direction : $direction;"
        foreach pin $bits {
            lappend lines {*}[indent [block_pin_lines $name $cell $result $pin] 2]
        }
        lappend lines "    \}"
    }
    return $lines
}

# Write one pin of a block
proc char::block_pin_lines {name cell result pin} {
    variable block_constraint_slew
    set values [dict get $result pins $pin]
    set clocks [dict get $cell clocks]
    lassign [edge_names $name $cell] clocked suffix
    if {$pin in $clocks} {
        set lines [input_lines $pin $values 1]
    } elseif {$pin in [dict get $cell data]} {

        # Setup and hold at one point, as tables of one entry
        set lines [input_lines $pin $values]
        lappend lines "      nextstate_type : data;"
        set point [list [list $block_constraint_slew] 1e9]
        foreach kind {setup hold} {
            lappend lines "      timing () \{" "        related_pin : \"[join $clocks]\";" "        timing_type : ${kind}_$suffix;"
            lappend lines {*}[table 8 rise_constraint constraint_template [concat $point $point] [dict get $values $kind rise] 1e9]
            lappend lines {*}[table 8 fall_constraint constraint_template [concat $point $point] [dict get $values $kind fall] 1e9]
            lappend lines "      \}"
        }
    } else {
        set lines [list "    pin ($pin) \{" "      direction : output;" "      function : \"IQ[dict get $cell output_bits $pin]\";"]
        lappend lines "      related_power_pin : VDD;" "      related_ground_pin : VSS;"
        lappend lines "      max_capacitance : [figure [expr {[dict get $values max_capacitance] * 1e12}]];"
        lappend lines "      timing () \{" "        related_pin : \"[join $clocks]\";"
        lappend lines "        timing_sense : non_unate;" "        timing_type : ${suffix}_edge;"
        lappend lines {*}[arc_tables $name [dict get $values loads] [dict get $values timing] [dict get $result slews]]
        lappend lines "      \}"
    }
    lappend lines "    \}"
    return $lines
}

# Write one Liberty file
proc char::write_liberty {path name corner cells} {
    set lines [list "/* Generated by char/characterise.tcl from the netlists of signoff extract, corner $name. Do not edit. */"]
    lappend lines {*}[library_header $name $corner $cells]
    foreach {cell result} $cells {
        lappend lines "  cell ($cell) \{"
        lappend lines "    area : [figure [dict get $result area]];"
        if {[dict get $result kind] ne "physical"} {
            lappend lines {*}[leakage_lines [dict get $result leakage]]
        }
        lappend lines {*}[power_pins]
        switch -- [dict get $result kind] {
            logic {lappend lines {*}[logic_lines $cell [dict get $result cell] $result]}
            flop {lappend lines {*}[flop_lines $cell [dict get $result cell] $result]}
            block {lappend lines {*}[block_lines $cell [dict get $result cell] $result]}
        }
        lappend lines "  \}"
    }
    lappend lines "\}"
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# ---------------------------------------------------------------------------
# Program

# Check tools and kit
proc char::check_setup {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    foreach tool {ngspice sh} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not on PATH"
        }
    }
    if {![file executable /usr/bin/time]} {
        error "/usr/bin/time is missing, which counts the CPU time of each run"
    }
    set ::env(PDK) ihp-sg13g2
    set ::env(OMP_NUM_THREADS) 1
}

# Plan every cell
proc char::plan {names legal} {
    variable cells
    variable netlists
    variable lef
    variable supplies
    set plan {}
    foreach name $names {
        set netlist [file normalize [file join $netlists $name.spice]]
        if {![file isfile $netlist]} {
            error "$name: netlist $netlist does not exist"
        }
        set ports [dict get [bench::read_subckt $netlist $name] ports]
        set signals [lmap port $ports {expr {[string toupper $port] in $supplies ? [continue] : $port}}]
        if {[llength $signals] > 0 && ![dict exists $cells $name]} {
            error "$name: a cell of \[library\] that the characteriser does not know, with pins [join $signals]"
        }
        set area [area [file join $lef $name.lef] $name]
        if {[llength $signals] == 0} {
            dict set plan $name [dict create kind physical area $area]
            continue
        }
        set cell [dict get $cells $name]
        check_legal $name $cell $legal
        if {[dict get $cell kind] in {flop block}} {
            capture_edge $name $cell
        }
        set known [concat [dict get $cell outputs] $supplies]
        foreach key {inputs clocks data} {
            if {[dict exists $cell $key]} {
                set known [concat $known [dict get $cell $key]]
            }
        }
        set order [bench::check_netlist $netlist $name $known [latch_nodes $cell]]
        dict set plan $name [dict create kind [dict get $cell kind] area $area cell $cell netlist $netlist order $order]
    }
    return $plan
}

# Latch nodes that a cell's netlist must hold
proc char::latch_nodes {cell} {
    set nodes {}
    switch -- [dict get $cell kind] {
        flop {
            set nodes [concat [dict keys [dict get $cell master]] [dict keys [dict get $cell slave]]]
        }
        block {
            foreach pin [dict get $cell outputs] {
                if {![dict exists $cell output_bits $pin]} {
                    error "block output $pin shows no bit"
                }
            }
            for {set bit 0} {$bit < [dict get $cell bits]} {incr bit} {
                foreach node [concat [dict keys [dict get $cell master]] [dict keys [dict get $cell slave]]] {
                    lappend nodes [bit_node $cell $bit $node]
                }
            }
        }
    }
    return $nodes
}

# Characterise one corner
proc char::corner {name corner plan} {
    variable output
    variable work
    variable cpu
    variable characterised
    array unset cpu
    set characterised {}
    set saved $work
    set work [file normalize [file join $work $name]]
    file delete -force $work
    file mkdir $work
    set path [file join $output ${::char::library_prefix}_$name.lib]

    # Delete the corner's old file first, so that a failed run leaves none
    file delete -force $path
    set cells {}
    dict for {cell entry} $plan {
        set kind [dict get $entry kind]
        if {$kind eq "physical"} {
            progress "$name $cell: area and power pins only"
            set result [dict create kind physical]
        } else {
            set result [${kind}_cell $corner $cell [dict get $entry cell] [dict get $entry netlist] [dict get $entry order]]
            dict set result cell [dict get $entry cell]
            dict set characterised $cell $result
        }
        dict set result area [dict get $entry area]
        lappend cells $cell $result
    }
    set work $saved
    write_liberty $path $name $corner $cells
    progress "$name: wrote $path"

    # CPU time of each cell's runs
    set total 0.0
    foreach cell [lsort [array names cpu]] {
        progress "$name $cell: [format %.1f $cpu($cell)] s of ngspice CPU"
        set total [expr {$total + $cpu($cell)}]
    }
    progress "$name: [format %.1f $total] s of ngspice CPU in all"
}

# Named corners, or all
proc char::main {arguments} {
    variable root
    variable config
    variable workers
    cd $root
    check_setup
    set library [library $config]
    if {[dict get $library include] eq ""} {
        error "$config includes no limits file"
    }
    set corners [corners [dict get $library include]]
    set names [expr {[llength $arguments] ? $arguments : [dict keys $corners]}]
    foreach name $names {
        if {![dict exists $corners $name]} {
            error "no corner $name in [dict get $library include]"
        }
    }
    set plan [plan [concat [dict get $library cells] [dict get $library blocks]] [dict get $library legal]]
    set workers [worker_count]
    progress "[dict size $plan] cells, corners [join $names], [expr {$workers == 1 ? "1 worker" : "$workers workers"}]"
    foreach name $names {
        corner $name [dict get $corners $name] $plan
    }
}

# Run as a program, not when a test sources the file
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {char::main $argv} message]} {
        puts stderr "characterise: $message"
        exit 1
    }
}
