# Tests of scripts/controls.tcl: code parsing, line levels and PWL sources

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts controls.tcl]
set script [file join $root scripts controls.tcl]

# parsing
test parse-plain {a code gives sector, count a and count b} -body {
    controls::parse s3a31b0
} -result {3 31 0}

test parse-leading-zero {counts with a leading zero are decimal, not octal} -body {
    controls::parse s0a09b08
} -result {0 9 8}

test parse-full {a + b = 31 is the largest legal count} -body {
    controls::parse s7a16b15
} -result {7 16 15}

test parse-overflow {a + b above 31 is refused} -body {
    controls::parse s0a20b12
} -returnCodes error -match glob -result {*a + b = 32, above 31*}

test parse-sector {a sector above 7 is refused} -body {
    controls::parse s8a1b0
} -returnCodes error -match glob -result {*sector 8, above 7*}

test parse-garbled {a code without its b part is refused} -body {
    controls::parse s0a31
} -returnCodes error -match glob -result {*not of the form*}

test parse-empty {an empty code is refused} -body {
    controls::parse ""
} -returnCodes error -match glob -result {*not of the form*}

# levels
test levels-select {sector 7 selects PH7 on A and PH0 on B} -body {
    set levels [controls::levels s7a2b3]
    list [dict get $levels sela7] [dict get $levels sela0] [dict get $levels selb0] [dict get $levels selb7]
} -result {1 0 1 0}

test levels-cells {cells 1..a on A and the next b on B, the rest idle} -body {
    set levels [controls::levels s0a2b3]
    set result {}
    foreach cell {1 2 3 5 6} {
        lappend result [dict get $levels ena$cell][dict get $levels enb$cell]
    }
    set result
} -result {10 10 01 01 00}

test levels-idle {idle selects nothing and enables nothing} -body {
    set levels [controls::levels idle]
    tcl::mathop::+ {*}[dict values $levels]
} -result 0

# PWL sources
test pwl-edge {a line that changes gets a 50 ps edge at the segment time} -body {
    set lines [controls::pwl {0=s0a0b0 0.3n=s0a1b0}]
    lsearch -inline $lines {vena1 *}
} -result {vena1 ena1_in 0 pwl(0 0 3e-10 0 3.5e-10 {vdd})}

test pwl-steady {a line that never changes holds its level} -body {
    set lines [controls::pwl {0=s0a0b0 0.3n=s0a1b0}]
    lsearch -inline $lines {vena2 *}
} -result {vena2 ena2_in 0 pwl(0 0)}

test pwl-microseconds {times near 1 us keep their order} -body {
    set lines [controls::pwl {0=s0a0b0 1.13u=s0a1b0}]
    lsearch -inline $lines {vena1 *}
} -result {vena1 ena1_in 0 pwl(0 0 1.13e-06 0 1.13005e-06 {vdd})}

test pwl-order {segments out of order are refused} -body {
    controls::pwl {0=s0a0b0 2n=s0a1b0 1n=s0a2b0}
} -returnCodes error -match glob -result {*does not come at least one edge after*}

test pwl-time {a time with an unknown suffix is refused} -body {
    controls::pwl {0=s0a0b0 2x=s0a1b0}
} -returnCodes error -match glob -result {*time '2x'*}

# command line
test check-command {check prints the parameters of a good code} -body {
    exec tclsh $script check s2a10b21
} -result {sector=2 counta=10 countb=21}

test check-command-bad {check fails on a bad code} -body {
    catch {exec tclsh $script check s2a10b22} message
} -result 1

cleanupTests
