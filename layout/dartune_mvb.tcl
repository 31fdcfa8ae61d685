source [file join [file dirname [info script]] common.tcl]

set switch [mos mvb_switch nmos 10 0.13 1]
set regen [mos mvb_regen nmos 5 0.13 1]
set tail [mos mvb_tail nmos 10 0.6]
set load [mos mvb_load pmos 1.2 0.13 1]
set hold [mos mvb_hold pmos 5 0.13]
set gaten [mos mvb_gaten nmos 1 0.13 1]
set gatep [mos mvb_gatep pmos 1 0.13 1]
set small [device mvb_small sg13_lv_nmos \
    {w 0.5 l 0.13 nf 1 guard 1 topc 0 botc 1 set_y_to_guard 0.6 viagate 0} {D S G} upsidedown]
set driver [mos mvb_driver pmos 2 0.13 1]
set timing [device mvb_ct cap_cmim {w 11 l 11} {C1 C2}]
set delaycap [device mvb_cd cap_cmim {w 15.3 l 15.3} {C1 C2}]
set delayres [device mvb_rd rppd {w 0.5 l 96 bar 0 guard 0} {R1 R2} clockwise]

file delete -force dartune_mvb.mag
load dartune_mvb -force

# Every row uses the tail pitch. The switch row sits column on column over the
# tails and the bus order in between puts each switch net above the tail net
# under it, so no two drops of different nets share a column span. The load
# rows and the top row are offset by half a pitch from their neighbours.
set pitch 2.92
set half 1.46
array set y {
    vtail -7.0 vss_low -7.6 hold_low -8.2
    vss 7.2 vdd_hold 7.2 sp 7.8 sx 8.4 sn 9.0 vss_mid 9.6 dp 10.5 vss_switch 11.4 dn 12.3 vss_cover 13.2
    vdd_low 26.8 dp_gate 27.7 vss_gate 28.6 dn_gate 29.5 vdd 30.4
    vload 35.0 g3 35.6 g2 36.2 g1 36.8 g0 37.4
    vdd_guard 38.0 dn_load 38.9 vdd_load 39.8 dp_load 40.7 vdd_cover 41.6
    vload_top 46.2 g3_top 46.8 g2_top 47.4 g1_top 48.0 g0_top 48.6 vdd_top 49.2
    vss_top 49.8 enb 50.4 edb 51.0 hold 51.6
    trim3 57.4 trim2 58.0 trim1 58.6 trim0 59.2 en 59.8 ed 60.4 edb_top 61.0
}
set yswitch 19.8
set yload1 32.6
set yload2 43.8
set ytop 54.4

# Metal3 verticals, kept for the spacing check at the end
set verticals {}

proc add {net x} {
    global xs
    lappend xs($net) $x
}

proc vertical {bus x y1 y2} {
    global verticals
    set net [lindex [split $bus _] 0]
    lappend verticals [list $net $x [expr {min($y1, $y2) - 0.13}] [expr {max($y1, $y2) + 0.13}]]
}

# terminal to a bus, named by its key in y
proc link {spots pin x0 y0 bus} {
    global y
    lassign [terminal $spots $pin $x0 $y0] x yt
    set x [connect $spots $pin $x0 $y0 $y($bus)]
    vertical $bus $x $yt $y($bus)
    add $bus $x
}

# The 0.5 um fingers (upside down) have D and S strips under the Metal2
# minimum area and too close to a Metal2 gate pad. They are drawn without the
# gate via: the gate leaves on Metal1 away from the channel, and each strip
# gets a patch down to its bus with the drop at its far end.
proc link_small {spots pin x0 y0 bus} {
    global y
    lassign [terminal $spots $pin $x0 $y0] x yt
    if {$pin eq "G"} {
        rect m1 [expr {$x - 0.13}] $yt [expr {$x + 0.13}] [expr {$yt + 0.3}]
        set yt [expr {$yt + 0.245}]
        via $x $yt m1 m2 0.13 0.2
    } else {
        rect m2 [expr {$x - 0.1}] [expr {$yt - 0.65}] [expr {$x + 0.1}] $yt
        set yt [expr {$yt - 0.45}]
    }
    drop $x $yt $y($bus)
    vertical $bus $x $yt $y($bus)
    add $bus $x
}

proc ring_tie {spots x0 y0 bus} {
    global y
    lassign [dict get $spots bbox] left
    set xt [expr {$x0 + $left - 0.5}]
    rect m1 [expr {$xt - 0.2}] [expr {$y0 - 0.3}] [expr {$x0 + $left + 0.46}] [expr {$y0 + 0.3}]
    via $xt $y0 m1 m3 0.13 0.2
    rect m3 [expr {$xt - 0.1}] [expr {min($y0, $y($bus)) - 0.15}] \
        [expr {$xt + 0.1}] [expr {max($y0, $y($bus)) + 0.15}]
    via $xt $y($bus) m3 m4
    vertical $bus $xt $y0 $y($bus)
    add $bus $xt
}

# Metal3 between two buses of one net
proc jumper {x bus1 bus2} {
    global y
    via $x $y($bus1) m3 m4
    via $x $y($bus2) m3 m4
    rect m3 [expr {$x - 0.1}] [expr {min($y($bus1), $y($bus2)) - 0.15}] \
        [expr {$x + 0.1}] [expr {max($y($bus1), $y($bus2)) + 0.15}]
    vertical $bus1 $x $y($bus1) $y($bus2)
    add $bus1 $x
    add $bus2 $x
}

# Metal5 through the buses of one net
proc riser {x buses} {
    global y
    set ys {}
    foreach bus $buses {
        via $x $y($bus) m4 m5 0.13 0.2
        add $bus $x
        lappend ys $y($bus)
    }
    rect m5 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] \
        [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
}

# spaced PMOS cells get their wells joined across the gaps
proc well_gap {x1 x2 yc halfheight} {
    rect nwell [expr {$x1 + 1.225}] [expr {$yc - $halfheight}] [expr {$x2 - 1.225}] [expr {$yc + $halfheight}]
}

proc abba {count} {
    set order {}
    for {set k 0} {$k < $count} {incr k} {
        lappend order A B B A
    }
    return $order
}

# tail row: dummy, MT1/MT2 common centroid around MTX, dummy
set tails [concat D [abba 3] X X X X [abba 3] D]
array set taildrain {A sp B sn X sx}
set column 0
foreach kind $tails {
    set x [expr {$column * $pitch}]
    place T_$column mvb_tail $x 0
    if {$kind eq "D"} {
        link $tail D $x 0 vss
        link $tail S $x 0 vss
        link $tail G $x 0 vss_low
    } else {
        link $tail D $x 0 $taildrain($kind)
        link $tail S $x 0 vss
        link $tail G $x 0 vtail
    }
    incr column
}
ring_tie $tail 0 0 vss
set xtailend [expr {($column - 1) * $pitch}]

# switch row, upside down: dummy, MS1/MS2, dummy, MX1/MX2, dummy
set switches [concat D [abba 5] D [abba 2] D]
set column 0
foreach kind $switches {
    set x [expr {$column * $pitch}]
    set cell [expr {$column > 21 ? "regen" : "switch"}]
    set spots [set $cell]
    place S_$column mvb_$cell $x $yswitch
    switch $kind {
        D {
            link $spots D $x $yswitch vss_switch
            link $spots S $x $yswitch vss_switch
            link $spots G $x $yswitch vss_gate
        }
        A {
            link $spots D $x $yswitch dp
            link $spots S $x $yswitch [expr {$cell eq "switch" ? "sp" : "sx"}]
            link $spots G $x $yswitch dn_gate
        }
        B {
            link $spots D $x $yswitch dn
            link $spots S $x $yswitch [expr {$cell eq "switch" ? "sn" : "sx"}]
            link $spots G $x $yswitch dp_gate
        }
    }
    incr column
}
ring_tie $switch 0 $yswitch vss_switch

# MHOLD beside the tail row, close to sn
set xhold [expr {$xtailend + 4.8}]
for {set k 0} {$k < 4} {incr k} {
    set x [expr {$xhold + 2.45 * $k}]
    place MHOLD_$k mvb_hold $x 0
    link $hold D $x 0 sn
    link $hold S $x 0 vdd_hold
    link $hold G $x 0 hold_low
}
ring_tie $hold $xhold 0 vdd_hold
set xholdend [expr {$xhold + 2.45 * 3}]

# The sp bus runs as far as sn, which reaches MHOLD, so both see the same wire.
add sp [tcl::mathfunc::max {*}$xs(sn)]

# Load rows, upside down: each p/n pair sits mirrored about the row centre
# and the upper row swaps the sides, so every pair shares its centroid.
array set group {1 1 2 2 3 2 4 3 5 3 6 3 7 3 8 0 9 0 10 0 11 0 12 0 13 0 14 0 15 0}
array set loadgate {0 vload 3 g3 2 g2 1 g1 00 g0}
foreach row {1 2} {
    set slot [lrepeat 33 D]
    lset slot 16 [expr {$row == 1 ? "p00" : "n00"}]
    for {set k 1} {$k <= 15} {incr k} {
        set first [expr {($k + $row) % 2 ? "p" : "n"}]
        set second [expr {$first eq "p" ? "n" : "p"}]
        lset slot [expr {16 - $k}] $first$group($k)
        lset slot [expr {16 + $k}] $second$group($k)
    }
    set slots($row) $slot
}

set suffix(1) ""
set suffix(2) _load
set drainsuffix(1) _gate
set drainsuffix(2) _load
set gatesuffix(1) ""
set gatesuffix(2) _top
foreach row {1 2} yrow [list $yload1 $yload2] offset [list $half 0.0] {
    set column 0
    foreach name $slots($row) {
        set x [expr {$offset + $column * $pitch}]
        set side [string index $name 0]
        place L${row}_$column mvb_load $x $yrow
        if {$column > 0} {
            well_gap [expr {$x - $pitch}] $x $yrow 1.935
        }
        if {$name eq "D"} {
            foreach pin {D S} {
                link $load $pin $x $yrow vdd$suffix($row)
            }
            link $load G $x $yrow [expr {$row == 1 ? "vdd_load" : "vdd_top"}]
        } else {
            set gate $loadgate([string range $name 1 end])
            link $load D $x $yrow d$side$drainsuffix($row)
            link $load S $x $yrow vdd$suffix($row)
            link $load G $x $yrow $gate$gatesuffix($row)
            lappend gatecolumns($gate) [list $column $x]
        }
        incr column
    }
    ring_tie $load $offset $yrow vdd$suffix($row)
}

# Gate nets of the lower load row rise through the gaps of the upper row.
foreach gate {vload g3 g2 g1 g0} {
    foreach entry $gatecolumns($gate) {
        lassign $entry column x
        if {$column >= 16 && $x > 45} {
            jumper $x $gate ${gate}_top
            break
        }
    }
}

# top row, upside down: trim gate switches and the enable and hold logic
set top {
    MG3N gaten g3_top trim3 vload_top
    MG2N gaten g2_top trim2 vload_top
    MG1N gaten g1_top trim1 vload_top
    MG0N gaten g0_top trim0 vload_top
    MIN small enb en vss_top
    MD1N small edb ed vss_top
    MD2N gaten hold edb_top vss_top
    - - - - -
    MG3P gatep g3_top trim3 vdd_top
    MG2P gatep g2_top trim2 vdd_top
    MG1P gatep g1_top trim1 vdd_top
    MG0P gatep g0_top trim0 vdd_top
    MIP gatep enb en vdd_top
    MD1P gatep edb ed vdd_top
    MD2P driver hold edb_top vdd_top
}
set column 0
set previous ""
foreach {name cell drain gate source} $top {
    set x [expr {$half + $column * $pitch}]
    incr column
    if {$name eq "-"} {
        set previous ""
        continue
    }
    set spots [set $cell]
    place $name mvb_$cell $x $ytop
    if {$cell eq "small"} {
        link_small $spots D $x $ytop $drain
        link_small $spots S $x $ytop $source
        link_small $spots G $x $ytop $gate
    } else {
        link $spots D $x $ytop $drain
        link $spots S $x $ytop $source
        link $spots G $x $ytop $gate
    }
    if {$previous eq ""} {
        ring_tie $spots $x $ytop [expr {$cell in {gatep driver} ? "vdd_top" : "vss_top"}]
    } elseif {$cell in {gatep driver}} {
        well_gap [expr {$x - $pitch}] $x $ytop 1.835
    }
    set previous $name
}
jumper [expr {$half + 7 * $pitch}] edb edb_top

# Timing capacitor: halves side by side over the tail row, mirrored, each
# with its top plate leaving towards the centre and its bottom plate outwards.
set xcentre [expr {14.5 * $pitch}]
proc plate_top {xc yc x bus} {
    global y
    rect metal6 [expr {$x - 0.9}] [expr {$yc + 2.0}] [expr {$x + 0.9}] [expr {$y($bus) + 0.9}]
    rect m5 [expr {$x - 0.6}] [expr {$y($bus) - 0.6}] [expr {$x + 0.6}] [expr {$y($bus) + 0.6}]
    rect via5 [expr {$x - 0.31}] [expr {$y($bus) - 0.31}] [expr {$x + 0.31}] [expr {$y($bus) + 0.31}]
    via $x $y($bus) m4 m5 0.13 0.2
    add $bus $x
}
proc plate_bottom {ytab x bus} {
    global y
    rect m5 [expr {$x - 0.3}] [expr {min($ytab, $y($bus)) - 0.3}] [expr {$x + 0.3}] [expr {max($ytab, $y($bus)) + 0.3}]
    via $x $y($bus) m4 m5 0.13 0.2
    add $bus $x
}
set xa [expr {$xcentre - 6.6}]
set xb [expr {$xcentre + 6.6}]
place CA mvb_ct $xa 0
place CB mvb_ct $xb 0
plate_top $xa 0 [expr {$xa + 3.0}] sp
plate_bottom 5.8 [expr {$xa - 3.5}] sn
plate_top $xb 0 [expr {$xb - 3.0}] sn
plate_bottom 5.8 [expr {$xb + 3.5}] sp

# CD beside the top row, bottom plate to vss
set xcd 56.0
set ycd 59.7
place CD mvb_cd $xcd $ycd
set xed [expr {$xcd - 9.6}]
rect metal6 [expr {$xed - 0.9}] [expr {$y(ed) - 0.9}] $xcd [expr {$y(ed) + 0.9}]
rect m5 [expr {$xed - 0.6}] [expr {$y(ed) - 0.6}] [expr {$xed + 0.6}] [expr {$y(ed) + 0.6}]
rect via5 [expr {$xed - 0.31}] [expr {$y(ed) - 0.31}] [expr {$xed + 0.31}] [expr {$y(ed) + 0.31}]
via $xed $y(ed) m4 m5 0.13 0.2
add ed $xed
plate_bottom [expr {$ycd - 7.5}] [expr {$xcd + 4.0}] vss_top

# RD across the top, en at its left end, ed at its right end
set yrd 69.2
set xrd -1.0
set ory [expr {$yrd + 48.18}]
place RD mvb_rd $xrd $ory
extblock $delayres $xrd $ory
link $delayres R2 $xrd $ory en
link $delayres R1 $xrd $ory ed
foreach pin {R1 R2} {
    lassign [terminal $delayres $pin $xrd $ory] x yt
    rect m2 [expr {$x - 0.3}] [expr {$yt - 0.15}] [expr {$x + 0.3}] [expr {$yt + 0.15}]
}

# joins on Metal5 at the sides
set xleft -3.0
set xright [expr {$xholdend + 2.0}]
riser $xleft {dp dp_gate dp_load}
riser [expr {$xleft - 1.2}] {dn dn_gate dn_load}
riser [expr {$xleft - 2.4}] {vss_low vss vss_mid vss_switch vss_cover vss_gate vss_top}
riser [expr {$xleft - 3.0}] {vdd_low vdd vdd_guard vdd_load vdd_cover vdd_top}
riser $xright {dn dn_gate dn_load}
riser [expr {$xright + 1.2}] {dp dp_gate dp_load}
riser [expr {$xright + 2.4}] {vdd_hold vdd}
riser [expr {$xright + 3.6}] {hold_low hold}

# Each of dp and dn has a shield bus on both sides in every channel, so the
# two see the same neighbours and no coupling to each other.
foreach {shield buses} {
    vss_mid {dp dn} vss_switch {dp dn} vss_cover {dp dn}
    vdd_low {dp_gate dn_gate} vss_gate {dp_gate dn_gate} vdd {dp_gate dn_gate}
    vdd_guard {dp_load dn_load} vdd_load {dp_load dn_load} vdd_cover {dp_load dn_load}
} {
    set ends {}
    foreach bus $buses {
        lappend ends {*}$xs($bus)
    }
    add $shield [tcl::mathfunc::max {*}$ends]
}

# no two verticals of different nets closer than the Metal3 pad spacing
foreach a $verticals {
    lassign $a net1 x1 low1 high1
    foreach b $verticals {
        lassign $b net2 x2 low2 high2
        if {$net1 ne $net2 && abs($x1 - $x2) < 0.47 && $low1 < $high2 + 0.2 && $low2 < $high1 + 0.2} {
            error "drops of $net1 and $net2 collide at x $x1, $x2"
        }
    }
}

set pins {vdd vss vtail vload trim3 trim2 trim1 trim0 en sp sn}
foreach bus [array names xs] {
    set low [tcl::mathfunc::min {*}$xs($bus)]
    bus $y($bus) $low [tcl::mathfunc::max {*}$xs($bus)]
    if {$bus in $pins} {
        pin $bus $low $y($bus)
    }
}
finish dartune_mvb
quit -noprompt
