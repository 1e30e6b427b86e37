# Test runner

# Run the runner on given files, return its exit status and last line
proc run_runner {args} {
    set command [list [info nameofexecutable] [file join $::root tests run.tcl] {*}$args]
    set status 0
    if {[catch {exec {*}$command 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] end]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status [lindex [split [string trim $output] \n] end]]
}

# Missing file
test runner.missing_file {
    run_runner [file join $root tests cases no_such_test.tcl]
} {1 {0 passed, 1 failed}}

# Failing test
test runner.failing_test {
    run_runner [file join $root tests cases failing_test.tcl]
} {1 {1 passed, 1 failed}}

# Test file that stops
test runner.broken_file {
    run_runner [file join $root tests cases broken_test.tcl]
} {1 {0 passed, 1 failed}}
