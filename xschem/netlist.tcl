# Cell netlister

# Report a failure and stop
proc fail {cell message} {
    puts stderr "netlist: $cell: $message"
    exit 1
}

# Read the arguments
if {[llength $argv] != 2} {
    puts stderr "usage: tclsh xschem/netlist.tcl CELL OUTDIR"
    exit 2
}
lassign $argv cell outdir

# Check the kit
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
    fail $cell "PDK_ROOT is not set, point it at the folder that holds ihp-sg13g2"
}
set kit [file join $env(PDK_ROOT) ihp-sg13g2]
if {![file isdirectory $kit]} {
    fail $cell "PDK_ROOT=$env(PDK_ROOT) holds no ihp-sg13g2 kit"
}

# Locate the cell sources
set here [file dirname [file normalize [info script]]]
set rcfile [file join $here xschemrc]
set schematic [file join $here $cell.sch]
set symbol [file join $here $cell.sym]
foreach source [list $rcfile $schematic $symbol] {
    if {![file isfile $source]} {
        fail $cell "missing source $source"
    }
}

# Read the port order from the symbol
set ports {}
set handle [open $symbol r]
foreach line [split [read $handle] \n] {
    if {[regexp {^B 5 .*\{name=([^ ]+) } $line -> port]} {
        lappend ports $port
    }
}
close $handle
if {[llength $ports] == 0} {
    fail $cell "symbol $symbol has no pins"
}

# Create HOME/.xschem before the run.
# A batch run of xschem can exit 1 when that folder is missing.
if {![info exists env(HOME)] || $env(HOME) eq {}} {
    fail $cell "HOME is not set"
}
file mkdir [file join $env(HOME) .xschem]

# Clear the old netlist
file mkdir $outdir
set outdir [file normalize $outdir]
set netlist [file join $outdir $cell.spice]
file delete -force $netlist

# Set PWD for the kit xschemrc.
# It reads PWD when sourced and stops with an error where the caller did not export it.
set env(PWD) [pwd]

# Run xschem in batch.
# The -r option keeps its messages when the output is a pipe.
puts "netlist: $cell: running xschem on $schematic"
set command [list xschem -r -n -s -q -x --rcfile $rcfile \
    --tcl {set undo_type memory} -o $outdir -N $cell.spice $schematic]
if {[catch {exec {*}$command < /dev/null 2>@1} log]} {
    puts stderr $log
    fail $cell "xschem failed"
}

# Fail on reported errors.
# xschem exits 0 after an error in an xschemrc or a missing symbol.
foreach line [split $log \n] {
    if {[regexp -nocase {error|not found|cannot|can not|malformed} $line]} {
        puts stderr $log
        fail $cell "xschem reported: $line"
    }
}

# Read the netlist
if {![file isfile $netlist]} {
    puts stderr $log
    fail $cell "xschem wrote no $netlist"
}
set handle [open $netlist r]
set lines [split [string trim [read $handle]] \n]
close $handle

# Check the subcircuit header and ports
set header [lsearch -inline -regexp $lines {^\.subckt\s}]
if {$header eq {}} {
    fail $cell "netlist $netlist has no .subckt"
}
set words [regexp -all -inline {\S+} $header]
if {[lindex $words 1] ne $cell} {
    fail $cell "netlist $netlist defines [lindex $words 1] instead"
}
if {[lrange $words 2 end] ne $ports} {
    fail $cell "netlist ports [lrange $words 2 end] differ from symbol pins $ports"
}
if {[lsearch -regexp $lines {^\.ends\M}] < 0} {
    fail $cell "netlist $netlist has no .ends"
}

# Reject cards that would break a compare
foreach line $lines {
    if {[regexp -nocase {^\.(end|lib|include|inc|control|endc|tran|dc|op)\M} $line]} {
        fail $cell "netlist $netlist holds the card '$line'"
    }
    if {[regexp -nocase {^[VI]} $line]} {
        fail $cell "netlist $netlist holds the source '$line'"
    }
}

# Rewrite with a final newline
set handle [open $netlist w]
puts $handle [join $lines \n]
close $handle

# Report the result
set devices [llength [lsearch -all -regexp $lines {^X}]]
puts "netlist: $cell: wrote $netlist with ports $ports and $devices devices"
