#!/usr/bin/env tclsh
# Figures of the harm bench from the plateaus that its deck wrote

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tools]
package require dartune::measure
namespace import ::dartune::measure::*

# Plateaus of the deck's schedule, each after at least 10 ns of settling, with
# the output frequency that each must hold within 1%
set plateaus {
    3g1 {45e-9 75e-9}
    4g0 {85e-9 115e-9}
    5g0 {125e-9 155e-9}
}
set named {3g1 3.1e9 4g0 4.0e9 5g0 5.0e9}

if {[catch {
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    if {![info exists env(SIGNOFF_VDD)]} {
        error "SIGNOFF_VDD is not set, no supply for the power figure"
    }
    set output [read_wave [file join $folder harm_out.dat]]
    set supply [read_wave [file join $folder harm_supply.dat]]

    set amplitudes {}
    foreach {name span} $plateaus {
        set piece [window $output {*}$span]
        # steadiness judged by core periods, two output cycles each
        set f_out [frequency $piece rise 1e-3 0.1 2]
        set aim [dict get $named $name]
        if {abs($f_out / $aim - 1.0) > 0.01} {
            error [format "plateau %s ran at %.4f GHz, not within 1%% of %.1f GHz" \
                $name [expr {$f_out / 1e9}] [expr {$aim / 1e9}]]
        }
        lassign [harmonics $piece [expr {$f_out / 2.0}]] first second third
        set f($name) $f_out
        set sup($name) [suppression_db $first $second $third]
        lappend amplitudes $second
    }

    # mean supply current over the 5.0 GHz plateau
    set piece [window $supply {*}[dict get $plateaus 5g0]]
    set times [dict get $piece t]
    set current [dict get $piece v]
    set charge 0.0
    for {set k 1} {$k < [llength $times]} {incr k} {
        set dt [expr {[lindex $times $k] - [lindex $times $k-1]}]
        set charge [expr {$charge + 0.5 * $dt * ([lindex $current $k] + [lindex $current $k-1])}]
    }
    set mean [expr {abs($charge) / ([lindex $times end] - [lindex $times 0])}]

    set figures [list \
        f_3g1_ghz [expr {$f(3g1) / 1e9}] \
        f_4g0_ghz [expr {$f(4g0) / 1e9}] \
        f_5g0_ghz [expr {$f(5g0) / 1e9}] \
        sup_3g1_db $sup(3g1) \
        sup_5g0_db $sup(5g0) \
        amp_min_mv [expr {1000.0 * [smallest $amplitudes]}] \
        power_5g0_mw [expr {1000.0 * $mean * $env(SIGNOFF_VDD)}]]
} message]} {
    puts stderr "harm: $message"
    exit 1
}
foreach {name value} $figures {
    puts [format "%s = %.4f" $name $value]
}
