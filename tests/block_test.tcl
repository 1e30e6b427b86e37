# Routed block flow

# Run the block flow with a changed environment, return its status and message
proc run_block {name value} {
    set saved [expr {[info exists ::env($name)] ? $::env($name) : ""}]
    if {$value eq ""} {unset -nocomplain ::env($name)} else {set ::env($name) $value}
    set status 0
    set command [list openroad -no_init -exit [file join $::root pnr block.tcl]]
    if {[catch {exec {*}$command 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] end]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    if {$saved eq ""} {unset -nocomplain ::env($name)} else {set ::env($name) $saved}
    set message [lsearch -inline -regexp [split $output \n] {^block: (missing|PDK_ROOT)}]
    return [list $status $message]
}

# Kit that does not exist
test block.missing_lef {
    run_block PDK_ROOT /tmp/nokit
} {1 {block: missing LEF /tmp/nokit/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef}}

# Unset PDK_ROOT
test block.no_pdk_root {run_block PDK_ROOT ""} {1 {block: PDK_ROOT is not set}}
