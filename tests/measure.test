# Known-answer tests of scripts/measure.tcl and scripts/post.tcl

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts measure.tcl]
set post [file join $root scripts post.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    measure-test-[pid]]
file mkdir $scratch

set pi [expr {acos(-1.0)}]
set fc 2.4e9
set period [expr {1.0 / $fc}]
set w [expr {2.0 * $pi * $fc}]

# Matching

# Expected is a flat list of value and tolerance pairs, one pair for each result
proc near_match {expected actual} {
    if {[llength $expected] != 2 * [llength $actual]} {
        return 0
    }
    foreach {value tolerance} $expected result $actual {
        if {![string is double -strict $result] || abs($result - $value) > $tolerance} {
            return 0
        }
    }
    return 1
}
customMatch near near_match

# Synthetic signals

# Time points with steps drawn between short and long, in seconds
proc grid {start stop seed {short 0.3e-12} {long 3e-12}} {
    expr {srand($seed)}
    set times {}
    for {set t $start} {$t < $stop} {set t [expr {$t + $short + ($long - $short) * rand()}]} {
        lappend times $t
    }
    lappend times $stop
}

# Time points for each piece between edges, every piece holding both of its edges,
# so that a step at an edge is sampled on both sides as ngspice does at a breakpoint
proc pieces {edges seed} {
    set result {}
    foreach start [lrange $edges 0 end-1] stop [lrange $edges 1 end] {
        lappend result [grid $start $stop $seed]
        incr seed
    }
    return $result
}

# Carrier with a DC level and a third harmonic, delayed by tau
proc clock_wave {t tau} {
    global w
    set x [expr {$w * ($t - $tau)}]
    expr {0.6 + 0.5 * cos($x) + 0.1 * cos(3.0 * $x - 0.35)}
}

proc wave_dict {names columns} {
    dict create path synthetic names $names columns $columns
}

proc meta_dict {values} {
    dict create path synthetic values $values
}

# Phase bench: phiA lags ph0 by 45k + errors_a(k) degrees in sector k and phiB by
# 45(k+1) + errors_b(k), both 30 degrees later while they settle in the first
# period of a sector
proc phase_wave {errors_a errors_b} {
    global period
    set t0 [expr {0.5e-9}]
    set tsec [expr {3.0 * $period}]
    set edges [list 0.0]
    for {set k 0} {$k < 8} {incr k} {
        lappend edges [expr {$t0 + $k * $tsec}] [expr {$t0 + $k * $tsec + $period}]
    }
    lappend edges [expr {$t0 + 8 * $tsec}]
    set times {}
    set ph0 {}
    set phia {}
    set phib {}
    set piece 0
    foreach piece_times [pieces $edges 11] {
        set sector [expr {max(0, ($piece - 1) / 2)}]
        set settling [expr {$piece % 2 == 1 ? 30.0 : 0.0}]
        set lag_a [expr {45.0 * $sector + [lindex $errors_a $sector] + $settling}]
        set lag_b [expr {45.0 * ($sector + 1) + [lindex $errors_b $sector] + $settling}]
        foreach t $piece_times {
            lappend times $t
            lappend ph0 [clock_wave $t 0.0]
            lappend phia [clock_wave $t [expr {$lag_a / 360.0 * $period}]]
            lappend phib [clock_wave $t [expr {$lag_b / 360.0 * $period}]]
        }
        incr piece
    }
    list [wave_dict {time ph0 phia phib} [list $times $ph0 $phia $phib]] \
        [meta_dict [list fc $::fc t0 $t0 tsec $tsec nsec 8]]
}

proc phase_figures {errors_a errors_b} {
    dict create {*}[measure::phase_bench {*}[phase_wave $errors_a $errors_b]]
}

# Sideband amplitudes of (1 + m cos(wm t + alpha)) exp(j beta sin(wm t + gamma))
# to first order, relative to the carrier, in dBc:
#   upper = m/2 exp(j alpha) + beta/2 exp(j gamma)
#   lower = m/2 exp(-j alpha) - beta/2 exp(-j gamma)
proc expected_sidebands {m alpha beta gamma} {
    set upper [expr {hypot($m/2*cos($alpha) + $beta/2*cos($gamma), $m/2*sin($alpha) + $beta/2*sin($gamma))}]
    set lower [expr {hypot($m/2*cos($alpha) - $beta/2*cos($gamma), -$m/2*sin($alpha) + $beta/2*sin($gamma))}]
    list [expr {20.0 * log10($upper)}] [expr {20.0 * log10($lower)}]
}

# Ripple bench: a pair of runs sharing one time grid, with a 0.9 V carrier under
# AM index m and PM beta at 20 MHz, the minus run with both reversed. Options add
# settling common to both runs (a decaying 100 MHz ring in amplitude and a phase
# drift), an even-order term of the ripple, and the ripple on the VDD pin of each run.
proc ripple_wave {m alpha beta gamma args} {
    global pi w period
    set options [dict merge {settle 0.0 even 0.0 periods 0.5 amplitude 0.9
        ripple 0.025 ripple_plus 0.025 ripple_minus -0.025} $args]
    dict with options {}
    set fm 20e6
    set wm [expr {2.0 * $pi * $fm}]
    set t0 [expr {2.0e-9}]
    set t1 [expr {$t0 + round($periods / $fm / $period) * $period}]
    set times [grid 0.0 [expr {$t1 + 0.2e-9}] 23]
    set columns [lrepeat 4 {}]
    foreach t $times {
        set ring [expr {$settle * exp(-$t / 8e-9) * cos(2.0 * $pi * 100e6 * $t)}]
        set drift [expr {0.4 + 2.0 * $settle * $t / $t1}]
        set am [expr {$m * cos($wm*$t + $alpha)}]
        set pm [expr {$beta * sin($wm*$t + $gamma)}]
        set square [expr {$even * cos($wm*$t + $alpha)**2}]
        set k 0
        foreach sign {1 -1} {
            set envelope [expr {$amplitude * (1.0 + $ring) * (1.0 + $sign*$am + $square)}]
            lset columns $k end+1 [expr {$envelope * cos($w*$t + $drift + $sign*$pm)
                + 0.05*$amplitude*cos(2.0*$w*$t)}]
            incr k
        }
        lset columns 2 end+1 [expr {1.2 + $ripple_plus * cos($wm*$t)}]
        lset columns 3 end+1 [expr {1.2 + $ripple_minus * cos($wm*$t)}]
    }
    list [wave_dict {time out_plus out_minus vdd_plus vdd_minus} [list $times {*}$columns]] \
        [meta_dict [list fc $::fc fm $fm t0 $t0 t1 $t1 ripple $ripple]]
}

proc ripple_figures {args} {
    dict create {*}[measure::ripple_bench {*}[ripple_wave {*}$args]]
}

# Count bench: amplitude offset + lsb * count + bend (in LSB) in the last two
# periods of each step, and a wrong amplitude and phase in the first period
proc count_wave {counts bends {lsb 0.02} {offset 0.05}} {
    global w period
    set t0 [expr {1.0e-9}]
    set tstep [expr {3.0 * $period}]
    set nstep [llength $counts]
    set edges [list 0.0]
    for {set k 0} {$k < $nstep} {incr k} {
        lappend edges [expr {$t0 + $k * $tstep}] [expr {$t0 + $k * $tstep + $period}]
    }
    lappend edges [expr {$t0 + $nstep * $tstep}]
    set times {}
    set out {}
    set piece 0
    foreach piece_times [pieces $edges 31] {
        set k [expr {max(0, ($piece - 1) / 2)}]
        set settled [expr {$piece > 0 && $piece % 2 == 0}]
        set amplitude [expr {$offset + $lsb * ([lindex $counts $k] + [lindex $bends $k])}]
        foreach t $piece_times {
            lappend times $t
            if {$settled} {
                lappend out [expr {$amplitude * cos($w * $t - 0.3)}]
            } else {
                lappend out [expr {(1.7 * $amplitude + 0.1) * sin($w * $t)}]
            }
        }
        incr piece
    }
    set meta [list fc $::fc t0 $t0 tstep $tstep nstep $nstep]
    for {set k 0} {$k < $nstep} {incr k} {
        lappend meta count$k [lindex $counts $k]
    }
    list [wave_dict {time out} [list $times $out]] [meta_dict $meta]
}

proc count_figures {counts bends} {
    dict create {*}[measure::count_bench {*}[count_wave $counts $bends]]
}

# Expected INL of a straight amplitude line with bends (in LSB) at some counts,
# from the hat matrix of the line fit: residual = (I - H) bend
proc expected_inl {counts bends} {
    set n [llength $counts]
    set mean [expr {[tcl::mathop::+ {*}$counts] / double($n)}]
    set sxx 0.0
    foreach x $counts {
        set sxx [expr {$sxx + ($x - $mean)**2}]
    }
    set slope 1.0
    foreach x $counts d $bends {
        set slope [expr {$slope + $d * ($x - $mean) / $sxx}]
    }
    set worst 0.0
    foreach xi $counts di $bends {
        set residual $di
        foreach xj $counts dj $bends {
            set residual [expr {$residual - (1.0/$n + ($xi - $mean)*($xj - $mean)/$sxx) * $dj}]
        }
        set worst [expr {max($worst, abs($residual))}]
    }
    expr {$worst / $slope}
}

# Code law written out apart from the one under test: a cells at 0 degrees and b at
# -45, all turned by -45 degrees a sector
proc ideal_code {sector a b} {
    measure::cadd [measure::cpolar $a [expr {-45.0 * $sector}]] \
        [measure::cpolar $b [expr {-45.0 * ($sector + 1)}]]
}

# Function bench: out = Re{gain * (I(code) + error) exp(j w t)} in three windows of
# 12 periods (5 ns), the idle window holding gain * idle only
proc function_wave {gain code1 code2 idle error2} {
    global w
    set times [grid 0.0 32e-9 41]
    set ideal1 [ideal_code {*}$code1]
    set ideal2 [measure::cadd [ideal_code {*}$code2] $error2]
    set out {}
    foreach t $times {
        if {$t < 12.5e-9} {
            set phasor [measure::cmul $gain $idle]
        } elseif {$t < 22.5e-9} {
            set phasor [measure::cmul $gain $ideal1]
        } else {
            set phasor [measure::cmul $gain $ideal2]
        }
        lassign $phasor re im
        lappend out [expr {$re*cos($w*$t) - $im*sin($w*$t) + 0.01}]
    }
    lassign $code1 sector1 counta1 countb1
    lassign $code2 sector2 counta2 countb2
    set meta [list fc $::fc tidle0 5e-9 tidle1 10e-9 tcode1a 15e-9 tcode1b 20e-9 \
        tcode2a 25e-9 tcode2b 30e-9 sector1 $sector1 counta1 $counta1 countb1 $countb1 \
        sector2 $sector2 counta2 $counta2 countb2 $countb2]
    list [wave_dict {time out} [list $times $out]] [meta_dict $meta]
}

proc function_figures {args} {
    dict create {*}[measure::function_bench {*}[function_wave {*}$args]]
}

proc pick {figures args} {
    lmap name $args {dict get $figures $name}
}

# Files and post.tcl

proc write_case {name wave meta} {
    global scratch
    set directory [file join $scratch $name]
    file mkdir $directory
    set channel [open [file join $directory wave.txt] w]
    puts $channel [join [dict get $wave names] " "]
    set columns [dict get $wave columns]
    set rows [llength [lindex $columns 0]]
    for {set i 0} {$i < $rows} {incr i} {
        set row {}
        foreach column $columns {
            lappend row [format %.12e [lindex $column $i]]
        }
        puts $channel " [join $row {  }]"
    }
    close $channel
    set channel [open [file join $directory meta.txt] w]
    foreach {key value} [dict get $meta values] {
        puts $channel [format "%s = %.9e" $key $value]
    }
    close $channel
    return $directory
}

proc edit_file {path from to} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set count [regsub -line -- $from $text $to text]
    if {$count == 0} {
        error "no \"$from\" in $path"
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Runs post.tcl and returns exit status, standard output and standard error
proc run_post {args} {
    global post scratch
    set errors [file join $scratch stderr.txt]
    set status [catch {exec [info nameofexecutable] $post {*}$args 2> $errors} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        if {$code eq ""} {
            set code 1
        }
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set channel [open $errors r]
    set message [read $channel]
    close $channel
    list $code [string trim $output] [string trim $message]
}

proc parse_figures {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {![regexp {^([a-z0-9_]+) = (\S+)$} $line -> name value]} {
            error "bad figure line \"$line\""
        }
        dict set figures $name $value
    }
    return $figures
}

# Phasor

test phasor-1 {cosine on a non-uniform grid gives its amplitude and delay} -body {
    set times [grid 0.0 3e-9 3 0.2e-12 4e-12]
    set values [lmap t $times {expr {0.4 + 0.73*cos($w*($t - 37e-12)) + 0.2*cos(3*$w*$t)}}]
    measure::fundamental $times $values $fc 1e-9 [expr {1e-9 + 4*$period}]
} -match near -result [list 0.73 5e-4 [expr {-37e-12*$fc*360}] 0.02]

test phasor-2 {delay reads as negative phase and lead as positive} -body {
    set times [grid 0.0 2e-9 5]
    set late [lmap t $times {expr {cos($w*($t - 100e-12))}}]
    set early [lmap t $times {expr {cos($w*($t + 100e-12))}}]
    list [lindex [measure::fundamental $times $late $fc 0.5e-9 [expr {0.5e-9 + 2*$period}]] 1] \
        [lindex [measure::fundamental $times $early $fc 0.5e-9 [expr {0.5e-9 + 2*$period}]] 1]
} -match near -result {-86.4 0.02 86.4 0.02}

test phasor-3 {trapezoid wave sampled only at its corners is exact} -body {
    set rise 50e-12
    set times {}
    set values {}
    for {set k 0} {$k < 5} {incr k} {
        set start [expr {$k * $period}]
        lappend times $start [expr {$start + $rise}] [expr {$start + $period/2}] [expr {$start + $period/2 + $rise}]
        lappend values 0.0 1.2 1.2 0.0
    }
    set x [expr {$pi * $rise / $period}]
    set expected [expr {2 * 1.2 / $pi * sin($x) / $x}]
    set phase [expr {-360.0 * ($period/4 + $rise/2) / $period}]
    list [expr {[lindex [measure::fundamental $times $values $fc [expr {$period/3}] [expr {$period/3 + 3*$period}]] 0] / $expected}] \
        [lindex [measure::fundamental $times $values $fc [expr {$period/3}] [expr {$period/3 + 3*$period}]] 1] \
        $phase
} -match near -result [list 1.0 1e-9 -111.6 1e-6 -111.6 1e-9]

test phasor-4 {window must be whole periods} -body {
    set times [grid 0.0 2e-9 5]
    measure::phasor $times $times $fc 0.0 [expr {1.5 * $period}]
} -returnCodes error -match glob -result {*not a whole number*}

test phasor-5 {window starting before the data fails} -body {
    set times [grid 1e-9 3e-9 5]
    measure::phasor $times $times $fc 0.9e-9 [expr {0.9e-9 + $period}]
} -returnCodes error -match glob -result {*outside the data*}

test phasor-6 {window ending 1 ps after the data fails} -body {
    set times [grid 0.0 2e-9 5]
    measure::phasor $times $times $fc [expr {2e-9 + 1e-12 - $period}] [expr {2e-9 + 1e-12}]
} -returnCodes error -match glob -result {*outside the data*}

test phasor-7 {empty window fails} -body {
    set times [grid 0.0 2e-9 5]
    measure::phasor $times $times $fc 1e-9 1e-9
} -returnCodes error -match glob -result {*empty*}

test angle-1 {lag wraps to 0..360 and steps to -180..180} -body {
    list [measure::wrap360 -10] [measure::wrap360 360] [measure::wrap180 190] \
        [measure::wrap180 -180] [measure::wrap180 180] \
        [measure::lag_deg {1 0} [measure::cpolar 1 -30]] [measure::lag_deg {1 0} [measure::cpolar 1 30]]
} -match near -result {350 1e-12 0 1e-12 -170 1e-12 180 1e-12 180 1e-12 30 1e-12 330 1e-12}

# Input files

test wave-1 {columns are found by name, with or without v()} -body {
    set directory [file join $scratch wave1]
    file mkdir $directory
    set channel [open [file join $directory wave.txt] w]
    puts $channel "time v(out) phia"
    puts $channel " 0.000000e+00  1.000000e+00  2.5e-01"
    puts $channel " 1.000000e-12 -1.000000e+00  5.0e-01"
    puts $channel " 1.000000e-12  0.500000e+00  7.5e-01"
    close $channel
    set wave [measure::read_wave [file join $directory wave.txt]]
    list {*}[measure::column $wave out] {*}[measure::column $wave PHIA] {*}[measure::column $wave time]
} -match near -result {1 0 -1 0 0.5 0 0.25 0 0.5 0 0.75 0 0 0 1e-12 0 1e-12 0}

proc bad_wave {name lines} {
    global scratch
    set directory [file join $scratch $name]
    file mkdir $directory
    set channel [open [file join $directory wave.txt] w]
    puts $channel [join $lines \n]
    close $channel
    measure::read_wave [file join $directory wave.txt]
}

test wave-2 {missing column is named} -body {
    set wave [bad_wave wave2 {"time out" "0 1" "1e-12 2"}]
    measure::column $wave phib
} -returnCodes error -match glob -result {*missing column phib*}

test wave-3 {garbled number fails with its line} -body {
    bad_wave wave3 {"time out" "0 1" "1e-12 1.0x" "2e-12 2"}
} -returnCodes error -match glob -result {*line 3: "1.0x" is not a number*}

test wave-4 {nan in the data fails} -body {
    bad_wave wave4 {"time out" "0 1" "1e-12 nan"}
} -returnCodes error -match glob -result {*"nan" is not a number*}

test wave-5 {short row fails} -body {
    bad_wave wave5 {"time out phia" "0 1 2" "1e-12 2"}
} -returnCodes error -match glob -result {*line 3: 2 values for 3 columns*}

test wave-6 {time running backwards fails} -body {
    bad_wave wave6 {"time out" "0 1" "2e-12 2" "1e-12 3"}
} -returnCodes error -match glob -result {*line 4: time runs backwards*}

test wave-7 {overflowing number fails} -body {
    bad_wave wave7 {"time out" "0 1" "1e-12 1e999"}
} -returnCodes error -match glob -result {*column out holds Inf*}

test wave-8 {header must start with time} -body {
    bad_wave wave8 {"out time" "0 1" "1e-12 2"}
} -returnCodes error -match glob -result {*header must start with time*}

test wave-9 {missing file fails} -body {
    measure::read_wave [file join $scratch nowhere wave.txt]
} -returnCodes error -match glob -result {missing file *nowhere/wave.txt}

proc meta_file {name lines} {
    global scratch
    set directory [file join $scratch $name]
    file mkdir $directory
    set channel [open [file join $directory meta.txt] w]
    puts $channel [join $lines \n]
    close $channel
    measure::read_meta [file join $directory meta.txt]
}

test meta-1 {ngspice print lines are read} -body {
    set meta [meta_file meta1 {"fc = 2.400000e+09" "" "nsec = 8.000000e+00"}]
    list [measure::meta_number $meta fc] [measure::meta_integer $meta nsec]
} -match near -result {2.4e9 0 8 0}

test meta-2 {missing key fails} -body {
    measure::meta_number [meta_file meta2 {"fc = 2.4e9"}] tsec
} -returnCodes error -match glob -result {*missing key tsec}

test meta-3 {garbled value fails} -body {
    measure::meta_number [meta_file meta3 {"fc = 2.4GHz"}] fc
} -returnCodes error -match glob -result {*fc: "2.4GHz" is not a finite number}

test meta-4 {line that is not name = value fails} -body {
    meta_file meta4 {"fc = 2.4e9" "fm 20e6"}
} -returnCodes error -match glob -result {*line 2: expected "name = value"*}

test meta-5 {non-integer count fails} -body {
    measure::meta_integer [meta_file meta5 {"count3 = 4.500000e+00"}] count3
} -returnCodes error -match glob -result {*count3: 4.5 is not an integer}

test meta-6 {one key with two values fails} -body {
    meta_file meta6 {"fc = 2.4e9" "fc = 2.5e9"}
} -returnCodes error -match glob -result {*fc is given twice*}

# Phase steps

set clean {0 0 0 0 0 0 0 0}

test phase-1 {ideal phases give 45 degree steps and read as lags} -body {
    set figures [phase_figures $clean $clean]
    pick $figures lag_a_1 lag_a_6 lag_b_0 lag_b_5 step_aa_0 step_bb_7 step_ab_3 step_error_deg
} -match near -result {45 0.01 270 0.01 45 0.01 270 0.01 45 0.01 45 0.01 45 0.01 0 0.01}

test phase-2 {one late phiA gives a long step then a short one} -body {
    set figures [phase_figures {0 0 0 5 0 0 0 0} $clean]
    pick $figures lag_a_3 step_aa_2 step_aa_3 step_ab_3 step_bb_3 step_error_deg
} -match near -result {140 0.01 50 0.01 40 0.01 40 0.01 45 0.01 5 0.01}

test phase-3 {an early phiA in sector 7 wraps around to sector 0} -body {
    set figures [phase_figures {0 0 0 0 0 0 0 -4} $clean]
    pick $figures lag_a_7 step_aa_6 step_aa_7 step_ab_7 step_error_deg
} -match near -result {311 0.01 41 0.01 49 0.01 49 0.01 4 0.01}

test phase-4 {worst step from the A path when A is worse} -body {
    set figures [phase_figures {0 0 0 5 0 0 0 0} {0 0 0 0 0 0 -3 0}]
    pick $figures step_bb_5 step_bb_6 step_ab_6 step_error_deg
} -match near -result {42 0.01 48 0.01 42 0.01 5 0.01}

test phase-5 {worst step from the B path when B is worse} -body {
    set figures [phase_figures {0 0 0 2 0 0 0 0} {0 0 0 0 0 0 -6 0}]
    pick $figures step_aa_2 step_bb_5 step_bb_6 step_error_deg
} -match near -result {47 0.01 39 0.01 51 0.01 6 0.01}

test phase-6 {a constant skew between the paths shows only in the A-to-B steps} -body {
    set figures [phase_figures {3 3 3 3 3 3 3 3} $clean]
    pick $figures step_aa_4 step_bb_4 step_ab_0 step_ab_5 step_error_deg
} -match near -result {45 0.01 45 0.01 42 0.01 42 0.01 3 0.01}

test phase-7 {a stuck phiB fails} -body {
    lassign [phase_wave $clean $clean] wave meta
    set columns [dict get $wave columns]
    lset columns 3 [lrepeat [llength [lindex $columns 0]] 1.2]
    measure::phase_bench [dict set wave columns $columns] $meta
} -returnCodes error -match glob -result {phib has no carrier in sector 0}

test phase-8 {wrong sector count fails} -body {
    lassign [phase_wave $clean $clean] wave meta
    measure::phase_bench $wave [dict set meta values nsec 4]
} -returnCodes error -match glob -result {*nsec is 4*}

# Ripple sidebands

test ripple-1 {AM and PM in phase put the larger sideband above the carrier} -body {
    set figures [ripple_figures 0.02 0.0 0.01 0.0]
    pick $figures sideband_upper_dbc sideband_lower_dbc sideband_dbc carrier_v
} -match near -result [list {*}[join [lmap value [expected_sidebands 0.02 0.0 0.01 0.0] {list $value 0.2}]] \
    [lindex [expected_sidebands 0.02 0.0 0.01 0.0] 0] 0.2 0.9 0.005]

test ripple-2 {PM in antiphase puts the larger sideband below the carrier} -body {
    set figures [ripple_figures 0.02 0.0 0.01 $pi]
    pick $figures sideband_upper_dbc sideband_lower_dbc sideband_dbc
} -match near -result [list {*}[join [lmap value [expected_sidebands 0.02 0.0 0.01 $pi] {list $value 0.2}]] \
    [lindex [expected_sidebands 0.02 0.0 0.01 $pi] 1] 0.2]

test ripple-3 {settling and even-order terms common to both runs cancel} -body {
    set figures [ripple_figures 0.02 0.7 0.01 2.0 settle 0.1 even 0.01]
    pick $figures sideband_upper_dbc sideband_lower_dbc
} -match near -result [join [lmap value [expected_sidebands 0.02 0.7 0.01 2.0] {list $value 0.2}]]

test ripple-4 {half and whole modulation periods agree} -body {
    set half [ripple_figures 0.03 1.2 0.02 -0.5 settle 0.05]
    set whole [ripple_figures 0.03 1.2 0.02 -0.5 settle 0.05 periods 1.0]
    list [expr {[dict get $half sideband_upper_dbc] - [dict get $whole sideband_upper_dbc]}] \
        [expr {[dict get $half sideband_lower_dbc] - [dict get $whole sideband_lower_dbc]}]
} -match near -result {0 0.1 0 0.1}

test ripple-5 {half the modulation reads 6 dB lower} -body {
    set full [ripple_figures 0.02 0.3 0.01 0.9 settle 0.1]
    set half [ripple_figures 0.01 0.3 0.005 0.9 settle 0.1]
    expr {[dict get $half sideband_dbc] - [dict get $full sideband_dbc]}
} -match near -result {-6.02 0.05}

test ripple-6 {no carrier fails} -body {
    ripple_figures 0.02 0.0 0.01 0.0 amplitude 0.0
} -returnCodes error -match glob -result {no carrier*}

test ripple-7 {window of a fraction of a period fails} -body {
    lassign [ripple_wave 0.02 0.0 0.01 0.0] wave meta
    measure::ripple_bench $wave [dict set meta values t1 [expr {[dict get $meta values t1] - $period/2}]]
} -returnCodes error -match glob -result {*not a whole number*}

test ripple-8 {a minus run with the ripple's own sign fails} -body {
    ripple_figures 0.02 0.0 0.01 0.0 ripple_minus 0.025
} -returnCodes error -result {minus run: the VDD pin carries 25.00 mV in phase and 0.00 mV in quadrature, not -25.00 mV in phase}

test ripple-9 {a pair written in swapped order fails} -body {
    ripple_figures 0.02 0.0 0.01 0.0 ripple_plus -0.025 ripple_minus 0.025
} -returnCodes error -result {plus run: the VDD pin carries -25.00 mV in phase and 0.00 mV in quadrature, not 25.00 mV in phase}

test ripple-10 {half the stated ripple on the pin fails} -body {
    ripple_figures 0.02 0.0 0.01 0.0 ripple_plus 0.0125 ripple_minus -0.0125
} -returnCodes error -match glob -result {plus run: the VDD pin carries 12.50 mV in phase*}

test ripple-11 {two runs without ripple that match exactly give no figure} -body {
    ripple_figures 0.0 0.0 0.0 0.0 settle 0.1 ripple 0.0 ripple_plus 0.0 ripple_minus 0.0
} -returnCodes error -match glob -result {sideband ratio 0.0 has no value in dB}

test ripple-12 {runs whose periods do not line up fail} -body {
    measure::pair_response {{1e-9 0.9 0.0} {2e-9 0.9 0.0}} {{1e-9 0.9 0.0} {2.1e-9 0.9 0.0}}
} -returnCodes error -match glob -result {*do not line up}

# Count tracking

set counts {1 6 11 16 21 26 31}

test count-1 {a bend at the middle count gives 6/7 of it} -body {
    set figures [count_figures $counts {0 0 0 0.4 0 0 0}]
    pick $figures amp_0 amp_3 count_6 lsb_v inl_lsb
} -match near -result {0.07 2e-5 0.378 1e-4 31 0 0.02 2e-5 0.342857 1e-3}

test count-2 {straight line gives no INL} -body {
    pick [count_figures $counts {0 0 0 0 0 0 0}] inl_lsb
} -match near -result {0 1e-3}

test count-3 {worst point early and positive} -body {
    set bends {0 0.5 0 0 0 -0.3 0}
    set amplitudes [lmap count $counts bend $bends {expr {0.05 + 0.02 * ($count + $bend)}}]
    list [lindex [measure::inl $counts $amplitudes] 1] [expected_inl $counts $bends]
} -match near -result [list [expected_inl $counts {0 0.5 0 0 0 -0.3 0}] 1e-9 0.3613 1e-3]

test count-4 {worst point late and negative} -body {
    set bends {0 0.3 0 0 0 -0.5 0}
    set amplitudes [lmap count $counts bend $bends {expr {0.05 + 0.02 * ($count + $bend)}}]
    list [lindex [measure::inl $counts $amplitudes] 1] [expected_inl $counts $bends]
} -match near -result [list [expected_inl $counts {0 0.3 0 0 0 -0.5 0}] 1e-9 0.3613 1e-3]

test count-5 {equal amplitudes fail} -body {
    measure::inl {1 2 3} {0.1 0.1 0.1}
} -returnCodes error -match glob -result {amplitude does not change with count}

test count-6 {missing count key fails} -body {
    lassign [count_wave $counts {0 0 0 0 0 0 0}] wave meta
    measure::count_bench $wave [dict set meta values nstep 8]
} -returnCodes error -match glob -result {*missing key count7}

# Whole-circuit function

set gain [measure::cpolar 0.021 -35]

test function-1 {code law in LSB, with b lagging a and clipped} -body {
    concat [measure::code_law 3 31 0] [measure::code_law 0 0 4] [measure::code_law 0 20 20] \
        [measure::code_law 7 0 1]
} -match near -result [list \
    [expr {-31/sqrt(2)}] 1e-9 [expr {-31/sqrt(2)}] 1e-9 \
    [expr {4/sqrt(2)}] 1e-9 [expr {-4/sqrt(2)}] 1e-9 \
    [expr {20 + 11/sqrt(2)}] 1e-9 [expr {-11/sqrt(2)}] 1e-9 \
    1 1e-9 0 1e-9]

test function-2 {exact codes give no error} -body {
    set figures [function_figures $gain {2 20 5} {5 10 15} {0 0} {0 0}]
    pick $figures code_error_lsb error_idle_lsb error_code2_lsb gain_v_per_lsb
} -match near -result {0 1e-3 0 1e-3 0 1e-3 0.021 1e-5}

test function-3 {code 2 error is the worst} -body {
    set figures [function_figures $gain {2 20 5} {5 10 15} [measure::cpolar 0.3 40] [measure::cpolar 0.6 -100]]
    pick $figures code_error_lsb error_idle_lsb error_code2_lsb
} -match near -result {0.6 2e-3 0.3 2e-3 0.6 2e-3}

test function-4 {idle error is the worst} -body {
    set figures [function_figures $gain {6 31 0} {1 3 20} [measure::cpolar 0.8 170] [measure::cpolar 0.5 15]]
    pick $figures code_error_lsb error_idle_lsb error_code2_lsb
} -match near -result {0.8 2e-3 0.8 2e-3 0.5 2e-3}

test function-5 {first code without cells fails} -body {
    function_figures $gain {2 0 0} {5 10 15} {0 0} {0 0}
} -returnCodes error -match glob -result {*switches no cell*}

test function-6 {sector outside 0..7 fails} -body {
    lassign [function_wave $gain {2 20 5} {5 10 15} {0 0} {0 0}] wave meta
    measure::function_bench $wave [dict set meta values sector2 8]
} -returnCodes error -match glob -result {code s8a10b15 is outside the array}

test function-7 {the bench's codes, s0a31b0 then s3a10b9, read a known error} -body {
    set figures [function_figures $gain {0 31 0} {3 10 9} {0 0} [measure::cpolar 0.7 60]]
    concat [measure::code_law 3 10 9] [pick $figures code_error_lsb error_idle_lsb error_code2_lsb]
} -match near -result [list \
    [expr {-10/sqrt(2) - 9}] 1e-9 [expr {-10/sqrt(2)}] 1e-9 0.7 2e-3 0 1e-3 0.7 2e-3]

test function-8 {a second code without idle cells fails, clipped or not} -body {
    lmap code {{3 10 25} {3 10 21}} {
        catch {function_figures $gain {0 31 0} $code {0 0} {0 0}} message
        set message
    }
} -result {{the second code leaves no cell idle} {the second code leaves no cell idle}}

test figures-1 {a figure that is not finite fails} -body {
    measure::check_figures {inl_lsb 0.2 lsb_v Inf}
} -returnCodes error -result {lsb_v is not a finite number (Inf)}

# post.tcl end to end

set phase_case [write_case phase {*}[phase_wave {0 0 0 5 0 0 0 0} {0 0 0 0 0 0 -3 0}]]
set ripple_case [write_case ripple {*}[ripple_wave 0.02 0.0 0.01 $pi]]
set count_case [write_case count {*}[count_wave $counts {0 0 0 0.4 0 0 0}]]
set function_case [write_case function {*}[function_wave $gain {2 20 5} {5 10 15} \
    [measure::cpolar 0.3 40] [measure::cpolar 0.6 -100]]]

test post-1 {phase figures from files} -body {
    lassign [run_post phase $phase_case] code output message
    set figures [parse_figures $output]
    list $code [dict size $figures] {*}[pick $figures step_aa_2 step_bb_6 step_ab_6 step_error_deg]
} -match near -result {0 0 41 0 50 0.02 48 0.02 42 0.02 5 0.02}

test post-2 {ripple figures from files} -body {
    lassign [run_post ripple $ripple_case] code output message
    set figures [parse_figures $output]
    list $code {*}[pick $figures sideband_upper_dbc sideband_lower_dbc sideband_dbc carrier_v]
} -match near -result [list 0 0 {*}[join [lmap value [expected_sidebands 0.02 0.0 0.01 $pi] {list $value 0.2}]] \
    [lindex [expected_sidebands 0.02 0.0 0.01 $pi] 1] 0.2 0.9 0.005]

test post-3 {count figures from files} -body {
    lassign [run_post count $count_case] code output message
    set figures [parse_figures $output]
    list $code [dict size $figures] {*}[pick $figures amp_3 count_3 lsb_v inl_lsb]
} -match near -result {0 0 16 0 0.378 1e-4 16 0 0.02 2e-5 0.342857 1e-3}

test post-4 {function figures from files} -body {
    lassign [run_post function $function_case] code output message
    set figures [parse_figures $output]
    list $code {*}[pick $figures code_error_lsb error_idle_lsb error_code2_lsb gain_v_per_lsb]
} -match near -result {0 0 0.6 2e-3 0.3 2e-3 0.6 2e-3 0.021 1e-5}

test post-5 {folder defaults to SIGNOFF_DIR} -body {
    set env(SIGNOFF_DIR) $count_case
    lassign [run_post count] code output message
    unset env(SIGNOFF_DIR)
    list $code [dict get [parse_figures $output] inl_lsb]
} -match near -result {0 0 0.342857 1e-3}

# Every failure must exit non-zero, say why on stderr and print no figure
proc post_failure {bench directory} {
    lassign [run_post $bench $directory] code output message
    list [expr {$code != 0}] [expr {$output eq ""}] $message
}

proc broken_case {name source} {
    global scratch
    set directory [file join $scratch $name]
    file delete -force $directory
    file copy $source $directory
    return $directory
}

test post-fail-1 {missing wave.txt} -body {
    set directory [broken_case nowave $phase_case]
    file delete [file join $directory wave.txt]
    post_failure phase $directory
} -match glob -result {1 1 {*missing file *wave.txt}}

test post-fail-2 {missing meta.txt} -body {
    set directory [broken_case nometa $count_case]
    file delete [file join $directory meta.txt]
    post_failure count $directory
} -match glob -result {1 1 {*missing file *meta.txt}}

test post-fail-3 {missing column} -body {
    set directory [broken_case nocolumn $ripple_case]
    edit_file [file join $directory wave.txt] {^(time out_plus out_minus vdd_plus) vdd_minus$} {\1 vdd_src}
    post_failure ripple $directory
} -match glob -result {1 1 {*missing column vdd_minus*}}

test post-fail-4 {missing meta key} -body {
    set directory [broken_case nokey $phase_case]
    edit_file [file join $directory meta.txt] {^tsec = .*$} {}
    post_failure phase $directory
} -match glob -result {1 1 {*missing key tsec}}

test post-fail-5 {garbled number in the data} -body {
    set directory [broken_case garbled $function_case]
    edit_file [file join $directory wave.txt] {^( \S+  )\S+$} {\1-1.2e-O2}
    post_failure function $directory
} -match glob -result {1 1 {*line 2: "-1.2e-O2" is not a number}}

test post-fail-6 {window outside the data} -body {
    set directory [broken_case late $count_case]
    edit_file [file join $directory meta.txt] {^t0 = .*$} {t0 = 5.000000e-09}
    post_failure count $directory
} -match glob -result {1 1 {*outside the data*}}

test post-fail-7 {garbled meta value} -body {
    set directory [broken_case badmeta $ripple_case]
    edit_file [file join $directory meta.txt] {^fm = .*$} {fm = 20MEG}
    post_failure ripple $directory
} -match glob -result {1 1 {*fm: "20MEG" is not a finite number}}

test post-fail-8 {result that is not finite} -body {
    set directory [write_case silent {*}[ripple_wave 0.02 0.0 0.01 0.0 amplitude 0.0]]
    post_failure ripple $directory
} -match glob -result {1 1 {*no carrier*}}

test post-fail-9 {unknown bench} -body {
    post_failure noise $phase_case
} -match glob -result {1 1 {*unknown bench "noise"*}}

test post-fail-10 {no folder and no SIGNOFF_DIR} -body {
    unset -nocomplain env(SIGNOFF_DIR)
    lassign [run_post phase] code output message
    list [expr {$code != 0}] $output $message
} -match glob -result {1 {} {*SIGNOFF_DIR is not set*}}

file delete -force $scratch
cleanupTests
