namespace eval bpnet {
    variable track
    variable spine
    array set spine {}

    # west lane, met3
    array set track {
        int0_s -1.6  int1_s -1.6  hselb -0.4
        vss 0.8  vdd 2.0  int 3.2  cmp 4.4  dump 5.6  hsel 6.8  inh 8.0
        shield_w1 9.2  vdmp 10.4  shield_w2 11.6  cinp 12.8  cinm 14.0  shield_w3 15.2
        int0_g 16.4  int1_g 16.4  cmp_g 16.4  dump_g 16.4  shield_w4 17.3
        outp 18.8  outm 20.9  shield_w5 22.4
    }

    # east lane, met3
    array set track {
        int0_gb 32.4  int1_gb 32.4  cmp_gb 32.4  dump_gb 32.4  inh_gb 33.6  inh_g 34.8
    }

    # Plate trunks between vss lines. The capacitor sheet is the vss line east of c1m.
    array set track {
        shield_e1 35.55  c0p 37.0  shield_e2 38.45  c0m 39.9  shield_e3 41.35
        c1p 42.8  shield_e4 44.25  c1m 45.6
    }

    # spines at the minimum met3 width
    variable narrow {
        shield_w4 outp outm shield_w5
        c0p c0m c1p c1m shield_e1 shield_e2 shield_e3 shield_e4
    }

    # switch column
    variable xn 23.9
    variable xp 29.0
    variable xmid 26.25
    variable nwell {26.8 31.2}
    variable pitch 6.6
    variable top 174.5
}

# PRIMITIVES

proc bpnet::um {value} {
    return [format %.3fum $value]
}

proc bpnet::rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc bpnet::hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc bpnet::vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc bpnet::via {cut x y} {
    switch $cut {
        via1 {
            rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
            rect metal2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
            set half 0.13
        }
        via2 {
            rect metal2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
            rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
            set half 0.2
        }
        via3 {
            rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
            rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
            set half 0.2
        }
        via12 {
            via via1 $x $y
            via via2 $x $y
            return
        }
        none {
            return
        }
    }
    rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Record a tap on a net's met3 spine. The spines are drawn once every tap is known.
proc bpnet::reach {net y {cut via2}} {
    variable spine
    lappend spine($net) [list $y $cut]
}

proc bpnet::spines {} {
    variable spine
    variable track
    variable narrow
    foreach net [array names spine] {
        set width [expr {$net in $narrow ? 0.3 : 0.6}]
        set ys {}
        foreach tap $spine($net) {
            lappend ys [lindex $tap 0]
        }
        vwire metal3 $track($net) [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] $width
        foreach tap $spine($net) {
            via [lindex $tap 1] $track($net) [lindex $tap 0]
        }
    }
}

# Run the spines of matched nets over one span, so that they carry the same wire load.
proc bpnet::match {args} {
    variable spine
    set ends {}
    foreach net $args {
        foreach tap $spine($net) {
            lappend ends [lindex $tap 0]
        }
    }
    foreach net $args {
        reach $net [tcl::mathfunc::min {*}$ends] none
        reach $net [tcl::mathfunc::max {*}$ends] none
    }
}

# met2 feed to a spine
proc bpnet::feed {net y xs} {
    variable track
    set xs [concat $xs $track($net)]
    hwire metal2 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 0.3
    reach $net $y
}

# DEVICES

# Offsets as the kit's generator draws them. A single finger sits 0.44 um between
# contacts, a row of fingers 0.48 um.
proc bpnet::geometry {type w l nf} {
    if {$nf == 1} {
        set pitch 0.44
    } elseif {$l < 0.25} {
        set pitch 0.48
    } else {
        set pitch 0.64
    }
    set stripes {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend stripes [expr {($i - $nf / 2.0) * $pitch}]
    }
    set outer [lindex $stripes end]
    set p [string match p* $type]
    dict create stripes $stripes ringx [expr {$outer + 0.57}] \
        ringy [expr {$w / 2.0 + ($p ? 0.83 : 0.785)}] \
        pady [expr {$w / 2.0 + ($p ? 0.32 : 0.275)}] \
        padx [expr {$l < 0.25 ? 0.145 : 0.155}] \
        alternate [expr {$nf > 1 && $l < 0.25}] pitch $pitch
}

# generator device with its ring on the rail
proc bpnet::mos {name type x y s w l nf} {
    set g [geometry $type $w $l $nf]
    set ringx [dict get $g ringx]
    set ringy [dict get $g ringy]
    box [um [expr {$x - $ringx}]] [um [expr {$y - $ringy}]] \
        [um [expr {$x - $ringx}]] [um [expr {$y - $ringy}]]
    if {[string match p* $type]} {
        magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf viagt 100
        set rail [expr {$y + $s * 3.1}]
        set edge [expr {$y + $s * $ringy}]
    } else {
        magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf viagb 100
        set rail [expr {$y - $s * 2.0}]
        set edge [expr {$y - $s * $ringy}]
    }
    if {$s < 0} {
        select cell $name
        upsidedown
        select clear
    }
    rect metal1 [expr {$x - $ringx + 0.025}] $edge [expr {$x + $ringx - 0.025}] $rail
    return $g
}

# Join the gate pads in met1. Where the generator alternates them top and bottom, a
# loop over the guard ring closes the two rows.
proc bpnet::gates {g x y s side} {
    set pady [dict get $g pady]
    set padx [dict get $g padx]
    set ringx [dict get $g ringx]
    set stripes [dict get $g stripes]
    set nf [expr {[llength $stripes] - 1}]
    set loop [expr {$x + ($side eq "west" ? -$ringx : $ringx)}]
    foreach row {1 -1} {
        set xs {}
        for {set i 0} {$i < $nf} {incr i} {
            set top [expr {$i % 2 == 1}]
            if {[dict get $g alternate] && ($top != ($row == 1))} continue
            set gate [expr {$x + ([lindex $stripes $i] + [lindex $stripes [expr {$i + 1}]]) / 2.0}]
            lappend xs [expr {$gate - $padx}] [expr {$gate + $padx}]
        }
        if {[dict get $g alternate]} {
            lappend xs $loop
        }
        set low [tcl::mathfunc::min {*}$xs]
        set high [tcl::mathfunc::max {*}$xs]
        set middle [expr {($low + $high) / 2.0}]
        hwire metal1 [expr {$y + $s * $row * $pady}] \
            [expr {min($low, $middle - 0.2)}] [expr {max($high, $middle + 0.2)}] 0.23
    }
    if {[dict get $g alternate]} {
        vwire metal1 $loop [expr {$y - $pady}] [expr {$y + $pady}] 0.23
    }
    return $loop
}

# via1 on alternate stripes
proc bpnet::stripes {g x y parity} {
    set xs {}
    set i 0
    foreach stripe [dict get $g stripes] {
        if {$parity < 0 || $i % 2 == $parity} {
            via via1 [expr {$x + $stripe}] $y
            lappend xs [expr {$x + $stripe}]
        }
        incr i
    }
    return $xs
}

# source tied to the ring
proc bpnet::tie {g x y index} {
    set stripe [expr {$x + [lindex [dict get $g stripes] $index]}]
    set ringx [dict get $g ringx]
    set ring [expr {$stripe < $x ? $x - $ringx : $x + $ringx}]
    rect li $ring [expr {$y - 0.1}] $stripe [expr {$y + 0.1}]
}

# ROWS

proc bpnet::rails {y s} {
    variable xn
    variable nwell
    set vdd [expr {$y + $s * 3.1}]
    set vss [expr {$y - $s * 2.0}]
    hwire metal1 $vdd 0 [lindex $nwell 1] 0.48
    hwire metal1 $vss 0 [expr {$xn + 2.0}] 0.48
    reach vdd $vdd via12
    reach vss $vss via12
    foreach shield {shield_w1 shield_w2 shield_w3 shield_w4 shield_w5} {
        reach $shield $vss via12
    }
}

# transmission gate
proc bpnet::tg {name y s nf west east gate gateb} {
    variable xn
    variable xp
    variable track
    rails $y $s
    set n [mos N_$name nfet_01v8_lvt $xn $y $s 2 0.15 $nf]
    set p [mos P_$name pfet_01v8_lvt $xp $y $s 4 0.35 $nf]

    set ywest [expr {$y + $s * 0.45}]
    set yeast [expr {$y - $s * 0.45}]
    feed $west $ywest [concat [stripes $n $xn $ywest 0] [stripes $p $xp $ywest 0]]
    feed $east $yeast [concat [stripes $n $xn $yeast 1] [stripes $p $xp $yeast 1]]

    set loop [gates $n $xn $y $s west]
    set ygate [expr {$y + $s * [dict get $n pady]}]
    via via1 $loop $ygate
    feed $gate $ygate $loop

    gates $p $xp $y $s east
    set ygateb [expr {$y + $s * [dict get $p pady]}]
    set xgateb [expr {$xp + [dict get $p ringx] + 0.5}]
    hwire metal1 $ygateb $xp $xgateb 0.23
    via via1 $xgateb $ygateb
    feed $gateb $ygateb $xgateb
}

# An NMOS and a PMOS of one row joined on one gate net, fed from its spine
proc bpnet::gate {n p y s input} {
    variable xn
    variable xp
    variable xmid
    variable track
    gates $n $xn $y $s west
    gates $p $xp $y $s east
    set yn [expr {$y + $s * [dict get $n pady]}]
    set yp [expr {$y + $s * [dict get $p pady]}]
    hwire metal1 $yn $xn $xmid 0.23
    vwire metal1 $xmid [expr {min($yn, $yp) - 0.115}] [expr {max($yn, $yp) + 0.115}] 0.23
    hwire metal1 $yp $xmid [expr {$xp + 0.2}] 0.23
    set yin [expr {$track($input) < $xmid ? $yn : $yp}]
    via via1 $xmid $yin
    feed $input $yin $xmid
}

# inverter
proc bpnet::inverter {name y s wn wp nf input output} {
    variable xn
    variable xp
    rails $y $s
    set n [mos N_$name nfet_01v8 $xn $y $s [expr {$wn / $nf}] 0.15 $nf]
    set p [mos P_$name pfet_01v8 $xp $y $s [expr {$wp / $nf}] 0.15 $nf]

    if {$nf == 1} {
        tie $n $xn $y 0
        tie $p $xp $y 1
        set drains [list [expr {$xn + 0.22}] [expr {$xp - 0.22}]]
    } else {
        foreach index {0 2} {
            tie $n $xn $y $index
            tie $p $xp $y $index
        }
        set drains [list $xn $xp]
    }
    foreach x $drains {
        via via1 $x $y
    }
    feed $output $y $drains

    gate $n $p $y $s $input
}

# One NMOS and one PMOS on a common gate, each terminal on its own net. An NMOS source on vss
# and a PMOS source on vdd are tied to the ring. A drain or source on another net is fed
# from 0.45 um off the row's centre line, clear of the drain feed.
proc bpnet::pair {name y s wn wp input ndrain nsource pdrain} {
    variable xn
    variable xp
    rails $y $s
    set n [mos N_$name nfet_01v8 $xn $y $s $wn 0.15 1]
    set p [mos P_$name pfet_01v8 $xp $y $s $wp 0.15 1]
    tie $p $xp $y 1

    set xnd [expr {$xn + 0.22}]
    set xns [expr {$xn - 0.22}]
    set xpd [expr {$xp - 0.22}]
    set yoff [expr {$y + $s * 0.45}]
    via via1 $xpd $y
    if {$ndrain eq $pdrain} {
        via via1 $xnd $y
        feed $pdrain $y [list $xnd $xpd]
    } else {
        feed $pdrain $y $xpd
        via via1 $xnd $yoff
        feed $ndrain $yoff $xnd
    }
    if {$nsource eq "vss"} {
        tie $n $xn $y 0
    } else {
        via via1 $xns $yoff
        feed $nsource $yoff $xns
    }

    gate $n $p $y $s $input
}

# Window select: int AND the select input, a NAND2 and an inverter in three rows from y down.
# Both windows' selects are this one drawing at two heights, never flipped, so that int's
# closing edge meets the same gate in both.
proc bpnet::selector {index y select} {
    variable pitch
    set phase int$index
    pair ${phase}_a $y 1 2 2 int ${phase}_gb ${phase}_s ${phase}_gb
    pair ${phase}_s [expr {$y - $pitch}] 1 2 2 $select ${phase}_s vss ${phase}_gb
    inverter ${phase}_b [expr {$y - 2 * $pitch}] 1 0.5 1 1 ${phase}_gb ${phase}_g
}

# phase driver
proc bpnet::driver {phase y s wn wp nf} {
    variable pitch
    inverter ${phase}_a $y $s $wn $wp $nf $phase ${phase}_gb
    inverter ${phase}_b [expr {$y - $s * $pitch}] $s [expr {$wn / 2.0}] [expr {$wp / 2.0}] 1 \
        ${phase}_gb ${phase}_g
}

# One window's switches, drawn above the axis for int0 and mirrored below it for int1.
proc bpnet::window {index axis s plus minus} {
    variable pitch
    set phase int$index
    tg i${index}p [expr {$axis + $s * 2 * $pitch}] $s 2 outp $plus ${phase}_g ${phase}_gb
    tg i${index}m [expr {$axis + $s * $pitch}] $s 2 outm $minus ${phase}_g ${phase}_gb
}

# SWITCH COLUMN

proc bpnet::column {} {
    variable top
    variable pitch
    variable axis
    variable bottom
    variable nwell

    driver inh [expr {$top - 4.8}] 1 1 2 1
    selector 0 [expr {$axis + 5 * $pitch}] hselb
    window 0 $axis 1 c0p c0m
    tg ih $axis 1 2 outp outm inh_g inh_gb
    window 1 $axis -1 c1p c1m
    selector 1 [expr {$axis - 3 * $pitch}] hsel
    inverter hsel [expr {$axis - 6 * $pitch}] 1 1 2 1 hsel hselb

    # The selects' gate nets run over equal spans: int0's, whose select sits next to its
    # switches, reach on past it.
    reach int0_g [expr {$axis + 5 * $pitch}] none
    reach int1_gb [expr {$axis - 5 * $pitch}] none

    driver cmp [expr {$axis - 7 * $pitch}] 1 2 4 1
    set y [expr {$axis - 8 * $pitch}]
    foreach {name west east} {c1p cinp c1p  c0m cinp c0m  c1m cinm c1m  c0p cinm c0p} {
        set y [expr {$y - $pitch}]
        tg c_$name $y 1 2 $west $east cmp_g cmp_gb
    }

    # The dump driver sits below its switches, so that the plate trunks end at the last one.
    foreach plate {c0p c0m c1p c1m} {
        set y [expr {$y - $pitch}]
        tg d_$plate $y 1 4 vdmp $plate dump_g dump_gb
    }
    set bottom $y
    driver dump [expr {$bottom - $pitch}] 1 4 8 2

    rect nwell [lindex $nwell 0] [expr {$bottom - 2 * $pitch - 3.2}] [lindex $nwell 1] [expr {$top - 1.6}]
}

# CAPACITOR ARRAY

proc bpnet::unit {name x y} {
    box [um [expr {$x - 6.445}]] [um [expr {$y - 5.715}]] [um [expr {$x - 6.445}]] [um [expr {$y - 5.715}]]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 11.03 l 11.03
}

# 4 x 4 units in common centroid inside a ring of dummies. Each unit's top plate drops
# in met4 into the channel below its row, which keeps every bus within the span of the
# plate trunks. The channel holds one bus for each column, the highest for column 0, so
# that a stub only crosses buses that have already ended, and a vss line below each bus,
# all at one spacing. The met3 sheet stays out of the channels: a bus over met3 carries
# more than twice the load of one over the substrate.
proc bpnet::capacitors {} {
    variable track
    set pattern {{c0p c0m c1p c1m} {c1p c1m c0p c0m} {c0m c0p c1m c1p} {c1m c1p c0m c0p}}
    set west 46.9
    set east 130.3
    set row_pitch 30.0
    set gap [expr {($row_pitch - 10.64 - 8 * 0.3) / 9}]
    set step [expr {$gap + 0.3}]

    # row centres, top dummy row first; no channel is needed above row 0
    set rows {}
    for {set row 0} {$row <= 4} {incr row} {
        lappend rows [expr {8.0 + (4 - $row) * $row_pitch}]
    }
    set rows [linsert $rows 0 [expr {[lindex $rows 0] + 14.0}]]

    # The eastern trunks have longer switch feeds and shorter buses. A bus costs more
    # than a feed, so each bus reaches back west by 0.2 of its trunk's offset from c0p,
    # and the four plates carry one wire load.
    set extension 0.2
    for {set row -1} {$row <= 4} {incr row} {
        for {set column -1} {$column <= 4} {incr column} {
            set x [expr {53.9 + ($column + 1) * 13.89}]
            set y [lindex $rows [expr {$row + 1}]]
            if {$row < 0 || $row > 3 || $column < 0 || $column > 3} {
                unit C_dummy_${row}_$column $x $y
                rect metal4 [expr {$x + 4.4}] [expr {$y - 5.3}] [expr {$x + 6.1}] [expr {$y + 5.3}]
                continue
            }
            set net [lindex $pattern $row $column]
            unit C_${net}_${row}_$column $x $y
            set stub [expr {$x - 5.65}]
            set bus [expr {$y - 5.32 - $gap - 0.15 - 2 * $column * $step}]
            vwire metal4 $stub [expr {$y - 5.0}] [expr {$bus - 0.15}] 0.8
            hwire metal4 $bus [expr {$track($net) - 0.3 - $extension * ($track($net) - $track(c0p))}] \
                [expr {$stub + 0.4}] 0.3
            reach $net $bus via3

            # vss line, tied to the sheet at its west edge
            hwire metal4 [expr {$bus - $step}] $track(shield_e1) [expr {$stub + 0.4}] 0.3
            via via3 [expr {$west + 0.5}] [expr {$bus - $step}]
        }
    }

    # bottom plates on vss: a band under each row, joined along the west edge
    for {set row -1} {$row <= 4} {incr row} {
        set y [lindex $rows [expr {$row + 1}]]
        rect metal3 $west [expr {$y - 5.715}] $east [expr {$y + 5.715}]
    }
    rect metal3 $west 0.3 [expr {$west + 1.0}] [expr {[lindex $rows 0] + 5.715}]
    rect metal3 $west 0.3 $east 2.3
    hwire metal1 0.8 0 $east 1.0
    for {set column -1} {$column <= 4} {incr column} {
        via via12 [expr {53.9 + ($column + 1) * 13.89}] 0.8
    }
}

# SPINES AND PINS

proc bpnet::pins {} {
    variable top
    variable pitch
    variable axis
    variable bottom
    variable track

    foreach shield {shield_w1 shield_w2 shield_w3 shield_w4 shield_w5 vss} {
        reach $shield 0.8 via12
    }
    foreach shield {shield_e1 shield_e2 shield_e3 shield_e4} {
        reach $shield 0.8 via12
        reach $shield [expr {$axis + 14.0}] none
    }
    foreach phase {int hsel inh cmp dump} {
        reach $phase [expr {$top - 0.3}]
    }
    foreach cin {cinp cinm} {
        reach $cin 0.3
    }
    set yvdmp [expr {$bottom + 3 * $pitch + 0.45}]
    feed outp [expr {$axis + 1.4}] 0
    feed outm [expr {$axis - 1.4}] 0
    feed vdmp $yvdmp 0

    match c0p c0m c1p c1m
    match outp outm
    match cinp cinm
    spines

    set pins [list vdd metal1 0.3 [expr {$top - 1.7}] vss metal1 0.3 0.8 \
        outp metal2 0.3 [expr {$axis + 1.4}] outm metal2 0.3 [expr {$axis - 1.4}] \
        vdmp metal2 0.3 $yvdmp]
    foreach pin {cinp cinm} {
        lappend pins $pin metal2 $track($pin) 0.3
    }
    foreach pin {int hsel inh cmp dump} {
        lappend pins $pin metal2 $track($pin) [expr {$top - 0.3}]
    }
    foreach {pin layer x y} $pins {
        rect $layer [expr {$x - 0.3}] [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
        label $pin c $layer
        port make
        set ::bpnet::PIN($pin) [list $x $y]
    }
    select clear
}

# DRAWING

load bpnet
array unset bpnet::spine
set bpnet::axis [expr {$bpnet::top - 4.8 - 7 * $bpnet::pitch}]
bpnet::column
bpnet::capacitors
bpnet::pins
