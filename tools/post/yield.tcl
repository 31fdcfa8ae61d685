#!/usr/bin/env tclsh
# Worst figure and yield of the two harmonic rows over the mismatch samples of a harm run

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tools]
package require dartune::measure
namespace import ::dartune::measure::*

set limit 25.0
if {[llength $argv] != 1} {
    puts stderr "usage: yield.tcl RUN_FOLDER (the harm bench's folder of tt_sample_N runs)"
    exit 2
}
set folders [lsort -dictionary [glob -nocomplain -type d [file join [lindex $argv 0] tt_sample_*]]]
if {![llength $folders]} {
    puts stderr "yield: no sample runs under [lindex $argv 0]"
    exit 1
}

# last value of each figure that the post script printed for a sample; a missing one stays empty
foreach name {sup_3g1_db sup_5g0_db} {
    set values($name) {}
}
foreach folder $folders {
    set log [file join $folder post.log]
    set text ""
    if {[file exists $log]} {
        set handle [open $log]
        set text [read $handle]
        close $handle
    }
    foreach name {sup_3g1_db sup_5g0_db} {
        set value ""
        foreach {- number} [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)" $text] {
            set value $number
        }
        lappend values($name) $value
    }
}

set missed 0
foreach name {sup_3g1_db sup_5g0_db} {
    lassign [yield_of $values($name) $limit] count passing percent worst
    puts [format "%s: %d samples, %d at least %.0f dB, yield %.1f%%, worst %s dB" \
        $name $count $passing $limit $percent [expr {$worst eq "" ? "none" : [format %.2f $worst]}]]
    if {$passing < $count} {
        set missed 1
    }
}
exit $missed
