# Tests of the frequency, harmonic and band measures

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
lappend auto_path [file join $root tools]
package require dartune::measure
namespace import ::dartune::measure::*

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc wave {name} {
    global cases
    read_wave [file join $cases $name]
}

# Frequency
test frequency-tone "4.0 GHz tone reads 4.0 GHz, not half or twice" -body {
    set f [frequency [wave tone_4g0.dat]]
    near $f 4.0e9 4.0e6
} -result 1

test frequency-window "a window of the tone keeps its frequency" -body {
    set f [frequency [window [wave tone_4g0.dat] 5e-9 12e-9]]
    near $f 4.0e9 4.0e6
} -result 1

test frequency-doubled "a doubled output reads at the 2nd harmonic" -body {
    set f [frequency [wave doubled_1st.dat]]
    near $f 3.1e9 3.1e6
} -result 1

# The pulse train sits high a quarter of the time, so its mean is 0.25 and the
# crossings come 5 ps into each 20 ps edge.
test crossings-rise "rising crossings fall on the rising edges" -body {
    set times [::dartune::measure::crossings [wave edges.dat] rise]
    list [near [lindex $times 0] 0.095e-9 1e-12] [near [lindex $times 1] 0.495e-9 1e-12]
} -result {1 1}

test crossings-fall "falling crossings fall on the falling edges" -body {
    set times [::dartune::measure::crossings [wave edges.dat] fall]
    near [lindex $times 0] 0.205e-9 1e-12
} -result 1

test frequency-edge "a bad edge name is refused" -body {
    frequency [wave edges.dat] both
} -returnCodes error -match glob -result "edge must be*"

test frequency-flat "a flat line has no frequency" -body {
    set flat [dict create t {} v {}]
    for {set k 0} {$k < 100} {incr k} {
        dict lappend flat t [expr {$k * 1e-12}]
        dict lappend flat v 0.5
    }
    frequency $flat
} -returnCodes error -match glob -result "swing of 0 V*"

test frequency-noise "microvolt noise on a stopped output has no frequency" -body {
    set quiet [dict create t {} v {}]
    for {set k 0} {$k < 2000} {incr k} {
        dict lappend quiet t [expr {$k * 5e-12}]
        dict lappend quiet v [expr {1e-6 * sin(2 * acos(-1.0) * 4e9 * $k * 5e-12)}]
    }
    frequency $quiet
} -returnCodes error -match glob -result "swing of * no signal to measure"

test frequency-few "a slow wave with two crossings in the window has no frequency" -body {
    set slow [dict create t {} v {}]
    for {set k 0} {$k < 2000} {incr k} {
        dict lappend slow t [expr {$k * 1e-12}]
        dict lappend slow v [expr {0.1 * sin(2 * acos(-1.0) * 1e9 * $k * 1e-12)}]
    }
    frequency $slow
} -returnCodes error -match glob -result "only * crossings*"

test frequency-irregular "a frequency step inside the window is refused" -body {
    frequency [wave irregular.dat]
} -returnCodes error -match glob -result "irregular crossings*"

test frequency-irregular-half "each half of the step reads its own frequency" -body {
    set first [frequency [window [wave irregular.dat] 0 4.9e-9]]
    set second [frequency [window [wave irregular.dat] 5.1e-9 10e-9]]
    list [near $first 2.0e9 2e6] [near $second 2.6e9 2.6e6]
} -result {1 1}

test frequency-dying "a dying ring is refused, not read" -body {
    frequency [wave dying.dat]
} -returnCodes error -match glob -result "unsteady swing*"

test frequency-alternate-cycles "alternate cycles unequal by a 1st harmonic are refused one by one" -body {
    frequency [wave doubled_alternate.dat]
} -returnCodes error -match glob -result "unsteady swing*"

test frequency-alternate-group "the same output judged by whole core periods reads 3.1 GHz" -body {
    set f [frequency [wave doubled_alternate.dat] rise 1e-3 0.1 2]
    near $f 3.1e9 3.1e6
} -result 1

test frequency-burst-group "a growing doubled output is refused by whole core periods too" -body {
    frequency [wave doubled_burst.dat] rise 1e-3 0.1 2
} -returnCodes error -match glob -result "unsteady swing*"

test frequency-group-bad "a group that is not a whole number of cycles is refused" -body {
    frequency [wave doubled_1st.dat] rise 1e-3 0.1 1.5
} -returnCodes error -match glob -result "group must be*"

test frequency-group-few "three cycles make no two groups of two" -body {
    frequency [window [wave doubled_1st.dat] 0.05e-9 1.45e-9] rise 1e-3 0.1 2
} -returnCodes error -match glob -result "only 3 cycles*"

test frequency-nan "a NaN sample is refused" -body {
    set tone [wave tone_4g0.dat]
    dict set tone v [lreplace [dict get $tone v] 100 100 NaN]
    frequency $tone
} -returnCodes error -match glob -result "*not a finite number"

test frequency-inf "an infinite sample is refused" -body {
    set tone [wave tone_4g0.dat]
    dict set tone v [lreplace [dict get $tone v] 100 100 -Inf]
    frequency $tone
} -returnCodes error -match glob -result "*not a finite number"

# Harmonics
test harmonics-levels "1st, 2nd and 3rd amplitudes of a doubled output" -body {
    lassign [harmonics [wave doubled_1st.dat] 1.55e9] first second third
    list [near $first 0.005 0.0002] [near $second 0.1 0.002] [near $third 0.002 0.0002]
} -result {1 1 1}

test harmonics-order "the 1st and 3rd are told apart" -body {
    lassign [harmonics [wave doubled_3rd.dat] 1.55e9] first second third
    list [near $first 0.002 0.0002] [near $third 0.005 0.0002]
} -result {1 1}

test harmonics-tone "a pure 4.0 GHz tone taken as 2nd of 2.0 GHz" -body {
    lassign [harmonics [wave tone_4g0.dat] 2.0e9] first second third
    list [expr {$first < 1e-4}] [near $second 0.1 0.002] [expr {$third < 1e-4}]
} -result {1 1 1}

test harmonics-short "a window under four periods is refused" -body {
    harmonics [window [wave tone_4g0.dat] 0 1.5e-9] 2.0e9
} -returnCodes error -match glob -result "window spans*"

test suppression-first "the 1st sets suppression when it is larger" -body {
    near [suppression_db 0.005 0.1 0.002] 26.02 0.01
} -result 1

test suppression-third "the 3rd sets suppression when it is larger" -body {
    near [suppression_db 0.002 0.1 0.005] 26.02 0.01
} -result 1

test suppression-measured "both orders of a measured pair give the same figure" -body {
    set a [suppression_db {*}[harmonics [wave doubled_1st.dat] 1.55e9]]
    set b [suppression_db {*}[harmonics [wave doubled_3rd.dat] 1.55e9]]
    list [near $a 26.02 0.3] [near $b 26.02 0.3]
} -result {1 1}

test suppression-sign "a 2nd below the 1st gives a negative figure" -body {
    expr {[suppression_db 0.1 0.01 0.0] < 0}
} -result 1

test smallest-orders "the smallest of three, wherever it stands" -body {
    list [smallest {0.08 0.09 0.1}] [smallest {0.1 0.08 0.09}] [smallest {0.09 0.1 0.08}]
} -result {0.08 0.08 0.08}

test smallest-empty "no values, no pick" -body {
    smallest {}
} -returnCodes error -result "no values to pick from"

# Mismatch yield
test yield-orders "the worst and the count of passes, wherever the worst stands" -body {
    list [yield_of {30 20 27} 25] [yield_of {20 27 30} 25] [yield_of {27 30 20} 25]
} -result [lrepeat 3 {3 2 66.66666666666667 20}]

test yield-missing "a sample with no figure fails" -body {
    yield_of {30 {} 28} 25
} -result {3 2 66.66666666666667 28}

test yield-garbled "a garbled figure is an error" -body {
    yield_of {30 abc} 25
} -returnCodes error -result "sample figure abc is not a finite number"

test yield-empty "no samples, no yield" -body {
    yield_of {} 25
} -returnCodes error -result "no samples"

# Band and calibration
test coverage-full "a span past both edges covers the band" -body {
    coverage 2.9e9 5.3e9
} -result 100.0

test coverage-part "a span short at the top" -body {
    near [coverage 3.0e9 4.05e9] 50.0 0.01
} -result 1

test coverage-low "a span short at the bottom" -body {
    near [coverage 4.05e9 5.2e9] 50.0 0.01
} -result 1

test coverage-swapped "a falling tuning curve is refused" -body {
    coverage 5.3e9 2.9e9
} -returnCodes error -match glob -result "*below that at the bottom*"

test coverage-outside "a span outside the band covers nothing" -body {
    coverage 5.5e9 6.0e9
} -result 0.0

test cal-error-signs "errors above and below the target read the same" -body {
    list [near [cal_error 4.2e9] 5.0 1e-9] [near [cal_error 3.8e9] 5.0 1e-9]
} -result {1 1}

test cal-error-scale "error is a percentage of 4.0 GHz" -body {
    near [cal_error 4.04e9] 1.0 1e-9
} -result 1

# Broken input
test read-missing "a missing wave file fails" -body {
    wave no_such_file.dat
} -returnCodes error -match glob -result "*is missing"

test read-empty "an empty wave file fails" -body {
    wave empty.dat
} -returnCodes error -match glob -result "*holds 0 samples*"

test read-garbled "a garbled line fails with its number" -body {
    wave bad_text.dat
} -returnCodes error -match glob -result "*line 3 is not numeric*"

test read-nan "a NaN line fails with its number" -body {
    wave bad_nan.dat
} -returnCodes error -match glob -result "*line 31 is not finite*"

test read-time "time that steps back fails" -body {
    wave bad_time.dat
} -returnCodes error -match glob -result "*time does not increase"

cleanupTests
