#!/usr/bin/env tclsh
# Writes the synthetic tones of the measure tests into this folder.
# Generated files: tone_*.dat, doubled_*.dat (with doubled_alternate and doubled_burst), edges.dat, irregular.dat, dying.dat, bad_*.dat, empty.dat.

set here [file dirname [file normalize [info script]]]
set pi [expr {acos(-1.0)}]

# Time steps alternate between 4 and 6 ps, so the measures must resample.
proc write_wave {name duration body} {
    global here
    set handle [open [file join $here $name] w]
    set t 0.0
    set k 0
    while {$t <= $duration} {
        puts $handle [format "%.6e %.9e" $t [apply [list t $body] $t]]
        set t [expr {$t + (($k % 2) ? 6e-12 : 4e-12)}]
        incr k
    }
    close $handle
}

# 4.0 GHz sine, 100 mV peak on 0.6 V
write_wave tone_4g0.dat 20e-9 {expr {0.6 + 0.1 * sin(2 * acos(-1.0) * 4.0e9 * $t)}}

# Doubled output of a 1.55 GHz core: 2nd 100 mV, 1st 5 mV, 3rd 2 mV
write_wave doubled_1st.dat 20e-9 {
    set w [expr {2 * acos(-1.0) * 1.55e9 * $t}]
    expr {0.005 * sin($w + 0.3) + 0.1 * sin(2 * $w) + 0.002 * sin(3 * $w + 1.1)}
}

# Same, with the 1st and 3rd exchanged
write_wave doubled_3rd.dat 20e-9 {
    set w [expr {2 * acos(-1.0) * 1.55e9 * $t}]
    expr {0.002 * sin($w + 0.3) + 0.1 * sin(2 * $w) + 0.005 * sin(3 * $w + 1.1)}
}

# Doubled output with its 1st harmonic 21 dB down, in the phase that makes
# alternate cycles unequal by about 12%
write_wave doubled_alternate.dat 20e-9 {
    set w [expr {2 * acos(-1.0) * 1.55e9 * $t}]
    expr {0.0089 * cos($w) + 0.1 * sin(2 * $w)}
}

# Doubled output growing as after a restart, time constant 5 ns
write_wave doubled_burst.dat 20e-9 {
    set w [expr {2 * acos(-1.0) * 1.55e9 * $t}]
    expr {0.1 * (1.0 - exp(-$t / 5e-9)) * sin(2 * $w)}
}

# 2.5 GHz pulse train with 20 ps edges: rising through 0.5 at 0.1 ns + k * 0.4 ns,
# falling through 0.5 at 0.2 ns + k * 0.4 ns
write_wave edges.dat 10e-9 {
    set phase [expr {fmod($t + 0.4e-9, 0.4e-9)}]
    if {$phase < 0.09e-9} {
        expr {0.0}
    } elseif {$phase < 0.11e-9} {
        expr {($phase - 0.09e-9) / 0.02e-9}
    } elseif {$phase < 0.19e-9} {
        expr {1.0}
    } elseif {$phase < 0.21e-9} {
        expr {(0.21e-9 - $phase) / 0.02e-9}
    } else {
        expr {0.0}
    }
}

# 2.0 GHz for 5 ns, then 2.6 GHz, as in a restart burst
write_wave irregular.dat 10e-9 {
    if {$t < 5e-9} {
        expr {0.1 * sin(2 * acos(-1.0) * 2.0e9 * $t)}
    } else {
        expr {0.1 * sin(2 * acos(-1.0) * (2.0e9 * 5e-9 + 2.6e9 * ($t - 5e-9)))}
    }
}

# 2.85 GHz ring dying with a time constant of 3 ns
write_wave dying.dat 10e-9 {expr {0.2 * exp(-$t / 3e-9) * sin(2 * acos(-1.0) * 2.85e9 * $t)}}

# Broken inputs
set handle [open [file join $here empty.dat] w]
close $handle
set handle [open [file join $here bad_text.dat] w]
puts $handle "1.0e-12 0.5\n2.0e-12 0.6\n3.0e-12 nan-ish\n"
close $handle
set handle [open [file join $here bad_nan.dat] w]
for {set k 0} {$k < 40} {incr k} {
    puts $handle "[expr {$k * 1e-12}] [lindex {0.5 nan} [expr {$k == 30}]]"
}
close $handle
set handle [open [file join $here bad_time.dat] w]
for {set k 0} {$k < 40} {incr k} {
    puts $handle "[expr {$k == 20 ? 1e-12 : $k * 1e-12}] 0.5"
}
close $handle
