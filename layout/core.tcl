# mirrortank core: the three leaf cells pa_cell, bank_pri and bank_sec, drawn from the kit's device
# generators (sky130::*_draw) with straight wiring written here. Run by `make layout`:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl
# It writes build/gds/CELL.gds for each cell (CORE_CELLS and CORE_OUT override the cells and folder;
# CORE_DRC=1 also runs Magic's full DRC and prints the count). Coordinates are in um. Each distinct
# device is a subcell drawn by its generator; all wiring, vias and labels are in the cell's top.
#
# Conventions used by all three cells:
#   - MOS devices are rows of fingers (g5v0d10v5, L 0.5 um, pitch 0.79 um; about 15 um wide in the
#     cascode and the switches). Each row has vertical metal1 strips on its source/drain contacts;
#     metal2 rails run across the rows and take a via1 only on the strips of their own net. Gate
#     contacts sit in a metal1 bar above and below every row. Each generator call draws its own guard
#     ring: p+ for an nfet (the body, tied to vss), n+ for a pfet (tied to vdd).
#   - MIM capacitors are 30 um wide units (cap_mim_m3_1), one unit size per section, of the schematic's
#     w and l; a section's bottom plates share one metal3 plane, its top plates (metal4) rise in
#     metal4 spines to a bar above the array.
#   - Every port is labelled on metal; inner nets carry the schematic's names as labels.

set OUT [expr {[info exists ::env(CORE_OUT)] ? $::env(CORE_OUT) : "build/gds"}]
file mkdir $OUT

# ---- Drawing helpers (um)

proc g {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

# A label on a layer over a rectangle (the net's name in the extracted netlist).
proc tag {name layer x1 y1 x2 y2} {
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    label $name c $layer
}

# Port: a label that is also a port of the cell, in the schematic's order.
set ::portnum 0
proc pin {name layer x1 y1 x2 y2} {
    tag $name $layer $x1 $y1 $x2 $y2
    port make [incr ::portnum]
    set ::pidx($name) $::portnum
}

# One more label of a port already made (the same net, where the level above lands on it): it takes
# the port's own index, so the port stays one.
proc pinalso {name layer x1 y1 x2 y2} {
    tag $name $layer $x1 $y1 $x2 $y2
    port make $::pidx($name)
}

# A via of one type over a rectangle, with both its metals grown 0.1 um around it (enclosure rules).
proc via {type x1 y1 x2 y2} {
    set metals [dict get {mcon {li m1} via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}} $type]
    foreach m $metals { rect $m [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}] }
    rect $type $x1 $y1 $x2 $y2
}

proc at {x y} { box values [g $x]um [g $y]um [g $x]um [g $y]um }

# ---- High-current wiring (review R18; project issue "Step 5", item 1)
#
# Electromigration limits at 105 C. The kit's technology LEF (sky130_fd_sc_hd, nom corner, layers met1
# to met5 and their vias) gives each limit at Tj = 90 C only and says nothing of other temperatures:
#   met1, met2  2.8 mA/um average (DC), 6.1 mA/um rms      mcon 0.36 mA, via(1) 0.29 mA a cut (DC)
#   met3, met4  6.8 mA/um DC, 14.9 mA/um rms               via2, via3 0.48 mA a cut (DC)
#   met5        10.17 mA/um DC, 22.34 mA/um rms            via4 2.49 mA a cut (DC)
# Derating to 105 C (done here, not the kit's): Black's law for the same lifetime, with an activation
# energy of 0.9 eV and a current exponent of 2 (aluminium), gives exp(0.9 eV / (2 k) (1/378.15 K -
# 1/363.15 K)) = 0.565. It is applied to the rms limits too (conservative: those are heating limits)
# and each via's DC limit is applied to its rms current (the LEF has no rms figure for a cut):
#   met1, met2  1.58 mA/um DC, 3.45 mA/um rms              via(1) 0.164 mA a cut
#   met3, met4  3.84 mA/um DC, 8.42 mA/um rms              via2, via3 0.271 mA a cut
#   met5        5.75 mA/um DC, 12.6 mA/um rms              via4 1.41 mA a cut
# Currents (worst corner): two runs of the pa bench on the extracted core of 71dbf00 with 0 V probes
# added in a scratch copy at each cell's ports (not committed):
#   run P700:  signoff sim signoff/mirrortank.toml pa --corner ff_cold --at band=700 --at temp=-40
#              --at vdd=3.6 --samples 0 -j 1 (both bits on, the largest bank currents)
#   run P1200: the same at band=1200 (both bits off; the largest gate-drive current)
#   pa_cell    drain 71.8 mA DC, 110.0 mA rms; sources 71.8 mA DC, 106.0 mA rms (P700);
#              drv (the gate's feed through Cc) 34.6 mA rms (P1200), 1.4 mA rms at P700's 700 MHz
#   bank_pri   drain 108.6 mA rms, vss 108.2 mA rms (P700); 75.4 / 39.2 mA rms (P1200)
#   bank_sec   out 252.4 mA rms, vss 252.1 mA rms (P700); 179.0 / 178.7 mA rms (P1200, Cf and the off
#              sections' displacement current)
# Per section (P700, split by the sections' capacitance, not probed): bank_pri Cf 12, bit a 40, bit b
# 56 mA rms; bank_sec Cf 41, bit a 86, bit b 125 mA rms; bank_sec's Cf return is sized for the whole
# 179 mA of P1200 (an upper bound on its share).
# `make layout` prints one EM line a path (build/layout.log): its current, its narrowest metal and its
# via cuts against these limits (OVER where one is exceeded); the cut counts in the comments are those.
set ::EM {m1 {1.58 3.45} m2 {1.58 3.45} m3 {3.84 8.42} m4 {3.84 8.42} m5 {5.75 12.6}}
set ::EMVIA {via1 0.164 via2 0.271 via3 0.271 via4 1.41}
# Cut pitch of each via type in Magic's arrays (um); a rectangle a x b holds floor(a/p) floor(b/p).
set ::VPITCH {via1 0.32 via2 0.4 via3 0.4 via4 1.6}
proc cuts {type x1 y1 x2 y2} {
    set p [dict get $::VPITCH $type]
    return [expr {int(floor(($x2 - $x1) / $p + 1e-6)) * int(floor(($y2 - $y1) / $p + 1e-6))}]
}

# A via array as tiles of at most ::VTILE um a side, 0.4 um apart (via4: 0.8 um), not one area: Magic's
# resistance extraction gives each via area one node at its centre, so one long array would send its
# current along the metal below to that centre (seen: 0.23 ohm of metal2 to the middle of a 44 um
# via2 area under bank_sec's vss label). Returns the cuts drawn.
set ::VTILE 4.0
proc vtiles {type x1 y1 x2 y2} {
    set gap [expr {$type eq "via4" ? 0.8 : 0.4}]
    set t [expr {$type eq "via4" ? 4.8 : $::VTILE}]
    set nx [expr {max(1, int(ceil(($x2 - $x1 + $gap) / ($t + $gap))))}]
    set ny [expr {max(1, int(ceil(($y2 - $y1 + $gap) / ($t + $gap))))}]
    set wx [expr {($x2 - $x1 - ($nx - 1) * $gap) / $nx}]
    set wy [expr {($y2 - $y1 - ($ny - 1) * $gap) / $ny}]
    set n 0
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            set a1 [expr {$x1 + $i * ($wx + $gap)}] ; set b1 [expr {$y1 + $j * ($wy + $gap)}]
            rect $type $a1 $b1 [expr {$a1 + $wx}] [expr {$b1 + $wy}]
            incr n [cuts $type $a1 $b1 [expr {$a1 + $wx}] [expr {$b1 + $wy}]]
        }
    }
    return $n
}

# A stack of metals from lo up to hi (m2..m5) over one rectangle: every metal over the whole of it,
# via2 and via3 arrays inset 0.15 um, the via4 array 0.4 um (its enclosures). Adds the cuts to
# ::nvia(name,type) for the log's VIAS lines.
proc upstack {name x1 y1 x2 y2 {lo m2} {hi m5}} {
    set metals {m2 m3 m4 m5}
    set vias {m2 via2 m3 via3 m4 via4}
    set i1 [lsearch $metals $lo] ; set i2 [lsearch $metals $hi]
    foreach m [lrange $metals $i1 $i2] { rect $m $x1 $y1 $x2 $y2 }
    for {set i $i1} {$i < $i2} {incr i} {
        set v [dict get $vias [lindex $metals $i]]
        set in [expr {$v eq "via4" ? 0.4 : 0.15}]
        set n [vtiles $v [expr {$x1 + $in}] [expr {$y1 + $in}] [expr {$x2 - $in}] [expr {$y2 - $in}]]
        if {![info exists ::nvia($name,$v)]} { set ::nvia($name,$v) 0 }
        incr ::nvia($name,$v) $n
    }
}

# A via array of one type over a rectangle whose metals the caller has drawn; counted like upstack's.
proc varray {name type x1 y1 x2 y2} {
    set n [vtiles $type $x1 $y1 $x2 $y2]
    if {![info exists ::nvia($name,$type)]} { set ::nvia($name,$type) 0 }
    incr ::nvia($name,$type) $n
}

# The log's record of one high-current path: its current (mA, "dc" or "rms"), its narrowest metal
# (layer and width, um) and its via counts, against the 105 C limits above.
proc em {name ma kind layer width} {
    set lim [lindex [dict get $::EM $layer] [expr {$kind eq "dc" ? 0 : 1}]]
    set cap [expr {$lim * $width}]
    set line [format "EM %s %.1f mA %s on %s %.2f um: limit %.1f mA" $name $ma $kind $layer $width $cap]
    foreach v {via1 via2 via3 via4} {
        if {[info exists ::nvia($name,$v)]} {
            set vl [expr {$::nvia($name,$v) * [dict get $::EMVIA $v]}]
            append line [format ", %s %d cuts (%.0f mA)" $v $::nvia($name,$v) $vl]
            if {$vl < $ma} { append line " OVER" }
        }
    }
    if {$cap < $ma} { append line " OVER" }
    puts $line
}


# The generators draw at the origin of the cell being edited, so each distinct device is drawn once
# in its own subcell (named after the leaf cell and its sizes) and placed with its origin at (x, y).
set ::made {}
proc place {dev tag params x y} {
    set parent $::top
    set name [string map {. p} "${parent}_${tag}"]
    if {[lsearch -exact $::made $name] < 0} {
        load $name
        sky130::sky130_fd_pr__${dev}_draw [dict merge [sky130::sky130_fd_pr__${dev}_defaults] $params]
        lappend ::made $name
        load $parent
    }
    at $x $y
    getcell $name child 0 0
}

# nfet_g5v0d10v5 rows centred at (x, y): nf fingers of w um, m rows, with a guard ring whose top and
# bottom sides carry metal1 (for the body's tie to vss).
proc nfet5 {x y w nf m} {
    place nfet_g5v0d10v5 n${w}x${nf}x${m} [list w $w l 0.5 nf $nf m $m viagt 100 viagb 100] $x $y
}

# Geometry of an nfet5 row (measured from the generator, L 0.5 um):
#   strip i (0..nf) centre x: x0 + (i - nf/2) * 0.79, metal1 0.23 wide, y within row centre +- w/2
#   finger j (0..nf-1) gate pad: x0 + (j + 0.5 - nf/2) * 0.79 +- 0.23, y at row centre +- (w/2 + 0.16 .. w/2 + 0.39)
#   rows of one call are w + 1.09 apart; the guard ring's metal1 is centred w/2 + 0.965 beyond the
#   outer row's centre, and spans x0 +- (nf/2 * 0.79 + 0.645)
set PITCH 0.79
proc strip_x {x0 nf i} { return [expr {$x0 + ($i - $nf / 2.0) * $::PITCH}] }
proc pad_x {x0 nf j} { return [expr {$x0 + ($j + 0.5 - $nf / 2.0) * $::PITCH}] }

# via1 on the strips of one parity (0 even, 1 odd) of a row, over y1..y2.
proc strip_vias {x0 nf parity y1 y2} {
    for {set i $parity} {$i <= $nf} {incr i 2} {
        set xs [strip_x $x0 $nf $i]
        rect m1 [expr {$xs - 0.13}] [expr {$y1 - 0.03}] [expr {$xs + 0.13}] [expr {$y2 + 0.03}]
        rect via1 [expr {$xs - 0.13}] $y1 [expr {$xs + 0.13}] $y2
    }
}

# The metal1 gate bar of a row at height yc (pad centre), from xa to xb (it covers every pad).
proc gate_bar {yc xa xb} {
    rect m1 $xa [expr {$yc - 0.115}] $xb [expr {$yc + 0.115}]
}

# One MIM unit (w x l um) of cap_mim_m3_1 centred on its cell at (x, y).
proc mim {x y w l} {
    place cap_mim_m3_1 c${w}x${l} [list w $w l $l nx 1 ny 1] $x $y
}

# A column of MIM units (w x l) at x, one per y in ys: top plates joined by metal4 bridges up to ytop
# (the bar above the array), bottom plates left to the caller's metal3 plane. Returns nothing.
proc mim_column {x ys w l ytop} {
    foreach y $ys { mim $x $y $w $l }
    set ylo [lindex [lsort -real $ys] 0]
    # a 24 um metal4 spine through the unit cells, over the top plates, up to the bar (step 5: 6 um
    # put 0.25 ohm of metal4 between neighbouring units of a column)
    rect m4 [expr {$x - 12}] $ylo [expr {$x + 12}] $ytop
}

# via4 from a column's metal4 spine (mim_column) to a metal5 plane over the array, in the gaps
# between its units only (Magic refuses a via4 over a unit's own metal4, the MIM cell's top plate):
# the units (30 x l) at ys, the spine up to ybar. Counted under name.
proc spine_vias {name x ys l ybar} {
    set ys [lsort -real $ys]
    set e [expr {$l / 2.0 + 0.14 + 0.5}]
    for {set k 0} {$k < [llength $ys]} {incr k} {
        set y1 [expr {[lindex $ys $k] + $e}]
        set y2 [expr {$k + 1 < [llength $ys] ? [lindex $ys [expr {$k + 1}]] - $e : $ybar - 1.0}]
        if {$y2 - $y1 >= 0.8} { varray $name via4 [expr {$x - 11.6}] $y1 [expr {$x + 11.6}] $y2 }
    }
}

# ---------------------------------------------------------------------------------------------------
# A series pair of nfet_g5v0d10v5 (lower device: source at the outer rails, gate from the left trunk;
# upper device: drain at the centre rail, gate from the right trunk), centred at (x0, y0), each device
# in two rows of nf fingers of w um:
#   y0 + 3/2 s   lower device, row a   (outer rail above, mid rail below)
#   y0 + 1/2 s   upper device, row a   (mid rail above, centre rail below)
#   y0 - 1/2 s   upper device, row b   (centre rail above, mid rail below)
#   y0 - 3/2 s   lower device, row b   (mid rail above, outer rail below)
# with s = w + 1.93 um, so neighbouring rows share the guard ring between them and the stack is
# mirrored about its centre rail, and each device's two rows about its own rails. The outer rails
# join in a metal2 trunk on the right, the mid rails in a metal2 trunk on the left; the centre rail
# rises to a metal3 band over it. Each gate trunk (metal1) has a via1/via2 stack at y0 (metal3 there).
# Sets ::st(...) to the x of the trunks for the caller's wiring.
proc stack {x0 y0 w nf} {
    set s [expr {$w + 1.93}]
    set h [expr {$w / 2.0}]
    set ya [expr {$y0 + 1.5 * $s}] ; set y2a [expr {$y0 + 0.5 * $s}]
    set y2b [expr {$y0 - 0.5 * $s}] ; set yb [expr {$y0 - 1.5 * $s}]
    set yr [expr {2.0 * $s}]
    foreach y [list $ya $y2a $y2b $yb] { nfet5 $x0 $y $w $nf 1 }
    set hx [expr {$nf / 2.0 * $::PITCH + 0.815}]
    set xl [expr {$x0 - $hx + 0.14}] ; set xr [expr {$x0 + $hx - 0.14}]
    set tl1 [expr {$x0 - $hx - 2.06}] ; set tl2 [expr {$x0 - $hx - 1.06}]
    set ml1 [expr {$x0 - $hx - 5.56}] ; set ml2 [expr {$x0 - $hx - 3.06}]
    set tr1 [expr {$x0 + $hx + 1.06}] ; set tr2 [expr {$x0 + $hx + 2.06}]
    set or1 [expr {$x0 + $hx + 3.06}] ; set or2 [expr {$x0 + $hx + 5.56}]
    array set ::st [list tl $tl1 tr $tr1 ml $ml1 or $or1 or2 $or2 xl $xl xr $xr \
        top [expr {$y0 + $yr + 0.3}] bot [expr {$y0 - $yr - 0.3}]]

    # metal2 rails (y ranges inside the rows' strips, so a via1 lands only where it is placed)
    rect m2 $xl [expr {$ya + 0.6}] $or2 [expr {$y0 + $yr + 0.3}]
    rect m2 $xl [expr {$y0 - $yr - 0.3}] $or2 [expr {$yb - 0.6}]
    rect m2 $ml1 [expr {$y2a + 0.6}] $xr [expr {$ya - 0.6}]
    rect m2 $ml1 [expr {$yb + 0.6}] $xr [expr {$y2b - 0.6}]
    rect m2 $xl [expr {$y2b + 0.6}] $xr [expr {$y2a - 0.6}]
    rect m2 $ml1 [expr {$yb + 0.6}] $ml2 [expr {$ya - 0.6}]
    rect m2 $or1 [expr {$y0 - $yr - 0.3}] $or2 [expr {$y0 + $yr + 0.3}]

    # lower device: odd strips outer, even strips mid. Upper device: even strips centre, odd strips mid.
    strip_vias $x0 $nf 1 [expr {$ya + 0.8}] [expr {$ya + $h - 0.2}]
    strip_vias $x0 $nf 1 [expr {$yb - $h + 0.2}] [expr {$yb - 0.8}]
    strip_vias $x0 $nf 0 [expr {$ya - $h + 0.2}] [expr {$ya - 0.8}]
    strip_vias $x0 $nf 0 [expr {$yb + 0.8}] [expr {$yb + $h - 0.2}]
    strip_vias $x0 $nf 1 [expr {$y2a + 0.8}] [expr {$y2a + $h - 0.2}]
    strip_vias $x0 $nf 0 [expr {$y2a - $h + 0.2}] [expr {$y2a - 0.8}]
    strip_vias $x0 $nf 0 [expr {$y2b + 0.8}] [expr {$y2b + $h - 0.2}]
    strip_vias $x0 $nf 1 [expr {$y2b - $h + 0.2}] [expr {$y2b - 0.8}]
    ring_vias $x0 $nf [expr {$y0 + $yr}]
    ring_vias $x0 $nf [expr {$y0 - $yr}]

    # gates: pad rows at row centre +- (w/2 + 0.275)
    set padl [expr {[pad_x $x0 $nf 0] - 0.23}]
    set padr [expr {[pad_x $x0 $nf [expr {$nf - 1}]] + 0.23}]
    set po [expr {$h + 0.275}]
    foreach y [list $ya $yb] {
        gate_bar [expr {$y + $po}] $tl1 $padr
        gate_bar [expr {$y - $po}] $tl1 $padr
    }
    foreach y [list $y2a $y2b] {
        gate_bar [expr {$y + $po}] $padl $tr2
        gate_bar [expr {$y - $po}] $padl $tr2
    }
    rect m1 $tl1 [expr {$yb - $h - 0.39}] $tl2 [expr {$ya + $h + 0.39}]
    rect m1 $tr1 [expr {$y2b - $h - 0.39}] $tr2 [expr {$y2a + $h + 0.39}]

    # centre rail up to metal3
    rect m3 [expr {$xl + 0.3}] [expr {$y2b + 0.865}] [expr {$xr - 0.3}] [expr {$y2a - 0.865}]
    rect via2 [expr {$xl + 0.8}] [expr {$y2b + 1.265}] [expr {$xr - 0.8}] [expr {$y2a - 1.265}]

    # gate trunks to metal3 at y0
    via via1 [expr {$tl1 + 0.1}] [expr {$y0 - 3}] [expr {$tl2 - 0.1}] [expr {$y0 - 1}]
    via via2 [expr {$tl1 + 0.1}] [expr {$y0 + 1}] [expr {$tl2 - 0.1}] [expr {$y0 + 3}]
    rect m2 $tl1 [expr {$y0 - 3.1}] $tl2 [expr {$y0 + 3.1}]
    via via1 [expr {$tr1 + 0.1}] [expr {$y0 - 4.5}] [expr {$tr2 - 0.1}] [expr {$y0 - 2.5}]
    via via2 [expr {$tr1 + 0.1}] [expr {$y0 - 1}] [expr {$tr2 - 0.1}] [expr {$y0 + 1}]
    rect m2 $tr1 [expr {$y0 - 4.6}] $tr2 [expr {$y0 + 1.1}]
}

# via1 from a guard ring's metal1 side (centred at y) to the metal2 above it.
proc ring_vias {x0 nf y} {
    set rh [expr {$nf / 2.0 * $::PITCH + 0.645}]
    set in [expr {$rh > 5 ? 1.27 : 0.3}]
    rect m1 [expr {$x0 - $rh + $in - 0.1}] [expr {$y - 0.13}] [expr {$x0 + $rh - $in + 0.1}] [expr {$y + 0.13}]
    rect via1 [expr {$x0 - $rh + $in}] [expr {$y - 0.13}] [expr {$x0 + $rh - $in}] [expr {$y + 0.13}]
}

# An inverter of nfet_g5v0d10v5 over pfet_g5v0d10v5 at x: nf fingers of w um each. The nfet's bottom
# guard ring is at yn, the pfet's top ring at yp (below it); between them the output strap (metal2,
# at x) joins the two drains. The nfet's sources and body rise in metal2 to y = vss (a bus above), the
# pfet's fall to y = vdd (a bus below). The gates join in a metal1 trunk on the left; ::inv_trunk is
# its left edge.
proc inv {x yn yp wn nfn wp nfp vss vdd {psrc ""}} {
    set cn [expr {$yn + $wn / 2.0 + 0.965}]
    set cp [expr {$yp - $wp / 2.0 - 1.01}]
    nfet5 $x $cn $wn $nfn 1
    place pfet_g5v0d10v5 p${wp}x${nfp} [list w $wp l 0.5 nf $nfp m 1 viagt 100 viagb 100] $x $cp
    set hn [expr {$nfn / 2.0 * $::PITCH + 0.6}]
    set hp [expr {$nfp / 2.0 * $::PITCH + 0.6}]
    # nfet: odd strips vss (upper half), even strips out (lower half)
    strip_vias $x $nfn 1 [expr {$cn + 0.25}] [expr {$cn + $wn / 2.0 - 0.2}]
    strip_vias $x $nfn 0 [expr {$cn - $wn / 2.0 + 0.2}] [expr {$cn - 0.25}]
    rect m2 [expr {$x - $hn}] [expr {$cn + 0.15}] [expr {$x + $hn}] $vss
    rect m2 [expr {$x - $hn}] $yn [expr {$x + $hn}] [expr {$cn - 0.25}]
    ring_vias $x $nfn [expr {$cn + $wn / 2.0 + 0.965}]
    # pfet: even strips out (upper half), odd strips vdd (lower half)
    strip_vias $x $nfp 0 [expr {$cp + 0.25}] [expr {$cp + $wp / 2.0 - 0.2}]
    strip_vias $x $nfp 1 [expr {$cp - $wp / 2.0 + 0.2}] [expr {$cp - 0.25}]
    rect m2 [expr {$x - $hp}] [expr {$cp + 0.15}] [expr {$x + $hp}] $yp
    if {$psrc eq ""} {
        rect m2 [expr {$x - $hp}] $vdd [expr {$x + $hp}] [expr {$cp - 0.25}]
    } else {
        # sources on their own rail, taken up to metal3 at y = psrc; the body alone to the vdd bus
        rect m2 [expr {$x - $hp}] [expr {$cp - $wp / 2.0}] [expr {$x + $hp}] [expr {$cp - 0.25}]
        via via2 [expr {$x - 1}] [expr {$psrc - 0.4}] [expr {$x + 1}] [expr {$psrc + 0.4}]
        rect m2 [expr {$x - $hp}] $vdd [expr {$x + $hp}] [expr {$cp - $wp / 2.0 - 0.7}]
    }
    ring_vias $x $nfp [expr {$cp - $wp / 2.0 - 1.01}]
    # output strap
    rect m2 [expr {$x - 0.5}] $yp [expr {$x + 0.5}] $yn
    # gates
    set hx [expr {max($nfn, $nfp) / 2.0 * $::PITCH + 0.815}]
    set t1 [expr {$x - $hx - 2.06}] ; set t2 [expr {$x - $hx - 1.06}]
    set ::inv_trunk $t1
    gate_bar [expr {$cn + $wn / 2.0 + 0.275}] $t1 [expr {[pad_x $x $nfn [expr {$nfn - 1}]] + 0.23}]
    gate_bar [expr {$cn - $wn / 2.0 - 0.275}] $t1 [expr {[pad_x $x $nfn [expr {$nfn - 1}]] + 0.23}]
    gate_bar [expr {$cp + $wp / 2.0 + 0.32}] $t1 [expr {[pad_x $x $nfp [expr {$nfp - 1}]] + 0.23}]
    gate_bar [expr {$cp - $wp / 2.0 - 0.32}] $t1 [expr {[pad_x $x $nfp [expr {$nfp - 1}]] + 0.23}]
    rect m1 $t1 [expr {$cp - $wp / 2.0 - 0.435}] $t2 [expr {$cn + $wn / 2.0 + 0.39}]
}

# res_high_po of width w (0.35 or 1.41) and length l, vertical, centred at (x, y); its ends are taken
# up to metal2 and via2 beyond the resistor's guard ring: metal3 pads at y +- (l/2 + 3.5).
proc rpoly {x y w l} {
    set kind [dict get {0.35 0p35 1.41 1p41} $w]
    place res_high_po_$kind r${kind}x${l} [list w $w l $l nx 1] $x $y
    set e [expr {$l / 2.0}]
    foreach sg {1 -1} {
        set y1 [expr {$y + $sg * ($e + 0.05)}] ; set y2 [expr {$y + $sg * ($e + 1.9)}]
        rect m1 [expr {$x - 0.2}] [expr {min($y1, $y2)}] [expr {$x + 0.2}] [expr {max($y1, $y2)}]
        via via1 [expr {$x - 0.15}] [expr {min($y1, $y2) + 0.2}] [expr {$x + 0.15}] [expr {max($y1, $y2) - 0.2}]
        set y3 [expr {$y + $sg * ($e + 3.0)}] ; set y4 [expr {$y + $sg * ($e + 4.0)}]
        rect m2 [expr {$x - 0.4}] [expr {min($y1, $y4) + 0.1}] [expr {$x + 0.4}] [expr {max($y1, $y4) - 0.1}]
        via via2 [expr {$x - 0.3}] [expr {min($y3, $y4)}] [expr {$x + 0.3}] [expr {max($y3, $y4)}]
    }
}

# ---------------------------------------------------------------------------------------------------
# pa_cell: the cascode. Both devices are 150 fingers of 15 um (2.25 mm), in the stack above (rows of
# 75): XM1 is the lower device (gate vgb, sources on the vss rails), XM2 the upper (gate vcas, drain on
# the centre rail). The gate coupling cap Cc (11 units, drv over vgb) stands to the left, the cascode
# decoupling Cd (11 units, vcas over vss) to the right.
proc pa_cell {} {
    global OUT
    set ::portnum 0
    array unset ::nvia
    set ::top pa_cell
    load pa_cell
    stack 0 0 15 75

    # caps: unit cells 33.06 x 31.6 um; rows at +-15.8 and +-47.4; the outer column lacks its bottom unit
    set rows {-47.4 -15.8 15.8 47.4}
    set ytop 66.2
    # Cc (left): top plates drv, bottom plates vgb
    set cx {-55.93 -88.99 -122.05}
    mim_column [lindex $cx 0] $rows 30 30 $ytop
    mim_column [lindex $cx 1] $rows 30 30 $ytop
    mim_column [lindex $cx 2] [lrange $rows 1 end] 30 30 $ytop
    rect m3 -137.98 -62.6 -40 62.6
    rect m4 -137.7 63.2 -40 $ytop
    # Cd (right): top plates vcas, bottom plates vss
    set dx {55.93 88.99 122.05}
    mim_column [lindex $dx 0] $rows 30 30 $ytop
    mim_column [lindex $dx 1] $rows 30 30 $ytop
    mim_column [lindex $dx 2] [lrange $rows 1 end] 30 30 $ytop
    rect m3 40 -62.6 137.98 62.6
    rect m4 40.2 63.2 136.4 $ytop

    # vgb: the gate's feed, 34.6 mA rms (run P1200; 1.4 mA at P700's 700 MHz). Cc's bottom plane
    # (metal3) reaches the left gate trunk over its whole height (8.4 x 66.6 um of metal3: the current
    # crosses 66.6 um, 560 mA rms at 105 C); the metal1 trunk is 5 um wide (17 mA rms at 105 C; it
    # carries at most one gate bar's quarter, 8.7 mA, from the islands to the inner bars); it takes the
    # metal3 through metal2 islands above and below the mid rails (via1 and via2 side by side, counted
    # below) and at y0 (the stack's own via1 and via2).
    rect m3 -40 0.9 $::st(tl) 3.1
    set tl $::st(tl)
    set s [expr {15 + 1.93}]
    set ya [expr {1.5 * $s}]
    rect m1 [expr {$tl - 4}] [expr {-$ya - 7.5 - 0.39}] $tl [expr {$ya + 7.5 + 0.39}]
    rect m3 -40 -33.3 [expr {$tl + 0.9}] 33.3
    foreach sg {1 -1} {
        set i1 [expr {$sg * ($ya - 0.3)}] ; set i2 [expr {$sg * ($ya + 7.8)}]
        set y1 [expr {min($i1, $i2)}] ; set y2 [expr {max($i1, $i2)}]
        rect m2 [expr {$tl - 3.8}] $y1 [expr {$tl + 0.9}] $y2
        varray vgb via1 [expr {$tl - 3.6}] [expr {$y1 + 0.2}] [expr {$tl - 1.6}] [expr {$y2 - 0.2}]
        varray vgb via2 [expr {$tl - 1.3}] [expr {$y1 + 0.2}] [expr {$tl + 0.7}] [expr {$y2 - 0.2}]
    }
    em vgb 34.6 rms m3 66.6
    em vgb_trunk 8.7 rms m1 5
    # The gate bars themselves are the generator's: metal1 0.23 um, about 60 um long, four to a device
    # (above and below each row), each fed from the left trunk only: 8.7 mA rms at the trunk's end
    # against 0.8 mA rms for 0.23 um of metal1 at 105 C. Not met (see the step's report).

    # drain: the centre rail's metal3 band (15.2 x 60.3 um) with metal4 and a metal5 pad over it
    # through via3 and via4 arrays. 71.8 mA DC, 110.0 mA rms (P700): 15.2 um each of metal3 and
    # metal4 (117 mA DC, 256 mA rms at 105 C) and of metal5 (87 mA DC, 192 mA rms).
    upstack drain [expr {$::st(xl) + 0.3}] -7.6 [expr {$::st(xr) - 0.3}] 7.6 m3 m5
    em drain 71.8 dc m3 30.4

    # sources: the outer rails (vss, 7.9 x 66 um of metal2 each) up through via stacks over their whole
    # length into a metal5 plane over and beside the stack (top, bottom, and a joint on the right),
    # which reaches the cell's top and bottom edges, where vss is labelled. 71.8 mA DC, 106.0 mA rms
    # (P700), half a rail: each rail's current rises where it enters the rail; the plane's 70 um of
    # metal5 carries 400 mA DC at 105 C.
    foreach sg {1 -1} {
        set i1 [expr {$sg * ($ya + 0.9)}] ; set i2 [expr {$sg * ($::st(top) - 0.3)}]
        upstack pa_src [expr {$::st(xl) + 0.3}] [expr {min($i1, $i2)}] [expr {$::st(or2) - 0.3}] [expr {max($i1, $i2)}]
    }
    rect m5 -31 26.0 39.5 66.2
    rect m5 -31 -62.6 39.5 -26.0
    rect m5 37 -62.6 39.5 66.2
    em pa_src 71.8 dc m5 70
    # vcas: the right trunk's metal3 up through via3 to metal4, to Cd's first column
    rect m3 $::st(tr) -1.1 [expr {$::st(tr) + 1}] 4.6
    via via3 [expr {$::st(tr) + 0.1}] 2.5 [expr {$::st(tr) + 0.9}] 4.5
    rect m4 $::st(tr) 2.4 [expr {[lindex $dx 0] - 3}] 4.6
    # vss: the right trunk (metal2) -> via2 -> metal3 to Cd's bottom plane
    rect m3 $::st(or) -10 40 -5
    via via2 [expr {$::st(or) + 0.2}] -9.8 [expr {$::st(or2) - 0.2}] -5.2

    # ports (schematic order: drain drv vgb vcas vss) and the inner node
    pin drain m3 -10 -2 10 2
    pin drv m4 -100 64 -80 65.5
    pin vgb m1 [expr {$::st(tl) + 0.1}] -20 [expr {$::st(tl) + 0.9}] -10
    pin vcas m1 [expr {$::st(tr) + 0.1}] -10 [expr {$::st(tr) + 0.9}] -6
    pin vss m2 [expr {$::st(or) + 0.1}] -20 [expr {$::st(or2) - 0.1}] -12
    tag mid m2 [expr {$::st(ml) + 0.1}] -4 [expr {$::st(ml) + 2.4}] 4
    pinalso drain m5 -10 -2 10 2
    pinalso vss m5 -20 64.2 20 66.2
    pinalso vss m5 -20 -62.6 20 -60.6

    save_cell pa_cell
}

# ---------------------------------------------------------------------------------------------------
# bank_pri: one row of MIM units (x = 0, 33.06, ...): Cf (1 unit 30 x 17.8), Ca (2 units 30 x 28.8),
# Cb (3 units 30 x 27), each section's units alike and of the schematic's size. Top plates (drain)
# join in a metal4 bar above; each section's bottom plates share a metal3 plane. Under each switched
# section stands its switch, the series pair as a stack (lower device gate ag/bg, upper gate vdd,
# centre rail xa/xb rising in metal3 into the section's plane). Beside each stack, its off-node
# pull-up (res_high_po 0.35 x 50) from the section's plane down to ab/bb. Under the stacks: the vss bus,
# the nfet row of the local buffers, the pfet row, the vdd bus.
proc bank_pri {} {
    set ::portnum 0
    array unset ::nvia
    set ::top bank_pri
    load bank_pri
    set pitch 33.06
    # sections: {x l} of each unit
    set cf {0}
    set ca [list $pitch [expr {2 * $pitch}]]
    set cb [list [expr {3 * $pitch}] [expr {4 * $pitch}] [expr {5 * $pitch}]]
    set ytop 19.5
    # MIM lengths of the schematic (cells/bank_pri.spice, step 5's re-centred sections), w 30
    set lf 4.20 ; set la 26.09 ; set lb 24.70
    foreach x $cf { mim_column $x {0} 30 $lf $ytop }
    foreach x $ca { mim_column $x {0} 30 $la $ytop }
    foreach x $cb { mim_column $x {0} 30 $lb $ytop }
    # the top-plate bar (drain): from 0.5 um above the units (l/2 + 0.14) up to ytop
    set ybar [expr {max($lf, $la, $lb) / 2.0 + 0.64}]
    rect m4 -15.7 $ybar [expr {5 * $pitch + 14.2}] $ytop
    # bottom-plate planes over +-15.2 (any l up to 30), so the centre rails' straps always meet them
    rect m3 [expr {[lindex $ca 0] - 15.93}] -15.2 [expr {[lindex $ca end] + 15.93}] 15.2
    rect m3 [expr {[lindex $cb 0] - 15.93}] -15.2 [expr {[lindex $cb end] + 15.93}] 15.2

    # drain: a metal5 plane over the array (195 um wide), on the bar through via4 along all of it and
    # on the spines above the units. Current 108.6 mA rms (run P700; 75.4 at P1200): metal5 195 um
    # carries 2460 mA rms at 105 C; via4 160 cuts in tiles, 226 mA; a spine carries one unit, at most
    # 19 mA rms (a third of bit b's 56 mA), against 202 mA rms for 24 um of metal4.
    rect m5 -15.7 -13 [expr {5 * $pitch + 14.2}] $ytop
    foreach x $cf { spine_vias drain $x {0} $lf $ybar }
    foreach x $ca { spine_vias drain $x {0} $la $ybar }
    foreach x $cb { spine_vias drain $x {0} $lb $ybar }
    varray drain via4 -15.3 [expr {$ybar + 0.4}] [expr {5 * $pitch + 13.8}] [expr {$ytop - 0.4}]
    em drain 108.6 rms m5 195

    # buses and rows; the vss bus (metal2) is 6.2 um: the switches' returns no longer run along it
    set y0 -50
    set vss1 -86.16 ; set vss2 -80
    set yn -99 ; set yp -105
    set vdd1 -135 ; set vdd2 -120
    set xmin -16 ; set xmax 182
    rect m2 $xmin $vss1 $xmax $vss2
    # the vdd bus: 15 um of metal2, metal3 and metal4 through via2 and via3 (it feeds the switches'
    # upper gates, see bit_pri; 36 mA rms at P1200, by the drain and vss currents' difference)
    rect m2 $xmin $vdd1 $xmax $vdd2
    upstack vdd [expr {$xmin + 0.3}] [expr {$vdd1 + 0.3}] [expr {$xmax - 0.3}] [expr {$vdd2 - 0.5}] m2 m4
    em vdd 36 rms m3 14.2

    # vss: a metal5 plane over the stacks, the bus and the buffers (198 x 106 um), fed by the via
    # stacks below, with labels along the bottom edge. It carries the bank's return,
    # 108.2 mA rms (P700): 198 um of metal5, 2490 mA rms at 105 C.
    rect m5 $xmin $vdd1 $xmax -16.14

    # Cf's bottom plate (the unit's own metal3) down a 10 um metal3 strap to the bus, and through a
    # via3/via4 stack into the vss plane. 12 mA rms (P700, by capacitance); at most the bank's 39.2 mA
    # rms of P1200: 10 um of metal3 carries 84 mA rms at 105 C.
    rect m3 -5 0 5 [expr {$vss1 + 0.3}]
    upstack cf_ret -4.7 -45 4.7 -20 m3 m5
    em cf_ret 39.2 rms m3 10

    # bit a: stack, pull-up, buffers
    bit_pri a [expr {1.5 * $pitch}] 15 48 20.5 5 40 $y0 $yn $yp $vss1 $vss2 $vdd1 $vdd2
    # bit b: 144 fingers of 14.9 um (2145.6 um against the schematic's 2145)
    bit_pri b [expr {4 * $pitch}] 14.9 72 86 80 112 $y0 $yn $yp $vss1 $vss2 $vdd1 $vdd2
    # each bit's section current (P700, by capacitance: a 40, b 56 mA rms) rises from the centre rail
    # in its 24 um strap of metal3 and metal4 (404 mA rms at 105 C); its lower device's sources reach
    # the vss plane through the stacks on both outer rails (half each: 20 and 28 mA rms), which cover
    # each rail but for the strap's 25 um gap, so the current rises where it enters the rail (metal2
    # carries it at most 12.5 um sideways); the stacks' pads are 7.5 um of metal3 and metal4 (63 mA rms at 105 C).
    em a_src 20 rms m3 7.5
    em b_src 28 rms m3 7.5
    # the bus's stacks between the bits, clear of the resistor, gate and Cf lines' metal3 (and of
    # the upper gates' 6 um vdd lines)
    foreach sg {{-15.5 19.55} {21.45 27.3} {76.85 85.05} {86.95 100.45} {169.0 181.5}} {
        upstack bus [lindex $sg 0] [expr {$vss1 + 0.3}] [lindex $sg 1] [expr {$vss2 - 0.3}]
    }

    # ports (schematic order: drain a b vdd vss); drain and vss also on metal5 along the edges
    pin drain m4 75 17 95 19
    pin a m1 [expr {$::inv1(a) + 0.1}] [expr {$yp - 1}] [expr {$::inv1(a) + 0.9}] [expr {$yp - 0.2}]
    pin b m1 [expr {$::inv1(b) + 0.1}] [expr {$yp - 1}] [expr {$::inv1(b) + 0.9}] [expr {$yp - 0.2}]
    pin vdd m2 [expr {$xmin + 1}] [expr {$vdd1 + 0.2}] [expr {$xmin + 10}] [expr {$vdd2 - 0.2}]
    # The extracted netlist has one node per port, at the label on the lowest metal (Magic's
    # resistance extraction under signoff): vss's metal4 label stands between the bits, on the bus's
    # via stack under the middle of the metal5 plane; drain's on the bar's middle. The metal5 labels
    # along the top and bottom edges, near their middles, are the other landings (see bank_sec).
    pin vss m4 90 -85 97 -81
    foreach x {60 80 100} { pinalso drain m5 $x [expr {$ytop - 2}] [expr {$x + 10}] $ytop }
    foreach x {55 80 105} { pinalso vss m5 $x $vdd1 [expr {$x + 10}] [expr {$vdd1 + 2}] }

    save_cell bank_pri
}

# One bit of bank_pri: section node x$n (the plane above xs), stack at xs (w, nf), pull-up at xr,
# buffers at x1 (a -> $n b) and x2 ($n b -> $n g).
proc bit_pri {n xs w nf xr x1 x2 y0 yn yp vss1 vss2 vdd1 vdd2} {
    stack $xs $y0 $w $nf
    # centre rail (x$n) up into the section's plane: a 24 um strap of metal3, with metal4 over it
    # through via3 (a 10 um metal3 strap alone gave about 0.17 ohm, 6 % of the stack's 3 ohm)
    rect m3 [expr {$xs - 12}] $y0 [expr {$xs + 12}] -13
    rect m4 [expr {$xs - 12}] [expr {$y0 - 7}] [expr {$xs + 12}] -14.3
    varray ${n}_drn via3 [expr {$xs - 11.85}] [expr {$y0 - 6.85}] [expr {$xs + 11.85}] -14.45
    # the lower device's sources (outer rails) up to the metal5 vss plane: the top rail beside the
    # centre rail's strap, the bottom rail over its whole width and down over the bus
    set s [expr {$w + 1.93}]
    set ya [expr {$y0 + 1.5 * $s}] ; set yb [expr {$y0 - 1.5 * $s}]
    upstack ${n}_src [expr {$::st(xl) + 0.3}] [expr {$ya + 0.9}] [expr {$xs - 12.5}] [expr {$::st(top) - 0.3}]
    upstack ${n}_src [expr {$xs + 12.5}] [expr {$ya + 0.9}] [expr {$::st(xr) - 0.3}] [expr {$::st(top) - 0.3}]
    upstack ${n}_src [expr {$::st(xl) + 0.3}] [expr {$vss1 + 0.3}] [expr {$::st(xr) - 0.3}] [expr {$yb - 0.9}]
    tag x$n m3 [expr {$xs - 4}] [expr {$y0 + 12}] [expr {$xs + 4}] [expr {$y0 + 14}]
    tag y$n m2 [expr {$::st(ml) + 0.1}] [expr {$y0 - 4}] [expr {$::st(ml) + 2.4}] [expr {$y0 + 4}]
    # outer rails down to the vss bus
    rect m2 $::st(xl) $vss2 $::st(or2) [expr {$::st(bot) + 0.1}]
    # upper gates from the vdd bus
    # (the off sections' current returns partly through the upper devices' gates to vdd: bank_pri's
    # drain takes 75.4 mA rms and its vss 39.2 mA rms at P1200; the rc extraction put 0.16 dB of the
    # loss row at tt 1200 MHz on the old 1 um metal3 line and 2 um metal2 bus): a 6 um line of metal3
    # and metal4 through via3, from the vdd bus (below) to the trunk's via2
    set tr $::st(tr)
    rect m3 $tr [expr {$vdd1 + 0.3}] [expr {$tr + 6}] [expr {$y0 + 1.1}]
    rect m4 $tr [expr {$vdd1 + 0.3}] [expr {$tr + 6}] [expr {$y0 - 0.5}]
    varray vdd via3 [expr {$tr + 0.15}] [expr {$vdd2 + 0.5}] [expr {$tr + 5.85}] [expr {$y0 - 0.65}]
    set tl $::st(tl)
    # buffers
    inv $x1 $yn $yp 2 1 5 1 $vss1 $vdd2
    set ::inv1($n) $::inv_trunk
    inv $x2 $yn $yp 10 2 12.5 4 $vss1 $vdd2
    set t2 $::inv_trunk
    # ${n}b: first output -> second input, and the pull-up's lower end
    rect m2 [expr {$x1 - 0.5}] [expr {$yn - 2.5}] [expr {$t2 + 1}] [expr {$yn - 1.5}]
    via via1 [expr {$t2 + 0.1}] [expr {$yn - 2.4}] [expr {$t2 + 0.9}] [expr {$yn - 1.6}]
    tag ${n}b m2 [expr {$x1 + 3}] [expr {$yn - 2.4}] [expr {$x1 + 5}] [expr {$yn - 1.6}]
    set yr [expr {$y0 + 6.55}]
    rpoly $xr $yr 0.35 50
    rect m3 [expr {$xr - 0.5}] [expr {$yr - 29.1}] [expr {$xr + 0.5}] [expr {$yn - 1.5}]
    via via2 [expr {$xr - 0.3}] [expr {$yn - 2.4}] [expr {$xr + 0.3}] [expr {$yn - 1.6}]
    # and its upper end into the section's plane
    rect m3 [expr {$xr - 0.5}] [expr {$yr + 28}] [expr {$xr + 0.5}] -13
    # ${n}g: second output -> the stack's lower gates
    via via2 [expr {$x2 - 0.4}] [expr {$yn - 4.5}] [expr {$x2 + 0.4}] [expr {$yn - 3.5}]
    rect m3 $tl [expr {$yn - 4.6}] [expr {$x2 + 0.5}] [expr {$yn - 3.4}]
    rect m3 $tl [expr {$yn - 4.6}] [expr {$tl + 1}] [expr {$y0 + 3.1}]
    tag ${n}g m3 [expr {$tl + 0.1}] [expr {$y0 - 20}] [expr {$tl + 0.9}] [expr {$y0 - 10}]
}

# ---------------------------------------------------------------------------------------------------
# A single nfet_g5v0d10v5 switch in R rows (R even) of nf fingers of w um, centred on x0, its top guard
# ring at ytop. Rails lie on the guard rings between rows: the even ones (the outer two among them)
# take the sources (vss) and run right to a metal2 trunk, the odd ones take the drain and rise by via2
# to a metal3 strap (x0 + sx1 .. x0 + sx2, drawn by the caller down to ::sw(dlow)). The gate bars run
# to a metal1 trunk on the left, which rises by via1, via2, via3 to metal4 above the top ring
# (::sw(g4x), ::sw(g4y): the metal4 pad's corner). Sets ::sw(...) for the caller.
proc swrows {x0 ytop w nf R sx1 sx2 {name sw} {segs {}} {dsegs {}}} {
    set s [expr {$w + 1.93}]
    set h [expr {$w / 2.0}]
    set hx [expr {$nf / 2.0 * $::PITCH + 0.815}]
    set xl [expr {$x0 - $hx + 0.14}] ; set xr [expr {$x0 + $hx - 0.14}]
    set tl [expr {$x0 - $hx - 2.06}]
    set or1 [expr {$x0 + $hx + 3.06}] ; set or2 [expr {$x0 + $hx + 5.56}]
    set padr [expr {[pad_x $x0 $nf [expr {$nf - 1}]] + 0.23}]
    set po [expr {$h + 0.275}]
    for {set k 0} {$k < $R} {incr k} {
        set c($k) [expr {$ytop - $h - 0.965 - $k * $s}]
        nfet5 $x0 $c($k) $w $nf 1
        gate_bar [expr {$c($k) + $po}] $tl $padr
        gate_bar [expr {$c($k) - $po}] $tl $padr
        # upper half on the rail above (ring k), lower half on the rail below (ring k+1); sources odd strips
        # (drain strips take their vias only near the ring, under the narrow drain rail)
        set up [expr {$k % 2 == 0 ? 1 : 0}]
        if {$up} {
            strip_vias $x0 $nf 1 [expr {$c($k) + 0.8}] [expr {$c($k) + $h - 0.2}]
            strip_vias $x0 $nf 0 [expr {$c($k) - $h + 0.2}] [expr {$c($k) - $h + 1.8}]
        } else {
            strip_vias $x0 $nf 0 [expr {$c($k) + $h - 1.8}] [expr {$c($k) + $h - 0.2}]
            strip_vias $x0 $nf 1 [expr {$c($k) - $h + 0.2}] [expr {$c($k) - 0.8}]
        }
    }
    for {set j 0} {$j <= $R} {incr j} {
        set yj [expr {$ytop - $j * $s}]
        set y1 [expr {$j == $R ? $yj - 0.3 : $c($j) + 0.6}]
        set y2 [expr {$j == 0 ? $yj + 0.3 : $c([expr {$j - 1}]) - 0.6}]
        if {$j % 2 == 0} {
            rect m2 $xl $y1 $or2 $y2
            ring_vias $x0 $nf $yj
            # source rail: up to the metal5 vss plane through via stacks beside the drain strap
            # (segs: x ranges clear of the strap's metal3 and the gate line's metal4)
            foreach sg $segs {
                upstack ${name}_src [lindex $sg 0] [expr {$y1 + 0.3}] [lindex $sg 1] [expr {$y2 - 0.3}]
            }
        } else {
            set y1 [expr {$yj - 3}] ; set y2 [expr {$yj + 3}]
            rect m2 $xl $y1 $xr $y2
            # drain rail: metal3 over its whole length, with via2 along it, so the strap's current
            # spreads along metal2 and metal3 together
            rect m3 $xl $y1 $xr $y2
            varray ${name}_drn via2 [expr {$xl + 0.4}] [expr {$y1 + 0.4}] [expr {$xr - 0.4}] [expr {$y2 - 0.4}]
            # and metal4 over it through via3 (dsegs: x ranges clear of the gate line's metal4)
            foreach sg $dsegs {
                rect m4 [lindex $sg 0] $y1 [lindex $sg 1] $y2
                varray ${name}_drn via3 [expr {[lindex $sg 0] + 0.15}] [expr {$y1 + 0.15}] [expr {[lindex $sg 1] - 0.15}] [expr {$y2 - 0.15}]
            }
            set dlow $y1
        }
    }
    set ybot [expr {$ytop - $R * $s}]
    rect m2 $or1 [expr {$ybot - 0.3}] $or2 [expr {$ytop + 0.3}]
    # gate trunk and its way up to metal4 above the top ring
    rect m1 $tl [expr {$c([expr {$R - 1}]) - $po - 0.115}] [expr {$tl + 1}] [expr {$ytop + 2.4}]
    set yv [expr {$ytop + 1.9}]
    via via1 [expr {$tl + 0.1}] [expr {$yv - 0.4}] [expr {$tl + 0.9}] [expr {$yv + 0.4}]
    rect m2 $tl [expr {$yv - 0.5}] [expr {$tl + 4.3}] [expr {$yv + 0.5}]
    via via2 [expr {$tl + 1.7}] [expr {$yv - 0.4}] [expr {$tl + 2.5}] [expr {$yv + 0.4}]
    rect m3 [expr {$tl + 1.6}] [expr {$yv - 0.5}] [expr {$tl + 4.3}] [expr {$yv + 0.5}]
    via via3 [expr {$tl + 3.4}] [expr {$yv - 0.4}] [expr {$tl + 4.2}] [expr {$yv + 0.4}]
    array set ::sw [list tl $tl or $or1 or2 $or2 xl $xl xr $xr bot [expr {$ybot - 0.3}] dlow $dlow ytop $ytop s $s \
        g4x [expr {$tl + 3.3}] g4y [expr {$yv - 0.5}]]
}

# ---------------------------------------------------------------------------------------------------
# bank_sec: MIM units in three rows (y = 0, 31.6, 63.2) and seven columns (33.06 um): Cf (4 units
# 30 x lf, two columns of two), Ca (6 units 30 x la, two columns of three), Cb (9 units 30 x lb, three
# columns of three); each section's units alike and of the schematic's size (lf, la, lb below: a change
# of l re-flows the drawing, since each section's metal3 plane covers any l up to 30 at this pitch).
# Top plates (out) join in metal4 spines and a bar above, and in a metal5 plane over the whole array;
# each section's bottom plates share a metal3 plane. Under Ca and Cb stand their switches (XSa: 4
# rows of 106 fingers of 15.09 um = 6398 um against 6400; XSb: 6 rows of 106 of 15.02 um = 9553 um
# against 9552), each drain strap rising into its section's plane; their source rails rise through
# via stacks into a metal5 vss plane that covers the switches, the bus and the buffers. Below the
# switches the vss bus, the nfet row, the pfet row and the vdd bus of the buffers and of the off-node
# inverters (whose pfets, 11 fingers of 15 um, share a metal3 vsoff line at their sources); each
# off-node resistor (res_high_po 1.41 x 8.3) stands between its section and its inverter.
proc bank_sec {} {
    set ::portnum 0
    array unset ::nvia
    set ::top bank_sec
    load bank_sec
    set p 33.06
    set ytop 83
    # MIM lengths of the schematic (cells/bank_sec.spice, step 5's re-centred sections), w 30
    set lf 6.01 ; set la 25.74 ; set lb 24.80
    foreach x [list 0 $p] { mim_column $x {0 31.6} 30 $lf $ytop }
    foreach x [list [expr {2 * $p}] [expr {3 * $p}]] { mim_column $x {0 31.6 63.2} 30 $la $ytop }
    foreach x [list [expr {4 * $p}] [expr {5 * $p}] [expr {6 * $p}]] { mim_column $x {0 31.6 63.2} 30 $lb $ytop }
    # the top-plate bar: from 0.5 um above the top row's units (l/2 + 0.14) up to ytop
    set ybar [expr {63.2 + max($la, $lb) / 2.0 + 0.64}]
    rect m4 -15.7 $ybar [expr {6 * $p + 14.2}] $ytop
    # bottom-plate planes: each unit's own metal3 reaches l/2 + 0.2 about its centre; the planes span
    # +-15.2 (l up to 30), so the straps below always meet them
    rect m3 -15.93 -15.2 [expr {$p + 15.93}] [expr {31.6 + 15.2}]
    rect m3 [expr {2 * $p - 15.93}] -15.2 [expr {3 * $p + 15.93}] [expr {63.2 + 15.2}]
    rect m3 [expr {4 * $p - 15.93}] -15.2 [expr {6 * $p + 15.93}] [expr {63.2 + 15.2}]

    # out: a metal5 plane over the array (228 um wide, 86 um long), on the 5.7 um metal4 bar above
    # the units (via4 tiles along all of it) and on each column's 24 um metal4 spine (via4 tiles in
    # the gaps between units). Current 252.4 mA rms (run P700): metal5 228 um carries 2870 mA rms at
    # 105 C; via4 in all 764 cuts, 1077 mA; a spine carries its column (3 units of Ca or Cb) up to the
    # bar and the plane, 43 mA rms (P700), against 202 mA rms for 24 um of metal4.
    rect m5 -15.7 -3 [expr {6 * $p + 14.2}] $ytop
    foreach x [list 0 $p] { spine_vias out $x {0 31.6} $lf $ybar }
    foreach x [list [expr {2 * $p}] [expr {3 * $p}]] { spine_vias out $x {0 31.6 63.2} $la $ybar }
    foreach x [list [expr {4 * $p}] [expr {5 * $p}] [expr {6 * $p}]] { spine_vias out $x {0 31.6 63.2} $lb $ybar }
    varray out via4 -15.3 [expr {$ybar + 0.4}] [expr {6 * $p + 13.8}] [expr {$ytop - 0.4}]
    em out 252.4 rms m5 228

    # vss bus (metal2, now 9.3 um: it carries only the buffers' and the off inverters' currents) and
    # the vdd bus
    set vss1 -123.3 ; set vss2 -114
    set yn -140 ; set yp -146
    set vdd1 -165.5 ; set vdd2 -163.5
    set xmin -16 ; set xmax 215
    rect m2 $xmin $vss1 $xmax $vss2
    rect m2 $xmin $vdd1 $xmax $vdd2

    # vss: a metal5 plane over the switches, the bus and the buffers (231 x 147 um), fed by every via
    # stack below and brought out on labels along the bottom edge. It carries the
    # bank's whole return, 252.1 mA rms (P700): 231 um of metal5, 2910 mA rms at 105 C.
    rect m5 $xmin $vdd1 $xmax -18.7

    # Cf's return: its bottom plane down a 23.5 um metal3 strap to the bus, and through a via3/via4
    # stack (22.9 x 78 um) into the vss plane. Current: at most the whole 179.0 mA rms of run P1200
    # (41 mA rms at P700); 23.5 um of metal3 carries 198 mA rms at 105 C.
    rect m3 -15.5 $vss1 8 -15.2
    upstack cf_ret -15.2 -100 7.7 -22 m3 m5
    em cf_ret 179.0 rms m3 23.5

    # switches. Segments of the source rails that take via stacks: clear of the drain strap's metal3
    # (a: 50.6-82, b: 151.5-191) and of the gate lines' metal4 (x 30 and 150, from the buffers). The
    # drain straps (metal3 and metal4 through via3) and the drain rails (metal2, metal3, and metal4
    # but at the gate lines) take the section's current from its plane to the fingers: with 20 um of
    # metal3 alone, the rc extraction gave bit a 0.28 ohm from its plane to its fingers' drains
    # against its switch's 0.34 ohm.
    swrows 55 -19 15.09 106 4 -3 17 sa {{12.8 28.8} {31.2 50.0} {82.6 97.2}} {{12.5 28.9} {31.1 97.5}}
    rect m3 50.6 $::sw(dlow) 82 -13.5
    rect m4 50.6 $::sw(dlow) 82 -14.3
    varray sa_drn via3 50.75 [expr {$::sw(ytop) - $::sw(s) + 3.5}] 81.85 -14.45
    tag xa m3 53 [expr {$::sw(dlow) + 1}] 71 [expr {$::sw(dlow) + 3}]
    rect m2 $::sw(or) $vss2 $::sw(or2) [expr {$::sw(bot) + 0.1}]
    array set swa [array get ::sw]
    # bit a, 86 mA rms (P700, by capacitance): the strap's 31.4 um of metal3 and of metal4 carry 529 mA
    # rms; each of the two drain rails (half each, 43 mA rms) has 6 um of metal2, metal3 and metal4
    # (122 mA rms together) and via2 and via3 along 84 um; the source rails rise through the stacks counted here, into the
    # vss plane (the inner rail carries two rows' half, 43 mA rms: 15.2 um of metal2 there).
    em sa_drn 86 rms m3 62.8
    em sa_src 43 rms m2 15.2
    swrows 165.3 -19 15.02 106 6 -10 10 sb {{123.1 148.8} {191.6 207.5}} {{122.8 148.9} {151.1 207.8}}
    rect m3 151.5 $::sw(dlow) 191 -13.5
    rect m4 151.5 $::sw(dlow) 191 -14.3
    varray sb_drn via3 151.65 [expr {$::sw(ytop) - $::sw(s) + 3.5}] 190.85 -14.45
    tag xb m3 156.3 [expr {$::sw(dlow) + 1}] 174.3 [expr {$::sw(dlow) + 3}]
    rect m2 $::sw(xl) $vss2 $::sw(or2) [expr {$::sw(bot) + 0.1}]
    array set swb [array get ::sw]
    # bit b, 125 mA rms (P700, by capacitance): strap 39.5 um of metal3 and of metal4 (665 mA rms);
    # three drain rails (42 mA rms each) of 6 um metal2, metal3, metal4; two inner source rails of
    # 15.1 um metal2.
    em sb_drn 125 rms m3 79
    em sb_src 42 rms m2 15.1

    # the vss bus into the plane through via stacks, clear of the resistor lines' metal3 (x 60, 110)
    # and the gate lines' metal4 (x 30); from x 122.5 switch b's bottom source rail (its stacks) lies
    # over the bus. It carries the buffers' currents (a few mA) and joins
    # the switches' right trunks (metal2) to the plane.
    foreach sg {{-15.5 28.8} {31.2 59.0} {61.0 109.0} {111.0 122.0}} {
        upstack bus [lindex $sg 0] [expr {$vss1 + 0.3}] [lindex $sg 1] [expr {$vss2 - 0.3}]
    }

    # off-node resistors: a under its switch, into xa's strap; b between the switches, into Cb's plane
    # (rl: their length; rpoly's metal3 pads sit at y +- (rl/2 + 3 .. rl/2 + 4), each line ends mid-pad)
    set rl 8.3
    set re [expr {$rl / 2.0 + 3.5}]
    rpoly 60 -104 1.41 $rl
    rect m3 59.5 [expr {-104 + $re}] 60.5 [expr {$swa(dlow) + 1}]
    rect m3 59.5 [expr {$yn - 1.3}] 60.5 [expr {-104 - $re}]
    via via2 59.7 [expr {$yn - 1.2}] 60.3 [expr {$yn - 0.4}]
    rpoly 110 -50 1.41 $rl
    rect m3 109.5 [expr {-50 + $re}] 110.5 -15.8
    rect m3 109.5 -16.8 117.5 -15.8
    rect m3 116.5 -16.8 117.5 -13.5
    rect m3 109.5 [expr {$yn - 1.3}] 110.5 [expr {-50 - $re}]
    via via2 109.7 [expr {$yn - 1.2}] 110.3 [expr {$yn - 0.4}]

    # buffers and off-node inverters: a at 5, 30, 60; b's off-node inverter at 110 (under its resistor),
    # its buffers to the right of it at 125 and 150 (buffer 2's n device is 28 fingers wide)
    set ypsrc [expr {$yp - 15 / 2.0 - 1.01 - 4}]
    bits_sec a 5 30 60 $swa(g4x) $swa(g4y) $yn $yp $vss1 $vdd2 $ypsrc
    bits_sec b 125 150 110 $swb(g4x) $swb(g4y) $yn $yp $vss1 $vdd2 $ypsrc
    rect m3 59 [expr {$ypsrc - 0.5}] 111 [expr {$ypsrc + 0.5}]

    # ports (schematic order: out a b vsoff vdd vss); out and vss also on metal5 along the edges
    pin out m4 88 [expr {$ytop - 2.5}] 108 [expr {$ytop - 0.5}]
    pin a m1 [expr {$::inv1(a) + 0.1}] [expr {$yp - 1}] [expr {$::inv1(a) + 0.9}] [expr {$yp - 0.2}]
    pin b m1 [expr {$::inv1(b) + 0.1}] [expr {$yp - 1}] [expr {$::inv1(b) + 0.9}] [expr {$yp - 0.2}]
    pin vsoff m3 80 [expr {$ypsrc - 0.4}] 90 [expr {$ypsrc + 0.4}]
    pin vdd m2 [expr {$xmin + 1}] [expr {$vdd1 + 0.2}] [expr {$xmin + 10}] [expr {$vdd2 - 0.2}]
    # The extracted netlist has one node per port, at the label on the lowest metal (seen in Magic's
    # resistance extraction under signoff): vss's and out's metal4 labels stand at the middle of
    # their metal5 planes, where a strap of the level above lands (between the switches, over bit
    # b's inner source rail; the top-plate bar's middle); the metal5 labels along the top and bottom
    # edges, near their middles, are the other landings. Magic does not always take the metal4 one
    # (bank_pri's port nodes fell on metal5 edge labels), so every label of these ports stands
    # where the planes' resistance to the devices is small: labels at a plane's far end put up to
    # 0.15 ohm of metal5 in the row's figure.
    pin vss m4 130 -55 140 -51
    foreach x {73 93 113} { pinalso out m5 $x [expr {$ytop - 2}] [expr {$x + 10}] $ytop }
    foreach x {70 100 130} { pinalso vss m5 $x $vdd1 [expr {$x + 10}] [expr {$vdd1 + 2}] }

    save_cell bank_sec
}

# One bit's devices below the bus in bank_sec: buffer 1 at x1 (n -> n b), buffer 2 at x2 (n b -> n g,
# to the switch's gate through metal4 to (g4x, g4y)), the off-node inverter at x3 (n -> v n, its pfet's
# source on the vsoff line at ypsrc; the resistor's metal3 lands on its output strap).
proc bits_sec {n x1 x2 x3 g4x g4y yn yp vss1 vdd2 ypsrc} {
    inv $x1 $yn $yp 4 1 10 1 $vss1 $vdd2
    set t1 $::inv_trunk
    set ::inv1($n) $t1
    inv $x2 $yn $yp 14.29 28 12.5 8 $vss1 $vdd2
    set t2 $::inv_trunk
    inv $x3 $yn $yp 4 1 15 11 $vss1 $vdd2 $ypsrc
    set t3 $::inv_trunk
    tag v$n m2 [expr {$x3 - 0.4}] [expr {$yn - 4}] [expr {$x3 + 0.4}] [expr {$yn - 3}]
    # input n: buffer 1's gate trunk to the off-node inverter's, in metal3
    foreach t [list $t1 $t3] {
        via via2 [expr {$t + 0.1}] [expr {$yn - 2.9}] [expr {$t + 0.9}] [expr {$yn - 2.1}]
        via via1 [expr {$t + 0.1}] [expr {$yn - 1.2}] [expr {$t + 0.9}] [expr {$yn - 0.4}]
        rect m2 $t [expr {$yn - 3}] [expr {$t + 1}] [expr {$yn - 0.3}]
    }
    rect m3 [expr {min($t1, $t3)}] [expr {$yn - 3}] [expr {max($t1, $t3) + 1}] [expr {$yn - 2}]
    # ${n}b: buffer 1's output to buffer 2's gate trunk
    rect m2 [expr {$x1 - 0.5}] [expr {$yn - 5.5}] [expr {$t2 + 1}] [expr {$yn - 4.5}]
    via via1 [expr {$t2 + 0.1}] [expr {$yn - 5.4}] [expr {$t2 + 0.9}] [expr {$yn - 4.6}]
    tag ${n}b m2 [expr {$x1 + 2}] [expr {$yn - 5.4}] [expr {$x1 + 4}] [expr {$yn - 4.6}]
    # ${n}g: buffer 2's output strap up through metal3 to metal4, then to the switch's gate pad
    via via2 [expr {$x2 - 0.4}] [expr {$yn - 1.2}] [expr {$x2 + 0.4}] [expr {$yn - 0.4}]
    via via3 [expr {$x2 - 0.4}] [expr {$yn - 1.2}] [expr {$x2 + 0.4}] [expr {$yn - 0.4}]
    rect m4 [expr {$x2 - 0.5}] [expr {$yn - 1.3}] [expr {$x2 + 0.5}] [expr {$g4y + 1}]
    rect m4 [expr {min($x2 - 0.5, $g4x)}] $g4y [expr {max($x2 + 0.5, $g4x + 1)}] [expr {$g4y + 1}]
    tag ${n}g m4 [expr {$x2 - 0.4}] [expr {$yn + 10}] [expr {$x2 + 0.4}] [expr {$yn + 12}]
}

proc save_cell {name} {
    global OUT
    select top cell
    set b [box values]
    puts [format "CELL %s %.2f x %.2f um" $name [expr {([lindex $b 2] - [lindex $b 0]) / 200.0}] [expr {([lindex $b 3] - [lindex $b 1]) / 200.0}]]
    gds write $OUT/$name.gds
}

proc check_drc {name} {
    load $name
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set n [drc list count total]
    puts "DRC $name $n"
    if {$n > 0} {
        foreach {why boxes} [drc listall why] {
            puts "  $why: [llength $boxes] e.g. [lindex $boxes 0]"
        }
    }
}

# The MIM trim cells beside the banks, drawn with the helpers above.
source [file join [file dirname [info script]] trim.tcl]
set cells [expr {[info exists ::env(CORE_CELLS)] ? $::env(CORE_CELLS) : "pa_cell bank_pri bank_sec trim_pri trim_sec"}]
foreach c $cells { $c }
if {[info exists ::env(CORE_DRC)]} { foreach c $cells { check_drc $c } }
quit -noprompt
