#!/usr/bin/env tclsh
# LU.b and wide-line spacing on one drawn cell: tclsh tools/rules/check.tcl LAYOUT.gds [TOP]

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tools]
package require dartune::rules

if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr "usage: tclsh tools/rules/check.tcl LAYOUT.gds \[TOP\]"
    exit 2
}
if {[catch {::dartune::rules::check_layout {*}$argv} result]} {
    puts stderr "rules: $result"
    exit 2
}
lassign $result count lines
puts [join $lines \n]
puts "rules.violations = $count"
exit [expr {$count > 0}]
