# Binary current DAC: two rows of common-centroid unit sinks, switches, PMOS cascode diode

proc dac_um {v} {
    return [format "%.3fum" $v]
}

proc dac_paint {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box [dac_um $x1] [dac_um $y1] [dac_um $x2] [dac_um $y2]
    paint $layer
}

proc dac_via1 {x y} {
    dac_paint metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    dac_paint metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    dac_paint via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc dac_mcon {x y} {
    dac_paint locali [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    dac_paint metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    dac_paint mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc dac_stack {x y} {
    dac_mcon $x $y
    dac_via1 $x $y
}

# p-tap ring, 0.17 um band like the generator's own guard
proc dac_ring {x1 y1 x2 y2} {
    set w 0.17
    set sides [list \
        [list $x1 $y1 $x2 [expr {$y1 + $w}]] \
        [list $x1 [expr {$y2 - $w}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + $w}] $y2] \
        [list [expr {$x2 - $w}] $y1 $x2 $y2]]
    foreach side $sides {
        dac_paint psubdiff {*}$side
        dac_paint locali {*}$side
    }
    dac_paint psubdiffcont [expr {$x1 + 0.5}] $y1 [expr {$x2 - 0.5}] [expr {$y1 + $w}]
    dac_paint psubdiffcont [expr {$x1 + 0.5}] [expr {$y2 - $w}] [expr {$x2 - 0.5}] $y2
    dac_paint psubdiffcont $x1 [expr {$y1 + 0.5}] [expr {$x1 + $w}] [expr {$y2 - 0.5}]
    dac_paint psubdiffcont [expr {$x2 - $w}] [expr {$y1 + 0.5}] $x2 [expr {$y2 - 0.5}]
}

# The generator places a device with its lower left on the box; every cell
# here is symmetric about its origin, so we place by centre.
proc dac_device {name type x y flip halfw halfh params} {
    box [dac_um [expr {$x - $halfw}]] [dac_um [expr {$y - $halfh}]] \
        [dac_um [expr {$x - $halfw}]] [dac_um [expr {$y - $halfh}]]
    magic::gencell sky130::$type $name {*}$params
    if {$flip} {
        select cell $name
        upsidedown
    }
    select clear
}

proc dac_port {name x1 y1 x2 y2} {
    dac_paint metal2 $x1 $y1 $x2 $y2
    box [dac_um $x1] [dac_um $y1] [dac_um $x2] [dac_um $y2]
    label $name center metal2
    port make
}

proc draw_dac {} {
    load dac
    box 0 0 0 0
    set unit {w 1 l 2 nf 1 guard 0 topc 1 botc 0}
    set switch {w 1 l 0.15 nf 1 guard 0 topc 1 botc 0}
    set pmos {w 4 l 0.5 nf 4 guard 1}

    # floorplan
    set pitch 3.0
    set xrowb 7.5
    set xrowa 9.0
    set yrowb 4.1
    set yrowa 10.1
    set xvbcasp 0.6
    set xvdd 2.4
    set xvbn 4.2
    set xriser 101.5
    set yport 0.6
    set ring {5.1 2.3 89.37 11.7}
    set ringsw {89.2 2.3 100.47 11.7}
    set strip 1.145

    # channel tracks between the rows, nearest row B first
    set nets {vss vbp unit0 unit1 unit2 unit3 unit4}
    set k 0
    foreach net $nets {
        set track($net) [expr {5.3 + 0.6 * $k}]
        set xmin($net) 1e9
        set xmax($net) -1e9
        incr k
    }
    array set groupnet {r vbp 2 unit0 3 unit1 4 unit2 5 unit3 6 unit4 d vss}
    array set groupname {r xm1 2 xm2 3 xm3 4 xm4 5 xm5 6 xm6 d xdummy}

    # unit placement
    # Row B is row A rotated by 180 degrees about the array centre, so every
    # group has its centroid there; the LSB sits in the centre of row A and a
    # dummy takes its mirror slot.
    set rowa {r 6 5 6 r 4 6 r 5 6 r 3 2 r 6 5 r 6 4 r 6 5 r 6 r}
    set rowb [lreverse $rowa]
    lset rowb 12 d
    set rowa [concat d $rowa d]
    set rowb [concat d $rowb d]

    foreach row {a b} {
        set x0 [set xrow$row]
        set y [set yrow$row]
        set flip [expr {$row eq "b"}]
        set sequence [set row$row]
        set dir [expr {$flip ? -1 : 1}]
        for {set j 0} {$j < [llength $sequence]} {incr j} {
            set group [lindex $sequence $j]
            set x [expr {$x0 + $pitch * $j}]
            if {![info exists count($group)]} { set count($group) 0 }
            set name $groupname($group)_$count($group)
            if {$group eq "d"} { set name xdummy_${row}$count($group) }
            incr count($group)
            dac_device $name sky130_fd_pr__nfet_01v8 $x $y $flip 1.29 0.785 $unit
            lappend drops [list [expr {$x - $strip}] $row vss]
            lappend drops [list [expr {$x + $strip}] $row $groupnet($group)]

            if {$group eq "d"} {
                # dummy gate onto its own source
                dac_paint metal1 [expr {$x - 1.26}] [expr {$y + $dir * 0.3}] \
                    [expr {$x - 0.75}] [expr {$y + $dir * 0.735}]
            } else {
                dac_paint metal1 [expr {$x - 0.3}] [expr {$y + $dir * 0.7}] \
                    [expr {$x + 0.3}] [expr {$y + $dir * 1.05}]
                set lastgate($row) $x
            }
        }
    }

    # switches, MS4 on the left
    set yrail(a) [expr {$yrowa + 1.05}]
    set yrail(b) [expr {$yrowb - 1.05}]
    for {set k 0} {$k < 5} {incr k} {
        set x [expr {91.0 + 2.0 * (4 - $k)}]
        set xswitch($k) $x
        dac_device xms$k sky130_fd_pr__nfet_01v8 $x $yrowb 1 0.365 0.785 $switch
        lappend drops [list [expr {$x - 0.22}] b unit$k]
        lappend drops [list [expr {$x + 0.22}] b vbp]
        dac_paint metal1 [expr {$x - 0.145}] [expr {$yport + 0.04}] [expr {$x + 0.145}] [expr {$yrowb - 0.6}]
        dac_via1 $x [expr {$yport + 0.2}]
        dac_port code$k [expr {$x - 0.6}] 0 [expr {$x + 0.6}] 1.2
    }

    # drops onto the channel
    foreach drop $drops {
        lassign $drop x row net
        set yt $track($net)
        if {$row eq "a"} {
            dac_paint metal1 [expr {$x - 0.115}] [expr {$yt - 0.16}] [expr {$x + 0.115}] [expr {$yrowa - 0.555}]
        } else {
            dac_paint metal1 [expr {$x - 0.115}] [expr {$yrowb + 0.555}] [expr {$x + 0.115}] [expr {$yt + 0.16}]
        }
        dac_via1 $x $yt
        if {$x < $xmin($net)} { set xmin($net) $x }
        if {$x > $xmax($net)} { set xmax($net) $x }
    }

    # tracks
    set xmin(vss) 5.75
    set xmax(vss) 89.6
    set xmax(vbp) $xriser
    foreach net $nets {
        dac_paint metal2 [expr {$xmin($net) - 0.16}] [expr {$track($net) - 0.16}] \
            [expr {$xmax($net) + 0.16}] [expr {$track($net) + 0.16}]
    }

    # rings and vss
    dac_ring {*}$ring
    dac_ring {*}$ringsw
    dac_via1 5.75 $track(vss)
    dac_paint metal1 5.1 [expr {$track(vss) - 0.16}] 5.75 [expr {$track(vss) + 0.16}]
    dac_mcon 5.185 $track(vss)
    dac_via1 89.6 $track(vss)
    dac_mcon 89.285 $track(vss)
    dac_paint metal1 89.285 [expr {$track(vss) - 0.16}] 89.6 [expr {$track(vss) + 0.16}]
    dac_stack 7.1 2.385
    dac_paint metal2 6.9 1.0 7.3 2.545
    dac_port vss 6.5 0 7.7 1.2

    # vbn rails under both rows' gates
    foreach row {a b} {
        dac_paint metal1 [expr {$xvbn - 0.16}] [expr {$yrail($row) - 0.15}] \
            [expr {$lastgate($row) + 0.3}] [expr {$yrail($row) + 0.15}]
        dac_via1 $xvbn $yrail($row)
    }
    dac_paint metal2 [expr {$xvbn - 0.2}] 1.0 [expr {$xvbn + 0.2}] [expr {$yrail(a) + 0.16}]
    dac_port vbn [expr {$xvbn - 0.6}] 0 [expr {$xvbn + 0.6}] 1.2

    # PMOS diode and cascode, each in its own well
    set yp 16.5
    set x7 10.0
    set x8 17.5
    set xpcas 13.75
    set ysource [expr {$yp - 1.2}]
    set ydrain [expr {$yp + 1.2}]
    set ygate [expr {$yp + 2.32}]
    set yvbp 20.5
    set yvbcasp 21.3
    dac_device xm7 sky130_fd_pr__pfet_01v8 $x7 $yp 0 2.15 2.83 $pmos
    dac_device xm8 sky130_fd_pr__pfet_01v8 $x8 $yp 0 2.15 2.83 $pmos
    foreach x [list $x7 $x8] {
        foreach offset {-1.58 0 1.58} {
            dac_via1 [expr {$x + $offset}] $ysource
        }
        foreach offset {-0.79 0.79} {
            dac_via1 [expr {$x + $offset}] $ydrain
        }
        dac_paint metal1 [expr {$x - 1.415}] [expr {$ygate - 0.115}] [expr {$x + 1.415}] [expr {$ygate + 0.115}]
    }

    # M7: vdd source and well, pcas drain
    dac_paint metal2 [expr {$xvdd - 0.2}] [expr {$ysource - 0.16}] [expr {$x7 + 1.74}] [expr {$ysource + 0.16}]
    dac_stack [expr {$x7 - 2.15}] $ysource
    dac_paint metal2 [expr {$xvdd - 0.2}] 1.0 [expr {$xvdd + 0.2}] [expr {$ysource + 0.16}]
    dac_port vdd [expr {$xvdd - 0.6}] 0 [expr {$xvdd + 0.6}] 1.2
    dac_paint metal2 [expr {$x7 - 0.95}] [expr {$ydrain - 0.16}] [expr {$xpcas + 0.2}] [expr {$ydrain + 0.16}]

    # M8: pcas source and well, vbp drain
    dac_paint metal2 [expr {$xpcas - 0.2}] [expr {$ysource - 0.16}] [expr {$xpcas + 0.2}] [expr {$ydrain + 0.16}]
    dac_paint metal2 [expr {$xpcas - 0.2}] [expr {$ysource - 0.16}] [expr {$x8 + 1.74}] [expr {$ysource + 0.16}]
    dac_stack [expr {$x8 - 2.15}] $ysource
    dac_paint metal2 [expr {$x8 - 0.95}] [expr {$ydrain - 0.16}] [expr {$xriser + 0.2}] [expr {$ydrain + 0.16}]
    dac_paint metal2 [expr {$xriser - 0.2}] [expr {$track(vbp) - 0.16}] [expr {$xriser + 0.2}] [expr {$ydrain + 0.16}]

    # vbp onto M7's gate and the top port
    dac_via1 $x7 $ygate
    dac_paint metal2 [expr {$x7 - 0.2}] $ygate [expr {$x7 + 0.2}] [expr {$yvbp + 0.16}]
    dac_paint metal2 [expr {$x7 - 0.2}] [expr {$yvbp - 0.16}] 22.6 [expr {$yvbp + 0.16}]
    dac_paint metal2 21.4 [expr {$ydrain - 0.16}] 22.6 21.0
    dac_port vbp 21.4 21.0 22.6 22.2

    # vbcasp from the bottom edge over to M8's gate
    dac_port vbcasp [expr {$xvbcasp - 0.6}] 0 [expr {$xvbcasp + 0.6}] 1.2
    dac_paint metal2 [expr {$xvbcasp - 0.2}] 1.0 [expr {$xvbcasp + 0.2}] $yvbcasp
    dac_via1 $xvbcasp $yvbcasp
    dac_paint metal1 $xvbcasp [expr {$yvbcasp - 0.16}] [expr {$x8 + 0.16}] [expr {$yvbcasp + 0.16}]
    dac_paint metal1 [expr {$x8 - 0.16}] $ygate [expr {$x8 + 0.16}] [expr {$yvbcasp + 0.16}]

    save dac
}
