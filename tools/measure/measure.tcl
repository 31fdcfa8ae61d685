# Frequency, harmonic and band measures on ngspice waveforms

package require Tcl 8.6
package provide dartune::measure 1.0

namespace eval ::dartune::measure {
    namespace export read_wave window frequency harmonics coverage cal_error \
        suppression_db smallest yield_of
    variable pi [expr {acos(-1.0)}]
}

# Waveform files
# A wave is a dict with keys t and v, two lists of equal length. ngspice's
# wrdata writes "time value" pairs per saved vector; column picks the pair.
proc ::dartune::measure::read_wave {path {column 0}} {
    if {![file exists $path]} {
        error "wave file $path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set times {}
    set values {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        set tcol [expr {2 * $column}]
        if {[llength $fields] < $tcol + 2} {
            error "wave file $path line $number has [llength $fields] columns, needs [expr {$tcol + 2}]"
        }
        set t [lindex $fields $tcol]
        set v [lindex $fields [expr {$tcol + 1}]]
        if {![string is double -strict $t] || ![string is double -strict $v]} {
            error "wave file $path line $number is not numeric: $line"
        }
        if {![finite $t] || ![finite $v]} {
            error "wave file $path line $number is not finite: $line"
        }
        if {[llength $times] && $t <= [lindex $times end]} {
            error "wave file $path line $number: time does not increase"
        }
        lappend times $t
        lappend values $v
    }
    if {[llength $times] < 16} {
        error "wave file $path holds [llength $times] samples, too few to measure"
    }
    return [dict create t $times v $values]
}

# Tcl reads NaN and Inf as doubles, which a simulator writes after a failed step.
proc ::dartune::measure::finite {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}

# Samples between t0 and t1
proc ::dartune::measure::window {wave t0 t1} {
    set times {}
    set values {}
    foreach t [dict get $wave t] v [dict get $wave v] {
        if {$t >= $t0 && $t <= $t1} {
            lappend times $t
            lappend values $v
        }
    }
    if {[llength $times] < 16} {
        error "window $t0 to $t1 holds [llength $times] samples, too few to measure"
    }
    return [dict create t $times v $values]
}

# Frequency from crossings
# Rising crossings of the window's mean, each placed by linear interpolation.
# The frequency is the count of whole periods over the time they span.
proc ::dartune::measure::crossings {wave {edge rise}} {
    set values [dict get $wave v]
    set sum 0.0
    foreach v $values { set sum [expr {$sum + $v}] }
    set level [expr {$sum / [llength $values]}]

    set result {}
    set tprev ""
    foreach t [dict get $wave t] v $values {
        if {$tprev ne ""} {
            set up [expr {$vprev < $level && $v >= $level}]
            set down [expr {$vprev > $level && $v <= $level}]
            if {($edge eq "rise" && $up) || ($edge eq "fall" && $down)} {
                lappend result [expr {$tprev + ($level - $vprev) * ($t - $tprev) / ($v - $vprev)}]
            }
        }
        set tprev $t
        set vprev $v
    }
    return $result
}

# A wave whose swing is under floor volts is taken as no signal, so that
# numerical noise on a stopped output never reads as a frequency. The tone must
# also be steady: a restart burst or a dying ring is refused rather than read.
# Cycles are judged in groups of whole periods of the source: a doubled output
# takes group 2, since a 1st harmonic 25 dB down already makes its alternate
# cycles unequal. Every group's span stays within spread of the mean, and every
# group's swing within spread of the largest.
proc ::dartune::measure::frequency {wave {edge rise} {floor 1e-3} {spread 0.1} {group 1}} {
    if {$edge ni {rise fall}} {
        error "edge must be rise or fall, not $edge"
    }
    if {![string is integer -strict $group] || $group < 1} {
        error "group must be a whole number of cycles, not $group"
    }
    set values [dict get $wave v]
    foreach v [concat [dict get $wave t] $values] {
        if {![finite $v]} {
            error "wave holds $v, not a finite number"
        }
    }
    set swing [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
    if {$swing < $floor} {
        error [format "swing of %.3g V is under %.3g V, no signal to measure" $swing $floor]
    }
    set times [crossings $wave $edge]
    if {[llength $times] < 3} {
        error "only [llength $times] crossings in the window, no frequency"
    }
    set count [expr {[llength $times] - 1}]
    set groups [expr {$count / $group}]
    if {$groups < 2} {
        error "only $count cycles in the window, fewer than two groups of $group"
    }
    set mean [expr {([lindex $times end] - [lindex $times 0]) / $count}]

    # span and swing of each group of cycles
    set swings {}
    set index 0
    set cycle {}
    foreach t [dict get $wave t] v $values {
        if {$t < [lindex $times 0]} continue
        while {$index < $groups && $t > [lindex $times [expr {($index + 1) * $group}]]} {
            lappend swings [expr {[tcl::mathfunc::max {*}$cycle] - [tcl::mathfunc::min {*}$cycle]}]
            set cycle {}
            incr index
        }
        if {$index >= $groups} break
        lappend cycle $v
    }
    for {set k 0} {$k < $groups} {incr k} {
        set span [expr {[lindex $times [expr {($k + 1) * $group}]] - [lindex $times [expr {$k * $group}]]}]
        if {abs($span / ($group * $mean) - 1.0) > $spread} {
            error [format "irregular crossings: group %d spans %.4g s against a mean of %.4g s" \
                [expr {$k + 1}] $span [expr {$group * $mean}]]
        }
    }
    set largest [tcl::mathfunc::max {*}$swings]
    set least [tcl::mathfunc::min {*}$swings]
    if {$least < (1.0 - $spread) * $largest} {
        error [format "unsteady swing: cycles range from %.3g to %.3g V" $least $largest]
    }
    return [expr {1.0 / $mean}]
}

# Harmonics by a windowed DFT
# The window is cut to a whole number of periods of the fundamental, resampled
# uniformly, and weighted by a Hann window. Amplitudes are peak values, with the
# window's coherent gain of one half taken out.
proc ::dartune::measure::harmonics {wave fundamental {orders {1 2 3}}} {
    variable pi
    if {$fundamental <= 0} {
        error "fundamental must be positive, not $fundamental"
    }
    set times [dict get $wave t]
    set start [lindex $times 0]
    set span [expr {[lindex $times end] - $start}]
    set periods [expr {int(floor($span * $fundamental))}]
    if {$periods < 4} {
        error "window spans $periods periods of the fundamental, needs 4"
    }
    set length [expr {$periods / double($fundamental)}]
    set count [expr {max(64, $periods * 64)}]
    set samples [resample $wave $start $length $count]

    set result {}
    foreach order $orders {
        set re 0.0
        set im 0.0
        for {set k 0} {$k < $count} {incr k} {
            set weight [expr {0.5 - 0.5 * cos(2 * $pi * $k / $count)}]
            set phase [expr {2 * $pi * $order * $periods * $k / double($count)}]
            set x [expr {$weight * [lindex $samples $k]}]
            set re [expr {$re + $x * cos($phase)}]
            set im [expr {$im - $x * sin($phase)}]
        }
        lappend result [expr {4.0 * hypot($re, $im) / $count}]
    }
    return $result
}

proc ::dartune::measure::resample {wave start length count} {
    set times [dict get $wave t]
    set values [dict get $wave v]
    set last [expr {[llength $times] - 1}]
    set index 0
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {$start + $length * $k / double($count)}]
        while {$index < $last - 1 && [lindex $times [expr {$index + 1}]] < $t} {
            incr index
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times [expr {$index + 1}]]
        set v0 [lindex $values $index]
        set v1 [lindex $values [expr {$index + 1}]]
        lappend result [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
    }
    return $result
}

# 2nd over the larger of the 1st and 3rd, in dB
proc ::dartune::measure::suppression_db {first second third} {
    set worst [expr {max($first, $third)}]
    if {$second <= 0} {
        error "2nd harmonic is $second, no suppression"
    }
    if {$worst <= 0} {
        return 200.0
    }
    return [expr {20.0 * log10($second / $worst)}]
}

proc ::dartune::measure::smallest {values} {
    if {![llength $values]} {
        error "no values to pick from"
    }
    return [tcl::mathfunc::min {*}$values]
}

# Yield of mismatch samples against a lower limit
# A sample with no figure (an empty string) counts as a failing sample. Returns
# the sample count, the passing count, the yield in percent and the worst figure.
proc ::dartune::measure::yield_of {values limit} {
    if {![llength $values]} {
        error "no samples"
    }
    set passing 0
    set figures {}
    foreach value $values {
        if {$value eq ""} {
            continue
        }
        if {![string is double -strict $value] || ![finite $value]} {
            error "sample figure $value is not a finite number"
        }
        lappend figures $value
        if {$value >= $limit} {
            incr passing
        }
    }
    set worst [expr {[llength $figures] ? [smallest $figures] : ""}]
    set count [llength $values]
    return [list $count $passing [expr {100.0 * $passing / $count}] $worst]
}

# Covered share of a band, in percent
# The tuning curve is taken as monotonic, so the covered span runs from the
# frequency at the lowest tuning input to that at the highest.
proc ::dartune::measure::coverage {low high {band_low 3.1e9} {band_high 5.0e9}} {
    if {$band_high <= $band_low} {
        error "band $band_low to $band_high is empty"
    }
    if {$high < $low} {
        error "frequency at the top of the tuning range ($high) is below that at the bottom ($low)"
    }
    set covered [expr {min($high, $band_high) - max($low, $band_low)}]
    return [expr {100.0 * max(0.0, $covered) / ($band_high - $band_low)}]
}

proc ::dartune::measure::cal_error {frequency {target 4.0e9}} {
    return [expr {100.0 * abs($frequency - $target) / $target}]
}
