#!/usr/bin/env tclsh
# Figures of one bench run, printed as name = number

source [file join [file dirname [file normalize [info script]]] measure.tcl]

set usage "usage: tclsh scripts/post.tcl phase|ripple|count|function ?DIR?"
if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr $usage
    exit 2
}
set bench [lindex $argv 0]

if {[llength $argv] == 2} {
    set directory [lindex $argv 1]
} elseif {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set directory $env(SIGNOFF_DIR)
} else {
    puts stderr "post.tcl $bench: no folder given and SIGNOFF_DIR is not set\n$usage"
    exit 2
}

# Every figure is computed before any is printed, so a failed run prints none
if {[catch {measure::bench $bench $directory} figures]} {
    puts stderr "post.tcl $bench: $figures"
    exit 1
}
puts [measure::format_figures $figures]
