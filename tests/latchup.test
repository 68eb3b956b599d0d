# Tests for scripts/latchup.py (rule LU.b, every part of the N+ diffusion within 20 um of a
# tie in its own p-well), on layouts with known answers and on the drawn output array

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts latchup.py]
set cases [file join $root tests cases]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] latchup-test-[pid]]
file delete -force $work
file mkdir $work
set magicrc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

# exit status and output of the check on one layout
proc check {gds} {
    set status [catch {exec python3 $::script $gds 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {set code crash}
    }
    list $code $output
}

# the worst distance it prints, in um, and the number of parts beyond
proc figures {output} {
    if {![regexp {LU\.b worst ([0-9.]+) um in the (.*) \(limit 20 um\), parts beyond: (\d+)} $output -> worst well count]} {
        return [list unparsed $output]
    }
    list $worst $well $count
}

proc near {value expected} {expr {abs($value - $expected) <= 0.02}}

# Magic draws a layout script in a folder of its own; the layout script writes build/layout/
proc draw {folder tcl {environment {}}} {
    file mkdir $folder
    set saved [array get ::env]
    array set ::env $environment
    set here [pwd]
    cd $folder
    catch {exec magic -dnull -noconsole -rcfile $::magicrc $tcl < /dev/null 2>@1} output
    cd $here
    array unset ::env
    array set ::env $saved
    return $output
}

set drawn [file join $work cases]
draw $drawn [file join $cases latchup_cases.tcl] [list LATCHUP_CASES $drawn]

test latchup-1 {N+ 19.5 um from the tie passes and reads 19.5 um} -body {
    lassign [check [file join $drawn near.gds]] code output
    lassign [figures $output] worst well count
    list $code [near $worst 19.5] $well $count
} -result {0 1 substrate 0}

test latchup-2 {N+ to 21 um from the tie fails with its last 1 um named} -body {
    lassign [check [file join $drawn far.gds]] code output
    lassign [figures $output] worst well count
    list $code [near $worst 21.0] $count [regexp {part centred at \(21\.50, 1\.00\), 1\.00 by 2\.00 um} $output]
} -result {1 1 1 1}

test latchup-3 {the worst of two sides is the farther, in either order} -body {
    set result {}
    foreach name {left13_right15 left15_right13} {
        lassign [check [file join $drawn $name.gds]] code output
        lassign [figures $output] worst well count
        lappend result $code [near $worst 15.0] $count
    }
    set result
} -result {0 1 0 0 1 0}

test latchup-4 {a tie in an isolated p-well does not tie the substrate} -body {
    lassign [check [file join $drawn isolated_near.gds]] code output
    lassign [figures $output] worst well count
    list $code [near $worst 26.0] $well $count
} -result {1 1 substrate 1}

test latchup-5 {the worst well is the isolated one when its N+ lies farther than the substrate's} -body {
    lassign [check [file join $drawn isolated_far.gds]] code output
    lassign [figures $output] worst well count
    list $code [near $worst 23.0] [string match "isolated p-well*" $well] $count
} -result {1 1 1 1}

test latchup-6 {N+ with no tie at all fails} -body {
    lassign [check [file join $drawn untied.gds]] code output
    list $code [regexp {LU\.b worst no tie in the substrate .*parts beyond: 1} $output]
} -result {1 1}

test latchup-7 {a layout without N+ can't be judged} -body {
    lindex [check [file join $drawn tie_only.gds]] 0
} -result 2

test latchup-8 {a missing layout can't be judged} -body {
    lindex [check [file join $work none.gds]] 0
} -result 2

test latchup-9 {a garbled layout can't be judged} -body {
    set path [file join $work garbled.gds]
    set channel [open $path w]
    puts $channel "HEADER 600 not a stream"
    close $channel
    lindex [check $path] 0
} -result 2

test latchup-10 {the drawn output array: every N+ part within 20 um of a tie of its own well} -body {
    set folder [file join $work array]
    file mkdir [file join $folder layout]
    file copy [file join $root layout pa_array.tcl] [file join $folder layout]
    draw $folder [file join $folder layout pa_array.tcl]
    lassign [check [file join $folder build layout pa_array.gds]] code output
    lassign [figures $output] worst well count
    list $code [expr {$worst < 20}] $count
} -result {0 1 0}

test latchup-11 {planted: the array without the tie columns beside its Mn stacks fails at each Mn2} -body {
    set folder [file join $work planted]
    file mkdir [file join $folder layout]
    file copy [file join $root layout pa_array.tcl] [file join $folder layout]
    exec patch -s -d $folder -p1 < [file join $cases latchup_no_columns.patch]
    draw $folder [file join $folder layout pa_array.tcl]
    lassign [check [file join $folder build layout pa_array.gds]] code output
    lassign [figures $output] worst well count
    list $code [near $worst 23.02] $well $count
} -result {1 1 substrate 32}

file delete -force $work
cleanupTests
