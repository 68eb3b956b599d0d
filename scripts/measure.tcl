# Carrier phasor measurements for the Pawcap testbenches

package require Tcl 8.6
package provide measure 1.0

namespace eval measure {
    variable pi [expr {acos(-1.0)}]
    variable cells 31
    variable sectors 8

    # Decimal numbers only, because Tcl reads 010 as octal and accepts nan and 0x10
    variable number_pattern {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
}

# Numbers

proc measure::is_finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[catch {expr {abs($value) <= 1.7976931348623157e308}} finite]} {
        return 0
    }
    return $finite
}

proc measure::parse_number {text what} {
    variable number_pattern
    if {![regexp $number_pattern $text] || [scan $text %g value] != 1
            || ![is_finite $value]} {
        error "$what: \"$text\" is not a finite number"
    }
    return $value
}

proc measure::round_integer {value what} {
    set nearest [expr {round($value)}]
    if {abs($value - $nearest) > 1e-6} {
        error "$what: $value is not an integer"
    }
    return $nearest
}

# Complex arithmetic on {re im} pairs

proc measure::cadd {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar + $br}] [expr {$ai + $bi}]
}

proc measure::csub {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar - $br}] [expr {$ai - $bi}]
}

proc measure::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}

proc measure::cconj {a} {
    lassign $a ar ai
    list $ar [expr {-$ai}]
}

proc measure::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br*$br + $bi*$bi}]
    if {$norm == 0.0} {
        error "division by a zero phasor"
    }
    list [expr {($ar*$br + $ai*$bi) / $norm}] [expr {($ai*$br - $ar*$bi) / $norm}]
}

proc measure::cscale {a factor} {
    lassign $a ar ai
    list [expr {$ar * $factor}] [expr {$ai * $factor}]
}

proc measure::cabs {a} {
    lassign $a ar ai
    expr {hypot($ar, $ai)}
}

proc measure::cdeg {a} {
    variable pi
    lassign $a ar ai
    expr {atan2($ai, $ar) * 180.0 / $pi}
}

proc measure::cpolar {amplitude degrees} {
    variable pi
    set angle [expr {$degrees * $pi / 180.0}]
    list [expr {$amplitude * cos($angle)}] [expr {$amplitude * sin($angle)}]
}

# Angles

proc measure::wrap360 {degrees} {
    set wrapped [expr {fmod($degrees, 360.0)}]
    if {$wrapped < 0.0} {
        set wrapped [expr {$wrapped + 360.0}]
    }
    if {$wrapped >= 360.0} {
        set wrapped 0.0
    }
    return $wrapped
}

proc measure::wrap180 {degrees} {
    set wrapped [wrap360 $degrees]
    if {$wrapped > 180.0} {
        set wrapped [expr {$wrapped - 360.0}]
    }
    return $wrapped
}

# Delay of signal behind reference, in degrees of lag from 0 to 360
proc measure::lag_deg {reference signal} {
    wrap360 [expr {[cdeg $reference] - [cdeg $signal]}]
}

# Input files

proc measure::read_text {path} {
    if {![file isfile $path]} {
        error "missing file $path"
    }
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

proc measure::read_meta {path} {
    set values [dict create]
    set line_number 0
    foreach line [split [read_text $path] \n] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            error "$path line $line_number: expected \"name = value\", got \"[string trim $line]\""
        }
        set name [string tolower $name]
        if {[dict exists $values $name] && [dict get $values $name] ne $value} {
            error "$path: $name is given twice with different values"
        }
        dict set values $name $value
    }
    dict create path $path values $values
}

proc measure::meta_number {meta name} {
    set path [dict get $meta path]
    if {![dict exists $meta values $name]} {
        error "$path: missing key $name"
    }
    parse_number [dict get $meta values $name] "$path: $name"
}

proc measure::meta_integer {meta name} {
    round_integer [meta_number $meta $name] "[dict get $meta path]: $name"
}

proc measure::meta_positive {meta name} {
    set value [meta_number $meta $name]
    if {$value <= 0.0} {
        error "[dict get $meta path]: $name must be positive, got $value"
    }
    return $value
}

proc measure::read_wave {path} {
    variable number_pattern
    set lines [split [string trim [read_text $path]] \n]
    set names [regexp -all -inline {\S+} [string tolower [lindex $lines 0]]]
    if {[lindex $names 0] ne "time"} {
        error "$path: the header must start with time, got \"[lindex $lines 0]\""
    }
    set width [llength $names]
    if {[llength $lines] < 3} {
        error "$path: fewer than two rows of data"
    }

    # Whole rows are checked with one pattern and read with one scan, for speed
    set token [string range $number_pattern 1 end-1]
    set row_pattern "^\\s*${token}(?:\\s+${token}){[expr {$width - 1}]}\\s*\$"
    set row_format [string repeat "%g " $width]
    for {set index 0} {$index < $width} {incr index} {
        set column($index) {}
    }
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        if {![regexp $row_pattern $line]} {
            error [row_problem $path $line_number $line $width]
        }
        set index 0
        foreach value [scan $line $row_format] {
            lappend column($index) $value
            incr index
        }
    }

    set columns {}
    for {set index 0} {$index < $width} {incr index} {
        set sorted [lsort -real $column($index)]
        foreach value [list [lindex $sorted 0] [lindex $sorted end]] {
            if {![is_finite $value]} {
                error "$path: column [lindex $names $index] holds $value"
            }
        }
        lappend columns $column($index)
    }

    set previous -Inf
    set line_number 1
    foreach t $column(0) {
        incr line_number
        if {$t < $previous} {
            error "$path line $line_number: time runs backwards"
        }
        set previous $t
    }
    if {[lindex $column(0) end] <= [lindex $column(0) 0]} {
        error "$path: the time column spans no time"
    }
    dict create path $path names $names columns $columns
}

proc measure::row_problem {path line_number line width} {
    variable number_pattern
    set tokens [regexp -all -inline {\S+} $line]
    if {[llength $tokens] != $width} {
        return "$path line $line_number: [llength $tokens] values for $width columns"
    }
    foreach token $tokens {
        if {![regexp $number_pattern $token]} {
            return "$path line $line_number: \"$token\" is not a number"
        }
    }
    return "$path line $line_number: cannot read \"$line\""
}

# Node voltages may be written as v(out) or out, so both are accepted
proc measure::column {wave name} {
    set names [dict get $wave names]
    set name [string tolower $name]
    set index [lsearch -exact $names $name]
    if {$index < 0} {
        set index [lsearch -exact $names "v($name)"]
    }
    if {$index < 0} {
        error "[dict get $wave path]: missing column $name (have [join $names {, }])"
    }
    lindex [dict get $wave columns] $index
}

# Carrier phasor

# Weights of both segment ends for a linear piece times exp(j phi x) over x in 0..1
proc measure::segment_weights {phi} {
    set c [expr {cos($phi)}]
    set s [expr {sin($phi)}]
    set p2 [expr {$phi * $phi}]
    list [expr {(1.0 - $c) / $p2}] [expr {($phi - $s) / $p2}] \
        [expr {($phi*$s + $c - 1.0) / $p2}] [expr {($s - $phi*$c) / $p2}]
}

proc measure::interpolate {times values index t} {
    set ta [lindex $times $index]
    set va [lindex $values $index]
    if {$t == $ta || $index + 1 >= [llength $times]} {
        return $va
    }
    set tb [lindex $times $index+1]
    set vb [lindex $values $index+1]
    expr {$va + ($vb - $va) * ($t - $ta) / ($tb - $ta)}
}

# X = (2/T) * integral of v exp(-j w t) over [t0, t1], so that v = Re{X exp(j w t)}.
# The samples are joined by straight lines and each piece is integrated exactly,
# because ngspice takes long steps on flat stretches and a plain trapezoid on
# v exp(-j w t) would then lose several percent of the fundamental.
proc measure::phasor {times values fc t0 t1} {
    variable pi
    if {[llength $times] != [llength $values]} {
        error "time and value lists differ in length"
    }
    if {!($fc > 0.0)} {
        error "carrier frequency $fc is not positive"
    }
    if {!($t1 > $t0)} {
        error "window \[$t0, $t1\] is empty"
    }
    set periods [expr {($t1 - $t0) * $fc}]
    if {round($periods) < 1 || abs($periods - round($periods)) > 1e-3} {
        error "window \[$t0, $t1\] holds [format %.4f $periods] carrier periods, not a whole number"
    }

    # Time stamps are printed with few digits, so a window may end a rounding step past the data
    set first [lindex $times 0]
    set last [lindex $times end]
    set slack [expr {1e-6 * max(abs($t0), abs($t1))}]
    if {$t0 < $first - $slack || $t1 > $last + $slack} {
        error "window \[$t0, $t1\] lies outside the data (time $first to $last)"
    }
    set start [expr {max($t0, $first)}]
    set stop [expr {min($t1, $last)}]

    set index [lsearch -sorted -real -bisect $times $start]
    set ta $start
    set va [interpolate $times $values $index $start]

    # A step at either end of the window belongs outside it. Where a time stamp is
    # repeated, the window starts on its last value and stops on its first.
    set stop_index [lsearch -sorted -real -bisect $times $stop]
    while {$stop_index > 0 && [lindex $times $stop_index-1] == $stop} {
        incr stop_index -1
    }
    set vstop [interpolate $times $values $stop_index $stop]

    set w [expr {2.0 * $pi * $fc}]
    set sum_re 0.0
    set sum_im 0.0
    set count [llength $times]
    for {set j [expr {$index + 1}]} {$ta < $stop} {incr j} {
        if {$j < $count && [lindex $times $j] < $stop} {
            set tb [lindex $times $j]
            set vb [lindex $values $j]
        } else {
            set tb $stop
            set vb $vstop
        }
        set h [expr {$tb - $ta}]
        if {$h > 0.0} {
            lassign [segment_weights [expr {-$w * $h}]] ga_re ga_im gb_re gb_im
            set p [expr {$va*$ga_re + $vb*$gb_re}]
            set q [expr {$va*$ga_im + $vb*$gb_im}]
            set c [expr {cos($w * $ta)}]
            set s [expr {sin($w * $ta)}]
            set sum_re [expr {$sum_re + $h * ($p*$c + $q*$s)}]
            set sum_im [expr {$sum_im + $h * ($q*$c - $p*$s)}]
        }
        set ta $tb
        set va $vb
    }

    set scale [expr {2.0 / ($t1 - $t0)}]
    list [expr {$sum_re * $scale}] [expr {$sum_im * $scale}]
}

# Amplitude and phase in degrees of the fundamental
proc measure::fundamental {times values fc t0 t1} {
    set x [phasor $times $values $fc $t0 $t1]
    list [cabs $x] [cdeg $x]
}

proc measure::swing {times values t0 t1} {
    set first [lsearch -sorted -real -bisect $times $t0]
    set last [lsearch -sorted -real -bisect $times $t1]
    set window [lrange $values [expr {max($first, 0)}] $last]
    set sorted [lsort -real $window]
    expr {[lindex $sorted end] - [lindex $sorted 0]}
}

# Least squares

# Complex least squares by modified Gram-Schmidt, columns given as lists of {re im}
proc measure::least_squares {columns target} {
    set q {}
    set r [dict create]
    set count [llength $columns]
    for {set k 0} {$k < $count} {incr k} {
        set v [lindex $columns $k]
        set original [vector_norm $v]
        for {set i 0} {$i < $k} {incr i} {
            set coefficient [inner [lindex $q $i] $v]
            dict set r $i,$k $coefficient
            set v [vector_axpy $v [lindex $q $i] $coefficient]
        }
        set norm [vector_norm $v]
        if {!($original > 0.0) || $norm < 1e-9 * $original} {
            error "least-squares fit is singular (column $k)"
        }
        dict set r $k,$k [list $norm 0.0]
        lappend q [vector_scale $v [expr {1.0 / $norm}]]
    }

    set solution [lrepeat $count {0.0 0.0}]
    for {set k [expr {$count - 1}]} {$k >= 0} {incr k -1} {
        set sum [inner [lindex $q $k] $target]
        for {set i [expr {$k + 1}]} {$i < $count} {incr i} {
            set sum [csub $sum [cmul [dict get $r $k,$i] [lindex $solution $i]]]
        }
        lset solution $k [cdiv $sum [dict get $r $k,$k]]
    }
    return $solution
}

# Sum of conj(a) * b
proc measure::inner {a b} {
    set re 0.0
    set im 0.0
    foreach x $a y $b {
        lassign $x ar ai
        lassign $y br bi
        set re [expr {$re + $ar*$br + $ai*$bi}]
        set im [expr {$im + $ar*$bi - $ai*$br}]
    }
    list $re $im
}

proc measure::vector_norm {a} {
    set sum 0.0
    foreach x $a {
        lassign $x re im
        set sum [expr {$sum + $re*$re + $im*$im}]
    }
    expr {sqrt($sum)}
}

# a - coefficient * b
proc measure::vector_axpy {a b coefficient} {
    set result {}
    foreach x $a y $b {
        lappend result [csub $x [cmul $coefficient $y]]
    }
    return $result
}

proc measure::vector_scale {a factor} {
    set result {}
    foreach x $a {
        lappend result [cscale $x $factor]
    }
    return $result
}

# Straight line through points, returns offset and slope
proc measure::line_fit {xs ys} {
    set n [llength $xs]
    if {$n < 2 || $n != [llength $ys]} {
        error "line fit needs two or more points"
    }
    set xmean [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
    set ymean [expr {[tcl::mathop::+ {*}$ys] / double($n)}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $xmean)**2}]
        set sxy [expr {$sxy + ($x - $xmean) * ($y - $ymean)}]
    }
    if {$sxx == 0.0} {
        error "line fit needs two or more different abscissae"
    }
    set slope [expr {$sxy / $sxx}]
    list [expr {$ymean - $slope * $xmean}] $slope
}

# Phase steps

# Lags of phiA and phiB against ph0 per sector, from the last carrier period of each sector
proc measure::sector_lags {wave fc t0 tsec nsec} {
    set period [expr {1.0 / $fc}]
    if {$tsec < $period} {
        error "sector time $tsec is shorter than a carrier period"
    }
    set times [column $wave time]
    set reference [column $wave ph0]
    set signals [dict create phia [column $wave phia] phib [column $wave phib]]

    set lags [dict create phia {} phib {}]
    for {set k 0} {$k < $nsec} {incr k} {
        set stop [expr {$t0 + ($k + 1) * $tsec}]
        set start [expr {$stop - $period}]
        set x0 [carrier $times $reference ph0 $fc $start $stop $k]
        foreach name {phia phib} {
            set x [carrier $times [dict get $signals $name] $name $fc $start $stop $k]
            dict lappend lags $name [lag_deg $x0 $x]
        }
    }
    return $lags
}

# A phase read from a stuck or divided clock means nothing, so the fundamental
# must carry at least a quarter of the half swing (a square wave carries 1.27).
proc measure::carrier {times values name fc start stop sector} {
    set x [phasor $times $values $fc $start $stop]
    set half [expr {[swing $times $values $start $stop] / 2.0}]
    if {!($half > 0.0) || [cabs $x] < 0.25 * $half} {
        error "$name has no carrier in sector $sector"
    }
    return $x
}

# Steps aa, bb and ab in degrees, and the largest error against 360/n
proc measure::phase_steps {lags_a lags_b} {
    set n [llength $lags_a]
    if {$n < 2 || [llength $lags_b] != $n} {
        error "phase steps need the same number of sectors on both paths"
    }
    set ideal [expr {360.0 / $n}]
    set steps [dict create aa {} bb {} ab {}]
    set worst 0.0
    for {set k 0} {$k < $n} {incr k} {
        set next [expr {($k + 1) % $n}]
        dict lappend steps aa [wrap180 [expr {[lindex $lags_a $next] - [lindex $lags_a $k]}]]
        dict lappend steps bb [wrap180 [expr {[lindex $lags_b $next] - [lindex $lags_b $k]}]]
        dict lappend steps ab [wrap180 [expr {[lindex $lags_b $k] - [lindex $lags_a $k]}]]
    }
    foreach kind {aa bb ab} {
        foreach step [dict get $steps $kind] {
            set worst [expr {max($worst, abs($step - $ideal))}]
        }
    }
    dict set steps error $worst
}

proc measure::phase_bench {wave meta} {
    variable sectors
    set fc [meta_positive $meta fc]
    set t0 [meta_number $meta t0]
    set tsec [meta_positive $meta tsec]
    set nsec [meta_integer $meta nsec]
    if {$nsec != $sectors} {
        error "nsec is $nsec, the phase bench needs $sectors sectors"
    }

    set lags [sector_lags $wave $fc $t0 $tsec $nsec]
    set steps [phase_steps [dict get $lags phia] [dict get $lags phib]]

    set figures {}
    for {set k 0} {$k < $nsec} {incr k} {
        lappend figures lag_a_$k [lindex [dict get $lags phia] $k]
        lappend figures lag_b_$k [lindex [dict get $lags phib] $k]
    }
    foreach kind {aa bb ab} {
        for {set k 0} {$k < $nsec} {incr k} {
            lappend figures step_${kind}_$k [lindex [dict get $steps $kind] $k]
        }
    }
    lappend figures step_error_deg [dict get $steps error]
}

# Supply ripple sidebands

# Real least squares through the complex solver
proc measure::real_least_squares {columns target} {
    set complex_columns {}
    foreach column $columns {
        set values {}
        foreach value $column {
            lappend values [list $value 0.0]
        }
        lappend complex_columns $values
    }
    set complex_target {}
    foreach value $target {
        lappend complex_target [list $value 0.0]
    }
    set solution {}
    foreach value [least_squares $complex_columns $complex_target] {
        lappend solution [lindex $value 0]
    }
    return $solution
}

# Phasor X of the fm term in values = c + Re{X exp(j wm t)}, fitted at the given times
proc measure::modulation_fit {times values fm} {
    variable pi
    set wm [expr {2.0 * $pi * $fm}]
    set columns [lrepeat 3 {}]
    foreach t $times {
        lset columns 0 end+1 1.0
        lset columns 1 end+1 [expr {cos($wm * $t)}]
        lset columns 2 end+1 [expr {sin($wm * $t)}]
    }
    lassign [real_least_squares $columns $values] offset cosine sine
    list $cosine [expr {-$sine}]
}

# The plus run must carry ripple * cos(wm t) on the VDD pin and the minus run its
# negative. Both are checked, because a pair with equal signs cancels the ripple
# as well and would read as a clean supply.
proc measure::check_ripple {times values centres fm ripple what} {
    set samples {}
    foreach t $centres {
        set index [lsearch -sorted -real -bisect $times $t]
        lappend samples [interpolate $times $values [expr {max($index, 0)}] $t]
    }
    set measured [modulation_fit $centres $samples $fm]
    set expected [list $ripple 0.0]
    if {[cabs [csub $measured $expected]] > 0.02 * abs($ripple) + 1e-4} {
        lassign $measured cosine sine
        set millivolts [lmap value [list $cosine [expr {-$sine}] $ripple] {expr {round($value * 1e5) / 100.0 + 0.0}}]
        error [format "%s: the VDD pin carries %.2f mV in phase and %.2f mV in quadrature, not %.2f mV in phase" \
            $what {*}$millivolts]
    }
}

# Phasor of each carrier period in the window, as {centre re im}
proc measure::envelope {times values fc t0 t1} {
    set period [expr {1.0 / $fc}]
    set count [expr {round(($t1 - $t0) * $fc)}]
    if {abs(($t1 - $t0) * $fc - $count) > 1e-3} {
        error "window \[$t0, $t1\] is not a whole number of carrier periods"
    }
    set points {}
    for {set i 0} {$i < $count} {incr i} {
        set start [expr {$t0 + $i * $period}]
        set x [phasor $times $values $fc $start [expr {$start + $period}]]
        lappend points [list [expr {$start + 0.5 * $period}] {*}$x]
    }
    return $points
}

# Half the log of the ratio of the two runs' period phasors, as {centre amplitude
# phase}, with the phase in radians. Whatever scales or turns both runs alike (the
# package and decoupling settling) drops out, and so does every even-order term of
# the ripple. What is left is the relative AM and the PM that the ripple causes.
proc measure::pair_response {plus minus} {
    if {[llength $plus] != [llength $minus]} {
        error "the two runs give [llength $plus] and [llength $minus] carrier periods"
    }
    set points {}
    foreach p $plus m $minus {
        set t [lindex $p 0]
        if {$t != [lindex $m 0]} {
            error "the two runs' carrier periods do not line up"
        }
        set a [lrange $p 1 2]
        set b [lrange $m 1 2]
        if {[cabs $a] == 0.0 || [cabs $b] == 0.0} {
            error [format "no carrier in the period at %.4g s" $t]
        }
        set ratio [cdiv $a $b]
        if {abs([cdeg $ratio]) > 90.0} {
            error [format "the two runs' carriers differ by more than 90 degrees at %.4g s" $t]
        }
        lappend points [list $t [expr {0.5 * log([cabs $ratio])}] \
            [expr {0.5 * atan2([lindex $ratio 1], [lindex $ratio 0])}]]
    }
    return $points
}

# Each period phasor also carries conj(E) exp(-2j w t), which puts fm/2fc of each
# sideband onto the other one. That moves a sideband by at most 0.1 dB while the
# other is less than 10 dB above it, so it is left in.
proc measure::sideband_fit {points fc fm} {
    set count [llength $points]
    if {$count < 8} {
        error "sideband fit needs 8 or more carrier periods, got $count"
    }
    if {!($fm > 0.0 && $fm < $fc / 4.0)} {
        error "modulation frequency $fm must lie between 0 and fc/4"
    }
    set times {}
    set amplitude {}
    set phase {}
    foreach point $points {
        lassign $point t a p
        lappend times $t
        lappend amplitude $a
        lappend phase $p
    }
    set am [modulation_fit $times $amplitude $fm]
    set pm [modulation_fit $times $phase $fm]
    set j {0.0 1.0}
    dict create \
        upper [cabs [cscale [cadd $am [cmul $j $pm]] 0.5]] \
        lower [cabs [cscale [cadd [cconj $am] [cmul $j [cconj $pm]]] 0.5]]
}

proc measure::dbc {ratio} {
    if {!($ratio > 0.0)} {
        error "sideband ratio $ratio has no value in dB"
    }
    expr {20.0 * log10($ratio)}
}

proc measure::ripple_bench {wave meta} {
    set fc [meta_positive $meta fc]
    set fm [meta_positive $meta fm]
    set t0 [meta_number $meta t0]
    set t1 [meta_number $meta t1]
    set ripple [meta_number $meta ripple]

    set times [column $wave time]
    set plus [envelope $times [column $wave out_plus] $fc $t0 $t1]
    set minus [envelope $times [column $wave out_minus] $fc $t0 $t1]
    set centres [lmap point $plus {lindex $point 0}]
    check_ripple $times [column $wave vdd_plus] $centres $fm $ripple "plus run"
    check_ripple $times [column $wave vdd_minus] $centres $fm [expr {-$ripple}] "minus run"

    set fit [sideband_fit [pair_response $plus $minus] $fc $fm]
    set sum {0.0 0.0}
    foreach p $plus m $minus {
        set sum [cadd $sum [cadd [lrange $p 1 2] [lrange $m 1 2]]]
    }
    set carrier [expr {[cabs $sum] / (2.0 * [llength $plus])}]
    set upper [dbc [dict get $fit upper]]
    set lower [dbc [dict get $fit lower]]
    list sideband_upper_dbc $upper sideband_lower_dbc $lower \
        sideband_dbc [expr {max($upper, $lower)}] carrier_v $carrier
}

# Amplitude against unary count

# Returns the slope per count and the largest deviation from the line in counts
proc measure::inl {counts amplitudes} {
    lassign [line_fit $counts $amplitudes] offset slope
    if {$slope == 0.0} {
        error "amplitude does not change with count"
    }
    set worst 0.0
    foreach count $counts amplitude $amplitudes {
        set deviation [expr {abs(($amplitude - $offset - $slope * $count) / $slope)}]
        set worst [expr {max($worst, $deviation)}]
    }
    list $slope $worst
}

proc measure::count_bench {wave meta} {
    set fc [meta_positive $meta fc]
    set t0 [meta_number $meta t0]
    set tstep [meta_positive $meta tstep]
    set nstep [meta_integer $meta nstep]
    if {$nstep < 3} {
        error "nstep is $nstep, a linearity figure needs 3 or more steps"
    }
    if {$tstep < 2.0 / $fc} {
        error "step time $tstep is shorter than two carrier periods"
    }

    set times [column $wave time]
    set out [column $wave out]
    set counts {}
    set amplitudes {}
    for {set k 0} {$k < $nstep} {incr k} {
        lappend counts [meta_integer $meta count$k]
        set stop [expr {$t0 + ($k + 1) * $tstep}]
        lappend amplitudes [cabs [phasor $times $out $fc [expr {$stop - 2.0 / $fc}] $stop]]
    }
    lassign [inl $counts $amplitudes] slope worst

    set figures {}
    for {set k 0} {$k < $nstep} {incr k} {
        lappend figures amp_$k [lindex $amplitudes $k] count_$k [lindex $counts $k]
    }
    lappend figures lsb_v $slope inl_lsb $worst
}

# Whole-circuit function

# Ideal output of a code in LSB, with b clipped to the cells left after a as the decoder does
proc measure::code_law {sector a b} {
    variable pi
    variable cells
    variable sectors
    if {$sector < 0 || $sector >= $sectors || $a < 0 || $a > $cells || $b < 0} {
        error "code s${sector}a${a}b$b is outside the array"
    }
    set b [expr {min($b, $cells - $a)}]
    set angle [expr {-$pi / 4.0}]
    set cells_sum [list [expr {$a + $b * cos($angle)}] [expr {$b * sin($angle)}]]
    set rotation [expr {-$pi * $sector / 4.0}]
    cmul $cells_sum [list [expr {cos($rotation)}] [expr {sin($rotation)}]]
}

proc measure::function_bench {wave meta} {
    set fc [meta_positive $meta fc]
    set times [column $wave time]
    set out [column $wave out]

    foreach {name first last} {idle tidle0 tidle1 code1 tcode1a tcode1b code2 tcode2a tcode2b} {
        set measured($name) [phasor $times $out $fc \
            [meta_number $meta $first] [meta_number $meta $last]]
    }
    variable cells
    foreach code {1 2} {
        set ideal($code) [code_law [meta_integer $meta sector$code] \
            [meta_integer $meta counta$code] [meta_integer $meta countb$code]]
    }
    # the second code must leave cells idle, or no idle cell is seen to hold
    if {[meta_integer $meta counta2] + [meta_integer $meta countb2] >= $cells} {
        error "the second code leaves no cell idle"
    }
    if {[cabs $ideal(1)] == 0.0} {
        error "the first code switches no cell, so it sets no gain"
    }
    set gain [cdiv $measured(code1) $ideal(1)]
    if {[cabs $gain] == 0.0} {
        error "no output at the first code"
    }

    set idle [cabs [cdiv $measured(idle) $gain]]
    set code2 [cabs [csub [cdiv $measured(code2) $gain] $ideal(2)]]
    list code_error_lsb [expr {max($idle, $code2)}] error_idle_lsb $idle \
        error_code2_lsb $code2 gain_v_per_lsb [cabs $gain]
}

# Bench entry

# Figures of a bench as a list of name and value
proc measure::bench {name directory} {
    set benches {phase phase_bench ripple ripple_bench count count_bench function function_bench}
    if {![dict exists $benches $name]} {
        error "unknown bench \"$name\" (use [join [dict keys $benches] {, }])"
    }
    set meta [read_meta [file join $directory meta.txt]]
    set wave [read_wave [file join $directory wave.txt]]
    check_figures [[dict get $benches $name] $wave $meta]
}

proc measure::check_figures {figures} {
    foreach {figure value} $figures {
        if {![is_finite $value]} {
            error "$figure is not a finite number ($value)"
        }
    }
    return $figures
}

proc measure::format_figures {figures} {
    set lines {}
    foreach {figure value} $figures {
        lappend lines [format "%s = %.6g" $figure $value]
    }
    join $lines \n
}
