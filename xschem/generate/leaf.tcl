#!/usr/bin/env tclsh
# Types out leaf schematics and symbols from their device lists:
#   tclsh xschem/generate/leaf.tcl CELL ...   (reads xschem/generate/CELL.tcl)

namespace eval ::leaf {
    variable here [file dirname [file normalize [info script]]]
    variable folder [file dirname $here]
    variable kit sg13g2_pr
}

# device list commands
proc cell {title} {
    set ::leaf::title $title
    set ::leaf::ports {}
    set ::leaf::devices {}
    set ::leaf::notes {}
}

proc port {kind net} {
    if {$kind ni {ipin opin iopin}} {
        error "port $net: kind $kind is not ipin, opin or iopin"
    }
    lappend ::leaf::ports [list $kind $net]
}

proc nmos {name d g s w l ng {note ""} {body vss}} {
    lappend ::leaf::devices [list mos nmos $name [list d $d g $g s $s b $body] \
        "l=$l w=$w ng=$ng m=1 model=sg13_lv_nmos spiceprefix=X" $note]
}

proc pmos {name d g s w l ng {note ""} {body vdd}} {
    lappend ::leaf::devices [list mos pmos $name [list s $s g $g d $d b $body] \
        "l=$l w=$w ng=$ng m=1 model=sg13_lv_pmos spiceprefix=X" $note]
}

proc resistor {model name p m w l note} {
    lappend ::leaf::devices [list two $model $name [list p $p m $m] \
        "w=$w l=$l model=$model body=vss spiceprefix=X b=0 m=1" $note]
}
proc rppd {name p m w l {note ""}} { resistor rppd $name $p $m $w $l $note }
proc rsil {name p m w l {note ""}} { resistor rsil $name $p $m $w $l $note }
proc rhigh {name p m w l {note ""}} { resistor rhigh $name $p $m $w $l $note }

proc cmim {name p m w l {note ""}} {
    lappend ::leaf::devices [list two cap_cmim $name [list p $p m $m] \
        "model=cap_cmim w=$w l=$l m=1 spiceprefix=X" $note]
}

# estimated wire load, dropped once the cell is drawn and extracted
proc wire {name net value {note ""}} {
    lappend ::leaf::devices [list two capa $name [list p $net m vss] "m=1 value=$value" $note]
}

proc note {text} {
    lappend ::leaf::notes $text
}

# writers
proc ::leaf::schematic {cell script} {
    variable title
    variable ports
    variable devices
    variable notes
    variable kit

    set lines {
        "v {xschem version=3.4.7 file_version=1.2}" "G {}" "K {}" "V {}" "S {}" "E {}"
    }
    lappend lines "T {$title} -400 -340 0 0 0.4 0.4 {}"
    lappend lines "T {Typed out by xschem/generate/leaf.tcl from $script. Edit the list and rerun it.} -400 -300 0 0 0.2 0.2 {}"
    set y -260
    set index 0
    foreach port $ports {
        lassign $port kind net
        incr index
        lappend lines "C {$kind.sym} -400 $y 0 0 {name=p$index lab=$net}"
        incr y 30
    }

    # pin offsets of the kit's symbols
    set offsets {
        nmos {d {20 -30} g {-20 0} s {20 30} b {20 0}}
        pmos {s {20 -30} g {-20 0} d {20 30} b {20 0}}
        two {p {0 -30} m {0 30}}
    }
    set label 0
    set index 0
    foreach device $devices {
        lassign $device shape symbol name pins attributes text
        set x [expr {($index % 8) * 240}]
        set y [expr {($index / 8) * 240}]
        incr index
        set path [expr {$symbol eq "capa" ? "capa.sym" : "$kit/[expr {$shape eq "mos" ? "sg13_lv_$symbol" : $symbol}].sym"}]
        lappend lines "C {$path} $x $y 0 0 {name=$name $attributes}"
        set table [dict get $offsets [expr {$shape eq "mos" ? $symbol : "two"}]]
        foreach {pin net} $pins {
            lassign [dict get $table $pin] dx dy
            incr label
            lappend lines "C {lab_pin.sym} [expr {$x + $dx}] [expr {$y + $dy}] 0 [expr {$dx > 0}] {name=l$label lab=$net}"
        }
        if {$text ne ""} {
            lappend lines "T {$text} [expr {$x - 40}] [expr {$y + 50}] 0 0 0.2 0.2 {}"
        }
    }
    set y [expr {(($index + 7) / 8) * 240 + 40}]
    foreach text $notes {
        lappend lines "T {$text} -400 $y 0 0 0.25 0.25 {}"
        incr y 40
    }
    return [join $lines \n]\n
}

proc ::leaf::symbol {} {
    variable ports
    set height [expr {20 * [llength $ports] + 20}]
    set bottom [expr {$height - 30}]
    set lines [list \
        "v {xschem version=3.4.7 file_version=1.2}" \
        "K {type=subcircuit format=\"@name @pinlist @symname\" template=\"name=x1\"}" \
        "T {@symname} -60 -20 0 0 0.25 0.25 {}" \
        "T {@name} -60 [expr {$height - 10}] 0 0 0.2 0.2 {}" \
        "L 4 -60 -30 60 -30 {}" "L 4 60 -30 60 $bottom {}" \
        "L 4 60 $bottom -60 $bottom {}" "L 4 -60 $bottom -60 -30 {}"]
    set index 0
    foreach port $ports {
        lassign $port kind net
        set y [expr {20 * $index - 10}]
        incr index
        set direction [dict get {ipin in opin out iopin inout} $kind]
        set low [format %.1f [expr {$y - 2.5}]]
        set high [format %.1f [expr {$y + 2.5}]]
        if {$kind eq "opin"} {
            lappend lines "L 4 60 $y 80 $y {}" "B 5 77.5 $low 82.5 $high {name=$net dir=$direction}" \
                "T {$net} 55 [expr {$y - 6}] 0 1 0.2 0.2 {}"
        } else {
            lappend lines "L 4 -80 $y -60 $y {}" "B 5 -82.5 $low -77.5 $high {name=$net dir=$direction}" \
                "T {$net} -55 [expr {$y - 6}] 0 0 0.2 0.2 {}"
        }
    }
    return [join $lines \n]\n
}

proc ::leaf::write {name text} {
    set handle [open $name w]
    puts -nonewline $handle $text
    close $handle
}

if {![llength $argv]} {
    puts stderr "usage: tclsh xschem/generate/leaf.tcl CELL ..."
    exit 2
}
foreach cell $argv {
    set script [file join $::leaf::here $cell.tcl]
    if {![file exists $script]} {
        puts stderr "no device list $script"
        exit 1
    }
    source $script
    if {![llength $::leaf::ports] || ![llength $::leaf::devices]} {
        puts stderr "$script defines no ports or no devices"
        exit 1
    }
    ::leaf::write [file join $::leaf::folder $cell.sch] [::leaf::schematic $cell xschem/generate/$cell.tcl]
    ::leaf::write [file join $::leaf::folder $cell.sym] [::leaf::symbol]
}
