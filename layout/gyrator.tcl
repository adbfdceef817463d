# gyrator: one active inductor, drawn for the p side; the core mirrors it for the n side

proc gyrator_paint {layer x1 y1 x2 y2} {
    set c {}
    foreach v [list $x1 $y1 $x2 $y2] { lappend c [expr {round($v*200)}]i }
    box {*}$c
    paint $layer
}

# via stack at one point, from metal $from up to metal $to (1 = met1 ... 4 = met4)
proc gyrator_stack {x y from to} {
    set cut {0 {} 1 via1 2 via2 3 via3}
    set half {1 0.13 2 0.14 3 0.16}
    set pad {1 0.19 2 0.23 3 0.25 4 0.25}
    for {set m $from} {$m < $to} {incr m} {
        set p [dict get $pad $m]
        gyrator_paint metal$m [expr {$x-$p}] [expr {$y-$p}] [expr {$x+$p}] [expr {$y+$p}]
        set p [dict get $pad [expr {$m+1}]]
        gyrator_paint metal[expr {$m+1}] [expr {$x-$p}] [expr {$y-$p}] [expr {$x+$p}] [expr {$y+$p}]
        set h [dict get $half $m]
        gyrator_paint [dict get $cut $m] [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
    }
}

proc gyrator_device {name type w l nf x y topc botc args} {
    global gyrator_dev
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name w $w l $l nf $nf m 1 guard 1 \
        topc $topc botc $botc full_metal 1 diffcov 100 polycov 100 doverlap 1 poverlap 0 \
        glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 viasrc 100 viadrn 100 viagate 100 {*}$args
    select cell $name
    move to [expr {round($x*200)}]i [expr {round($y*200)}]i
    set height [expr {([lindex [box values] 3] - [lindex [box values] 1]) / 200.0}]
    select clear
    if {!$botc} {
        set y0 0.74
    } elseif {$type eq "nfet"} {
        set y0 1.05
    } elseif {$topc} {
        set y0 1.095
    } else {
        set y0 1.1
    }
    set gyrator_dev($name) [list $type $w $l $nf $x $y [expr {$y+$y0}] $height]
}

# source/drain strip k: centre x, bottom and top y
proc gyrator_strip {name k} {
    global gyrator_dev
    lassign $gyrator_dev($name) type w l nf x y y0
    return [list [expr {$x + 0.835 + $k*($l+0.29)}] $y0 [expr {$y0+$w}]]
}

# width of the placed device
proc gyrator_width {name} {
    global gyrator_dev
    lassign $gyrator_dev($name) type w l nf
    return [expr {1.67 + $nf*($l+0.29)}]
}

# met1 bar over the gate contacts, bottom or top row; returns centre y and x range
proc gyrator_gate {name side} {
    global gyrator_dev
    lassign $gyrator_dev($name) type w l nf x y y0 height
    set x0 [lindex [gyrator_strip $name 0] 0]
    set x1 [lindex [gyrator_strip $name $nf] 0]
    if {$side eq "bottom"} {
        set g0 [expr {$y + 0.66}]
    } else {
        set g0 [expr {$y + $height - 0.89}]
    }
    gyrator_paint metal1 [expr {$x0+0.165}] $g0 [expr {$x1-0.165}] [expr {$g0+0.23}]
    return [list [expr {$g0+0.115}] [expr {$x0+0.165}] [expr {$x1-0.165}]]
}

proc gyrator_strips {name parity} {
    global gyrator_dev
    set nf [lindex $gyrator_dev($name) 3]
    set ks {}
    for {set k $parity} {$k <= $nf} {incr k 2} { lappend ks $k }
    return $ks
}

# met2 bar at height yc joining the strips of one parity
proc gyrator_bar {name parity yc {xleft {}} {xright {}}} {
    set xs {}
    foreach k [gyrator_strips $name $parity] {
        set sx [lindex [gyrator_strip $name $k] 0]
        lappend xs $sx
        gyrator_stack $sx $yc 1 2
    }
    set a [expr {[lindex $xs 0]-0.2}]
    set b [expr {[lindex $xs end]+0.2}]
    if {$xleft ne ""} { set a [expr {min($a,$xleft)}] }
    if {$xright ne ""} { set b [expr {max($b,$xright)}] }
    gyrator_paint metal2 $a [expr {$yc-0.23}] $b [expr {$yc+0.23}]
}

# strips of one parity carried down or up on met1 to height yto
proc gyrator_extend {name parity yto {half 0.115}} {
    foreach k [gyrator_strips $name $parity] {
        lassign [gyrator_strip $name $k] sx y0 y1
        if {$yto < $y0} {
            gyrator_paint metal1 [expr {$sx-$half}] $yto [expr {$sx+$half}] $y0
        } else {
            gyrator_paint metal1 [expr {$sx-$half}] $y1 [expr {$sx+$half}] $yto
        }
    }
}

# horizontal and vertical wires of half width h between exact ends
proc gyrator_hwire {layer y x1 x2 h} {
    gyrator_paint $layer [expr {min($x1,$x2)}] [expr {$y-$h}] [expr {max($x1,$x2)}] [expr {$y+$h}]
}

proc gyrator_vwire {layer x y1 y2 h} {
    gyrator_paint $layer [expr {$x-$h}] [expr {min($y1,$y2)}] [expr {$x+$h}] [expr {max($y1,$y2)}]
}

# via1 with 0.32 um pads, for the strips of the minimum-length devices
proc gyrator_via1 {x y} {
    foreach layer {metal1 metal2} {
        gyrator_paint $layer [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    }
    gyrator_paint via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

# kit cell with its centre at x y, turned by angle degrees
proc gyrator_part {name device x y angle args} {
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    if {$angle != 0} { rotate $angle }
    lassign [box values] a b c d
    move to [expr {round($x*200 - ($c-$a)/2.0)}]i [expr {round($y*200 - ($d-$b)/2.0)}]i
    select clear
}

proc gyrator_port {name x y layer} {
    gyrator_paint $layer [expr {$x-0.5}] [expr {$y-0.5}] [expr {$x+0.5}] [expr {$y+0.5}]
    box [expr {$x-0.5}]um [expr {$y-0.5}]um [expr {$x+0.5}]um [expr {$y+0.5}]um
    label $name FreeSans 0.3um 0 0 0 c $layer
    port make
}

proc gyrator_label {name x y layer} {
    set c {}
    foreach v [list [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]] {
        lappend c [expr {round($v*200)}]i
    }
    box {*}$c
    label $name FreeSans 0.3um 0 0 0 c $layer
}

proc draw_gyrator {} {
    global gyrator_dev
    load gyrator
    box 0 0 0 0
    set gap 0.3
    set edge -1.0

    # middle row, vdd well then vddx well
    # Wells of different nets stand 1.3 um apart, over the 1.27 um n-well spacing: m5 leaves that
    # gap to m7 for the cascode wells above them, and the gap before m4 carries the vdd riser to RF
    # and the vss riser to MCF.
    set y2 11.0
    set x 0
    foreach {name w l nf topc botc rings} {
        m7 4 0.5 2 0 1 {viagb 0 viagt 0 viagl 100 viagr 0}
        m5 4 0.5 16 0 1 {viagb 0 viagt 0 viagl 0 viagr 100}
        m4 5 2 2 1 0 {viagb 100 viagt 0 viagl 0 viagr 0}
        m3 5 2 4 1 0 {viagb 100 viagt 0 viagl 0 viagr 0}
    } {
        if {$name in {m5 m4}} { set x [expr {$x - $gap + 1.3}] }
        gyrator_device $name pfet $w $l $nf $x $y2 $topc $botc {*}$rings
        set x [expr {$x + [gyrator_width $name] + $gap}]
    }
    set right [expr {$x - $gap}]
    set split [expr {[lindex $gyrator_dev(m5) 4] + [gyrator_width m5]}]

    # one well under each pair
    foreach {a b} {m7 m5 m4 m3} {
        set xa [expr {[lindex $gyrator_dev($a) 4] + [gyrator_width $a]}]
        set xb [lindex $gyrator_dev($b) 4]
        set top [expr {$y2 + min([lindex $gyrator_dev($a) 7], [lindex $gyrator_dev($b) 7])}]
        gyrator_paint nwell $xa $y2 $xb $top
    }

    # signal nfets, bottom row, right-aligned under m3
    # M1 takes its gate contacts at the bottom, next to the m1g parts below the row.
    set x $right
    foreach {name w l nf topc botc} {m2 7 0.35 4 1 0 m1 4 0.5 2 0 1 m10 8 1 6 1 0 m9 8 1 6 1 0} {
        set x [expr {$x - 1.67 - $nf*($l+0.29)}]
        gyrator_device $name nfet $w $l $nf $x 0 $topc $botc viagb 100 viagt 0 viagl 0 viagr 0
        set x [expr {$x - $gap}]
    }

    # cascodes in their own wells, body on the source, top row
    set y3 19.2
    set casc {viagb 0 viagt 0 viagl 0 viagr 0}
    gyrator_device m8 pfet 4 0.5 2 0 $y3 1 0 {*}$casc
    gyrator_device m6 pfet 4 0.5 16 [lindex $gyrator_dev(m5) 4] $y3 1 0 {*}$casc

    # kit cell half sizes
    set rfw 3.695
    set rfh 5.41
    set cw 4.93
    set ch 4.2
    set rgw 13.41
    set rgh 1.005
    set sww 1.315
    set swh 3.595

    # rf over m4, c1 over m3
    set rfx [expr {[lindex $gyrator_dev(m4) 4] - $gap + $rfw}]
    set rfy [expr {$y3 + $rfh}]
    gyrator_part rf sky130_fd_pr__res_high_po_5p73 $rfx $rfy 0 w 5.73 l 5 guard 1
    set cx [expr {$right - 0.22 - $cw}]
    set cy [expr {$y3 + 0.3 + $ch}]
    gyrator_part c1 sky130_fd_pr__cap_mim_m3_1 $cx $cy 0 w 8 l 8 m 1 nx 1 ny 1 dummy 0 square 0 guard 0 \
        bconnect 1 tconnect 1 ccov 100

    # vddx MOS capacitor across the top
    set ym [expr {$rfy + $rfh + 0.33}]
    gyrator_device mcf nfet 15 4 8 [expr {$right - 1.67 - 8*4.29}] $ym 0 1 \
        viagb 100 viagt 100 viagl 0 viagr 0

    # m1g parts below the bottom row
    # RG is five straight 21 um segments joined on met1, as a bent resistor extracts short.
    set rgx [expr {-1.5 + $rgw}]
    set rgy {}
    for {set s 0} {$s < 5} {incr s} {
        set y [expr {-0.4 - $rgh - 1.48*(4-$s)}]
        gyrator_part rg$s sky130_fd_pr__res_high_po_0p35 $rgx $y 90 w 0.35 l 21 guard 1
        lappend rgy $y
    }
    set rgleft [expr {$rgx - 11.4975}]
    set rgright [expr {$rgx + 11.4975}]
    set swx [expr {[lindex $gyrator_dev(m1) 4] - $gap/2}]
    set swy [expr {-0.6 - $swh}]
    set small {m 1 guard 1 full_metal 1 viagb 0 viagt 0}
    gyrator_part msw sky130_fd_pr__pfet_01v8 $swx $swy 0 w 5 l 0.15 nf 2 topc 1 botc 1 {*}$small \
        viagl 100 viagr 0
    set vx [expr {$right - 0.59}]
    set iy -2.3
    set nx [expr {$swx + $sww + 1.635}]
    set px [expr {$vx - 0.79}]
    gyrator_part msn sky130_fd_pr__nfet_01v8 $nx $iy 0 w 0.5 l 0.15 nf 1 topc 0 botc 1 {*}$small \
        viagl 0 viagr 0
    gyrator_part msp sky130_fd_pr__pfet_01v8 $px $iy 0 w 1 l 0.15 nf 1 topc 0 botc 1 {*}$small \
        viagl 0 viagr 100

    set riser [expr {$right + 0.6}]

    # vss: rings, sources, mcf riser
    gyrator_paint metal1 -1.5 0.15 [expr {$right - 0.3}] 0.38
    foreach dev {m9 m10 m2} { gyrator_extend $dev 0 0.3 }
    gyrator_stack $edge 0.265 1 2
    gyrator_port vss $edge 0.265 metal2
    gyrator_vwire metal1 [expr {$nx+0.22}] [expr {$iy+0.405}] 0.38 0.115
    set ss [expr {$split + 0.14}]
    set ring [expr {$ym + 0.265}]
    gyrator_stack $ss 0.265 1 4
    gyrator_stack $ss $ring 1 4
    gyrator_vwire metal4 $ss 0.265 $ring 0.25
    set top [expr {$ym + [lindex $gyrator_dev(mcf) 7] - 0.3}]
    gyrator_extend mcf 0 $top
    gyrator_extend mcf 1 $top

    # ngate: mirror diode m9, m10 gate, m8 drain
    lassign [gyrator_gate m9 top] gy ga
    lassign [gyrator_gate m10 top] gy gb gc
    gyrator_paint metal1 $ga [expr {$gy-0.115}] $gc [expr {$gy+0.115}]
    lassign [gyrator_strip m9 1] sx y0 y1
    gyrator_extend m9 1 $gy 0.165
    set ngx [expr {([lindex [gyrator_strip m9 0] 0] + $sx) / 2}]
    gyrator_stack $ngx $gy 1 3
    set ng4 18.5
    gyrator_paint metal3 [expr {$ngx-0.25}] $gy [expr {$ngx+0.25}] [expr {$ng4+0.25}]
    gyrator_stack $ngx $ng4 3 4
    gyrator_paint metal4 -0.85 [expr {$ng4-0.25}] [expr {$ngx+0.25}] [expr {$ng4+0.25}]
    gyrator_stack -0.6 $ng4 3 4
    set bar3 23.4
    gyrator_paint metal3 -0.85 [expr {$ng4-0.25}] -0.35 [expr {$bar3+0.25}]
    gyrator_stack -0.6 $bar3 2 3
    gyrator_bar m8 0 $bar3 -0.8

    # tank: m1 source, m2 drain, m6 drain, riser on the inner edge
    gyrator_bar m1 0 2.0 {} [expr {$riser+0.25}]
    gyrator_bar m2 1 2.0 {} [expr {$riser+0.25}]
    gyrator_bar m6 0 $bar3 {} [expr {$riser+0.25}]
    gyrator_stack $riser 2.0 2 3
    gyrator_stack $riser $bar3 2 3
    gyrator_paint metal3 [expr {$riser-0.25}] 1.75 [expr {$riser+0.25}] [expr {$bar3+0.25}]
    gyrator_port tank $riser 13.0 metal3

    # x: m3 drains, m1 drain, m2 gate
    set xb 12.2
    gyrator_bar m3 1 $xb
    lassign [gyrator_strip m1 1] xx
    gyrator_stack $xx 4.5 1 2
    gyrator_vwire metal2 $xx 4.5 $xb 0.23
    lassign [gyrator_gate m2 top] gy gx0
    set top2 [expr {[lindex $gyrator_dev(m2) 5] + [lindex $gyrator_dev(m2) 7]}]
    set xy [expr {$top2 + 0.5}]
    gyrator_paint metal1 $gx0 [expr {$gy-0.115}] [expr {$gx0+0.31}] [expr {$xy+0.19}]
    set stub [expr {$gx0+0.155}]
    gyrator_stack $stub $xy 1 2
    gyrator_hwire metal2 $xy $xx $stub 0.23
    gyrator_label x $xx 10.3 metal2

    # xgate: m10 drains, m3 and m4 gates, m4 drain, c1 top plate
    gyrator_bar m10 1 7.6
    lassign [gyrator_strip m4 1] gx
    gyrator_stack $gx $xb 1 2
    gyrator_vwire metal2 $gx 7.6 $xb 0.23
    lassign [gyrator_gate m4 top] gy ga
    lassign [gyrator_gate m3 top] gy gb gc
    gyrator_paint metal1 $ga [expr {$gy-0.115}] $gc [expr {$gy+0.115}]
    gyrator_extend m4 1 $gy 0.165
    set tx [expr {$cx - 3.93}]
    gyrator_stack $tx $gy 1 4
    gyrator_paint metal4 [expr {$tx-0.5}] [expr {$gy-0.25}] [expr {$tx+0.5}] [expr {$cy-3.5}]
    gyrator_label xgate $gx 10.3 metal2

    # vddx: m4 and m3 sources, rf, c1 bottom plate, mcf gate, msp
    # The current of RF reaches the sources through the c1 bottom plate and the met3 riser at the
    # right, which carries on down to MSP.
    set sb 15.9
    gyrator_bar m4 0 $sb {} [expr {$vx+0.23}]
    gyrator_bar m3 0 $sb {} [expr {$vx+0.23}]
    gyrator_extend m4 0 [expr {$y2 + 0.3}]
    gyrator_extend m3 0 [expr {$y2 + 0.3}]
    gyrator_stack $vx $sb 2 3
    gyrator_stack $vx [expr {$iy+0.4}] 1 3
    gyrator_vwire metal3 $vx [expr {$iy+0.4}] [expr {$cy-$ch+0.2}] 0.25
    gyrator_stack [expr {$rfx+2.6}] [expr {$rfy+3.95}] 1 3
    gyrator_paint metal3 [expr {$rfx+2.35}] [expr {$cy+$ch-0.3}] [expr {$cx-$cw+0.1}] [expr {$rfy+4.2}]
    lassign [gyrator_gate mcf bottom] gy
    set mx [expr {([lindex [gyrator_strip mcf 7] 0] + [lindex [gyrator_strip mcf 8] 0]) / 2}]
    gyrator_stack $mx $gy 1 3
    gyrator_vwire metal3 $mx [expr {$cy+$ch-0.2}] $gy 0.25
    gyrator_hwire metal1 [expr {$iy+0.4}] [expr {$px+0.22}] $vx 0.115
    gyrator_label vddx $vx 5.0 metal3

    # vbp: m7 and m5 gates
    set bp 10.5
    lassign [gyrator_gate m7 bottom] gy gx0
    gyrator_paint metal1 $gx0 [expr {$bp-0.15}] [expr {$gx0+0.46}] $gy
    lassign [gyrator_gate m5 bottom] gy gx5
    gyrator_paint metal1 $gx5 [expr {$bp-0.15}] [expr {$gx5+0.46}] $gy
    gyrator_paint metal1 -1.5 [expr {$bp-0.15}] [expr {$gx5+0.46}] [expr {$bp+0.15}]
    gyrator_stack $edge $bp 1 2
    gyrator_port vbp $edge $bp metal2

    # vdd: m7 and m5 sources, rings, rf
    set dd 12.6
    set vd [expr {$split + 0.64}]
    foreach dev {m7 m5} { gyrator_bar $dev 0 $dd }
    gyrator_hwire metal2 $dd -1.5 [expr {$vd+0.23}] 0.23
    gyrator_stack 0.265 $dd 1 2
    gyrator_stack [expr {$split-0.265}] $dd 1 2
    set rd [expr {$rfy - 3.5}]
    gyrator_vwire metal2 $vd $dd $rd 0.23
    gyrator_stack $vd $rd 1 2
    gyrator_hwire metal1 $rd [expr {$vd-0.19}] [expr {$rfx-2.7}] 0.19
    gyrator_port vdd $edge $dd metal2

    # tsrc and unitsrc straps, which also tie the cascode wells
    foreach {lower upper} {m5 m6 m7 m8} {
        foreach k [gyrator_strips $lower 1] {
            lassign [gyrator_strip $lower $k] sx y0 y1
            lassign [gyrator_strip $upper $k] ux u0 u1
            gyrator_paint metal1 [expr {$sx-0.115}] $y1 [expr {$sx+0.115}] $u0
        }
        lassign [gyrator_strip $upper 1] sx
        set tie [expr {$sx - ([lindex $gyrator_dev($upper) 2] + 0.29)/2}]
        set ring [expr {$y3 + 0.265}]
        gyrator_paint metal1 [expr {$tie-0.145}] [expr {$ring-0.145}] $sx [expr {$ring+0.145}]
        gyrator_paint mcon [expr {$tie-0.085}] [expr {$ring-0.085}] [expr {$tie+0.085}] [expr {$ring+0.085}]
    }

    gyrator_bar m6 1 [expr {[lindex [gyrator_strip m6 1] 1] + 0.6}]

    # vbcasp: both cascode gates
    gyrator_gate m8 top
    lassign [gyrator_gate m6 top] gy gx0 gx1
    gyrator_paint metal1 -1.5 [expr {$gy-0.115}] $gx1 [expr {$gy+0.115}]
    gyrator_stack $edge $gy 1 2
    gyrator_paint metal2 -1.5 [expr {$gy-0.23}] -0.5 [expr {$gy+0.77}]
    gyrator_port vbcasp $edge [expr {$gy+0.27}] metal2

    # rg segments in series
    for {set s 0} {$s < 4} {incr s} {
        set hx [expr {$s % 2 == 0 ? $rgright : $rgleft}]
        gyrator_vwire metal1 $hx [expr {[lindex $rgy $s]-0.3}] [expr {[lindex $rgy [expr {$s+1}]]+0.3}] 0.3
    }

    # m1g: m1 gate, msw drain, rg end
    # The core joins the two gyrators' m1g on met4 at this height, across the axis.
    lassign [gyrator_gate m1 bottom] gy gx0
    gyrator_paint metal1 [expr {$swx-0.19}] [expr {$gy-0.115}] $gx0 [expr {$gy+0.115}]
    gyrator_stack $swx $gy 1 4
    set drain [expr {$swy + 2.095}]
    gyrator_via1 $swx $drain
    gyrator_vwire metal2 $swx $drain $gy 0.23
    set end [lindex $rgy 4]
    gyrator_via1 $rgright $end
    gyrator_hwire metal2 $end $rgright $swx 0.23
    gyrator_hwire metal4 $gy [expr {$swx-0.25}] [expr {$riser+0.5}] 0.25
    gyrator_port m1g $riser $gy metal4

    # vbcg: rg end, msw sources and well
    set end [lindex $rgy 0]
    gyrator_via1 $rgleft $end
    set wl [expr {$swx - 1.05}]
    set bar [expr {$swy - 1.3}]
    gyrator_hwire metal2 $end -1.5 $wl 0.23
    gyrator_vwire metal2 $wl $end $bar 0.23
    foreach sx [list $wl [expr {$swx-0.48}] [expr {$swx+0.48}]] { gyrator_via1 $sx $bar }
    gyrator_hwire metal2 $bar $wl [expr {$swx+0.48}] 0.16
    gyrator_port vbcg $edge $end metal2

    # swg: inverter drains, msw gates
    # The minimum-length fingers of MSW have their gate contacts at opposite ends, joined round its
    # right side.
    set sg [expr {$swx + 1.65}]
    set low [expr {$swy - 3.9}]
    gyrator_paint metal1 [expr {$swx+0.095}] [expr {$swy+2.705}] [expr {$sg+0.115}] [expr {$swy+2.935}]
    gyrator_paint metal1 [expr {$swx-0.385}] [expr {$low-0.115}] [expr {$swx-0.095}] [expr {$swy-2.705}]
    gyrator_hwire metal1 $low [expr {$swx-0.385}] [expr {$sg+0.115}] 0.115
    gyrator_vwire metal1 $sg [expr {$low-0.115}] [expr {$swy+2.935}] 0.115
    set sw [expr {$iy + 0.15}]
    foreach sx [list $sg [expr {$nx-0.22}] [expr {$px-0.22}]] { gyrator_via1 $sx $sw }
    gyrator_hwire metal2 $sw $sg [expr {$px-0.22}] 0.16
    gyrator_label swg $sg [expr {$swy}] metal1

    # cal_en: inverter gates
    set ce [expr {[lindex $rgy 0] - 2.05}]
    foreach gx [list $nx $px] {
        set pad [expr {$iy + ($gx == $nx ? -0.255 : -0.525)}]
        gyrator_vwire metal1 $gx $ce $pad 0.145
        gyrator_via1 $gx $ce
    }
    gyrator_hwire metal2 $ce -1.5 [expr {$px+0.16}] 0.23
    gyrator_port cal_en $edge $ce metal2

    save gyrator
}
