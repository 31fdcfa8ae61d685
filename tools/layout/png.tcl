#!/usr/bin/env tclsh
# Plot of a drawn cell: a few layers of its flattened GDS, blended, as a PNG

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tools rules gds.tcl]

# layer/datatype, colour, weight; later layers are drawn over earlier ones
set palette {
    1/0   {60 170 60}   0.35
    31/0  {200 200 120} 0.20
    5/0   {200 60 60}   0.55
    8/0   {40 80 220}   0.45
    10/0  {200 60 200}  0.40
    30/0  {230 150 40}  0.35
    50/0  {40 190 220}  0.30
    67/0  {120 120 120} 0.30
    36/0  {90 40 20}    0.35
    126/0 {150 100 40}  0.25
}

proc chunk {type data} {
    set body $type$data
    return [binary format I [string length $data]]$body[binary format I [zlib crc32 $body]]
}

proc plot {layout cell output {pixels 800}} {
    global palette
    set shapes [::dartune::gds::read_gds $layout $cell]
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    dict for {layer rectangles} $shapes {
        foreach r $rectangles {
            lassign $r a b c d
            set x0 [expr {min($x0, $a, $c)}]; set x1 [expr {max($x1, $a, $c)}]
            set y0 [expr {min($y0, $b, $d)}]; set y1 [expr {max($y1, $b, $d)}]
        }
    }
    if {$x1 <= $x0} {
        error "layout $layout has no shapes"
    }
    set scale [expr {($pixels - 1) / max($x1 - $x0, $y1 - $y0)}]
    set width [expr {int(($x1 - $x0) * $scale) + 1}]
    set height [expr {int(($y1 - $y0) * $scale) + 1}]

    # white canvas, one list of r g b per row
    set row [lrepeat [expr {3 * $width}] 255]
    for {set j 0} {$j < $height} {incr j} {
        set image($j) $row
    }
    foreach {layer colour weight} $palette {
        if {![dict exists $shapes $layer]} {
            continue
        }
        foreach r [dict get $shapes $layer] {
            lassign $r a b c d
            set i0 [expr {int((min($a, $c) - $x0) * $scale)}]
            set i1 [expr {int((max($a, $c) - $x0) * $scale)}]
            set j0 [expr {$height - 1 - int((max($b, $d) - $y0) * $scale)}]
            set j1 [expr {$height - 1 - int((min($b, $d) - $y0) * $scale)}]
            for {set j $j0} {$j <= $j1} {incr j} {
                set line $image($j)
                for {set i $i0} {$i <= $i1} {incr i} {
                    for {set k 0} {$k < 3} {incr k} {
                        set index [expr {3 * $i + $k}]
                        set old [lindex $line $index]
                        lset line $index [expr {int($old * (1.0 - $weight) + [lindex $colour $k] * $weight)}]
                    }
                }
                set image($j) $line
            }
        }
    }

    # PNG: 8-bit RGB, filter 0 on every row
    set raw ""
    for {set j 0} {$j < $height} {incr j} {
        append raw \0[binary format cu* $image($j)]
    }
    set png \x89PNG\r\n\x1a\n
    append png [chunk IHDR [binary format IIcucucucucu $width $height 8 2 0 0 0]]
    append png [chunk IDAT [zlib compress $raw 9]]
    append png [chunk IEND ""]
    set handle [open $output wb]
    puts -nonewline $handle $png
    close $handle
}

if {[llength $argv] != 3} {
    puts stderr "usage: png.tcl LAYOUT.gds CELL OUTPUT.png"
    exit 2
}
if {[catch {plot {*}$argv} message]} {
    puts stderr "png: $message"
    exit 1
}
