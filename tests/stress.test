# Tests for scripts/stress.tcl, through the generator and through ngspice

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts stress.tcl]
set cases [file join $root tests cases]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] stress-test-[pid]]
file mkdir $work

set top_nets {n1 n2 n3 n4 n5 n6 n7 n8 0}

# Generator run, returning its exit code and output
proc generate {args} {
    set status [catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output options]
    if {!$status} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "CHILDSTATUS"} {
        return [list [lindex $code 2] $output]
    }
    return [list -1 $output]
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# Testbench around one instance, run in its own folder
proc simulate {name files top nets sources {tran ".tran 10p 10n"} {instance xdut}} {
    set folder [file join $::work $name]
    file mkdir $folder
    set result [generate -top $top -instance $instance -nets $nets \
        -save [file join $folder save.cmd] -check [file join $folder check.cmd] {*}$files]
    if {[lindex $result 0] != 0} {
        error "generator failed: [lindex $result 1]"
    }

    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    write_text [file join $folder .spiceinit] [join [list \
        "set num_threads=1" \
        "set ng_nomodcheck" \
        "osdi $kit/osdi/psp103.osdi" \
        "osdi $kit/osdi/r3_cmc.osdi"] \n]

    set deck [list \
        "stress probe testbench" \
        ".lib $kit/models/cornerMOSlv.lib mos_tt" \
        ".lib $kit/models/cornerCAP.lib cap_typ" \
        ".lib $kit/models/cornerRES.lib res_typ" \
        ".lib $kit/models/cornerDIO.lib dio_tt" \
        ".options reltol=1e-4 method=gear"]
    foreach file $files {
        lappend deck ".include $file"
    }
    lappend deck "xdut $nets $top"
    set index 0
    foreach {node waveform} $sources {
        lappend deck "v[incr index] $node 0 $waveform"
    }
    lappend deck $tran ".control" ".include save.cmd" "run" ".include check.cmd" ".endc" ".end"
    write_text [file join $folder deck.sp] [join $deck \n]

    set here [pwd]
    cd $folder
    catch {exec ngspice -b deck.sp 2>@1} output
    cd $here
    return $output
}

# Figures within 10 mV and the worst devices by name, listing what differs
proc compare {output vgate vds gate drain} {
    set differences {}
    foreach {name expected} [list vgate_max_v $vgate vds_max_v $vds] {
        set values [regexp -all -line -inline "^$name = (\\S+)\$" $output]
        if {[llength $values] != 2} {
            lappend differences "$name printed [expr {[llength $values] / 2}] times"
        } elseif {abs([lindex $values 1] - $expected) > 0.010} {
            lappend differences "$name [lindex $values 1]"
        }
    }
    foreach {label expected} [list gate $gate drain-source $drain] {
        if {![regexp -line "^stress worst $label: (.+)\$" $output -> device]} {
            lappend differences "no worst $label"
        } elseif {[string trim $device] ne $expected} {
            lappend differences "worst $label [string trim $device]"
        }
    }
    return $differences
}

# Node waveforms: start, then a move at the given time to a peak and back to rest
proc move {start at peak rest} {
    set rise [expr {$at + 0.5}]
    set hold [expr {$at + 1.5}]
    set back [expr {$at + 2.0}]
    return "pwl(0 $start ${at}n $start ${rise}n $peak ${hold}n $peak ${back}n $rest)"
}

set cells [file join $cases stress_cells.spice]

# Generator output
test stress-1.1 {save list uses hierarchical names and maps ports to deck nets} -body {
    lassign [generate -top stress_top -instance xdut -nets $top_nets \
        -save $work/save.cmd -check $work/check.cmd $cells] code output
    set save [join [lsearch -all -inline -not [split [read_text $work/save.cmd] \n] {[*]*}] \n]
    list $code [lsort [lrange $save 1 end]]
} -result {0 {n1 n3 n4 n5 n6 n8 xdut.xleft.xleaf.gi xdut.xright.xleaf.gi}}

test stress-1.2 {node pairs are shared across devices and roles} -body {
    generate -top stress_top -instance xdut -nets $top_nets \
        -save $work/save.cmd -check $work/check.cmd $cells
    regexp -all -line {^let stress_pair\[\d+\] = } [read_text $work/check.cmd]
} -result 12

test stress-1.3 {a port tied to gnd in the deck is ground} -body {
    generate -top stress_top -instance xdut -nets {n1 n2 n3 n4 n5 n6 n7 n8 GND} \
        -save $work/save.cmd -check $work/check.cmd $cells
    regexp {v\(gnd\)} [read_text $work/check.cmd]
} -result 0

test stress-1.4 {an empty instance puts the cell's blocks at the deck's top level} -body {
    lassign [generate -top stress_top -instance "" -nets $top_nets \
        -save $work/save.cmd -check $work/check.cmd $cells] code output
    set save [join [lsearch -all -inline -not [split [read_text $work/save.cmd] \n] {[*]*}] \n]
    list $code [lsort [lrange $save 1 end]]
} -result {0 {n1 n3 n4 n5 n6 n8 xleft.xleaf.gi xright.xleaf.gi}}

test stress-1.5 {below a drawn cell the inner names are flat} -body {
    lassign [generate -top stress_top -instance xdut -nets $top_nets -flat stress_pair \
        -save $work/save.cmd -check $work/check.cmd $cells] code output
    set save [join [lsearch -all -inline -not [split [read_text $work/save.cmd] \n] {[*]*}] \n]
    list $code [lsort [lrange $save 1 end]]
} -result {0 {n1 n3 n4 n5 n6 n8 xdut.xleft.xleaf_gi xdut.xright.xleaf_gi}}

# Known peaks through ngspice
test stress-2.1 {worst gate on g-d, worst drain-source on a later device} -body {
    set output [simulate gd [list $cells] stress_top $top_nets [list \
        n1 [move 0.6 1 -0.4 0.6] n2 1.2 n3 0.3 n4 0 n5 1.0 \
        n6 [move 0.6 6 2.05 0.6] n7 1.1 n8 0.1]]
    compare $output 1.60 1.75 {xdut.xleft.xleaf.xm1 g-d} {xdut.xright.xleaf.xm1 d-s}
} -result {}

test stress-2.2 {worst gate on g-s above g-b of the same device} -body {
    set output [simulate gs [list $cells] stress_top $top_nets [list \
        n1 [move 0.6 1 1.5 0.6] n2 1.2 n3 0.3 n4 0 n5 1.0 \
        n6 0.6 n7 [move 1.1 6 1.85 1.1] n8 0.5]]
    compare $output 1.55 1.50 {xdut.xright.xleaf.xm1 g-s} {xdut.xm3 d-s}
} -result {}

test stress-2.3 {worst gate on g-b above g-s, reached at time zero only} -body {
    set output [simulate gb [list $cells] stress_top $top_nets [list \
        n1 [move 0.6 1 1.5 0.6] n2 1.2 n3 0.3 n4 0 n5 1.0 \
        n6 0.6 n7 "pwl(0 1.55 0.5n 1.1)" n8 0.1]]
    compare $output 1.45 1.50 {xdut.xright.xleaf.xm1 g-b} {xdut.xm3 d-s}
} -result {}

test stress-2.4 {worst device found in the third list of names} -body {
    set output [simulate array [list $cells [file join $cases stress_array.spice]] stress_array \
        {g hot d s w nw 0} [list g 1.0 hot [move 1.0 2 1.5 1.0] d 0.2 s 0 w -0.1 nw 1.2]]
    compare $output 1.60 0.20 {xdut.xhot.xm1 g-b} {xdut.xrow1.xleaf1.xm1 d-s}
} -result {}

# Runs that must not give a figure
test stress-3.1 {probes under the wrong instance name give no figure} -body {
    set output [simulate wrong [list $cells] stress_top $top_nets \
        [list n1 0.6 n2 1.2 n3 0.3 n4 0 n5 1.0 n6 0.6 n7 1.1 n8 0.1] \
        ".tran 10p 2n" xwrong]
    list [regexp -line {^v(gate|ds)_max_v =} $output] [regexp {stress error} $output]
} -result {0 1}

test stress-3.2 {a transient saved from after time zero gives no figure} -body {
    set output [simulate late [list $cells] stress_top $top_nets \
        [list n1 0.6 n2 1.2 n3 0.3 n4 0 n5 1.0 n6 0.6 n7 1.1 n8 0.1] \
        ".tran 10p 2n 1n"]
    list [regexp -line {^v(gate|ds)_max_v =} $output] \
        [regexp {does not start at time zero} $output]
} -result {0 1}

# Inputs that must fail
test stress-4.1 {unknown subcircuit} -body {
    lassign [generate -top stress_unknown -instance xdut -nets {a b 0} \
        -save $work/save.cmd -check $work/check.cmd [file join $cases stress_unknown.spice]] code output
    list [expr {$code != 0}] [regexp {unknown subcircuit nand2_mystery} $output]
} -result {1 1}

test stress-4.2 {missing file} -body {
    lassign [generate -top stress_top -instance xdut -nets $top_nets \
        -save $work/save.cmd -check $work/check.cmd $cells [file join $cases stress_absent.spice]] code output
    list [expr {$code != 0}] [regexp {cannot read} $output]
} -result {1 1}

test stress-4.3 {deck nets do not match the top ports} -body {
    lassign [generate -top stress_top -instance xdut -nets [lrange $top_nets 1 end] \
        -save $work/save.cmd -check $work/check.cmd $cells] code output
    list [expr {$code != 0}] [regexp {9 ports, -nets gives 8} $output]
} -result {1 1}

test stress-4.4 {inner instance one node short} -body {
    lassign [generate -top stress_short -instance xdut -nets {a b 0} \
        -save $work/save.cmd -check $work/check.cmd [file join $cases stress_ports.spice]] code output
    list [expr {$code != 0}] [regexp {stress_inner has 4 ports, the instance gives 3} $output]
} -result {1 1}

test stress-4.5 {subcircuit never closed} -body {
    lassign [generate -top stress_open -instance xdut -nets {a b 0} \
        -save $work/save.cmd -check $work/check.cmd [file join $cases stress_garbled.spice]] code output
    list [expr {$code != 0}] [regexp {no .ends} $output]
} -result {1 1}

test stress-4.6 {top subcircuit not defined} -body {
    lassign [generate -top pawcap -instance xcore -nets $top_nets \
        -save $work/save.cmd -check $work/check.cmd $cells] code output
    list [expr {$code != 0}] [regexp {pawcap is not defined} $output]
} -result {1 1}

test stress-4.7 {no output file named} -body {
    lassign [generate -top stress_top -instance xdut -nets $top_nets \
        -save $work/save.cmd $cells] code output
    list [expr {$code != 0}] [regexp {\-check is missing} $output]
} -result {1 1}

file delete -force $work
cleanupTests
