load bowfin_bias
snap internal
drc off

proc grid {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

# wires with square ends, so that corners fill
proc hwire {layer x1 x2 y {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}
proc vwire {layer x y1 y2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

proc sized {x y half} {
    box values [grid [expr {$x - $half}]]um [grid [expr {$y - $half}]]um \
        [grid [expr {$x + $half}]]um [grid [expr {$y + $half}]]um
}
proc via1 {x y} { sized $x $y 0.13; sky130::via1_draw }
proc via2 {x y} { sized $x $y 0.14; sky130::via2_draw }
proc via3 {x y} {
    sized $x $y 0.28
    paint m3
    sized $x $y 0.16
    sky130::via3_draw
}
proc via12 {x y} { via1 $x $y; via2 $x $y }

# tap strips along x, contacts under a metal1 strap
proc ptap {x1 x2 y} {
    rect psc $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect li [expr {$x1 - 0.08}] [expr {$y - 0.085}] [expr {$x2 + 0.08}] [expr {$y + 0.085}]
    rect psd [expr {$x1 - 0.12}] [expr {$y - 0.205}] [expr {$x2 + 0.12}] [expr {$y + 0.205}]
    rect mcon $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
}
proc ntap {x1 x2 y} {
    rect nsc $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect li [expr {$x1 - 0.08}] [expr {$y - 0.085}] [expr {$x2 + 0.08}] [expr {$y + 0.085}]
    rect nsd [expr {$x1 - 0.12}] [expr {$y - 0.205}] [expr {$x2 + 0.12}] [expr {$y + 0.205}]
    rect mcon $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
}

# kit device centred on x y
proc place {name gen x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$gen $name {*}$args
    select cell $name
    set b [box values]
    set w [expr {([lindex $b 2] - [lindex $b 0]) * 0.005}]
    set h [expr {([lindex $b 3] - [lindex $b 1]) * 0.005}]
    move to [grid [expr {$x - $w / 2}]]um [grid [expr {$y - $h / 2}]]um
    select clear
}

# one-finger transistor; records its strips and gate bars
proc mos {name gen x y w l} {
    place $name sky130_fd_pr__$gen $x $y w $w l $l nf 1 guard 0 topc 1 botc 1
    set ::sl($name) [expr {$x - $l / 2.0 - 0.145}]
    set ::sr($name) [expr {$x + $l / 2.0 + 0.145}]
    set off [expr {[string match p* $gen] ? 0.32 : 0.275}]
    set ::gt($name) [expr {$y + $w / 2.0 + $off}]
    set ::gb($name) [expr {$y - $w / 2.0 - $off}]
    set ::cy($name) $y
    set ::hw($name) [expr {$w / 2.0}]
}

# gate bar of one device stretched to x1 x2
proc gatebar {name side x1 x2} {
    set y [expr {$side eq "t" ? $::gt($name) : $::gb($name)}]
    rect m1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
}

# resistor array; unit i counts from 1 at the left
proc resarray {name gen x y w l nx} {
    place $name sky130_fd_pr__$gen $x $y w $w l $l nx $nx guard 1
    set pitch [expr {$w + 0.48}]
    for {set i 1} {$i <= $nx} {incr i} {
        set ::rx($name,$i) [expr {$x + ($i - ($nx + 1) / 2.0) * $pitch}]
    }
    set ::rtop($name) [expr {$y + $l / 2.0 + 1.0}]
    set ::rbot($name) [expr {$y - $l / 2.0 - 1.0}]
    set ::rhead($name) [expr {($w - 0.1) / 2.0}]
    set ::rring($name) [expr {$y - $l / 2.0 - 2.49}]
}
proc rjump {name i end} {
    set y [expr {$end eq "t" ? $::rtop($name) : $::rbot($name)}]
    rect m1 $::rx($name,$i) [expr {$y - 0.3}] $::rx($name,[expr {$i + 1}]) [expr {$y + 0.3}]
}
# chain units first..last, the first unit's bottom end being the string's start
proc rchain {name first last} {
    for {set i $first} {$i < $last} {incr i} {
        rjump $name $i [expr {($i - $first) % 2 == 0 ? "t" : "b"}]
    }
}
proc rend {name i end} {
    return [list $::rx($name,$i) [expr {$end eq "t" ? $::rtop($name) : $::rbot($name)}]]
}

# resistors
resarray rl res_high_po_1p41 19.5 18.6 1.41 31.4 20
resarray rd res_high_po_0p69 59.6 15.6 0.69 25.4 33
resarray rs res_high_po_1p41 93.05 13.15 1.41 20.5 13
rchain rl 1 20
rchain rd 1 33
rchain rs 1 4
rchain rs 5 13

# substrate ties of the resistor rings and the bottom vss strap
foreach {name x1 x2} {rl 0.7 38.3 rd 40.4 78.8 rs 81.0 105.1} {
    rect mcon $x1 [expr {$::rring($name) - 0.085}] $x2 [expr {$::rring($name) + 0.085}]
}
rect m1 0.0 -0.9 105.8 0.6

# resistor ends
rect m1 [expr {$rx(rl,1) - 0.655}] 0.0 [expr {$rx(rl,1) + 0.655}] $rbot(rl)
rect m1 [expr {$rx(rs,4) - 0.655}] 0.0 [expr {$rx(rs,4) + 0.655}] $rbot(rs)
rect m1 $rx(rl,20) [expr {$rbot(rl) - 0.3}] $rx(rd,1) [expr {$rbot(rl) + 0.3}]
foreach {name i} {rd 33 rs 13} {
    via1 $rx($name,$i) $rtop($name)
    vwire m2 $rx($name,$i) -0.3 $rtop($name)
    via1 $rx($name,$i) -0.3
}

# beta multiplier and its neighbours, nfet row
set yn 39.4
mos xsu3 nfet_01v8 36.6 42.5 1 1
mos xsu2 nfet_01v8 39.0 42.0 2 1
set x 42.5
foreach name {xdn1 xmn2a xmn2b xmn1 xmn2c xmn2d xdn2} {
    mos $name nfet_01v8 $x 42.0 2 2
    set x [expr {$x + 3.4}]
}
mos xcb2 nfet_01v8 66.3 42.0 2 2
mos xota1 nfet_01v8 70.0 42.5 1 2
mos xota2 nfet_01v8_lvt 77.0 42.5 1 8
mos xota3 nfet_01v8_lvt 86.4 42.5 1 8

ptap 32.5 91.5 $yn
rect m1 32.3 [expr {$yn - 0.4}] 91.7 [expr {$yn + 0.4}]

# nfet terminals to the vss strap
proc downvss {x y} {
    via1 $x $y
    vwire m2 $x $::yn $y 0.26
    via1 $x $::yn
}
foreach {name side} {xsu3 l xsu2 r xmn1 r xcb2 l xota1 l} {
    set x [expr {$side eq "l" ? $sl($name) : $sr($name)}]
    set y [expr {$cy($name) - $hw($name) + ($hw($name) > 0.6 ? 0.3 : 0.2)}]
    downvss $x $y
}

# dummies: strips and gate tied under the row, then to the strap
proc nfetdummy {name} {
    set x [expr {($::sl($name) + $::sr($name)) / 2}]
    set y $::gb($name)
    rect m1 [expr {$::sl($name) - 0.115}] [expr {$y - 0.115}] [expr {$::sr($name) + 0.115}] [expr {$y + 0.115}]
    foreach s [list $::sl($name) $::sr($name)] {
        rect m1 [expr {$s - 0.115}] $y [expr {$s + 0.115}] [expr {$::cy($name) - $::hw($name) + 0.1}]
    }
    rect m1 [expr {$x - 0.3}] $::yn [expr {$x + 0.3}] $y
}
nfetdummy xdn1
nfetdummy xdn2

# vn: gates of the core, start-up sense, cascode gate and tail
gatebar xmn2a t $sl(xmn2a) $sr(xmn2d)
rect m1 [expr {$sl(xmn1) - 0.115}] 42.9 [expr {$sl(xmn1) + 0.115}] $gt(xmn1)
gatebar xsu2 t 38.52 39.6
via1 39.45 $gt(xsu2)
hwire m2 39.45 45.2 $gt(xsu2)
via1 45.2 $gt(xsu2)
via1 60.3 $gt(xsu2)
hwire m2 60.3 65.3 $gt(xsu2)
via1 65.3 $gt(xsu2)
gatebar xcb2 t 65.1 [expr {$sr(xota1) - 0.2}]

# vp
foreach {name side} {xsu3 r xmn2a r xmn2b r xmn2c l xmn2d l} {
    via1 [expr {$side eq "l" ? $sl($name) : $sr($name)}] 42.7
}
hwire m2 $sr(xsu3) $sl(xmn2d) 42.7

# src
foreach {name side} {xmn2a l xmn2b l xmn2c r xmn2d r} {
    via1 [expr {$side eq "l" ? $sl($name) : $sr($name)}] 42.05
}
hwire m2 $sl(xmn2a) 64.5 42.05
via2 64.5 42.05
vwire m3 64.5 35.0 42.05
hwire m3 64.5 $rx(rs,1) 35.0
vwire m3 $rx(rs,1) $rbot(rs) 35.0
via12 $rx(rs,1) $rbot(rs)

# kick: start-up sense drain to the kick device gate
rect m1 37.685 41.485 [expr {$sl(xsu2) + 0.115}] 41.715
rect m1 37.685 41.485 37.915 44.15
gatebar xsu3 t 36.12 37.915
via1 37.8 44.0

# pfet row: start-up pull-up, core mirror, cascode diode, amplifier loads
set yp 51.3
mos xsu1b pfet_01v8 36.5 46.3 0.42 10
mos xsu1a pfet_01v8 36.5 48.3 0.42 10
set x 44.2
foreach name {xdp1 xmp1a xmp2a xmp2b xmp1b xdp2} {
    mos $name pfet_01v8 $x 47.6 2 2
    set x [expr {$x + 3.4}]
}
mos xcb1 pfet_01v8 66.3 47.6 2 2
mos xota4 pfet_01v8 77.0 47.6 1 4
mos xota5 pfet_01v8 86.4 47.6 1 4

ntap 31.0 91.0 $yp
rect m1 30.8 [expr {$yp - 0.5}] 104.2 [expr {$yp + 0.5}]

proc upvdd {x y} {
    via1 $x $y
    vwire m2 $x $y $::yp 0.26
    via1 $x $::yp
}
foreach {name side y} {xsu1a l 48.3 xmp1a l 48.2 xmp2a r 48.2 xmp2b l 48.2 xmp1b r 48.2
        xcb1 l 48.2 xota4 l 47.9 xota5 l 47.9} {
    upvdd [expr {$side eq "l" ? $sl($name) : $sr($name)}] $y
}

proc pfetdummy {name} {
    set x [expr {($::sl($name) + $::sr($name)) / 2}]
    set y $::gt($name)
    rect m1 [expr {$::sl($name) - 0.115}] [expr {$y - 0.115}] [expr {$::sr($name) + 0.115}] [expr {$y + 0.115}]
    foreach s [list $::sl($name) $::sr($name)] {
        rect m1 [expr {$s - 0.115}] [expr {$::cy($name) + $::hw($name) - 0.1}] [expr {$s + 0.115}] $y
    }
    rect m1 [expr {$x - 0.3}] $y [expr {$x + 0.3}] $::yp
}
pfetdummy xdp1
pfetdummy xdp2

# start-up: gates to vss, pull between the two long devices, kick down to the sense drain
rect m1 32.85 [expr {$yn - 0.3}] 33.15 [expr {$gt(xsu1a) + 0.115}]
foreach y {46.3 48.3} {
    rect m1 [expr {$sr(xsu1b) - 0.115}] [expr {$y - 0.115}] 42.13 [expr {$y + 0.115}]
}
rect m1 41.9 46.185 42.13 48.415
via1 $sl(xsu1b) 46.3
vwire m2 $sl(xsu1b) 46.3 44.0
hwire m2 $sl(xsu1b) 37.8 44.0

# vp: diode side of the pfet mirror
gatebar xmp1a b 46.62 58.78
foreach s [list $sr(xmp1a) $sl(xmp1b)] {
    rect m1 [expr {$s - 0.115}] $gb(xmp1a) [expr {$s + 0.115}] 46.7
}
vwire m2 52.7 42.7 $gb(xmp1a)
via1 52.7 $gb(xmp1a)

# vn: pfet mirror output
via1 $sl(xmp2a) 47.1
via1 $sr(xmp2b) 47.1
hwire m2 $sl(xmp2a) $sr(xmp2b) 47.1
via1 $sl(xmp2a) $gt(xmn1)
vwire m2 $sl(xmp2a) $gt(xmn1) 47.1

# vcp: cascode gate diode
gatebar xcb1 b 65.32 [expr {$sr(xcb1) + 0.115}]
rect m1 [expr {$sr(xcb1) - 0.115}] $gb(xcb1) [expr {$sr(xcb1) + 0.115}] 46.7
via1 $sr(xcb2) 42.7
vwire m2 $sr(xcb2) 42.7 $gb(xcb1)
via1 $sr(xcb2) $gb(xcb1)
via1 66.8 $gb(xcb1)
hwire m2 66.8 $sr(xcb2) $gb(xcb1)

# error amplifier: tail, fold, vg
foreach {name side} {xota1 r xota2 l xota3 l} {
    via1 [expr {$side eq "l" ? $sl($name) : $sr($name)}] 42.2
}
hwire m2 $sr(xota1) $sl(xota3) 42.2
gatebar xota4 b 75.02 88.38
rect m1 [expr {$sr(xota4) - 0.115}] $gb(xota4) [expr {$sr(xota4) + 0.115}] 47.2
via1 $sr(xota2) 42.7
vwire m2 $sr(xota2) 42.7 $gb(xota4)
via1 $sr(xota2) $gb(xota4)
via1 $sr(xota3) 42.7
vwire m2 $sr(xota3) 42.7 47.6
hwire m2 $sr(xota5) $sr(xota3) 47.6
via1 $sr(xota5) 47.6
via2 $sr(xota3) 47.6
vwire m3 $sr(xota3) 47.6 53.68

# output mirror and cascodes, dummies at both ends
set xs {57.2 63.6 70.0 76.4 82.8}
foreach x $xs name {xdm1 xm1 xm2 xm3 xdm2} {
    place $name sky130_fd_pr__pfet_01v8 $x 56.0 w 4 l 1 nf 4 guard 0 topc 1 botc 1
}
foreach x $xs name {xdc1 xm1c xm2c xm3c xdc2} {
    place $name sky130_fd_pr__pfet_01v8 $x 62.2 w 4 l 0.5 nf 4 guard 0 topc 1 botc 1
}
rect m1 61.185 53.565 78.815 53.795
rect m1 62.185 59.765 77.815 59.995
foreach x {63.6 70.0 76.4} {
    foreach k {-2 0 2} { upvdd [expr {$x + $k * 1.29}] 54.6 }
    foreach k {-1 1} {
        via1 [expr {$x + $k * 1.29}] 57.4
        via1 [expr {$x + $k * 0.79}] 60.6
        vwire m2 [expr {$x + $k * 0.79}] 57.4 60.6
    }
    hwire m2 [expr {$x - 1.29}] [expr {$x + 1.29}] 57.4
    foreach k {-2 0 2} { via1 [expr {$x + $k * 0.79}] 63.6 }
    hwire m2 [expr {$x - 1.58}] [expr {$x + 1.58}] 63.6
}
foreach x {57.2 82.8} {
    rect m1 [expr {$x - 2.81}] 53.565 [expr {$x + 2.81}] 53.795
    rect m1 [expr {$x - 2.415}] 58.205 [expr {$x + 2.415}] 58.435
    rect m1 [expr {$x - 1.81}] 59.765 [expr {$x + 1.81}] 59.995
    foreach k {-2 -1 0 1 2} {
        rect m1 [expr {$x + $k * 1.29 - 0.115}] 53.7 [expr {$x + $k * 1.29 + 0.115}] 54.1
        rect m1 [expr {$x + $k * 0.79 - 0.115}] 59.9 [expr {$x + $k * 0.79 + 0.115}] 60.3
    }
    rect m1 [expr {$x - 0.3}] $yp [expr {$x + 0.3}] 53.6
    rect m1 [expr {$x - 0.3}] 58.3 [expr {$x + 0.3}] 59.9
}

# vcp up to the cascode gates
vwire m2 66.8 $gb(xcb1) 59.88
via1 66.8 59.88

# vg: amplifier output to the mirror gates and the compensation devices
mos xcc1 pfet_01v8 98.0 48.0 10 10
mos xcc2 pfet_01v8 98.0 60.0 10 10
hwire m3 73.2 96.0 53.68
via12 73.2 53.68
rect m1 97.85 $gt(xcc1) 98.15 $gb(xcc2)
vwire m3 96.0 53.68 $gb(xcc2)
via12 96.0 $gb(xcc2)
rect m1 91.9 $yp 92.2 56.1
rect m1 91.9 55.8 [expr {$sl(xcc2) + 0.115}] 56.1
rect m1 103.9 $yp 104.2 56.1
rect m1 [expr {$sr(xcc2) - 0.115}] 55.8 104.2 56.1

# vr: sense resistor top, amplifier input, first cascode drain
via2 62.2 63.6
vwire m3 62.2 63.6 $gt(xota2)
hwire m3 62.2 $rx(rs,5) $gt(xota2)
vwire m3 $rx(rs,5) $rbot(rs) $gt(xota2)
via12 $rx(rs,5) $rbot(rs)
via12 74.0 $gt(xota2)

# divider capacitors and vref
place xcd1 sky130_fd_pr__cap_mim_m3_1 50.0 15.5 w 15 l 15 nx 1 ny 1
place xcd2 sky130_fd_pr__cap_mim_m3_1 69.0 15.5 w 15 l 15 nx 1 ny 1
foreach x {50.0 69.0} { rect m4 [expr {$x - 1.0}] 22.0 [expr {$x + 1.0}] 26.0 }
hwire m4 49.0 70.0 25.5 1.0
set xv [expr {($rx(rd,17) + $rx(rd,18)) / 2}]
vwire m4 $xv 25.5 $rtop(rd) 1.0
via12 $xv $rtop(rd)
via3 $xv $rtop(rd)
hwire m4 $xv 86.0 $rtop(rd) 1.0
vwire m4 86.0 $rtop(rd) 41.68 1.0
via12 86.0 41.68
via3 86.0 41.68

# vdd from the divider and ladder tops, and the bottom plate of xcd1
via12 39.35 $rbot(rl)
vwire m3 39.35 $rbot(rl) $yp
via12 39.35 $yp
hwire m3 39.35 42.0 15.5 1.0

# vss to the bottom plate of xcd2
vwire m3 77.2 -0.3 8.5
via12 77.2 -0.3

# nwell over the pfets
rect nwell 30.4 44.9 104.4 52.3
rect nwell 54.0 52.0 86.0 65.2
rect nwell 92.0 42.0 104.4 66.0

# tap select logic and the ladder switches, one column a device pair
set cn 42.0
set cp 48.0
set tracks {43.3 43.9 44.5 45.1 45.7 46.3}
proc track {i} { return [lindex $::tracks [expr {$i - 1}]] }

# the unused gate contacts are widened to the metal1 minimum area
proc column {tag x wn wp} {
    mos xn$tag nfet_01v8 $x $::cn $wn 0.15
    mos xp$tag pfet_01v8 $x $::cp $wp 0.15
    rect m1 [expr {$x - 0.25}] [expr {$::gb(xn$tag) - 0.115}] [expr {$x + 0.25}] [expr {$::gb(xn$tag) + 0.115}]
    rect m1 [expr {$x - 0.25}] [expr {$::gt(xp$tag) - 0.115}] [expr {$x + 0.25}] [expr {$::gt(xp$tag) + 0.115}]
}
# output or pass node: a vertical beside the column, joined to both strips
proc side {tag side {yp ""}} {
    set n xn$tag
    set p xp$tag
    if {$yp eq ""} { set yp $::cp }
    if {$side eq "r"} {
        set v [expr {$::sr($n) + 0.395}]
        rect m1 [expr {$::sr($n) - 0.115}] [expr {$::cn - 0.13}] [expr {$v + 0.115}] [expr {$::cn + 0.13}]
        rect m1 [expr {$::sr($p) - 0.115}] [expr {$yp - 0.13}] [expr {$v + 0.115}] [expr {$yp + 0.13}]
    } else {
        set v [expr {$::sl($n) - 0.395}]
        rect m1 [expr {$v - 0.115}] [expr {$::cn - 0.13}] [expr {$::sl($n) + 0.115}] [expr {$::cn + 0.13}]
        rect m1 [expr {$v - 0.115}] [expr {$yp - 0.13}] [expr {$::sl($p) + 0.115}] [expr {$yp + 0.13}]
    }
    rect m1 [expr {$v - 0.115}] [expr {$::cn - 0.115}] [expr {$v + 0.115}] [expr {$yp + 0.115}]
    return $v
}
# common gate of a column
proc input {tag} {
    set x [expr {($::sl(xn$tag) + $::sr(xn$tag)) / 2}]
    rect m1 [expr {$x - 0.13}] $::gt(xn$tag) [expr {$x + 0.13}] $::gb(xp$tag)
    return $x
}

set pins [dict create]
proc pin {net x t} {
    via1 $x [track $t]
    dict lappend ::pins $net $x
    dict set ::pintrack $net $t
}

set x 1.5
foreach {tag kind} {inv0 inv inv1 inv nlowa na nlowb nb nhigha na nhighb nb invl inv invh inv
        nmida na nmidb nb invm inv} {
    if {$kind eq "inv"} { column $tag $x 0.5 1 } else { column $tag $x 1 1 }
    set cx($tag) $x
    set x [expr {$x + 1.8}]
}
set x 21.6
foreach tag {glow gmid ghigh} {
    column $tag $x 1 2
    set cx($tag) $x
    set x [expr {$x + 2.1}]
}

# inverters: source strips to the rails
foreach tag {inv0 inv1 invl invh invm} {
    downvss $sl(xn$tag) 41.9
    upvdd $sl(xp$tag) 48.28
}
# nands: parallel pfets, series nfets
foreach {a b} {nlowa nlowb nhigha nhighb nmida nmidb} {
    downvss $sr(xn$b) 41.75
    upvdd $sr(xp$a) 48.37
    upvdd $sl(xp$b) 48.37
    rect m1 $sr(xn$a) [expr {$cn - 0.115}] $sl(xn$b) [expr {$cn + 0.115}]
    via1 $sl(xp$a) 47.63
    via1 $sr(xp$b) 47.63
    hwire m2 $sl(xp$a) $sr(xp$b) 47.63
}

pin vsel0 [input inv0] 1
pin vsel0 [input nlowa] 1
pin vsel1 [input inv1] 2
pin vsel1 [input nhigha] 2
pin vsel0_b [side inv0 r] 3
pin vsel0_b [input nhighb] 3
pin vsel1_b [side inv1 r] 5
pin vsel1_b [input nlowb] 5
pin low_b [side nlowa l 47.63] 4
pin low_b [input invl] 4
pin low_b [input nmida] 4
pin high_b [side nhigha l 47.63] 6
pin high_b [input invh] 6
pin high_b [input nmidb] 6
pin mid_b [side nmida l 47.63] 5
pin mid_b [input invm] 5
pin low [side invl r] 1
pin high [side invh r] 3
pin mid [side invm r] 2

# switch gates: nfet gate up to its track, pfet gate down to its track
foreach {tag on onb} {glow low low_b gmid mid mid_b ghigh high high_b} {
    set x $cx($tag)
    set ton [dict get $pintrack $on]
    set toff [dict get $pintrack $onb]
    rect m1 [expr {$x - 0.18}] $gt(xn$tag) [expr {$x + 0.18}] [expr {[track $ton] + 0.13}]
    rect m1 [expr {$x - 0.18}] [expr {[track $toff] - 0.13}] [expr {$x + 0.18}] $gb(xp$tag)
    pin $on $x $ton
    pin $onb $x $toff
    pin vset [side $tag r] 1
}
foreach net [dict keys $pins] {
    set xs [dict get $pins $net]
    set t [dict get $pintrack $net]
    if {$net in {vsel0 vsel1}} { lappend xs 0.3 }
    if {$net eq "vset"} { lappend xs 28.0 }
    hwire m2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] [track $t]
}

# ladder taps to the switches
set ya [side glow l]
via1 $ya $cn
vwire m2 $ya $cn 37.8
hwire m2 $ya [expr {($rx(rl,7) + $rx(rl,8)) / 2}] 37.8
vwire m2 [expr {($rx(rl,7) + $rx(rl,8)) / 2}] 37.8 $rtop(rl)
via1 [expr {($rx(rl,7) + $rx(rl,8)) / 2}] $rtop(rl)
set ya [side gmid l]
via1 $ya $cn
vwire m2 $ya $cn 37.2
set xt [expr {($rx(rl,10) + $rx(rl,11)) / 2}]
hwire m2 $ya $xt 37.2
vwire m2 $xt 37.2 $rbot(rl)
via1 $xt $rbot(rl)
set ya [side ghigh l]
via1 $ya $cn
vwire m2 $ya $cn $rtop(rl)
via1 $ya $rtop(rl)

# rails across the logic, joined to the bottom vss strap on the left
ptap 0.6 32.5 $yn
rect m1 -0.8 [expr {$yn - 0.4}] 32.5 [expr {$yn + 0.4}]
rect m1 -0.8 -0.9 -0.2 $yn
ntap 0.6 31.0 $yp
rect m1 0.3 [expr {$yp - 0.5}] 31.0 [expr {$yp + 0.5}]
rect nwell 0.3 44.9 30.6 52.3
rect m1 -0.8 -0.9 0.0 0.6

# ports
proc label_on {net layer x y} {
    box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $net FreeSans 0.4 0 0 0 c $layer
}
label_on vsel0 m2 0.4 [track 1]
label_on vsel1 m2 0.4 [track 2]
label_on vset m2 27.9 [track 1]
label_on iref m2 70.0 63.6
label_on ibias m2 76.4 63.6
label_on vdd m1 10.0 $yp
label_on vss m1 50.0 -0.3

select top cell
gds write bowfin_bias.gds
quit -noprompt
