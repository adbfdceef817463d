# Calibration cell: oscillator pair, amplitude loop and matched loads

proc calcell_um {v} {
    return "[format %.3f [expr {round($v * 200.0) / 200.0}]]um"
}

proc calcell_paint {layer x1 y1 x2 y2} {
    box [calcell_um $x1] [calcell_um $y1] [calcell_um $x2] [calcell_um $y2]
    paint $layer
}

# The pads widen to the left and both ways in y, which gives the 0.085 um
# enclosure on two adjacent edges while stripes at 0.44 um pitch keep their spacing.
proc calcell_via1 {x y} {
    calcell_paint via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    foreach layer {metal1 metal2} {
        calcell_paint $layer [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
}

proc calcell_vert {layer x y1 y2} {
    if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
    calcell_paint $layer [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# Bounding box of a placed instance in um
proc calcell_bbox {name} {
    select cell $name
    set b [box values]
    set out {}
    foreach v $b {lappend out [expr {$v / 200.0}]}
    return $out
}

proc calcell_place {name x y} {
    select cell $name
    move to [calcell_um $x] [calcell_um $y]
    return [calcell_bbox $name]
}

# Pins wait in a list until the channels are known: {half net x y layer}
proc calcell_pin {half net x y layer} {
    global calcell_pins
    lappend calcell_pins [list $half $net $x $y $layer]
}

proc calcell_mos_make {name type w l nf} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name w $w l $l nf $nf m 1 \
        guard 1 glc 1 grc 1 gtc 1 gbc 1 topc 1 botc 1 full_metal 1 \
        viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0 \
        diffcov 100 polycov 100 tbcov 100 rlcov 100 poverlap 0 doverlap 1
    return [calcell_bbox $name]
}

# Gate bars and side strap, body tap contact, pins for the channels
proc calcell_mos_wire {name type w nf bb row snet gnet dnet bnet} {
    lassign $bb bx1 by1 bx2 by2
    set cx [expr {($bx1 + $bx2) / 2.0}]
    set cy [expr {($by1 + $by2) / 2.0}]
    set span [expr {($bx2 - $bx1) / 2.0 - 0.835}]
    set pitch [expr {$span / ($nf / 2.0)}]
    set x0 [expr {$cx - $span}]
    set xn [expr {$cx + $span}]
    if {$type eq "pfet"} {set pad 0.32} else {set pad 0.275}
    set ytop [expr {$cy + $w / 2.0 + $pad}]
    set ybot [expr {$cy - $w / 2.0 - $pad}]
    set rx2 [expr {$bx2 - 0.18}]
    set ry2 [expr {$by2 - 0.18}]

    # gate bars
    set gx [expr {$x0 - 0.465}]
    foreach yp [list $ytop $ybot] {
        calcell_paint metal1 [expr {$gx - 0.13}] [expr {$yp - 0.115}] $xn [expr {$yp + 0.115}]
    }
    calcell_paint metal1 [expr {$gx - 0.13}] [expr {$ybot - 0.115}] [expr {$gx + 0.13}] [expr {$ry2 - 0.085}]

    # body tap
    calcell_paint mcon [expr {$rx2 - 0.17}] [expr {$ry2 - 0.17}] $rx2 $ry2
    calcell_paint metal1 [expr {$rx2 - 0.3}] [expr {$ry2 - 0.3}] [expr {$rx2 + 0.07}] [expr {$ry2 + 0.07}]
    set tx [expr {$rx2 - 0.115}]
    set ty [expr {$ry2 - 0.115}]

    # the channel above takes gate and body, the one below source and drain
    set gy [expr {$ry2 - 0.085}]
    if {$row eq "A"} {
        calcell_pin C0l $gnet $gx $gy metal1
        calcell_pin C0l $bnet $tx $ty metal1
        set sdhalf C1u
    } else {
        calcell_paint metal1 [expr {$gx - 0.185}] [expr {$gy - 0.185}] [expr {$gx + 0.185}] [expr {$gy + 0.185}]
        calcell_via1 $gx $gy
        calcell_via1 $tx $ty
        calcell_pin C1l $gnet $gx $gy metal2
        calcell_pin C1l $bnet $tx $ty metal2
        set sdhalf C2u
    }

    # source and drain stripes alternate from the left
    set ysd [expr {$cy - $w / 2.0 + 0.16}]
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$x0 + $i * $pitch}]
        calcell_via1 $x $ysd
        if {$i % 2 == 0} {set net $snet} else {set net $dnet}
        calcell_pin $sdhalf $net $x $ysd metal2
    }
}

proc calcell_res_make {name w l n} {
    box 0 0 0 0
    if {$w == 1.41} {set kind 1p41} else {set kind 0p35}
    magic::gencell sky130::sky130_fd_pr__res_high_po_$kind $name w $w l $l nx $n m 1 \
        guard 1 glc 1 grc 1 gtc 1 gbc 1 snake 0 full_metal 1 vias 1 \
        n_guard 0 hv_guard 0 viagb 0 viagt 0 viagl 0 viagr 0
    return [calcell_bbox $name]
}

# Straight segments in series, joined alternately at the foot and the head
proc calcell_res_wire {bb w l n neta netb} {
    lassign $bb bx1 by1 bx2 by2
    set cx [expr {($bx1 + $bx2) / 2.0}]
    set cy [expr {($by1 + $by2) / 2.0}]
    set pitch [expr {$w + 0.48}]
    set half [expr {$w == 1.41 ? 0.655 : 0.125}]
    set headlo [expr {$cy + $l / 2.0 - 0.055}]
    set headhi [expr {$cy + $l / 2.0 + 2.05}]
    set footlo [expr {$cy - $l / 2.0 - 2.05}]
    set foothi [expr {$cy - $l / 2.0 + 0.055}]
    for {set i 0} {$i < $n - 1} {incr i} {
        set xa [expr {$cx + ($i - ($n - 1) / 2.0) * $pitch}]
        set xb [expr {$xa + $pitch}]
        if {$i % 2 == 0} {
            calcell_paint metal1 [expr {$xa - $half}] $footlo [expr {$xb + $half}] [expr {$footlo + 0.5}]
        } else {
            calcell_paint metal1 [expr {$xa - $half}] [expr {$headhi - 0.5}] [expr {$xb + $half}] $headhi
        }
    }
    set yv [expr {$headhi - 0.3}]
    set xa [expr {$cx - ($n - 1) / 2.0 * $pitch}]
    set xb [expr {$cx + ($n - 1) / 2.0 * $pitch}]
    calcell_via1 $xa $yv
    calcell_via1 $xb $yv
    calcell_pin C2l $neta $xa $yv metal2
    calcell_pin C2l $netb $xb $yv metal2
}

proc calcell_mim_make {name w} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $w m 1 nx 1 ny 1 \
        guard 0 bconnect 1 tconnect 1 dummy 0 square 0 ccov 100
    return [calcell_bbox $name]
}

# Bottom plate: a met3 tab down to via2. Top plate: a met4 strap down to a met3 island.
proc calcell_mim_wire {bb w topnet botnet flip {half C0u}} {
    lassign $bb mx1 my1 mx2 my2
    if {$flip} {
        set capl [expr {$mx2 - 0.2 - $w}]
        set capr [expr {$mx2 - 0.2}]
        set xb [expr {$capr - 1.3}]
        set xt [expr {$capl + 1.1}]
    } else {
        set capl [expr {$mx1 + 0.2}]
        set capr [expr {$mx1 + 0.2 + $w}]
        set xb [expr {$capl + 1.3}]
        set xt [expr {$capr - 1.1}]
    }
    calcell_paint metal3 [expr {$xb - 0.5}] [expr {$my1 - 3.2}] [expr {$xb + 0.5}] [expr {$my1 + 0.1}]
    calcell_paint metal3 [expr {$xt - 0.5}] [expr {$my1 - 3.2}] [expr {$xt + 0.5}] [expr {$my1 - 1.4}]
    calcell_paint metal4 [expr {$xt - 0.4}] [expr {$my1 - 2.1}] [expr {$xt + 0.4}] [expr {$my1 + 0.6}]
    calcell_paint via3 [expr {$xt - 0.2}] [expr {$my1 - 2.0}] [expr {$xt + 0.2}] [expr {$my1 - 1.6}]
    foreach x [list $xb $xt] net [list $botnet $topnet] {
        calcell_paint via2 [expr {$x - 0.2}] [expr {$my1 - 3.0}] [expr {$x + 0.2}] [expr {$my1 - 2.6}]
        calcell_paint metal2 [expr {$x - 0.4}] [expr {$my1 - 3.8}] [expr {$x + 0.4}] [expr {$my1 - 2.4}]
        calcell_via1 $x [expr {$my1 - 3.5}]
        calcell_pin $half $net $x [expr {$my1 - 3.5}] metal1
    }
}

# RF group MOS: gate strap on the given side, every stripe down into the lower channel
proc calcell_rf_mos {bb w nf side snet gnet dnet up down} {
    lassign $bb bx1 by1 bx2 by2
    set cx [expr {($bx1 + $bx2) / 2.0}]
    set cy [expr {($by1 + $by2) / 2.0}]
    set span [expr {($bx2 - $bx1) / 2.0 - 0.835}]
    set pitch [expr {$span / ($nf / 2.0)}]
    set x0 [expr {$cx - $span}]
    set xn [expr {$cx + $span}]
    set ytop [expr {$cy + $w / 2.0 + 0.275}]
    set ybot [expr {$cy - $w / 2.0 - 0.275}]
    set gy [expr {$by2 - 0.265}]
    if {$side < 0} {
        set gx [expr {$x0 - 0.465}]
        set xa [expr {$gx - 0.13}]
        set xb $xn
    } else {
        set gx [expr {$xn + 0.465}]
        set xa $x0
        set xb [expr {$gx + 0.13}]
    }
    foreach yp [list $ytop $ybot] {
        calcell_paint metal1 $xa [expr {$yp - 0.115}] $xb [expr {$yp + 0.115}]
    }
    calcell_paint metal1 [expr {$gx - 0.13}] [expr {$ybot - 0.115}] [expr {$gx + 0.13}] $gy
    if {$up} {calcell_pin G1l $gnet $gx $gy metal1}
    if {$down} {
        calcell_via1 $gx $ybot
        calcell_pin G2u $gnet $gx $ybot metal2
    }
    set ysd [expr {$cy - $w / 2.0 + 0.16}]
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$x0 + $i * $pitch}]
        calcell_via1 $x $ysd
        if {$i % 2 == 0} {set net $snet} else {set net $dnet}
        calcell_pin G2u $net $x $ysd metal2
    }
}

# RF group: preamp, input caps, detector and their resistors packed on the axis,
# wired through two short local channels. Returns {half-width top exits}.
proc calcell_rf_group {yg} {
    global calcell_pins
    set saved $calcell_pins
    set calcell_pins {}

    # right half; the left half mirrors it with the partner nets
    set partner {gan gap cap can oap oan gdp gdn tankn tankp xan xap xacn xacp xkp xkn \
        xcan xcap xcdp xcdn xran xrap xrlp xrln xrdp xrdn}
    set mos {
        {xan 4.5 0.15 2 0.05 sa gan cap 1 1 1}
        {xacn 4.5 0.15 4 2.78 cap vdd oap 1 0 1}
        {xkp 8 0.3 2 6.47 vss gdp dc -1 1 1}
    }
    set res {
        {xran 0.35 13.75 4 2.58 gan vbcg}
        {xrlp 1.41 11.3 2 7.18 oap vdd}
        {xrdp 0.35 13.75 4 12.24 gdp vbd}
    }
    set mims {
        {xcan 8 0.81 tankn gan}
        {xcdp 8 12.27 oap gdp}
    }
    set xriser 10.0
    set xtank 17.4
    set exits {vss 18.2 vbd 19.0 vbcg 19.8 dc 20.6 vdd -18.2}
    set g2 {cap dc sa vss oap gan gdp vdd vbcg vbd}
    set g1 {tankn gan gdp oap}

    # resistor row
    set yr0 [expr {$yg + 0.5}]
    set bb [calcell_res_make xrt 1.41 11.3 2]
    set bb [calcell_place xrt [expr {-([lindex $bb 2] - [lindex $bb 0]) / 2.0}] $yr0]
    lassign [calcell_rf_res $bb 1.41 11.3 2] xa xb
    set ytopres [lindex $bb 3]
    foreach {xend net} [list $xa vss $xb sa] {
        calcell_pin G2l $net $xend $::calcell_rf_ypin metal2
    }
    foreach d $res {
        lassign $d name w l n u inner outer
        foreach s {1 -1} {
            if {$s > 0} {set nm $name; set ni $inner} else {
                set nm [dict get $partner $name]
                set ni [expr {[dict exists $partner $inner] ? [dict get $partner $inner] : $inner}]
            }
            set bb [calcell_res_make $nm $w $l $n]
            set width [expr {[lindex $bb 2] - [lindex $bb 0]}]
            set x [expr {$s > 0 ? $u : -$u - $width}]
            set bb [calcell_place $nm $x $yr0]
            lassign [calcell_rf_res $bb $w $l $n] xa xb
            if {[lindex $bb 3] > $ytopres} {set ytopres [lindex $bb 3]}
            if {$s > 0} {set xi $xa; set xo $xb} else {set xi $xb; set xo $xa}
            calcell_pin G2l $ni $xi $::calcell_rf_ypin metal2
            calcell_pin G2l $outer $xo $::calcell_rf_ypin metal2
        }
    }

    # lower channel, top track first
    set y [expr {$ytopres + 0.6 + ([llength $g2] - 1) * 0.6}]
    foreach n $g2 {
        set track(G2,$n) $y
        if {[dict exists $partner $n]} {set track(G2,[dict get $partner $n]) $y}
        set y [expr {$y - 0.6}]
    }
    set ym [expr {$ytopres + 0.6 + [llength $g2] * 0.6 + 0.3}]

    # MOS row
    set ymtop 0.0
    foreach d $mos {
        lassign $d name w l nf u sn gn dn side up down
        foreach s {1 -1} {
            if {$s > 0} {set nm $name} else {set nm [dict get $partner $name]}
            set nets {}
            foreach n [list $sn $gn $dn] {
                if {$s < 0 && [dict exists $partner $n]} {set n [dict get $partner $n]}
                lappend nets $n
            }
            set bb [calcell_mos_make $nm nfet $w $l $nf]
            set width [expr {[lindex $bb 2] - [lindex $bb 0]}]
            set x [expr {$s > 0 ? $u : -$u - $width}]
            set bb [calcell_place $nm $x $ym]
            if {[lindex $bb 3] > $ymtop} {set ymtop [lindex $bb 3]}
            lassign $nets n1 n2 n3
            calcell_rf_mos $bb $w $nf [expr {$s * $side}] $n1 $n2 $n3 $up $down
        }
    }
    set ytrans [expr {$ymtop + 0.4}]

    # upper channel, bottom track first
    set y [expr {$ytrans + 0.6}]
    foreach n $g1 {
        set track(G1,$n) $y
        set track(G1,[dict get $partner $n]) $y
        set y [expr {$y + 0.6}]
    }
    set ymm [expr {$y - 0.6 + 4.3}]

    # MIM row
    foreach d $mims {
        lassign $d name w u top bot
        foreach s {1 -1} {
            if {$s > 0} {set nm $name; set t $top; set b $bot} else {
                set nm [dict get $partner $name]
                set t [dict get $partner $top]; set b [dict get $partner $bot]
            }
            set bb [calcell_mim_make $nm $w]
            set width [expr {[lindex $bb 2] - [lindex $bb 0]}]
            if {$s > 0} {set x $u} else {
                set x [expr {-$u - $width}]
                select cell $nm
                sideways
            }
            set bb [calcell_place $nm $x $ymm]
            calcell_mim_wire $bb $w $t $b [expr {$s < 0}] G1u
            set ygtop [lindex $bb 3]
        }
    }

    # verticals into the channels
    set verts {}
    foreach p $calcell_pins {
        lassign $p h net x y layer
        set c [string range $h 0 1]
        set ty $track($c,$net)
        if {$ty > $y} {set ye [expr {$ty + 0.2}]} else {set ye [expr {$ty - 0.2}]}
        calcell_vert $layer $x $y $ye
        calcell_via1 $x $ty
        lappend span($c,$net) $x
        lappend verts [list $layer $x [expr {min($y, $ye)}] [expr {max($y, $ye)}] $net]
    }

    # detector risers through the MOS row
    foreach s {1 -1} net {oap oan} {
        set x [expr {$s * $xriser}]
        set ylo $track(G2,$net)
        set yhi $track(G1,$net)
        calcell_vert metal2 $x [expr {$ylo - 0.2}] $ytrans
        calcell_via1 $x $ytrans
        calcell_vert metal1 $x $ytrans [expr {$yhi + 0.2}]
        calcell_via1 $x $ylo
        calcell_via1 $x $yhi
        lappend span(G2,$net) $x
        lappend span(G1,$net) $x
        lappend verts [list metal2 $x $ylo $ytrans $net] [list metal1 $x $ytrans $yhi $net]
    }

    # exits down to the cell's top channel
    set out {}
    set ypin [expr {$yg - 0.3}]
    foreach s {1 -1} net {tankn tankp} {
        set x [expr {$s * $xtank}]
        set ty $track(G1,$net)
        calcell_vert metal2 $x $ypin [expr {$ty + 0.16}]
        calcell_via1 $x $ypin
        lappend span(G1,$net) $x
        lappend out [list C0u $net $x $ypin metal1]
        lappend verts [list metal2 $x $ypin $ty $net]
    }
    foreach {net x} $exits {
        set ty $track(G2,$net)
        calcell_vert metal2 $x $ypin $ty
        calcell_via1 $x $ty
        calcell_via1 $x $ypin
        lappend span(G2,$net) $x
        lappend out [list C0u $net $x $ypin metal1]
        lappend verts [list metal2 $x $ypin $ty $net]
    }

    # tracks: met1 below the MOS row, met2 above
    foreach key [array names span] {
        lassign [split $key ,] c net
        set xs [lsort -real $span($key)]
        set layer [expr {$c eq "G1" ? "metal2" : "metal1"}]
        set y $track($c,$net)
        calcell_paint $layer [expr {[lindex $xs 0] - 0.25}] [expr {$y - 0.16}] \
            [expr {[lindex $xs end] + 0.25}] [expr {$y + 0.16}]
    }

    foreach a $verts {
        foreach b $verts {
            lassign $a la xa ya1 ya2 na
            lassign $b lb xb yb1 yb2 nb
            if {$la eq $lb && $na ne $nb && abs($xa - $xb) < 0.44 && $ya1 < $yb2 && $yb1 < $ya2} {
                puts "calcell: $na and $nb meet at x $xa $xb"
            }
        }
    }

    set calcell_pins [concat $saved $out]
    return [list 21.3 $ygtop]
}

# Straight segments for the RF group; both ends come out on top
proc calcell_rf_res {bb w l n} {
    lassign $bb bx1 by1 bx2 by2
    set cx [expr {($bx1 + $bx2) / 2.0}]
    set cy [expr {($by1 + $by2) / 2.0}]
    set pitch [expr {$w + 0.48}]
    set half [expr {$w == 1.41 ? 0.655 : 0.125}]
    set headhi [expr {$cy + $l / 2.0 + 2.05}]
    set footlo [expr {$cy - $l / 2.0 - 2.05}]
    for {set i 0} {$i < $n - 1} {incr i} {
        set xa [expr {$cx + ($i - ($n - 1) / 2.0) * $pitch}]
        set xb [expr {$xa + $pitch}]
        if {$i % 2 == 0} {
            calcell_paint metal1 [expr {$xa - $half}] $footlo [expr {$xb + $half}] [expr {$footlo + 0.5}]
        } else {
            calcell_paint metal1 [expr {$xa - $half}] [expr {$headhi - 0.5}] [expr {$xb + $half}] $headhi
        }
    }
    set ::calcell_rf_ypin [expr {$headhi - 0.3}]
    set xa [expr {$cx - ($n - 1) / 2.0 * $pitch}]
    set xb [expr {$cx + ($n - 1) / 2.0 * $pitch}]
    calcell_via1 $xa $::calcell_rf_ypin
    calcell_via1 $xb $::calcell_rf_ypin
    return [list $xa $xb]
}

proc calcell_port {name x1 y1 x2 y2} {
    calcell_paint metal2 $x1 $y1 $x2 $y2
    box [calcell_um $x1] [calcell_um $y1] [calcell_um $x2] [calcell_um $y2]
    label $name c metal2
    port make
}

# Track slots of a channel, bottom up. The two gate nets of the switched loads share one slot,
# each on its own half, with two empty slots either side, so the tank halves see equal couplings.
proc calcell_slots {nets} {
    set slots {}
    set pair [expr {[lsearch $nets gmn] >= 0 && [lsearch $nets gmp] >= 0}]
    foreach n $nets {
        if {$pair && $n eq "gmp"} continue
        if {$pair && $n eq "gmn"} {
            lappend slots {} {} {gmn gmp} {} {}
        } else {
            lappend slots [list $n]
        }
    }
    return $slots
}

proc draw_calcell {} {
    global calcell_pins
    set calcell_pins {}
    load calcell
    box 0 0 0 0

    # row A, PMOS: {name w l nf source gate drain body}, or {gap net} for a riser
    set rowa_right {
        {xmyb 7 0.17 4 src tankp tankn src}
        {xmxb 7 0.17 4 src tankn tankp src}
        {xmw 6 0.15 2 src vd tankn src}
        {gap tankn}
        {xpd 1 0.5 16 vdd vpd vpd vdd}
        {xpv 1 0.5 16 vdd vpd vcas vdd}
        {xpkb 1 0.5 21 vdd vpd dpk vdd}
        {xpkc 1 0.5 21 vdd vpd dpk vdd}
    }
    set rowa_left {
        {xmya 7 0.17 4 src tankp tankn src}
        {xmxa 7 0.17 4 src tankn tankp src}
        {xmv 6 0.15 2 src vd tankp src}
        {gap tankp}
        {gap src}
        {xmt 8 0.5 8 vdd vbp src vdd}
        {xpr 1 0.5 23 vdd vpd vbd vdd}
        {xpka 1 0.5 21 vdd vpd dpk vdd}
        {xsdb 1 0.15 1 vdd cal_en ddet vdd}
        {xmi 1 0.15 1 vdd cal_en calb vdd}
        {xmk 1 0.15 1 vdd calb calbb vdd}
    }

    # row B, NMOS, body vss
    set rowb_right {
        {xkmn 4.5 1 1 vss gmn vss}
        {xkc 8 0.3 4 dc vcas ddet}
        {xkr 8 0.3 2 vss vbd r0}
        {xkrc 8 0.3 2 r0 vcas vbd}
        {xkv 0.42 2 1 vss vcas vcas}
        {xmj 0.5 0.15 1 vss cal_en calb}
        {xml 0.5 0.15 1 vss calb calbb}
    }
    set rowb_left {
        {xkmp 4.5 1 1 vss gmp vss}
        {xsf 1 0.15 1 vdf calb vd}
        {xsda 1 0.15 1 ddet cal_en vd}
        {xskb 1 0.15 1 vss calb dpk}
        {xska 1 0.15 1 dpk cal_en vd}
        {xnf 0.5 0.5 1 tr vbcg vdd}
        {xns 2 2 1 vss vbn vdf}
        {xnb 1 2 1 vss vbn vpd}
    }

    # resistors: {name w segment segments net net}
    set res_right {
        {xrmn 0.35 40 4 gmn calb}
        {xrz 0.35 30 4 vz vd}
    }
    set res_left {
        {xrmp 0.35 40 4 gmp calb}
        {xrsh 0.35 33.75 4 vdf tr}
    }

    # MIMs: {name size top bottom gap}
    set mim_right {
        {xcmn 7 tankn gmn 24.4}
        {xci 10 vz vss 1.6}
    }
    set mim_left {
        {xcmp 7 tankp gmp 24.4}
        {xcbd 10 vbd vss 1.6}
        {xck 8 calbb vd 1.6}
    }

    # channel contents follow from the tables
    foreach h {C0u C0l C1u C1l C2u C2l} {set nets($h) {}}
    foreach d [concat $mim_right $mim_left] {
        foreach n [lrange $d 2 3] {
            if {$n ne "tankp" && $n ne "tankn"} {lappend nets(C0u) $n}
        }
    }
    foreach d [concat $rowa_right $rowa_left] {
        if {[lindex $d 0] eq "gap"} continue
        lassign $d name w l nf s g dr b
        foreach n [list $g $b] {
            if {$n ne "tankp" && $n ne "tankn"} {lappend nets(C0l) $n}
        }
        lappend nets(C1u) $s $dr
    }
    foreach d [concat $rowb_right $rowb_left] {
        lassign $d name w l nf s g dr
        lappend nets(C1l) $g vss
        lappend nets(C2u) $s $dr
    }
    foreach d [concat $res_right $res_left] {
        lappend nets(C2l) [lindex $d 4] [lindex $d 5]
    }
    lappend nets(C0u) vss vbd vbcg dc vdd
    foreach h [array names nets] {set nets($h) [lsort -unique $nets($h)]}

    # risers: tank and src go through row A gaps, the rest up the margins; the
    # ports take the outer slots, two apart, so the pads fix a symmetric outline
    set ports {cal_en vbp vbn vbcg vdd vss}
    set left_nets {gmp vd dpk vdf tr vdd vpd cal_en calbb vbp}
    set right_nets {gmn dc vbd calb vcas vss ddet vbn vz vbcg}

    # vertical plan, bottom up
    set pitch 0.6
    set yres 2.0
    set ybase [expr {$yres + 46.5}]
    foreach h {C2l C2u} {
        set y [expr {$ybase + 0.5}]
        foreach slot [calcell_slots $nets($h)] {
            foreach n $slot {set track($h,$n) $y}
            set y [expr {$y + $pitch}]
        }
        set ybase [expr {$y + 0.4}]
    }
    set yrowb [expr {$ybase + 0.6}]
    set ybase [expr {$yrowb + 10.6}]
    foreach h {C1l C1u} {
        set y [expr {$ybase + 0.5}]
        foreach slot [calcell_slots $nets($h)] {
            foreach n $slot {set track($h,$n) $y}
            set y [expr {$y + $pitch}]
        }
        set ybase [expr {$y + 0.4}]
    }
    set yrowa [expr {$ybase + 0.6}]
    set ytrans [expr {$yrowa + 11.0}]
    set ybase [expr {$yrowa + 11.6}]
    set y [expr {$ybase + 0.5}]
    foreach slot [calcell_slots $nets(C0l)] {
        foreach n $slot {set track(C0l,$n) $y}
        set y [expr {$y + $pitch}]
    }
    set y [expr {$y + 0.4}]
    set track(C0b,tankn) $y
    set y [expr {$y + $pitch}]
    set track(C0b,tankp) $y
    set y [expr {$y + 0.4 + $pitch}]
    foreach slot [calcell_slots $nets(C0u)] {
        foreach n $slot {set track(C0u,$n) $y}
        set y [expr {$y + $pitch}]
    }
    set ymim [expr {$y + 4.5}]
    set ytop [expr {$ymim + 10.4 + 3.0}]

    # MIM row
    set xmin 0.0
    set xmax 0.0
    foreach side {right left} {
        set cursor 0.0
        foreach d [set mim_$side] {
            lassign $d name w top bot gap
            set bb [calcell_mim_make $name $w]
            set width [expr {[lindex $bb 2] - [lindex $bb 0]}]
            if {$side eq "right"} {
                set x [expr {$cursor + $gap}]
                set cursor [expr {$x + $width}]
                set flip 0
            } else {
                set x [expr {$cursor - $gap - $width}]
                set cursor $x
                set flip 1
                select cell $name
                sideways
            }
            set bb [calcell_place $name $x $ymim]
            calcell_mim_wire $bb $w $top $bot $flip
        }
        if {$cursor < $xmin} {set xmin $cursor}
        if {$cursor > $xmax} {set xmax $cursor}
    }

    # RF group on the axis above the top channel, tank ports just outside it
    lassign [calcell_rf_group $ymim] rfhalf rftop
    set xport(tankn) 23.0
    set xport(tankp) -23.0
    if {$rftop + 2.5 > $ytop} {set ytop [expr {$rftop + 2.5}]}

    # MOS rows
    foreach row {A B} {
        if {$row eq "A"} {set yrow $yrowa; set type pfet} else {set yrow $yrowb; set type nfet}
        foreach side {right left} {
            set cursor 0.0
            foreach d [set row[string tolower $row]_$side] {
                if {[lindex $d 0] eq "gap"} {
                    set net [lindex $d 1]
                    if {$side eq "right"} {
                        set xgap($net) [expr {$cursor + 1.0}]
                        set cursor [expr {$cursor + 2.0}]
                    } else {
                        set xgap($net) [expr {$cursor - 1.0}]
                        set cursor [expr {$cursor - 2.0}]
                    }
                    continue
                }
                lassign $d name w l nf s g dr
                set b [expr {$row eq "A" ? [lindex $d 7] : "vss"}]
                set bb [calcell_mos_make $name $type $w $l $nf]
                set width [expr {[lindex $bb 2] - [lindex $bb 0]}]
                if {$side eq "right"} {
                    set x $cursor
                    set cursor [expr {$x + $width}]
                } else {
                    set x [expr {$cursor - $width}]
                    set cursor $x
                }
                set bb [calcell_place $name $x $yrow]
                calcell_mos_wire $name $type $w $nf $bb $row $s $g $dr $b
            }
            if {$cursor < $xmin} {set xmin $cursor}
            if {$cursor > $xmax} {set xmax $cursor}
        }
    }

    # resistor row
    set halfw 0.05
    foreach side {right left} {
        set cursor [expr {$side eq "right" ? $halfw : -$halfw}]
        foreach d [set res_$side] {
            lassign $d name w l n na nb
            set bb [calcell_res_make $name $w $l $n]
            set width [expr {[lindex $bb 2] - [lindex $bb 0]}]
            if {$side eq "right"} {
                set x $cursor
                set cursor [expr {$x + $width}]
            } else {
                set x [expr {$cursor - $width}]
                set cursor $x
                set t $na; set na $nb; set nb $t
            }
            set bb [calcell_place $name $x $yres]
            calcell_res_wire $bb $w $l $n $na $nb
        }
        if {$cursor < $xmin} {set xmin $cursor}
        if {$cursor > $xmax} {set xmax $cursor}
    }

    # margin riser slots
    if {-$xmin > $xmax} {set xmax [expr {-$xmin}]} else {set xmin [expr {-$xmax}]}
    set slot 0
    foreach n $left_nets {
        set xriser($n) [expr {$xmin - 1.0 - $slot * 0.8}]
        incr slot [expr {$n eq "gmp" ? 3 : 1}]
    }
    set slot 0
    foreach n $right_nets {
        set xriser($n) [expr {$xmax + 1.0 + $slot * 0.8}]
        incr slot [expr {$n eq "gmn" ? 3 : 1}]
    }

    # verticals from the pins to their tracks
    foreach p $calcell_pins {
        lassign $p h net x y layer
        if {($net eq "tankp" || $net eq "tankn") && ($h eq "C0u" || $h eq "C0l")} {set h C0b}
        set ty $track($h,$net)
        if {$ty > $y} {set ye [expr {$ty + 0.2}]} else {set ye [expr {$ty - 0.2}]}
        calcell_vert $layer $x $y $ye
        calcell_via1 $x $ty
        lappend span($h,$net) $x
    }

    foreach key [array names span] {
        lassign [split $key ,] h net
        lappend halves($net) $h
    }
    foreach net [array names halves] {
        if {[llength $halves($net)] > 1 && ![info exists xriser($net)] && ![info exists xgap($net)]} {
            puts "calcell: $net has no riser"
        }
    }

    # gap risers through row A
    foreach {net h} {tankp C0b tankn C0b src C0l} {
        set x $xgap($net)
        set ylo $track(C1u,$net)
        set yhi $track($h,$net)
        calcell_vert metal2 $x [expr {$ylo - 0.2}] $ytrans
        calcell_via1 $x $ytrans
        calcell_vert metal1 $x $ytrans [expr {$yhi + 0.2}]
        calcell_via1 $x $ylo
        calcell_via1 $x $yhi
        lappend span(C1u,$net) $x
        lappend span($h,$net) $x
    }

    # tank ports on the top edge
    foreach net {tankp tankn} {
        set x $xport($net)
        set yb $track(C0b,$net)
        calcell_vert metal1 $x [expr {$yb - 0.2}] [expr {$ytop - 0.5}]
        calcell_via1 $x $yb
        calcell_via1 $x [expr {$ytop - 0.5}]
        lappend span(C0b,$net) $x
        calcell_port $net [expr {$x - 0.5}] [expr {$ytop - 1.0}] [expr {$x + 0.5}] $ytop
    }

    # margin risers
    foreach net [concat $left_nets $right_nets] {
        set x $xriser($net)
        set ys {}
        foreach h {C0u C0l C1u C1l C2u C2l} {
            if {[info exists span($h,$net)]} {
                lappend span($h,$net) $x
                lappend ys $track($h,$net)
                calcell_via1 $x $track($h,$net)
            }
        }
        set ys [lsort -real $ys]
        set yhi [expr {[lindex $ys end] + 0.2}]
        set ylo [expr {[lindex $ys 0] - 0.2}]
        if {[lsearch $ports $net] >= 0} {set ylo 0.0}
        if {$yhi > $ytrans} {
            calcell_vert metal1 $x $ytrans $yhi
            calcell_via1 $x $ytrans
            if {$ylo < $ytrans} {calcell_vert metal2 $x $ylo $ytrans}
        } else {
            calcell_vert metal2 $x $ylo $yhi
        }
        if {[lsearch $ports $net] >= 0} {
            calcell_port $net [expr {$x - 0.5}] 0.0 [expr {$x + 0.5}] 1.0
        }
    }

    # tracks: met2 over the MIM and row A gates, met1 below
    foreach key [array names span] {
        lassign [split $key ,] h net
        set xs [lsort -real $span($key)]
        set layer [expr {[string match C0* $h] ? "metal2" : "metal1"}]
        set y $track($h,$net)
        calcell_paint $layer [expr {[lindex $xs 0] - 0.25}] [expr {$y - 0.16}] \
            [expr {[lindex $xs end] + 0.25}] [expr {$y + 0.16}]
    }

    save calcell
}
