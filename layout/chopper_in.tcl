# chopper_in: input transmission gates and the Ctest injection

cellname rename (UNNAMED) chopper_in

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# generated device with its origin at (x, y)
proc device {generator name x y args} {
    set cell [magic::gencell_makecell sg13g2::$generator {*}$args]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
}

# via between metal n and n+1, with pads of w x h on both metals
proc via {n x y {w 0.3} {h 0.3}} {
    rect m$n [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]
    rect m[expr {$n + 1}] [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# vias from metal `from` up to metal `to`, with pads of 0.4 um in between
proc stack {from to x y} {
    for {set n $from} {$n < $to} {incr n} {
        via $n $x $y 0.4 0.4
    }
}

# straight wire, horizontal or vertical
proc wire {layer x1 y1 x2 y2 {width 0.3}} {
    set half [expr {$width / 2}]
    if {$y1 == $y2} {
        rect $layer [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
    } else {
        rect $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - $half}] [expr {$x1 + $half}] [expr {max($y1, $y2) + $half}]
    }
}

proc pin {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    select area label
    port make
    select clear
}

# The generator's own vias fail M1.b and M2.d, so every device is drawn without them and wired here.
set ringed {viasrc 0 viadrn 0 viagate 0 guard 1 conn_gates 1}
set plain {viasrc 0 viadrn 0 viagate 0 guard 0}

# floorplan: switch row on y = 0, injection at y_inject, Ctest above, all mirrored about x = 0
set pitch 6.8
set edge 27.0
set y_inp 1.5
set y_inn -1.5
set y_vdd -4.3
set y_shield 4.3
set y_phase -5.6
set y_inject 7.6
set x_cap 20.0
set y_cap 15.0
set y_top 20.0

# switch row
# The four AP switches sit on the left and the four AN switches on the right, each the mirror image of its partner.
set row {
    MS4N sg13_lv_nmos PN2  INN
    MS4P sg13_lv_pmos PN2B INN
    MS1P sg13_lv_pmos PH1B INP
    MS1N sg13_lv_nmos PH1  INP
    MS2N sg13_lv_nmos PN1  INN
    MS2P sg13_lv_pmos PN1B INN
    MS3P sg13_lv_pmos PH2B INP
    MS3N sg13_lv_nmos PH2  INP
}
set index 0
foreach {name type phase input} $row {
    set x [expr {($index - 3.5) * $pitch}]
    device $type $name $x 0 {*}$ringed w 5 l 0.13 nf 8

    # INP or INN on the five drain columns, AP or AN on the four source columns
    set y_in [expr {$input eq "INP" ? $y_inp : $y_inn}]
    foreach dx {-2.04 -1.02 0 1.02 2.04} {
        via 1 [expr {$x + $dx}] $y_in 0.26 0.6
    }
    foreach dx {-1.53 -0.51 0.51 1.53} {
        via 1 [expr {$x + $dx}] 0 0.26 0.6
    }

    # phase line from the bottom gate bar to the lower edge
    via 1 $x -2.72 0.3 0.21
    wire m2 $x -2.72 $x $y_phase 0.4
    set phase_x($phase) $x

    # Rings are tied by their side edges only, because a wide stub would need 0.22 um to the gate bar.
    set tie_y [expr {$type eq "sg13_lv_nmos" ? $y_shield : $y_vdd}]
    foreach dx {-2.55 2.55} {
        wire m1 [expr {$x + $dx}] 0 [expr {$x + $dx}] $tie_y 0.16
    }
    incr index
}

# input and output lines, INP and INN mirror images of each other
set inner [expr {0.5 * $pitch - 2.2}]
set outer [expr {1.5 * $pitch + 2.2}]
wire m2 -$edge $y_inn $outer $y_inn 0.6
wire m2 -$outer $y_inp $edge $y_inp 0.6
wire m2 -$edge 0 -$inner 0 0.6
wire m2 $inner 0 $edge 0 0.6

# VDD bus and grounded shield
# The VSS strip over a substrate tie keeps the field of the phase lines off the Ctest side, where XP and XN are.
set ring_edge [expr {3.5 * $pitch + 2.63}]
wire m1 -$ring_edge $y_vdd $ring_edge $y_vdd 0.8
wire m1 -$ring_edge $y_shield $ring_edge $y_shield 0.8
wire m2 -$ring_edge $y_shield $ring_edge $y_shield 0.8
box values [um [expr {0.3 - $ring_edge}]] [um [expr {$y_shield - 0.2}]] [um [expr {$ring_edge - 0.3}]] [um [expr {$y_shield + 0.2}]]
sg13g2::subconn_draw
foreach x [list [expr {0.5 - $ring_edge}] -14 14 [expr {$ring_edge - 0.5}]] {
    via 1 $x $y_shield
}

# VDD riser on the axis to the inverters
stack 1 3 0 $y_vdd
wire m3 0 $y_vdd 0 $y_inject 0.6
stack 1 3 0 $y_inject
wire m1 -1.2 $y_inject 1.2 $y_inject

# injection switches and inverters, P side left and N side right
proc from_axis {distance} {
    return [expr {$::side * $distance}]
}
foreach side {-1 1} suffix {P N} {
    set y $y_inject

    device sg13_lv_pmos MTI${suffix}P [from_axis 2.0] $y {*}$ringed w 0.6 l 0.13 nf 1
    device sg13_lv_nmos MTI${suffix}N [from_axis 4.3] $y {*}$plain w 0.3 l 0.13 nf 1
    device sg13_lv_nmos MT${suffix}2 [from_axis 6.3] $y {*}$plain w 0.5 l 0.13 nf 1
    device sg13_lv_nmos MT${suffix}1 [from_axis 8.3] $y {*}$plain w 0.5 l 0.13 nf 1

    # bare gate pads widened to the Metal1 minimum area
    rect m1 [from_axis 1.7] [expr {$y - 0.6}] [from_axis 2.3] [expr {$y - 0.44}]
    rect m1 [from_axis 4.0] [expr {$y - 0.45}] [from_axis 4.6] [expr {$y - 0.29}]
    rect m1 [from_axis 6.0] [expr {$y + 0.39}] [from_axis 6.6] [expr {$y + 0.55}]
    rect m1 [from_axis 8.0] [expr {$y - 0.55}] [from_axis 8.6] [expr {$y - 0.39}]

    # VDD to the inverter ring
    rect m1 [from_axis 1.3] [expr {$y - 0.1}] [from_axis 1.745] [expr {$y + 0.1}]

    # VSS between the inverter and MT.2, down to the shield
    rect m1 [from_axis 4.425] [expr {$y - 0.08}] [from_axis 6.175] [expr {$y + 0.08}]
    wire m1 [from_axis 5.3] $y [from_axis 5.3] $y_shield

    # test node between MT.1 and MT.2, up to the Ctest bottom plate
    rect m1 [from_axis 6.425] [expr {$y - 0.1}] [from_axis 8.175] [expr {$y + 0.1}]
    via 1 [from_axis 7.3] $y 0.3 0.21
    stack 2 5 [from_axis 7.3] $y
    wire m5 [from_axis 7.3] $y [from_axis $x_cap] $y 1.0
    wire m5 [from_axis $x_cap] $y [from_axis $x_cap] $y_cap 1.0

    # VTEST from MT.1 up to its line
    rect m1 [from_axis 8.425] [expr {$y - 0.18}] [from_axis 9.145] [expr {$y + 0.18}]
    via 1 [from_axis 9.0] $y 0.3 0.21
    wire m2 [from_axis 9.0] $y [from_axis 9.0] [expr {$y + 2.2}]
    via 2 [from_axis 9.0] [expr {$y + 2.2}]

    # inverter output to the gate of MT.2
    via 1 [from_axis 2.255] $y 0.26 0.3
    rect m1 [from_axis 3.555] [expr {$y - 0.105}] [from_axis 4.175] [expr {$y + 0.105}]
    via 1 [from_axis 3.7] $y 0.29 0.21
    wire m2 [from_axis 2.255] $y [from_axis 3.7] $y
    wire m2 [from_axis 3.0] $y [from_axis 3.0] [expr {$y - 1.2}]
    wire m2 [from_axis 3.0] [expr {$y - 1.2}] [from_axis 6.3] [expr {$y - 1.2}]
    wire m2 [from_axis 6.3] [expr {$y - 1.2}] [from_axis 6.3] [expr {$y - 0.54}]
    via 1 [from_axis 6.3] [expr {$y - 0.54}] 0.4 0.3

    # injection input to three gates
    # The gate pads of the bare NMOS are small, so their via pads reach out past them.
    foreach m {2.0 4.3 8.3} dy {0.52 0.44 0.54} size {{0.3 0.21} {0.4 0.3} {0.4 0.3}} {
        via 1 [from_axis $m] [expr {$y + $dy}] {*}$size
        wire m2 [from_axis $m] [expr {$y + $dy}] [from_axis $m] [expr {$y + 1.4}]
    }
    wire m2 [from_axis 2.0] [expr {$y + 1.4}] [from_axis 8.3] [expr {$y + 1.4}]

    # Ctest, top plate up to the upper edge
    # Ctest keeps about 9 um from every phase and injection line, with the shield in between,
    # so that their coupling to XP and XN stays far under 0.1 fF.
    device cap_cmim CT$suffix [from_axis $x_cap] $y_cap w 5.15 l 5.15
    wire m6 [from_axis $x_cap] $y_cap [from_axis $x_cap] $y_top 2.0
}

# VTEST line joining both sides
wire m3 -9.0 [expr {$y_inject + 2.2}] 9.0 [expr {$y_inject + 2.2}] 0.4

# ports, in the order of the schematic
pin INP m2 [expr {$edge - 0.3}] $y_inp
pin INN m2 [expr {0.3 - $edge}] $y_inn
pin AP m2 [expr {0.3 - $edge}] 0
pin AN m2 [expr {$edge - 0.3}] 0
pin XP m6 -$x_cap [expr {$y_top - 0.5}]
pin XN m6 $x_cap [expr {$y_top - 0.5}]
foreach phase {PH1 PH1B PH2 PH2B PN1 PN1B PN2 PN2B} {
    pin $phase m2 $phase_x($phase) [expr {$y_phase + 0.1}]
}
pin INJP m2 -5.0 [expr {$y_inject + 1.4}]
pin INJN m2 5.0 [expr {$y_inject + 1.4}]
pin VTEST m3 0 [expr {$y_inject + 2.2}]
pin VDD m1 [expr {0.5 - $ring_edge}] $y_vdd
pin VSS m1 [expr {0.5 - $ring_edge}] $y_shield

gds write chopper_in.gds
quit -noprompt
