# Tests for the bench parts that copy a device of the core

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# Device line of an instance, without its comment, as a list of words
proc device_line {path instance} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        set line [string trim [lindex [split $line \$] 0]]
        if {[lindex $line 0] eq $instance} {
            return $line
        }
    }
    error "no instance $instance in $path"
}

# Model and sizes, the words after the four nodes
proc sizes {line} {
    lrange $line 5 end
}

test benches-1 {the efficiency reading's decoupling copy has the regulator's decap device} -body {
    set core [device_line [file join $root spice fe_supply.spice] xmdec]
    set copy [device_line [file join $root spice bench fe_decap_copy.spice] xfedecap]
    set plate [lindex $copy 1]
    list [expr {[sizes $copy] eq [sizes $core]}] [lindex $copy 2] \
        [expr {[lindex $copy 3] eq $plate && [lindex $copy 4] eq $plate}]
} -result {1 0 1}

test benches-2 {the regulator's decap is wired as the copy assumes} -body {
    set core [device_line [file join $root spice fe_supply.spice] xmdec]
    lrange $core 1 4
} -result {VDDF VSS VDDF VDDF}

test benches-3 {a missing instance fails} -body {
    device_line [file join $root spice fe_supply.spice] xnothere
} -returnCodes error -match glob -result {no instance xnothere in *}

# Capacitance that a bench's start divides the missing charge by, from its vmiss line
proc start_capacitance {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp {^\s*let\s+vmiss\s*=.*qload\s*\)\s*/\s*([0-9.eE+-]+)\s*$} $line -> value]} {
            return $value
        }
    }
    error "no vmiss line in $path"
}

# Capacitance of the regulator's decap, 1 pF a device as its comment gives it
proc decap_capacitance {} {
    set core [device_line [file join $::root spice fe_supply.spice] xmdec]
    foreach word $core {
        if {[regexp {^m=([0-9]+)$} $word -> m]} {
            return [expr {$m * 1e-12}]
        }
    }
    error "xmdec has no multiplier"
}

test benches-4 {the phase and pa starts divide by the regulator's decap} -body {
    set decap [decap_capacitance]
    list [expr {abs([start_capacitance [file join $root benches phase.sp]] / $decap - 1) < 1e-9}] \
        [expr {abs([start_capacitance [file join $root benches loaded_start.ctl]] / $decap - 1) < 1e-9}]
} -result {1 1}

test benches-5 {a bench without a vmiss line fails} -body {
    start_capacitance [file join $root benches fe.sp]
} -returnCodes error -match glob -result {no vmiss line in *}

cleanupTests
