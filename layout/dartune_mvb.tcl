source [file join [file dirname [info script]] common.tcl]

# Sizes as in xschem/generate/dartune_mvb.tcl: finger width and length in um,
# then fingers of each device
set size(switch) {10 0.13 6}
set size(tail) {10 0.6 17}
set size(clamp) {5 0.13 8}
set size(hold) {5 0.13 4}
set size(load) {1.2 0.13}
set size(timing) 9
set size(delay) 15.3
set size(delayres) {0.5 64}

# Rows of devices, bottom first. Each row has a channel above it (MOS drain and
# source, resistor top, cap plate named first) and one below it (MOS gate, resistor
# bottom, other plate, ring tie). A net in more than one channel is joined by a
# Metal5 vertical placed near the middle of its drops, clear of the cap plates.
# Matched devices share one diffusion, finger by finger, inside one guard ring.

# Two matched devices A and B on one shared rail, in pairs of fingers around
# each drain and mirrored so that both centroids fall in the middle. An odd
# count leaves one finger of each at the ends, so the strip begins and ends on
# a drain and its dummies stand apart; an even count ends on the rail with
# dummy fingers X in the strip.
proc centroid {count} {
    set odd [expr {$count % 2}]
    set keys [expr {$odd ? {BB AA} : {AA BB}}]
    set pattern [expr {$odd ? "A" : "X"}]
    for {set k 0} {$k < $count - $odd} {incr k} {
        append pattern [lindex $keys [expr {$k % 2}]]
    }
    append pattern [expr {$odd ? "B" : "X"}]
    return $pattern
}

# Contacts stay on Metal1 with one Via1 at the strip top, as in the doubler, so
# the drains see little Metal2 beside their sources.
lassign $size(switch) width length count
set switchleft [expr {($count + 1) / 2}]
set switchright [expr {$count - $switchleft}]
foreach fingers [lsort -unique [list $switchleft $switchright]] {
    make mvb_ns$fingers nmos $width $length $fingers 0 0
}
make mvb_nd nmos $width $length

lassign $size(tail) width length count
set tailpattern [centroid $count]
make mvb_nt nmos $width $length [string length $tailpattern] 100 0
make mvb_ntd nmos $width $length

lassign $size(clamp) width length count
set clamppattern [centroid $count]
make mvb_pc pmos $width $length [string length $clamppattern] 0 0
make mvb_pcd pmos $width $length

lassign $size(hold) width length count
make mvb_ph pmos $width $length $count 0 0

make mvb_pl pmos {*}$size(load) 32 0 0
make mvb_n1 nmos 1 0.13
make mvb_p1 pmos 1 0.13
make mvb_p2 pmos 2 0.13
make mvb_n05 nmos 0.5 0.13 1 0
make mvb_ct cmim $size(timing) $size(timing)
make mvb_cd cmim $size(delay) $size(delay)
make mvb_rd rppd {*}$size(delayres)

file delete -force dartune_mvb.mag
load dartune_mvb -force

# hold delay capacitor at the bottom, its resistor standing at the right side
set row(delay) [list [list CD mvb_cd ed vss {tab 5.0}]]

# trim gate switches, enable inverter and hold driver
set row(logic) [list \
    [one MG3N mvb_n1 g3 trim3 vload] [one MG2N mvb_n1 g2 trim2 vload] \
    [one MG1N mvb_n1 g1 trim1 vload] [one MG0N mvb_n1 g0 trim0 vload] \
    [one MIN mvb_n05 enb en vss] [one MD1N mvb_n05 edb ed vss] [one MD2N mvb_n1 hold edb vss] \
    [one MG3P mvb_p1 g3 trim3 vdd] [one MG2P mvb_p1 g2 trim2 vdd] \
    [one MG1P mvb_p1 g1 trim1 vdd] [one MG0P mvb_p1 g0 trim0 vdd] \
    [one MIP mvb_p1 enb en vdd] [one MD1P mvb_p1 edb ed vdd] [one MD2P mvb_p2 hold edb vdd]]

# Loads mirrored about the middle, each side in one strip with the code
# weights centred in it and a dummy at its outer end
set gates {vload 8 g3 4 g2 2 g1 1 g0 1 g1 1 g2 2 g3 4 vload 8}
set pattern ""
set loadp {X {vdd vdd vdd}}
set loadn {X {vdd vdd vdd}}
set key 0
foreach {gate count} $gates {
    append pattern [string repeat $key $count]
    dict set loadp $key [list dp $gate vdd]
    dict set loadn $key [list dn $gate vdd]
    incr key
}
set row(loads) [list \
    [strip LOADP mvb_pl vdd X$pattern $loadp] \
    [strip LOADN mvb_pl dn ${pattern}X $loadn]]

# Switches MS1 (A) and MS2 (B) as ABBA strips with dummies at the ends. The
# clamps MC1 (A) and MC2 (B) sit in common centroid between the halves, where
# both their gates and their drains meet the drain buses of the switch row.
set nets {A {dp dn sp} B {dn dp sn}}
set clampnets {A {dp dp vdd} B {dn dn vdd} X {vdd vdd vdd}}
proc outer {fingers drain source} {
    expr {$fingers % 2 ? $drain : $source}
}
if {[string index $clamppattern 0] eq "X"} {
    set clamps [list [strip CLAMP mvb_pc vdd $clamppattern $clampnets]]
} else {
    set clamps [list [one DC1 mvb_pcd vdd vdd vdd] [strip CLAMP mvb_pc dp $clamppattern $clampnets] \
        [one DC2 mvb_pcd vdd vdd vdd]]
}
set row(switch) [concat \
    [list [one DS1 mvb_nd vss vss vss] \
        [strip MS1A mvb_ns$switchleft sp [string repeat A $switchleft] $nets] \
        [strip MS2A mvb_ns$switchleft sn [string repeat B $switchleft] $nets]] \
    $clamps \
    [list [strip MS2B mvb_ns$switchright [outer $switchright dn sn] [string repeat B $switchright] $nets] \
        [strip MS1B mvb_ns$switchright [outer $switchright dp sp] [string repeat A $switchright] $nets] \
        [one DS2 mvb_nd vss vss vss]]]

# tails MT1 (A) and MT2 (B) in common centroid, MHOLD beside them
set tailnets {A {sp vtail vss} B {sn vtail vss} X {vss vss vss}}
if {[string index $tailpattern 0] eq "X"} {
    set tails [list [strip TAIL mvb_nt vss $tailpattern $tailnets]]
} else {
    set tails [list [one DT1 mvb_ntd vss vss vss] [strip TAIL mvb_nt sp $tailpattern $tailnets] \
        [one DT2 mvb_ntd vss vss vss]]
}
set row(tail) [concat $tails [list [strip HOLD mvb_ph vdd [string repeat H [lindex $size(hold) 2]] {H {sn hold vdd}}]]]

# timing capacitor halves, both plates leaving downwards
set tab [expr {$size(timing) / 2.0 - 1.5}]
set row(caps) [list \
    [list CA mvb_ct sp sn [list tab -$tab down 1]] {gap 2.0} \
    [list CB mvb_ct sn sp [list tab $tab down 1]]]

set order {delay logic loads switch tail caps}

# In the load and switch rows the rail contacts reach their guard ring on
# Metal1 and each ring is strapped and tied at both ends above its strips,
# since a drop beside every drain contact added about a third of the drain
# wiring.
set ringrows {loads switch}
set jumpers {}

# horizontal placement
foreach r $order {
    set placed {}
    set x 0.0
    set previous ""
    set gap ""
    set height 0.0
    set caps 0
    foreach item $row($r) {
        if {[lindex $item 0] eq "gap"} {
            set gap [lindex $item 1]
            continue
        }
        set cell [lindex $item 1]
        lassign [dict get [spots $cell] bbox] bx0 by0 bx1 by1
        if {$previous ne ""} {
            if {$gap eq ""} {
                set gap [expr {[ismos $cell] && [kind $cell] eq [kind $previous] ? 0.0 : 2.0}]
            }
            set x [expr {$x + $gap}]
        }
        lappend placed [list $item [expr {$x - $bx0}]]
        set x [expr {$x + $bx1 - $bx0}]
        set height [expr {max($height, $by1 - $by0)}]
        if {[kind $cell] eq "cmim"} {
            set caps 1
        }
        set previous $cell
        set gap ""
    }
    set shift [expr {round(-$x / 2.0 / 0.005) * 0.005}]
    set list {}
    foreach p $placed {
        lassign $p item ox
        lappend list [list $item [expr {$ox + $shift}]]
    }
    set members($r) $list
    set rowheight($r) $height
    set offset($r) [expr {$caps ? 2.4 : 1.0}]
}

# drops, listed per channel
foreach r $order {
    foreach side {d u} {
        set channels($r.$side) {}
        set channelnets($r.$side) {}
    }
}

# ring ties, one for each run of abutting MOS of one kind
foreach r $order {
    set run {}
    set members($r) [concat $members($r) {{{END} 0}}]
    foreach m $members($r) {
        lassign $m item ox
        set name [lindex $item 0]
        set cell [lindex $item 1]
        if {$name ne "END" && [ismos $cell]} {
            lassign [dict get [spots $cell] bbox] bx0 by0 bx1 by1
            if {[llength $run] && [kind $cell] eq [lindex $run 0] \
                    && abs($ox + $bx0 - [lindex $run 2]) < 0.001 \
                    && abs($by1 - $by0 - [lindex $run 3]) < 0.001} {
                lset run 2 [expr {$ox + $bx1}]
                continue
            }
        }
        if {[llength $run]} {
            lassign $run body x0 x1 height
            add $r.d [expr {$body eq "nmos" ? "vss" : "vdd"}] [list tie $x0 $x1]
            if {$r in $ringrows} {
                add $r.u [expr {$body eq "nmos" ? "vss" : "vdd"}] [list toptie $x0 $x1 $height]
            }
            set run {}
        }
        if {$name eq "END"} {
            break
        }
        if {[ismos $cell]} {
            lassign [dict get [spots $cell] bbox] bx0 by0 bx1 by1
            set run [list [kind $cell] [expr {$ox + $bx0}] [expr {$ox + $bx1}] [expr {$by1 - $by0}]]
        }
    }
    set members($r) [lrange $members($r) 0 end-1]
}

# terminals
foreach r $order {
    foreach m $members($r) {
        lassign $m item ox
        lassign $item name cell
        set nets [lrange $item 2 end]
        switch [kind $cell] {
            nmos - pmos {
                lassign $nets contacts gates
                set body [expr {[kind $cell] eq "nmos" ? "vss" : "vdd"}]
                foreach net $contacts x [dict get [spots $cell] contacts] {
                    if {$r in $ringrows && $net eq $body} {
                        lappend jumpers [list $r $cell $x $ox]
                    } else {
                        add $r.u $net [list contact $cell $x $ox]
                    }
                }
                # neighbouring gates of one net share a strap and a single drop
                set run {}
                set previous ""
                foreach net [concat $gates END] x [concat [dict get [spots $cell] gates] 0] {
                    if {$net ne $previous && [llength $run]} {
                        add $r.d $previous [list gates $cell $run $ox]
                        set run {}
                    }
                    lappend run $x
                    set previous $net
                }
            }
            rppd - rsil {
                lassign $nets top bottom
                add $r.u $top [list pin $cell R1 $ox]
                add $r.d $bottom [list pin $cell R2 $ox]
            }
            cmim {
                lassign $nets top bottom options
                set flip [expr {[dict exists $options flip] ? [dict get $options flip] : 0}]
                set tab [dict get $options tab]
                if {[dict exists $options down]} {
                    add $r.d $top [list topplate $cell $ox down]
                    add $r.d $bottom [list plate $cell $ox $tab down]
                } elseif {$flip} {
                    add $r.u $bottom [list plate $cell $ox $tab up]
                    add $r.d $top [list topplate $cell $ox down]
                } else {
                    add $r.u $top [list topplate $cell $ox up]
                    add $r.d $bottom [list plate $cell $ox $tab down]
                }
            }
        }
    }
}

# Bus order away from each row. Each drain bus has a quiet or like-phase bus
# on both sides.
array set busorder {
    loads.u {dp dn vdd}
    switch.d {dn vss dp}
    switch.u {dp vdd dn sp vss sn}
    tail.u {vss sp vdd sn}
    caps.d {sn sp}
}
set pairs {dp dn sp sn}
foreach channel [array names channelnets] {
    if {[info exists busorder($channel)]} {
        set sorted [lmap net $busorder($channel) {expr {$net in $channelnets($channel) ? $net : [continue]}}]
        foreach net $channelnets($channel) {
            if {$net ni $sorted} {
                lappend sorted $net
            }
        }
        set channelnets($channel) $sorted
    }
}

array set close {switch 1.0}
# Vertical placement, the buses of the drain and plate channels at 1.5 um.
# The load drains dp and dn lie on either side of the middle, so they share
# one track and see the same neighbours.
array set share {loads.u,dn dp}
foreach r $order {
    foreach side {d u} {
        set pitch($r.$side) [expr {$r in {delay logic} ? 0.6 : 1.5}]
    }
    if {[info exists close($r)]} {
        set pitch($r.u) $close($r)
    }
}
set ybot 0.0
set last ""
foreach r $order {
    set nd [tracks $r.d]
    if {$last ne ""} {
        set ybot [expr {$top + 1.2 + $offset($r) + $pitch($r.d) * ($nd - 1)}]
    }
    set rowbottom($r) $ybot
    set rowtop($r) [expr {$ybot + $rowheight($r)}]
    foreach side {d u} sign {-1 1} base [list $ybot $rowtop($r)] {
        set k 0
        foreach net $channelnets($r.$side) {
            if {[info exists share($r.$side,$net)]} {
                set busy($r.$side,$net) $busy($r.$side,$share($r.$side,$net))
                continue
            }
            set busy($r.$side,$net) [expr {$base + $sign * ($offset($r) + $pitch($r.$side) * $k)}]
            incr k
        }
    }
    set top [expr {$rowtop($r) + $offset($r) + $pitch($r.u) * ([tracks $r.u] - 1)}]
    set last $r
}

# cells
foreach r $order {
    foreach m $members($r) {
        lassign $m item ox
        lassign $item name cell
        lassign [dict get [spots $cell] bbox] bx0 by0 bx1 by1
        set oy [expr {$rowbottom($r) - $by0}]
        if {[llength [dict get $cells $cell]] > 2} {
            lassign [dict get $cells $cell] kind turned base orientation
            box [um $ox] [um $oy] [um $ox] [um $oy]
            getcell $base $orientation child 0 0 parent [um $ox] [um $oy]
            identify $name
        } else {
            place $name $cell $ox $oy
        }
        if {[kind $cell] eq "rppd"} {
            extblock [spots $cell] $ox $oy
        }
        if {[kind $cell] eq "cmim"} {
            obstacle [expr {$ox + $bx0}] [expr {$oy + $by0}] [expr {$ox + $bx1}] [expr {$oy + $by1}]
        }
    }
}

# Metal1 from each ring-tied contact to the top of its ring
foreach jumper $jumpers {
    lassign $jumper r cell xc ox
    set spots [spots $cell]
    set oy [expr {$rowbottom($r) - [lindex [dict get $spots bbox] 1]}]
    set y [expr {$oy + [dict get $spots cy] + max(0.0, [dict get $spots w] / 2.0 - 0.18)}]
    set x [expr {$ox + $xc}]
    rect m1 [expr {$x - 0.08}] $y [expr {$x + 0.08}] [expr {$oy + [lindex [dict get $spots bbox] 3] - 0.46}]
}

# drops
foreach r $order {
    foreach side {d u} {
        set channel $r.$side
        foreach drop $channels($channel) {
            lassign $drop net what
            set ybus $busy($channel,$net)
            set type [lindex $what 0]
            switch $type {
                pin {
                    lassign $what type cell pin ox
                    lassign [dict get [spots $cell] bbox] bx0 by0
                    set oy [expr {$rowbottom($r) - $by0}]
                    lassign [terminal [spots $cell] $pin $ox $oy] x y
                    if {[kind $cell] in {rsil rppd}} {
                        rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
                    }
                    drop $x $y $ybus
                    lappend xs($channel,$net) $x
                }
                gates {
                    lassign $what type cell run ox
                    set spots [spots $cell]
                    set oy [expr {$rowbottom($r) - [lindex [dict get $spots bbox] 1]}]
                    set yg [expr {$oy + [dict get $spots gy]}]
                    foreach xg $run {
                        set x [expr {$ox + $xg}]
                        if {[dict get $spots viagate]} {
                            set y [expr {$yg - 0.6}]
                            rect m2 [expr {$x - 0.1}] [expr {$yg - 0.9}] [expr {$x + 0.1}] [expr {$yg + 0.145}]
                        } else {
                            set y [expr {$yg - 0.34}]
                            rect m1 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.34}]
                            via $x $y m1 m2
                            rect m2 [expr {$x - 0.13}] [expr {$y - 0.66}] [expr {$x + 0.13}] [expr {$y + 0.15}]
                        }
                    }
                    set x0 [expr {$ox + [lindex $run 0]}]
                    set x1 [expr {$ox + [lindex $run end]}]
                    if {$x1 > $x0} {
                        rect m2 [expr {$x0 - 0.13}] [expr {$y - 0.13}] [expr {$x1 + 0.13}] [expr {$y + 0.13}]
                    }
                    set x [expr {$ox + [lindex $run [expr {[llength $run] / 2}]]}]
                    drop $x $y $ybus
                    lappend xs($channel,$net) $x
                }
                contact {
                    lassign $what type cell xc ox
                    set spots [spots $cell]
                    set oy [expr {$rowbottom($r) - [lindex [dict get $spots bbox] 1]}]
                    set x [expr {$ox + $xc}]
                    # via at the top of the strip, so the drops run short
                    set y [expr {$oy + [dict get $spots cy] + max(0.0, [dict get $spots w] / 2.0 - 0.18)}]
                    if {![dict get $spots metal2]} {
                        via $x $y m1 m2
                        rect m1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
                    }
                    rect m2 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.5}]
                    drop $x $y $ybus
                    lappend xs($channel,$net) $x
                }
                toptie {
                    lassign $what type x0 x1 height
                    set yt [expr {$rowbottom($r) + $height - 0.46}]
                    rect m1 [expr {$x0 - 0.7}] [expr {$yt - 0.2}] [expr {$x1 + 0.7}] [expr {$yt + 0.08}]
                    foreach xt [list [expr {$x0 - 0.5}] [expr {$x1 + 0.5}]] {
                        via $xt $yt m1 m3 0.13 0.2
                        rect m3 [expr {$xt - 0.1}] $yt [expr {$xt + 0.1}] [expr {$ybus + 0.15}]
                        via $xt $ybus m3 m4
                        lappend xs($channel,$net) $xt
                    }
                }
                tie {
                    lassign $what type x0 x1
                    set xt [expr {$x0 - 0.5}]
                    set yt [expr {$rowbottom($r) + 0.46}]
                    rect m1 [expr {$xt - 0.2}] [expr {$yt - 0.08}] [expr {$x1 - 0.38}] [expr {$yt + 0.08}]
                    via $xt $yt m1 m3 0.13 0.2
                    rect m3 [expr {$xt - 0.1}] [expr {$ybus - 0.15}] [expr {$xt + 0.1}] $yt
                    via $xt $ybus m3 m4
                    lappend xs($channel,$net) $xt
                }
                plate {
                    lassign $what type cell ox tab direction
                    lassign [dict get [spots $cell] bbox] bx0 by0 bx1 by1
                    set xt [expr {$ox + $tab}]
                    if {$direction eq "up"} {
                        set y0 [expr {$rowbottom($r) + $by1 - $by0 - 0.3}]
                        set y1 [expr {$ybus + 0.15}]
                    } else {
                        set y0 [expr {$ybus - 0.15}]
                        set y1 [expr {$rowbottom($r) + 0.3}]
                    }
                    rect m5 [expr {$xt - 0.3}] $y0 [expr {$xt + 0.3}] $y1
                    obstacle [expr {$xt - 0.3}] $y0 [expr {$xt + 0.3}] $y1
                    via $xt $ybus m4 m5
                    lappend xs($channel,$net) $xt
                }
                topplate {
                    lassign $what type cell ox direction
                    lassign [dict get [spots $cell] bbox] bx0 by0
                    set oy [expr {$rowbottom($r) - $by0}]
                    if {$direction eq "up"} {
                        set yv [expr {$rowtop($r) + 1.0}]
                        rect metal6 [expr {$ox - 0.9}] $oy [expr {$ox + 0.9}] [expr {$yv + 0.9}]
                    } else {
                        set yv [expr {$rowbottom($r) - 1.0}]
                        rect metal6 [expr {$ox - 0.9}] [expr {$yv - 0.9}] [expr {$ox + 0.9}] $oy
                    }
                    rect via5 [expr {$ox - 0.31}] [expr {$yv - 0.31}] [expr {$ox + 0.31}] [expr {$yv + 0.31}]
                    rect m5 [expr {$ox - 0.6}] [expr {$yv - 0.6}] [expr {$ox + 0.6}] [expr {$yv + 0.6}]
                    set y0 [expr {min($yv, $ybus) - 0.15}]
                    set y1 [expr {max($yv, $ybus) + 0.15}]
                    rect m5 [expr {$ox - 0.2}] $y0 [expr {$ox + 0.2}] $y1
                    obstacle [expr {$ox - 0.6}] [expr {min($yv - 0.6, $y0)}] [expr {$ox + 0.6}] [expr {max($yv + 0.6, $y1)}]
                    via $ox $ybus m4 m5
                    lappend xs($channel,$net) $ox
                }
            }
        }
    }
}

# RD stands right of the rows from the logic row up, ed at its foot on the
# logic row's gate channel and en coming down from its head on Metal5
set xright 0.0
foreach r $order {
    foreach m $members($r) {
        lassign $m item ox
        set xright [expr {max($xright, $ox + [lindex [dict get [spots [lindex $item 1]] bbox] 2])}]
    }
}
lassign [dict get [spots mvb_rd] bbox] bx0 by0
set xrd [expr {$xright + 2.0 - $bx0}]
set yrd [expr {$rowbottom(logic) - $by0}]
place RD mvb_rd $xrd $yrd
extblock [spots mvb_rd] $xrd $yrd
lassign [terminal [spots mvb_rd] R2 $xrd $yrd] x y
rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
drop $x $y $busy(logic.d,ed)
lappend xs(logic.d,ed) $x
lassign [terminal [spots mvb_rd] R1 $xrd $yrd] x y
via $x $y m2 m5 0.13 0.2
rect m5 [expr {$x - 0.15}] [expr {$busy(logic.d,en) - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
via $x $busy(logic.d,en) m4 m5 0.13 0.2
lappend xs(logic.d,en) $x

# joins between channels, the sensitive nets first
set allnets {}
foreach r $order {
    foreach side {d u} {
        foreach net $channelnets($r.$side) {
            lappend where($net) $r.$side
            if {$net ni $allnets} {
                lappend allnets $net
            }
        }
    }
}
set first {dp dn sp sn}
set joins [concat $first [lmap net $allnets {expr {$net in $first ? [continue] : $net}}]]

# The two nets of a pair get mirrored joins, since the rows are mirrored about x = 0.
foreach net $joins {
    if {![info exists where($net)] || [llength $where($net)] < 2} {
        continue
    }
    if {$net in $pairs && [lsearch $pairs $net] % 2 == 1} {
        continue
    }
    lassign [span $net] centre y0 y1
    set other ""
    if {$net in $pairs} {
        set other [lindex $pairs [expr {[lsearch $pairs $net] + 1}]]
        lassign [span $other] centre1 z0 z1
    }
    for {set k 0} {$k < 4000} {incr k} {
        set step [expr {($k % 2 ? -1 : 1) * (($k + 1) / 2) * 0.1}]
        set xj [expr {round(($centre + $step) / 0.005) * 0.005}]
        if {![clear $xj $y0 $y1]} {
            continue
        }
        if {$other eq ""} {
            break
        }
        if {abs($xj) > 0.6 && [clear [expr {-$xj}] $z0 $z1]} {
            break
        }
    }
    joinnet $net $xj
    if {$other ne ""} {
        joinnet $other [expr {-$xj}]
    }
}

# nets on one track must not meet
foreach key [array names share] {
    lassign [split $key ,] channel net
    set other $share($key)
    set a [lsort -real $xs($channel,$net)]
    set b [lsort -real $xs($channel,$other)]
    if {[lindex $a end] + 1.2 > [lindex $b 0] && [lindex $b end] + 1.2 > [lindex $a 0]} {
        error "$net and $other overlap on their shared track in $channel"
    }
}

# buses and ports
set ports {vdd vss vtail vload trim3 trim2 trim1 trim0 en sp sn}
foreach r $order {
    foreach side {d u} {
        set channel $r.$side
        foreach net $channelnets($channel) {
            set low [tcl::mathfunc::min {*}$xs($channel,$net)]
            bus $busy($channel,$net) $low [tcl::mathfunc::max {*}$xs($channel,$net)]
            if {$net in $ports} {
                pin $net $low $busy($channel,$net)
                set ports [lsearch -all -inline -not -exact $ports $net]
            }
        }
    }
}

finish dartune_mvb
quit -noprompt
