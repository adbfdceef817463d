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

proc gyrator_port {name x y layer} {
    gyrator_paint $layer [expr {$x-0.5}] [expr {$y-0.5}] [expr {$x+0.5}] [expr {$y+0.5}]
    box [expr {$x-0.5}]um [expr {$y-0.5}]um [expr {$x+0.5}]um [expr {$y+0.5}]um
    label $name FreeSans 0.3um 0 0 0 c $layer
    port make
}

proc draw_gyrator {} {
    load gyrator
    box 0 0 0 0
    set gap 0.3

    # vdd-bodied pfets, middle row, left to right
    set y2 11.0
    set x 0
    foreach {name w l nf rings} {
        m7 4 0.5 2 {viagb 0 viagt 0 viagl 100 viagr 0}
        m4 5 2 2 {viagb 0 viagt 100 viagl 0 viagr 0}
        m3 5 2 4 {viagb 0 viagt 100 viagl 0 viagr 0}
        m5 4 0.5 16 {viagb 0 viagt 0 viagl 0 viagr 100}
    } {
        gyrator_device $name pfet $w $l $nf $x $y2 0 1 {*}$rings
        set x [expr {$x + [gyrator_width $name] + $gap}]
    }
    set right [expr {$x - $gap}]

    # one well under the row: the gaps between the devices' own wells are filled
    foreach {a b} {m7 m4 m4 m3 m3 m5} {
        set xa [expr {[lindex $::gyrator_dev($a) 4] + [gyrator_width $a]}]
        set xb [lindex $::gyrator_dev($b) 4]
        set top [expr {$y2 + min([lindex $::gyrator_dev($a) 7], [lindex $::gyrator_dev($b) 7])}]
        gyrator_paint nwell $xa $y2 $xb $top
    }

    # signal nfets, bottom row, right-aligned under m5
    set row1 {viagb 100 viagt 0 viagl 0 viagr 0}
    set x $right
    foreach {name w l nf} {m2 7 0.35 4 m1 4 0.5 2 m10 8 1 2 m9 8 1 2} {
        set x [expr {$x - 1.67 - $nf*($l+0.29)}]
        gyrator_device $name nfet $w $l $nf $x 0 1 0 {*}$row1
        set x [expr {$x - $gap}]
    }

    # cascodes in their own wells, body on the source, top row
    set y3 19.2
    set casc {viagb 0 viagt 0 viagl 0 viagr 0}
    gyrator_device m8 pfet 4 0.5 2 0 $y3 1 0 {*}$casc
    gyrator_device m6 pfet 4 0.5 16 [lindex $::gyrator_dev(m5) 4] $y3 1 0 {*}$casc

    # xgate hold capacitor
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 c1 w 8 l 8 m 1 nx 1 ny 1 dummy 0 square 0 guard 0 \
        bconnect 1 tconnect 1 ccov 100
    select cell c1
    move to 1.0um 0.7um
    select clear

    set riser [expr {$right + 0.6}]
    set edge -1.0

    # vss: rings and sources
    gyrator_paint metal1 -1.5 0.15 [expr {$right - 0.3}] 0.38
    foreach dev {m9 m10 m2} { gyrator_extend $dev 0 0.3 }
    gyrator_stack $edge 0.265 1 2
    gyrator_port vss $edge 0.265 metal2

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

    # x: m1 drain, m2 gate, m3 drain on a met3 riser between m1 and m2
    set xx [expr {[lindex $::gyrator_dev(m2) 4] - $gap/2}]
    lassign [gyrator_strip m1 1] sx
    gyrator_stack $sx 3.6 1 2
    gyrator_paint metal2 [expr {$sx-0.2}] 3.37 [expr {$xx+0.2}] 3.83
    gyrator_stack $xx 3.6 2 3
    lassign [gyrator_gate m2 top] gy gx0
    set top2 [expr {[lindex $::gyrator_dev(m2) 5] + [lindex $::gyrator_dev(m2) 7]}]
    set xy [expr {$top2 + 0.5}]
    gyrator_paint metal1 $gx0 [expr {$gy-0.115}] [expr {$gx0+0.31}] [expr {$xy+0.19}]
    set stub [expr {$gx0+0.155}]
    gyrator_stack $stub $xy 1 2
    gyrator_paint metal2 [expr {$xx-0.2}] [expr {$xy-0.23}] [expr {$stub+0.2}] [expr {$xy+0.23}]
    gyrator_stack $xx $xy 2 3
    set x3 16.5
    gyrator_paint metal3 [expr {$xx-0.25}] 3.35 [expr {$xx+0.25}] [expr {$x3+0.25}]
    gyrator_stack $xx $x3 2 3
    gyrator_bar m3 1 $x3 {} [expr {$xx+0.2}]
    box [expr {round(($xx-0.25)*200)}]i [expr {round(10.0*200)}]i [expr {round(($xx+0.25)*200)}]i [expr {round(10.5*200)}]i
    label x FreeSans 0.3um 0 0 0 c metal3

    # vbcg: m1 gate out to the outer edge
    lassign [gyrator_gate m1 top] gy gx0
    set top1 [expr {[lindex $::gyrator_dev(m1) 5] + [lindex $::gyrator_dev(m1) 7]}]
    set cg [expr {$top1 + 0.3}]
    gyrator_paint metal1 $gx0 [expr {$gy-0.115}] [expr {$gx0+0.38}] [expr {$cg+0.19}]
    gyrator_stack [expr {$gx0+0.19}] $cg 1 2
    gyrator_paint metal2 -1.5 [expr {$cg-0.23}] [expr {$gx0+0.42}] [expr {$cg+0.23}]
    gyrator_port vbcg $edge $cg metal2

    # xgate: m10 drain, m3 and m4 gates, m4 drain, c1 top plate
    lassign [gyrator_strip m10 1] sx
    set xg 7.6
    gyrator_stack $sx $xg 1 2
    lassign [gyrator_strip m3 1] p1
    lassign [gyrator_strip m3 2] p2
    set xgx [expr {($p1+$p2)/2}]
    gyrator_paint metal2 [expr {$xgx-0.2}] [expr {$xg-0.23}] [expr {$sx+0.2}] [expr {$xg+0.23}]
    lassign [gyrator_gate m4 bottom] gy ga
    lassign [gyrator_gate m3 bottom] gy gb gc
    gyrator_paint metal1 $ga [expr {$gy-0.115}] $gc [expr {$gy+0.115}]
    gyrator_extend m4 1 $gy 0.165
    gyrator_paint metal2 [expr {$xgx-0.2}] $xg [expr {$xgx+0.2}] $gy
    gyrator_stack $xgx $gy 1 2
    set cx 5.5
    set cy 10.6
    gyrator_paint metal4 [expr {$cx-0.5}] 8.0 [expr {$cx+0.5}] [expr {$cy+0.25}]
    gyrator_stack $cx $cy 2 4
    gyrator_paint metal2 [expr {$cx-0.2}] [expr {$cy-0.23}] [expr {$xgx+0.2}] [expr {$cy+0.23}]

    # vbp: m7 and m5 gates
    set bp 10.5
    lassign [gyrator_gate m7 bottom] gy gx0
    gyrator_paint metal1 $gx0 [expr {$bp-0.15}] [expr {$gx0+0.46}] $gy
    lassign [gyrator_gate m5 bottom] gy gx5
    gyrator_paint metal1 $gx5 [expr {$bp-0.15}] [expr {$gx5+0.46}] $gy
    gyrator_paint metal1 -1.5 [expr {$bp-0.15}] [expr {$gx5+0.46}] [expr {$bp+0.15}]
    gyrator_stack $edge $bp 1 2
    gyrator_port vbp $edge $bp metal2

    # vdd: one bar over every source of the row, rings and c1 bottom plate
    set dd 12.6
    foreach dev {m7 m4 m3 m5} { gyrator_bar $dev 0 $dd }
    gyrator_paint metal2 -1.5 [expr {$dd-0.23}] [expr {$right-0.05}] [expr {$dd+0.23}]
    gyrator_stack 0.265 $dd 1 2
    gyrator_stack [expr {$right-0.265}] $dd 1 2
    gyrator_extend m4 0 [expr {$y2 + [lindex $::gyrator_dev(m4) 7] - 0.3}]
    gyrator_extend m3 0 [expr {$y2 + [lindex $::gyrator_dev(m3) 7] - 0.3}]
    gyrator_paint metal3 1.05 0.7 1.55 [expr {$dd+0.25}]
    gyrator_stack 1.3 $dd 2 3
    gyrator_port vdd $edge $dd metal2

    # tsrc and unitsrc straps, which also tie the cascode wells
    foreach {lower upper} {m5 m6 m7 m8} {
        foreach k [gyrator_strips $lower 1] {
            lassign [gyrator_strip $lower $k] sx y0 y1
            lassign [gyrator_strip $upper $k] ux u0 u1
            gyrator_paint metal1 [expr {$sx-0.115}] $y1 [expr {$sx+0.115}] $u0
        }
        lassign [gyrator_strip $upper 1] sx
        set tie [expr {$sx - ([lindex $::gyrator_dev($upper) 2] + 0.29)/2}]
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

    save gyrator
}
