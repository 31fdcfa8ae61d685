#!/usr/bin/env tclsh
# Adds the marker rectangles that a layout script listed to the top cell of its GDS

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tools rules gds.tcl]

if {[llength $argv] != 3} {
    puts stderr "usage: markers.tcl LAYOUT.gds CELL LAYOUT.markers"
    exit 2
}
lassign $argv layout cell list
if {[catch {
    set handle [open $list]
    set shapes {}
    foreach line [split [read $handle] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 6} {
            error "marker line is not LAYER DATATYPE X0 Y0 X1 Y1: $line"
        }
        lappend shapes $line
    }
    close $handle
    if {[llength $shapes]} {
        ::dartune::gds::add_shapes $layout $cell $shapes
    }
} message]} {
    puts stderr "markers: $message"
    exit 1
}
