# Runs every tests/*.test in its own tclsh and totals the results

set here [file dirname [file normalize [info script]]]
set totals [dict create passed 0 failed 0 skipped 0]

foreach path [lsort [glob -nocomplain -directory $here *.test]] {
    set status [catch {exec [info nameofexecutable] $path {*}$argv 2>@1} output]
    puts $output

    # A file that stops before its summary counts as one failure
    if {[regexp -line {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)$} \
            $output -> total passed skipped failed]} {
        dict incr totals passed $passed
        dict incr totals skipped $skipped
        dict incr totals failed $failed
    } else {
        puts "[file tail $path] did not finish"
        dict incr totals failed
    }
    if {$status && [dict get $totals failed] == 0} {
        puts "[file tail $path] exited abnormally"
        dict incr totals failed
    }
}

set summary "[dict get $totals passed] passed, [dict get $totals failed] failed"
if {[dict get $totals skipped] > 0} {
    append summary ", [dict get $totals skipped] skipped"
}
puts $summary
exit [expr {[dict get $totals failed] > 0}]
