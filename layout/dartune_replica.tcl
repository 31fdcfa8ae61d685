source [file join [file dirname [info script]] common.tcl]

set switch [mos replica_sw nmos 10 0.13]
set tail [mos replica_tail nmos 10 0.6]
set load [mos replica_load pmos 0.6 0.13 1]
set gaten [mos replica_gaten nmos 1 0.13 1]
set gatep [mos replica_gatep pmos 1 0.13 1]
set filter [device replica_rf rppd {w 1 l 8 bar 0 guard 0} {R1 R2}]
set cap [device replica_cf cap_cmim {w 18 l 18} {C1 C2}]

file delete -force dartune_replica.mag
load dartune_replica -force

# channels, with a free track on each side of vrep
array set y {
    en -7.0 vtail -7.6 vss_low -8.2 vload -13.9
    rs 7.0 vss 7.6 vrep 8.5 vdd 9.4
    vctl 13.4 g3 14.0 g2 14.6 g1 15.2 g0 15.8 vdd_high 16.4 vss_high 17.0
    trim3 21.8 trim2 22.4 trim1 23.0 trim0 23.6
}
set yload 11.2
set ygate 19.1
set pitch 2.45
set xvss -2.5
set xvdd -3.1

proc add {net x} {
    global xs
    lappend xs($net) $x
}

# The small load fingers have D and S strips under the Metal2 minimum area, so
# each gets a patch toward its bus.
proc patch {spots pin x0 y0 ybus} {
    lassign [terminal $spots $pin $x0 $y0] x y
    if {$ybus < $y} {
        rect m2 [expr {$x - 0.1}] [expr {$y - 0.65}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    } else {
        rect m2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.65}]
    }
}

proc ring_tie {spots x0 y0 ybus net} {
    lassign [dict get $spots bbox] left
    set xt [expr {$x0 + $left - 0.5}]
    rect m1 [expr {$xt - 0.2}] [expr {$y0 - 0.3}] [expr {$x0 + $left + 0.46}] [expr {$y0 + 0.3}]
    via $xt $y0 m1 m3 0.13 0.2
    set low [expr {min($y0, $ybus) - 0.15}]
    set high [expr {max($y0, $ybus) + 0.15}]
    rect m3 [expr {$xt - 0.1}] $low [expr {$xt + 0.1}] $high
    via $xt $ybus m3 m4
    add $net $xt
}

# NMOS row: dummy, MS, MT and MTX, dummy
set x 0.0
place DN0 replica_sw $x 0
foreach pin {D S} {
    add vss [connect $switch $pin $x 0 $y(vss)]
}
add vss_low [connect $switch G $x 0 $y(vss_low)]
ring_tie $switch $x 0 $y(vss) vss
for {set k 0} {$k < 5} {incr k} {
    set x [expr {$x + $pitch}]
    place MS_$k replica_sw $x 0
    add vrep [connect $switch D $x 0 $y(vrep)]
    add rs [connect $switch S $x 0 $y(rs)]
    add en [connect $switch G $x 0 $y(en)]
}
set x [expr {$x + 1.225 + 1.46}]
for {set k 0} {$k < 14} {incr k} {
    place MT_$k replica_tail $x 0
    add rs [connect $tail D $x 0 $y(rs)]
    add vss [connect $tail S $x 0 $y(vss)]
    add vtail [connect $tail G $x 0 $y(vtail)]
    set x [expr {$x + 2.92}]
}
place DN1 replica_tail $x 0
foreach pin {D S} {
    add vss [connect $tail $pin $x 0 $y(vss)]
}
add vss_low [connect $tail G $x 0 $y(vss_low)]
set xright [expr {$x + 1.46}]

# PMOS load row, upside down, common centroid by code weight
set order {}
for {set k 0} {$k < 31} {incr k} {
    lappend order [list [expr {abs($k - 15)}] $k]
}
set names {}
foreach {device count} {ML00 1 ML1 2 ML2 4 ML3 8 ML0 16} {
    lappend names {*}[lrepeat $count $device]
}
set slot [lrepeat 31 ""]
foreach entry [lsort -integer -index 0 $order] name $names {
    lset slot [lindex $entry 1] $name
}
array set loadgate {ML0 vctl ML3 g3 ML2 g2 ML1 g1 ML00 g0}

set x 0.0
place DP0 replica_load $x $yload
foreach pin {D S} {
    patch $load $pin $x $yload $y(vdd)
    add vdd [connect $load $pin $x $yload $y(vdd)]
}
add vdd_high [connect $load G $x $yload $y(vdd_high)]
ring_tie $load $x $yload $y(vdd) vdd
set index 0
foreach name $slot {
    set x [expr {$x + $pitch}]
    place ${name}_$index replica_load $x $yload
    patch $load D $x $yload $y(vrep)
    add vrep [connect $load D $x $yload $y(vrep)]
    patch $load S $x $yload $y(vdd)
    add vdd [connect $load S $x $yload $y(vdd)]
    add $loadgate($name) [connect $load G $x $yload $y($loadgate($name))]
    incr index
}
set x [expr {$x + $pitch}]
place DP1 replica_load $x $yload
foreach pin {D S} {
    patch $load $pin $x $yload $y(vdd)
    add vdd [connect $load $pin $x $yload $y(vdd)]
}
add vdd_high [connect $load G $x $yload $y(vdd_high)]

# Trim gate switches, upside down above the gate channel. They sit half a
# pitch off the load fingers, so their drops miss the load gate drops.
set x [expr {1.225 + 12 * $pitch}]
foreach {kind cell spots source tie} [list \
        N replica_gaten $gaten vctl vss_high \
        P replica_gatep $gatep vdd_high vdd_high] {
    set first 1
    foreach bit {3 2 1 0} {
        place MG${bit}$kind $cell $x $ygate
        add g$bit [connect $spots D $x $ygate $y(g$bit)]
        add $source [connect $spots S $x $ygate $y($source)]
        add trim$bit [connect $spots G $x $ygate $y(trim$bit)]
        if {$first} {
            ring_tie $spots $x $ygate $y($tie) $tie
            set first 0
        }
        set x [expr {$x + $pitch}]
    }
    set x [expr {$x + $pitch}]
}

# Filter resistor on a load-row cell boundary, so its rise to vctl misses the drops
set xrf [expr {1.225 + 24 * $pitch}]
place RF replica_rf $xrf 0
extblock $filter $xrf 0
add vctl [connect $filter R1 $xrf 0 $y(vctl)]
add vload [connect $filter R2 $xrf 0 $y(vload)]

# CF: top plate vload leaves downwards on TopMetal1, bottom plate to vdd
set xcf [expr {$xrf + 1.5 + 9.6}]
set ycf [expr {6.4 - 9.6}]
place CF replica_cf $xcf $ycf
rect metal6 [expr {$xcf - 0.9}] [expr {$y(vload) - 0.9}] [expr {$xcf + 0.9}] $ycf
rect m5 [expr {$xcf - 0.6}] [expr {$y(vload) - 0.6}] [expr {$xcf + 0.6}] [expr {$y(vload) + 0.6}]
rect via5 [expr {$xcf - 0.31}] [expr {$y(vload) - 0.31}] [expr {$xcf + 0.31}] [expr {$y(vload) + 0.31}]
via $xcf $y(vload) m4 m5 0.13 0.2
add vload $xcf
set xtab [expr {$xcf + 8.0}]
rect m5 [expr {$xtab - 0.3}] 6.0 [expr {$xtab + 0.3}] [expr {$y(vdd) + 0.3}]
via $xtab $y(vdd) m4 m5 0.13 0.2
add vdd $xtab

# power joins on Metal5 at the left side
foreach net {vss vss_low vss_high} {
    via $xvss $y($net) m4 m5 0.13 0.2
    add $net $xvss
}
rect m5 [expr {$xvss - 0.15}] [expr {$y(vss_low) - 0.15}] [expr {$xvss + 0.15}] [expr {$y(vss_high) + 0.15}]
foreach net {vdd vdd_high} {
    via $xvdd $y($net) m4 m5 0.13 0.2
    add $net $xvdd
}
rect m5 [expr {$xvdd - 0.15}] [expr {$y(vdd) - 0.15}] [expr {$xvdd + 0.15}] [expr {$y(vdd_high) + 0.15}]

foreach net [array names xs] {
    set low [tcl::mathfunc::min {*}$xs($net)]
    bus $y($net) $low [tcl::mathfunc::max {*}$xs($net)]
    if {$net ni {rs vss_low vss_high vdd_high g3 g2 g1 g0}} {
        pin $net $low $y($net)
    }
}
finish dartune_replica
quit -noprompt
