# cmfb: VCM divider, degenerated sense pairs, mirror load and loop zero

cellname rename (UNNAMED) cmfb

proc at {x y} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
}

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# via between metal n and n+1, with pads of w x h on both metals
proc via {n x y {w 0.3} {h 0.3}} {
    set lower [expr {$n == 1 ? "m1" : "m$n"}]
    rect $lower [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]
    rect m[expr {$n + 1}] [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# via1 and via2 stacked, with a metal2 pad large enough on its own
proc stack {x y {w 0.3} {h 0.3}} {
    via 1 $x $y $w $h
    via 2 $x $y
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# straight wire, horizontal or vertical
proc wire {layer x1 y1 x2 y2 {width 0.2}} {
    set half [expr {$width / 2}]
    if {$y1 == $y2} {
        rect $layer [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
    } else {
        rect $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - $half}] [expr {$x1 + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# A dummy MOS is tied in metal1 alone: strips up to the top gate bar, bar up to the guard ring.
proc tie_dummy {cx cy strips strip_top bar_bottom ring} {
    foreach dx $strips {
        rect m1 [expr {$cx + $dx - 0.13}] [expr {$cy + $strip_top}] [expr {$cx + $dx + 0.13}] [expr {$cy + $bar_bottom}]
    }
    set half [expr {max(abs([lindex $strips 0]), abs([lindex $strips end])) + 0.13}]
    rect m1 [expr {$cx - $half}] [expr {$cy + $bar_bottom}] [expr {$cx + $half}] [expr {$cy + $ring}]
}

set nmos {viasrc 0 viadrn 0 viagate 0 guard 1 conn_gates 1}
set rhigh {w 0.5 guard 1 bar 0 vias 0}

# floorplan: RA/RB on the left, then cap, transistor rows and divider stacked
set right 7.5
set tail_y 48.0
set sense_y 54.0
set pmos_y 60.0
set divider_y 74.0
set track_a 5.6
set track_b 6.4

# RA and RB between dummies
# The generator's bent (snake) rhigh fails DRC and extracts with both ends on one net, so RA and RB are drawn straight.
at 0 0
magic::gencell sg13g2::rhigh RS {*}$rhigh l 135 nx 4
set rs_low 0.71
set rs_high 136.27
set x_ra 1.79
set x_rb 2.77
foreach x {0.81 3.75} {
    rect m1 [expr {$x - 0.23}] 0 [expr {$x + 0.23}] [expr {$rs_low + 0.08}]
    rect m1 [expr {$x - 0.23}] [expr {$rs_high - 0.08}] [expr {$x + 0.23}] 136.98
}

# tail row with dummies, in the order of the sense row
set columns {}
for {set i 0} {$i < 6} {incr i} {
    lappend columns [expr {$right + 4.89 + 9.78 * $i}]
}
set tail_c [expr {$tail_y + 2.09}]
foreach name {DT0 MTA2 MTA1 MTB1 MTB2 DT5} x $columns {
    at [expr {$x - 4.89}] $tail_y
    magic::gencell sg13g2::sg13_lv_nmos $name {*}$nmos w 3 l 4 nf 2
}
foreach x [list [lindex $columns 0] [lindex $columns 5]] {
    tie_dummy $x $tail_c {-4.38 0 4.38} 1.43 1.64 2.01
}

# sense row: sense devices inside, reference devices outside, so both pairs share one centroid
set sense_c [expr {$sense_y + 2.09}]
foreach name {DS0 MA2 MA1 MB1 MB2 DS5} x $columns {
    at [expr {$x - 1.45}] $sense_y
    magic::gencell sg13g2::sg13_lv_nmos $name {*}$nmos w 3 l 1.5 nf 1
}
foreach x [list [lindex $columns 0] [lindex $columns 5]] {
    tie_dummy $x $sense_c {-0.94 0.94} 1.43 1.64 2.01
}

# mirror load with dummies
set middle [expr {([lindex $columns 2] + [lindex $columns 3]) / 2}]
set pmos_c [expr {$pmos_y + 2.59}]
set pmos_x {}
foreach name {DP0 MPX MPD DP3} offset {-3.6 -1.2 1.2 3.6} {
    set x [expr {$middle + $offset}]
    lappend pmos_x $x
    at [expr {$x - 1.2}] $pmos_y
    magic::gencell sg13g2::sg13_lv_pmos $name {*}$nmos w 4 l 1 nf 1
}
foreach x [list [lindex $pmos_x 0] [lindex $pmos_x 3]] {
    tie_dummy $x $pmos_c {-0.69 0.69} 1.93 2.14 2.51
}

# divider: 20 units in series between two dummies
at $right $divider_y
magic::gencell sg13g2::rhigh RD {*}$rhigh l 61 nx 22
set div_low [expr {$divider_y + 0.71}]
set div_high [expr {$divider_y + 62.27}]
set div_ring_low $divider_y
set div_ring_high [expr {$divider_y + 62.98}]
proc unit_x {index} {
    return [expr {$::right + 0.81 + 0.98 * $index}]
}
foreach index {0 21} {
    set x [unit_x $index]
    rect m1 [expr {$x - 0.23}] $div_ring_low [expr {$x + 0.23}] [expr {$div_low + 0.08}]
    rect m1 [expr {$x - 0.23}] [expr {$div_high - 0.08}] [expr {$x + 0.23}] $div_ring_high
}

# Unit u sits at index 21 - u, so VDD and VSS land on the top edge and VCM on the bottom.
for {set unit 1} {$unit < 20} {incr unit} {
    set y [expr {$unit % 2 ? $div_low : $div_high}]
    rect m1 [expr {[unit_x [expr {20 - $unit}]] - 0.23}] [expr {$y - 0.15}] [expr {[unit_x [expr {21 - $unit}]] + 0.23}] [expr {$y + 0.15}]
}
set x [unit_x 1]
rect m1 [expr {$x - 0.23}] [expr {$div_high - 0.08}] [expr {$x + 0.23}] $div_ring_high

# loop zero: CC and RZ
# The kit's parameter check stops cap_cmim at 30 um, so CC is drawn by its draw procedure into a cell of its own.
# CC is the largest MIM device the kit allows (MIM.g, 5625 um2); it hangs below the tail row.
set cc_side 74.5
set plate [expr {$cc_side + 1.2}]
load cmfb_cc
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $cc_side l $cc_side]]
load cmfb
at $right [expr {45.9 - $plate}]
getcell cmfb_cc
set plate_edge [expr {$right + $plate}]
set rz_x [expr {$plate_edge + 6.35}]
set rz_low 33.15
set rz_high 40.71
at [expr {$rz_x - 0.25}] [expr {$rz_low - 0.15}]
magic::gencell sg13g2::rhigh RZ {*}$rhigh guard 0 l 7

# tails: drains to the RA/RB tracks, sources to the ring, gates on BN
set tail_lines {}
foreach column {1 2 3 4} offset {-0.4 0.6 1.1 0.1} track [list $track_a $track_a $track_b $track_b] {
    set x [lindex $columns $column]
    set y [expr {$tail_c + $offset}]
    lappend tail_lines $y
    via 1 [expr {$x - 4.38}] $y
    via 1 [expr {$x + 4.38}] $y
    wire m2 $track $y [expr {$x + 4.38}] $y
    via 2 $track $y
    via 1 $x [expr {$tail_c - 1.0}]
    wire m2 $x [expr {$tail_c - 1.0}] $x $tail_y
    via 1 $x $tail_y 0.3 0.21
    via 1 [expr {$x - 2.19}] [expr {$tail_c + 1.72}] 0.3 0.21
}
set bn_y [expr {$tail_c + 1.72}]
wire m2 [expr {[lindex $columns 1] - 2.19}] $bn_y [expr {[lindex $columns 4] - 2.19}] $bn_y

# sense sources down to their tails
foreach column {1 2 3 4} y $tail_lines {
    set x [expr {[lindex $columns $column] + 0.94}]
    set top [expr {$sense_c - 0.9}]
    stack $x $top
    wire m3 $x $top $x $y
    via 2 $x $y
}

# degeneration ends: A on metal3, B on metal2 so that the jogs cross
lassign $tail_lines sa2 sa1 sb1 sb2
foreach {from to} [list $sa2 $rs_low $sa1 $rs_high] {
    wire m3 $track_a $from $track_a $to
    wire m3 $track_a $to $x_ra $to
    stack $x_ra $to 0.46 0.3
}
foreach {from to} [list $sb2 $rs_low $sb1 $rs_high] {
    wire m3 $track_b $from $track_b $to
    via 2 $track_b $to
    wire m2 $track_b $to $x_rb $to
    via 1 $x_rb $to 0.46 0.3
}

# sense drains: CMC from the reference side, CX from the sense side
set cmc_y [expr {$sense_c + 0.9}]
set cx_y [expr {$sense_c + 0.3}]
foreach column {1 4} {
    via 1 [expr {[lindex $columns $column] - 0.94}] $cmc_y
}
wire m2 [expr {[lindex $columns 1] - 0.94}] $cmc_y $rz_x $cmc_y
foreach column {2 3} {
    via 1 [expr {[lindex $columns $column] - 0.94}] $cx_y
}
wire m2 [expr {[lindex $columns 2] - 0.94}] $cx_y [expr {[lindex $columns 3] - 0.94}] $cx_y

# YP and YN: identical stacks on the top gate bars
set port_y 67.0
foreach column {2 3} {
    set x [lindex $columns $column]
    stack $x [expr {$sense_c + 1.72}] 0.3 0.21
    wire m3 $x [expr {$sense_c + 1.72}] $x $port_y
}

# VCM: divider tap to the reference gates
set vcm_x [expr {([unit_x 11] + [unit_x 12]) / 2}]
set vcm_y [expr {$sense_c - 1.72}]
stack $vcm_x $div_low
wire m3 $vcm_x $div_low $vcm_x $vcm_y
via 2 $vcm_x $vcm_y
foreach column {1 4} {
    via 1 [lindex $columns $column] $vcm_y 0.3 0.21
}
wire m2 $vcm_x $vcm_y [lindex $columns 4] $vcm_y

# mirror: MPX diode, both gates on CX, sources to the ring
lassign $pmos_x - mpx mpd
set gate_y [expr {$pmos_c + 2.22}]
rect m1 [expr {$mpx - 0.82}] [expr {$pmos_c + 1.93}] [expr {$mpx - 0.56}] [expr {$pmos_c + 2.30}]
stack $mpx $gate_y 0.3 0.21
via 1 $mpd $gate_y 0.3 0.21
wire m2 $mpx $gate_y $mpd $gate_y
via 2 $mpx $cx_y
wire m3 $mpx $cx_y $mpx $gate_y
foreach x [list $mpx $mpd] {
    rect m1 [expr {$x + 0.82}] [expr {$pmos_c - 1.0}] [expr {$x + 1.12}] [expr {$pmos_c + 1.0}]
}
set drain_y [expr {$pmos_c - 1.0}]
via 2 [expr {$mpd - 0.69}] $cmc_y
wire m3 [expr {$mpd - 0.69}] $cmc_y [expr {$mpd - 0.69}] $drain_y
stack [expr {$mpd - 0.69}] $drain_y

# CMC through RZ to CZ, CZ up to the top plate
stack $rz_x $rz_high 0.46 0.3
wire m3 $rz_x $rz_high $rz_x $cmc_y
via 2 $rz_x $cmc_y
via 1 $rz_x $rz_low 0.46 0.3
set cz_x [expr {$plate_edge + 4.1}]
at [expr {$cz_x - 1.05}] [expr {$rz_low - 1.05}]
magic::gencell sg13g2::via CZ metalbot metal2 metaltop metal6 nxcuts 2 nycuts 2
rect m6 [expr {$plate_edge - 1.4}] [expr {$rz_low - 1.0}] [expr {$cz_x + 1.05}] [expr {$rz_low + 1.0}]
wire m2 $cz_x $rz_low $rz_x $rz_low

# VDD: divider top, mirror ring and the bottom plate of CC
set vdd_x 67.0
via 1 [unit_x 20] $div_high 0.46 0.3
wire m2 [unit_x 20] $div_high $vdd_x $div_high
via 2 $vdd_x $div_high
set ring_x [lindex $pmos_x 3]
set ring_y [expr {$pmos_y + 5.18}]
set vdd_y 69.5
via 1 $ring_x $ring_y 0.3 0.21
wire m2 $ring_x $ring_y $ring_x $vdd_y
wire m2 $ring_x $vdd_y $vdd_x $vdd_y
via 2 $vdd_x $vdd_y
set cv_x [expr {$plate_edge + 1.95}]
set cv_y 3.5
rect m5 [expr {$plate_edge - 0.4}] [expr {$cv_y - 0.5}] [expr {$cv_x + 0.35}] [expr {$cv_y + 0.5}]
at [expr {$cv_x - 0.35}] [expr {$cv_y - 0.35}]
magic::gencell sg13g2::via CV metalbot metal3 metaltop metal5 nxcuts 2 nycuts 2
wire m3 $cv_x $cv_y $vdd_x $cv_y
wire m3 $vdd_x $div_high $vdd_x $cv_y

# VSS: guard rings joined through the RA/RB ring
foreach y [list $tail_c 100.0] {
    rect m1 4.56 [expr {$y - 0.15}] $right [expr {$y + 0.15}]
}
foreach x $columns {
    rect m1 [expr {$x - 0.15}] [expr {$tail_y + 4.18}] [expr {$x + 0.15}] $sense_y
}

# ports, in the order of the schematic
proc pin {name layer x y} {
    box values [format %.3fum [expr {$x - 0.1}]] [format %.3fum [expr {$y - 0.1}]] [format %.3fum [expr {$x + 0.1}]] [format %.3fum [expr {$y + 0.1}]]
    label $name c $layer
    select area label
    port make
    select clear
}
pin YP m3 [lindex $columns 2] $port_y
pin YN m3 [lindex $columns 3] $port_y
pin CMC m3 $rz_x 50.0
pin BN m2 [expr {[lindex $columns 1] - 2.19}] $bn_y
pin VCM m3 $vcm_x 65.0
pin VDD m3 $vdd_x 100.0
pin VSS m1 6.0 100.0

gds write cmfb_magic.gds

# Magic writes rhigh without nSD and EXTBlock, so add both over each rhigh body and its heads.
set fix [open rhigh_layers.py w]
puts $fix {
import klayout.db as db
layout = db.Layout()
layout.read("cmfb_magic.gds")
poly, body = layout.layer(5, 0), layout.layer(128, 0)
for cell in layout.each_cell():
    if cell.name.startswith("rhigh"):
        region = (db.Region(cell.shapes(poly)) + db.Region(cell.shapes(body))).sized(180).sized(155).sized(-155)
        for layer in (layout.layer(7, 0), layout.layer(111, 0)):
            cell.shapes(layer).insert(region)
layout.write("cmfb.gds")
}
close $fix
exec -ignorestderr klayout -b -r rhigh_layers.py
file delete rhigh_layers.py cmfb_magic.gds
quit -noprompt
