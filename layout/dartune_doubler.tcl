source [file join [file dirname [info script]] common.tcl]

# Rows of devices, bottom first. Each row has a channel above it (MOS drain and
# source, resistor top, cap plate named first) and one below it (MOS gate, resistor
# bottom, other plate, ring tie). A net in more than one channel is joined by a
# Metal5 vertical placed near the middle of its drops, clear of the cap plates.
# Matched devices share one diffusion, finger by finger, inside one guard ring.

# The signal strips keep their contacts on Metal1 alone and take Via1 at the top
# only, since Metal2 over every contact doubled the coupling of the drains to
# the sources beside them.
make dbl_nq nmos 4 0.13 48 0 0
make dbl_npre2 nmos 4 0.13 20 0 0
make dbl_npre1 nmos 4 0.13 10 0 0
make dbl_nt nmos 10 0.75 18
make dbl_ntail2 nmos 3.625 0.26 18
make dbl_ntail1 nmos 3.75 0.26 10
make dbl_nref nmos 4.25 0.75 10
make dbl_nrefp nmos 3 0.26 2
make dbl_nrep nmos 5 0.13 6 0 0
make dbl_nrepp nmos 3.3 0.13 2 0 0
make dbl_nmir nmos 2 1 4
make dbl_n4 nmos 4 0.13
make dbl_n1 nmos 1 0.13
# The 0.5 um device has its drain and source pads too close above the gate
# for a Via1 there, so its gate leaves on Metal1.
make dbl_n05 nmos 0.5 0.13 1 0
make dbl_p1 pmos 1 0.13
make dbl_pmir pmos 4 0.5 22
make dbl_r11 rppd 1 11
make dbl_r53 rppd 2 5.3
make dbl_r45 rppd 2 4.5
make dbl_r9 rppd 1 9
make dbl_r285 rppd 1 2.85
make dbl_rl rsil 0.5 65
make dbl_rl2 rsil 2 56
make dbl_c14 cmim 14.2 14.2
make dbl_c18 cmim 18.3 18.3
turn dbl_rl
turn dbl_rl2

file delete -force dartune_doubler.mag
load dartune_doubler -force

# tails M5 and M6 sharing their drains, dummies at the ends
set row(tail) [list [strip TAIL dbl_nt vss XAABBBBAAAABBBBAAX \
    {A {s1 nt vss} B {s2 nt vss} X {vss vss vss}}]]

# Gilbert quad: large M1 (A) and M3 (B), small M4 (C) and M2 (D) in the middle
set nets {A {M1 dl gp s1} B {M3 dl gn s2} C {M4 dbl gn s1} D {M2 dbl gp s2}}
set row(quad) [list \
    [one DQ1 dbl_n4 vss vss vss] \
    [strip QUAD dbl_nq s1 AAAAABBBBBBAAAAAABBBBBDCCDBBBBBAAAAAABBBBBBAAAAA \
        [dict map {key value} $nets {lrange $value 1 end}]] \
    [one DQ2 dbl_n4 vss vss vss]]

# loads and gate bias of the cell, coupling caps of the second pair, pull-ups
# of the second pair's gates
set row(cellpass) [list \
    [list RPB dbl_r45 op vdd] {gap 2.0} \
    [list CCP dbl_c18 op gp {tab 6.0}] {gap 2.0} \
    [list RBP dbl_r9 vg gp] {gap 2.0} \
    [one MPUJP dbl_p1 jp en vdd] [one MPUJN dbl_p1 jn en vdd] {gap 2.0} \
    [list RBN dbl_r9 vg gn] {gap 2.0} \
    [list CCN dbl_c18 on gn {tab -6.0}] {gap 2.0} \
    [list RPA dbl_r45 on vdd]]

# drain loads of the quad lying across, pull-ups of its gates between them
set row(loads) [list \
    [list RL dbl_rl/270 vdd dbl] {gap 2.0} \
    [one MPUP dbl_p1 gp en vdd] [one MPUN dbl_p1 gn en vdd] {gap 2.0} \
    [list RL2 dbl_rl2/270 dl vdd]]

# second preamp pair M7 (A) and M8 (B), tail M9 on both sides
set tail2 {M {sa ntp vss} X {vss vss vss}}
set row(pre2) [list \
    [strip TAILP2A dbl_ntail2 vss X[string repeat M 16]X $tail2] \
    [one DP1 dbl_n4 vss vss vss] \
    [strip PRE2 dbl_npre2 sa AABBBBAABBAABBAAAABB {A {on jp sa} B {op jn sa}}] \
    [one DP2 dbl_n4 vss vss vss] \
    [strip TAILP2B dbl_ntail2 vss X[string repeat M 16]X $tail2]]

# first pair's loads and caps, input caps and their bias, mirrored about the middle
set row(prepass) [list \
    [list R10 dbl_r53 o1n vdd] {gap 1.5} \
    [list R12 dbl_r11 vgp jp] {gap 2.0} \
    [list C10 dbl_c18 o1n jp {tab 6.0}] {gap 2.0} \
    [one MPUIP dbl_p1 ip en vdd] {gap 2.0} \
    [list RIP dbl_r11 ip vgp] {gap 2.0} \
    [list CIP dbl_c14 sp ip {tab 5.0 flip 1}] {gap 2.0} \
    [list CIN dbl_c14 sn in {tab -5.0 flip 1}] {gap 2.0} \
    [list RIN dbl_r11 in vgp] {gap 2.0} \
    [one MPUIN dbl_p1 in en vdd] {gap 2.0} \
    [list C11 dbl_c18 o1p jn {tab -6.0}] {gap 2.0} \
    [list R13 dbl_r11 vgp jn] {gap 1.5} \
    [list R11 dbl_r53 o1p vdd]]

# first preamp pair M10 (A) and M11 (B), tail M12 on both sides
set tail1 {M {s0 ntp vss} X {vss vss vss}}
set row(pre1) [list \
    [strip TAILP1A dbl_ntail1 vss X[string repeat M 8]X $tail1] \
    [one DR1 dbl_n4 vss vss vss] \
    [strip PRE1 dbl_npre1 o1n ABBAABBAAB {A {o1n ip s0} B {o1p in s0}}] \
    [one DR2 dbl_n4 vss vss vss] \
    [strip TAILP1B dbl_ntail1 vss X[string repeat M 8]X $tail1]]

# bias and enable, NMOS
set row(biasn) [list \
    [strip REF dbl_nref vss X[string repeat T 8]X {T {nt nt vss} X {vss vss vss}}] \
    [strip REFP dbl_nrefp vss PP {P {ntp ntp vss}}] \
    [strip REP dbl_nrep sr RRRRRR {R {vg vg sr}}] \
    [strip REPP dbl_nrepp sr QQ {Q {vgp vgp sr}}] \
    [strip MIRN dbl_nmir vss NNNN {N {pd vt vss}}] \
    [one MSW dbl_n4 vbias en vt] \
    [one MOFF dbl_n1 vt enb vss] \
    [one MI2 dbl_n05 enb en vss] \
    [one MTOFF dbl_n1 nt enb vss] \
    [one MTPOFF dbl_n1 ntp enb vss] \
    [one MSR dbl_n4 rb en vss] \
    [one DB2 dbl_n4 vss vss vss] {gap 2.0} \
    [list RS dbl_r285 rb sr]]

# bias mirror and enable, PMOS: MP2 (A), MP3 (B), MP4 (C), MP5 (D), diode MP1 (E)
set row(biasp) [list \
    [strip MIRP dbl_pmir vdd XCCAABBAABBEEDDBBAACCX \
        {A {vg pd vdd} B {nt pd vdd} C {vgp pd vdd} D {ntp pd vdd} E {pd pd vdd} X {vdd vdd vdd}}] \
    [one MPU dbl_p1 pd en vdd] \
    [one MI1 dbl_p1 enb en vdd]]

set order {tail quad loads cellpass pre2 prepass pre1 biasn biasp}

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
                    && abs($ox + $bx0 - [lindex $run 2]) < 0.001} {
                lset run 2 [expr {$ox + $bx1}]
                continue
            }
        }
        if {[llength $run]} {
            lassign $run body x0 x1
            add $r.d [expr {$body eq "nmos" ? "vss" : "vdd"}] [list tie $x0 $x1]
            set run {}
        }
        if {$name eq "END"} {
            break
        }
        if {[ismos $cell]} {
            lassign [dict get [spots $cell] bbox] bx0 by0 bx1 by1
            set run [list [kind $cell] [expr {$ox + $bx0}] [expr {$ox + $bx1}]]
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
                foreach net $contacts x [dict get [spots $cell] contacts] {
                    add $r.u $net [list contact $cell $x $ox]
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
                if {$flip} {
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

# Bus order away from each row. Each net of a pair gets like neighbours where the
# channel allows, and the pairs with no order here sit on neighbouring buses.
array set busorder {
    tail.u {s1 s2 vss}
    quad.d {gp gn vss}
    quad.u {s1 s2 dbl dl vss}
    loads.u {dl vdd gp gn}
    cellpass.d {vdd gp gn en}
    cellpass.u {vdd op on vg jp jn}
    pre2.d {jp jn vss ntp}
    pre2.u {sa on op vss}
    pre1.d {ip in vss ntp}
    pre1.u {s0 o1n o1p vss}
}
set pairs {gp gn s1 s2 op on jp jn ip in o1n o1p}
foreach channel [array names channelnets] {
    if {[info exists busorder($channel)]} {
        set sorted [lmap net $busorder($channel) {expr {$net in $channelnets($channel) ? $net : [continue]}}]
        foreach net $channelnets($channel) {
            if {$net ni $sorted} {
                lappend sorted $net
            }
        }
        set channelnets($channel) $sorted
        continue
    }
    foreach {p n} $pairs {
        set list $channelnets($channel)
        set a [lsearch $list $p]
        set b [lsearch $list $n]
        if {$a < 0 || $b < 0 || abs($a - $b) == 1} {
            continue
        }
        set list [lreplace $list $b $b]
        set a [lsearch $list $p]
        set channelnets($channel) [linsert $list [expr {$a + 1}] $n]
    }
}

# Vertical placement. The signal rows' buses are spaced at 1.5 um, since their
# wiring capacitance at 0.6 um cost much of the doubled output.
foreach r $order {
    set pitch($r) [expr {$r in {biasn biasp} ? 0.6 : 1.5}]
}
set ybot 0.0
set last ""
foreach r $order {
    set nd [llength $channelnets($r.d)]
    if {$last ne ""} {
        set ybot [expr {$top + 1.2 + $offset($r) + $pitch($r) * ($nd - 1)}]
    }
    set rowbottom($r) $ybot
    set rowtop($r) [expr {$ybot + $rowheight($r)}]
    set k 0
    foreach net $channelnets($r.d) {
        set busy($r.d,$net) [expr {$ybot - $offset($r) - $pitch($r) * $k}]
        incr k
    }
    set k 0
    foreach net $channelnets($r.u) {
        set busy($r.u,$net) [expr {$rowtop($r) + $offset($r) + $pitch($r) * $k}]
        incr k
    }
    set top [expr {$rowtop($r) + $offset($r) + $pitch($r) * ([llength $channelnets($r.u)] - 1)}]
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
                    if {[kind $cell] eq "rsil"} {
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
set first {dbl dl gp gn s1 s2 op on jp jn ip in o1p o1n sa s0}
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

# buses and ports
set ports {vdd vss vbias en sp sn dbl}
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

finish dartune_doubler
quit -noprompt
