set here [file dirname [file normalize [info script]]]
source [file join $here ota.tcl]
source [file join $here bpnet.tcl]

namespace eval core {
    variable GAP 8.0          ;# between the two cells: the joins run here
    variable UNIT             ;# Magic's internal units per um
}

proc core::u {v} { return [format %.3fum $v] }
proc core::r {layer x1 y1 x2 y2} {
    box [u [expr {min($x1,$x2)}]] [u [expr {min($y1,$y2)}]] [u [expr {max($x1,$x2)}]] [u [expr {max($y1,$y2)}]]
    paint $layer
}

# where a cell's script drew a port, in um of that cell
proc core::pin {cell name} {
    if {![info exists ::${cell}::PIN($name)]} { error "$cell has no pin $name" }
    return [set ::${cell}::PIN($name)]
}

proc core::bbox {cell} {
    variable UNIT
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    return [list [expr {$x1 / $UNIT}] [expr {$y1 / $UNIT}] [expr {$x2 / $UNIT}] [expr {$y2 / $UNIT}]]
}

# via2 with its pads
# Magic paints a contact at its cut's full drawn size (0.28 um for via2), not the 0.2 um cut
proc core::v2 {x y} {
    r metal2 [expr {$x-.2}] [expr {$y-.2}] [expr {$x+.2}] [expr {$y+.2}]
    r metal3 [expr {$x-.2}] [expr {$y-.2}] [expr {$x+.2}] [expr {$y+.2}]
    r via2   [expr {$x-.14}] [expr {$y-.14}] [expr {$x+.14}] [expr {$y+.14}]
}

# a labelled port on a short stub of the given layer, from a subcell pin outward
proc core::label_port {name layer x y dx dy {w 0.3}} {
    set h [expr {$w / 2.0}]
    r $layer [expr {min($x, $x + $dx) - $h}] [expr {min($y, $y + $dy) - $h}] \
        [expr {max($x, $x + $dx) + $h}] [expr {max($y, $y + $dy) + $h}]
    box [u [expr {$x + $dx - $h}]] [u [expr {$y + $dy - $h}]] [u [expr {$x + $dx + $h}]] [u [expr {$y + $dy + $h}]]
    select clear
    label $name c $layer
    port make
}

proc core::draw {} {
    variable GAP
    variable UNIT
    box 0 0 1um 1um
    set UNIT [lindex [box values] 2]

    # ---------------------------------------------------------------- pins of the two cells
    lassign [bbox ota] ox1 oy1 ox2 oy2
    lassign [bbox bpnet] bx1 by1 bx2 by2
    foreach name {outp outm vcmref vdmp inp inn ib ib_cmfb pwr dump vdd vss} { set O($name) [pin ota $name] }
    foreach name {outp outm vdmp cinp cinm int hsel inh cmp dump vdd vss} { set B($name) [pin bpnet $name] }

    # ---------------------------------------------------------------- placement
    # bpnet sits GAP to the right, raised so that its outp meets the ota's outp
    set xb [expr {$ox2 + $GAP - $bx1}]
    set yb [expr {[lindex $O(outp) 1] - [lindex $B(outp) 1]}]
    load bpi_core
    box 0 0 0 0
    getcell ota
    # getcell puts the cell's lower left corner at the box, and bpnet's lies west of its origin
    box [u [expr {$xb + $bx1}]] [u [expr {$yb + $by1}]] [u [expr {$xb + $bx1}]] [u [expr {$yb + $by1}]]
    getcell bpnet
    foreach name [array names B] {
        lassign $B($name) x y
        set B($name) [list [expr {$x + $xb}] [expr {$y + $yb}]]
    }

    # ---------------------------------------------------------------- outp, outm
    # Straight met2 across the gap. outm jogs at the gap's middle where the two cells'
    # spacings differ, and outp runs straight, so both stay short.
    lassign $O(outp) x1 y1; lassign $B(outp) x2 y2
    r metal2 $x1 [expr {$y1-.14}] $x2 [expr {$y1+.14}]
    lassign $O(outm) x1 y1; lassign $B(outm) x2 y2
    set xm [expr {($x1 + $x2) / 2.0}]
    r metal2 $x1 [expr {$y1-.14}] [expr {$xm+.14}] [expr {$y1+.14}]
    r metal2 [expr {$xm-.14}] [expr {min($y1,$y2)-.14}] [expr {$xm+.14}] [expr {max($y1,$y2)+.14}]
    r metal2 [expr {$xm-.14}] [expr {$y2-.14}] $x2 [expr {$y2+.14}]

    # ---------------------------------------------------------------- vdmp
    # from the ota's bus at its east edge, up the gap on met3 to bpnet's dump switches
    lassign $::ota::EXIT(vdmp) x1 y1; lassign $B(vdmp) x2 y2
    set xv [expr {$ox2 + 2.0}]
    r metal2 $x1 [expr {$y1-.15}] [expr {$xv+.2}] [expr {$y1+.15}]
    v2 $xv $y1
    r metal3 [expr {$xv-.2}] [expr {min($y1,$y2)}] [expr {$xv+.2}] [expr {max($y1,$y2)}]
    v2 $xv $y2
    r metal2 [expr {$xv-.2}] [expr {$y2-.15}] $x2 [expr {$y2+.15}]

    # ---------------------------------------------------------------- dump
    # The ota's reset logic takes dump at its east edge under the bus. It is joined to the
    # foot of bpnet's dump line, which comes down beside its own driver, by met3 down that
    # line's column and met2 under bpnet, so that it passes no net of the signal path.
    lassign $O(dump) x1 y1
    set xd [expr {$xb + $::bpnet::track(dump)}]
    set ys {}
    foreach tap $::bpnet::spine(dump) { lappend ys [lindex $tap 0] }
    set yd [expr {$yb + [tcl::mathfunc::min {*}$ys]}]
    r metal2 $x1 [expr {$y1-.15}] [expr {$xd+.2}] [expr {$y1+.15}]
    v2 $xd $y1
    r metal3 [expr {$xd-.3}] [expr {$y1-.2}] [expr {$xd+.3}] $yd

    # ---------------------------------------------------------------- supplies
    # met1 bars in the gap join each rail of the ota (full width) to bpnet's (at its left edge)
    set xs [expr {$ox2 + $GAP - 3.0}]
    foreach net {vdd vss} {
        lassign $O($net) x1 y1; lassign $B($net) x2 y2
        r metal1 [expr {$ox2 - 1.0}] [expr {$y1-.6}] [expr {$xs+1.0}] [expr {$y1+.6}]
        r metal1 [expr {$xs-1.0}] [expr {min($y1,$y2)-.6}] [expr {$xs+1.0}] [expr {max($y1,$y2)+.6}]
        r metal1 [expr {$xs-1.0}] [expr {$y2-.6}] [expr {$x2+.5}] [expr {$y2+.6}]
    }

    # ---------------------------------------------------------------- ports of the top cell
    foreach name {inp inn ib ib_cmfb} {
        lassign $O($name) x y
        label_port $name metal2 $x $y -1.0 0
    }
    # vcmref and vdmp run on the ota's bus, which a port on it would take into the pin up to
    # the first via: their ports are met3 stubs behind a via2 at the edge
    foreach name {vcmref vdmp} {
        lassign $O($name) x y
        r metal2 [expr {$x - 0.5}] [expr {$y-.15}] $x [expr {$y+.15}]
        v2 [expr {$x - 0.5}] $y
        label_port $name metal3 [expr {$x - 0.5}] $y -0.35 0
    }
    foreach name {int hsel inh cmp dump} {
        lassign $B($name) x y
        label_port $name metal2 $x $y 0 1.0
    }
    # pwr on the ota's top edge, up to the core's like the phases above
    lassign $O(pwr) x y
    set ytop [expr {max($y, $by2 + $yb)}]
    label_port pwr metal2 $x $y 0 [expr {$ytop - $y + 1.0}]
    foreach name {cinp cinm} {
        lassign $B($name) x y
        label_port $name metal2 $x $y 0 -1.0
    }
    foreach name {outp outm} {
        lassign $O($name) x y
        label_port $name metal2 $x $y 1.0 0 0.28
    }
    lassign $O(vdd) x y
    label_port vdd metal1 [expr {$ox2 - 0.5}] $y 0.5 0 1.2
    lassign $O(vss) x y
    label_port vss metal1 [expr {$ox2 - 0.5}] $y 0.5 0 1.2
}

core::draw
select top cell
file mkdir build/layout
gds write build/layout/bpi_core.gds
puts "bpi_core: written"
quit -noprompt
