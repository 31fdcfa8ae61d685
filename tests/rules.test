# Tests of the project's own LU.b and wide-line spacing checks on drawn cases

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tools]
package require dartune::rules

set folder [file join $root build tests layouts]
exec tclsh [file join $root tests cases make_layouts.tcl] $folder

proc check {name} {
    global folder
    lassign [::dartune::rules::check_layout [file join $folder $name.gds]] count lines
    # the first two lines are the summary
    return [list $count [lrange $lines 2 end]]
}

proc rules_hit {name} {
    set rules {}
    foreach line [lindex [check $name] 1] {
        if {[regexp {^(\S+): .* (from|and no tie)} $line -> rule]} {
            lappend rules $rule
        }
    }
    return [lsort -unique $rules]
}

# LU.b
test lub-far "N+ 30 um from its tie breaks LU.b" -body {
    rules_hit lub_far
} -result LU.b

test lub-near "N+ 13 um from its tie keeps LU.b" -body {
    lindex [check lub_near] 0
} -result 0

test lub-well "N+ inside an NWell is a tap, not held to LU.b" -body {
    lindex [check lub_well] 0
} -result 0

test lub-strip "the far end of a long strip tied at one end breaks LU.b" -body {
    set lines [lindex [check lub_strip] 1]
    list [llength $lines] [regexp {N\+ at \(34.00, } [lindex $lines 0]]
} -result {1 1}

test lub-strip-tied "the same strip tied at both ends keeps LU.b" -body {
    lindex [check lub_strip_tied] 0
} -result 0

test lub-tie-in-well "pSD active inside an NWell is no substrate tie" -body {
    rules_hit lub_tie_in_well
} -result LU.b

test lub-distance "the farthest sample is reported with its distance" -body {
    set lines [lindex [check lub_far] 1]
    regexp {is 30\.02 um} [lindex $lines 0]
} -result 1

# wide lines
test m1-close "0.2 um beside a 0.5 um Metal1 line breaks M1.e" -body {
    rules_hit m1_close
} -result M1.e

test m1-kept "0.22 um beside it keeps M1.e" -body {
    lindex [check m1_kept] 0
} -result 0

test m1-narrow "two 0.25 um lines at 0.2 um are not held to M1.e" -body {
    lindex [check m1_narrow] 0
} -result 0

test m1-short-run "a parallel run of 0.8 um is not held to M1.e" -body {
    lindex [check m1_short_run] 0
} -result 0

test m1-side "a vertical pair breaks M1.e as a horizontal one does" -body {
    rules_hit m1_side
} -result M1.e

test m1-joined "lines joined into one piece are not spaced against each other" -body {
    lindex [check m1_joined] 0
} -result 0

test m2-close "0.23 um beside a 0.4 um Metal2 line breaks M2.e" -body {
    rules_hit m2_close
} -result M2.e

test m2-kept "0.24 um keeps M2.e" -body {
    lindex [check m2_kept] 0
} -result 0

test m5-close "Metal5 is held to the same 0.24 um" -body {
    rules_hit m5_close
} -result M5.e

test m3-huge-close "0.5 um beside a 12 um line over 12 um breaks M3.f" -body {
    rules_hit m3_huge_close
} -result M3.f

test m3-huge-kept "0.6 um keeps M3.f" -body {
    lindex [check m3_huge_kept] 0
} -result 0

test tm2-close "4 um beside a 6 um TopMetal2 line over 60 um breaks TM2.bR" -body {
    rules_hit tm2_close
} -result TM2.bR

test tm2-kept "5 um keeps TM2.bR" -body {
    lindex [check tm2_kept] 0
} -result 0

# broken input
test missing "a missing layout fails" -body {
    ::dartune::rules::check_layout [file join $folder no_such.gds]
} -returnCodes error -match glob -result "*is missing"

test truncated "a truncated layout fails" -body {
    set source [open [file join $folder m1_close.gds] rb]
    set bytes [read $source]
    close $source
    set target [open [file join $folder truncated.gds] wb]
    puts -nonewline $target [string range $bytes 0 end-8]
    close $target
    ::dartune::rules::check_layout [file join $folder truncated.gds]
} -returnCodes error -match glob -result "*ENDLIB*"

cleanupTests
