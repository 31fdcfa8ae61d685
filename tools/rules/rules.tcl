# Two of the kit's rules measured on a drawn cell: latch-up tie distance (LU.b)
# and the space beside wide metal lines (M1.e, M1.f, Mn.e, Mn.f, TM2.bR)

package require Tcl 8.6
package require dartune::gds
package provide dartune::rules 1.0

namespace eval ::dartune::rules {
    namespace export lu_b wide_space check_layout

    # layer/datatype numbers of the kit's layout
    variable layers {
        activ 1/0 psd 14/0 nsd_block 7/21 nwell 31/0 pwell_block 46/21
        metal1 8/0 metal2 10/0 metal3 30/0 metal4 50/0 metal5 67/0 topmetal2 134/0
    }

    # rule, layer, width above, run above, least space
    variable wide_rules {
        M1.e metal1 0.30 1.0 0.22
        M1.f metal1 10.0 10.0 0.60
        M2.e metal2 0.39 1.0 0.24
        M2.f metal2 10.0 10.0 0.60
        M3.e metal3 0.39 1.0 0.24
        M3.f metal3 10.0 10.0 0.60
        M4.e metal4 0.39 1.0 0.24
        M4.f metal4 10.0 10.0 0.60
        M5.e metal5 0.39 1.0 0.24
        M5.f metal5 10.0 10.0 0.60
        TM2.bR topmetal2 5.0 50.0 5.0
    }

    # tie distance and the sampling step of N+ areas, um
    variable tie_distance 20.0
    variable step 0.1
}

proc ::dartune::rules::shapes {layout name} {
    variable layers
    set key [dict get $layers $name]
    expr {[dict exists $layout $key] ? [dict get $layout $key] : {}}
}

proc ::dartune::rules::inside {x y rectangles} {
    foreach rectangle $rectangles {
        lassign $rectangle x0 y0 x1 y1
        if {$x >= $x0 && $x <= $x1 && $y >= $y0 && $y <= $y1} {
            return 1
        }
    }
    return 0
}

proc ::dartune::rules::intersect {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set x0 [expr {max($ax0, $bx0)}]
    set y0 [expr {max($ay0, $by0)}]
    set x1 [expr {min($ax1, $bx1)}]
    set y1 [expr {min($ay1, $by1)}]
    if {$x1 > $x0 && $y1 > $y0} {
        return [list $x0 $y0 $x1 $y1]
    }
    return {}
}

proc ::dartune::rules::distance {x y rectangle} {
    lassign $rectangle x0 y0 x1 y1
    set dx [expr {max($x0 - $x, 0.0, $x - $x1)}]
    set dy [expr {max($y0 - $y, 0.0, $y - $y1)}]
    return [expr {hypot($dx, $dy)}]
}

# LU.b: every part of an N+ area outside a well lies within tie_distance of a
# substrate tie (pSD active outside NWell). N+ areas are sampled on a grid of
# step that includes their edges, so a point between two samples can lie at
# most step/sqrt(2) farther than the worst sample.
proc ::dartune::rules::lu_b {layout} {
    variable tie_distance
    variable step
    set activ [shapes $layout activ]
    set psd [shapes $layout psd]
    set nwell [shapes $layout nwell]
    set blocked [concat [shapes $layout nsd_block] [shapes $layout pwell_block]]

    set ties {}
    foreach a $activ {
        foreach p $psd {
            set piece [intersect $a $p]
            if {$piece eq ""} continue
            lassign $piece x0 y0 x1 y1
            if {![inside [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}] $nwell]} {
                lappend ties $piece
            }
        }
    }

    set violations {}
    set areas 0
    set worst 0.0
    foreach a $activ {
        lassign $a x0 y0 x1 y1
        set columns [expr {max(1, int(ceil(($x1 - $x0) / $step)))}]
        set rows [expr {max(1, int(ceil(($y1 - $y0) / $step)))}]
        set far ""
        set counted 0
        for {set i 0} {$i <= $columns} {incr i} {
            set x [expr {$x0 + ($x1 - $x0) * $i / $columns}]
            for {set j 0} {$j <= $rows} {incr j} {
                set y [expr {$y0 + ($y1 - $y0) * $j / $rows}]
                if {[inside $x $y $psd] || [inside $x $y $nwell] || [inside $x $y $blocked]} continue
                set counted 1
                set nearest Inf
                foreach tie $ties {
                    set nearest [expr {min($nearest, [distance $x $y $tie])}]
                }
                if {$nearest > $worst} {
                    set worst $nearest
                }
                if {$nearest > $tie_distance && ($far eq "" || $nearest > [lindex $far 2])} {
                    set far [list $x $y $nearest]
                }
            }
        }
        incr areas $counted
        if {$far ne ""} {
            lassign $far x y nearest
            if {$nearest == Inf} {
                lappend violations [format "LU.b: N+ at (%.2f, %.2f) and no tie in the cell" $x $y]
            } else {
                lappend violations [format "LU.b: N+ at (%.2f, %.2f) is %.2f um from the nearest tie" $x $y $nearest]
            }
        }
    }
    return [dict create violations $violations areas $areas ties [llength $ties] worst $worst]
}

# Rectangles that touch or overlap share a net piece; the rule applies between pieces.
proc ::dartune::rules::pieces {rectangles} {
    set count [llength $rectangles]
    set parent {}
    for {set k 0} {$k < $count} {incr k} {
        lappend parent $k
    }
    for {set a 0} {$a < $count} {incr a} {
        lassign [lindex $rectangles $a] ax0 ay0 ax1 ay1
        for {set b [expr {$a + 1}]} {$b < $count} {incr b} {
            lassign [lindex $rectangles $b] bx0 by0 bx1 by1
            if {$ax0 <= $bx1 && $bx0 <= $ax1 && $ay0 <= $by1 && $by0 <= $ay1} {
                set ra [root $parent $a]
                set rb [root $parent $b]
                if {$ra != $rb} {
                    lset parent $ra $rb
                }
            }
        }
    }
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        lappend result [root $parent $k]
    }
    return $result
}

proc ::dartune::rules::root {parent k} {
    while {[lindex $parent $k] != $k} {
        set k [lindex $parent $k]
    }
    return $k
}

proc ::dartune::rules::wide_space {layout} {
    variable wide_rules
    set violations {}
    set checked {}
    foreach {rule layer width run space} $wide_rules {
        set rectangles [shapes $layout $layer]
        set piece [pieces $rectangles]
        set wide 0
        set count [llength $rectangles]
        for {set a 0} {$a < $count} {incr a} {
            lassign [lindex $rectangles $a] ax0 ay0 ax1 ay1
            if {min($ax1 - $ax0, $ay1 - $ay0) <= $width} continue
            incr wide
            for {set b 0} {$b < $count} {incr b} {
                if {[lindex $piece $a] == [lindex $piece $b]} continue
                lassign [lindex $rectangles $b] bx0 by0 bx1 by1
                set xrun [expr {min($ax1, $bx1) - max($ax0, $bx0)}]
                set yrun [expr {min($ay1, $by1) - max($ay0, $by0)}]
                set gap ""
                if {$xrun > $run && $yrun < 0} {
                    set gap [expr {-$yrun}]
                } elseif {$yrun > $run && $xrun < 0} {
                    set gap [expr {-$xrun}]
                }
                if {$gap ne "" && $gap < $space - 1e-6} {
                    lappend violations [format "%s: %s line at (%.2f, %.2f)-(%.2f, %.2f) is %.3f um from its neighbour, needs %.2f" \
                        $rule $layer $ax0 $ay0 $ax1 $ay1 $gap $space]
                }
            }
        }
        lappend checked $rule $wide
    }
    return [dict create violations $violations wide $checked]
}

proc ::dartune::rules::check_layout {path {top ""}} {
    set layout [::dartune::gds::read_gds $path $top]
    set latchup [lu_b $layout]
    set spacing [wide_space $layout]
    set lines {}
    lappend lines [format "LU.b: %d N+ areas, %d ties, farthest sample %.2f um from a tie" \
        [dict get $latchup areas] [dict get $latchup ties] [dict get $latchup worst]]
    set wide {}
    foreach {rule count} [dict get $spacing wide] {
        lappend wide "$rule $count"
    }
    lappend lines "wide lines checked: [join $wide {, }]"
    set violations [concat [dict get $latchup violations] [dict get $spacing violations]]
    lappend lines {*}$violations
    return [list [llength $violations] $lines]
}
