# mirrortank trim cells: trim_pri and trim_sec (cells/trim_pri.spice, cells/trim_sec.spice), the MIM
# trim beside each bank, drawn with core.tcl's helpers (rect, tag, pin, via, place, nfet5, strip_vias,
# gate_bar, ring_vias, inv, mim's generator, save_cell), which core.tcl defines before it sources this
# file. Coordinates are in um.
#
# Floorplan, both cells: the bank's own band order, so a trim cell sits beside its bank with the port
# bar and the buses at the same heights. From the top: the port bar (metal4, `drain` or `out`), one
# row of MIM units, the switches, the vss bus (metal2 under metal3, via2 all along it), the nfet row
# of the local inverters, a 9 um gap for their wiring, the pfet row, (trim_sec: the vsoff line in
# metal3,) the vdd bus (metal2). The nine steps are nine columns, left to right f0 f1 f2 a0 a1 a2 b0
# b1 b2; each column is drawn by one step proc, so its switch, MIM units and inverters stay together
# and each step's RF loop (bar, MIM, strap, switch, bus) is short and closed inside its column.
#
# Electromigration. The kit's tech LEF gives its limits at Tj = 90 C: metal2 2.8 mA/um DC and 6.1 mA/um
# rms, metal3 and metal4 6.8 mA/um DC and 14.9 mA/um rms, a via1 cut 0.29 mA, a via2 or via3 cut
# 0.48 mA (DC, per cut). The cells must hold at 105 C: Black's law with Ea 0.9 eV and current exponent 2
# gives exp(-(0.9 eV / 2k) (1/363 K - 1/378 K)) = 0.56 of the 90 C figure. Applied to both the DC and
# the rms limits (the rms one is a heating limit, which this overstates), so at 105 C:
#   metal2 1.57 mA/um DC, 3.4 mA/um rms; metal3, metal4 3.8 mA/um DC, 8.4 mA/um rms;
#   via1 0.16 mA, via2 and via3 0.27 mA a cut (the LEF gives vias no rms limit: the rms current is held
#   to the derated DC limit a cut).
# The RF current through an on step is 2 pi f0 C V at 700 MHz (both banks' b steps are on only there;
# the f steps, on in every band, carry 1.71 times more at 1200 MHz, which the figures below also give):
#   trim_pri (2.4 V peak at the drain; units 43.4, 139.8, 196.6 fF), per step mA rms: f0 0.32 f1 0.65
#     f2 1.30 (1200 MHz: 0.56 1.11 2.22), a0 1.04 a1 2.09 a2 4.17, b0 1.47 b1 2.94 b2 5.87; all nine
#     on 19.8 mA rms (28 mA peak).
#   trim_sec (2.5 V peak across the secondary; units 206.4, 430.5, 626.4 fF), per step mA rms: f0 1.61
#     f1 3.21 f2 6.42 (1200 MHz: 2.75 5.50 11.0), a0 3.35 a1 6.69 a2 13.4, b0 4.87 b1 9.74 b2 19.5;
#     all nine on 68.8 mA rms (97 mA peak).
#   (All nine on is the largest sum: at 1200 MHz the b steps are off, and the f and a steps together
#   carry less than that even at 1.71 times their 700 MHz current.)
# Via cuts as Magic writes them: via2 0.2 um squares at 0.4 um pitch, 0.04 um in from the via's edge;
# via3 the same, 0.06 um in; via1 0.15 um at 0.32 um pitch. tvias gives the count of a rectangle.

# Cuts in a via rectangle w x h (um) of a type (via1, via2, via3), as Magic's squares-grid writes them.
proc tvias {type w h} {
    lassign [dict get {via1 {0.055 0.15 0.17} via2 {0.04 0.2 0.2} via3 {0.06 0.2 0.2}} $type] b c s
    set nx [expr {int(floor(($w - 2 * $b + $s) / ($c + $s) + 1e-6))}]
    set ny [expr {int(floor(($h - 2 * $b + $s) / ($c + $s) + 1e-6))}]
    return [expr {max($nx, 0) * max($ny, 0)}]
}

# A line of the log for a high-current shape: its net, layer, width, current and the 105 C limit
# (mA rms per um of width, or mA per cut times the cuts).
proc tem {what layer width irms} {
    set per [dict get {m2 3.4 m3 8.4 m4 8.4 m2+m3 11.8 via1 0.16 via2 0.27 via3 0.27} $layer]
    set lim [expr {$per * $width}]
    set unit [expr {[string match via* $layer] ? "cuts" : "um"}]
    puts [format "EM %s %s %s %.4g %s: %.2f mA rms, limit %.1f mA at 105 C%s" $::top $what $layer $width $unit \
        $irms $lim [expr {$irms > $lim ? " OVER" : ""}]]
}

# res_high_po of width w and length l, vertical, centred at (x, yr). Each end's head (metal1) takes a
# via1 to a metal2 pad (x +- 0.4, l/2 + 0.15 .. l/2 + 1.8 out from the centre); the caller wires the pads.
# (rpoly's pads reach 4 um beyond the body; these stay within the head, so lines can pass just below.)
proc tres {x yr w l} {
    set kind [dict get {0.35 0p35 1.41 1p41} $w]
    place res_high_po_$kind r${kind}x${l} [list w $w l $l nx 1] $x $yr
    set e [expr {$l / 2.0}]
    foreach sg {1 -1} {
        set ya [expr {$yr + $sg * ($e + 0.05)}] ; set yb [expr {$yr + $sg * ($e + 1.9)}]
        rect m1 [expr {$x - 0.2}] [expr {min($ya, $yb)}] [expr {$x + 0.2}] [expr {max($ya, $yb)}]
        set ya [expr {$yr + $sg * ($e + 0.25)}] ; set yb [expr {$yr + $sg * ($e + 1.7)}]
        via via1 [expr {$x - 0.15}] [expr {min($ya, $yb)}] [expr {$x + 0.15}] [expr {max($ya, $yb)}]
        rect m2 [expr {$x - 0.4}] [expr {min($ya, $yb) - 0.1}] [expr {$x + 0.4}] [expr {max($ya, $yb) + 0.1}]
    }
}

# Rows of nfet_g5v0d10v5 (fingers of w um, nf to a row) stacked downward from ytop, neighbouring rows
# sharing the guard ring between them (s = w + 1.93), as swrows and stack in core.tcl do. rails: the
# kind of each ring's metal2 rail, top to bottom (R + 1 of them): d a drain rail, narrow (ring +- 3 um)
# so the drain keeps little metal2, with a via2 array up to the caller's metal3 strap (sx1..sx2);
# m an inner node (half a row on each side, no body tie); s a source rail (half a row on each side,
# via1 to the ring below: the body's tie to vss). rows: for each row {parity side}: the strips of that
# parity go up to the rail above, the others down to the rail below; the gate bars run to the trunk
# on that side (l or r), whose left edge is gx(side). Sets ::tr(...) for the caller.
proc trows {x0 ytop w nf rails rows gxl gxr sx1 sx2} {
    set R [llength $rows]
    set s [expr {$w + 1.93}]
    set h [expr {$w / 2.0}]
    set hx [expr {$nf / 2.0 * $::PITCH + 0.815}]
    set xl [expr {$x0 - $hx + 0.14}] ; set xr [expr {$x0 + $hx - 0.14}]
    set padl [expr {[pad_x $x0 $nf 0] - 0.23}]
    set padr [expr {[pad_x $x0 $nf [expr {$nf - 1}]] + 0.23}]
    set po [expr {$h + 0.275}]
    array set gy {}
    for {set k 0} {$k < $R} {incr k} {
        set c($k) [expr {$ytop - $h - 0.965 - $k * $s}]
        nfet5 $x0 $c($k) $w $nf 1
        lassign [lindex $rows $k] p side
        foreach yb [list [expr {$c($k) + $po}] [expr {$c($k) - $po}]] {
            if {$side eq "l"} { gate_bar $yb $gxl $padr } else { gate_bar $yb $padl [expr {$gxr + 1}] }
            lappend gy($side) $yb
        }
        set ku [lindex $rails $k] ; set kd [lindex $rails [expr {$k + 1}]]
        set cy $c($k)
        if {$ku eq "d"} {
            strip_vias $x0 $nf $p [expr {$cy + $h - 1.8}] [expr {$cy + $h - 0.2}]
        } else {
            strip_vias $x0 $nf $p [expr {$cy + 0.8}] [expr {$cy + $h - 0.2}]
        }
        if {$kd eq "d"} {
            strip_vias $x0 $nf [expr {1 - $p}] [expr {$cy - $h + 0.2}] [expr {$cy - $h + 1.8}]
        } else {
            strip_vias $x0 $nf [expr {1 - $p}] [expr {$cy - $h + 0.2}] [expr {$cy - 0.8}]
        }
    }
    set srails {} ; set drails {}
    for {set j 0} {$j <= $R} {incr j} {
        set yj [expr {$ytop - $j * $s}]
        set kind [lindex $rails $j]
        if {$kind eq "d"} {
            rect m2 $xl [expr {$yj - 3}] $xr [expr {$yj + 3}]
            rect via2 [expr {max($sx1, $xl) + 0.2}] [expr {$yj - 2.7}] [expr {min($sx2, $xr) - 0.2}] [expr {$yj + 2.7}]
            lappend drails $yj
        } else {
            set y1 [expr {$j == $R ? $yj - 0.3 : $c($j) + 0.6}]
            set y2 [expr {$j == 0 ? $yj + 0.3 : $c([expr {$j - 1}]) - 0.6}]
            rect m2 $xl $y1 $xr $y2
            if {$kind eq "s"} { ring_vias $x0 $nf $yj ; lappend srails [list $y1 $y2] }
        }
    }
    foreach side {l r} {
        if {![info exists gy($side)]} continue
        set gx [expr {$side eq "l" ? $gxl : $gxr}]
        set ys [lsort -real $gy($side)]
        rect m1 $gx [expr {[lindex $ys 0] - 0.115}] [expr {$gx + 1}] [expr {[lindex $ys end] + 0.115}]
    }
    array set ::tr [list xl $xl xr $xr hx $hx ybot [expr {$ytop - $R * $s}] srails $srails drails $drails \
        dlow [lindex [lsort -real $drails] 0] c0 $c(0)]
}

# The MIM units of a step: m units (1, 2 or 4; two to a row) of w x l, the top row's top edge at ytop,
# from x = xa. Each unit's top plate rises in a metal4 spine to ybar (the port bar); the bottom plates
# join in one metal3 plane. Returns the plane {x1 y1 x2 y2}.
proc tmims {xa ytop w l m ybar} {
    set hw [expr {$w / 2.0 + 0.93}] ; set hh [expr {$l / 2.0 + 0.2}]
    set gap 1.5
    set nc [expr {$m == 1 ? 1 : 2}] ; set nr [expr {$m == 4 ? 2 : 1}]
    # the top plate's metal4 is w - 0.39 wide, centred 0.73 left of the unit's centre (its right edge
    # holds the bottom plate's own metal4 strip); the spine keeps 0.3 um inside it. A unit carries at
    # most 4.9 mA rms (trim_sec's b units at 700 MHz; its f units 2.8 mA at 1200 MHz): a 4 to 6 um
    # spine (units 5 to 18 um wide) holds 34 to 50 mA at 105 C, and the generator's via3 array on the
    # top plate has hundreds of cuts (0.27 mA each).
    set sw [expr {min(6.0, $w - 1.0)}]
    for {set i 0} {$i < $nc} {incr i} {
        set ux [expr {$xa + $hw + $i * (2 * $hw + $gap)}]
        for {set r 0} {$r < $nr} {incr r} {
            set uy [expr {$ytop - $hh - $r * (2 * $hh + $gap)}]
            mim $ux $uy $w $l
        }
        rect m4 [expr {$ux - 0.73 - $sw / 2}] $uy [expr {$ux - 0.73 + $sw / 2}] $ybar
    }
    set x2 [expr {$xa + $nc * 2 * $hw + ($nc - 1) * $gap}]
    set y1 [expr {$ytop - $nr * 2 * $hh - ($nr - 1) * $gap}]
    rect m3 $xa $y1 $x2 $ytop
    return [list $xa $y1 $x2 $ytop]
}

# Width of a step's MIM array (as tmims draws it).
proc tmims_w {w m} {
    set hw [expr {$w / 2.0 + 0.93}]
    return [expr {$m == 1 ? 2 * $hw : 4 * $hw + 1.5}]
}

# ---------------------------------------------------------------------------------------------------
# trim_pri: nine columns, each a step of bank_pri's bit scaled down (trim_pri_step). Heights (yn = 0 is
# the inverter nfets' bottom ring): vss bus 7..12, switch rows from 13 up, MIM units up to 74.5 under
# the bar at 75.5..79.5, the inverter gap 0..-8, pfet row below it, vdd bus -23..-21. (b2's four units,
# two rows of 9.91 um, reach down to 53.2: their MIM layer must keep 1.34 um from the pull-up's metal3
# stub at 51.35, which Magic counts as unrelated metal3, capm.11; a bar one um lower left 1.23.)
proc trim_pri {} {
    set ::portnum 0
    set ::top trim_pri
    load trim_pri
    array set ::ty {yn 0 yp -8 v1 7 v2 12 ybot 13 mtop 74.5 bar1 75.5 bar2 79.5 d1 -23 d2 -21}
    # section: {unit w, unit l, nf of each device per unit}; steps m = 1, 2, 4 units
    set secs {f {5 4.04 2} a {8 8.4 4} b {10 9.51 5}}
    set x 0
    set ::tpins {}
    foreach {sec p} $secs {
        lassign $p cw cl nf1
        foreach k {0 1 2} {
            set m [expr {1 << $k}]
            set x [trim_pri_step $sec$k $x [expr {$nf1 * $m}] $m $cw $cl]
        }
    }
    set xmax $x
    # port bar (drain): all steps' top plates. 19.8 mA rms with all nine on, fed at its pin.
    rect m4 0 $::ty(bar1) $xmax $::ty(bar2)
    tem "drain bar" m4 [expr {$::ty(bar2) - $::ty(bar1)}] 19.8
    # vss bus: metal2 and metal3 with via2 all along; every switch and inverter returns into it.
    rect m2 0 $::ty(v1) $xmax $::ty(v2)
    rect m3 0 $::ty(v1) $xmax $::ty(v2)
    rect via2 0.3 [expr {$::ty(v1) + 0.3}] [expr {$xmax - 0.3}] [expr {$::ty(v2) - 0.3}]
    tem "vss bus" m2+m3 [expr {$::ty(v2) - $::ty(v1)}] 19.8
    # vdd bus: the inverters' pfets and the upper devices' gates (no RF current)
    rect m2 0 $::ty(d1) $xmax $::ty(d2)

    # ports (schematic order: drain f0 f1 f2 a0 a1 a2 b0 b1 b2 vdd vss)
    set xm [expr {$xmax / 2.0}]
    pin drain m4 [expr {$xm - 10}] [expr {$::ty(bar1) + 0.5}] [expr {$xm + 10}] [expr {$::ty(bar2) - 0.5}]
    foreach {n t} $::tpins {
        pin $n m1 [expr {$t + 0.1}] [expr {$::ty(yp) - 1}] [expr {$t + 0.9}] [expr {$::ty(yp) - 0.2}]
    }
    pin vdd m2 1 [expr {$::ty(d1) + 0.2}] 10 [expr {$::ty(d2) - 0.2}]
    pin vss m3 0 [expr {$::ty(v1) + 0.2}] 3 [expr {$::ty(v2) - 0.2}]
    # vss also at the right edge: the same port, so the level above may take it from either side
    tag vss m3 [expr {$xmax - 3}] [expr {$::ty(v1) + 0.2}] $xmax [expr {$::ty(v2) - 0.2}]
    port make $::portnum
    save_cell trim_pri
}

# One step of trim_pri in the column from x = X; returns the next column's X. nf fingers (of 15 um)
# to each device, m MIM units of cw x cl. Left to right: the off-node pull-up (res_high_po 0.35 x 50,
# crossing under the vss bus from the node above to the complement below), the vdd line (metal1: the
# upper device's gate trunk, straight down to the vdd bus), the switch (upper device in the top row:
# drain x on the top rail, source y on the middle rail; lower device below it: drain y, source vss on
# the bottom rail, which drops into the bus), its right trunk the g line (lower gate) down to the
# inverter gap. Under the switch, between the two lines: inverter 1 (2/5 um: n -> cn), inverter 2
# (4/10 um: cn -> gn). The MIM units stand over the switch, their plane fed by a metal3 strap from the
# drain rail.
proc trim_pri_step {n X nf m cw cl} {
    set yn $::ty(yn) ; set yp $::ty(yp)
    set xr [expr {$X + 1.2}]
    set vl [expr {$xr + 1.9}]
    set hx [expr {$nf / 2.0 * $::PITCH + 0.815}]
    # the inverters need 12.1 um between the lines; wider switches push the g line out
    set inner [expr {max(12.11, 2 * $hx + 2.12)}]
    set gl [expr {$vl + 1 + $inner}]
    set x0 [expr {$vl + 1 + $inner / 2.0}]
    set x1 [expr {$vl + 4.77}] ; set x2 [expr {$x1 + 6}]

    # switch: two rows of 15 um fingers
    set w 15
    set ytop [expr {$::ty(ybot) + 2 * ($w + 1.93)}]
    set hs [expr {min(2.0, $hx - 0.14)}]
    set sx1 [expr {$x0 - $hs}] ; set sx2 [expr {$x0 + $hs}]
    trows $x0 $ytop $w $nf {d m s} {{0 l} {0 r}} $vl $gl $sx1 $sx2
    set dy [lindex $::tr(drails) 0]
    # the bottom (source) rail drops into the vss bus
    rect m2 $::tr(xl) [expr {$::ty(v1) + 0.5}] $::tr(xr) $::ty(ybot)
    tag y$n m2 [expr {$x0 - 0.5}] [expr {$::tr(c0) - 3}] [expr {$x0 + 0.5}] [expr {$::tr(c0) - 2}]

    # MIM units over the switch (centred on it, kept inside the column)
    set mw [tmims_w $cw $m]
    set xa [expr {max($X + 0.3, $x0 - $mw / 2.0)}]
    set pl [tmims $xa $::ty(mtop) $cw $cl $m $::ty(bar1)]
    # drain strap: metal3 from the drain rail's via2 up into the MIM plane
    rect m3 $sx1 [expr {$dy - 3}] $sx2 [expr {[lindex $pl 1] + 0.5}]
    tag x$n m3 $sx1 [expr {$dy + 4}] $sx2 [expr {$dy + 5}]
    set i [dict get {f0 0.32 f1 0.65 f2 1.30 a0 1.04 a1 2.09 a2 4.17 b0 1.47 b1 2.94 b2 5.87} $n]
    if {[string match f* $n]} { set i [expr {$i * 12 / 7.0}] }
    tem "x$n strap" m3 [expr {$sx2 - $sx1}] $i
    tem "x$n rail via2" via2 [tvias via2 [expr {$sx2 - $sx1 - 0.4}] 5.4] $i
    tem "x$n rail" m2 6 $i

    # pull-up: 0.35 x 50, top head at the strap's foot (metal3 stub), bottom head into the gap
    set l 50
    set yr [expr {$yn - 0.35 + $l / 2.0}]
    tres $xr $yr 0.35 $l
    set yt [expr {$yr + $l / 2.0}]
    via via2 [expr {$xr - 0.3}] [expr {$yt + 0.35}] [expr {$xr + 0.3}] [expr {$yt + 1.6}]
    rect m3 [expr {$xr - 0.4}] [expr {$yt + 0.25}] [expr {$x0}] [expr {$yt + 1.7}]
    # and the bottom head's pad down to the complement's line
    rect m2 [expr {$xr - 0.4}] [expr {$yn - 5.0}] [expr {$xr + 0.4}] [expr {$yn - 0.3}]

    # vdd line: the upper gate trunk down to the vdd bus
    set ytr [expr {$::tr(c0) + $w / 2.0 + 0.275 + 0.115}]
    rect m1 $vl [expr {$::ty(d1) + 0.1}] [expr {$vl + 1}] $ytr
    via via1 [expr {$vl + 0.1}] [expr {$::ty(d1) + 0.3}] [expr {$vl + 0.9}] [expr {$::ty(d2) - 0.3}]
    # g line: the lower gate trunk down into the gap
    rect m1 $gl [expr {$yn - 5.1}] [expr {$gl + 1}] [expr {$::ty(ybot) + 1}]

    # inverters
    inv $x1 $yn $yp 2 1 5 1 [expr {$::ty(v1) + 1}] $::ty(d2)
    set t1 $::inv_trunk
    inv $x2 $yn $yp 4 1 10 1 [expr {$::ty(v1) + 1}] $::ty(d2)
    set t2 $::inv_trunk
    # c: inverter 1's output to inverter 2's gate trunk and to the pull-up (metal2)
    rect m2 [expr {$xr - 0.4}] [expr {$yn - 5.0}] [expr {$t2 + 1}] [expr {$yn - 4.2}]
    via via1 [expr {$t2 + 0.1}] [expr {$yn - 4.9}] [expr {$t2 + 0.9}] [expr {$yn - 4.3}]
    tag c$n m2 [expr {$xr + 1}] [expr {$yn - 4.9}] [expr {$xr + 2}] [expr {$yn - 4.3}]
    # g: inverter 2's output to the g line
    rect m2 [expr {$x2 - 0.5}] [expr {$yn - 5.0}] [expr {$gl + 1}] [expr {$yn - 4.2}]
    via via1 [expr {$gl + 0.1}] [expr {$yn - 4.9}] [expr {$gl + 0.9}] [expr {$yn - 4.3}]
    tag g$n m1 [expr {$gl + 0.1}] [expr {$yn - 3}] [expr {$gl + 0.9}] [expr {$yn - 2}]

    lappend ::tpins $n $t1
    set right [expr {max($gl + 1 + 1.2, [lindex $pl 2] + 1.2)}]
    return $right
}

# ---------------------------------------------------------------------------------------------------
# trim_sec: nine columns (trim_sec_step). Heights (yn = 0 as in trim_pri): vss bus 15..23 (8 um: all
# nine steps' 68.8 mA rms return through it), switch rows from 24 up (1 or 2 rows, 58.2 at most),
# MIM units 59.5..96 (b2's four: two rows of 17.48 um) under the bar at 97..106, the inverter gap
# 0..-9, pfet row (inverter 2's 16 um pfets reach the vdd bus), vsoff line at -21.51, vdd bus -30..-27.
proc trim_sec {} {
    set ::portnum 0
    set ::top trim_sec
    load trim_sec
    array set ::ty {yn 0 yp -9 v1 15 v2 23 ybot 24 mtop 96 bar1 97 bar2 106 d1 -30 d2 -27}
    set ::ty(psrc) [expr {$::ty(yp) - 15 / 2.0 - 1.01 - 4}]
    # section: {unit w, unit l, fingers to a row of step 0}; steps m = 1, 2, 4 units; the switch is
    # one row for step 0, two rows for steps 1 and 2 (step 2's rows twice as long): four rows of the
    # largest switch made the cell 164 um tall for 68 um of switch, two keep the switch band at 34 um
    # and the columns about as wide as the four MIM units above them (b2's rows of 54, 44.3 um, are
    # the widest: 3 um more than its units)
    set secs {f {10 9.99 8} a {15 14.03 18} b {18 17.08 27}}
    set x 0
    set ::tpins {}
    foreach {sec p} $secs {
        lassign $p cw cl nf
        foreach k {0 1 2} R {1 2 2} {
            set m [expr {1 << $k}]
            set x [trim_sec_step $sec$k $x $R [expr {$nf * $m / $R}] $m $cw $cl]
        }
    }
    set xmax $x
    # port bar (out): 68.8 mA rms with all nine on (9 um: 8 um of metal4 holds only 67 mA at 105 C)
    rect m4 0 $::ty(bar1) $xmax $::ty(bar2)
    tem "out bar" m4 [expr {$::ty(bar2) - $::ty(bar1)}] 68.8
    # vss bus: metal2 under metal3, via2 all along
    rect m2 0 $::ty(v1) $xmax $::ty(v2)
    rect m3 0 $::ty(v1) $xmax $::ty(v2)
    rect via2 0.3 [expr {$::ty(v1) + 0.3}] [expr {$xmax - 0.3}] [expr {$::ty(v2) - 0.3}]
    tem "vss bus" m2+m3 [expr {$::ty(v2) - $::ty(v1)}] 68.8
    # vsoff line (metal3) over the pfet row, at the off-node pfets' sources
    rect m3 0 [expr {$::ty(psrc) - 0.5}] $xmax [expr {$::ty(psrc) + 0.5}]
    # vdd bus
    rect m2 0 $::ty(d1) $xmax $::ty(d2)

    # ports (schematic order: out f0 f1 f2 a0 a1 a2 b0 b1 b2 vsoff vdd vss)
    set xm [expr {$xmax / 2.0}]
    pin out m4 [expr {$xm - 10}] [expr {$::ty(bar1) + 0.5}] [expr {$xm + 10}] [expr {$::ty(bar2) - 0.5}]
    foreach {n t} $::tpins {
        pin $n m1 [expr {$t + 0.1}] [expr {$::ty(yp) - 1}] [expr {$t + 0.9}] [expr {$::ty(yp) - 0.2}]
    }
    pin vsoff m3 1 [expr {$::ty(psrc) - 0.4}] 10 [expr {$::ty(psrc) + 0.4}]
    pin vdd m2 1 [expr {$::ty(d1) + 0.2}] 10 [expr {$::ty(d2) - 0.2}]
    pin vss m3 0 [expr {$::ty(v1) + 0.2}] 3 [expr {$::ty(v2) - 0.2}]
    tag vss m3 [expr {$xmax - 3}] [expr {$::ty(v1) + 0.2}] $xmax [expr {$::ty(v2) - 0.2}]
    port make $::portnum
    save_cell trim_sec
}

# One step of trim_sec in the column from x = X; returns the next column's X. The switch is R rows
# (1 or 2) of nf fingers of 15 um, m MIM units of cw x cl. Left to right: the off-node resistor
# (res_high_po 1.41 x 37.7, crossing under the vss bus from the node to vn below), the g line (the
# switch's gate trunk, metal1, down into the inverter gap), the switch (sources on the outer and
# every other rail, drains x on the rails between, the drain rails under a metal3 strap up to the MIM
# plane), the source trunk (metal2 under metal3, for two rows: it takes the upper source rail down
# into the bus; the bottom rail drops in directly). Under the switch, right of the g line:
# inverter 2 (cn -> gn; 24/8 um, 48/16 um for switches of 400 to 799 um, 100/32 um for 800 um and
# more), inverter 1 (4/10 um, n -> cn), the off-node inverter (2 um n, 30 um p from vsoff: n -> vn).
# In the gap: vn in metal3 at the top, the input n in metal3 below it (inverter 1 and the off-node
# inverter), gn in metal2, cn in metal3 at the bottom.
proc trim_sec_step {n X R nf m cw cl} {
    set yn $::ty(yn) ; set yp $::ty(yp)
    # inverter 2's size by the switch's fingers (15 um): 54 and more (810 um) 100/32, 27 to 53 (405 to
    # 795 um) 48/16, fewer 24/8: {n finger w, n fingers, p finger w, p fingers}
    set nft [expr {$nf * $R}]
    set i2 [expr {$nft >= 54 ? {12.5 8 16 2} : ($nft >= 27 ? {12 4 16 1} : {12 2 8 1})}]
    lassign $i2 wn2 nfn2 wp2 nfp2
    set xr [expr {$X + 1.7}]
    set gl [expr {$xr + 1.535 + 0.8}]
    set hx [expr {$nf / 2.0 * $::PITCH + 0.815}]
    set x0 [expr {$gl + 2.06 + $hx}]

    set w 15
    set s [expr {$w + 1.93}]
    set ytop [expr {$::ty(ybot) + $R * $s}]
    set hs [expr {min([dict get {f 2.0 a 3.0 b 4.0} [string index $n 0]], $hx - 0.14)}]
    set sx1 [expr {$x0 - $hs}] ; set sx2 [expr {$x0 + $hs}]
    set rails [dict get {1 {d s} 2 {s d s}} $R]
    set rows {}
    for {set k 0} {$k < $R} {incr k} {
        lappend rows [list [expr {[lindex $rails $k] eq "s" ? 1 : 0}] l]
    }
    trows $x0 $ytop $w $nf $rails $rows $gl 0 $sx1 $sx2
    set dlow $::tr(dlow)
    # the bottom source rail drops into the bus
    rect m2 $::tr(xl) [expr {$::ty(v1) + 0.5}] $::tr(xr) $::ty(ybot)
    set i [dict get {f0 1.61 f1 3.21 f2 6.42 a0 3.35 a1 6.69 a2 13.4 b0 4.87 b1 9.74 b2 19.5} $n]
    if {[string match f* $n]} { set i [expr {$i * 12 / 7.0}] }
    set right [expr {$::tr(xr) + 1.2}]
    if {$R > 1} {
        # source trunk: the upper source rails' share of the step's current (all but the bottom
        # rail's quarter or half) down to the bus
        set or1 [expr {$::tr(xr) + 0.9}] ; set or2 [expr {$or1 + 3}]
        foreach sr $::tr(srails) { rect m2 $::tr(xr) [lindex $sr 0] $or2 [lindex $sr 1] }
        rect m2 $or1 [expr {$::ty(v1) + 0.5}] $or2 [expr {$ytop + 0.3}]
        # (the bottom rail joins the trunk down to the bus: no notch of metal2 between them)
        rect m2 $::tr(xr) [expr {$::ty(v1) + 0.5}] $or2 $::ty(ybot)
        rect m3 $or1 [expr {$::ty(v1) + 0.5}] $or2 [expr {$ytop + 0.3}]
        rect via2 [expr {$or1 + 0.2}] [expr {$::ty(v2) + 0.2}] [expr {$or2 - 0.2}] [expr {$ytop}]
        set right [expr {$or2 + 1.2}]
        # (metal2 and metal3 in parallel, joined by the via2 array all along)
        tem "vss trunk $n" m2+m3 3 [expr {$i * ($R - 1.0) / $R}]
        tem "vss trunk $n via2" via2 [tvias via2 2.6 [expr {$ytop - $::ty(v2) - 0.2}]] [expr {$i * ($R - 1.0) / $R}]
    }
    tem "vss rail $n (bottom)" m2 [expr {$::tr(xr) - $::tr(xl)}] [expr {$i / double($R)}]

    # MIM units over the switch
    set mw [tmims_w $cw $m]
    set xa [expr {max($X + 0.3, $x0 - $mw / 2.0)}]
    set pl [tmims $xa $::ty(mtop) $cw $cl $m $::ty(bar1)]
    set right [expr {max($right, [lindex $pl 2] + 1.2)}]

    # off-node resistor: 1.41 x 37.7, its top head's stub (metal3) to the strap
    set l 37.7
    set yr [expr {$yn - 0.35 + $l / 2.0}]
    tres $xr $yr 1.41 $l
    set yt [expr {$yr + $l / 2.0}]
    via via2 [expr {$xr - 0.3}] [expr {$yt + 0.35}] [expr {$xr + 0.3}] [expr {$yt + 1.6}]
    rect m3 [expr {$xr - 0.4}] [expr {$yt + 0.25}] $x0 [expr {$yt + 1.7}]
    # drain strap: metal3 from the lowest drain rail (and the stub) up into the plane
    rect m3 $sx1 [expr {min($dlow - 3, $yt + 0.25)}] $sx2 [expr {[lindex $pl 1] + 0.5}]
    tag x$n m3 $sx1 [expr {$dlow + 4}] $sx2 [expr {$dlow + 5}]
    tem "x$n strap" m3 [expr {$sx2 - $sx1}] $i
    tem "x$n rail via2 (each drain rail)" via2 [tvias via2 [expr {$sx2 - $sx1 - 0.4}] 5.4] [expr {$i / max(1, $R / 2)}]
    tem "x$n rail" m2 6 [expr {$i / max(1, $R / 2)}]

    # g line: the gate trunk down into the gap
    rect m1 $gl [expr {$yn - 5.1}] [expr {$gl + 1}] [expr {$::ty(ybot) + 1}]

    # inverters: 2, 1, off-node, left to right
    set hx2 [expr {$nfn2 / 2.0 * $::PITCH + 0.815}]
    set x2 [expr {$gl + 1.5 + $hx2 + 2.06}]
    # inverter 1's gate trunk 1.4 um right of inverter 2's guard ring
    set x1 [expr {$x2 + $nfn2 * 0.395 + 5.32}]
    set x3 [expr {$x1 + 6}]
    set vs [expr {$::ty(v1) + 1}]
    inv $x2 $yn $yp $wn2 $nfn2 $wp2 $nfp2 $vs $::ty(d2)
    set t2 $::inv_trunk
    inv $x1 $yn $yp 4 1 10 1 $vs $::ty(d2)
    set t1 $::inv_trunk
    inv $x3 $yn $yp 2 1 15 2 $vs $::ty(d2) $::ty(psrc)
    set t3 $::inv_trunk
    set right [expr {max($right, $x3 + 1.94 + 1.5)}]

    # vn (metal3, top of the gap): the off-node inverter's output to the resistor's bottom head
    via via2 [expr {$x3 - 0.4}] [expr {$yn - 1.2}] [expr {$x3 + 0.4}] [expr {$yn - 0.4}]
    via via2 [expr {$xr - 0.3}] [expr {$yn - 1.2}] [expr {$xr + 0.3}] [expr {$yn - 0.4}]
    rect m2 [expr {$xr - 0.4}] [expr {$yn - 1.3}] [expr {$xr + 0.4}] [expr {$yn - 0.3}]
    rect m3 [expr {$xr - 0.4}] [expr {$yn - 1.3}] [expr {$x3 + 0.5}] [expr {$yn - 0.3}]
    tag v$n m3 [expr {$gl + 0.1}] [expr {$yn - 1.2}] [expr {$gl + 0.9}] [expr {$yn - 0.4}]
    # input n (metal3): inverter 1's and the off-node inverter's gate trunks
    foreach t [list $t1 $t3] {
        via via1 [expr {$t + 0.1}] [expr {$yn - 1.8}] [expr {$t + 0.9}] [expr {$yn - 1.0}]
        via via2 [expr {$t + 0.1}] [expr {$yn - 3.0}] [expr {$t + 0.9}] [expr {$yn - 2.2}]
        rect m2 $t [expr {$yn - 3.1}] [expr {$t + 1}] [expr {$yn - 0.9}]
    }
    rect m3 $t1 [expr {$yn - 3.1}] [expr {$t3 + 1}] [expr {$yn - 2.1}]
    # gn (metal2): inverter 2's output to the g line
    rect m2 $gl [expr {$yn - 5.0}] [expr {$x2 + 0.5}] [expr {$yn - 4.2}]
    via via1 [expr {$gl + 0.1}] [expr {$yn - 4.9}] [expr {$gl + 0.9}] [expr {$yn - 4.3}]
    tag g$n m1 [expr {$gl + 0.1}] [expr {$yn - 3}] [expr {$gl + 0.9}] [expr {$yn - 2}]
    # cn (metal3, bottom of the gap): inverter 1's output to inverter 2's gate trunk
    via via2 [expr {$x1 - 0.4}] [expr {$yn - 7.0}] [expr {$x1 + 0.4}] [expr {$yn - 6.2}]
    via via1 [expr {$t2 + 0.1}] [expr {$yn - 6.1}] [expr {$t2 + 0.9}] [expr {$yn - 5.5}]
    via via2 [expr {$t2 + 0.1}] [expr {$yn - 7.0}] [expr {$t2 + 0.9}] [expr {$yn - 6.2}]
    rect m3 $t2 [expr {$yn - 7.1}] [expr {$x1 + 0.5}] [expr {$yn - 6.1}]
    tag c$n m3 [expr {$t2 + 1.5}] [expr {$yn - 7.0}] [expr {$t2 + 2.5}] [expr {$yn - 6.2}]

    lappend ::tpins $n $t1
    return $right
}
