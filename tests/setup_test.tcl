# Build set-up checks

# Run make setup with changed variables, return its status and first error line
proc setup {environment arguments} {
    set saved {}
    foreach {name value} $environment {
        lappend saved $name [expr {[info exists ::env($name)] ? $::env($name) : ""}]
        if {$value eq ""} {unset -nocomplain ::env($name)} else {set ::env($name) $value}
    }
    set status 0
    set make [auto_execok make]
    if {[catch {exec {*}$make -s -C $::root setup {*}$arguments 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] end]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    foreach {name value} $saved {
        if {$value eq ""} {unset -nocomplain ::env($name)} else {set ::env($name) $value}
    }
    return [list $status [lindex [split [string trim $output] \n] 0]]
}

# Make a folder of links to every needed tool but one
proc tools_without {missing} {
    set folder [file join [file normalize /tmp] usg_tools_[pid]]
    file delete -force $folder
    file mkdir $folder
    foreach tool {make mkdir sh tclsh magic netgen ngspice xschem klayout openroad signoff} {
        if {$tool eq $missing} continue
        set path [lindex [auto_execok $tool] 0]
        if {$path ne ""} {file link -symbolic [file join $folder $tool] $path}
    }
    return $folder
}

# Kit and tools in place
test setup.complete {setup {} {}} {0 {}}

# Unset PDK_ROOT
test setup.no_pdk_root {setup {PDK_ROOT ""} {}} {2 {make: PDK_ROOT is not set}}

# Kit that does not exist
test setup.no_kit {
    setup [list PDK_ROOT /tmp/nokit] {}
} {2 {make: no kit at /tmp/nokit/ihp-sg13g2}}

# Kit folder without its files
test setup.missing_kit_file {
    set kit [file join /tmp usg_nokit_[pid]]
    file mkdir $kit/ihp-sg13g2
    set result [setup [list PDK_ROOT $kit] {}]
    file delete -force $kit
    set result
} [list 2 "make: kit file /tmp/usg_nokit_[pid]/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc is missing"]

# Tool missing from PATH
test setup.missing_tool {
    set folder [tools_without magic]
    set result [setup [list PATH $folder] {}]
    file delete -force $folder
    set result
} {2 {make: tool magic is not on PATH}}
