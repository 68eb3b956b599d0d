# Tests for scripts/mergefingers.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts mergefingers.tcl]
set cases [file join $root tests cases]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] mergefingers-test-[pid]]
file mkdir $work

proc merge_file {path} {
    set outfile [file join $::work out.spice]
    file delete $outfile
    if {[catch {exec [info nameofexecutable] $::script $path $outfile 2>@1} output]} {
        return [list 1 $output]
    }
    set channel [open $outfile r]
    set text [read $channel]
    close $channel
    list 0 [lsearch -all -inline -regexp [split $text \n] {^[XxCc]}]
}

proc write_case {name text} {
    set path [file join $::work $name]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

test mergefingers-1 {three fingers become one device, areas per side averaged, the lone device kept} -body {
    merge_file [file join $cases merge_fingers.spice]
} -result {0 {{X0 vdd a y vdd sg13_lv_pmos w=10u l=0.13u ad=2e-12 as=2.33333e-12 pd=4e-06 ps=4.66667e-06 m=3} {X3 vss b y vss sg13_lv_nmos w=5u l=0.13u ad=1e-12 as=1e-12 pd=2e-06 ps=2e-06 m=1} {C0 y vss 2.5f}}}

test mergefingers-2 {a device that already has m counts m times} -body {
    merge_file [write_case m.spice "X0 d g s b sg13_lv_nmos w=1u l=0.13u m=2 ad=1p\nX1 s g d b sg13_lv_nmos w=1u l=0.13u as=4p"]
} -result {0 {{X0 d g s b sg13_lv_nmos w=1u l=0.13u ad=2e-12 as=0 pd=0 ps=0 m=3}}}

test mergefingers-3 {different lengths stay apart} -body {
    lindex [merge_file [write_case l.spice "X0 d g s b sg13_lv_nmos w=1u l=0.13u\nX1 d g s b sg13_lv_nmos w=1u l=0.26u"]] 1 end
} -result {X1 d g s b sg13_lv_nmos w=1u l=0.26u ad=0 as=0 pd=0 ps=0 m=1}

test mergefingers-4 {a MOS without a length fails} -body {
    merge_file [write_case nol.spice "X0 d g s b sg13_lv_nmos w=1u"]
} -match glob -result {1 *a MOS without l*}

test mergefingers-5 {a MOS with three nodes fails} -body {
    merge_file [write_case short.spice "X0 d g s sg13_lv_nmos w=1u l=0.13u"]
} -match glob -result {1 *a MOS needs d g s b*}

test mergefingers-6 {a garbled number fails} -body {
    merge_file [write_case bad.spice "X0 d g s b sg13_lv_nmos w=1u l=0.13u ad=1q"]
} -match glob -result {1 *not a number: 1q*}

test mergefingers-7 {a missing input fails} -body {
    merge_file [file join $work nothing.spice]
} -match glob -result {1 *no such file*}

file delete -force $work
cleanupTests
