load bowfin_pump
drc off

proc grid {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.2}] [expr {$x + 0.25}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# bus columns on metal3, one a net
set ::column [dict create]
set ::column_width [dict create]
set ::column_ys [dict create]

proc column {net x {width 0.6}} {
    dict set ::column $net $x
    dict set ::column_width $net $width
}

proc track {net y width xs} {
    set lo [tcl::mathfunc::min {*}$xs]
    set hi [tcl::mathfunc::max {*}$xs]
    # supplies take the nearer of their two columns
    if {[dict exists $::column $net@right]} {
        if {[dict get $::column $net@right] - $hi < $lo - [dict get $::column $net]} {
            set net $net@right
        }
    }
    if {[dict exists $::column $net]} {
        set cx [dict get $::column $net]
        set lo [expr {min($lo, $cx)}]
        set hi [expr {max($hi, $cx)}]
        via2 $cx $y
        dict lappend ::column_ys $net $y
    }
    set hw [expr {$width / 2.0}]
    rect m2 [expr {$lo - 0.25}] [expr {$y - $hw}] [expr {$hi + 0.25}] [expr {$y + $hw}]
}

# tap strip on metal1, joined to its net's column at one end
proc tap {kind net x1 x2 y} {
    if {$kind eq "n"} {set diff nsd; set cont nsc} else {set diff psd; set cont psc}
    rect $diff $x1 $y [expr {$x2}] [expr {$y + 0.5}]
    rect li [expr {$x1 + 0.04}] [expr {$y + 0.165}] [expr {$x2 - 0.04}] [expr {$y + 0.335}]
    rect $cont [expr {$x1 + 0.12}] [expr {$y + 0.165}] [expr {$x2 - 0.12}] [expr {$y + 0.335}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y + 0.165}] [expr {$x2 - 0.2}] [expr {$y + 0.335}]
    rect m1 [expr {$x1 + 0.1}] [expr {$y + 0.1}] [expr {$x2 - 0.1}] [expr {$y + 0.4}]
    if {$net ne ""} {
        set vx [expr {$x1 + 0.4}]
        via1 $vx [expr {$y + 0.25}]
        track $net [expr {$y + 0.25}] 0.4 [list $vx]
    }
}

# one row of kit transistors
# Each unit lists a gate net for every finger and a net for every contact. Neighbours
# whose end contacts are on one net share that diffusion, and the others get islands
# of their own. Contacts on the net of the bottom tap strip run down to it.
proc row {name type w l x0 ybase units ctracks gtracks args} {
    set opt [dict merge {over 0 pitch 0.7 width 0.4 tap "" tapkind p toptap "" island 0} $args]
    set over [dict get $opt over]
    set tp [dict get $opt pitch]
    set tw [dict get $opt width]
    set tapnet [dict get $opt tap]
    set pfet [string match p* $type]
    set p [expr {$l + 0.29}]

    # vertical plan
    set y $ybase
    if {$tapnet ne ""} {
        set taply [expr {$y + 0.3}]
        set y [expr {$y + 1.0}]
    }
    set cy [dict create]
    set i 0
    if {$over} {
        set y0 [expr {$y + ($pfet ? 0.6 : 0.4)}]
        foreach t $ctracks {
            dict set cy [lindex $t 0] [expr {$y0 + 0.8 + $i * $tp}]
            incr i
        }
    } else {
        foreach t $ctracks {
            dict set cy [lindex $t 0] [expr {$y + 0.4 + $i * $tp}]
            incr i
        }
        set y0 [expr {$y + 0.4 + $i * $tp + ($pfet ? 0.4 : 0.3)}]
    }
    set y1 [expr {$y0 + $w}]
    if {$pfet} {
        set padlo [expr {$y1 + 0.205}]; set padhi [expr {$y1 + 0.435}]
    } else {
        set padlo [expr {$y1 + 0.16}]; set padhi [expr {$y1 + 0.39}]
    }
    set gy [dict create]
    set i 0
    foreach t $gtracks {
        dict set gy [lindex $t 0] [expr {$padhi + 0.55 + $i * 0.7}]
        incr i
    }
    set ytop [expr {$padhi + 0.3 + $i * 0.7 + ($pfet ? 0.3 : 0.1)}]
    set toptap [dict get $opt toptap]
    if {$toptap ne ""} {
        set taphy [expr {$ytop - 0.1}]
        set ytop [expr {$ytop + 0.8}]
    }

    # devices
    set contacts {}
    set fingers {}
    set lastnet ""
    set lastx 0
    set n 0
    foreach u $units {
        lassign $u gates nets
        set nf [llength $gates]
        if {$lastnet eq ""} {
            set cx $x0
        } elseif {$lastnet eq [lindex $nets 0] && ![dict get $opt island]} {
            set cx $lastx
        } else {
            set cx [expr {$lastx + 0.29 + 0.4}]
        }
        set llx [expr {$cx - 0.145 - ($pfet ? 0.18 : 0.0)}]
        set lly [expr {$y0 - ($pfet ? 0.31 : 0.13)}]
        box values [grid $llx]um [grid $lly]um [grid $llx]um [grid $lly]um
        magic::gencell sky130::sky130_fd_pr__$type ${name}_$n w $w l $l nf $nf guard 0 topc 1 botc 0
        incr n
        for {set k 0} {$k <= $nf} {incr k} {
            lappend contacts [list [expr {$cx + $k * $p}] [lindex $nets $k]]
        }
        for {set k 0} {$k < $nf} {incr k} {
            lappend fingers [list [expr {$cx + $k * $p + $p / 2.0}] [lindex $gates $k]]
        }
        set lastx [expr {$cx + $nf * $p}]
        set lastnet [lindex $nets end]
    }
    set xmin [expr {[lindex $contacts 0 0] - 0.145}]
    set xmax [expr {$lastx + 0.145}]

    # contacts
    set vias [dict create]
    set seen {}
    foreach c $contacts {
        lassign $c x net
        set key [format %.3f $x]
        if {$key in $seen} continue
        lappend seen $key
        if {$net eq $tapnet} {
            rect m1 [expr {$x - 0.115}] [expr {$taply + 0.1}] [expr {$x + 0.115}] [expr {$y0 + 0.1}]
            continue
        }
        if {![dict exists $cy $net]} { error "row $name: no track for $net" }
        set yc [dict get $cy $net]
        if {$yc < $y0} {
            rect m1 [expr {$x - 0.115}] [expr {$yc - 0.16}] [expr {$x + 0.115}] [expr {$y0 + 0.1}]
        }
        via1 $x $yc
        dict lappend vias $net $x
    }

    # gates, one strap a run of fingers on the same net
    set ph [expr {max($l / 2.0 - 0.02, 0.145)}]
    set gvias [dict create]
    set run {}
    lappend fingers {0 ""}
    foreach f $fingers {
        lassign $f x net
        if {[llength $run] > 0 && $net ne [lindex $run 0 1]} {
            set xa [lindex $run 0 0]
            set xb [lindex $run end 0]
            set gnet [lindex $run 0 1]
            rect m1 [expr {$xa - $ph}] $padlo [expr {$xb + $ph}] $padhi
            if {![dict exists $gy $gnet]} { error "row $name: no gate track for $gnet" }
            set yg [dict get $gy $gnet]
            rect m1 [expr {$xa - 0.115}] $padlo [expr {$xa + 0.115}] [expr {$yg + 0.1}]
            via1 $xa $yg
            dict lappend gvias $gnet $xa
            set run {}
        }
        lappend run $f
    }

    # tracks
    foreach t $ctracks {
        set net [lindex $t 0]
        set width [expr {[llength $t] > 1 ? [lindex $t 1] : $tw}]
        if {[dict exists $vias $net]} {
            track $net [dict get $cy $net] $width [dict get $vias $net]
        }
    }
    foreach t $gtracks {
        set net [lindex $t 0]
        if {[dict exists $gvias $net]} {
            track $net [dict get $gy $net] $tw [dict get $gvias $net]
        }
    }
    if {$tapnet ne ""} {
        tap [dict get $opt tapkind] $tapnet [expr {$xmin - 0.3}] [expr {$xmax + 0.3}] $taply
    }
    if {$toptap ne ""} {
        tap [dict get $opt tapkind] $toptap [expr {$xmin - 0.3}] [expr {$xmax + 0.3}] $taphy
    }
    return [dict create xmin $xmin xmax $xmax y0 $y0 y1 $y1 ybase $ybase ytop $ytop \
        cy $cy gy $gy]
}

proc repeat {count unit} {
    set out {}
    for {set i 0} {$i < $count} {incr i} { lappend out $unit }
    return $out
}

# n-well ring of a deep n-well, joined to vdd by metal1 over the kit's tap ring
proc deep_well {x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    sky130::deep_nwell_draw
    set l [expr {$x1 - 0.03}]
    set r [expr {$x2 + 0.03}]
    set b [expr {$y1 - 0.03}]
    set t [expr {$y2 + 0.03}]
    foreach x [list $l $r] {
        rect mcon [expr {$x - 0.085}] [expr {$b + 0.5}] [expr {$x + 0.085}] [expr {$t - 0.5}]
        rect m1 [expr {$x - 0.115}] [expr {$b + 0.4}] [expr {$x + 0.115}] [expr {$t - 0.4}]
    }
    foreach y [list $b $t] {
        rect mcon [expr {$l + 0.5}] [expr {$y - 0.085}] [expr {$r - 0.5}] [expr {$y + 0.085}]
        rect m1 [expr {$l + 0.4}] [expr {$y - 0.115}] [expr {$r - 0.4}] [expr {$y + 0.115}]
    }
    via1 $l [expr {$b + 2.0}]
    via1 $r [expr {$b + 2.0}]
    track vdd [expr {$b + 2.0}] 0.4 [list $l $r]
}

# the kit's smallest p-well diode placed at x y; returns its centre in um
proc well_diode {name x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    magic::gencell sky130::sky130_fd_pr__diode_pw2nd_05v5 $name w 0.45 l 0.45
    select cell $name
    set b [box values]
    select clear
    return [list [expr {([lindex $b 0] + [lindex $b 2]) / 400.0}] [expr {([lindex $b 1] + [lindex $b 3]) / 400.0}]]
}

proc label_on {net layer x y} {
    box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $net FreeSans 0.4 0 0 0 c $layer
}

# bus columns
set left_nets {iref trim0 trim1 trim2 trim3 trim4 trim5 vgp vgn vcp vcn nwell_drive pfeed upb
    pwell_drive dnb leg leg0 leg1 leg2 leg3 leg4 leg5 nwell pwell}
column vss 2.0 4.0
column vdd 7.0 4.0
set x 10.0
foreach net $left_nets {
    column $net $x
    set x [expr {$x + 1.2}]
}
set x0 [expr {$x + 2.0}]
set right_bus 222.0
# vc goes beside the vss strap and away from dummy, whose swing would couple into it
set right_nets {dummy tailn tailp vbp vbn vcasp vcasn top1 top2 bot1 bot2 fold1 fold2 vc}
set x $right_bus
foreach net $right_nets {
    column $net $x
    set x [expr {$x + 1.2}]
}
# switch gates and pfd inputs just right of the switches and their drivers, which end at
# x = 130.5, since a run to the right bus loaded each with about 100 fF
set x 132.0
foreach net {up_gp up_gn up_gpb up_gnb dn_gp dn_gn dn_gpb dn_gnb up up_b dn dn_b} {
    column $net $x
    set x [expr {$x + 1.2}]
}
set x [expr {$right_bus + 1.2 * [llength $right_nets]}]
column vss@right [expr {$x + 2.5}] 4.0
column vdd@right [expr {$x + 7.5}] 4.0
set right_edge [expr {$x + 10.0}]

set y 2.0

# reference, legs and the follower's bias, unit pairs of w = 1 interleaved in proportion
set shares {iref 67 vbp 34 leg5 16 leg 8 leg4 8 leg3 4 leg2 2 leg1 1}
set total 0
dict for {net count} $shares { incr total $count }
set placed [dict create]
set order {}
for {set s 0} {$s < $total} {incr s} {
    set best ""
    set lead -1e9
    dict for {net count} $shares {
        set done [expr {[dict exists $placed $net] ? [dict get $placed $net] : 0}]
        set ahead [expr {double($count) * ($s + 1) / $total - $done}]
        if {$done < $count && $ahead > $lead} { set lead $ahead; set best $net }
    }
    dict incr placed $best
    lappend order $best
}
set per_row 18
set rows [expr {($total + $per_row - 1) / $per_row}]
set drain_order {iref leg leg0 leg1 leg2 leg3 leg4 leg5 vbp}
for {set k 0} {$k < $rows} {incr k} {
    set slice [lrange $order [expr {$k * $per_row}] [expr {($k + 1) * $per_row - 1}]]
    set units [list {{vss} {vss vss}}]
    set present {}
    set i 0
    foreach net $slice {
        # xref's odd finger shares a source with leg0 in the middle row
        if {$k == $rows / 2 && $i == [llength $slice] / 2} {
            lappend units {{iref iref} {iref vss leg0}}
            lappend present leg0
        }
        lappend units [list {iref iref} [list vss $net vss]]
        lappend present $net
        incr i
    }
    lappend units {{vss} {vss vss}}
    set tracks {}
    foreach net $drain_order { if {$net in $present} { lappend tracks $net } }
    set r [row ref$k nfet_01v8 1 4 $x0 $y $units $tracks {iref vss} tap vss]
    set y [dict get $r ytop]
}

# leg switches
set y [expr {$y + 0.4}]
set r [row trim nfet_01v8 1 0.15 $x0 $y {
    {{vdd} {leg vgp}} {{trim0} {leg0 vgp}} {{trim1} {leg1 vgp}} {{trim2} {leg2 vgp}}
    {{trim3} {leg3 vgp}} {{trim4} {leg4 vgp}} {{trim5} {leg5 vgp}}
} {leg leg0 leg1 leg2 leg3 leg4 leg5 vgp} {vdd trim0 trim1 trim2 trim3 trim4 trim5} tap vss island 1]
set y [dict get $r ytop]

# n gate diodes, xgaten spread through xsink
set units [list {{vss} {vss vss}}]
for {set i 0} {$i < 36} {incr i} {
    if {$i % 9 == 4} {
        lappend units {{vgn vgn} {vss vgn vss}}
    } else {
        lappend units {{vgn vgn} {vss vcp vss}}
    }
}
lappend units {{vss} {vss vss}}
set r [row sink nfet_01v8 20 2 $x0 $y $units {vgn vcp} {vgn vss} over 1 pitch 1.5 tap vss toptap vss]
set y [expr {[dict get $r ytop] + 4.0}]

# n mirror in its p-well
# dummies in the driven wells sit wholly on the well net, so that LVS drops them
set dwell_y1 $y
set y [expr {$y + 2.5}]
set units [list {{pwell pwell} {pwell pwell pwell}}]
foreach a {0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0} {
    if {$a} {
        lappend units {{vgn vgn} {vss dnb vss}}
    } else {
        lappend units {{vgn vgn} {vss pwell_drive vss}}
    }
}
lappend units {{pwell pwell} {pwell pwell pwell}}
set r [row nmirror nfet_01v8 25 2 $x0 $y $units {{vss 1.0} pwell_drive dnb} {vgn pwell} \
    over 1 pitch 2.0 tap pwell toptap pwell]
set nm_xmax [dict get $r xmax]
set y [dict get $r ytop]

# n cascodes, xdnc at the right end beside the switches
set casc_right 118.0
set units [list {{pwell pwell} {pwell pwell pwell}}]
set units [concat $units [repeat 3 {{vcn vcn} {pwell_drive vcn pwell_drive}}]]
set units [concat $units [repeat 3 {{vcn vcn} {dnb dnx dnb}}]]
lappend units {{pwell pwell} {pwell pwell pwell}}
set ncx [expr {$casc_right - 23.14}]
column dnx [expr {$casc_right + 1.0}]
column upx [expr {$casc_right + 2.2}]
set r [row ncasc nfet_01v8 12 1 $ncx $y $units {pwell_drive vcn dnb dnx} {vcn pwell} \
    over 1 pitch 1.5 tap pwell toptap pwell]

# p-well to deep n-well diode
# The extracted diode carries the kit's default series resistance, which divided by
# the area leaves a few picoohms and a solver error current in proportion to the area,
# so the diode is the kit's smallest.
lassign [well_diode xpwell [expr {$x0 + 4}] [expr {$y + 3}]] dcx dcy
rect m1 [expr {$x0 - 2.15}] [expr {$dcy - 0.25}] $dcx [expr {$dcy + 0.25}]

set y [expr {[dict get $r ytop] + 1.5}]
set dwell_y2 $y
deep_well [expr {$x0 - 2.0}] $dwell_y1 [expr {$nm_xmax + 2.0}] $dwell_y2
label_on pwell m1 [expr {$x0 + 2.0}] [expr {$dwell_y1 + 2.5 + 0.55}]
set y [expr {$y + 3.0}]

# steering switches
# one island a device, since the poly contacts of neighbouring 0.15 um fingers would collide
set sx [expr {$casc_right + 4.0}]
set r [row swn nfet_01v8 4 0.15 $sx $y {
    {{vss} {vss vss}} {{up_gnb} {dummy upx}} {{up_gn} {upx vc}} {{dn_gn} {vc dnx}} {{dn_gnb} {dnx dummy}} {{vss} {vss vss}}
} {vc dummy upx dnx} {up_gn up_gnb dn_gn dn_gnb vss} tap vss island 1]
set y [dict get $r ytop]
set r [row swdn nfet_01v8 2 0.15 $sx $y {
    {{up_b} {vc vc}} {{dn_b} {vc vc}}
} {vc} {up_b dn_b} tap vss island 1]
set y [expr {[dict get $r ytop] + 5.0}]
set pw1 $y
set r [row swdp pfet_01v8 4 0.15 $sx $y {
    {{up} {vc vc}} {{dn} {vc vc}}
} {vc} {up dn} tap vdd tapkind n island 1]
set y [dict get $r ytop]
set r [row swp pfet_01v8 8 0.15 $sx $y {
    {{vdd} {vdd vdd}} {{up_gpb} {dummy upx}} {{up_gpb} {upx dummy}} {{up_gp} {upx vc}} {{up_gp} {vc upx}}
    {{dn_gp} {vc dnx}} {{dn_gpb} {dnx dummy}} {{vdd} {vdd vdd}}
} {vc dummy upx dnx} {up_gp up_gpb dn_gp dn_gpb vdd} tap vdd tapkind n island 1]
rect nwell [expr {$sx - 1.5}] [expr {$pw1 - 0.2}] [expr {[dict get $r xmax] + 1.5}] [expr {[dict get $r ytop] + 0.2}]
set y [expr {[dict get $r ytop] + 2.0}]

# gate drivers right above the switches, so that the gate nets and the pfd inputs stay short
set dx $sx
set r [row drvn1 nfet_01v8 2 0.15 $dx $y {
    {{up_b} {vss up_gn}} {{up} {vss up_gnb}} {{dn_b} {vss dn_gn}} {{dn} {vss dn_gnb}}
} {up_gn up_gnb dn_gn dn_gnb} {up up_b dn dn_b} tap vss island 1]
set y [dict get $r ytop]
set r [row drvn2 nfet_01v8 4 0.15 $dx $y {
    {{up} {vss up_gp}} {{up_b} {vss up_gpb}} {{dn} {vss dn_gp}} {{dn_b} {vss dn_gpb}}
} {up_gp up_gpb dn_gp dn_gpb} {up up_b dn dn_b} tap vss island 1]
set y [expr {[dict get $r ytop] + 0.6}]
set pw1 $y
set r [row drvp1 pfet_01v8 8 0.15 $dx $y {
    {{up_b} {vdd up_gn}} {{up} {vdd up_gnb}} {{dn_b} {vdd dn_gn}} {{dn} {vdd dn_gnb}}
} {up_gn up_gnb dn_gn dn_gnb} {up up_b dn dn_b} tap vdd tapkind n island 1]
set y [dict get $r ytop]
set r [row drvp2 pfet_01v8 4 0.15 $dx $y {
    {{up} {vdd up_gp}} {{up_b} {vdd up_gpb}} {{dn} {vdd dn_gp}} {{dn_b} {vdd dn_gpb}}
} {up_gp up_gpb dn_gp dn_gpb} {up up_b dn dn_b} tap vdd tapkind n island 1]
rect nwell [expr {$dx - 1.5}] [expr {$pw1 - 0.2}] [expr {[dict get $r xmax] + 1.5}] [dict get $r ytop]
set y [expr {[dict get $r ytop] + 1.5}]

# p cascodes and mirrors in the driven n-well
set nw_y1 $y
set y [expr {$y + 0.5}]
set units [list {{nwell nwell} {nwell nwell nwell}}]
set units [concat $units [repeat 8 {{vcp vcp} {nwell_drive vcp nwell_drive}}]]
set units [concat $units [repeat 8 {{vcp vcp} {pfeed vcn pfeed}}]]
set units [concat $units [repeat 8 {{vcp vcp} {upb upx upb}}]]
lappend units {{nwell nwell} {nwell nwell nwell}}
set pcx [expr {$casc_right - 73.9}]
set r [row pcasc pfet_01v8 16 1 $pcx $y $units {nwell_drive vcp pfeed vcn upb upx} {vcp nwell} \
    over 1 pitch 1.5 tap nwell tapkind n toptap nwell]
set nw_x1 [dict get $r xmin]
set nw_x2 [dict get $r xmax]
set nw_label_x [expr {$nw_x1 + 1.0}]
set y [dict get $r ytop]
set pattern {0 1 2 2 1 0 0 1 2 2 1 0 0 1 2 2 1 0 0 1 2 2 1 0 0 1 2 2 1 0}
set drains {nwell_drive pfeed upb}
for {set k 0} {$k < 4} {incr k} {
    set units [list {{nwell nwell} {nwell nwell nwell}}]
    foreach a $pattern {
        lappend units [list {vgp vgp} [list vdd [lindex $drains $a] vdd]]
    }
    lappend units {{nwell nwell} {nwell nwell nwell}}
    set r [row pmirror$k pfet_01v8 25 2 $x0 $y $units {{vdd 1.0} nwell_drive pfeed upb} {vgp nwell} \
        over 1 pitch 2.0 tap nwell tapkind n toptap nwell]
    set y [dict get $r ytop]
    set nw_x1 [expr {min($nw_x1, [dict get $r xmin])}]
    set nw_x2 [expr {max($nw_x2, [dict get $r xmax])}]
}
rect nwell [expr {$nw_x1 - 1.5}] $nw_y1 [expr {$nw_x2 + 1.5}] [expr {$y + 0.3}]
label_on nwell m1 $nw_label_x [expr {$nw_y1 + 0.5 + 0.55}]
set y [expr {$y + 2.5}]

# p gate diode and its copy
set pw1 $y
set units [list {{vdd} {vdd vdd}}]
foreach a {0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0} {
    if {$a} {
        lappend units {{vgp vgp} {vdd vgn vdd}}
    } else {
        lappend units {{vgp vgp} {vdd vgp vdd}}
    }
}
lappend units {{vdd} {vdd vdd}}
set r [row gatep pfet_01v8 22.5 2 $x0 $y $units {vgp vgn} {vgp vdd} over 1 pitch 2.0 tap vdd tapkind n toptap vdd]
set gp_xmax [dict get $r xmax]
set y [dict get $r ytop]

# dummy follower beside the gate diodes: p bias, cascodes and output on vdd
set ax [expr {$gp_xmax + 6.0}]
set r [row fbias pfet_01v8 10 2 $ax $pw1 {
    {{vdd} {vdd vdd}} {{vbp vbp} {vdd vbp vdd}} {{vbp vbp} {vdd tailp vdd}} {{vbp vbp} {vdd top1 vdd}}
    {{vbp vbp} {vdd top2 vdd}} {{vbp vbp} {vdd vbn vdd}} {{vbp} {vdd vcasn}} {{vdd} {vdd vdd}}
} {vbp tailp top1 top2 vbn vcasn} {vbp vdd} over 1 pitch 1.5 tap vdd tapkind n]
set fx2 [dict get $r xmax]
set r [row fcascp pfet_01v8 10 1 $ax [dict get $r ytop] {
    {{vcasp vcasp} {top1 fold1 top1}} {{vcasp vcasp} {top2 fold2 top2}}
} {top1 fold1 top2 fold2} {vcasp} over 1 pitch 1.5 tap vdd tapkind n]
set r [row fdiodep pfet_01v8 4 1 $ax [dict get $r ytop] {
    {{vcasp} {vdd vcasp}}
} {vcasp} {vcasp} over 1 tap vdd tapkind n]
set r [row fdrive pfet_01v8 10 0.35 $ax [dict get $r ytop] {
    {{vdd} {vdd vdd}} {{fold2 fold2} {vdd dummy vdd}} {{fold2 fold2} {vdd dummy vdd}}
    {{fold2 fold2} {vdd dummy vdd}} {{fold2 fold2} {vdd dummy vdd}} {{fold2 fold2} {vdd dummy vdd}}
    {{fold2 fold2} {vdd dummy vdd}} {{fold2 fold2} {vdd dummy vdd}} {{fold2 fold2} {vdd dummy vdd}}
    {{vdd} {vdd vdd}}
} {dummy} {fold2 vdd} over 1 pitch 1.5 tap vdd tapkind n]
set fx2 [expr {max($fx2, [dict get $r xmax])}]
set y [expr {max($y, [dict get $r ytop])}]
rect nwell [expr {$x0 - 1.5}] [expr {$pw1 - 0.2}] [expr {$fx2 + 1.5}] [expr {$y + 0.2}]
set y [expr {$y + 2.0}]

# p input pair on its tail
set pw1 $y
set r [row pairp pfet_01v8_lvt 8 1 $ax $y {
    {{tailp} {tailp tailp}} {{vc vc} {tailp bot2 tailp}} {{dummy dummy} {tailp bot1 tailp}}
    {{vc vc} {tailp bot2 tailp}} {{dummy dummy} {tailp bot1 tailp}} {{vc vc} {tailp bot2 tailp}}
    {{dummy dummy} {tailp bot1 tailp}} {{tailp} {tailp tailp}}
} {bot2 bot1} {vc dummy tailp} over 1 pitch 1.5 tap tailp tapkind n]
rect nwell [expr {$ax - 1.5}] [expr {$pw1 - 0.2}] [expr {[dict get $r xmax] + 1.5}] [expr {[dict get $r ytop] + 0.2}]
set y [expr {[dict get $r ytop] + 1.0}]

# n bias, cascodes and output sink
set r [row fbiasn nfet_01v8 5 2 $ax $y {
    {{vss} {vss vss}} {{vbn vbn} {vss vbn vss}} {{vbn vbn} {vss tailn vss}} {{vbn} {vss vcasp}}
    {{vcasn vcasn} {bot1 fold1 bot1}} {{vcasn vcasn} {bot2 fold2 bot2}} {{vss} {vss vss}}
} {vbn tailn vcasp bot1 fold1 bot2 fold2} {vbn vcasn vss} tap vss]
set y [dict get $r ytop]
set units [list {{vss} {vss vss}}]
set units [concat $units [repeat 16 {{vbn vbn} {vss dummy vss}}]]
lappend units {{vss} {vss vss}}
set r [row fsink nfet_01v8 5 2 $ax $y $units {dummy} {vbn vss} over 1 pitch 1.5 tap vss]
set y [dict get $r ytop]
set r [row fdioden nfet_01v8 1 2 $ax $y {
    {{vcasn} {vss vcasn}}
} {vcasn} {vcasn} over 1 tap vss]
set r [row fmirror nfet_01v8 5 4 $ax [dict get $r ytop] {
    {{fold1 fold1} {bot1 vss bot2}}
} {bot1 bot2} {fold1} over 1 pitch 1.5 tap vss]
set y [expr {[dict get $r ytop] + 5.0}]

# n input pair in its own p-well on its tail
set tw_y1 $y
set y [expr {$y + 2.5}]
set r [row pairn nfet_01v8_lvt 4 1 $ax $y {
    {{tailn} {tailn tailn}} {{vc vc} {tailn top2 tailn}} {{dummy dummy} {tailn top1 tailn}}
    {{vc vc} {tailn top2 tailn}} {{dummy dummy} {tailn top1 tailn}} {{vc vc} {tailn top2 tailn}}
    {{dummy dummy} {tailn top1 tailn}} {{tailn} {tailn tailn}}
} {top2 top1} {vc dummy tailn} tap tailn]
set tw_x2 [dict get $r xmax]
lassign [well_diode xtailwell [expr {$tw_x2 + 3.0}] [expr {$y + 1.0}]] dcx dcy
rect m1 $dcx [expr {$dcy - 0.25}] [expr {$tw_x2 + 8.15}] [expr {$dcy + 0.25}]
set y [expr {[dict get $r ytop] + 1.5}]
deep_well [expr {$ax - 2.0}] $tw_y1 [expr {$tw_x2 + 8.0}] $y
set top_y [expr {$y + 3.0}]

# miller and hold capacitors in one row
# The miller unit sits at the left end. Its bottom plate strip runs up to the dummy bar
# and its top plate up past the bar's end to a fold2 bar above it.
proc mim {name w llx lly} {
    box values [grid $llx]um [grid $lly]um [grid $llx]um [grid $lly]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $w
    set hx [expr {$w / 2.0 + 0.93}]
    set hy [expr {$w / 2.0 + 0.2}]
    return [list [expr {$llx + $hx}] [expr {$lly + $hy}] $hx $hy]
}
set my [expr {$top_y + 2.0}]
set hold_w 25.0
set bar_y [expr {$my + $hold_w + 0.4 + 1.8}]
set vss_bar [expr {$my - 2.8}]
lassign [mim xmiller0 22.0 $x0 [expr {$my + 1.5}]] mx my_c mhx mhy
rect m4 [expr {$mx - 5.0}] [expr {$my_c + $mhy - 1.7}] [expr {$mx - 3.0}] [expr {$bar_y + 3.5}]
rect m4 [expr {$mx + $mhx - 0.5}] [expr {$my_c + $mhy - 1.2}] [expr {$mx + $mhx - 0.02}] [expr {$bar_y + 1.0}]
set dummy_from [expr {$mx + $mhx - 0.5}]
set llx [expr {$x0 + 2.0 * $mhx + 3.0}]
for {set i 0} {$i < 4} {incr i} {
    lassign [mim xhold$i $hold_w $llx $my] cx cy hx hy
    # top plate up to the dummy bar, bottom plate strip down to the vss bar
    rect m4 [expr {$cx - 5.0}] [expr {$cy + $hy - 1.7}] [expr {$cx - 3.0}] [expr {$bar_y + 1.0}]
    rect m4 [expr {$cx + $hx - 0.5}] $vss_bar [expr {$cx + $hx - 0.02}] [expr {$cy - $hy + 1.2}]
    set last_x [expr {$cx + $hx - 0.02}]
    set llx [expr {$llx + 2.0 * $hx + 3.0}]
}
set dummy_x [dict get $::column dummy]
rect m4 $dummy_from $bar_y [expr {$dummy_x + 0.3}] [expr {$bar_y + 1.0}]
via3 $dummy_x [expr {$bar_y + 0.5}]
dict lappend ::column_ys dummy [expr {$bar_y + 0.5}]
set fold_x [dict get $::column fold2]
rect m4 [expr {$mx - 5.0}] [expr {$bar_y + 2.5}] [expr {$fold_x + 0.3}] [expr {$bar_y + 3.5}]
via3 $fold_x [expr {$bar_y + 3.0}]
dict lappend ::column_ys fold2 [expr {$bar_y + 3.0}]
rect m4 1.0 $vss_bar $last_x [expr {$vss_bar + 1.0}]
via3 2.0 [expr {$vss_bar + 0.5}]
set top_y [expr {$bar_y + 6.0}]

# columns, with vdd and vss full height as the supply straps
set strap_y(vss) 0.0
set strap_y(vdd) [expr {$top_y + 1.0}]
set top_y [expr {$top_y + 4.0}]
foreach net [dict keys $::column] {
    set x [dict get $::column $net]
    set hw [expr {[dict get $::column_width $net] / 2.0}]
    if {$net in {vdd vss vdd@right vss@right}} {
        rect m3 [expr {$x - $hw}] 0 [expr {$x + $hw}] $top_y
        set supply [lindex [split $net @] 0]
        rect m4 0 $strap_y($supply) $right_edge [expr {$strap_y($supply) + 3.0}]
        for {set k 0} {$k < 4} {incr k} {
            via3 [expr {$x - 1.2 + $k * 0.8}] [expr {$strap_y($supply) + 1.5}]
        }
        continue
    }
    if {![dict exists $::column_ys $net]} { error "column $net has no track" }
    set ys [dict get $::column_ys $net]
    set lo [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    set hi [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    rect m3 [expr {$x - $hw}] $lo [expr {$x + $hw}] $hi
}

# port labels; nwell and pwell sit on their tap strips
foreach net {up up_b dn dn_b iref trim0 trim1 trim2 trim3 trim4 trim5 vc nwell_drive pwell_drive vdd vss} {
    set x [dict get $::column $net]
    if {$net in {vdd vss}} {
        set y [expr {$top_y / 2.0}]
    } else {
        set y [expr {[tcl::mathfunc::min {*}[dict get $::column_ys $net]] + 0.1}]
    }
    label_on $net m3 $x $y
}

select top cell
gds write bowfin_pump.gds
quit -noprompt
