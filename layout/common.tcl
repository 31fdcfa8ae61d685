# Drawing primitives shared by the cell scripts: devices from the kit's Magic
# generators, placement, via stacks and the drops from a terminal to its net's bus.
# Coordinates are in um. Each script runs in its own folder under build/layout.

snap internal
set stack {m1 via1 m2 via2 m3 via3 m4 via4 m5}

proc um {value} {
    return "${value}um"
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# A device in a cell of its own; returns where its terminals and box lie.
# The generator's port labels are erased, since they would reach the flattened
# layout as stray pins. A turn (upsidedown, clockwise) is applied to the drawn
# device, so a row above a channel can drop its terminals into it and a long
# resistor can lie across the cell.
proc device {name kind params pins {turn {}}} {
    file delete -force $name.mag
    load $name -force
    box 0 0 0 0
    set p [sg13g2::${kind}_defaults]
    foreach {key value} $params {
        dict set p $key $value
    }
    sg13g2::${kind}_draw $p
    if {$turn ne ""} {
        select top cell
        select area
        $turn
    }
    save $name
    set spots {}
    foreach pin $pins {
        if {[catch {findlabel $pin}]} {
            error "device $name has no terminal $pin"
        }
        lassign [box values] x1 y1
        dict set spots $pin [list $x1 $y1]
    }
    select top cell
    dict set spots bbox [box values]
    if {$turn eq "upsidedown"} {
        dict set spots flip 1
    }
    erase labels
    save $name
    return $spots
}

# single-finger MOS with its own guard ring; fingers of one schematic device are
# separate instances, which LVS merges
proc mos {name kind w l {flip 0}} {
    return [device $name sg13_lv_$kind \
        [list w $w l $l nf 1 guard 1 topc 0 botc 1 set_y_to_guard 0.6] {D S G} [expr {$flip ? "upsidedown" : ""}]]
}

proc place {instance cell x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $instance
}

# metal pads, then each cut, from layer "from" up to "to"
proc via {x y from to {half 0.13} {pad 0.13}} {
    global stack
    set a [lsearch $stack $from]
    set b [lsearch $stack $to]
    for {set k $a} {$k <= $b} {incr k 2} {
        rect [lindex $stack $k] [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    }
    for {set k [expr {$a + 1}]} {$k < $b} {incr k 2} {
        rect [lindex $stack $k] [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# Metal3 from a terminal's Metal2 to a Metal4 bus at ybus
proc drop {x y ybus} {
    via $x $y m2 m3
    via $x $ybus m3 m4
    set low [expr {min($y, $ybus) - 0.15}]
    set high [expr {max($y, $ybus) + 0.15}]
    rect m3 [expr {$x - 0.1}] $low [expr {$x + 0.1}] $high
}

# horizontal Metal4 bus
proc bus {y x1 x2} {
    rect m4 [expr {$x1 - 0.3}] [expr {$y - 0.15}] [expr {$x2 + 0.3}] [expr {$y + 0.15}]
}

# terminal of a placed cell: spots as returned by device, origin at ox oy
proc terminal {spots pin ox oy} {
    lassign [dict get $spots $pin] x y
    return [list [expr {$ox + $x}] [expr {$oy + $y}]]
}

# drop from a terminal to a bus; returns the x of the drop. A MOS gate pad
# alone is under the Metal2 minimum area, so it gets a patch on the side
# away from the device.
proc connect {spots pin ox oy ybus} {
    lassign [terminal $spots $pin $ox $oy] x y
    if {$pin eq "G" && ![dict exists $spots flip]} {
        rect m2 [expr {$x - 0.2}] [expr {$y - 0.55}] [expr {$x + 0.2}] [expr {$y + 0.145}]
    } elseif {$pin eq "G"} {
        rect m2 [expr {$x - 0.2}] [expr {$y - 0.145}] [expr {$x + 0.2}] [expr {$y + 0.55}]
    }
    drop $x $y $ybus
    return $x
}

# port label on a bus, at its left end
proc pin {net x y {layer metal4}} {
    box [um $x] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net c $layer
    port make
}

# Markers that Magic leaves out of its GDS, for the post step: EXTBlock (111/0)
# over each rppd, 0.18 um beyond its poly
set markers {}
proc extblock {spots ox oy} {
    global markers
    lassign [dict get $spots bbox] x0 y0 x1 y1
    lappend markers [list 111 0 [expr {$ox + $x0 - 0.18}] [expr {$oy + $y0 - 0.18}] \
        [expr {$ox + $x1 + 0.18}] [expr {$oy + $y1 + 0.18}]]
}

# writes CELL.gds and CELL.markers in the run folder
proc finish {cell} {
    global markers
    save $cell
    gds write $cell.gds
    set handle [open $cell.markers w]
    foreach marker $markers {
        puts $handle $marker
    }
    close $handle
}

# strip device cells, shared by the drawn cells
set cells [dict create]
proc make {name kind args} {
    global cells
    switch $kind {
        nmos - pmos {
            lassign $args w l nf viagate metal2
            if {$nf eq ""} {
                set nf 1
            }
            if {$metal2 eq ""} {
                set metal2 100
            }
            # At 0.13 um the fingers sit 0.51 um apart, too close for a Via1 on
            # each gate contact, so those gates leave on Metal1.
            if {$viagate eq ""} {
                set viagate [expr {$nf > 1 && $l < 0.2 ? 0 : 100}]
            }
            set params [list w $w l $l nf $nf guard 1 topc 0 botc 1 \
                set_y_to_guard 0.6 viagate $viagate conn_gates 0 viasrc $metal2 viadrn $metal2]
            if {$nf == 1} {
                set found [device $name sg13_lv_$kind $params {D S G}]
                lassign [dict get $found D] xd y
                lassign [dict get $found S] xs
                lassign [dict get $found G] xg gy
                set contacts [lsort -real [list $xd $xs]]
                set gates [list $xg]
                dict set spots dfirst [expr {$xd < $xs}]
            } else {
                set found [device $name sg13_lv_$kind $params {D0 G0 G1}]
                lassign [dict get $found D0] x0 y
                lassign [dict get $found G0] xg gy
                set pitch [expr {[lindex [dict get $found G1] 0] - $xg}]
                set contacts {}
                set gates {}
                for {set k 0} {$k <= $nf} {incr k} {
                    lappend contacts [expr {$x0 + $k * $pitch}]
                    if {$k < $nf} {
                        lappend gates [expr {$xg + $k * $pitch}]
                    }
                }
            }
            dict set spots bbox [dict get $found bbox]
            dict set spots contacts $contacts
            dict set spots gates $gates
            dict set spots cy $y
            dict set spots gy $gy
            dict set spots nf $nf
            dict set spots viagate $viagate
            dict set spots metal2 $metal2
            dict set spots w $w
        }
        rppd - rsil {
            lassign $args w l
            set spots [device $name $kind [list w $w l $l bar 0 guard 0] {R1 R2}]
        }
        cmim {
            lassign $args w l
            set spots [device $name cap_cmim [list w $w l $l] {C1 C2}]
        }
    }
    dict set cells $name [list $kind $spots]
}

# a cell turned a quarter counterclockwise, as its own entry
proc turn {name} {
    global cells
    lassign [dict get $cells $name] kind spots
    set turned {}
    dict for {key value} $spots {
        if {$key eq "bbox"} {
            lassign $value x0 y0 x1 y1
            dict set turned bbox [list [expr {-$y1}] $x0 [expr {-$y0}] $x1]
        } else {
            lassign $value x y
            dict set turned $key [list [expr {-$y}] $x]
        }
    }
    dict set cells $name/270 [list $kind $turned $name 270]
}

# A single-finger MOS as a row item: its name, cell, the nets of its contacts
# from left to right and the net of its gate.
proc one {name cell d g s} {
    global cells
    set spots [lindex [dict get $cells $cell] 1]
    set contacts [expr {[dict get $spots dfirst] ? [list $d $s] : [list $s $d]}]
    return [list $name $cell $contacts [list $g]]
}

# Fingers in one diffusion, in the order of a pattern, each key standing for a
# device and its nets (drain, gate, source); neighbours share the contact between
# them, starting from the net of the leftmost contact.
proc strip {name cell first pattern devices} {
    global cells
    set spots [lindex [dict get $cells $cell] 1]
    if {[string length $pattern] != [dict get $spots nf]} {
        error "strip $name has [string length $pattern] fingers, cell $cell [dict get $spots nf]"
    }
    set contacts [list $first]
    set gates {}
    set left $first
    foreach key [split $pattern ""] {
        lassign [dict get $devices $key] d g s
        if {$left eq $s} {
            set left $d
        } elseif {$left eq $d} {
            set left $s
        } else {
            error "strip $name: finger $key does not touch $left"
        }
        lappend contacts $left
        lappend gates $g
    }
    return [list $name $cell $contacts $gates]
}

# Rows and channels. A cell drawn in rows has a channel of Metal4 buses above
# each row and one below it; a net in more than one channel is joined by a
# Metal5 vertical. These procs work on the caller's globals: cells (from make),
# channels and channelnets (filled by add), share, busy (the y of each bus), xs
# (the x of each drop on a bus), where (the channels of each net) and obstacles.

# kind and spots of a cell from make
proc kind {cell} {
    global cells
    return [lindex [dict get $cells $cell] 0]
}
proc spots {cell} {
    global cells
    return [lindex [dict get $cells $cell] 1]
}
proc ismos {cell} {
    expr {[kind $cell] in {nmos pmos}}
}

# a drop of a net into a channel, "what" saying where it comes from
proc add {channel net what} {
    global channels channelnets
    lappend channels($channel) [list $net $what]
    if {![info exists channelnets($channel)] || $net ni $channelnets($channel)} {
        lappend channelnets($channel) $net
    }
}

# Tracks of a channel: one a net, apart from a net that the caller's share
# array (share(CHANNEL,NET) naming the other net) puts on another's track
proc tracks {channel} {
    global channelnets share
    set count 0
    foreach net $channelnets($channel) {
        if {![info exists share($channel,$net)]} {
            incr count
        }
    }
    return $count
}

# Metal5 shapes that a join must keep clear of
set obstacles {}
proc obstacle {x0 y0 x1 y1} {
    global obstacles
    lappend obstacles [list $x0 $y0 $x1 $y1]
}

# whether a join at x from y0 to y1 keeps 0.7 um from every obstacle
proc clear {x y0 y1} {
    global obstacles
    foreach o $obstacles {
        lassign $o ox0 oy0 ox1 oy1
        if {$x + 0.15 + 0.7 > $ox0 && $x - 0.15 - 0.7 < $ox1 && $y1 + 0.7 > $oy0 && $y0 - 0.7 < $oy1} {
            return 0
        }
    }
    return 1
}

# the middle x of a net's drops and the y reach of its buses
proc span {net} {
    global where xs busy
    set all {}
    set ys {}
    foreach channel $where($net) {
        lappend all {*}$xs($channel,$net)
        lappend ys $busy($channel,$net)
    }
    set all [lsort -real $all]
    return [list [lindex $all [expr {[llength $all] / 2}]] \
        [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]]
}

# Metal5 join of a net at xj, with a via on each of its buses
proc joinnet {net xj} {
    global where busy xs
    lassign [span $net] centre y0 y1
    rect m5 [expr {$xj - 0.15}] $y0 [expr {$xj + 0.15}] $y1
    obstacle [expr {$xj - 0.15}] $y0 [expr {$xj + 0.15}] $y1
    foreach channel $where($net) {
        via $xj $busy($channel,$net) m4 m5
        lappend xs($channel,$net) $xj
    }
    puts "join $net at $xj, [format %.1f [expr {$y1 - $y0}]] um"
}
