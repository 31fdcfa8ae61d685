# Flat rectangles of a GDS file, by layer, for the project's own rule checks

package require Tcl 8.6
package provide dartune::gds 1.0

namespace eval ::dartune::gds {
    namespace export read_gds write_gds
}

# GDS eight-byte real: sign, excess-64 exponent in base 16, 56-bit mantissa
proc ::dartune::gds::real8 {bytes} {
    binary scan $bytes cu1 first
    binary scan $bytes Wu mantissa
    set mantissa [expr {$mantissa & 0xFFFFFFFFFFFFFF}]
    set sign [expr {$first & 0x80 ? -1.0 : 1.0}]
    set exponent [expr {($first & 0x7F) - 64}]
    return [expr {$sign * $mantissa / pow(2, 56) * pow(16, $exponent)}]
}

proc ::dartune::gds::to_real8 {value} {
    if {$value == 0} {
        return [binary format x8]
    }
    set sign [expr {$value < 0 ? 0x80 : 0}]
    set value [expr {abs($value)}]
    set exponent 0
    while {$value >= 1.0} { set value [expr {$value / 16.0}]; incr exponent }
    while {$value < 0.0625} { set value [expr {$value * 16.0}]; incr exponent -1 }
    set mantissa [expr {wide(round($value * pow(2, 56)))}]
    set bytes [binary format Wu $mantissa]
    return [binary format cu [expr {$sign | ($exponent + 64)}]][string range $bytes 1 end]
}

# Records of the file: a list of {type data}
proc ::dartune::gds::records {path} {
    if {![file exists $path]} {
        error "layout $path is missing"
    }
    set handle [open $path rb]
    set bytes [read $handle]
    close $handle
    set result {}
    set offset 0
    set size [string length $bytes]
    while {$offset + 4 <= $size} {
        binary scan $bytes @${offset}Sucu length type
        if {$length < 4 || $offset + $length > $size} {
            error "layout $path: broken record at byte $offset"
        }
        lappend result $type [string range $bytes [expr {$offset + 4}] [expr {$offset + $length - 1}]]
        incr offset $length
        if {$type == 4} {
            return $result
        }
    }
    error "layout $path ends without ENDLIB"
}

# Structures as dicts: shapes {layer/datatype {x y ...}} and references
proc ::dartune::gds::structures {path} {
    set cells {}
    set unit 1e-3
    set element ""
    foreach {type data} [records $path] {
        switch -- $type {
            3 {
                # database unit in user units (um)
                set unit [real8 [string range $data 0 7]]
            }
            6 {
                set name [string trimright $data "\0"]
                dict set cells $name {shapes {} refs {}}
            }
            8 - 9 - 45 { set element [dict create kind $type layer 0 datatype 0 width 0 pathtype 0] }
            10 - 11 { set element [dict create kind $type sname "" strans 0 angle 0.0 magnification 1.0 colrow {1 1}] }
            12 { set element [dict create kind 12] }
            13 { binary scan $data S layer; dict set element layer $layer }
            14 - 46 { binary scan $data S datatype; dict set element datatype $datatype }
            15 { binary scan $data I width; dict set element width [expr {abs($width)}] }
            33 { binary scan $data S pathtype; dict set element pathtype $pathtype }
            18 { dict set element sname [string trimright $data "\0"] }
            26 { binary scan $data Su strans; dict set element strans $strans }
            27 { dict set element magnification [real8 $data] }
            28 { dict set element angle [real8 $data] }
            19 { binary scan $data SS columns rows; dict set element colrow [list $columns $rows] }
            16 {
                binary scan $data I* points
                dict set element xy $points
            }
            17 {
                set kind [dict get $element kind]
                if {$kind in {8 45}} {
                    dict with cells $name {
                        lappend shapes [list [dict get $element layer]/[dict get $element datatype] \
                            [polygon_rectangles [lrange [dict get $element xy] 0 end-2]]]
                    }
                } elseif {$kind == 9} {
                    dict with cells $name {
                        lappend shapes [list [dict get $element layer]/[dict get $element datatype] \
                            [path_rectangles [dict get $element xy] [dict get $element width] \
                                 [dict get $element pathtype]]]
                    }
                } elseif {$kind in {10 11}} {
                    dict with cells $name {
                        lappend refs $element
                    }
                }
                set element ""
            }
        }
    }
    return [list $cells $unit]
}

# Manhattan polygon to rectangles: horizontal slabs, then slabs of equal x range
# stacked into one, so a wide bar keeps its width.
proc ::dartune::gds::polygon_rectangles {points} {
    set xs {}
    set ys {}
    set edges {}
    set count [expr {[llength $points] / 2}]
    for {set k 0} {$k < $count} {incr k} {
        set x0 [lindex $points [expr {2 * $k}]]
        set y0 [lindex $points [expr {2 * $k + 1}]]
        set next [expr {($k + 1) % $count}]
        set x1 [lindex $points [expr {2 * $next}]]
        set y1 [lindex $points [expr {2 * $next + 1}]]
        if {$x0 != $x1 && $y0 != $y1} {
            error "polygon edge ($x0,$y0)-($x1,$y1) is not Manhattan"
        }
        if {$x0 == $x1 && $y0 != $y1} {
            lappend edges [list $x0 [expr {min($y0, $y1)}] [expr {max($y0, $y1)}]]
        }
        lappend ys $y0
    }
    set ys [lsort -integer -unique $ys]
    set slabs {}
    for {set k 0} {$k < [llength $ys] - 1} {incr k} {
        set low [lindex $ys $k]
        set high [lindex $ys $k+1]
        set middle [expr {($low + $high) / 2.0}]
        set crossings {}
        foreach edge $edges {
            lassign $edge x y0 y1
            if {$y0 < $middle && $middle < $y1} {
                lappend crossings $x
            }
        }
        set crossings [lsort -integer $crossings]
        foreach {left right} $crossings {
            lappend slabs [list $left $low $right $high]
        }
    }
    # stack slabs with the same x range
    set result {}
    foreach slab [lsort -integer -index 1 $slabs] {
        lassign $slab left low right high
        set joined 0
        for {set k 0} {$k < [llength $result]} {incr k} {
            lassign [lindex $result $k] l0 b0 r0 t0
            if {$l0 == $left && $r0 == $right && $t0 == $low} {
                lset result $k [list $l0 $b0 $r0 $high]
                set joined 1
                break
            }
        }
        if {!$joined} {
            lappend result $slab
        }
    }
    return $result
}

proc ::dartune::gds::path_rectangles {points width pathtype} {
    set half [expr {$width / 2}]
    set extend [expr {$pathtype == 2 ? $half : 0}]
    set result {}
    for {set k 0} {$k + 3 < [llength $points]} {incr k 2} {
        lassign [lrange $points $k $k+3] x0 y0 x1 y1
        if {$x0 != $x1 && $y0 != $y1} {
            error "path segment ($x0,$y0)-($x1,$y1) is not Manhattan"
        }
        if {$y0 == $y1} {
            lappend result [list [expr {min($x0, $x1) - $extend}] [expr {$y0 - $half}] \
                                [expr {max($x0, $x1) + $extend}] [expr {$y0 + $half}]]
        } else {
            lappend result [list [expr {$x0 - $half}] [expr {min($y0, $y1) - $extend}] \
                                [expr {$x0 + $half}] [expr {max($y0, $y1) + $extend}]]
        }
    }
    return $result
}

# Transform of a reference: reflection about x, then rotation, then offset
proc ::dartune::gds::place {rectangle strans angle dx dy} {
    lassign $rectangle x0 y0 x1 y1
    set corners {}
    foreach {x y} [list $x0 $y0 $x1 $y1] {
        if {$strans & 0x8000} {
            set y [expr {-$y}]
        }
        switch -- [expr {int(round($angle)) % 360}] {
            0 { }
            90 { lassign [list [expr {-$y}] $x] x y }
            180 { lassign [list [expr {-$x}] [expr {-$y}]] x y }
            270 { lassign [list $y [expr {-$x}]] x y }
            default { error "reference at $angle degrees is not Manhattan" }
        }
        lappend corners [expr {$x + $dx}] [expr {$y + $dy}]
    }
    lassign $corners ax ay bx by
    return [list [expr {min($ax, $bx)}] [expr {min($ay, $by)}] [expr {max($ax, $bx)}] [expr {max($ay, $by)}]]
}

proc ::dartune::gds::flatten {cells name {depth 0}} {
    if {$depth > 50} {
        error "cell $name nests too deep"
    }
    if {![dict exists $cells $name]} {
        error "cell $name is referenced but not defined"
    }
    set result {}
    foreach shape [dict get $cells $name shapes] {
        lassign $shape layer rectangles
        foreach rectangle $rectangles {
            dict lappend result $layer $rectangle
        }
    }
    foreach ref [dict get $cells $name refs] {
        if {[dict get $ref magnification] != 1.0} {
            error "reference to [dict get $ref sname] is magnified"
        }
        set child [flatten $cells [dict get $ref sname] [expr {$depth + 1}]]
        set xy [dict get $ref xy]
        lassign [dict get $ref colrow] columns rows
        set origins [list [lrange $xy 0 1]]
        if {[dict get $ref kind] == 11} {
            lassign $xy x0 y0 xc yc xr yr
            set origins {}
            for {set c 0} {$c < $columns} {incr c} {
                for {set r 0} {$r < $rows} {incr r} {
                    lappend origins [list \
                        [expr {$x0 + $c * ($xc - $x0) / $columns + $r * ($xr - $x0) / $rows}] \
                        [expr {$y0 + $c * ($yc - $y0) / $columns + $r * ($yr - $y0) / $rows}]]
                }
            }
        }
        foreach origin $origins {
            lassign $origin dx dy
            dict for {layer rectangles} $child {
                foreach rectangle $rectangles {
                    dict lappend result $layer [place $rectangle [dict get $ref strans] \
                        [dict get $ref angle] $dx $dy]
                }
            }
        }
    }
    return $result
}

# Flat rectangles of the top cell in um: dict layer/datatype -> {x0 y0 x1 y1}
proc ::dartune::gds::read_gds {path {top ""}} {
    lassign [structures $path] cells unit
    if {$top eq ""} {
        set children {}
        dict for {name cell} $cells {
            foreach ref [dict get $cell refs] {
                lappend children [dict get $ref sname]
            }
        }
        set tops {}
        foreach name [dict keys $cells] {
            if {$name ni $children} {
                lappend tops $name
            }
        }
        if {[llength $tops] != 1} {
            error "layout $path has [llength $tops] top cells ($tops), name one"
        }
        set top [lindex $tops 0]
    }
    set result {}
    dict for {layer rectangles} [flatten $cells $top] {
        foreach rectangle $rectangles {
            set scaled {}
            foreach value $rectangle {
                lappend scaled [expr {$value * $unit}]
            }
            dict lappend result $layer $scaled
        }
    }
    return $result
}

proc ::dartune::gds::record {type kind {format ""} args} {
    set data [expr {$format eq "" ? "" : [binary format $format {*}$args]}]
    return [binary format Sucucu [expr {4 + [string length $data]}] $type $kind]$data
}

# BOUNDARY records of one rectangle {layer datatype x0 y0 x1 y1} in um, with
# scale database units to the um
proc ::dartune::gds::boundary {shape scale} {
    lassign $shape layer datatype x0 y0 x1 y1
    set points {}
    foreach {x y} [list $x0 $y0 $x1 $y0 $x1 $y1 $x0 $y1 $x0 $y0] {
        lappend points [expr {int(round($x * $scale))}] [expr {int(round($y * $scale))}]
    }
    return [record 8 0][record 13 2 S $layer][record 14 2 S $datatype][record 16 3 I* $points][record 17 0]
}

# Rectangles to a one-cell GDS file, for drawn test cases: shapes is a list of
# {layer datatype x0 y0 x1 y1} in um on a 1 nm grid.
proc ::dartune::gds::write_gds {path cell shapes} {
    set out ""
    set stamp {126 1 1 0 0 0 126 1 1 0 0 0}
    append out [record 0 2 S 600]
    append out [record 1 2 S12 $stamp]
    append out [record 2 6 a8 dartune\0\0]
    append out [binary format Sucucu 20 3 5][to_real8 1e-3][to_real8 1e-9]
    append out [record 5 2 S12 $stamp]
    set name $cell
    if {[string length $name] % 2} {
        append name \0
    }
    append out [record 6 6 a* $name]
    foreach shape $shapes {
        append out [boundary $shape 1000.0]
    }
    append out [record 7 0]
    append out [record 4 0]
    set handle [open $path wb]
    puts -nonewline $handle $out
    close $handle
}

# Rectangles added to one cell of an existing file, which is rewritten in place:
# shapes as for write_gds, in um. Magic leaves a few marker layers out of its
# GDS (EXTBlock over rppd), and the layout scripts add them this way.
proc ::dartune::gds::add_shapes {path cell shapes} {
    if {![file exists $path]} {
        error "layout $path is missing"
    }
    set handle [open $path rb]
    set bytes [read $handle]
    close $handle
    set unit ""
    set current ""
    set added 0
    set out ""
    set offset 0
    set size [string length $bytes]
    while {$offset + 4 <= $size} {
        binary scan $bytes @${offset}Sucu length type
        if {$length < 4 || $offset + $length > $size} {
            error "layout $path: broken record at byte $offset"
        }
        set data [string range $bytes [expr {$offset + 4}] [expr {$offset + $length - 1}]]
        if {$type == 3} {
            set unit [real8 [string range $data 8 15]]
        }
        if {$type == 6} {
            set current [string trimright $data \0]
        }
        if {$type == 7 && $current eq $cell} {
            if {$unit eq ""} {
                error "layout $path has no UNITS record"
            }
            foreach shape $shapes {
                append out [boundary $shape [expr {1e-6 / $unit}]]
            }
            set added 1
        }
        append out [string range $bytes $offset [expr {$offset + $length - 1}]]
        incr offset $length
        if {$type == 4} {
            break
        }
    }
    if {!$added} {
        error "layout $path has no cell $cell"
    }
    set handle [open $path wb]
    puts -nonewline $handle $out
    close $handle
}
