# Q cell: switched cross-coupled PMOS pairs, dump pairs, bit logic, AC-coupled gates

proc qcell_rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc qcell_square {layer x y half} {
    qcell_rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc qcell_mcon {x y} {
    qcell_rect metal1 [expr {$x - 0.115}] [expr {$y - 0.205}] [expr {$x + 0.115}] [expr {$y + 0.205}]
    qcell_square locali $x $y 0.085
    qcell_square mcon $x $y 0.085
}

proc qcell_via1 {x y} {
    qcell_square metal1 $x $y 0.16
    qcell_square metal2 $x $y 0.16
    qcell_square via1 $x $y 0.13
}

proc qcell_via2 {x y} {
    qcell_square metal2 $x $y 0.19
    qcell_square metal3 $x $y 0.165
    qcell_square via2 $x $y 0.14
}

proc qcell_via3 {x y} {
    qcell_square metal3 $x $y 0.19
    qcell_square metal4 $x $y 0.165
    qcell_square via3 $x $y 0.16
}

proc qcell_vwire {layer x y1 y2 half} {
    qcell_rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc qcell_hwire {layer y x1 x2 half} {
    qcell_rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

# The generators put the lower left corner of a device's FIXED_BBOX (the guard ring's
# centre line) at the box, so the origin lands at (x, y) when the box starts half a ring away.
proc qcell_device {name device x y half_w half_h args} {
    box [format %.3fum [expr {$x - $half_w}]] [format %.3fum [expr {$y - $half_h}]] \
        [format %.3fum [expr {$x - $half_w}]] [format %.3fum [expr {$y - $half_h}]]
    magic::gencell sky130::$device $name {*}$args
}

# One m2 track from its leftmost to its rightmost pin
proc qcell_track {y xs} {
    set xs [lsort -real $xs]
    qcell_hwire metal2 $y [expr {[lindex $xs 0] - 0.16}] [expr {[lindex $xs end] + 0.16}] 0.15
}

proc qcell_port {name x y} {
    qcell_rect metal2 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    label $name center metal2
    port make
}

proc draw_qcell {} {
    load qcell
    box 0 0 0 0

    # rows: pairs, tail shunts, tails, bit logic, top edge
    set yp 3.6
    set yt 27.8
    set yl 38.3
    set ytop 45.3
    set axis 27.0

    # C1 tracks between the pairs and the tail shunts
    set ygn [expr {$yp + 2.6}]
    set ygp [expr {$yp + 3.2}]
    set yvss1 [expr {$yp + 3.8}]

    # C2 tracks between the tails and the logic, C3 above the logic
    set c2 {vdd vss qb0 qb1 qb2 vbp g0 g1 g2 d0 d1 d2}
    set i 0
    foreach net $c2 {
        set yc2($net) [expr {$yl - 1.7 - 0.5 * $i}]
        incr i
    }
    set i 0
    foreach net {q0 q1 q2 qb0 qb1 qb2} {
        set yc3($net) [expr {$yl + 1.7 + 0.5 * $i}]
        incr i
    }
    set yvsstop [expr {$yl + 4.9}]
    set yport [expr {$ytop - 0.5}]

    # pair groups: name, units, kind, tail fingers, tail, tail gate net, tail shunt
    set groups {
        d2 4 dump 4 xmu2 d2  xmcs_dsrc2
        p1 2 pair 2 xmt1 g1  xmcs_src1
        pf 2 pair 2 xmt  vbp xmcs_src
        p2 4 pair 4 xmt2 g2  xmcs_src2
        p0 1 pair 1 xmt0 g0  xmcs_src0
        d1 2 dump 2 xmu1 d1  xmcs_dsrc1
        d0 1 dump 1 xmu0 d0  xmcs_dsrc0
    }

    # tail gate risers sit on logic ring sides, clear of the logic's own stubs
    array set tailstub {xmu2 2.15 xmt1 14.98 xmt 21.3 xmt2 30.5 xmt0 42.56 xmu1 47.3 xmu0 54.965}

    set tankp {}
    set tankn {}
    set gn {}
    set gp {}
    set vss1 {}
    set vddbus {}
    set xl 0.0
    foreach {group units kind fingers tail gate shunt} $groups {

        # unit pairs, mirrored every other unit for a common centroid
        set sources {}
        set pads {}
        for {set u 0} {$u < $units} {incr u} {
            set ux [expr {$xl + 1.36 + 2.72 * $u}]
            qcell_device x${group}_$u sky130_fd_pr__pfet_01v8 $ux $yp 1.36 2.08 \
                w 2.5 l 0.5 nf 2 guard 1
            if {$u % 2 == 0} {
                set da [expr {$ux - 0.79}]
                set db [expr {$ux + 0.79}]
                set fa [expr {$ux - 0.395}]
                set fb [expr {$ux + 0.395}]
            } else {
                set da [expr {$ux + 0.79}]
                set db [expr {$ux - 0.79}]
                set fa [expr {$ux + 0.395}]
                set fb [expr {$ux - 0.395}]
            }
            qcell_via1 $da [expr {$yp + 0.7}]
            qcell_via1 $db [expr {$yp - 0.7}]
            qcell_via1 $ux $yp
            lappend tankp $da
            lappend tankn $db
            lappend sources $ux
            lappend pads [expr {$ux - 0.395}] [expr {$ux + 0.395}]
            if {$kind eq "pair"} {
                qcell_vwire metal1 $fa [expr {$yp + 1.455}] $ygn 0.115
                qcell_via1 $fa $ygn
                lappend gn $fa
                qcell_vwire metal1 $fb [expr {$yp + 1.455}] $ygp 0.115
                qcell_via1 $fb $ygp
                lappend gp $fb
            }
        }

        # dump gates strapped to vss
        if {$kind eq "dump"} {
            set pads [lsort -real $pads]
            qcell_rect metal1 [expr {[lindex $pads 0] - 0.23}] [expr {$yp + 1.455}] \
                [expr {[lindex $pads end] + 0.23}] [expr {$yp + 1.685}]
            set xs [lindex $pads 0]
            qcell_vwire metal1 $xs [expr {$yp + 1.455}] $yvss1 0.115
            qcell_via1 $xs $yvss1
            lappend vss1 $xs
        }

        # source, well tie and riser to the tail drain
        qcell_mcon $xl $yp
        qcell_via1 $xl $yp
        qcell_hwire metal2 $yp $xl [lindex $sources end] 0.15
        qcell_vwire metal1 $xl $yp [expr {$yt - 1.0}] 0.115
        qcell_via1 $xl [expr {$yt - 1.0}]

        # tail shunt, two 15 um fingers a unit, bottom ring on the vss1 track, gate bar on the riser
        set nf [expr {2 * $units}]
        set sx0 [expr {$xl + 0.3}]
        set width [expr {1.14 + 1.29 * $nf}]
        qcell_device $shunt sky130_fd_pr__nfet_01v8 [expr {$sx0 + $width / 2}] [expr {$yvss1 + 8.13}] \
            [expr {$width / 2}] 8.13 w 15 l 1 nf $nf guard 1 botc 0
        for {set s 0} {$s <= $nf} {incr s} {
            set sx [expr {$sx0 + 0.57 + 1.29 * $s}]
            qcell_vwire metal1 $sx $yvss1 [expr {$yvss1 + 0.6}] 0.115
            qcell_mcon $sx $yvss1
            if {$s > 0} {
                qcell_via1 $sx $yvss1
                lappend vss1 $sx
            }
        }
        qcell_hwire metal1 $yvss1 [expr {$sx0 + 0.41}] [expr {$sx0 + 0.73 + 1.29 * $nf}] 0.16
        qcell_hwire metal1 [expr {$yvss1 + 15.75}] [expr {$xl - 0.115}] \
            [expr {$sx0 + 1.695 + 1.29 * ($nf - 1)}] 0.115

        # tail, left ring side on the riser
        set half [dict get {1 0.965 2 1.36 4 2.15} $fingers]
        set tx [expr {$xl + $half}]
        qcell_device $tail sky130_fd_pr__pfet_01v8 $tx $yt $half 3.155 \
            w 5 l 0.5 nf $fingers guard 1 botc 0
        set drains {}
        for {set s 0} {$s <= $fingers} {incr s} {
            set sx [expr {$tx + ($s - $fingers / 2.0) * 0.79}]
            if {($fingers == 1 && $s == 0) || ($fingers > 1 && $s % 2 == 1)} {
                qcell_via1 $sx [expr {$yt - 1.0}]
                lappend drains $sx
            } else {
                qcell_via1 $sx [expr {$yt + 1.0}]
                lappend vddbus $sx
            }
        }
        qcell_hwire metal2 [expr {$yt - 1.0}] $xl [lindex $drains end] 0.15
        qcell_mcon [expr {$tx + $half}] [expr {$yt + 1.0}]
        qcell_via1 [expr {$tx + $half}] [expr {$yt + 1.0}]
        lappend vddbus [expr {$tx + $half}]

        # tail gate strap and riser
        set xg $tailstub($tail)
        set first [expr {$tx - ($fingers - 1) * 0.395 - 0.23}]
        set last [expr {$tx + ($fingers - 1) * 0.395 + 0.23}]
        qcell_rect metal1 [expr {min($first, $xg - 0.115)}] [expr {$yt + 2.525}] \
            [expr {max($last, $xg + 0.115)}] [expr {$yt + 2.755}]
        qcell_vwire metal1 $xg [expr {$yt + 2.525}] $yc2($gate) 0.115
        qcell_via1 $xg $yc2($gate)
        lappend pins($gate) $xg

        set xl [expr {$xl + 2.72 * $units + 2.2}]
    }

    # bit logic: pfets, then the small and the unit nfets, each a chain of shared rings
    set logic {}
    for {set k 0} {$k < 3} {incr k} {
        lappend logic xmi$k p vdd qb$k q$k xmc$k p vdd g$k q$k xmb$k p vbp g$k qb$k \
            xme$k p vbp d$k q$k xmf$k p vdd d$k qb$k
    }
    for {set k 0} {$k < 3} {incr k} {
        lappend logic xmj$k s vss qb$k q$k
    }
    for {set k 0} {$k < 3} {incr k} {
        lappend logic xma$k n vbp g$k q$k xmd$k n vbp d$k qb$k
    }
    set chain [dict create p {5.5 0} s {32.3 0} n {39.4 0}]
    set shape {
        p {sky130_fd_pr__pfet_01v8 1 1.155 -0.68 0.525}
        s {sky130_fd_pr__nfet_01v8 0.5 0.88 -0.405 0.255}
        n {sky130_fd_pr__nfet_01v8 1 1.13 -0.655 0.505}
    }
    foreach {name type left right gate} $logic {
        lassign [dict get $chain $type] x0 count
        dict set chain $type [list $x0 [expr {$count + 1}]]
        lassign [dict get $shape $type] device width half_h bottom pad
        set cx [expr {$x0 + 0.79 + 1.58 * $count}]
        qcell_device $name $device $cx $yl 0.79 $half_h w $width l 0.15 nf 1 guard 1 botc 0
        foreach net [list $left $right] sx [list [expr {$cx - 0.22}] [expr {$cx + 0.22}]] {
            qcell_vwire metal1 $sx [expr {$yl + $bottom + 0.05}] $yc2($net) 0.115
            qcell_via1 $sx $yc2($net)
            lappend pins($net) $sx
        }
        qcell_vwire metal1 $cx [expr {$yl + $pad}] $yc3($gate) 0.145
        qcell_via1 $cx $yc3($gate)
        lappend top($gate) $cx
    }

    # logic ring ties
    foreach {x net} {5.5 vdd 32.3 vss 48.88 vss} {
        qcell_mcon $x $yl
        qcell_vwire metal1 $x $yl $yc2($net) 0.115
        qcell_via1 $x $yc2($net)
        lappend pins($net) $x
    }

    # inverted bits up to the logic gates
    foreach {x net} {7.08 qb0 8.66 qb1 10.24 qb2} {
        qcell_vwire metal1 $x $yc2($net) $yc3($net) 0.115
        qcell_via1 $x $yc2($net)
        qcell_via1 $x $yc3($net)
        lappend pins($net) $x
        lappend top($net) $x
    }

    # bit inputs and vbp to the top edge
    foreach {x net} {16.56 q0 18.14 q1 19.72 q2} {
        qcell_vwire metal1 $x $yc3($net) $yport 0.115
        qcell_via1 $x $yc3($net)
        qcell_via1 $x $yport
        lappend top($net) $x
    }
    set xvbp 11.82
    qcell_vwire metal1 $xvbp $yc2(vbp) $yport 0.115
    qcell_via1 $xvbp $yc2(vbp)
    qcell_via1 $xvbp $yport
    lappend pins(vbp) $xvbp

    # supply spines through the gaps of the tail and logic rows
    set xvdd 51.0
    qcell_vwire metal1 $xvdd [expr {$yt + 1.0}] $yport 0.115
    qcell_via1 $xvdd [expr {$yt + 1.0}]
    qcell_via1 $xvdd $yc2(vdd)
    qcell_via1 $xvdd $yport
    lappend vddbus $xvdd
    lappend pins(vdd) $xvdd

    # vss from the vss1 track beside the p0 riser, stepping over above the shunts
    set xvss 38.2
    set xgap 40.78
    set yjog [expr {$yt - 3.6}]
    qcell_vwire metal1 $xgap $yvss1 $yjog 0.115
    qcell_hwire metal1 $yjog [expr {$xvss - 0.115}] [expr {$xgap + 0.115}] 0.115
    qcell_vwire metal1 $xvss $yjog $yport 0.115
    qcell_via1 $xgap $yvss1
    qcell_via1 $xvss $yc2(vss)
    qcell_via1 $xvss $yvsstop
    qcell_via1 $xvss $yport
    lappend vss1 $xgap
    lappend pins(vss) $xvss

    # tracks
    foreach net $c2 {
        qcell_track $yc2($net) $pins($net)
    }
    foreach net {q0 q1 q2 qb0 qb1 qb2} {
        qcell_track $yc3($net) $top($net)
    }
    qcell_track $yvss1 $vss1
    qcell_track [expr {$yt + 1.0}] $vddbus

    # MIMs mirrored about the axis, bottom-plate straps facing out. Do not move them in: the n
    # plate clears the d0 shunt by 0.4 um, and closer it would cover a vss ring on tankn alone.
    set xcp -14.03
    set xcn [expr {2 * $axis - $xcp}]
    set ycap 9.2
    qcell_device xcp sky130_fd_pr__cap_mim_m3_1 $xcp $ycap 9.43 8.7 w 17 l 17
    select cell xcp
    sideways
    qcell_device xcn sky130_fd_pr__cap_mim_m3_1 $xcn $ycap 9.43 8.7 w 17 l 17

    # high-po resistors, ten straight 21.4 um segments each; bent ones extract short
    set yres [expr {0.5 + 13.345}]
    set ybot [expr {$yres - 11.6975}]
    set ytopres [expr {$yres + 11.6975}]
    foreach side {p n} sign {-1 1} {
        set xs {}
        for {set s 0} {$s < 10} {incr s} {
            set x [expr {$axis + $sign * (51.96 + 1.48 * $s)}]
            qcell_device xr${side}_$s sky130_fd_pr__res_high_po_0p35 $x $yres 0.74 13.345 \
                w 0.35 l 21.4 guard 1
            lappend xs $x
        }
        for {set s 0} {$s < 9} {incr s} {
            set y [expr {$s % 2 == 0 ? $ytopres : $ybot}]
            qcell_hwire metal1 $y [lindex $xs $s] [lindex $xs [expr {$s + 1}]] 0.3
        }

        # gate end next to the MIM, vss end on the outer ring side
        set xin [expr {[lindex $xs 0] - $sign * 0.74}]
        qcell_hwire metal1 $ybot [lindex $xs 0] $xin 0.15
        set ygate [expr {$side eq "p" ? $ygp : $ygn}]
        qcell_vwire metal1 $xin $ybot $ygate 0.115
        qcell_via1 $xin $ygate
        set xout [expr {[lindex $xs end] + $sign * 0.74}]
        qcell_hwire metal1 $ybot [lindex $xs end] $xout 0.15
        qcell_vwire metal1 $xout $ybot $yvsstop 0.115
        foreach y {5.0 9.0 13.0 17.0 21.0} {
            qcell_mcon $xout $y
        }
        qcell_via1 $xout $yvsstop
        set outer($side) $xout

        # MIM top plate down to m2, and the tank side of the bottom plate
        set xland [expr {$axis + $sign * 29.65}]
        qcell_rect metal3 [expr {$xland - 0.75}] [expr {$ygate - 0.3}] [expr {$xland + 0.75}] [expr {$ygate + 0.3}]
        set xvia3 [expr {$xland + $sign * 0.35}]
        set xvia2 [expr {$xland - $sign * 0.45}]
        qcell_via3 $xvia3 $ygate
        qcell_via2 $xvia2 $ygate
        qcell_hwire metal4 $ygate [expr {$axis + $sign * 32.2}] $xvia3 0.3
        qcell_hwire metal2 $ygate $xin $xvia2 0.15
        if {$side eq "p"} {
            lappend gp $xvia2
            set ytank [expr {$yp + 0.7}]
        } else {
            lappend gn $xvia2
            set ytank [expr {$yp - 0.7}]
        }
        qcell_hwire metal3 $ytank [expr {$axis + $sign * 31.6}] [expr {$axis + $sign * 30.7}] 0.25
        qcell_via2 [expr {$axis + $sign * 31.0}] $ytank
        set xdrop [expr {$axis + $sign * 29.5}]
        qcell_vwire metal2 $xdrop 0.5 [expr {$ytank + 0.15}] 0.25
        if {$side eq "p"} {
            lappend tankp [expr {$axis + $sign * 31.0}]
        } else {
            lappend tankn [expr {$axis + $sign * 31.0}]
        }
    }
    qcell_track $ygn $gn
    qcell_track $ygp $gp
    qcell_track [expr {$yp + 0.7}] $tankp
    qcell_track [expr {$yp - 0.7}] $tankn
    qcell_track $yvsstop [list $outer(p) $outer(n) $xvss]

    # ports
    qcell_port tankp [expr {$axis - 29.5}] 0.5
    qcell_port tankn [expr {$axis + 29.5}] 0.5
    foreach {name x} [list q0 16.56 q1 18.14 q2 19.72 vbp $xvbp vdd $xvdd vss $xvss] {
        qcell_port $name $x $yport
    }

    save qcell
}
