# betal core: gyrator pair, tank MIM, Q cell, calibration cell and DAC
# Run from build/layout: magic -dnull -noconsole -rcfile .../sky130A.magicrc ../../layout/betal_core.tcl

set layout_dir [file dirname [file normalize [info script]]]
foreach block {gyrator qcell calcell dac} {
    source [file join $layout_dir $block.tcl]
}

# the gyrator's painting and via-stack procs serve the core too
interp alias {} core_paint {} gyrator_paint
interp alias {} core_stack {} gyrator_stack

# wire of width 0.5 um (met3 and met4) or 0.46 um (met2) between two points, horizontal or vertical
proc core_wire {layer x1 y1 x2 y2 {width {}}} {
    if {$width eq ""} { set width [expr {$layer eq "metal2" ? 0.46 : 0.5}] }
    set h [expr {$width/2}]
    core_paint $layer [expr {min($x1,$x2)-$h}] [expr {min($y1,$y2)-$h}] \
        [expr {max($x1,$x2)+$h}] [expr {max($y1,$y2)+$h}]
}

# bounding box of a cell and the centre of each of its port labels, in the cell's own frame
proc core_read_cell {cell names} {
    global core_cell
    load $cell
    select top cell
    set bbox {}
    foreach v [box values] { lappend bbox [expr {$v/200.0}] }
    set ports {}
    foreach name $names {
        findlabel $name
        lassign [box values] a b c d
        dict set ports $name [list [expr {($a+$c)/400.0}] [expr {($b+$d)/400.0}]]
    }
    set core_cell($cell) [list $bbox $ports]
}

# place a cell with its bounding box's lower-left corner at x y, mirrored left to right if asked
proc core_place {cell inst x y {mirror 0}} {
    global core_cell core_inst
    lassign [lindex $core_cell($cell) 0] x0 y0 x1 y1
    box [expr {round($x*200)}]i [expr {round($y*200)}]i [expr {round($x*200)}]i [expr {round($y*200)}]i
    getcell $cell
    identify $inst
    if {$mirror} {
        select cell $inst
        sideways
        move to [expr {round($x*200)}]i [expr {round($y*200)}]i
    }
    select clear
    set core_inst($inst) [list $cell $x $y $mirror]
}

# a port of a placed cell, in the core's frame
proc core_pin {inst name} {
    global core_cell core_inst
    lassign $core_inst($inst) cell x y mirror
    lassign [lindex $core_cell($cell) 0] x0 y0 x1 y1
    lassign [dict get [lindex $core_cell($cell) 1] $name] px py
    if {$mirror} {
        return [list [expr {$x + $x1 - $px}] [expr {$y - $y0 + $py}]]
    }
    return [list [expr {$x - $x0 + $px}] [expr {$y - $y0 + $py}]]
}

proc core_size {cell} {
    global core_cell
    lassign [lindex $core_cell($cell) 0] x0 y0 x1 y1
    return [list [expr {$x1-$x0}] [expr {$y1-$y0}]]
}

proc core_label {name x y layer} {
    core_paint $layer [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    box [expr {round(($x-0.25)*200)}]i [expr {round(($y-0.25)*200)}]i \
        [expr {round(($x+0.25)*200)}]i [expr {round(($y+0.25)*200)}]i
    label $name FreeSans 0.3um 0 0 0 c $layer
    port make
}

# channel line: a met3 rail from y1 to y2 at x
proc core_rail {x y1 y2 {width 0.5}} {
    core_wire metal3 $x $y1 $x $y2 $width
}

# top- or bottom-edge port of a block taken on met3 to a met4 track at height y, then along the
# track to the rail at x
proc core_drop {inst port y rail {width 0.5}} {
    lassign [core_pin $inst $port] px py
    core_stack $px $py 2 3
    core_wire metal3 $px $py $px $y
    core_stack $px $y 3 4
    core_wire metal4 $px $y $rail $y $width
    core_stack $rail $y 3 4
}

# side port of a gyrator taken on met2 straight to the rail at x
proc core_side {inst port rail} {
    lassign [core_pin $inst $port] px py
    core_wire metal2 $px $py $rail $py
    core_stack $rail $py 2 3
}

# MOS capacitor: every strip up to the top guard ring, the ring to the supply rail and the gate
# bar to the bias rail, both on met2; side -1 takes the left channel
proc core_bypass {name type nf x y side bias supply} {
    global gyrator_dev
    gyrator_device $name $type 5 1 $nf $x $y 0 1 viagb 0 viagt 100 viagl 0 viagr 0
    set ring [expr {$y + [lindex $gyrator_dev($name) 7] - 0.3}]
    gyrator_extend $name 0 $ring
    gyrator_extend $name 1 $ring
    lassign [gyrator_gate $name bottom] gy gx0 gx1
    set gx [expr {$side < 0 ? $gx0 : $gx1 - 0.46}]
    set yg [expr {$y - 0.6}]
    core_paint metal1 $gx [expr {$yg - 0.19}] [expr {$gx + 0.46}] $gy
    core_stack [expr {$gx + 0.23}] $yg 1 2
    core_wire metal2 [expr {$gx + 0.23}] $yg $bias $yg
    core_stack $bias $yg 2 3
    set strip [expr {$side < 0 ? 0 : $nf}]
    lassign [gyrator_strip $name $strip] rx
    core_stack $rx $ring 1 2
    core_wire metal2 $rx $ring $supply $ring
    core_stack $supply $ring 2 3
}

proc draw_betal_core {} {
    draw_gyrator
    draw_dac
    draw_calcell
    draw_qcell
    core_read_cell gyrator {tank vbcg vbp vbcasp vdd vss m1g cal_en}
    core_read_cell dac {code4 code3 code2 code1 code0 vbn vbcasp vbp vdd vss}
    core_read_cell calcell {tankp tankn cal_en vbp vbn vbcg vdd vss}
    core_read_cell qcell {tankp tankn q2 q1 q0 vbp vdd vss}

    load betal_core
    box 0 0 0 0

    # DAC at the bottom, calibration cell above it, both centred on the axis
    lassign [lindex $::core_cell(dac) 0] x0 y0 x1 y1
    core_place dac xdac [expr {-($x1-$x0)/2}] 0
    lassign [lindex $::core_cell(calcell) 0] x0 y0 x1 y1
    set ycal [expr {[lindex [core_size dac] 1] + 4.0}]
    core_place calcell xcalcell [expr {-($x1-$x0)/2}] $ycal
    set ytop [expr {$ycal + [lindex [core_size calcell] 1]}]

    # gyrators mirrored about the axis, their tank risers over the calibration cell's tank ports
    lassign [core_pin xcalcell tankp] tankx tanky
    lassign [lindex $::core_cell(gyrator) 0] x0 y0 x1 y1
    lassign [dict get [lindex $::core_cell(gyrator) 1] tank] rx ry
    set ygyr [expr {$ytop + 3.0}]
    set tx [expr {abs($tankx)}]
    core_place gyrator xgyrp [expr {$tankx - ($rx - $x0)}] $ygyr
    core_place gyrator xgyrn [expr {-$tankx - ($x1 - $rx)}] $ygyr 1

    # Q cell above, its axis on the core's
    lassign [lindex $::core_cell(qcell) 0] x0 y0 x1 y1
    lassign [dict get [lindex $::core_cell(qcell) 1] tankp] qpx
    lassign [dict get [lindex $::core_cell(qcell) 1] tankn] qnx
    set qaxis [expr {($qpx + $qnx)/2}]
    set yq [expr {$ygyr + [lindex [core_size gyrator] 1] + 3.0}]
    core_place qcell xqcell [expr {$x0 - $qaxis}] $yq
    set yqtop [expr {$yq + [lindex [core_size qcell] 1]}]

    # tank capacitor, two anti-parallel halves so each node carries one bottom plate, just under
    # the gyrators' tank ports and clear of the m1g wire below them
    set mimw 2
    lassign [core_pin xgyrp tank] tpx tpy
    set ymim [expr {$tpy - 6.0}]
    foreach {inst mirror y} [list xctankp 0 $ymim xctankn 1 [expr {$ymim + $mimw + 2.0}]] {
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $inst w $mimw l $mimw m 1 nx 1 ny 1 \
            dummy 0 square 0 guard 0 bconnect 1 tconnect 1 ccov 100
        select cell $inst
        if {$mirror} { sideways }
        move to [expr {round(-($mimw+1.86)/2*200)}]i [expr {round($y*200)}]i
        select clear

        # top plate to its own riser, bottom-plate strip to the other
        set mid [expr {$y + ($mimw+0.4)/2}]
        set side [expr {$mirror ? 1 : -1}]
        set strip [expr {0.67 + $mimw/2.0}]
        core_wire metal4 [expr {$side*0.5}] $mid [expr {$side*$tx}] $mid 1.0
        core_wire metal4 [expr {-$side*$strip}] $mid [expr {-$side*$tx}] $mid 1.0
        core_stack [expr {$side*$tx}] $mid 3 4
        core_stack [expr {-$side*$tx}] $mid 3 4
    }

    # tank risers from the calibration cell, past the gyrators, to the Q cell
    lassign [core_pin xqcell tankp] qpx qpy
    set yjog [expr {$yq - 1.0}]
    foreach side {-1 1} port {tankp tankn} {
        set x [expr {$side*$tx}]
        lassign [core_pin xcalcell $port] cx cy
        core_stack $cx $cy 2 3
        core_rail $x $cy $yjog
        core_stack $x $yjog 3 4
        lassign [core_pin xqcell $port] qx qy
        core_wire metal4 $x $yjog $qx $yjog
        core_stack $qx $yjog 3 4
        core_rail $qx $yjog $qy
        core_stack $qx $qy 2 3
        core_label $port $x [expr {$ygyr - 1.0}] metal3
    }

    # bias and supply rails, one channel each side, joined under the DAC
    set left {vbp -90.0 vbcg -91.0 vbcasp -92.0 vbn -93.0 cal_en -94.0 vdd -95.5 vss -97.5}
    set right {vbp 90.0 vbcg 91.0 vbcasp 92.0 vbn 93.0 cal_en 94.0 vdd 95.5 vss 97.5}
    set join {vbp -1.0 vbcg -2.0 vbcasp -3.0 vbn -4.0 vdd -5.5 vss -7.5 cal_en -9.0}
    set wide {vdd 1.5 vss 1.5}
    set yrail [expr {$yqtop + 5.0}]
    foreach {net x} $left {
        set w [expr {[dict exists $wide $net] ? [dict get $wide $net] : 0.5}]
        core_rail $x -9.75 $yrail $w
        core_label $net $x -9.5 metal3
    }
    foreach {net x} $right {
        set w [dict exists $wide $net]
        set w [expr {$w ? [dict get $wide $net] : 0.5}]
        set y [dict get $join $net]
        core_rail $x [expr {$y - 0.5}] $yrail $w
        core_wire metal4 [dict get $left $net] $y $x $y $w
        core_stack [dict get $left $net] $y 3 4
        core_stack $x $y 3 4
    }

    # DAC: supplies and references down to the joins, codes down to their labels, vbp up
    foreach net {vbcasp vdd vbn vss} {
        set y [dict get $join $net]
        lassign [core_pin xdac $net] px py
        core_stack $px $py 2 3
        core_rail $px $py $y
        core_stack $px $y 3 4
    }
    foreach code {code4 code3 code2 code1 code0} {
        lassign [core_pin xdac $code] px py
        core_stack $px $py 2 3
        core_rail $px $py -9.5
        core_label $code $px -9.5 metal3
    }
    core_drop xdac vbp [expr {[lindex [core_size dac] 1] + 0.7}] [dict get $left vbp]

    # calibration cell: bottom corners to the nearer channel
    core_drop xcalcell vbp [expr {$ycal - 0.8}] [dict get $left vbp]
    core_drop xcalcell cal_en [expr {$ycal - 1.6}] [dict get $left cal_en]
    core_drop xcalcell vdd [expr {$ycal - 2.4}] [dict get $left vdd]
    core_drop xcalcell vbcg [expr {$ycal - 0.8}] [dict get $right vbcg]
    core_drop xcalcell vbn [expr {$ycal - 1.6}] [dict get $right vbn]
    core_drop xcalcell vss [expr {$ycal - 2.4}] [dict get $right vss]

    # gyrators: outer-edge ports straight to their channel
    foreach net {vss vbcg vbp vdd vbcasp cal_en} {
        core_side xgyrp $net [dict get $left $net]
        core_side xgyrn $net [dict get $right $net]
    }

    # m1g: one short met4 wire across the axis, so it is a virtual ground for the differential
    # signal only
    lassign [core_pin xgyrp m1g] mx my
    lassign [core_pin xgyrn m1g] nx
    core_wire metal4 $mx $my $nx $my 0.3

    # Q cell: supplies and vbp over the top, Q code up to its labels
    core_drop xqcell vbp [expr {$yqtop + 1.8}] [dict get $left vbp]
    core_drop xqcell vdd [expr {$yqtop + 2.8}] [dict get $left vdd]
    core_drop xqcell vss [expr {$yqtop + 3.8}] [dict get $left vss]
    foreach q {q2 q1 q0} {
        lassign [core_pin xqcell $q] px py
        core_stack $px $py 2 3
        core_rail $px $py [expr {$yqtop + 5.0}]
        core_label $q $px [expr {$yqtop + 5.0}] metal3
    }

    # bias line bypass beside the Q cell, 1 um clear of it
    set outer [expr {[lindex [core_size qcell] 0]/2 + 1.0 + 1.67 + 16*1.29}]
    foreach side {-1 1} tag {p n} channel {left right} {
        set y [expr {$yq + 1.2}]
        foreach {name type nf bias supply} [list cbp${tag}0 pfet 16 vbp vdd cbp${tag}1 pfet 16 vbp vdd \
                cca${tag}0 pfet 16 vbcasp vdd cca${tag}1 pfet 16 vbcasp vdd ccg$tag nfet 13 vbcg vss] {
            set width [expr {1.67 + $nf*1.29}]
            set x [expr {$side < 0 ? -$outer : $outer - $width}]
            core_bypass $name $type $nf $x $y $side [dict get [set $channel] $bias] \
                [dict get [set $channel] $supply]
            set y [expr {$y + [lindex $::gyrator_dev($name) 7] + 1.6}]
        }
    }

    save betal_core
}

draw_betal_core
load betal_core
gds write betal_core.gds
quit -noprompt
