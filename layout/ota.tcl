namespace eval ota {
    variable W  92.0        ;# cell width
    variable XC 46.0        ;# symmetry axis
    variable TP 0.7         ;# track pitch
    variable T              ;# T(row,net) = {y xmin xmax width}
    variable D              ;# generated device definitions
    variable COLS {}        ;# met3 links drawn (for a collision check)
    variable Y              ;# Y(row) = the row's centre
    variable TOP            ;# the top of the rows stacked so far
    variable RB 1.8         ;# the right band's shift, for the switch fingers of N0, N1
}

# ---------------------------------------------------------------- drawing helpers
proc ota::u {v} { return [format %.3fum $v] }
proc ota::r {layer x1 y1 x2 y2} {
    box [u [expr {min($x1,$x2)}]] [u [expr {min($y1,$y2)}]] [u [expr {max($x1,$x2)}]] [u [expr {max($y1,$y2)}]]
    paint $layer
}
# via1 (met1-met2) and via2 (met2-met3) with their pads, centred at x y
# (met1 pads long along the vertical stubs, met2 pads long along the horizontal tracks)
proc ota::v1 {x y} {
    r metal1 [expr {$x-.13}] [expr {$y-.16}] [expr {$x+.13}] [expr {$y+.16}]
    r metal2 [expr {$x-.16}] [expr {$y-.13}] [expr {$x+.16}] [expr {$y+.13}]
    r via1   [expr {$x-.13}] [expr {$y-.13}] [expr {$x+.13}] [expr {$y+.13}]
}
proc ota::v2 {x y} {
    r metal2 [expr {$x-.185}] [expr {$y-.14}] [expr {$x+.185}] [expr {$y+.14}]
    r metal3 [expr {$x-.2}] [expr {$y-.19}] [expr {$x+.2}] [expr {$y+.19}]
    r via2   [expr {$x-.14}] [expr {$y-.14}] [expr {$x+.14}] [expr {$y+.14}]
}

# ---------------------------------------------------------------- tracks (met2) and links (met3)
proc ota::track {row net y {wd 0.3}} { variable T; set T($row,$net) [list $y 1e9 -1e9 $wd] }
# widen track row/net to reach x; return its y
proc ota::reach {row net x} {
    variable T
    lassign $T($row,$net) y a b wd
    set T($row,$net) [list $y [expr {min($a,$x)}] [expr {max($b,$x)}] $wd]
    return $y
}
# met1 stub from (x,y0) to the track, via1 onto it
proc ota::stub {row net x y0} {
    set y [reach $row $net $x]
    r metal1 [expr {$x-.115}] $y0 [expr {$x+.115}] $y
    v1 $x $y
}
# a terminal pad (met1) that is its own one-point track: via1 on it
proc ota::pad {row net x y} { track $row $net $y; reach $row $net $x; v1 $x $y }
# vertical met3 link of net at x through the tracks of the given rows
proc ota::link {net x rows} {
    variable COLS
    set ys {}
    foreach row $rows { set y [reach $row $net $x]; v2 $x $y; lappend ys $y }
    set y1 [tcl::mathfunc::min {*}$ys]; set y2 [tcl::mathfunc::max {*}$ys]
    r metal3 [expr {$x-.2}] [expr {$y1-.19}] [expr {$x+.2}] [expr {$y2+.19}]
    lappend COLS [list $net $x $y1 $y2]
}
# the rail track of a row to the edge straps (sides: l, r or lr)
proc ota::strap {row net sides} {
    variable W
    if {$net eq "vss"} {set o 0.6} else {set o 1.6}
    foreach s [split $sides ""] {
        set x [expr {$s eq "l" ? $o : $W-$o}]
        v2 $x [reach $row $net $x]
    }
}
proc ota::draw_tracks {} {
    variable T
    foreach k [array names T] {
        lassign $T($k) y a b wd
        if {$b > $a} { r metal2 $a [expr {$y-$wd/2}] $b [expr {$y+$wd/2}] }
    }
}
# a met2 pin: extend the track to the cell edge (side l or r) and label it there
proc ota::pin {row net side} {
    variable W
    set x [expr {$side eq "l" ? 0.0 : $W}]
    set y [reach $row $net $x]
    if {$side eq "l"} {set x2 0.4} else {set x2 [expr {$W-0.4}]}
    r metal2 $x [expr {$y-.15}] $x2 [expr {$y+.15}]
    label $net c metal2
    port make
    variable PIN
    set PIN($net) [list $x $y]
}

# ---------------------------------------------------------------- devices
# one finger of a kit generator, centred at x y; dir +1: gate contact below, -1: above
proc ota::fet {dev w l x y dir {nf 1} {li 0}} {
    variable D
    set key $dev/$w/$l/$dir/$nf/$li
    if {![info exists D($key)]} {
        box 0 0 0 0
        if {$dir > 0} {set tc 0; set bc 1} else {set tc 1; set bc 0}
        set v [expr {$li ? 0 : 100}]
        magic::gencell sky130::$dev ota_tmp w $w l $l nf $nf guard 0 topc $tc botc $bc \
            viasrc $v viadrn $v
        set D($key) [instance list celldef ota_tmp]
        delete
    }
    # the generator centres the cell's bounding box, not the device: the channel's centre
    # sits 0.155 (nfet) or 0.18 (pfet) um from the origin, away from the gate contact
    set off [expr {$dir * ([string match *pfet* $dev] ? 0.18 : 0.155)}]
    getcell $D($key) child 0 0 parent [u $x] [u [expr {$y - $off}]]
}
# a substrate (p) or n-well (n) tap, a column of height h centred at x y, met1 on top
proc ota::tap {kind x y h} {
    set y1 [expr {$y-$h/2.0}]; set y2 [expr {$y+$h/2.0}]
    r ${kind}subdiff     [expr {$x-.25}] $y1 [expr {$x+.25}] $y2
    r ${kind}subdiffcont [expr {$x-.085}] [expr {$y1+.2}] [expr {$x+.085}] [expr {$y2-.2}]
    r locali [expr {$x-.085}] [expr {$y1+.12}] [expr {$x+.085}] [expr {$y1+.2}]
    r locali [expr {$x-.085}] [expr {$y2-.2}] [expr {$x+.085}] [expr {$y2-.12}]
    r viali  [expr {$x-.085}] [expr {$y1+.2}] [expr {$x+.085}] [expr {$y2-.2}]
    r metal1 [expr {$x-.115}] [expr {$y1+.14}] [expr {$x+.115}] [expr {$y2-.14}]
}
# A row of devices.  pat: tokens left to right (t tap, d dummy finger, . gap, other letters
# looked up in map as {left-diff right-diff gate} for one finger, or {source drain gate 2} for a
# two-finger unit with its drain in the middle; a 5th and 6th element give the token its own
# w and l, w not over the row's, and a 7th its own device).  Token ia sits at x xa; one-finger
# tokens take pitch p (or l + 0.9 if more), two-finger units p + l + 0.29.  dir +1: source/drain tracks above the row and gate
# tracks below, -1 the other way; sd, g: the nets of those tracks, nearest the row first (gate
# tracks are row NAMEg); rail: vss or vdd (dummies and taps).  A tap strip runs along the row
# on its source/drain side, tied to the taps at the row's ends.  sd "-" leaves a track empty.
# opt: track widths by net; li 1 for source/drain strips in li alone (met1 only in the stubs:
# less coupling between them); sdrow CH to use the tracks of channel CH (see chan) instead.
proc ota::row {name dev w l anchor p yc dir pat map sd g rail {opt {}}} {
    variable TP
    set h [expr {$w/2.0}]
    set k 0
    if {[dict exists $opt sdrow]} {
        set sr [dict get $opt sdrow]
    } else {
        set sr $name
        foreach n $sd {
            set wd [expr {[dict exists $opt $n] ? [dict get $opt $n] : 0.3}]
            if {$n ne "-"} { track $name $n [expr {$yc + $dir*($h + 0.8 + $k*$TP)}] $wd }
            incr k
        }
    }
    set k 0
    foreach n $g { track ${name}g $n [expr {$yc - $dir*($h + 1.0 + $k*$TP)}]; incr k }
    # token specs and widths
    set specs {}; set ws {}
    foreach t $pat {
        if {$t eq "t" || $t eq "."} {
            set f $t
        } elseif {$t eq "d"} {
            set f [list $rail $rail d 1]
        } else {
            set f [dict get $map $t]
            if {[llength $f] < 4} {lappend f 1}
        }
        if {[llength $f] >= 4 && [llength $f] < 6} { lappend f $w $l }
        lappend specs $f
        if {[llength $f] < 6} {
            lappend ws $p
        } else {
            set li_ [lindex $f 5]
            lappend ws [expr {[lindex $f 3] == 2 ? $p + $li_ + 0.29 : max($p, $li_ + 0.9)}]
        }
    }
    lassign $anchor xa ia
    set x $xa
    for {set i $ia} {$i > 0} {incr i -1} { set x [expr {$x - ([lindex $ws $i] + [lindex $ws $i-1])/2.0}] }
    set li [expr {[dict exists $opt li] ? [dict get $opt li] : 0}]
    set hr $h
    set kind [expr {[string match *pfet* $dev] ? "n" : "p"}]
    set xs {}
    foreach f $specs wi $ws {
        lappend xs $x
        if {$f eq "t"} {
            if {$w < 1.0} {
                # a small row's tap reaches the tap strip
                tap $kind $x [expr {$yc + $dir*0.15}] [expr {$w + 0.3}]
            } else {
                tap $kind $x $yc $w
            }
            stub $sr $rail $x [expr {$yc + $dir*($hr - 0.2)}]
        } elseif {$f ne "."} {
            lassign $f ln rn gn nf wf lf dv
            if {$dv eq ""} {set dv $dev}
            set h  [expr {$wf/2.0}]
            set dx [expr {$lf/2.0 + 0.145}]           ;# one finger: S/D strip from its centre
            set d2 [expr {$lf + 0.29}]                ;# two fingers: outer strips from the centre
            set ys [expr {$yc + $dir*($h - ($li ? 0.4 : 0.2))}]   ;# stub start, in the S/D strip
            set yg [expr {$yc - $dir*($h + 0.25)}]    ;# stub start, on the gate contact
            fet $dv $wf $lf $x $yc $dir $nf $li
            if {$nf == 2} {
                set sx [list [expr {$x-$d2}] $ln $x $rn [expr {$x+$d2}] $ln]
                set gx [list [expr {$x-$dx}] [expr {$x+$dx}]]
            } else {
                set sx [list [expr {$x-$dx}] $ln [expr {$x+$dx}] $rn]
                set gx [list $x]
            }
            foreach {xx n} $sx {
                if {$li} {
                    set ym [expr {$yc + $dir*($h - 0.2)}]
                    r viali [expr {$xx-.085}] [expr {$ym-.085}] [expr {$xx+.085}] [expr {$ym+.085}]
                }
                stub $sr $n $xx $ys
            }
            if {$gn eq "d"} {
                # dummy: gate contact tied to the left strip
                r metal1 [expr {$x-$dx-.115}] [expr {$yc-$dir*($h-.35)}] [expr {$x+min(.1,$dx-.255)}] [expr {$yc-$dir*($h+.39)}]
                if {$li} {
                    set ym [expr {$yc - $dir*($h - 0.2)}]
                    r viali [expr {$x-$dx-.085}] [expr {$ym-.085}] [expr {$x-$dx+.085}] [expr {$ym+.085}]
                }
            } else {
                foreach xg $gx { stub ${name}g $gn $xg $yg }
            }
        }
        set wn [lindex $ws [llength $xs]]
        if {$wn ne ""} { set x [expr {$x + ($wi + $wn)/2.0}] }
    }
    # tap strip along the source/drain side (latch-up: every diffusion within 15 um of a tap)
    set x1 [lindex $xs 0]; set x2 [lindex $xs end]
    set ya [expr {$yc + $dir*($hr+0.3)}]; set yb [expr {$yc + $dir*($hr+0.71)}]; set ym [expr {($ya+$yb)/2}]
    r ${kind}subdiff [expr {$x1-.3}] $ya [expr {$x2+.3}] $yb
    r ${kind}subdiffcont [expr {$x1-.1}] [expr {$ym-.085}] [expr {$x2+.1}] [expr {$ym+.085}]
    r locali [expr {$x1-.18}] [expr {$ym-.085}] [expr {$x1-.1}] [expr {$ym+.085}]
    r locali [expr {$x2+.1}] [expr {$ym-.085}] [expr {$x2+.18}] [expr {$ym+.085}]
    foreach f $specs xt $xs {
        if {$f eq "t"} { r viali [expr {$xt-.085}] [expr {$ym-.085}] [expr {$xt+.085}] [expr {$ym+.085}] }
    }
}
# a channel of shared tracks, nets from y0 upwards at the track pitch ("-" empty)
proc ota::chan {name y0 nets {opt {}}} {
    variable TP
    set k 0
    foreach n $nets {
        set wd [expr {[dict exists $opt $n] ? [dict get $opt $n] : 0.3}]
        if {$n ne "-"} { track $name $n [expr {$y0 + $k*$TP}] $wd }
        incr k
    }
}
# stacking rows: the centre of a row of width w with nsd/ng tracks placed above ytop, and
# its top; (nsd 0: its tracks are in a channel elsewhere)
proc ota::stack {ytop w dir nsd ng} {
    variable TP
    set h [expr {$w/2.0}]
    set esd [expr {$nsd > 0 ? $h + 0.8 + ($nsd-1)*$TP + 0.3 : $h + 1.0}]
    set eg  [expr {$h + 1.0 + ($ng-1)*$TP + 0.3}]
    if {$dir > 0} {set lo $eg; set hi $esd} else {set lo $esd; set hi $eg}
    set yc [expr {$ytop + 0.4 + $lo}]
    return [list $yc [expr {$yc + $hi}]]
}
# the right half of a row: the left half reversed, A<->B (and C<->D) swapped
proc ota::mirror {left} { return [lreverse [string map {A b B a C d D c} $left]] }
proc ota::up {s} { return [string toupper $s] }
# Folding-source rows: XP1/XP2 (A/B, nP fingers each) with the CMFB share XPS1/XPS2 (C/D, nS
# each) in two rows, the second the first with A<->B and C<->D.  Each row is its left half,
# a centre finger if a count is odd, and the left half mirrored with A<->B, C<->D, so every
# device's centroid is on the axis (half a pitch / n off if its count is odd).
# Returns {row1 row2 left-half-length centre-length}.
proc ota::fold {nP nS} {
    set ab [expr {$nP/2}]; set cd [expr {$nS/2}]; set n [expr {$ab+$cd}]
    set cpos {}
    for {set k 0} {$k < $cd} {incr k} { lappend cpos [expr {int(($k+0.5)*$n/double($cd))}] }
    set left {}; set i 0; set j 0
    for {set q 0} {$q < $n} {incr q} {
        if {$q in $cpos} {
            lappend left [lindex {C D} [expr {$j%2}]]; incr j
        } else {
            lappend left [lindex {A B B A} [expr {$i%4}]]; incr i
        }
    }
    set c {}
    if {$nP % 2} {lappend c A}
    if {$nS % 2} {lappend c C}
    set r1 [concat $left $c [up [mirror $left]]]
    return [list $r1 [up [string map {A b B a C d D c} $r1]] [llength $left] [llength $c]]
}
# poly resistor of nx strips (l each, w 0.35) in series, centred at x y: strips joined
# alternately at top and bottom; returns {x1 y1 x2 y2} of its two end pads
proc ota::res {l nx x y} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 ota_tmp w 0.35 l $l nx $nx guard 0
    set d [instance list celldef ota_tmp]
    delete
    getcell $d child 0 0 parent [u $x] [u $y]
    set pt 0.83
    set yp [expr {$l/2.0 + 1.0}]
    for {set i 0} {$i < $nx-1} {incr i} {
        set xa [expr {$x + ($i-($nx-1)/2.0)*$pt}]
        set s [expr {$i % 2 ? -1 : 1}]
        r metal1 [expr {$xa-.125}] [expr {$y+$s*($yp-.25)}] [expr {$xa+$pt+.125}] [expr {$y+$s*($yp+.25)}]
    }
    set xa [expr {$x - ($nx-1)/2.0*$pt}]
    set xb [expr {$x + ($nx-1)/2.0*$pt}]
    set yb [expr {$nx % 2 ? $y+$yp : $y-$yp}]
    return [list $xa [expr {$y-$yp}] $xb $yb]
}

# Block of small devices (the CMFB): rows side by side from x, every device's fingers in a
# row of its kind (dev), each row's tracks joined by met3 to the bus BUS above all rows.
# devs: {drain gate source nf W L} per device, a 7th element for a device of another kind.
# Returns the x after the row.  yb: the row's bottom if not the block's; dummies 0: none (a MOS
# capacitor); order: the devices' indices finger by finger, if not each device's nf in turn.
# The dummies take the shortest L of the row's own kind.
proc ota::brow {name dev x devs {yb ""} {dummies 1} {order {}}} {
    variable BY; variable BROWS
    if {$yb eq ""} {set yb $BY}
    set rail [expr {[string match *pfet* $dev] ? "vdd" : "vss"}]
    set dm [expr {$dummies ? "d" : ""}]
    set pat [concat t $dm]; set map {}; set sd {}; set g {}; set wm 0; set lm 0; set ln 99; set i 0
    set letters {}
    foreach dv $devs {
        lassign $dv dn gn sn nf w l own
        set L [lindex {A B C E F G H I J K M N O P Q R S U V W X Y Z} $i]; incr i
        set wf [expr {$w/double($nf)}]
        set f [list $sn $dn $gn 1 $wf $l]
        if {$own ne ""} {lappend f $own}
        dict set map $L $f
        lappend letters $L
        if {$order eq ""} { for {set k 0} {$k < $nf} {incr k} { lappend pat $L } }
        foreach n [list $sn $dn] { if {$n ni $sd} {lappend sd $n} }
        if {$gn ni $g} {lappend g $gn}
        set wm [expr {max($wm,$wf)}]; set lm [expr {max($lm,$l)}]
        if {$own eq ""} { set ln [expr {min($ln,$l)}] }
    }
    foreach k $order { lappend pat [lindex $letters $k] }
    if {$rail ni $sd} {lappend sd $rail}
    # room for one met3 link a track, 0.8 apart, over the row (gaps added at its end)
    set ncol [expr {[llength $sd] + [llength $g]}]
    set wid [expr {2*1.4 + ($dummies ? 2*max(1.4, $ln+0.9) : 0)}]
    foreach t [lrange $pat [llength [concat t $dm]] end] { set wid [expr {$wid + max(1.4, [lindex [dict get $map $t] 5]+0.9)}] }
    while {$wid - 1.4 < 0.8*$ncol + 0.6} { lappend pat .; set wid [expr {$wid + 1.4}] }
    lappend pat {*}$dm t
    set wid [expr {$wid - 1.4}]     ;# from the first tap's centre to the last's
    set yc [expr {$yb + $wm/2.0 + 1.0 + ([llength $g]-1)*0.7 + 0.3}]
    row $name $dev $wm $ln [list $x 0] 1.4 $yc 1 $pat $map $sd $g $rail
    if {$rail eq "vdd"} {
        r nwell [expr {$x-1.0}] [expr {$yc-$wm/2.0-0.6}] [expr {$x+$wid+1.0}] [expr {$yc+$wm/2.0+1.2}]
    }
    variable BTOP
    set BTOP [expr {max($BTOP, $yc + $wm/2.0 + 0.8 + ([llength $sd]-1)*0.7)}]
    set k 0
    foreach n $sd { lappend BROWS [list $n [expr {$x+0.5+$k*0.8}] $name]; incr k }
    foreach n $g  { lappend BROWS [list $n [expr {$x+0.5+$k*0.8}] ${name}g]; incr k }
    return [expr {$x + $wid + 3.0}]
}
# The integrator's MIM capacitor (cap_mim_m3_1, W = L = w) with its capm centred at x y, in
# the band under the bus. The top plate leaves by a met4 tab up to a via3 past the capm
# (capm.11: other met3 stays 1.34 um off it), the bottom plate by a met3 tab from its right
# margin; both go up to their tracks of the bus on met3.
proc ota::bmim {top bot w x y} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 ota_tmp w $w l $w bconnect 0
    set d [instance list celldef ota_tmp]
    delete
    # the generator's capm sits 0.73 um left of the cell's centre
    getcell $d child 0 0 parent [u [expr {$x + 0.73}]] [u $y]
    set h [expr {$w/2.0}]
    set yv [expr {$y + $h + 1.6}]
    r metal4 [expr {$x-.3}] [expr {$y+$h-1.0}] [expr {$x+.3}] [expr {$yv+.2}]
    r via3   [expr {$x-.16}] [expr {$yv-.16}] [expr {$x+.16}] [expr {$yv+.16}]
    set yb [reach BUS $top $x]
    v2 $x $yb
    r metal3 [expr {$x-.2}] [expr {$yv-.2}] [expr {$x+.2}] [expr {$yb+.19}]
    set xr [expr {$x + $h + 1.1}]
    set yb [reach BUS $bot $xr]
    v2 $xr $yb
    r metal3 [expr {$xr-.2}] [expr {$y+$h}] [expr {$xr+.2}] [expr {$yb+.19}]
}
# the bus above the block's rows, and the links of the rows' tracks to it
proc ota::bus {nets} {
    variable BROWS; variable T; variable TOP; variable BTOP
    set ytop $BTOP
    foreach b $BROWS { set ytop [expr {max($ytop, [lindex $T([lindex $b 2],[lindex $b 0]) 0])}] }
    chan BUS [expr {$ytop + 1.0}] $nets
    foreach b $BROWS { lassign $b n x row; if {$n in $nets} { link $n $x [list $row BUS] } }
    set TOP [expr {$ytop + 1.0 + ([llength $nets]-1)*0.7 + 0.3}]
}

# a 40 fF lead (cap_mim_m3_1, W = L = 4.32) between the columns xt (top plate) and xb (bottom
# plate) at y, both columns taken down from the net's track in row CT
proc ota::lead {top bot xt xb y} {
    variable T
    set mid [expr {($xt + $xb)/2.0}]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 ota_tmp w 4.32 l 4.32 bconnect 0
    set d [instance list celldef ota_tmp]
    delete
    # the generator's capm sits 0.73 um left of the cell's centre
    getcell $d child 0 0 parent [u [expr {$mid + 0.73}]] [u $y]
    r metal3 [expr {$mid + 3.0}] [expr {$y-.3}] [expr {$xb+.2}] [expr {$y+.3}]
    r metal4 [expr {$xt-.3}] [expr {$y-.3}] [expr {$mid-1.9}] [expr {$y+.3}]
    r via3   [expr {$xt-.16}] [expr {$y-.16}] [expr {$xt+.16}] [expr {$y+.16}]
    foreach net [list $top $bot] x [list $xt $xb] {
        r metal3 [expr {$x-.2}] [expr {$y-.3}] [expr {$x+.2}] [lindex $T(CT,$net) 0]
    }
}

# The sleep driver (cells/ota.spice) in the right band above the bus: NMOS row DN and PMOS row
# DP on one gate channel, each column one stage (XDN1/XDP1 a, ... the NAND's XDN8 i and XDN7
# h), and the share's hold gate XHSN/XHSP (k). pwr goes up to the top edge on met3.
proc ota::driver {} {
    variable XC; variable W; variable T; variable TOPBUS
    set N sky130_fd_pr__nfet_01v8; set P sky130_fd_pr__pfet_01v8
    set NL sky130_fd_pr__nfet_01v8_lvt; set PL sky130_fd_pr__pfet_01v8_lvt
    set mn [list a {vss sleep pwr 1 0.5 0.15} b {vss awake sleep 1 1 0.15} \
        c {vss psw awake 1 1 0.15} e {vss nswb awake 1 0.5 0.15} f {vss nsw nswb 1 1.5 0.15} \
        g {vss park nsw 1 0.5 0.15} i {vss hx nsw 1 0.42 2} h {hx holdb pwr 1 1 0.15} \
        j {vss hold holdb 1 2 0.15} k [list cm csh hold 1 2 0.15 $NL]]
    set mp [list a {vdd sleep pwr 1 1 0.15} b {vdd awake sleep 1 2 0.15} \
        c {vdd psw awake 1 2 0.15} e {vdd nswb awake 1 1 0.15} f {vdd nsw nswb 1 3 0.15} \
        g {vdd park nsw 1 1 0.15} i {vdd holdb nsw 1 1 2} h {vdd holdb pwr 1 3 0.15} \
        j {vdd hold holdb 1 2 0.15} k [list cm csh holdb 1 2 0.35 $PL]]
    set gn  {pwr sleep awake nswb nsw hold holdb}
    set sdn {vss sleep awake psw nswb nsw park hx holdb hold cm csh}
    set sdp {vdd sleep awake psw nswb nsw park holdb hold cm csh}
    set x0 [expr {$W - 37.5}]                     ;# so that awake's link clears QP's east end
    set xe [expr {$x0 + 13*1.4 + 2.9}]            ;# the last tap: XDN8's long finger takes 2.9
    set ydn [expr {$TOPBUS + 1.3 + ([llength $sdn]-1)*0.7 + 0.8 + 1.0}]
    row DN $N 2 0.15 [list $x0 0] 1.4 $ydn -1 {t d a b c . e f g i h j k d t} $mn $sdn $gn vss
    set ydp [expr {$ydn + 1.0 + 1.5 + 2.0 + ([llength $gn]-1)*0.7}]
    row DP $P 3 0.15 [list $x0 0] 1.4 $ydp 1 {t d a b c c e f g i h j k d t} $mp $sdp \
        [lreverse $gn] vdd
    r nwell [expr {$x0-0.6}] [expr {$ydp-1.5-0.6}] [expr {$xe+1.0}] [expr {$ydp+1.5+1.2}]
    strap DN vss r
    strap DP vdd r
    set x [expr {$xe + 1.2}]
    foreach {net rows} {sleep {DN DP DNg} nswb {DN DP DNg} awake {QPg DN DP DNg BUS} \
                        nsw {DN DP DNg BUS} hold {DN DP DNg BUS} holdb {DN DP DNg BUS}} {
        link $net $x $rows
        set x [expr {$x + 0.8}]
    }
    # csh beside its diode's line, with a vdd line between it and the phases: on the next
    # track a phase line coupled 12 fF into csh, and through it into pbg and pbh
    link cm   [expr {$W-6.0}] {BUS DN DP}
    link csh  [expr {$W-6.8}] {DN DP PF1g PF2g}
    link vdd  [expr {$W-7.6}] {BUS DP PS PF1 PF2}
    link psw  [expr {$W-8.4}] {QPg DN DP BUS PSg}
    link park [expr {$W-10.0}] {DN DP BUS N4ag}
}

# The reset logic (cells/ota.spice): the NAND XRN1/XRN2, XRP1/XRP2 of pwr and dump (m, n)
# and the inverter XRN3/XRP3 (o), an NMOS row LN and a PMOS row LP on one gate channel in the
# corner right of QP, under the bus. dump comes in at the east edge on its gate track, and rst
# leaves on a line of its own along the foot of the cell, 0.7 um under QP's gate tracks, to the
# boost switches at the east end of QN (xq), so that neither passes a held or a sensitive net.
proc ota::reset {xq} {
    variable W; variable BY
    set N sky130_fd_pr__nfet_01v8; set P sky130_fd_pr__pfet_01v8
    set x0 [expr {$W - 7.6}]
    set yn [expr {$BY + 0.3 + 0.25 + 0.8 + 3*0.7}]    ;# LN's farthest track level with QP's lowest
    row LN $N 0.5 0.15 [list $x0 0] 1.4 $yn -1 {t m n o t} \
        {m {vss rsx dump} n {rsx rstb pwr} o {vss rst rstb}} {vss rsx rstb rst} {pwr dump rstb} vss
    set yp [expr {$yn + 0.25 + 0.5 + 2.0 + 2*0.7}]
    row LP $P 1 0.15 [list $x0 0] 1.4 $yp 1 {t m n o t} \
        {m {vdd rstb dump 1 0.5 0.15} n {rstb vdd pwr 1 0.5 0.15} o {vdd rst rstb}} \
        {vdd rstb rst} {rstb dump pwr} vdd
    r nwell [expr {$x0-0.6}] [expr {$yp-0.5-0.6}] [expr {$x0+5.6+1.0}] [expr {$yp+0.5+1.2}]
    strap LN vss r
    strap LP vdd r
    # The foot line is met2 alone, because a met1 stub down to it would touch the vss rail.
    track RST rst [expr {$BY - 0.4}]
    link rst  $x0 {RST LN LP}
    link rstb [expr {$x0+0.8}] {LN LNg LP}
    # rst steps up to QN's gate track between QN and QP
    set y1 [reach RST rst $xq]
    set y2 [reach QNg rst $xq]
    r metal2 [expr {$xq-.15}] [expr {$y1-.15}] [expr {$xq+.15}] [expr {$y2+.15}]
}

# ================================================================ the cell
# everything below runs in a proc, so that no global variable of the caller is touched
proc ::ota_draw {} {
    # ================================================================ start
    if {[lsearch [cellname list allcells] ota] < 0} { cellname create ota }
    load ota
    drc off
    box 0 0 0 0
    set N  sky130_fd_pr__nfet_01v8
    set NL sky130_fd_pr__nfet_01v8_lvt
    set P  sky130_fd_pr__pfet_01v8
    set PL sky130_fd_pr__pfet_01v8_lvt

    # device counts and finger sizes (cells/ota.spice)
    set nXP  25          ;# XP1, XP2 fingers (W = 6.5 each, L = 1)
    set nXPS 12          ;# XPS1, XPS2 fingers (the CMFB share)
    set wNB  8           ;# XNC finger width (W/nf), L = 2
    set wCT  8           ;# XTA*, XTB* finger width, L = 2
    set wCS  5           ;# XSA*, XSB* finger width (2 fingers each)
    set lCS  0.5
    lassign [ota::fold $nXP $nXPS] PF1pat PF2pat nL nC
    set ntok [expr {[llength $PF1pat] + 5}]
    set ota::W  [expr {max(92.0, ($ntok-1)*1.9 + 9.0)}]
    set ota::XC [expr {$ota::W/2.0}]
    set XC $ota::XC
    set W  $ota::W

    # interdigitation patterns, outer finger first; A is the p half of a pair, B the m half
    set L9  {A B B A A B B A A}            ;# 9 + 9, ABBA: the right half is mirror(L9)
    set X9  {A B A B A B A B A}            ;# odd pairs (nf = 9): two rows, X9 over Y9, cross-coupled
    set Y9  {B A B A B A B A B}

    # ================================================================ CMFB (one group)
    # The share XPS1/XPS2 are C/D in the folding-source rows. The sense pairs XSA*/XSB* and
    # the DDA's input pairs XIA*/XIB* share row CS near the outputs, with the sense resistors
    # XRCA/XRCB and tails XTA*/XTB* (row CT) in the right band (ota::cmfb). The rest is a
    # block of small rows at the bottom of the cell on a bus of its own, with the integrator's
    # capacitor over the right half of QN and the control pair in a row above the bus (QL).
    # Net cm is the schematic's cms; senp/senm are outp/outm (subckt ota).
    set cmfb_pf_share {C {vdd q1 csh} D {vdd q2 csh}}
    # the rows under the bus: {drain gate source nf W L} a device, one row a kind, and the
    # fingers' order. The devices' order sets their tracks' order: ix and iy, the DDA's load
    # nodes, lie side by side with like neighbours and away from the phase nets. In QN the
    # boost tails XBTA/XBTB, two half-width fingers each, stand on either side of XTIA/XTIB,
    # mirrored about XKX XKY, and their switches XBSA/XBSB stand at the east end, where rst
    # comes in along the bottom of the cell. bta and btb, which step at each reset, lie next
    # to vss and away from nd and i2d, because beside nd btb coupled 1.4 fF into it.
    set cmfb_block {
        QN sky130_fd_pr__nfet_01v8 {
            {bta ib_cmfb vss 2 0.84 4} {btb ib_cmfb vss 2 0.84 4}
            {sia ib_cmfb vss 1 0.84 4} {ix  ib_cmfb vss 1 0.84 4}
            {iy  ib_cmfb vss 1 0.84 4} {sib ib_cmfb vss 1 0.84 4}
            {nd  nd vss 1 2 8}         {i2d nd vss 1 2 8}
            {sia rst bta 1 0.42 0.15 sky130_fd_pr__nfet_01v8_lvt}
            {sib rst btb 1 0.42 0.15 sky130_fd_pr__nfet_01v8_lvt}
        } {0 2 0 3 4 1 5 1 6 7 8 9}
        QP sky130_fd_pr__pfet_01v8_lvt {
            {cm  pbc ysd 2 13 0.5}
            {ix  ix vdd 1 4 4 sky130_fd_pr__pfet_01v8} {iy  iy vdd 1 4 4 sky130_fd_pr__pfet_01v8}
            {i1d ix vdd 1 4 4 sky130_fd_pr__pfet_01v8} {nd  iy vdd 1 4 4 sky130_fd_pr__pfet_01v8}
            {ysd cm  vdd 2 13 1}
            {xsd cmx vdd 1 6.5 1}   {cmx pbc xsd 1 6.5 0.5}
            {i1d psw ni 1 0.42 0.35} {i1d awake i2d 1 0.42 0.35}
        } {1 3 2 4 5 5 0 0 6 7 8 9}
    }
    set cmfb_mim {ni vdmp 18}                    ;# XCI: top plate, bottom plate, W = L
    # the row above the bus: the tails XTT1/XTT2, the control pair XLT/XLU (ABBA) and the hold
    # switches XIH3/XIH4, then XRT (55 um as 4 x 13.75)
    set cmfb_upper {
        {cm  ni   lta 2 16 0.5} {vdd vdmp ltb 2 16 0.5}
        {ni  nsw  i2d 1 0.42 0.15} {i2d park i1d 1 0.42 0.15}
        {lta nbg  vss 1 2.5 1 sky130_fd_pr__nfet_01v8} {ltb nbg vss 1 2.5 1 sky130_fd_pr__nfet_01v8}
    }
    set cmfb_res {lta ltb 13.75 4}
    # The DDA's nets lie high on the bus, so that their links up to the right band cross few
    # of its tracks. ix and iy run between vss and vcmref, vcmref between iy and vdd.
    set cmfb_bus {pbc cm cmx nd i1d i2d ni vdmp ib_cmfb sia sib vss ix iy vcmref vdd
        psw awake nsw park hold holdb}
    proc ota::cmfb {wCT wCS lCS} {
        variable XC; variable W; variable Y; variable RB
        set N sky130_fd_pr__nfet_01v8; set NL sky130_fd_pr__nfet_01v8_lvt
        # sense pairs (2 fingers each): XSA1 P, XSA2 Q, XSB1 R, XSB2 S; the DDA's input pairs
        # XIA1/XIA2 (E F) and XIB1/XIB2 (G H), one a translated copy of the other; gates
        # above, just below the output tracks of N4b
        set h [expr {$wCS/2.0}]
        set ycs [expr {$Y(N4b) - 4.6 - 0.8 - ($h + 1.0 + 1.4 + 0.3)}]
        set sdcs {vss sa1 sa2 sb1 sb2 cmx cm sia ix iy sib}
        row CS $NL $wCS $lCS [list [expr {$XC+$RB+12.0}] 0] 1.4 $ycs -1 \
            {t d P Q Q P R S S R d E F G H d t} \
            {P {sa1 cmx outp} Q {sa2 cm vcmref} R {sb1 cmx outm} S {sb2 cm vcmref}
             E {iy sia outp 1 4 1} F {sia ix vcmref 1 4 1} G {iy sib outm 1 4 1} H {sib ix vcmref 1 4 1}} \
            $sdcs {outp vcmref outm} vss
        strap CS vss r
        # source resistors XRCA (sa1-sa2), XRCB (sb1-sb2): 200 um as 16 strips of 12.5
        set yr [expr {$ycs - ($h + 0.8 + ([llength $sdcs]-1)*0.7 + 0.3) - 0.3 - 8.35}]
        lassign [res 12.5 16 [expr {$XC+$RB+17.5}] $yr] xa ya xb yb
        pad RCA sa1 $xa $ya; pad RCA sa2 $xb $yb
        lassign [res 12.5 16 [expr {$XC+$RB+32.5}] $yr] xa ya xb yb
        pad RCB sb1 $xa $ya; pad RCB sb2 $xb $yb
        # sense tails XTA1/2, XTB1/2 (ib_cmfb): one finger each
        set yct [expr {$yr - 8.75 - ($wCT/2.0 + 4.6)}]
        row CT $N $wCT 2 [list [expr {$XC+$RB+11.5}] 0] 2.9 $yct 1 {t d P Q R S d t} \
            {P {vss sa1 ib_cmfb} Q {vss sa2 ib_cmfb} R {vss sb1 ib_cmfb} S {vss sb2 ib_cmfb}} \
            {vss sa1 sa2 sb1 sb2} {ib_cmfb} vss
        strap CT vss r
        # the 40 fF leads across the sense resistors: XCLA under RCA, XCLB under RCB
        set ycl [expr {$yct - $wCT/2.0 - 1.0 - 0.15 - 3.6}]
        foreach {net row} {sa1 RCA sa2 RCA sb1 RCB sb2 RCB} {
            set x [lindex $ota::T($row,$net) 1]
            lappend xcl($row) $x
            link $net $x [list CT $row CS]
        }
        lead sa1 sa2 {*}$xcl(RCA) $ycl
        lead sb1 sb2 {*}$xcl(RCB) $ycl
        link ib_cmfb [expr {$XC+8.9}] {CTg IBC}
        # The DDA down to its tails and loads in the block, left of the right band's rows and
        # right of the ends of N0 and N1, so that ix and iy cross the same lines. They stand over
        # the east end of QN, where only XCI's bottom-plate tab rises, and it stops at vdmp.
        link sia [expr {$XC+9.7}] {BUS CS}
        link ix  [expr {$XC+10.5}] {BUS CS}
        link iy  [expr {$XC+11.3}] {BUS CS}
        link sib [expr {$XC+12.1}] {BUS CS}
        # outputs down to the sense gates
        link outp [expr {$XC+9.6}] {N4b CSg}
        link outm [expr {$XC+11.2}] {N4b CSg}
        # the block's bus: cm and cmx up to the sense pairs (cm also to the share's hold gate),
        # vcmref to the gates of CS
        link cm     [expr {$W-6.0}] {BUS CS}
        link cmx    [expr {$W-5.0}] {BUS CS}
        link vcmref [expr {$W-3.2}] {BUS CSg}
    }

    # ================================================================ main rows, bottom up
    # ota::at gives a row's centre from the top of the rows below (ota::stack)
    proc ota::at {name w dir nsd ng} {
        variable Y; variable TOP
        lassign [stack $TOP $w $dir $nsd $ng] Y($name) TOP
        return $Y($name)
    }
    # the CMFB block first, at the bottom
    set ota::BY 1.6
    set ota::BROWS {}
    set ota::BTOP 0
    set xb 4.0
    foreach {name dev devs order} $cmfb_block {
        set xb [ota::brow $name $dev $xb $devs "" 1 $order]
        # XCI's capm ends 4.1 um short of QN's last tap, which keeps its plate and tabs off QP
        if {$name eq "QN"} {
            set xmim [expr {$xb - 3.0 - 4.1 - [lindex $cmfb_mim 2]/2.0}]
            set xrst [expr {$xb - 1.5}]
        }
    }
    # The hold switches' psw and awake leave QP at its east end, on the driver's own links, so
    # that no phase link crosses ix or iy.
    set ota::BROWS [lsearch -all -inline -not -regexp $ota::BROWS {^(psw|awake) .* QPg$}]
    # the cell is wide enough for the block, the reset logic and the links at its right edge
    # (x > W - 9), and for the driver and the right band beside the main rows
    set W [set ota::W [expr {max($W, $xb + 8.9, 104.0)}]]
    set XC [set ota::XC [expr {$W/2.0}]]
    ota::bus $cmfb_bus
    set ota::TOPBUS $ota::TOP
    ota::bmim {*}$cmfb_mim $xmim [expr {$ota::BY + 0.4 + [lindex $cmfb_mim 2]/2.0}]

    # the row above the bus, left of the main rows, where its links to the bus are clear of
    # those of QN below; the hold gates sit on top of it
    set n0 [llength $ota::BROWS]
    set ota::BTOP 0
    set yq [expr {$ota::TOPBUS + 0.7}]
    set xr [ota::brow QL $NL 12.5 $cmfb_upper $yq 1 {4 5 0 1 1 0 2 3}]
    foreach b [lrange $ota::BROWS $n0 end] {
        lassign $b n x row
        if {$n in $cmfb_bus} { ota::link $n $x [list $row BUS] }
    }
    lassign $cmfb_res a b l nx
    set yrt [expr {$yq + $l/2.0 + 2.3}]
    lassign [ota::res $l $nx [expr {$xr - 1.5 + ($nx-1)*0.83/2}] $yrt] xa ya xb yb
    ota::pad RT $a $xa $ya; ota::pad RTb $b $xb $yb
    ota::link $a $xa [list RT QL]
    ota::link $b $xb [list RTb QL]
    set ota::QLTOP [expr {max($ota::BTOP, $yrt + $l/2.0 + 1.3)}]
    foreach rail {vss vdd} { if {[info exists ota::T(BUS,$rail)]} { ota::strap BUS $rail lr } }
    # sinks and tails on the held nbh; their drain switches (lvt, C and D) one finger a row
    set mapS [list A {vss k1 nbh} B {vss k2 nbh} \
        C [list k1 ns1 nsw 1 5 0.15 $NL] D [list k2 ns2 nsw 1 5 0.15 $NL]]
    set mapT [list A {vss t1 nbh} B {vss t2 nbh} \
        C [list t1 s1 nsw 1 5 0.15 $NL] D [list t2 s2 nsw 1 5 0.15 $NL]]
    set mapM {A {s1 dm1 inp} B {s2 dm2 inn}}
    # NMOS cascodes on the held ibh; the park switches XKP (K) and XKM (M) at the ends of N4a
    set mapC {A {ns1 outp ibh} B {ns2 outm ibh}
        K {vdmp outp park 1 2 0.15} M {outm vdmp park 1 2 0.15}}
    set mapP {A {fp outp pch 2} B {fm outm pch 2}}
    # N0b, N0a: sinks XNS1 (A) / XNS2 (B), cross-coupled in two rows, with XSK1 (C) / XSK2 (D)
    ota::row N0b $N 5 1 [list $XC 7] 1.9 [ota::at N0b 5 1 5 2] 1 [concat t d C $Y9 D d t] $mapS \
        {vss k1 k2 ns1 ns2} {nbh nsw} vss
    ota::row N0a $N 5 1 [list $XC 7] 1.9 [ota::at N0a 5 1 5 2] 1 [concat t d D $X9 C d t] $mapS \
        {vss k1 k2 ns1 ns2} {nbh nsw} vss
    # N1b, N1a: tails XT1 (A) / XT2 (B), cross-coupled, with XST1 (C) / XST2 (D); the
    # degeneration resistor XRS between them on the axis, its ends to s1 and s2 of N1b
    ota::row N1b $N 5 1 [list $XC 7] 1.9 [ota::at N1b 5 1 5 2] 1 [concat t d C $Y9 D d t] $mapT \
        {vss t1 t2 s1 s2} {nbh nsw} vss
    if {[lsearch [cellname list allcells] ota_xrs] < 0} {
        cellname create ota_xrs
        load ota_xrs
        sky130::sky130_fd_pr__res_high_po_0p35_draw \
            [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] {w 2.5 l 4 guard 0 wmax 2.5}]
        load ota
    }
    set yrs [expr {$ota::TOP + 0.4 + 2.5/2.0 - 0.05}]
    getcell ota_xrs 90 child 0 0 parent [ota::u $XC] [ota::u $yrs]
    ota::stub N1b s1 [expr {$XC-3.8}] $yrs   ;# over the centre of a finger: clear of its strips
    ota::stub N1b s2 [expr {$XC+3.8}] $yrs
    set ota::TOP [expr {$yrs + 2.5/2.0 - 0.05 + 0.3}]
    # hold and holdb pass under N1a on their way to the hold gates in the left band
    ota::row N1a $N 5 1 [list $XC 7] 1.9 [ota::at N1a 5 1 5 4] 1 [concat t d D $X9 C d t] $mapT \
        {vss t1 t2 s1 s2} {nbh nsw hold holdb} vss
    # N2, N3: input pair XM1 (A) / XM2 (B), BAAB BAAB under ABBA ABBA
    ota::row N2 $NL 10 0.5 [list [expr {$XC-0.7}] 5] 1.4 [ota::at N2 10 1 5 2] 1 \
        {t d B A A B B A A B d t} $mapM {vss s1 s2 dm1 dm2} {inp inn} vss
    ota::row N3 $NL 10 0.5 [list [expr {$XC-0.7}] 5] 1.4 [ota::at N3 10 1 5 2] 1 \
        {t d A B B A A B B A d t} $mapM {vss s1 s2 dm1 dm2} {inp inn} vss
    # N4b, N4a: NMOS cascodes XNC1 (A) / XNC2 (B), cross-coupled, back to back on one ibh track
    # with park's beside it; each row's outputs on its nearest tracks, with vss between outp and
    # outm, and vdmp for the park switches farthest from them
    set oo {outp 0.28 outm 0.28 li 1}
    ota::row N4b $NL 2 0.5 [list $XC 6] 1.4 [ota::at N4b 2 -1 5 1] -1 [concat t d $Y9 d t] $mapC \
        {outm vss outp ns1 ns2} {ibh} vss $oo
    set ota::Y(N4a) [expr {$ota::Y(N4b) + 4.7}]
    ota::row N4a $NL 2 0.5 [list $XC 7] 1.4 $ota::Y(N4a) 1 [concat t d K $X9 M d t] $mapC \
        {outp vss outm ns1 ns2 vdmp} {park ibh} vss $oo

    # ================================================================ PMOS rows
    # PC: cascodes XPC1 (A) / XPC2 (B) as two-finger units with the output drain in the middle
    # (half the drain area and strips on outp/outm), ABBA; its tracks above N4a's, vdd between
    # outp and outm
    set ota::Y(PC) [expr {$ota::Y(N4a) + 1.0 + 0.8 + 5*0.7 + 0.7 + 3.25 + 0.8 + 6*0.7}]
    ota::row PC $PL 6.5 0.5 [list $XC 11] 1.4 $ota::Y(PC) -1 \
        [concat t d $L9 . [ota::up [ota::mirror $L9]] d t] $mapP {outp - vdd - outm fp fm} {pch} vdd $oo
    ota::strap PC vdd l
    set ota::TOP [expr {$ota::Y(PC) + 3.25 + 1.0 + 0.3}]
    # ZR, left of PC on free tracks of PC's channel: the bias cascode XPBC (X, 2 fingers)
    ota::chan ZR [expr {$ota::Y(PC) - 3.25 - 0.8 - 3*0.7}] {pbg vdd pbs}
    ota::row ZR $PL 6.5 0.5 {17.0 0} 1.4 $ota::Y(PC) -1 {t d X X d t} {X {pbs pbg pbc}} \
        {} {pbc} vdd {sdrow ZR li 1}
    # PS: the fold switches XSF1 (A) / XSF2 (B) between the folding sources (q1, q2) and the
    # fold nodes, ABBA, with the input pair's drain switches XSM1 (C) / XSM2 (D, lvt) at the
    # ends, cross-coupled; all on psw
    ota::row PS $P 8 0.15 [list [expr {$XC-0.7}] 7] 1.4 [ota::at PS 8 -1 7 1] -1 \
        {t d C D A B B A A B B A D C d t} \
        [list A {q1 fp psw} B {q2 fm psw} \
            C [list dm1 fm psw 1 5 0.35 $PL] D [list fp dm2 psw 1 5 0.35 $PL]] \
        {vdd fp fm q1 q2 dm1 dm2} {psw} vdd
    ota::strap PS vdd lr
    # PF1, PF2: folding sources XP1 (A) / XP2 (B) on pbh with the share XPS1 (C) / XPS2 (D) on csh
    set mapF [dict merge {A {vdd q1 pbh} B {vdd q2 pbh} X {vdd pbs pbg}} $cmfb_pf_share]
    # (ota::fold); XPB (X, 2 fingers) at the right end of PF1, on pbg
    set anc [list [expr {$XC - ($nC == 1 ? 0 : 0.95)}] [expr {2 + $nL - ($nC == 0 ? 1 : 0)}]]
    # their gate channels: csh nearest the fingers, then a vdd line, then pbh and pbg, so that
    # the held csh, which the folding sources' drains move while asleep, stays off pbh (1 mV
    # on pbh is about 35 mV of output common mode until the integrator takes it back). XPB's
    # drain pbs runs the length of PF1 nearest the row, a vdd line away from q1 and q2, which
    # swing 0.35 V at each sleep: beside q2 it had moved pbg by 40 mV at each edge.
    ota::row PF1 $PL 6.5 1 $anc 1.9 [ota::at PF1 6.5 -1 4 4] -1 \
        [concat t d $PF1pat X X d t] $mapF {pbs vdd q1 q2} {csh vdd pbh pbg} vdd
    ota::strap PF1 vdd lr
    ota::strap PF1g vdd lr
    ota::row PF2 $PL 6.5 1 $anc 1.9 [ota::at PF2 6.5 1 3 3] 1 \
        [concat t d $PF2pat d d d t] $mapF {vdd q1 q2} {csh vdd pbh} vdd
    ota::strap PF2 vdd lr
    ota::strap PF2g vdd lr
    set H [expr {$ota::TOP + 0.4 + 1.2}]
    ota::r nwell 2.3 [expr {$ota::Y(PC)-3.25-1.2}] [expr {$W-2.3}] \
        [expr {$ota::Y(PF2)+3.25+1.2}]

    # ================================================================ bias (left band)
    # the ib_cmfb diode XNC (A), beside the input pair
    set ynb [expr {$ota::Y(N2) - 4.6 + $wNB/2.0 + 1.0}]   ;# its gate track 1.4 um above inp's
    ota::row NB $N $wNB 2 {6.0 0} 2.9 $ynb 1 {t d A A d t} \
        {A {vss ib_cmfb ib_cmfb}} {vss ib_cmfb} {ib_cmfb} vss
    ota::strap NB vss l
    # ib_cmfb to the CMFB tails: a line across row N2 over its devices (no met2 there)
    ota::track IBC ib_cmfb [expr {$ota::Y(N2) + 2.0}]
    ota::link ib_cmfb 4.5 {NB NBg IBC}
    ota::link ib_cmfb 3.7 {BUS NBg}
    # XRNB ib-nbg (25 um as 2 x 12.5), XRPB pbg-pbc (30 um as 2 x 15). Each strip in series
    # adds a head and 0.25 um of body (about 0.9 kohm), and pbc is XRPB's drop, so XRPB is
    # kept to two strips.
    set yres [expr {max($ynb + $wNB/2.0 + 0.8 + 1.4 + 0.3 + 9.9, $ota::Y(N2) + 11.6)}]  ;# pads clear of IBC
    lassign [ota::res 12.5 2 8.0 [expr {$yres - 1.0}]] xa ya xb yb
    ota::pad RNB ib $xa $ya; ota::pad RNB nbg $xb $yb
    lassign [ota::res 15 2 16.0 $yres] xa ya xb yb
    ota::pad RPB pbg $xa $ya; ota::pad RPB pbc $xb $yb
    # the NMOS bias units beside them: XNB (X, the nbg diode through XNBC) with its copy XNP
    # (P) for the PMOS stack, and their cascodes XNBC and XNPC in the same order above
    ota::row BN $N 5 1 {21.0 0} 1.9 [expr {$yres - 5.0}] 1 {t d X P d t} \
        {X {vss nbs nbg} P {vss pnc nbg}} {vss nbs pnc} {nbg} vss
    ota::strap BN vss l
    ota::row BC $NL 2 0.5 {21.0 0} 1.4 [expr {$yres + 5.0}] 1 {t d X P d t} \
        {X {nbs nbg ib} P {pnc pbc ib}} {vss nbs nbg pnc pbc} {ib} vss
    ota::strap BC vss l
    ota::link nbs 30.0 {BN BC}
    ota::link nbg 30.8 {BNg BC}
    ota::link pnc 31.6 {BN BC}

    # ================================================================ hold gates (left band)
    # The transmission gates of the held nets beside their diodes, above the integrator's
    # control pair's row: NMOS (HN, on hold) and PMOS (HP, on holdb) rows facing each other on one
    # channel, so that each gate's two halves share their tracks.
    set yhn [expr {$ota::QLTOP + 3.1}]
    set hch {vss nbg nbh ib ibh pbg pbh pbc pch vdd}
    ota::row HN $NL 1.68 0.15 {11.0 0} 1.4 $yhn 1 {t d B I G C d t} \
        {B {nbg nbh hold} I {ib ibh hold} G {pbg pbh hold} C {pbc pch hold}} $hch {hold} vss
    set yhp [expr {$yhn + 0.84 + 0.8 + ([llength $hch]-1)*0.7 + 0.8 + 0.84}]
    ota::row HP $PL 1.68 0.35 {11.0 0} 1.4 $yhp -1 {t d B I G C d t} \
        {B {nbg nbh holdb} I {ib ibh holdb} G {pbg pbh holdb} C {pbc pch holdb}} {} {holdb} vdd \
        {sdrow HN}
    ota::r nwell 9.6 [expr {$yhp-0.84-1.2}] 22.0 [expr {$yhp+0.84+0.6}]
    ota::strap HN vss l
    ota::strap HN vdd l

    ota::cmfb $wCT $wCS $lCS
    ota::driver
    ota::reset $xrst

    # ================================================================ links (met3)
    set c $XC
    ota::link inn  [expr {$c-6.5}] {N2g N3g}
    ota::link inp  [expr {$c-5.5}] {N2g N3g}
    ota::link vss  [expr {$c-4.5}] {BUS N0b N0a N1b N1a N2 N3 N4b N4a}
    ota::link ns1  [expr {$c-3.5}] {N0b N0a N4b N4a}
    ota::link k1   [expr {$c-2.5}] {N0b N0a}
    ota::link t1   [expr {$c-2.5}] {N1b N1a}
    ota::link dm1  [expr {$c-2.5}] {N2 N3 PS}
    ota::link s1   [expr {$c-1.5}] {N1b N1a N2 N3}
    ota::link q1   [expr {$c-1.5}] {PS PF1 PF2}
    ota::link fm   [expr {$c-0.5}] {PC PS}
    ota::link fp   [expr {$c+0.5}] {PC PS}
    ota::link s2   [expr {$c+1.5}] {N1b N1a N2 N3}
    ota::link q2   [expr {$c+1.5}] {PS PF1 PF2}
    ota::link dm2  [expr {$c+2.5}] {N2 N3 PS}
    ota::link t2   [expr {$c+2.5}] {N1b N1a}
    ota::link k2   [expr {$c+2.5}] {N0b N0a}
    ota::link ns2  [expr {$c+3.5}] {N0b N0a N4b N4a}
    ota::link nbh  [expr {$c+4.5}] {N0bg N0ag N1bg N1ag}
    ota::link nsw  [expr {$c+5.5}] {BUS N0bg N0ag N1bg N1ag}
    ota::link hold [expr {$c+6.5}] {BUS N1ag}
    ota::link holdb [expr {$c+7.5}] {BUS N1ag}
    ota::link outp [expr {$c-7.5}] {N4b N4a PC}
    ota::link outm [expr {$c+7.5}] {N4b N4a PC}
    # bias and held nets in the left band
    ota::link ib   [lindex $ota::T(RNB,ib) 1] {HN RNB BCg}
    ota::link nbg  [lindex $ota::T(RNB,nbg) 1] {QLg HN RNB BC}
    ota::link pbg  [lindex $ota::T(RPB,pbg) 1] {HN RPB ZR PF1g}
    ota::link pbc  [lindex $ota::T(RPB,pbc) 1] {HN RPB BC ZRg}
    # a vss line between ibh, which swings 0.3 V at each wake, and the PMOS bias
    ota::link vss  34.4 {BUS NB}
    ota::link pbc  35.2 {BUS BC}
    ota::link ibh  33.6 {HN N4bg}
    # vdmp up to the park switches, on the left, well away from vcmref's link on the right
    ota::link vdmp 37.3 {BUS N4a}
    ota::link pbh  12.6 {HN PF1g PF2g}
    ota::link pch  22.6 {HN PCg}
    ota::link nbh  23.4 {HN N1ag}
    ota::link hold 10.0 {HNg N1ag}
    ota::link holdb 24.2 {HPg N1ag}
    ota::link pbs  25.5 {ZR PF1}

    # ================================================================ rails, straps, pins
    ota::r metal1 0 0 $W 1.2
    ota::r metal1 0 [expr {$H-1.2}] $W $H
    set yv {}; set yg {}
    foreach k [array names ota::T *,vdd] { lappend yv [lindex $ota::T($k) 0] }
    foreach k [array names ota::T *,vss] { lappend yg [lindex $ota::T($k) 0] }
    foreach {net x} [list vss 0.6 vdd 1.6 vdd [expr {$W-1.6}] vss [expr {$W-0.6}]] {
        set yr [expr {$net eq "vss" ? 0.6 : $H-0.6}]
        set ye [expr {$net eq "vss" ? [tcl::mathfunc::max {*}$yg] : [tcl::mathfunc::min {*}$yv]}]
        ota::v1 $x $yr; ota::v2 $x $yr
        ota::r metal3 [expr {$x-.3}] [expr {min($yr,$ye)-.3}] [expr {$x+.3}] [expr {max($yr,$ye)+.3}]
    }
    # pwr from the driver's gate channel up to a pin on the top edge, and down to the reset logic
    set xp [expr {$W-9.2}]
    set yp [ota::reach DNg pwr $xp]
    ota::v2 $xp $yp
    ota::r metal3 [expr {$xp-.2}] [expr {$yp-.19}] [expr {$xp+.2}] [expr {$H-.2}]
    ota::link pwr $xp {DNg LNg}
    ota::v2 $xp [expr {$H-.4}]
    ota::r metal2 [expr {$xp-.15}] [expr {$H-.6}] [expr {$xp+.15}] $H
    box [ota::u [expr {$xp-.15}]] [ota::u [expr {$H-.3}]] [ota::u [expr {$xp+.15}]] [ota::u $H]
    label pwr c metal2
    port make
    set ota::PIN(pwr) [list $xp $H]
    ota::pin PC   outp r
    ota::pin PC   outm r
    ota::pin N2g  inp l
    ota::pin N2g  inn l
    ota::pin BCg  ib  l
    ota::pin NBg  ib_cmfb l
    ota::pin BUS  vcmref l
    ota::pin BUS  vdmp l
    ota::pin LNg  dump r
    # vdmp also leaves on the right, for bpnet's dump switches (no label: one port a net)
    set ota::EXIT(vdmp) [list $W [ota::reach BUS vdmp $W]]
    ota::draw_tracks
    box 0 0 [ota::u $W] [ota::u 1.2];           label vss c metal1; port make
    box 0 [ota::u [expr {$H-1.2}]] [ota::u $W] [ota::u $H]; label vdd c metal1; port make
    set ota::PIN(vss) [list $W 0.6]
    set ota::PIN(vdd) [list $W [expr {$H-0.6}]]
}
ota_draw
rename ota_draw {}
