#!/usr/bin/env tclsh
# Figures of the chain bench from the output wave that its deck wrote

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tools]
package require dartune::measure
namespace import ::dartune::measure::*

# Windows of the deck's schedule: reset released at 20 ns, vtune at 0.6 V until
# 430 ns, 0.2 V until 460 ns, then 1.0 V.
set windows {
    cal  {412e-9 428e-9}
    low  {445e-9 459e-9}
    high {475e-9 489e-9}
}

# A window whose 2nd harmonic is under half the specification's 80 mV is taken
# as a restart or a dying ring, not as a frequency.
set floor 0.04

if {[catch {
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    set wave [read_wave [file join $folder chain_out.dat]]
    foreach {name span} $windows {
        set piece [window $wave {*}$span]
        # steadiness judged by core periods, two output cycles each
        set f($name) [frequency $piece rise 1e-3 0.1 2]
        set a($name) [lindex [harmonics $piece [expr {$f($name) / 2.0}]] 1]
        if {$a($name) < $floor} {
            error [format "window %s carries %.1f mV of 2nd harmonic, not a running output" \
                $name [expr {1000.0 * $a($name)}]]
        }
    }
    set figures [list \
        cal_err_pct [cal_error $f(cal)] \
        f_cal_ghz [expr {$f(cal) / 1e9}] \
        f_low_ghz [expr {$f(low) / 1e9}] \
        f_high_ghz [expr {$f(high) / 1e9}] \
        amp_cal_mv [expr {1000.0 * $a(cal)}] \
        amp_low_mv [expr {1000.0 * $a(low)}] \
        amp_high_mv [expr {1000.0 * $a(high)}] \
        cover_pct [coverage $f(low) $f(high)]]
} message]} {
    puts stderr "chain: $message"
    exit 1
}
foreach {name value} $figures {
    puts [format "%s = %.4f" $name $value]
}
