# Stand-in strike worker

# Answer each job with the failing count that its file gives
fconfigure stdout -buffering line
while {[gets stdin line] >= 0} {
    lassign $line -> job_path result_path
    set channel [open $job_path]
    set failing [string trim [read $channel]]
    close $channel
    if {$failing eq "crash"} {exit 1}
    puts "@@finished $job_path $failing"
}
puts "@@cpu 0.5 1"
