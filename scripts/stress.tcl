#!/usr/bin/env tclsh
# Device stress probes for an ngspice transient
#
# tclsh scripts/stress.tcl -top pawcap -instance xcore -nets "$(CORE_NETS)" \
#     -save build/stress/save.cmd -check build/stress/check.cmd spice/*.spice
#
# Include the save file in .control before `run` and the check file right after the
# transient, while its plot is still the current one. A run with a missing probe or one
# that does not start at time zero prints an error line and no figure.

namespace eval stress {
    variable leaves {sg13_lv_nmos sg13_lv_pmos}
    variable ignored {
        cap_cmim cap_rfcmim cparasitic rparasitic rppd rhigh rsil
        isolbox ntap1 ptap1 dantenna dpantenna
    }

    # Names per line in the check file. ngspice drops a list variable whose line runs
    # to some tens of kB, so the device names are split into short lists.
    variable names_per_list 50

    variable subckts
    variable bodies
    variable globals
    variable devices

    # Drawn cells, simulated from their flat extracted netlists
    variable flat {}
}

proc stress::fail {message} {
    puts stderr "stress: $message"
    exit 1
}

# Logical lines of a SPICE file, lower case, without comments
proc stress::read_lines {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines {}
    set number 0
    foreach raw [split $text \n] {
        incr number
        set line [string tolower [string trim $raw]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        regsub {;.*$} $line "" line
        regsub {[ \t]\$.*$} $line "" line
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                fail "$path:$number: continuation line with nothing to continue"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
        } else {
            lappend lines [list $number $line]
        }
    }
    return $lines
}

# Subcircuit definitions, with their ports and instance lines
proc stress::read_netlist {path} {
    variable subckts
    variable bodies
    variable globals

    set current ""
    foreach entry [read_lines $path] {
        lassign $entry number line
        regsub -all {\s*=\s*} $line "=" line
        set words [regexp -all -inline {\S+} $line]
        set where "$path:$number"

        switch -glob -- [lindex $words 0] {
            .subckt {
                if {$current ne ""} {
                    fail "$where: .subckt inside $current"
                }
                set name [lindex $words 1]
                if {$name eq ""} {
                    fail "$where: .subckt without a name"
                }
                if {[dict exists $subckts $name]} {
                    fail "$where: $name is defined twice"
                }
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {$word eq "params:" || [string match *=* $word]} {
                        break
                    }
                    lappend ports $word
                }
                set current $name
                dict set subckts $name $ports
                dict set bodies $name {}
            }
            .ends {
                if {$current eq ""} {
                    fail "$where: .ends without .subckt"
                }
                set current ""
            }
            .global {
                lappend globals {*}[lrange $words 1 end]
            }
            .include - .inc - .lib {
                fail "$where: [lindex $words 0] is not followed, so list the file itself"
            }
            .* {
            }
            x* {
                if {$current ne ""} {
                    dict lappend bodies $current [list $where $words]
                }
            }
            m* {
                if {$current ne ""} {
                    fail "$where: [lindex $words 0] is a bare MOS model, not a kit device"
                }
            }
        }
    }
    if {$current ne ""} {
        fail "$path: $current has no .ends"
    }
}

# Split an instance line into its nodes and its subcircuit name
proc stress::instance_parts {words where} {
    set last [expr {[llength $words] - 1}]
    for {set i 1} {$i < [llength $words]} {incr i} {
        if {[string match *=* [lindex $words $i]]} {
            set last [expr {$i - 1}]
            break
        }
    }
    if {$last < 2} {
        fail "$where: instance [lindex $words 0] has no nodes"
    }
    return [list [lrange $words 1 [expr {$last - 1}]] [lindex $words $last]]
}

# Net names seen from the deck
proc stress::net_name {node path map level} {
    variable globals
    if {[dict exists $map $node]} {
        return [dict get $map $node]
    }
    if {$node eq "0" || $node eq "gnd"} {
        return 0
    }
    if {$node in $globals} {
        return $node
    }
    return [joined $path $node $level]
}

# Name below a path. An empty path is the deck's top level. A drawn cell comes back
# from extraction flat, with x1/n read as x1_n, so below its own instances the level
# (0 in the drawn cell, counting down) joins with an underscore.
proc stress::joined {path name level} {
    if {$path eq ""} {
        return $name
    }
    return $path[expr {$level >= 1 ? "_" : "."}]$name
}

# Expand one subcircuit instance into MOS devices
proc stress::flatten {name path map stack {level -1}} {
    variable subckts
    variable bodies
    variable leaves
    variable ignored
    variable devices
    variable flat

    if {$name in $stack} {
        fail "$name instantiates itself through [join $stack { > }]"
    }
    lappend stack $name

    foreach instance [dict get $bodies $name] {
        lassign $instance where words
        lassign [instance_parts $words $where] nodes model
        set instance_path [joined $path [lindex $words 0] $level]
        set nets [lmap node $nodes {net_name $node $path $map $level}]

        if {$model in $leaves} {
            if {[llength $nets] != 4} {
                fail "$where: $model needs d g s b, got [llength $nets] nodes"
            }
            lappend devices [list $instance_path {*}$nets]
        } elseif {$model in $ignored} {
            continue
        } elseif {[dict exists $subckts $model]} {
            set ports [dict get $subckts $model]
            if {[llength $ports] != [llength $nets]} {
                fail "$where: $model has [llength $ports] ports, the instance gives [llength $nets]"
            }
            set inner {}
            foreach port $ports net $nets {
                dict set inner $port $net
            }
            if {$level >= 0} {
                set inner_level [expr {$level + 1}]
            } elseif {$model in $flat} {
                set inner_level 0
            } else {
                set inner_level -1
            }
            flatten $model $instance_path $inner $stack $inner_level
        } else {
            fail "$where: unknown subcircuit $model"
        }
    }
}

# ngspice expression for one node pair
proc stress::difference {first second} {
    if {$second eq "0"} {
        return "abs(v($first))"
    }
    if {$first eq "0"} {
        return "abs(v($second))"
    }
    return "abs(v($first) - v($second))"
}

# Wrap words into lines that start with a command
proc stress::wrapped {command words} {
    set lines {}
    set line $command
    foreach word $words {
        if {[string length $line] + [string length $word] > 100 && $line ne $command} {
            lappend lines $line
            set line $command
        }
        append line " " $word
    }
    if {$line ne $command} {
        lappend lines $line
    }
    return [join $lines \n]
}

proc stress::write_file {path text} {
    if {[catch {
        file mkdir [file dirname $path]
        set channel [open $path w]
        puts $channel $text
        close $channel
    } message]} {
        fail "cannot write $path: $message"
    }
}

# Names of the worst pair, looked up from its index in short lists
proc stress::name_lookup {role label first count names} {
    variable names_per_list
    set lines {}
    set blocks [expr {($count + $names_per_list - 1) / $names_per_list}]
    for {set block 0} {$block < $blocks} {incr block} {
        set quoted {}
        set start [expr {$block * $names_per_list}]
        set end [expr {min($start + $names_per_list, $count) - 1}]
        foreach name [lrange $names $start $end] {
            lappend quoted "\"$name\""
        }
        lappend lines "set stress_${role}_names_$block = ( [join $quoted] )"
    }

    # The $& reference stops at an underscore, hence the one-word vector name
    lappend lines \
        "let stress_block = floor((stress_${role}_at - $first) / $names_per_list)" \
        "let stressentry = stress_${role}_at - $first - $names_per_list * stress_block + 1"
    for {set block 0} {$block < $blocks} {incr block} {
        lappend lines \
            "if stress_block = $block" \
            "  echo \"stress worst $label: \$stress_${role}_names_$block\[\$&stressentry\]\"" \
            "end"
    }
    return [join $lines \n]
}

proc stress::main {arguments} {
    variable subckts [dict create]
    variable bodies [dict create]
    variable globals {}
    variable devices {}

    set usage "usage: stress.tcl -top NAME -instance NAME -nets NETS ?-flat CELLS? -save FILE -check FILE SPICE..."
    set options [dict create]
    set files {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -- $word {
            -top - -instance - -nets - -flat - -save - -check {
                if {![llength $arguments]} {
                    fail "$word needs a value\n$usage"
                }
                set arguments [lassign $arguments value]
                dict set options $word $value
            }
            default {
                if {[string match -* $word]} {
                    fail "unknown option $word\n$usage"
                }
                lappend files $word
            }
        }
    }
    foreach option {-top -instance -nets -save -check} {
        if {![dict exists $options $option]} {
            fail "$option is missing\n$usage"
        }
    }
    if {![llength $files]} {
        fail "no SPICE files given\n$usage"
    }
    variable flat [string tolower [expr {[dict exists $options -flat] ? [dict get $options -flat] : ""}]]

    foreach path $files {
        read_netlist $path
    }

    # Top instance as the deck places it
    set top [string tolower [dict get $options -top]]
    set instance [string tolower [dict get $options -instance]]
    if {![dict exists $subckts $top]} {
        fail "subcircuit $top is not defined in [join $files]"
    }
    set ports [dict get $subckts $top]
    set nets [string tolower [dict get $options -nets]]
    if {[llength $nets] != [llength $ports]} {
        fail "$top has [llength $ports] ports, -nets gives [llength $nets]"
    }
    set map {}
    foreach port $ports net $nets {
        dict set map $port [expr {$net eq "gnd" ? 0 : $net}]
    }
    flatten $top $instance $map {}
    if {![llength $devices]} {
        fail "$top contains no sg13_lv MOS device"
    }

    # Distinct node pairs with the first device that uses each one
    set pairs [dict create]
    foreach device $devices {
        lassign $device name drain gate source bulk
        foreach {first second label role} [list \
                $gate $source g-s gate $gate $drain g-d gate \
                $gate $bulk g-b gate $drain $source d-s drain] {
            if {$first eq $second} {
                continue
            }
            set key [lsort [list $first $second]]
            if {![dict exists $pairs $key $role]} {
                dict set pairs $key $role "$name $label"
            }
        }
    }
    if {![dict size $pairs]} {
        fail "every device of $top has its terminals shorted"
    }

    # Gate-only pairs first, then shared ones, then drain-only, so that each role
    # is one contiguous index range
    set ranked {}
    dict for {key roles} $pairs {
        set rank [expr {[dict exists $roles drain] + ![dict exists $roles gate]}]
        lappend ranked [list $rank $key $roles]
    }
    set ranked [lsort -integer -index 0 $ranked]
    set count [llength $ranked]
    set gate_names {}
    set drain_names {}
    set drain_first -1
    set nodes {}
    set index 0
    foreach item $ranked {
        lassign $item rank key roles
        if {[dict exists $roles gate]} {
            lappend gate_names [dict get $roles gate]
        }
        if {[dict exists $roles drain]} {
            if {$drain_first < 0} {
                set drain_first $index
            }
            lappend drain_names [dict get $roles drain]
        }
        foreach node $key {
            if {$node ne "0"} {
                dict set nodes $node 1
            }
        }
        incr index
    }
    set gate_count [llength $gate_names]
    set drain_count [llength $drain_names]
    if {!$gate_count || !$drain_count} {
        fail "$top has no [expr {$gate_count ? {drain-source} : {gate}}] pair to check"
    }

    # Save file
    set generated "* Generated by scripts/stress.tcl; edit the generator or the netlists, not this file."
    write_file [dict get $options -save] "$generated\n[wrapped save [dict keys $nodes]]"

    # Check file
    set lines [list \
        $generated \
        "* stress probes on $instance ($top): [llength $devices] devices, $count node pairs" \
        "echo \"stress probes: [llength $devices] devices, $count node pairs\"" \
        "" \
        "* peak of each node pair" \
        "let stress_pair = vector($count) * 0 - 1"]
    set index 0
    foreach item $ranked {
        lassign [lindex $item 1] first second
        lappend lines "let stress_pair\[$index\] = vecmax([difference $first $second])"
        incr index
    }
    lappend lines \
        "" \
        "* worst per role, pairs of the other role held at -1" \
        "let stress_index = vector($count)" \
        "let stress_gate_mask = stress_index lt $gate_count" \
        "let stress_drain_mask = stress_index ge $drain_first" \
        "let stress_gate = stress_pair * stress_gate_mask - (1 - stress_gate_mask)" \
        "let stress_drain = stress_pair * stress_drain_mask - (1 - stress_drain_mask)" \
        "let vgate_max_v = vecmax(stress_gate)" \
        "let vds_max_v = vecmax(stress_drain)" \
        "let stress_gate_at = vecmin((stress_gate eq vgate_max_v) * stress_index + $count * (stress_gate ne vgate_max_v))" \
        "let stress_drain_at = vecmin((stress_drain eq vds_max_v) * stress_index + $count * (stress_drain ne vds_max_v))" \
        "let stress_missing = vecmin(stress_pair)" \
        "let stress_start = time\[0\]" \
        "" \
        "* figures only from a complete run" \
        "if stress_missing < 0" \
        "  echo \"stress error: a node pair has no waveform, no figure printed\"" \
        "else" \
        "if stress_start > 0" \
        "  echo \"stress error: the transient does not start at time zero, no figure printed\"" \
        "else" \
        "print vgate_max_v" \
        "print vds_max_v" \
        [name_lookup gate gate 0 $gate_count $gate_names] \
        [name_lookup drain drain-source $drain_first $drain_count $drain_names] \
        "end" \
        "end"
    write_file [dict get $options -check] [join $lines \n]

    puts "stress: [llength $devices] devices, $count node pairs, [dict size $nodes] nodes saved"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    stress::main $argv
}
