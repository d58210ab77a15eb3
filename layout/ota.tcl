# Layout of ota, the folded-cascode OTA with its bias, BIASOK detector and PRB replica

cellname rename (UNNAMED) ota

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# straight wires, 0.3 um wide
proc horizontal {layer x1 x2 y} {
    rect $layer [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.15}]
}
proc vertical {layer x y1 y2} {
    rect $layer [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.15}]
}

# via between metal n and n+1, pads w x h
proc via {n x y {w 0.3} {h 0.3}} {
    foreach layer [list m$n m[expr {$n + 1}]] {
        rect $layer [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]
    }
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Gate bars and guard-ring lines are only 0.16 um wide, so vias on them get flat pads.
proc bar_via {x y} {
    via 1 $x $y 0.3 0.21
}

# via1 and via2 stacked
proc stack {x y {w 0.3} {h 0.3}} {
    via 1 $x $y $w $h
    via 2 $x $y
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# kit MOS centred on (x, y)
set mos_options {viasrc 0 viadrn 0 viagate 0 guard 1 conn_gates 1}
proc mos {type name x y w l nf args} {
    set left [expr {$x - $nf * ($l + 0.38) / 2 - 0.51}]
    set bottom [expr {$y - $w / 2.0 - 0.59}]
    box values [format %.3fum $left] [format %.3fum $bottom] [format %.3fum $left] [format %.3fum $bottom]
    magic::gencell sg13g2::sg13_lv_$type $name {*}$::mos_options w $w l $l nf $nf {*}$args
}

# source/drain strip k of a device centred on x
proc strip {x l nf k} {
    return [expr {$x + ($k - $nf / 2.0) * ($l + 0.38)}]
}

proc pin {name layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    select area label
    port make
    select clear
}

# band centres, bottom to top
set y_lower 1.59
set y_upper 4.77
set y_diode 8.10
set y_tail_b 12.43
set y_tail_a 17.61
set y_sink 23.79
set y_cascode 28.97
set y_boost 34.65
set y_fold 41.33
set y_source_b 51.01
set y_source_a 61.19

# input pair, common centroid
# Rows A B B A over B A A B of three-finger units put MN1 (A) and MN2 (B) on one centroid, with a dummy at each end of a row.
set pair_x {-5.04 -1.68 1.68 5.04}
foreach row {upper lower} pattern {{A B B A} {B A A B}} {
    set y [set y_$row]
    foreach x $pair_x side $pattern index {1 2 3 4} {
        mos nmos MN${side}_$row$index $x $y 2 0.4 3
    }
    foreach x {-7.62 7.62} end {left right} {
        mos nmos MD_$row$end $x $y 2 0.4 1
    }
    mos nmos MN1C_$row -9.91 $y 2 0.5 2
    mos nmos MN2C_$row 9.91 $y 2 0.5 2
}

# VCG diode
mos nmos MNCG 0 $y_diode 0.3 10 1

# tail, two rows
mos nmos MNT_b 0 $y_tail_b 4 2 10
mos nmos MNT_a 0 $y_tail_a 4 2 10

# sinks and BN references
mos nmos MN5 -8.67 $y_sink 4 2 4
mos nmos MNB -1.70 $y_sink 4 2 1
mos nmos MNPC 1.70 $y_sink 4 2 1
mos nmos MN6 8.67 $y_sink 4 2 4

# NMOS cascodes and boosters
mos nmos MN3 -10.00 $y_cascode 2 1 2
mos nmos MN4 10.00 $y_cascode 2 1 2
mos nmos MNG1 -5.00 $y_cascode 1 1.5 1
mos nmos MNG2 5.00 $y_cascode 1 1.5 1

# booster loads, MPCG and MPPC
mos pmos MPG1 -4.75 $y_boost 1.5 2 1
mos pmos MPG2 4.75 $y_boost 1.5 2 1
mos pmos MPCG 0 $y_boost 3 2 1
mos pmos MPPC 9.00 $y_boost 0.6 2 1

# PMOS cascodes and CMC-controlled sources
# MPC1 and MPC2 are one device whose drains alternate FA, FB, FA, FB, FA.
mos pmos MP3 -12.42 $y_fold 6 1.5 2
mos pmos MPC 0 $y_fold 6 2 8
mos pmos MP4 12.42 $y_fold 6 1.5 2

# folding sources and IBIAS mirrors
# MP1 and MP2 share two rows whose drains alternate FA and FB, the lower row starting with FB, so both keep one centroid.
mos pmos MP_b 0 $y_source_b 9 3 12
mos pmos MP_a 0 $y_source_a 9 3 12
mos pmos MPOK -22.99 $y_source_b 9 3 1
mos pmos MPOKC -27.39 $y_source_b 9 3 1
mos pmos MPM1 22.99 $y_source_a 9 3 1
mos pmos MPB 27.39 $y_source_a 9 3 1
mos pmos MPBC 31.79 $y_source_a 9 3 1

# BIASOK detector
mos pmos MPOKD -20.50 42.00 1 1 1
mos pmos MPI1 -21.50 36.00 0.3 4 1
mos pmos MPI2 -17.30 36.00 0.6 0.13 1
mos nmos MNI1 -21.00 29.50 0.3 0.5 1
mos nmos MNI2 -17.30 29.50 0.3 0.13 1

# ROK, eight units
# The generator's bent rhigh fails DRC and LVS, so ROK is drawn as eight straight units in series.
set rok_x -30.76
set rok_y 22.615
box values [format %.3fum [expr {$rok_x - 4.24}]] [format %.3fum [expr {$rok_y - 22.115}]] \
    [format %.3fum [expr {$rok_x - 4.24}]] [format %.3fum [expr {$rok_y - 22.115}]]
magic::gencell sg13g2::rhigh ROK w 0.5 l 42.25 nx 8 guard 1 bar 0 vias 0

# PRB replica
# MPR is 50 fingers in 10 rows of 5, in the VDD well right of the folding sources.
set mpr_x 27.86
set mpr_row0 23.79
box values [format %.3fum [expr {$mpr_x - 6.46}]] [format %.3fum [expr {$mpr_row0 - 1.79}]] \
    [format %.3fum [expr {$mpr_x - 6.46}]] [format %.3fum [expr {$mpr_row0 - 1.79}]]
magic::gencell sg13g2::sg13_lv_pmos MPR {*}$mos_options w 2.4 l 2 nf 5 m 10
set mpri_x 17.93
set mpri_y 43.51
mos pmos MPRI $mpri_x $mpri_y 1.8 3 1
set prn_x [expr {$mpri_x + 1.69}]

# replica sink
# MNR1 to MNR14 are fingers on shared diffusion, seven a column, so each inner strip is a node of the stack.
# The columns stand upright between the core and MPR.
set column_a 15.45
set column_b 17.13
set column_d 19.49
set y_column 15.84
set y_mnrd 11.46
foreach name {MNR_a MNR_b MNRD} x [list $column_a $column_b $column_d] nf {7 7 5} {
    box values [format %.3fum [expr {$x - 0.84}]] 0um [format %.3fum [expr {$x - 0.84}]] 0um
    magic::gencell sg13g2::sg13_lv_nmos $name {*}$mos_options w 0.5 l 4 nf $nf
    clockwise 90
}

# n-wells of the VDD devices
rect nwell -30.05 45.46 34.45 66.74
rect nwell -15.27 32.10 15.27 45.46
rect nwell -24.66 34.65 -15.27 37.35
rect nwell 15.27 41.56 21.40 45.46

# pair drains, sources and gates
# DA and DB swap lines between the rows as the units do, and XP and XN each take one bar line a row.
set pair_bar 1.22
foreach row {upper lower} pattern {{A B B A} {B A A B}} turn {1 -1} {
    set y [set y_$row]
    set y_da [expr {$y + 0.6 * $turn}]
    set y_db [expr {$y - 0.6 * $turn}]
    set a_drains {}
    set b_drains {}
    foreach x $pair_x side $pattern {
        foreach k {0 2} {
            set drain [strip $x 0.4 3 $k]
            if {$side eq "A"} {
                via 1 $drain $y_da
                lappend a_drains $drain
            } else {
                via 1 $drain $y_db
                lappend b_drains $drain
            }
        }
        foreach k {1 3} {
            via 1 [strip $x 0.4 3 $k] $y
        }
        if {$side eq "A"} {
            bar_via $x [expr {$y + $pair_bar}]
        } else {
            bar_via $x [expr {$y - $pair_bar}]
        }
    }
    set a_end [tcl::mathfunc::max {*}$a_drains]
    set b_end [tcl::mathfunc::min {*}$b_drains]
    horizontal m2 [strip -5.04 0.4 3 1] [strip 5.04 0.4 3 3] $y
    via 2 0 $y
    horizontal m2 -9.91 $a_end $y_da
    horizontal m2 $b_end 9.91 $y_db
    horizontal m2 -7.2 $a_end [expr {$y + $pair_bar}]
    horizontal m2 $b_end 7.2 [expr {$y - $pair_bar}]
    via 2 -7.2 [expr {$y + $pair_bar}]
    via 2 7.2 [expr {$y - $pair_bar}]

    # input cascodes
    foreach k {0 2} {
        via 1 [strip -9.91 0.5 2 $k] $y_db
        via 1 [strip 9.91 0.5 2 $k] $y_da
    }
    horizontal m2 -10.79 -9.03 $y_db
    horizontal m2 9.03 10.79 $y_da
    via 2 -9.03 $y_db
    via 2 9.03 $y_da
    stack -9.91 $y_da
    stack 9.91 $y_db
    foreach x {-9.91 9.91} outer {-11.6 11.6} {
        bar_via $x [expr {$y + $pair_bar}]
        horizontal m2 $x $outer [expr {$y + $pair_bar}]
        via 2 $outer [expr {$y + $pair_bar}]
    }

    # dummies tied to VSS
    foreach x {-7.62 7.62} {
        rect m1 [expr {$x - 0.52}] [expr {$y + 0.93}] [expr {$x + 0.52}] [expr {$y + 1.59}]
    }
}
vertical m3 -7.2 [expr {$y_lower + $pair_bar}] [expr {$y_upper + $pair_bar}]
vertical m3 7.2 [expr {$y_lower - $pair_bar}] [expr {$y_upper - $pair_bar}]
vertical m3 -9.91 [expr {$y_lower - 0.6}] [expr {$y_upper + 0.6}]
vertical m3 9.91 [expr {$y_lower + 0.6}] [expr {$y_upper - 0.6}]

# VCG line and MNCG
set y_vcg [expr {$y_diode + 1.3}]
horizontal m2 -11.6 11.6 $y_vcg
foreach x {-11.6 11.6} {
    vertical m3 $x [expr {$y_lower + $pair_bar}] $y_vcg
    via 2 $x $y_vcg
}
rect m1 -5.32 [expr {$y_diode + 0.08}] -5.06 [expr {$y_diode + 0.45}]
bar_via -4.0 [expr {$y_diode + 0.37}]
vertical m2 -4.0 [expr {$y_diode + 0.37}] $y_vcg
stack 5.19 $y_diode 0.42 0.22
horizontal m3 0 5.19 $y_diode

# tail rows
foreach y [list $y_tail_b $y_tail_a] {
    for {set k 0} {$k <= 10} {incr k} {
        via 1 [strip 0 2 10 $k] [expr {$k % 2 ? $y - 0.8 : $y + 0.8}]
    }
    horizontal m2 -11.9 11.9 [expr {$y + 0.8}]
    via 2 0 [expr {$y + 0.8}]
    horizontal m2 -12.41 12.41 [expr {$y - 0.8}]
    via 1 -12.41 [expr {$y - 0.8}]
    via 1 12.41 [expr {$y - 0.8}]
}
vertical m3 0 $y_lower [expr {$y_tail_a + 0.8}]

# BN between the tail rows
set y_bn_low [expr {$y_tail_b + 2.22}]
set y_bn_high [expr {$y_tail_a - 2.22}]
set y_bn_tail [expr {($y_bn_low + $y_bn_high) / 2}]
rect m2 -11.9 [expr {$y_bn_low - 0.15}] 21.45 [expr {$y_bn_high + 0.15}]
foreach x {-5.95 5.95} {
    bar_via $x $y_bn_low
    bar_via $x $y_bn_high
}
via 2 21.30 $y_bn_tail

# sinks
foreach k {0 1 2 3 4} {
    set x [strip -8.67 2 4 $k]
    set y [expr {$k % 2 ? $y_sink - 1.0 : $y_sink + 1.0}]
    via 1 $x $y
    via 1 [expr {-$x}] $y
}
horizontal m2 -13.43 -3.91 [expr {$y_sink + 1.0}]
horizontal m2 3.91 13.43 [expr {$y_sink + 1.0}]
horizontal m2 -13.94 13.94 [expr {$y_sink - 1.0}]
foreach x {-13.94 -0.51 2.89 13.94} {
    via 1 $x [expr {$y_sink - 1.0}]
}

# BN and VBPC on the references
set y_bn_sink [expr {$y_sink + 2.22}]
rect m1 -3.02 [expr {$y_sink + 1.93}] -2.76 [expr {$y_sink + 2.30}]
foreach x {-8.67 -1.70 1.70 8.67} {
    bar_via $x $y_bn_sink
}
horizontal m2 -8.67 21.30 $y_bn_sink
via 2 21.30 $y_bn_sink
via 1 0.51 $y_sink
horizontal m2 0.51 7.81 $y_sink
via 2 7.81 $y_sink

# NMOS cascodes, mirrored
set y_sn [expr {$y_cascode - 0.72}]
set y_gate [expr {$y_cascode + 1.22}]
set y_out [expr {$y_cascode + 0.6}]
foreach side {-1 1} {
    set cascode [expr {10.0 * $side}]
    set booster [expr {5.0 * $side}]
    set boost_drain [expr {5.94 * $side}]
    set out_x [expr {10.54 * $side}]
    set sense_x [expr {7.0 * $side}]

    foreach k {0 2} {
        via 1 [strip $cascode 1 2 $k] $y_out
    }
    horizontal m2 [strip $cascode 1 2 0] [strip $cascode 1 2 2] $y_out
    via 2 $out_x $y_out
    vertical m3 $out_x $y_out [expr {$y_fold - 1.5}]

    via 1 $cascode $y_sn
    bar_via $booster $y_sn
    horizontal m2 $cascode $booster $y_sn
    via 2 $sense_x $y_sn
    vertical m3 $sense_x [expr {$y_sink + 1.0}] $y_sn
    via 2 $sense_x [expr {$y_sink + 1.0}]

    bar_via $cascode $y_gate
    horizontal m2 $cascode $boost_drain $y_gate
    via 2 $boost_drain $y_gate
    stack $boost_drain $y_cascode
    vertical m3 $boost_drain $y_cascode $y_boost
    stack $boost_drain $y_boost
    rect m1 [expr {min(4.06 * $side, 3.50 * $side)}] [expr {$y_cascode - 0.2}] \
        [expr {max(4.06 * $side, 3.50 * $side)}] [expr {$y_cascode + 0.2}]
}

# booster loads and MPCG
set y_ibias_boost [expr {$y_boost + 0.97}]
foreach x {-4.75 4.75} {
    bar_via $x $y_ibias_boost
}
horizontal m2 -4.75 4.75 $y_ibias_boost
via 2 0 $y_ibias_boost
stack 0 [expr {$y_boost + 1.72}] 0.3 0.21
stack -1.19 [expr {$y_boost - 0.5}]
vertical m3 -1.19 [expr {$y_boost - 0.5}] $y_vcg
via 2 -1.19 $y_vcg
foreach from {-3.56 3.56 1.19 10.19} to {-3.00 3.00 1.75 10.75} {
    rect m1 [expr {min($from, $to)}] [expr {$y_boost - 0.2}] [expr {max($from, $to)}] [expr {$y_boost + 0.2}]
}

# MPPC diode
rect m1 7.68 [expr {$y_boost + 0.23}] 7.94 [expr {$y_boost + 0.60}]
stack 7.81 $y_boost
vertical m3 7.81 $y_sink [expr {$y_fold - 3.22}]

# PMOS cascodes and MPC
set y_fa [expr {$y_fold + 1.2}]
set y_fb [expr {$y_fold + 0.6}]
set y_vdd [expr {$y_fold - 0.6}]
set y_out [expr {$y_fold - 1.5}]
foreach x {-12.42 -9.52 0 9.52} {
    via 1 $x $y_fa
}
foreach x {-4.76 4.76 12.42} {
    via 1 $x $y_fb
}
foreach x {-14.81 -10.03 -7.14 -2.38 2.38 7.14 10.03 14.81} {
    via 1 $x $y_vdd
}
foreach x {-14.30 -10.54 10.54 14.30} {
    via 1 $x $y_out
}
horizontal m2 -12.42 9.52 $y_fa
horizontal m2 -4.76 12.42 $y_fb
horizontal m2 -14.81 14.81 $y_vdd
horizontal m2 -14.30 -10.54 $y_out
horizontal m2 10.54 14.30 $y_out
via 2 -9.03 $y_fa
via 2 9.03 $y_fb
via 2 -10.54 $y_out
via 2 10.54 $y_out

# VBPC and CMC on the gate bars
set y_vbpc [expr {$y_fold - 3.22}]
set y_cmc [expr {$y_fold + 3.22}]
foreach x {-12.42 12.42} {
    bar_via $x $y_vbpc
}
horizontal m2 -12.42 14.5 $y_vbpc
via 2 7.81 $y_vbpc
via 2 14.5 $y_vbpc
foreach x {-5.95 5.95} {
    bar_via $x $y_cmc
}
horizontal m2 -9.52 9.52 $y_cmc

# folding sources
foreach y [list $y_source_b $y_source_a] first {FB FA} {
    set y_fa [expr {$y + 2.4}]
    set y_fb [expr {$y + 1.2}]
    set y_vdd [expr {$y - 1.2}]
    for {set k 0} {$k <= 12} {incr k} {
        set x [strip 0 3 12 $k]
        if {$k % 2} {
            via 1 $x $y_vdd
        } elseif {($k / 2) % 2 == ($first eq "FA" ? 0 : 1)} {
            via 1 $x $y_fa
        } else {
            via 1 $x $y_fb
        }
    }
    horizontal m2 -20.28 20.28 $y_fa
    horizontal m2 -20.28 20.28 $y_fb
    horizontal m2 -20.79 20.79 $y_vdd
    via 1 -20.79 $y_vdd
    via 1 20.79 $y_vdd
    via 2 -9.03 $y_fa
    via 2 9.03 $y_fb
}

# FA and FB, pair to folding sources
vertical m3 -9.03 [expr {$y_lower + 0.6}] [expr {$y_source_a + 2.4}]
vertical m3 9.03 [expr {$y_lower - 0.6}] [expr {$y_source_a + 1.2}]

# IBIAS between the rows
set y_ibias_a [expr {$y_source_a - 4.72}]
set y_ibias_b [expr {$y_source_b + 4.72}]
set y_ibias [expr {($y_ibias_a + $y_ibias_b) / 2}]
rect m2 -24.85 [expr {$y_ibias_b - 0.15}] 30.25 [expr {$y_ibias_a + 0.15}]
foreach x {-11.83 1.69 15.21} {
    bar_via $x $y_ibias_a
    bar_via $x $y_ibias_b
}
bar_via 22.99 $y_ibias_a
bar_via 27.39 $y_ibias_a
bar_via -22.99 $y_ibias_b
via 1 30.10 [expr {$y_source_a - 4.0}]
vertical m2 30.10 [expr {$y_source_a - 4.0}] $y_ibias_a
via 2 0 $y_ibias
vertical m3 0 $y_ibias $y_ibias_boost

# bias mirrors
foreach from {24.68 29.08 -21.30} to {25.25 29.65 -20.73} y [list $y_source_a $y_source_a $y_source_b] {
    rect m1 [expr {min($from, $to)}] [expr {$y - 0.5}] [expr {max($from, $to)}] [expr {$y + 0.5}]
}
via 1 25.70 [expr {$y_source_a + 1.2}]
via 1 33.48 [expr {$y_source_a + 1.2}]
horizontal m2 25.70 33.48 [expr {$y_source_a + 1.2}]
stack 21.30 $y_source_a
vertical m3 21.30 $y_source_a $y_bn_tail
via 1 -24.68 $y_source_b
via 1 -25.70 $y_source_b
horizontal m2 -25.70 -24.68 $y_source_b

# VBPC to MPBC and MPOKC
set y_vbpc_a [expr {$y_source_a + 4.72}]
set y_vbpc_b [expr {$y_source_b - 4.72}]
vertical m3 14.5 $y_vbpc $y_vbpc_a
via 2 14.5 $y_vbpc_a
via 2 14.5 $y_vbpc_b
bar_via 31.79 $y_vbpc_a
horizontal m2 14.5 31.79 $y_vbpc_a
bar_via -27.39 $y_vbpc_b
horizontal m2 -27.39 14.5 $y_vbpc_b

# OK1 to the MPOKD ring
via 1 -29.08 47.5
horizontal m2 -29.08 -20.0 47.5
via 2 -20.0 47.5
vertical m3 -20.0 47.5 43.09
stack -20.0 43.09 0.3 0.21
rect m1 -19.81 41.80 -19.25 42.20

# OKS
rect m1 -21.32 42.43 -21.06 42.80
bar_via -20.5 41.28
horizontal m2 -27.33 -20.5 41.28
via 2 -22.5 41.28
vertical m3 -22.5 41.28 29.87
stack -22.5 36.37 0.3 0.21
via 2 -22.5 29.87
horizontal m2 -22.5 -21.44 29.87
bar_via -21.44 29.87

# OKB
via 1 -19.31 36.0 0.42 0.22
via 1 -20.56 29.5 0.42 0.22
horizontal m2 -19.31 -18.5 36.0
horizontal m2 -20.56 -18.5 29.5
vertical m2 -18.5 29.5 36.52
horizontal m2 -18.5 -17.3 36.52
bar_via -17.3 36.52
horizontal m2 -18.5 -17.605 29.87
bar_via -17.605 29.87

# BIASOK
via 1 -17.005 36.0
via 1 -17.005 29.5 0.42 0.22
vertical m2 -17.005 29.5 36.0

# spare bars widened to the minimum metal1 area
rect m1 -17.75 35.40 -16.85 35.56
rect m1 -17.75 29.05 -16.85 29.21

# detector sources
rect m1 -24.25 35.92 -23.69 36.08
rect m1 -18.10 35.85 -17.555 36.15
rect m1 -22.00 29.42 -21.44 29.58
rect m1 -18.10 29.42 -17.555 29.58

# ROK in series
set rok_top [expr {$rok_y + 21.405}]
set rok_bottom [expr {$rok_y - 21.405}]
for {set unit 0} {$unit < 7} {incr unit} {
    set x [expr {$rok_x - 3.43 + 0.98 * $unit}]
    set y [expr {$unit % 2 ? $rok_top : $rok_bottom}]
    rect m1 [expr {$x - 0.23}] [expr {$y - 0.15}] [expr {$x + 1.21}] [expr {$y + 0.15}]
}
set x [expr {$rok_x - 3.43}]
rect m1 [expr {$x - 0.23}] [expr {$rok_top - 0.08}] [expr {$x + 0.23}] [expr {$rok_y + 22.115}]
set x [expr {$rok_x + 3.43}]
via 1 $x $rok_top 0.46 0.3
vertical m2 $x $rok_top 41.28

# MPR PRB columns and VCM rows
# Each PRB strip column also runs over the gate bars, because the gate is PRB too.
set rows 10
set row_last [expr {$mpr_row0 + 3.32 * ($rows - 1)}]
foreach k {0 2 4} {
    set x [strip $mpr_x 2 5 $k]
    rect m1 [expr {$x - 0.13}] [expr {$mpr_row0 - 1.5}] [expr {$x + 0.13}] [expr {$row_last + 1.5}]
}
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$mpr_row0 + 3.32 * $row}]
    foreach k {1 3 5} {
        via 1 [strip $mpr_x 2 5 $k] $y
    }
    horizontal m2 [strip $mpr_x 2 5 1] [strip $mpr_x 2 5 5] $y
}
set vcm_x [strip $mpr_x 2 5 1]
vertical m2 $vcm_x $mpr_row0 $row_last

# stack, column A down and column B up
set y_foot [strip $y_column 4 7 0]
set y_head [strip $y_column 4 7 7]
via 1 $column_a $y_foot
via 1 $column_b $y_foot
horizontal m2 $column_a $column_b $y_foot
rect m1 [expr {$column_b - 0.18}] $y_head [expr {$column_b + 0.18}] [expr {$y_head + 0.56}]

# PRB, head of column A to MPR
set prb_x [strip $mpr_x 2 5 0]
via 1 $column_a $y_head
via 1 $prb_x $y_head
horizontal m2 $column_a $prb_x $y_head

# PRN from MPRI to the stack gates and MNRD
# The gate bars of the columns are vertical, so their vias get narrow pads.
set y_prn [expr {([strip $y_column 4 7 4] + [strip $y_column 4 7 5]) / 2}]
foreach x [list [expr {$column_a + 0.47}] [expr {$column_b - 0.47}] [expr {$column_d - 0.47}]] {
    via 1 $x $y_prn 0.21 0.3
}
rect m2 [expr {$column_a + 0.365}] [expr {$y_prn - 0.15}] [expr {$prn_x + 0.15}] [expr {$y_prn + 0.15}]
via 2 $prn_x $y_prn
vertical m3 $prn_x $y_prn $mpri_y
stack $prn_x $mpri_y

# MNRD diode and sources
# The lower BN line crosses MNRD in metal2, so its top source goes to the guard ring in metal1.
foreach k {0 2 4} {
    set y [strip $y_mnrd 4 5 $k]
    rect m1 [expr {$column_d - 0.55}] [expr {$y - 0.13}] [expr {$column_d - 0.18}] [expr {$y + 0.13}]
}
foreach k {1 3} {
    via 1 $column_d [strip $y_mnrd 4 5 $k]
}
vertical m2 $column_d 0 [strip $y_mnrd 4 5 3]
bar_via $column_d 0
set y [strip $y_mnrd 4 5 5]
rect m1 [expr {$column_d - 0.18}] $y [expr {$column_d + 0.18}] [expr {$y + 0.56}]

# IBIAS to MPRI
stack $mpri_x [expr {$mpri_y + 1.12}] 0.3 0.21
vertical m3 $mpri_x [expr {$mpri_y + 1.12}] $y_ibias
via 2 $mpri_x $y_ibias
rect m1 [expr {$mpri_x - 2.28}] [expr {$mpri_y - 0.2}] [expr {$mpri_x - 1.56}] [expr {$mpri_y + 0.2}]

# VDD straps
foreach x {-12.0 12.0} {
    rect m1 [expr {$x - 0.25}] [expr {$y_fold + 3.59}] [expr {$x + 0.25}] [expr {$y_source_b - 5.09}]
}
foreach x {-5.5 0.8 5.5 9.5} top {1.34 2.09 1.34 0.89} {
    rect m1 [expr {$x - 0.25}] [expr {$y_boost + $top}] [expr {$x + 0.25}] [expr {$y_fold - 3.59}]
}
rect m1 16.75 44.92 17.25 45.95
rect m1 30.75 55.38 31.25 56.15
rect m1 -17.00 36.81 -16.60 38.30
rect m1 -17.00 37.90 -14.81 38.30
rect m1 -18.80 36.50 -18.065 36.70

# VDD line
set y_vdd_top 67.0
horizontal m2 -10.0 33.0 $y_vdd_top
foreach x {-10.0 10.0 33.0} {
    bar_via $x [expr {$y_source_a + 5.09}]
    vertical m2 $x [expr {$y_source_a + 5.09}] $y_vdd_top
}

# VSS straps
foreach x {-3.0 3.0} {
    rect m1 [expr {$x - 0.25}] [expr {$y_upper + 1.59}] [expr {$x + 0.25}] [expr {$y_diode - 0.74}]
    rect m1 [expr {$x - 0.25}] [expr {$y_diode + 0.74}] [expr {$x + 0.25}] [expr {$y_tail_b - 2.59}]
}
foreach x {-6.0 6.0} {
    rect m1 [expr {$x - 0.25}] [expr {$y_tail_a + 2.59}] [expr {$x + 0.25}] [expr {$y_sink - 2.59}]
}
foreach x {-11.2 -4.5 4.5 11.2} bottom {1.59 1.09 1.09 1.59} {
    rect m1 [expr {$x - 0.25}] [expr {$y_sink + 2.59}] [expr {$x + 0.25}] [expr {$y_cascode - $bottom}]
}
rect m1 [expr {$column_b + 0.84}] 2.0 [expr {$column_d - 0.84}] 2.5
rect m1 -16.535 29.30 -11.89 29.70
rect m1 -20.05 29.90 -18.065 30.10
rect m1 -26.52 29.30 -21.95 29.70

# VSS line to the stack
horizontal m2 12.41 [expr {$column_a - 0.84}] [expr {$y_tail_a - 0.8}]
via 1 [expr {$column_a - 0.84}] [expr {$y_tail_a - 0.8}] 0.21 0.3

# ports
pin XP m3 -7.2 [expr {$y_upper + $pair_bar}]
pin XN m3 7.2 [expr {$y_lower - $pair_bar}]
pin YP m3 10.54 34.0
pin YN m3 -10.54 34.0
pin CMC m2 0 $y_cmc
pin IBIAS m2 -24.0 $y_ibias
pin BN m3 21.30 40.0
pin PRB m2 20.5 $y_head
pin BIASOK m2 -17.005 33.0
pin VCM m2 $vcm_x 40.0
pin VDD m2 20.0 $y_vdd_top
pin VSS m1 -12.41 $y_tail_a

gds write ota_magic.gds

# Magic writes rhigh without nSD (7/0) and EXTBlock (111/0), which the kit's deck and LVS need,
# so KLayout adds both around each rhigh body and its heads.
set fix [open rhigh_layers.py w]
puts $fix {
import klayout.db as db
layout = db.Layout()
layout.read("ota_magic.gds")
poly, body = layout.layer(5, 0), layout.layer(128, 0)
for cell in layout.each_cell():
    if cell.name.startswith("rhigh"):
        shapes = (db.Region(cell.shapes(poly)) + db.Region(cell.shapes(body))).sized(180).sized(155).sized(-155)
        for layer in (layout.layer(7, 0), layout.layer(111, 0)):
            cell.shapes(layer).insert(shapes)
layout.write("ota.gds")
}
close $fix
exec -ignorestderr klayout -b -r rhigh_layers.py
file delete rhigh_layers.py ota_magic.gds
quit -noprompt
