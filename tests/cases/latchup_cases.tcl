# Layouts with known answers for scripts/latchup.py, drawn by Magic into the folder named by
# the environment variable LATCHUP_CASES: one cell a file, distances in um from a tie's edge.

set folder $env(LATCHUP_CASES)

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc case {name body} {
    cellname create $name
    load $name
    uplevel 1 $body
    select top cell
    gds write [file join $::folder $name.gds]
}

# an isolated p-well from x1 to x2: an n-well ring over an nBuLay
proc isolated {x1 y1 x2 y2} {
    rect dnwell $x1 $y1 $x2 $y2
    rect nwell $x1 $y1 [expr {$x1 + 1}] $y2
    rect nwell [expr {$x2 - 1}] $y1 $x2 $y2
    rect nwell $x1 $y1 $x2 [expr {$y1 + 1}]
    rect nwell $x1 [expr {$y2 - 1}] $x2 $y2
}

# N+ from 4 to 19.5 um right of the tie: worst 19.5 um, none beyond
case near {
    rect ptap 0 0 1 2
    rect ndiff 5 0 20.5 2
}

# N+ to 21 um right of the tie: worst 21 um, its last 1 um beyond
case far {
    rect ptap 0 0 1 2
    rect ndiff 5 0 22 2
}

# N+ 13 um left and 15 um right of the tie, and the same swapped: worst 15 um both times
case left13_right15 {
    rect ptap 0 0 1 2
    rect ndiff -13 0 -4 2
    rect ndiff 5 0 16 2
}
case left15_right13 {
    rect ptap 0 0 1 2
    rect ndiff -15 0 -4 2
    rect ndiff 5 0 14 2
}

# N+ in the substrate 25.5 to 26 um from the substrate's tie but within 19 um of the tie of an
# isolated p-well: only the substrate's tie counts, so worst 26 um in the substrate
case isolated_near {
    rect ptap 0 0 1 2
    isolated 5 -4 25 6
    rect ptap 7 0 8 2
    rect ndiff 10 0 12 2
    rect ndiff 26.5 0 27 2
}

# N+ in an isolated p-well 23 um from its tie, substrate N+ 3 um from the substrate's:
# worst 23 um in the isolated p-well
case isolated_far {
    rect ptap 0 0 1 2
    rect ndiff 4 0 5 2
    isolated 8 -4 42 6
    rect ptap 10 0 11 2
    rect ndiff 30 0 34 2
}

# N+ with no tie at all
case untied {
    rect ndiff 0 0 4 2
}

# a tie and no N+
case tie_only {
    rect ptap 0 0 1 2
}

quit -noprompt
