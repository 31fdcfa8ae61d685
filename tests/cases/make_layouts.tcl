#!/usr/bin/env tclsh
# Writes the drawn cases of the rule tests as GDS into a folder:
#   tclsh tests/cases/make_layouts.tcl FOLDER
# The cases are generated at test time and never committed.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tools]
package require dartune::gds

set folder [lindex $argv 0]
file mkdir $folder

# layer datatype x0 y0 x1 y1, um
proc case {name shapes} {
    global folder
    ::dartune::gds::write_gds [file join $folder $name.gds] [string toupper $name] $shapes
}

# latch-up ties
set nplus {1 0 0 0 2 2}
case lub_far [list $nplus {1 0 30 0 31 1} {14 0 29.8 -0.2 31.2 1.2}]
case lub_near [list $nplus {1 0 15 0 16 1} {14 0 14.8 -0.2 16.2 1.2}]
case lub_well [list $nplus {31 0 -1 -1 3 3} {1 0 30 0 31 1} {14 0 29.8 -0.2 31.2 1.2}]
case lub_strip [list {1 0 0 0 34 1} {1 0 -3 0 -2 1} {14 0 -3.2 -0.2 -1.8 1.2}]
case lub_strip_tied [list {1 0 0 0 34 1} {1 0 -3 0 -2 1} {14 0 -3.2 -0.2 -1.8 1.2} \
    {1 0 36 0 37 1} {14 0 35.8 -0.2 37.2 1.2}]
case lub_tie_in_well [list $nplus {1 0 5 0 6 1} {14 0 4.8 -0.2 6.2 1.2} {31 0 4 -1 7 2} \
    {1 0 30 0 31 1} {14 0 29.8 -0.2 31.2 1.2}]

# wide Metal1 line beside a neighbour
case m1_close [list {8 0 0 0 5 0.5} {8 0 0 0.7 5 0.9}]
case m1_kept [list {8 0 0 0 5 0.5} {8 0 0 0.72 5 0.92}]
case m1_narrow [list {8 0 0 0 5 0.25} {8 0 0 0.45 5 0.65}]
case m1_short_run [list {8 0 0 0 5 0.5} {8 0 4.2 0.7 6 0.9}]
case m1_side [list {8 0 0 0 0.5 5} {8 0 0.7 0 0.9 5}]
case m1_joined [list {8 0 0 0 5 0.5} {8 0 0 0.7 5 0.9} {8 0 4.8 0 5 0.9}]

# Metal2 to 5
case m2_close [list {10 0 0 0 5 0.4} {10 0 0 0.63 5 0.83}]
case m2_kept [list {10 0 0 0 5 0.4} {10 0 0 0.64 5 0.84}]
case m5_close [list {67 0 0 0 5 0.4} {67 0 0 0.63 5 0.83}]
case m3_huge_close [list {30 0 0 0 12 12} {30 0 0 12.5 12 12.7}]
case m3_huge_kept [list {30 0 0 0 12 12} {30 0 0 12.6 12 12.8}]

# TopMetal2
case tm2_close [list {134 0 0 0 60 6} {134 0 0 10 60 12}]
case tm2_kept [list {134 0 0 0 60 6} {134 0 0 11 60 13}]
