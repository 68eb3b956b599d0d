#!/usr/bin/env tclsh
# Parallel fingers of an extracted netlist as one device each
#
# tclsh scripts/mergefingers.tcl IN OUT
#
# Magic writes every finger as its own MOS. Fingers with the same gate, bulk, size and
# drain-source pair are written once with m, and their junction areas and perimeters are
# averaged with each finger's drain and source put the same way round. Every other line
# is copied unchanged.
namespace eval mergefingers {
    variable models {sg13_lv_nmos sg13_lv_pmos}
    variable junctions {ad as pd ps}
}

proc mergefingers::logical_lines {text} {
    set lines {}
    foreach raw [split $text \n] {
        if {[string index $raw 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $raw 1 end]"
        } else {
            lappend lines $raw
        }
    }
    return $lines
}

# Instance line of a listed MOS model, as a dict; an empty dict for any other line
proc mergefingers::device {line} {
    variable models
    set words [regexp -all -inline {\S+} $line]
    if {![llength $words] || ![string match -nocase x* [lindex $words 0]]} {
        return {}
    }
    set nodes {}
    set params [dict create]
    foreach word [lrange $words 1 end] {
        if {[regexp {^([^=]+)=(.+)$} $word -> key value]} {
            dict set params [string tolower $key] $value
        } elseif {[dict size $params]} {
            error "parameter expected after [dict keys $params]: $line"
        } else {
            lappend nodes $word
        }
    }
    set model [string tolower [lindex $nodes end]]
    if {$model ni $models} {
        return {}
    }
    set nodes [lrange $nodes 0 end-1]
    if {[llength $nodes] != 4} {
        error "a MOS needs d g s b: $line"
    }
    foreach key {w l} {
        if {![dict exists $params $key]} {
            error "a MOS without $key: $line"
        }
    }
    dict create name [lindex $words 0] nodes $nodes model $model params $params
}

# SPICE number with a scale suffix, as a double
proc mergefingers::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+0-9.eE]+?)(t|g|meg|k|m|u|n|p|f)?$} $text -> mantissa suffix]
            || ![string is double -strict $mantissa]} {
        error "not a number: $text"
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    return $value
}

proc mergefingers::merge {text} {
    variable junctions
    set out {}
    set groups [dict create]
    foreach line [logical_lines $text] {
        set found [device $line]
        if {![dict size $found]} {
            lappend out [list line $line]
            continue
        }
        lassign [dict get $found nodes] drain gate source bulk
        set pair [lsort [list $drain $source]]
        set params [dict get $found params]
        set others [dict remove $params {*}$junctions m]
        set key [list [dict get $found model] $gate $bulk $pair [lsort -stride 2 $others]]
        set m [expr {[dict exists $params m] ? [number [dict get $params m]] : 1.0}]
        if {$m != round($m) || $m < 1} {
            error "m must be a whole number: [dict get $found name]"
        }

        # junctions on the sorted pair's first node under ad and pd
        set flipped [expr {$drain ne [lindex $pair 0]}]
        set sums [dict create]
        foreach name $junctions {
            set value [expr {[dict exists $params $name] ? [number [dict get $params $name]] : 0.0}]
            set side [expr {$flipped ? [string map {ad as as ad pd ps ps pd} $name] : $name}]
            dict set sums $side [expr {$m * $value}]
        }
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create name [dict get $found name] nodes [list [lindex $pair 0] $gate [lindex $pair 1] $bulk] \
                model [dict get $found model] others $others count 0 sums [dict create ad 0.0 as 0.0 pd 0.0 ps 0.0]]
            lappend out [list group $key]
        }
        set group [dict get $groups $key]
        dict set group count [expr {[dict get $group count] + round($m)}]
        foreach name $junctions {
            dict set group sums $name [expr {[dict get $group sums $name] + [dict get $sums $name]}]
        }
        dict set groups $key $group
    }

    set lines {}
    foreach item $out {
        lassign $item kind value
        if {$kind eq "line"} {
            lappend lines $value
            continue
        }
        set group [dict get $groups $value]
        set count [dict get $group count]
        set words [list [dict get $group name] {*}[dict get $group nodes] [dict get $group model]]
        dict for {name text} [dict get $group others] {
            lappend words $name=$text
        }
        foreach name $junctions {
            lappend words [format %s=%.6g $name [expr {[dict get $group sums $name] / $count}]]
        }
        lappend words m=$count
        lappend lines [join $words " "]
    }
    join $lines \n
}

proc mergefingers::main {arguments} {
    if {[llength $arguments] != 2} {
        error "usage: tclsh scripts/mergefingers.tcl IN OUT"
    }
    lassign $arguments infile outfile
    set channel [open $infile r]
    set text [read $channel]
    close $channel
    set merged [merge $text]
    set channel [open $outfile w]
    puts $channel "* Generated by scripts/mergefingers.tcl from $infile; parallel fingers merged with m"
    puts -nonewline $channel $merged
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {mergefingers::main $argv} message]} {
        puts stderr "mergefingers: $message"
        exit 1
    }
}
