# DEVICE SIZES
# Transistor w is the total width, as in spice/reuband_core.spice.
set sizes {
    M1   nfet_01v8         {w 46.7 l 0.25 nf 16}
    M2   nfet_01v8         {w 240.8 l 0.15 nf 86}
    M6   nfet_01v8         {w 168 l 0.25 nf 30}
    M3   nfet_01v8         {w 120 l 0.15 nf 12}
    M4   nfet_01v8         {w 120 l 0.15 nf 12}
    M5   nfet_01v8         {w 79.2 l 0.2 nf 36}
    M7   nfet_01v8         {w 79.2 l 0.15 nf 36}
    I3N  nfet_01v8         {w 1 l 0.15 nf 1}
    I3P  pfet_01v8         {w 2 l 0.15 nf 1}
    J3N  nfet_01v8         {w 1 l 0.15 nf 1}
    J3P  pfet_01v8         {w 2 l 0.15 nf 1}
    I4N  nfet_01v8         {w 1 l 0.15 nf 1}
    I4P  pfet_01v8         {w 2 l 0.15 nf 1}
    J4N  nfet_01v8         {w 1 l 0.15 nf 1}
    J4P  pfet_01v8         {w 2 l 0.15 nf 1}
    C1   cap_mim_m3_1      {w 45 l 45}
    C2   cap_mim_m3_1      {w 22 l 22}
    CR2  cap_mim_m3_1      {w 39 l 39}
    C3   cap_mim_m3_1      {w 10.95 l 10.95}
    C4   cap_mim_m3_1      {w 12 l 12}
    C5   cap_mim_m3_1      {w 141 l 141}
    C6   cap_mim_m3_1      {w 34 l 34}
    C7   cap_mim_m3_1      {w 22 l 22}
    C8   cap_mim_m3_1      {w 16 l 16}
    R1   res_generic_po    {w 1 l 100}
    R2   res_high_po_5p73  {l 3.8 nx 2}
    RB1  res_high_po_0p35  {l 4}
    RB2  res_high_po_0p69  {l 3.5}
    RB5  res_high_po_0p35  {l 2}
    RP3  res_high_po_0p35  {l 40}
    RP4  res_high_po_0p35  {l 40}
}

# GUARD RINGS, TIES AND GATE CONTACTS
# ring: the generator's guard ring keys; tie: via 1 from the ring's metal 1
# strip to the source bar along the whole row or at its two ends; gate: poly
# contact rows along both finger ends (rows), a pad with one contact on each
# finger end (pads) or the generator's alternate contacts alone (ends); gap:
# gate rails cut between the strap stacks.
# Every guard ring contact, tie cut and gate contact is a node of the extracted
# resistor network. The rings of M1 and M6, whose bulk resistance moves no
# figure, keep one contact on each side, which the kit's 15 um latch-up rule
# still allows, and so does the ring of the cascode M7, whose gate is fed at the
# generator's alternate finger ends because it carries no signal. The other rings
# drop their top row, which carries little of the bulk current to the metal 1
# strip along the bottom.
array set style {
    M1  {ring {tbcov 1 rlcov 1} gap 1}
    M2  {ring {gtc 0} gate pads gap 1}
    M6  {ring {tbcov 1 rlcov 1} tie ends gate ends}
    M3  {ring {gtc 0} tie ends gate ends}
    M4  {ring {gtc 0} tie ends gate ends}
    M5  {ring {gtc 0} gap 1}
    M7  {ring {tbcov 1 rlcov 1} gate ends}
}

# GEOMETRY
# Coordinates are in um; Magic's internal grid is 5 nm.
units internal
snap internal
set prefix reuband_core_
set metals {li m1 m2 m3 m4 m5}
set cuts {mcon via1 via2 via3 via4}
array set enclose {mcon {0 0.06} via1 {0.03 0.03} via2 {0.05 0.03} via3 {0.03 0.03} via4 {0 0.12}}

proc g {v} { expr {round($v * 200.0)} }
proc u {v} { expr {$v / 200.0} }

proc rect {layer x0 y0 x1 y1} {
    box values [g [expr {min($x0, $x1)}]] [g [expr {min($y0, $y1)}]] [g [expr {max($x0, $x1)}]] [g [expr {max($y0, $y1)}]]
    paint $layer
}

proc clear {layers x0 y0 x1 y1} {
    box values [g [expr {min($x0, $x1)}]] [g [expr {min($y0, $y1)}]] [g [expr {max($x0, $x1)}]] [g [expr {max($y0, $y1)}]]
    foreach layer $layers { erase $layer }
}

# A cut array with its two metals grown past the cut box on the sides named.
proc via {type x0 y0 x1 y1 {sides xy}} {
    global metals cuts enclose
    set i [lsearch $cuts $type]
    foreach layer [lrange $metals $i [expr {$i + 1}]] grow $enclose($type) {
        set gx [expr {[string match *x* $sides] ? $grow : 0}]
        set gy [expr {[string match *y* $sides] ? $grow : 0}]
        rect $layer [expr {$x0 - $gx}] [expr {$y0 - $gy}] [expr {$x1 + $gx}] [expr {$y1 + $gy}]
    }
    rect $type $x0 $y0 $x1 $y1
}

proc stack {from to x0 y0 x1 y1} {
    global metals cuts
    for {set i [lsearch $metals $from]} {$i < [lsearch $metals $to]} {incr i} {
        via [lindex $cuts $i] $x0 $y0 $x1 $y1
    }
}

proc shrink {r d} {
    lassign $r x0 y0 x1 y1
    list [expr {$x0 + $d}] [expr {$y0 + $d}] [expr {$x1 - $d}] [expr {$y1 - $d}]
}

# DEVICE CELLS
# Each device is drawn by the kit's generator into its own cell, centred on
# the origin; terminals are found from the drawn layers and kept in T.
proc draw {name kind params} {
    load $::prefix$name
    box values 0 0 0 0
    sky130::sky130_fd_pr__${kind}_draw [dict merge [sky130::sky130_fd_pr__${kind}_defaults] $params]
}

proc bounds {} {
    select top cell
    lmap v [box values] {u $v}
}

proc find {layer {region {}}} {
    if {$region eq {}} { set region [bounds] }
    box values {*}[lmap v $region {g $v}]
    select clear
    select area $layer
    set found [select bbox]
    select clear
    if {$found eq {0 0 1 1}} { error "no $layer in [cellname list self]" }
    lmap v $found {u $v}
}

# Fingers alternate source and drain, sources outermost. Source fingers run on
# metal 2 to a bar below the device, drain fingers to a bar above; the gate
# pads are joined along both rows and down one side (side e or w).
proc mos {name kind w l nf side {bar 1.0} {tie 0} {strap 0}} {
    global T style
    set opts [dict merge {ring {} tie row gate rows gap 0} [expr {[info exists style($name)] ? $style($name) : {}}]]
    set wf [expr {double($w) / $nf}]
    draw $name $kind [dict merge [list w $wf l $l nf $nf viagb 100] [dict get $opts ring]]
    set diff [expr {$kind eq "nfet_01v8" ? "ndc" : "pdc"}]
    # the ring is found by its diffusion, which stays whole where a side has no contacts
    set tap [expr {$kind eq "nfet_01v8" ? "psd" : "nsd"}]
    lassign [find $diff] cx0 - cx1 -
    set pitch [expr {($cx1 - $cx0 - 0.17) / $nf}]
    puts "PITCH $name $pitch"
    set x0 [expr {$cx0 + 0.085}]
    set xn [expr {$cx1 - 0.085}]
    set h [expr {$wf / 2.0}]
    lassign [find pc] - py0 - py1
    set top [expr {$py1 + 0.03}]
    set bot [expr {$py0 - 0.03}]
    set dy [expr {$top + 0.1}]
    set sy [expr {$bot - 0.1}]

    # A strapped gate gets a via 1 and via 2 stack on each rail between the
    # fingers that cross it, under a metal 3 strap, so the bars move out to
    # leave room for the stacks.
    lassign [find $tap] - ry0 - ry1
    set yt [expr {($h + 0.16 + $ry1) / 2.0}]
    set yb [expr {($ry0 + 0.4 - $h - 0.16) / 2.0}]
    if {$strap} {
        if {$pitch < 0.47} { error "$name: finger pitch $pitch is too tight for the gate strap" }
        set dy [expr {max($dy, $yt + 0.75)}]
        set sy [expr {min($sy, $yb - 0.75)}]
    }

    # The generator contacts each finger at one end only, alternately, with one
    # poly contact of 152 ohm. A poly bar along each diffusion end carries a
    # continuous row of contacts under a metal 1 rail instead, so every finger
    # is fed from both ends through about one contact of its own at each.
    # Pads feed both ends too, through exactly one contact each. The
    # generator's contacts are erased first, because its wider pads leave no
    # room for a pad on every finger, and the pads sit 0.08 um further out than
    # the row, where their li clears the source and drain li.
    set px0 [expr {$x0 + $pitch / 2.0 - 0.165}]
    set px1 [expr {$xn - $pitch / 2.0 + 0.165}]
    if {$nf > 1 && [dict get $opts gate] eq "rows"} {
        foreach sign {1 -1} {
            set y0 [expr {$sign * ($h + 0.08)}]
            set y1 [expr {$sign * ($h + 0.46)}]
            set c0 [expr {$sign * ($h + 0.19)}]
            set c1 [expr {$sign * ($h + 0.36)}]
            rect poly $px0 $y0 $px1 $y1
            rect li [expr {$px0 - 0.03}] $c0 [expr {$px1 + 0.03}] $c1
            rect pc [expr {$px0 + 0.05}] $c0 [expr {$px1 - 0.05}] $c1
            rect mcon [expr {$px0 + 0.05}] $c0 [expr {$px1 - 0.05}] $c1
        }
    } elseif {$nf > 1 && [dict get $opts gate] eq "pads"} {
        foreach sign {1 -1} {
            clear {poly pc li mcon m1} [expr {$px0 - 0.1}] [expr {$sign * ($h + 0.08)}] [expr {$px1 + 0.1}] [expr {$sign * ($h + 0.6)}]
            set c0 [expr {$sign * ($h + 0.27)}]
            set c1 [expr {$sign * ($h + 0.44)}]
            for {set k 0} {$k < $nf} {incr k} {
                set xg [expr {$x0 + ($k + 0.5) * $pitch}]
                rect poly [expr {$xg - 0.135}] [expr {$sign * ($h + 0.08)}] [expr {$xg + 0.135}] [expr {$sign * ($h + 0.54)}]
                rect li [expr {$xg - 0.085}] [expr {$sign * ($h + 0.19)}] [expr {$xg + 0.085}] [expr {$sign * ($h + 0.52)}]
                rect pc [expr {$xg - 0.085}] $c0 [expr {$xg + 0.085}] $c1
                rect mcon [expr {$xg - 0.085}] $c0 [expr {$xg + 0.085}] $c1
            }
        }
    }

    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$x0 + $k * $pitch}]
        via via1 [expr {$x - 0.13}] [expr {0.03 - $h}] [expr {$x + 0.13}] [expr {$h - 0.03}] y
        if {$k % 2} {
            rect m2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $dy
        } else {
            rect m2 [expr {$x - 0.13}] $sy [expr {$x + 0.13}] 0
        }
    }
    set T($name,D) [list [expr {$x0 - 0.13}] $dy [expr {$xn + 0.13}] [expr {$dy + $bar}]]
    set T($name,S) [list [expr {$x0 - 0.13}] [expr {$sy - $bar}] [expr {$xn + 0.13}] $sy]
    rect m2 {*}$T($name,D)
    rect m2 {*}$T($name,S)

    if {$side eq "e"} {
        set gx0 [expr {$xn + 0.35}]
        set gx1 [expr {$xn + 0.67}]
    } else {
        set gx0 [expr {$x0 - 0.67}]
        set gx1 [expr {$x0 - 0.35}]
    }
    set rx0 [expr {min($x0 - 0.115, $gx0)}]
    set rx1 [expr {max($xn + 0.115, $gx1)}]
    # gate rails: the top one runs over the guard ring's li, the bottom one
    # stops short of the ring's metal 1
    if {$nf > 1} {
        set top [expr {$ry1}]
        set bot [expr {$ry0 + 0.4}]
        rect m1 $rx0 [expr {$h + 0.16}] $rx1 $top
        rect m1 $rx0 $bot $rx1 [expr {-$h - 0.16}]
    } else {
        rect m1 $rx0 [expr {$top - 0.23}] $rx1 $top
        rect m1 $rx0 $bot $rx1 [expr {$bot + 0.23}]
    }
    rect m1 [expr {$gx0 - 0.03}] $bot [expr {$gx1 + 0.03}] $top
    via via1 $gx0 [expr {-$h}] $gx1 $h
    set T($name,G) [list [expr {$gx0 - 0.03}] [expr {-$h - 0.03}] [expr {$gx1 + 0.03}] [expr {$h + 0.03}]]

    # gate strap: stacks at the source positions on the top rail and the drain
    # positions on the bottom one, two metal 3 straps over the finger ends, and
    # joins at both ends of the row
    if {$strap} {
        for {set k 0} {$k <= $nf} {incr k} {
            set x [expr {$x0 + $k * $pitch}]
            set y [expr {$k % 2 ? $yb : $yt}]
            if {$k == 0 || $k == $nf} { continue }
            via via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}] x
            via via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}] x
        }
        set sx0 [expr {min($x0 - 0.13, $gx0 - 0.03)}]
        set sx1 [expr {max($xn + 0.13, $gx1 + 0.03)}]
        rect m3 $sx0 [expr {$h - 0.6}] $sx1 [expr {$yt + 0.3}]
        rect m3 $sx0 [expr {$yb - 0.3}] $sx1 [expr {0.6 - $h}]
        rect m3 [expr {$gx0 - 0.03}] [expr {$yb - 0.3}] [expr {$gx1 + 0.03}] [expr {$yt + 0.3}]
        set ex [expr {$side eq "e" ? $x0 : $xn}]
        rect m3 [expr {$ex - 0.3}] [expr {$yb - 0.3}] [expr {$ex + 0.3}] [expr {$yt + 0.3}]
    }

    # Rail gaps: each rail piece carries the contacts on either side of one
    # stack, and the strap alone runs along the row. A whole rail beside the
    # strap adds a second ladder of nodes along the row to the extracted
    # network, for about 1% of the gate resistance. Row mcons are cleared
    # 0.14 um each side of a gap, so that the rail still encloses them.
    if {$strap && [dict get $opts gap]} {
        foreach sign {1 -1} first {3 2} last [list [expr {$nf - 3}] [expr {$nf - 2}]] end [list $ry1 [expr {$ry0 + 0.4}]] {
            for {set k $first} {$k <= $last} {incr k 2} {
                set x [expr {$x0 + $k * $pitch}]
                clear mcon [expr {$x - 0.14}] [expr {$sign * ($h + 0.02)}] [expr {$x + 0.14}] $end
                rect m1 [expr {$x - 0.14}] [expr {$sign * ($h + 0.16)}] [expr {$x + 0.14}] $end
                clear m1 [expr {$x - 0.07}] [expr {$sign * ($h + 0.02)}] [expr {$x + 0.07}] $end
            }
        }
    }

    # guard ring: its contact line, and the metal 1 strip along its bottom
    set T($name,ring) [find $tap]
    lassign $T($name,ring) - ry0 - -
    set T($name,bulk) [find m1 [list $rx0 [expr {$ry0 - 0.1}] $rx1 [expr {$ry0 + 0.25}]]]
    lassign $T($name,bulk) - by0 - by1
    if {$tie && ($strap || [dict get $opts tie] eq "ends")} {
        foreach x [list $x0 $xn] {
            via via1 [expr {$x - 0.13}] [expr {$by0 - 0.015}] [expr {$x + 0.13}] [expr {$by1 + 0.015}] x
        }
    } elseif {$tie} {
        via via1 [expr {$x0 - 0.13}] [expr {$by0 - 0.015}] [expr {$xn + 0.13}] [expr {$by1 + 0.015}] x
    }
    set T($name,bounds) [bounds]
}

# Poly resistors: metal 2 pads on both end contacts, A at the top (+y) end.
proc res {name kind params} {
    global T
    draw $name $kind [dict merge {guard 0} $params]
    lassign [bounds] bx0 by0 bx1 by1
    foreach end {A B} y0 [list 0 $by0] y1 [list $by1 0] {
        lassign [find m1 [list $bx0 $y0 $bx1 $y1]] px0 py0 px1 py1
        set c [expr {($px0 + $px1) / 2.0}]
        set half [expr {max(0.13, ($px1 - $px0) / 2.0 - 0.03)}]
        via via1 [expr {$c - $half}] [expr {$py0 + 0.03}] [expr {$c + $half}] [expr {$py1 - 0.03}] y
        set T($name,$end) [list [expr {$c - $half}] $py0 [expr {$c + $half}] $py1]
    }
    set T($name,bounds) [bounds]
}

# MIM capacitors: top plate (m4 over the dielectric), bottom plate (m3 around
# it) and the bottom plate's own metal 4 strip on the +x side.
proc mim {name params} {
    global T
    draw $name cap_mim_m3_1 $params
    set T($name,body) [find mimcap]
    lassign $T($name,body) cx0 cy0 cx1 cy1
    set T($name,top) [shrink $T($name,body) 0.195]
    set T($name,plate) [shrink $T($name,body) -0.2]
    lassign [bounds] bx0 by0 bx1 by1
    set T($name,strip) [find m4 [list [expr {$cx1 + 0.3}] $by0 $bx1 $by1]]
    set T($name,bounds) [bounds]
}

# PLACEMENT HELPERS
# place puts a device's cell with the lower left corner of its bounds at
# (x, y); P holds its terminals in top cell coordinates.
proc turn {orient x y} {
    switch $orient {
        0   { list $x $y }
        h   { list [expr {-$x}] $y }
        v   { list $x [expr {-$y}] }
        90  { list $y [expr {-$x}] }
        180 { list [expr {-$x}] [expr {-$y}] }
        270 { list [expr {-$y}] $x }
    }
}

proc moved {r orient dx dy} {
    lassign $r x0 y0 x1 y1
    lassign [turn $orient $x0 $y0] ax ay
    lassign [turn $orient $x1 $y1] bx by
    list [expr {min($ax, $bx) + $dx}] [expr {min($ay, $by) + $dy}] [expr {max($ax, $bx) + $dx}] [expr {max($ay, $by) + $dy}]
}

proc place {name x y {orient 0}} {
    global T P
    lassign [moved $T($name,bounds) $orient 0 0] bx0 by0
    set dx [expr {$x - $bx0}]
    set dy [expr {$y - $by0}]
    box values 0 0 0 0
    getcell $::prefix$name $orient child 0 0 parent [g $dx] [g $dy]
    foreach key [array names T $name,*] {
        set P($key) [moved $T($key) $orient $dx $dy]
    }
}

proc at {name term} { set ::P($name,$term) }
proc x0 {name {term bounds}} { lindex [at $name $term] 0 }
proc y0 {name {term bounds}} { lindex [at $name $term] 1 }
proc x1 {name {term bounds}} { lindex [at $name $term] 2 }
proc y1 {name {term bounds}} { lindex [at $name $term] 3 }
proc xm {name {term bounds}} { expr {([x0 $name $term] + [x1 $name $term]) / 2.0} }
proc ym {name {term bounds}} { expr {([y0 $name $term] + [y1 $name $term]) / 2.0} }

# BUILD THE DEVICE CELLS
# gate side of each amplifier transistor; the drivers have theirs on the west
array set gate {M1 e M2 w M6 e M3 w M4 w M5 w M7 e}
foreach {name kind params} $sizes {
    switch -glob $kind {
        *fet* {
            set w [dict get $params w]
            set l [dict get $params l]
            set nf [dict get $params nf]
            if {[string match {[IJ]*} $name]} {
                mos $name $kind $w $l $nf w 0.6 1
            } else {
                mos $name $kind $w $l $nf $gate($name) 1.2 [expr {$name ni {M1 M2 M7}}] [expr {$name in {M1 M2 M5}}]
            }
        }
        res* { res $name $kind $params }
        cap* { mim $name $params }
    }
}

proc cw {name} { lassign $::T($name,bounds) x0 - x1 -; expr {$x1 - $x0} }
proc ch {name} { lassign $::T($name,bounds) - y0 - y1; expr {$y1 - $y0} }

# FLOORPLAN
# C5 fills the south west and its bottom plate is the vss plane; the bias
# network sits under it. The amplifier row runs along the north edge, which
# faces the inductors, and the output capacitors stack down the east side.
load reuband_core
place C5 0 2
set bus0 [expr {[y1 C5] - 1.0}]
set bus1 [expr {[y1 C5] + 2.0}]
set yn [expr {$bus1 + 0.8}]
set yc [expr {$bus1 + 1.4}]

# input stage: C1 on the west edge, M2 and M6 on C5's edge, M1 above M2
place C1 2 $yc
set xc [expr {[x1 C1] + 3.0}]
place M2 $xc $yn
# M6 stands beside M2, its guard ring level with M2's at the bottom
lassign $T(M6,ring) rx0 ry0
place M6 [expr {[x1 M2 ring] + 0.6 - ($rx0 - [lindex $T(M6,bounds) 0])}] [expr {[y0 M2 ring] - ($ry0 - [lindex $T(M6,bounds) 1])}]
place M1 $xc [expr {[y1 M2] + 3.2}]
# C2 keeps the band units east of the vdd line, where their drivers fit
place C2 [expr {max([x1 M6] + 3.0, [x1 C5] - 11.5)}] $yc
place R2 [expr {[xm C2] - [ch R2] / 2.0}] [expr {[y1 C2] + 2.0}] 90

# band units, cap over switch, alike
set unit [expr {max([cw C3], [cw C4], [cw M3] + 3.0) + 1.6}]
set ux(3) [expr {[x1 C2] + 2.0}]
set ux(4) [expr {$ux(3) + $unit}]
foreach k {3 4} {
    place M$k [expr {$ux($k) + ($unit - [cw M$k]) / 2.0}] $yn
    place C$k [expr {$ux($k) + ($unit - [cw C$k]) / 2.0}] [expr {[y1 M$k] + 1.5}]
}

# buffer
place C6 [expr {$ux(4) + $unit + 1.0}] $yc
place M5 [expr {[x1 C6] + 2.0}] $yn
# the cascode stands on M5, its source bar over M5's drain bar
lassign $T(M7,S) sx0 sy0
place M7 [expr {[x0 M5 D] - ($sx0 - [lindex $T(M7,bounds) 0])}] [expr {[y1 M5] + 1.0}]
set xeast [expr {max([x1 M5], [x1 M7])}]

# output column
set xe [expr {[x1 C5] + 2.5}]
place CR2 $xe [expr {$bus0 - 1.4 - [ch CR2]}] h
place C7 $xe [expr {[y0 CR2] - 1.5 - [ch C7]}] h
place C8 $xe [expr {[y0 C7] - 1.5 - [ch C8]}] h
# room east of the row for the cascode gate line
set width [expr {max($xeast + 9.6, [x1 CR2] + 4.5)}]
# the tank line runs along the north edge, clear of R2's pads
set tankw 6.0
set height [expr {max([y1 C1], [y1 R2] + $tankw + 0.6)}]

# feedback and buffer bias resistors along the east edge
# R1's lower end sits level with C7's middle, so the f7 line keeps clear of CR2
lassign $T(R1,B) - rb0 - rb1
set r1off [expr {($rb0 + $rb1) / 2.0 - [lindex $T(R1,bounds) 1]}]
place R1 [expr {$width - 2.6 - [cw R1] / 2.0}] [expr {[ym C7 body] - $r1off}]
place RB5 [expr {$width - 0.9 - [cw RB5] / 2.0}] [expr {[y1 C8] - 12.0}]

# gate resistors under C5
place RB2 [expr {$xc - 1.5 - [cw RB2] / 2.0}] [expr {$bus0 - 4.0 - [ch RB2]}]
place RB1 [expr {[x1 M6] + 1.5 - [cw RB1] / 2.0}] [expr {$bus0 - 4.0 - [ch RB1]}]
# Each band unit's switch driver pair, with the pull resistor above it, sits
# in the unit's own column under the output capacitors, east of the vdd line.
set xv [expr {[x1 C5] + 0.8}]
set yd 3.5
foreach k {3 4} {
    set col($k) [expr {$ux($k) + 0.6}]
    lassign $T(J${k}N,G) gx0 - gx1 -
    set xj [expr {$col($k) - ($gx0 + $gx1) / 2.0 + [lindex $T(J${k}N,bounds) 0]}]
    set xi [expr {$xj - [cw J${k}N] - 1.2}]
    foreach name [list I$k J$k] x [list $xi $xj] {
        place ${name}N $x $yd
        place ${name}P $x [expr {[y1 ${name}N] + 0.4}] v
    }
    place RP$k [expr {$col($k) - [cw RP$k] / 2.0}] [expr {[y1 J${k}P] + 3.0}]
}
if {[x0 I3N] < $xv + 2.6 || [x0 I4N] < [x1 J3N] + 1.0} {
    error "the band units lie too far west for their drivers"
}

# ROUTING
# m3 bus along C5's north edge: the sources of the row's vss devices drop onto it
rect m3 [x0 C5] $bus0 [expr {[x1 M5 S] + 0.3}] $bus1
# doubled on metal 4 east of C5's top plate, with a gap for R2's feed to CR2
set xcr [expr {[x0 CR2 top] + 1.0}]
foreach {a b} [list [expr {[x1 C5 top] + 0.5}] [expr {$xcr - 0.5}] [expr {$xcr + 2.7}] [expr {[x1 M5 S] + 0.3}]] {
    via via3 [expr {max($a, [x1 C5]) + 0.3}] [expr {$bus0 + 0.3}] [expr {$b - 0.1}] [expr {$bus1 - 0.3}]
    rect m4 $a [expr {$bus0 + 0.2}] $b [expr {$bus1 - 0.2}]
}
stack m2 m4 {*}[shrink [at M5 S] 0.1]
rect m4 [x0 M5 S] [expr {$bus1 - 0.5}] [x1 M5 S] [y1 M5 S]
# south tongue of C5's bottom plate, on to the drivers
rect m3 [x0 C5 plate] 0 [x1 C5 plate] [expr {[y0 C5 plate] + 0.1}]
rect m3 [expr {[x1 C5 plate] - 0.5}] 0 [expr {[x0 I3N] - 1.4}] 1.2
foreach name {M6 M3 M4 M5} {
    lassign [shrink [at $name S] 0.1] sx0 sy0 sx1 sy1
    via via2 $sx0 $sy0 $sx1 $sy1
    rect m3 [x0 $name S] [expr {$bus1 - 0.5}] [x1 $name S] [y1 $name S]
}
# M1's guard ring reaches vss through M2's, which is joined to M6's, and M7's through M5's
rect m1 [x0 M2 bulk] [y0 M2 bulk] [x1 M6 bulk] [y1 M6 bulk]
rect li [x0 M1 ring] [expr {[y1 M2 ring] - 0.17}] [expr {[x0 M1 ring] + 0.6}] [expr {[y0 M1 ring] + 0.17}]
rect li [x0 M7 ring] [expr {[y1 M5 ring] - 0.17}] [expr {[x0 M7 ring] + 0.6}] [expr {[y0 M7 ring] + 0.17}]

# midpoint: M2 source and M6 drain on metal 4, down onto C5's top plate,
# and a metal 5 strap north to the pin
stack m2 m4 {*}[shrink [at M2 S] 0.1]
stack m2 m4 {*}[shrink [at M6 D] 0.1]
rect m4 [x0 M2 S] [expr {[y1 C5 top] - 2.0}] [expr {min([x1 M6 D], [x1 C5 top])}] [y1 M2 S]
rect m4 [x0 M2 S] [y0 M2 S] [x1 M6 D] [y1 M2 S]
rect m4 [x0 M6 D] [y0 M2 S] [x1 M6 D] [y1 M6 D]
set xmid [xm M6 D]
via via4 [expr {$xmid - 2.0}] [expr {[ym M6] - 2.0}] [expr {$xmid + 2.0}] [expr {[ym M6] + 2.0}]
rect m5 [expr {$xmid - 2.15}] [expr {[ym M6] - 2.15}] [expr {$xmid + 2.15}] $height

# boost load: M2 drain to C2's top plate on metal 4, up the east end of the
# drain bar and over M6, which stands taller than M2; R2 above C2
stack m2 m4 {*}[shrink [at M2 D] 0.1]
set yl2 [expr {max([y1 M2 D], [y1 M6]) + 0.5}]
set xl2 [expr {[x1 M2 D] - 1.0}]
rect m4 [x0 M2 D] [y0 M2 D] [x1 M2 D] [y1 M2 D]
rect m4 [expr {$xl2 - 8.0}] [y0 M2 D] $xl2 [expr {$yl2 + 1.4}]
rect m4 [expr {$xl2 - 8.0}] $yl2 [expr {[x0 C2 top] + 1.0}] [expr {$yl2 + 1.4}]
stack m2 m5 {*}[shrink [at R2 B] 0.3]
rect m4 [x0 R2 B] [expr {[y1 C2 top] - 1.0}] [x1 R2 B] [y1 R2 B]
rect m5 [x0 R2 B] [y0 R2 B] [x1 R2 B] $height

# R2's far end to CR2 on metal 5, down the gap east of C2 and along the bus
stack m2 m5 {*}[shrink [at R2 A] 0.3]
set xr [expr {[x1 C2] + 0.2}]
rect m5 [x0 R2 A] [y0 R2 A] [expr {$xr + 1.7}] [y1 R2 A]
rect m5 $xr [expr {$bus0 + 0.3}] [expr {$xr + 1.7}] [y1 R2 A]
rect m5 [expr {min($xr, $xcr)}] [expr {$bus0 + 0.3}] [expr {max($xr + 1.7, $xcr + 2.3)}] [expr {$bus1 - 0.3}]
rect m4 $xcr [expr {[y1 CR2 top] - 1.0}] [expr {$xcr + 2.2}] [expr {$bus1 - 0.3}]
via via4 [expr {$xcr + 0.1}] [expr {$bus0 + 0.5}] [expr {$xcr + 2.1}] [expr {$bus1 - 0.5}]

# input: rfin from the west edge over C1's top plate to M1's source. The
# source bar is too short for a via 4 cut, so the cut sits on metal 4 over
# the lower half of M1.
stack m2 m4 {*}[shrink [at M1 S] 0.1]
set yin [expr {[y0 M1 S] + 1.7}]
rect m4 [expr {[x0 M1 S] - 1.4}] [y0 M1 S] [x1 M1 S] [expr {$yin + 1.7}]
via via4 [expr {[x0 M1 S] - 1.3}] [expr {$yin - 1.6}] [expr {[x1 M1 S] - 0.1}] [expr {$yin + 1.6}]
rect m4 0 [expr {$yin - 1.8}] [expr {[x0 C1 top] + 0.5}] [expr {$yin + 1.8}]
via via4 0.15 [expr {$yin - 1.6}] 1.85 [expr {$yin + 1.6}]
rect m5 0 [expr {$yin - 1.75}] [expr {[x1 M1 S] + 0.1}] [expr {$yin + 1.75}]

# g2: C1's bottom plate strip to M2's gate
rect m3 [x0 C1 strip] [expr {[ym M2 G] - 0.5}] [x1 M2 G] [expr {[ym M2 G] + 0.5}]
via via2 [expr {[x0 M2 G] + 0.05}] [expr {[ym M2 G] - 0.4}] [expr {[x1 M2 G] - 0.05}] [expr {[ym M2 G] + 0.4}]

# g1: M1's gate to C2's bottom plate
rect m3 [x0 M1 G] [expr {[ym M1 G] - 0.5}] [expr {[x0 C2 plate] + 0.5}] [expr {[ym M1 G] + 0.5}]
via via2 [expr {[x0 M1 G] + 0.05}] [expr {[ym M1 G] - 0.4}] [expr {[x1 M1 G] - 0.05}] [expr {[ym M1 G] + 0.4}]

# tank: M1's drain and the top plates of C3, C4 and C6 on a metal 4 line along the north edge
stack m2 m4 {*}[shrink [at M1 D] 0.1]
set ytank [expr {$height - $tankw}]
rect m4 [x0 M1 D] [y0 M1 D] [x1 M1 D] $height
rect m4 [x0 M1 D] $ytank [expr {[x1 C6 top] - 1.0}] $height
foreach name {C3 C4 C6} {
    rect m4 [expr {[xm $name top] - 1.5}] [expr {[y1 $name top] - 0.5}] [expr {[xm $name top] + 1.5}] $ytank
}

# band units: switch drain up to its capacitor's bottom plate, and the pull
# resistor and driver lines straight up from the drivers
foreach k {3 4} {
    stack m2 m3 {*}[shrink [at M$k D] 0.1]
    rect m3 [x0 M$k D] [y0 M$k D] [x1 M$k D] [expr {[y0 C$k plate] + 0.5}]
    set us [expr {$ux($k) + 0.6}]
    set yt [ym C$k plate]
    rect m3 [expr {$us - 0.3}] [expr {$yt - 0.5}] [expr {[x0 C$k plate] + 0.5}] [expr {$yt + 0.5}]
    via via2 [expr {$us - 0.2}] [expr {$yt - 0.3}] [expr {$us + 0.2}] [expr {$yt + 0.3}]
    rect m2 [expr {$us - 0.2}] [y0 RP$k A] [expr {$us + 0.2}] $yt
    set gx [expr {[x1 J${k}N] + 0.5}]
    set yg [expr {$bus0 - 3.0}]
    rect m2 [x0 M$k G] $yg [x1 M$k G] [expr {[y0 M$k G] + 0.3}]
    rect m2 [expr {$gx - 0.2}] [expr {$yg - 0.2}] [x1 M$k G] [expr {$yg + 0.2}]
    # inverters: drains and gates joined between n and p, gates on the west
    foreach name [list I$k J$k] {
        rect m2 [x0 ${name}N D] [y0 ${name}N D] [x1 ${name}N D] [y1 ${name}P D]
        rect m2 [x0 ${name}N G] [y0 ${name}N G] [x1 ${name}N G] [y1 ${name}P G]
    }
    rect nwell [x0 I${k}P] [y0 I${k}P] [x1 J${k}P] [y1 I${k}P]
    set yo [expr {([y1 I${k}N] + [y0 I${k}P]) / 2.0}]
    rect m2 [x0 I${k}N D] [expr {$yo - 0.2}] [x1 J${k}N G] [expr {$yo + 0.2}]
    rect m2 [x0 J${k}N G] [y1 J${k}P G] [x1 J${k}N G] [expr {[y0 RP$k B] + 0.2}]
    rect m2 [x0 J${k}N D] [expr {$yo - 0.2}] [expr {$gx + 0.2}] [expr {$yo + 0.2}]
    rect m2 [expr {$gx - 0.2}] [expr {$yo - 0.2}] [expr {$gx + 0.2}] [expr {$yg + 0.2}]
}
# driver rails on metal 1 along the guard ring strips
set xr0 [expr {[x0 I3N] - 2.0}]
rect m1 $xr0 [expr {[y0 I3N ring] - 0.03}] [x1 J4N] [expr {[y0 I3N ring] + 0.2}]
rect m1 $xv [expr {[y1 I3P ring] - 0.2}] [x1 J4P] [expr {[y1 I3P ring] + 0.03}]
via via1 [expr {$xr0 + 0.1}] [expr {[y0 I3N ring] - 0.03}] [expr {$xr0 + 0.5}] [expr {[y0 I3N ring] + 0.23}] y
rect m2 [expr {$xr0 + 0.1}] 0.3 [expr {$xr0 + 0.5}] [y0 I3N ring]
via via2 [expr {$xr0 + 0.1}] 0.5 [expr {$xr0 + 0.5}] 1.7

# supply: vdd up the gap between C5 and the output column to CR2's bottom plate
rect m2 $xv 0 [expr {$xv + 0.6}] [expr {[ym CR2 strip] + 0.3}]
rect m2 $xv [expr {[ym CR2 strip] - 0.3}] [x1 CR2 strip] [expr {[ym CR2 strip] + 0.3}]
via via2 [expr {[x0 CR2 strip] + 0.02}] [expr {[ym CR2 strip] - 0.3}] [expr {[x1 CR2 strip] - 0.02}] [expr {[ym CR2 strip] + 0.3}]
via via1 $xv [expr {[y1 I3P ring] - 0.4}] [expr {$xv + 0.6}] [expr {[y1 I3P ring] + 0.2}]

# gate bias lines from the south edge, under C5
rect m2 [expr {[xm RB2] - 0.2}] 0 [expr {[xm RB2] + 0.2}] [y1 RB2 B]
rect m2 [expr {[xm RB2] - 0.2}] [y0 RB2 A] [expr {[xm RB2] + 0.2}] [expr {[ym M2 G] + 0.4}]
via via2 [expr {[xm RB2] - 0.2}] [expr {[ym M2 G] - 0.4}] [expr {[xm RB2] + 0.2}] [expr {[ym M2 G] + 0.4}]
rect m3 [expr {[xm RB2] - 0.3}] [expr {[ym M2 G] - 0.5}] [x0 M2 G] [expr {[ym M2 G] + 0.5}]
rect m2 [expr {[xm RB1] - 0.2}] 0 [expr {[xm RB1] + 0.2}] [y1 RB1 B]
rect m2 [expr {[xm RB1] - 0.2}] [y0 RB1 A] [expr {[xm RB1] + 0.2}] [expr {[ym M1 G] + 0.4}]
via via2 [expr {[xm RB1] - 0.2}] [expr {[ym M1 G] - 0.4}] [expr {[xm RB1] + 0.2}] [expr {[ym M1 G] + 0.4}]
rect m2 [x0 M6 G] 0 [x1 M6 G] [expr {[y0 M6 G] + 0.3}]
foreach k {3 4} {
    rect m2 [x0 I${k}N G] 0 [x1 I${k}N G] [expr {[y0 I${k}N G] + 0.3}]
}

# buffer: g5 from C6's strip, R1 and RB5 to M5's gate; l4 up to its pin and
# down the east edge on metal 5 to C7 and C8
rect m3 [x0 C6 plate] [expr {[ym M5 G] - 0.5}] [x1 M5 G] [expr {[ym M5 G] + 0.5}]
rect m3 [x0 C6 plate] [expr {min([y0 C6 plate], [ym M5 G] - 0.5)}] [x1 C6 plate] [expr {max([y1 C6 plate], [ym M5 G] + 0.5)}]
via via2 [expr {[x0 M5 G] + 0.05}] [expr {[ym M5 G] - 0.4}] [expr {[x1 M5 G] - 0.05}] [expr {[ym M5 G] + 0.4}]
set yg5 [expr {$bus0 + 0.6}]
set xg5 [expr {$width - 0.9}]
rect m2 [x0 M5 G] [expr {$yg5 - 0.2}] [expr {$xg5 + 0.2}] [expr {$yg5 + 0.2}]
rect m2 [x0 M5 G] [expr {$yg5 - 0.2}] [x1 M5 G] [expr {[y0 M5 G] + 0.3}]
rect m2 [expr {[xm R1 A] - 0.2}] [y0 R1 A] [expr {[xm R1 A] + 0.2}] $yg5
rect m2 [expr {$xg5 - 0.2}] [y0 RB5 A] [expr {$xg5 + 0.2}] $yg5
rect m2 [expr {$xg5 - 0.2}] 0 [expr {$xg5 + 0.2}] [y1 RB5 B]
stack m2 m4 {*}[shrink [at M7 D] 0.1]
rect m4 [x0 M7 D] [y0 M7 D] [x1 M7 D] $height
set yl4 [expr {[y0 M7 D] + 1.6}]
via via4 [expr {[x0 M7 D] + 0.1}] [expr {$yl4 - 1.6}] [expr {[x1 M7 D] - 0.1}] [expr {$yl4 + 1.6}]
set xl4 [expr {$width - 4.0}]
rect m5 [expr {[x0 M7 D] - 0.1}] [expr {$yl4 - 1.75}] [expr {$xl4 + 3.4}] [expr {$yl4 + 1.75}]
rect m5 $xl4 [expr {[ym C8 top] - 1.75}] [expr {$xl4 + 3.4}] [expr {$yl4 + 1.75}]
foreach name {C7 C8} {
    rect m4 [expr {[x1 $name top] - 0.5}] [expr {[ym $name top] - 1.7}] [expr {$xl4 + 3.4}] [expr {[ym $name top] + 1.7}]
    via via4 [expr {$xl4 + 0.15}] [expr {[ym $name top] - 1.6}] [expr {$xl4 + 3.25}] [expr {[ym $name top] + 1.6}]
}
# f7: C7's bottom plate to R1; rfout: C8's bottom plate to the east edge
rect m3 [expr {[x1 C7 plate] - 0.5}] [expr {[ym R1 B] - 0.6}] [expr {[xm R1 B] + 0.3}] [expr {[ym R1 B] + 0.6}]
via via2 [x0 R1 B] [expr {[ym R1 B] - 0.4}] [x1 R1 B] [expr {[ym R1 B] + 0.4}]
set yout [expr {[ym C8 plate] - 4.0}]
rect m3 [expr {[x1 C8 plate] - 0.5}] [expr {$yout - 1.0}] $width [expr {$yout + 1.0}]

# c5: M5's drain bar and M7's source bar joined on metal 3. A metal 2 sheet
# across the gap would be wide metal, whose spacing rule the finger ends miss.
set cx0 [expr {max([x0 M5 D], [x0 M7 S])}]
set cx1 [expr {min([x1 M5 D], [x1 M7 S])}]
foreach bar {{M5 D} {M7 S}} {
    lassign [shrink [at {*}$bar] 0.1] bx0 by0 bx1 by1
    via via2 [expr {max($bx0, $cx0 + 0.1)}] $by0 [expr {min($bx1, $cx1 - 0.1)}] $by1
}
rect m3 $cx0 [expr {[y0 M5 D] + 0.05}] $cx1 [expr {[y1 M7 S] - 0.05}]

# cascode gate: a metal 5 line of its own from the vdd pin, up the gap east of
# M5 to a stack below M7's gate, so that no supply current flows in it
set xk [expr {$xeast + 2.0}]
set yk [expr {[ym M7 G] - 3.2}]
rect m2 [x0 M7 G] [expr {[ym M7 G] - 0.3}] [expr {$xk + 1.6}] [expr {[ym M7 G] + 0.3}]
rect m2 $xk [expr {$yk - 0.8}] [expr {$xk + 1.6}] [expr {[ym M7 G] + 0.3}]
stack m2 m5 $xk [expr {$yk - 0.8}] [expr {$xk + 1.6}] [expr {$yk + 0.8}]
rect m5 $xk 1.5 [expr {$xk + 1.6}] [expr {$yk + 0.8}]
rect m5 [expr {$xv - 0.5}] 1.5 [expr {$xk + 1.6}] 3.1
stack m2 m3 [expr {$xv + 0.05}] 1.6 [expr {$xv + 0.55}] 3.0
via via3 [expr {$xv + 0.05}] 1.6 [expr {$xv + 0.55}] 3.0
rect m4 [expr {$xv - 0.5}] 1.5 [expr {$xv + 1.1}] 3.1
via via4 [expr {$xv - 0.4}] 1.6 [expr {$xv + 1.0}] 3.0

# vss pin: metal 5 over M5's source on the bus, next to the buffer and the
# switches. C5's bottom plate meets the bus along its whole north edge.
set xs0 [expr {[x0 M5 S] + 0.1}]
set xs1 [expr {min([x1 M5 S] - 0.1, $xl4 - 1.9)}]
via via4 $xs0 [expr {$bus0 + 0.35}] $xs1 [expr {$bus1 - 0.35}]
rect m5 $xs0 [expr {$bus0 + 0.2}] $xs1 [expr {$bus1 - 0.2}]

# PINS
proc pin {name layer x0 y0 x1 y1} {
    box values [g $x0] [g $y0] [g $x1] [g $y1]
    label $name c $layer
}
pin rfin m4 0 [expr {$yin - 1.0}] 0.5 [expr {$yin + 1.0}]
pin rfout m3 [expr {$width - 0.5}] [expr {$yout - 0.5}] $width [expr {$yout + 0.5}]
pin l2 m5 [x0 R2 B] [expr {$height - 0.5}] [x1 R2 B] $height
pin tank m4 [expr {$ux(4) - 1.0}] [expr {$height - 0.5}] [expr {$ux(4) + 1.0}] $height
pin mid m5 [expr {$xmid - 1.0}] [expr {$height - 0.5}] [expr {$xmid + 1.0}] $height
pin l4 m4 [x0 M7 D] [expr {$height - 0.5}] [x1 M7 D] $height
pin vb1 m2 [expr {[xm RB1] - 0.2}] 0 [expr {[xm RB1] + 0.2}] 0.5
pin vb2 m2 [expr {[xm RB2] - 0.2}] 0 [expr {[xm RB2] + 0.2}] 0.5
pin vb5 m2 [expr {$xg5 - 0.2}] 0 [expr {$xg5 + 0.2}] 0.5
pin vb6 m2 [x0 M6 G] 0 [x1 M6 G] 0.5
pin sw_mid m2 [x0 I3N G] 0 [x1 I3N G] 0.5
pin sw_lo m2 [x0 I4N G] 0 [x1 I4N G] 0.5
pin vdd m2 $xv 0 [expr {$xv + 0.6}] 0.5
pin vss m5 $xs0 [expr {$bus0 + 0.2}] $xs1 [expr {$bus1 - 0.2}]

gds write build/layout/reuband_core.gds
quit -noprompt
