snap internal
load vcdl

proc u {v} {expr {round($v * 200)}}

# every shape is painted oy um higher: the decode region keeps its own coordinates
set oy 0.0

proc rect {layer x1 y1 x2 y2} {
    global oy
    set y1 [expr {$y1 + $oy}]
    set y2 [expr {$y2 + $oy}]
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

# device placement: rotated devices have their strips horizontal and gate pads at the sides

proc place {name type w l x y rotated extra {nf 1}} {
    global oy
    set y [expr {$y + $oy}]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name w $w l $l nf $nf {*}$extra
    select cell $name
    if {$rotated} {rotate 90}
    set b [box values]
    move to [expr {[u $x] - ([lindex $b 2] - [lindex $b 0]) / 2}] \
        [expr {[u $y] - ([lindex $b 3] - [lindex $b 1]) / 2}]
    select clear
}

# rotated device whose ring's far edge sits on yfar; side up means the far edge is on top.
# opts: bare (no contact to the far band), nonear (no tap contacts on the near band), nofar (no
# tap contacts on the far band)
proc mos {name type w l x yfar side {opts {}}} {
    global dev
    set p [expr {$type eq "pfet"}]
    set hx [expr {$w / 2.0 + ($p ? 0.915 : 0.87)}]
    set hy [expr {$l / 2.0 + 0.8}]
    set s [expr {$side eq "up" ? 1 : -1}]
    set y [expr {$yfar - $s * $hy}]
    # no tap contacts where rings abut: contacts of two subcells may not overlap
    set extra {gtc 0 gbc 0}
    if {"nonear" in $opts} {lappend extra [expr {$s > 0 ? "grc" : "glc"}] 0}
    if {"nofar" in $opts} {lappend extra [expr {$s > 0 ? "glc" : "grc"}] 0}
    place $name $type $w $l $x $y 1 $extra
    set sc [expr {$l / 2.0 + 0.145}]
    set pc [expr {$w / 2.0 + ($p ? 0.32 : 0.275)}]
    set o [expr {$x < 0 ? -1 : 1}]
    set dev($name) [list $x $y $hx $hy $s $p 1]
    set dev($name,n) [list $x [expr {$y - $s * $sc}] h]
    set dev($name,f) [list $x [expr {$y + $s * $sc}] h]
    set dev($name,o) [list [expr {$x + $o * $pc}] $y v]
    set dev($name,i) [list [expr {$x - $o * $pc}] $y v]
    set dev($name,l) [list [expr {$x - $pc}] $y v]
    # unused pads stay above metal1's minimum area
    foreach d {-1 1} {
        set px [expr {$x + $d * $pc}]
        rect metal1 [expr {$px - $d * 0.115}] [expr {$y - 0.16}] [expr {$px + $d * 0.175}] [expr {$y + 0.16}]
    }
    if {"bare" ni $opts} {
        set yb [expr {$yfar - $s * 0.085}]
        rect mcon [expr {$x - $hx + 0.2}] [expr {$yb - 0.085}] [expr {$x + $hx - 0.2}] [expr {$yb + 0.085}]
        rect metal1 [expr {$x - $hx + 0.17}] [expr {$yb - 0.115}] [expr {$x + $hx - 0.17}] [expr {$yb + 0.115}]
    }
}

# unrotated device centred on x y: strips l r, gate pads t b
proc mosu {name type w l x y} {
    global dev
    set p [expr {$type eq "pfet"}]
    set hx [expr {$l / 2.0 + 0.8}]
    set hy [expr {$w / 2.0 + ($p ? 0.915 : 0.87)}]
    place $name $type $w $l $x $y 0 {glc 0 grc 0}
    set sc [expr {$l / 2.0 + 0.145}]
    set pc [expr {$w / 2.0 + ($p ? 0.32 : 0.275)}]
    set dev($name) [list $x $y $hx $hy 1 $p 0]
    set dev($name,l) [list [expr {$x - $sc}] $y v]
    set dev($name,r) [list [expr {$x + $sc}] $y v]
    set dev($name,t) [list $x [expr {$y + $pc}] h]
    set dev($name,b) [list $x [expr {$y - $pc}] h]
    rect mcon [expr {$x - $hx + 0.2}] [expr {$y + $hy - 0.17}] [expr {$x + $hx - 0.2}] [expr {$y + $hy}]
}

# tie a strip to its own ring with local interconnect (source on the supply)
proc tie {name pin} {
    global dev
    lassign $dev($name) x y hx hy s p rotated
    lassign $dev($name,$pin) px py
    set half [expr {$hx - ($p ? 0.915 : 0.87)}]
    if {$rotated} {
        set w [expr {min(max($half - 0.1, 0.1), 4.0)}]
        set edge [expr {$py > $y ? $y + $hy : $y - $hy}]
        rect locali [expr {$x - $w}] $py [expr {$x + $w}] $edge
    } else {
        set edge [expr {$px > $x ? $x + $hx : $x - $hx}]
        set h [expr {min($hy - ($p ? 0.915 : 0.87) - 0.06, 0.3)}]
        rect locali $px [expr {$y - $h}] $edge [expr {$y + $h}]
    }
}

# a dummy: strips and gate tied to its ring
proc dummy {name} {
    global dev
    tie $name n
    tie $name f
    lassign $dev($name) x y hx
    foreach d {-1 1} {
        rect locali [expr {$x + $d * ($hx - 0.67)}] [expr {$y - 0.3}] [expr {$x + $d * $hx}] [expr {$y + 0.3}]
    }
}

# via1 on a pin or track: h for a horizontal metal shape, v for a vertical one
proc via {x y kind} {
    if {$kind eq "h"} {
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    } else {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc pinvia {spec} {
    global dev
    lassign $dev([string map {. ,} $spec]) x y kind
    via $x $y $kind
}

proc v2 {x y1 y2} {rect metal2 [expr {$x - 0.07}] $y1 [expr {$x + 0.07}] $y2}
proc h1 {y x1 x2} {rect metal1 $x1 [expr {$y - 0.07}] $x2 [expr {$y + 0.07}]}
proc h2 {y x1 x2} {rect metal2 $x1 [expr {$y - 0.07}] $x2 [expr {$y + 0.07}]}

# one net on one track: each pin drops on metal2 to the track at y, which runs on metal1.
# A pin is DEV.PIN, @X (a via on the track) or @X,Y (a metal2 riser from Y to the track).
proc link {y args} {
    global dev
    set xs {}
    set cols {}
    foreach spec $args {
        if {[string index $spec 0] eq "@"} {
            set parts [split [string range $spec 1 end] ,]
            set x [lindex $parts 0]
            if {[llength $parts] == 2} {
                v2 $x [lindex $parts 1] $y
                lappend cols [list $x [lindex $parts 1]]
            }
        } else {
            lassign $dev([string map {. ,} $spec]) x py kind
            via $x $py $kind
            v2 $x $py $y
            lappend cols [list $x $py]
        }
        via $x $y h
        lappend xs $x
    }
    h1 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    # pads a little apart (n and p pads of one gate) become one bar where their drops overlap
    foreach a $cols {
        foreach b $cols {
            lassign $a xa ya
            lassign $b xb yb
            set dx [expr {abs($xa - $xb)}]
            set lo [expr {max(min($ya, $y), min($yb, $y))}]
            set hi [expr {min(max($ya, $y), max($yb, $y))}]
            if {$dx > 0.001 && $dx < 0.45 && $xa < $xb && $hi > $lo} {
                rect metal2 [expr {$xa - 0.07}] $lo [expr {$xb + 0.07}] $hi
            }
        }
    }
}

# tap between two rings of one row that sit closer than the tap spacing
proc fill {a b} {
    global dev
    lassign $dev($a) xa ya hxa hya sa p
    lassign $dev($b) xb yb hxb hyb
    set x1 [expr {min($xa, $xb) + ($xa < $xb ? $hxa : $hxb)}]
    set x2 [expr {max($xa, $xb) - ($xa < $xb ? $hxb : $hxa)}]
    if {$x2 - $x1 < 0.001 || $x2 - $x1 > 0.3} return
    set far [expr {$ya + $sa * $hya}]
    set h [expr {2 * min($hya, $hyb)}]
    set tap [expr {$p ? "nsd" : "psd"}]
    rect $tap [expr {$x1 - 0.01}] $far [expr {$x2 + 0.01}] [expr {$far - $sa * $h}]
    rect locali [expr {$x1 - 0.01}] $far [expr {$x2 + 0.01}] [expr {$far - $sa * $h}]
}

proc rail {y x1 x2} {rect metal1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]}

proc lab {name layer x y} {
    global oy
    set y [expr {$y + $oy}]
    box values [u [expr {$x - 0.05}]] [u [expr {$y - 0.05}]] [u [expr {$x + 0.05}]] [u [expr {$y + 0.05}]]
    label $name c $layer
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# a multi-finger device turned so that its strips run across a column; strips at y0 + k * pitch
proc column {name type w l nf x y extra} {
    global dev
    set p [expr {$type eq "pfet"}]
    place $name $type $w $l $x $y 1 $extra $nf
    set pitch [expr {$l + 0.29}]
    set dev($name) [list $x $y [expr {$w / 2.0 + ($p ? 0.915 : 0.87)}] \
        [expr {($nf * $l + ($nf + 1) * 0.29) / 2.0 + 0.51}] $p]
    for {set k 0} {$k <= $nf} {incr k} {
        set dev($name,s$k) [list $x [expr {$y + ($k - $nf / 2.0) * $pitch}] h]
    }
}

# tie a column's end strips to its ring; tap contacts on its top and, with two fingers, bottom band
proc tie_column {name nf} {
    global dev
    lassign $dev($name) x y hx hy
    foreach k [expr {$nf == 1 ? {1} : {0 2}}] {
        set ys [lindex $dev($name,s$k) 1]
        set edge [expr {$ys > $y ? $y + $hy : $y - $hy}]
        rect locali [expr {$x - 0.11}] $ys [expr {$x + 0.11}] $edge
    }
    rect mcon [expr {$x - $hx + 0.2}] [expr {$y + $hy - 0.17}] [expr {$x + $hx - 0.2}] [expr {$y + $hy}]
    if {$nf == 2} {
        rect mcon [expr {$x - $hx + 0.2}] [expr {$y - $hy}] [expr {$x + $hx - 0.2}] [expr {$y - $hy + 0.17}]
    }
}

# rows, in um, with the quad's middle at 0: the logic band below the tail, its channel tracks
set yL1 -10.5
set yL0 -15.495
set yTG -12.2
set yBP -12.6
set yCP -13.0
set yOUT -13.4
set yCK -13.8
set yTY -10.0
set yTX -15.95
set ybot -16.3

# input quad: turned fingers, XM1 on one diagonal and XM2 on the other, dummies above and below
mos XM1A nfet 4 1 -2.87 2.6 up {bare nonear}
mos XM2A nfet 4 1 2.87 2.6 up {bare nonear}
mos XM2B nfet 4 1 -2.87 -2.6 dn bare
mos XM1B nfet 4 1 2.87 -2.6 dn bare
foreach {name x} {XDUM1 -2.87 XDUM2 2.87} {
    mos $name nfet 4 1 $x 5.2 up nonear
    dummy $name
}
foreach {name x} {XDUM3 -2.87 XDUM4 2.87} {
    mos $name nfet 4 1 $x -5.2 dn nonear
    dummy $name
}

# tail switch and source on the axis below the quad; the keeper above it, its drain on the axis
mos XMS nfet 1 0.15 0 -5.2 up {bare nonear nofar}
mos XMT nfet 10 1 0 -9.55 dn
tie XMT f
place XMK nfet 0.42 15 7.645 6.68 0 {glc 0 grc 0}
rect mcon [expr {7.645 - 8.1}] 7.59 [expr {7.645 + 8.1}] 7.76
set dev(XMK,l) [list 0 6.68 v]
set dev(XMK,r) [list 15.29 6.68 v]
set dev(XMK) [list 7.645 6.68 8.3 1.08 1 0 0]
tie XMK r

# quad: drains cross in the middle, sources above and below
foreach {x1 y1 x2 y2 y} {-1.2 0.655 2.2 -0.655 0.2 1.2 0.655 -2.2 -0.655 -0.2} {
    via $x1 $y1 h
    via $x1 $y h
    v2 $x1 $y $y1
    via $x2 $y2 h
    via $x2 $y h
    v2 $x2 $y2 $y
}
h1 0.2 -1.2 2.2
h1 -0.2 -2.2 1.2
foreach y {-1.945 1.945} {
    via -1.5 $y h
    via 1.5 $y h
    h2 $y -1.5 1.5
}

# S on the axis: the quad's sources, the tail switch below, the keeper above
pinvia XMS.f
pinvia XMK.l
v2 0 [lindex $dev(XMS,f) 1] 6.68

# tail node M, and the switch's gate down to the logic band
rect metal1 0.15 [lindex $dev(XMT,n) 1] 0.45 [lindex $dev(XMS,n) 1]
pinvia XMS.o

# quad inputs, each gate pair joined around the quad by a track above it
pinvia XM1A.o
pinvia XM2A.o
v2 -5.145 1.3 8.15
v2 5.145 1.3 8.55
via -5.145 8.15 h
via 5.145 8.55 h
h1 8.15 -5.145 5.85
h1 8.55 -5.85 5.145
foreach {x y} {5.85 8.15 -5.85 8.55} {
    set s [expr {$x < 0 ? -1 : 1}]
    via $x $y h
    v2 $x -1.3 $y
    via $x -1.3 h
    h1 -1.3 [expr {$s * 5.145}] $x
}

# lines P and N, mirror images: precharge and its inverter above the line node, the injection
# dummy and the first inverter below it, the trim units in a row of columns beyond
foreach {side s} {P -1 N 1} {
    set xa [expr {$s * 7.4}]
    set xb [expr {$s * 10.2}]
    mos XMP$side pfet 0.42 0.15 $xa 2.05 up
    mos XPGP$side pfet 0.42 0.15 $xa 2.05 dn {bare nofar}
    mos XPGN$side nfet 0.42 0.15 $xb 2.05 dn
    mos XMD$side pfet 0.42 0.45 $xa -2.35 dn
    mos XI1${side}P pfet 0.42 0.3 $xa -2.35 up {bare nofar}
    mos XI1${side}N nfet 0.42 0.3 $xb -4.25 dn
    tie XMP$side f
    tie XPGP$side f
    tie XPGN$side f
    tie XI1${side}P f
    tie XI1${side}N f
    rect nwell [expr {$xa - 1.305}] -4.43 [expr {$xa + 1.305}] 3.98

    # line node: out of the top finger's drain strip, one metal1 line, a stub to each drain
    rect metal1 [expr {$s * 4.5}] 0.505 [expr {$s * 6.42}] 0.655
    rect metal1 [expr {$s * 6.28}] 0 [expr {$s * 6.42}] 0.655
    h1 0 [expr {$s * 6.28}] [expr {$s * 11.75}]
    foreach name [list XMP$side XMD$side] {
        lassign $dev($name,n) x y
        rect metal1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] 0
    }
    # injection dummy: its far strip joins the near one
    pinvia XMD$side.n
    pinvia XMD$side.f
    v2 $xa [lindex $dev(XMD$side,f) 1] [lindex $dev(XMD$side,n) 1]

    # first inverter: gates joined between the columns and up to the line node, drains below
    set gp [expr {$xa + $s * 0.53}]
    set gn [expr {$xb - $s * 0.485}]
    h1 -3.3 $gp $gn
    via [expr {$s * 8.8}] -3.3 h
    via [expr {$s * 8.8}] 0 h
    v2 [expr {$s * 8.8}] -3.3 0
    link -4.65 XI1${side}P.n XI1${side}N.n
    v2 $xb $yBP -4.65
    via $xb $yBP h

    # precharge gate PG = NOT CLKC beside each precharge device
    link 4.2 XPGP$side.n XPGN$side.n XMP$side.o
    h1 2.925 $gp $gn
    set gi [expr {$xa - $s * 0.53}]
    via $gi 2.925 v
    via $gi -1.325 v
    v2 $gi -1.325 2.925
    set xc [expr {$s * 11.2}]
    h1 2.925 [expr {$xb + $s * 0.485}] $xc
    via $xc 2.925 h
    v2 $xc $yCK 2.925

    # supplies: VDD down the inner side of the pfet column, VSS of the two nfets
    set xv [expr {$s * 6.4}]
    foreach y {-2.35 2.05 4.86} {via $xv $y h}
    v2 $xv -2.35 4.86
    set xs [expr {$s * 10.75}]
    via $xs 2.135 h
    via $xs 7.675 h
    v2 $xs 2.135 7.675
    rect metal1 [expr {$xs - 0.115}] -5.115 [expr {$xs + 0.115}] -4.165

    # trim units: bit 2 at both ends of the row, each column's drains on the line node
    set xs0 [expr {$s * 13.0}]
    set cols {}
    foreach {k x nf} [list 2 13.0 2 1 15.25 2 0 17.5 1 2 19.75 2] {
        set x [expr {$s * $x}]
        set name XU$side$k[llength $cols]
        column $name pfet 0.42 4 $nf $x [expr {$nf == 1 ? 2.145 : 0}] {gtc 0 gbc 0}
        lappend cols $name $k $nf
        # sources to the ring, tap contacts on the top and bottom bands
        tie_column $name $nf
        set d [expr {$nf == 1 ? "s0" : "s1"}]
        pinvia $name.$d
        # the gate's pads joined across the line node on the outer side, a riser from the top
        set xg [expr {$x + $s * 0.53}]
        if {$nf == 2} {rect metal1 [expr {$xg - 0.115}] -0.2 [expr {$xg + 0.115}] 0.2}
        via $xg 3.9 v
        set dev($name,g) $xg
    }
    via [expr {$s * 11.75}] 0 h
    h2 0 [expr {$s * 11.75}] [expr {$s * 19.75}]
    rect nwell [expr {$s * 11.695}] -5.125 [expr {$s * 21.055}] 5.125
    set gtrack(0,$side) {}
    set gtrack(1,$side) {}
    set gtrack(2,$side) {}
    foreach {name k nf} $cols {
        lappend gtrack($k,$side) $dev($name,g)
    }
}

# trim unit gates: each bit's track above the core, met by the selectors' risers
foreach {side s} {P -1 N 1} {
    foreach {k y xsel} {0 8.15 12.375 1 8.55 23.625 2 8.95 34.875} {
        set pins [list @[expr {$s * $xsel}],13.75]
        foreach xg $gtrack($k,$side) {
            v2 $xg 3.9 $y
            lappend pins @$xg
        }
        link $y {*}$pins
    }
}

# logic band: the tail gate on the axis, each line's inverters two and three beside it, below the
# tail; the gate's CLKC devices in the middle keep BP and BN loaded alike
foreach {name x} {XI3PN -6.75 XI2PN -4.5 XTGN2 -2.25 XTGN1 0 XTGN3 2.25 XI2NN 4.5 XI3NN 6.75} {
    mos $name nfet 0.42 0.15 $x $yL0 dn
}
foreach {name x} {XI3PP -6.75 XI2PP -4.5 XTGP2 -2.25 XTGP1 0 XTGP3 2.25 XI2NP 4.5 XI3NP 6.75} {
    mos $name pfet 0.42 0.15 $x $yL1 up
}
foreach name {XTGN1 XI2PN XI3PN XTGN3 XI2NN XI3NN XTGP1 XI2PP XI3PP XI2NP XI3NP} {tie $name f}
foreach {a b} {XI3PN XI2PN XI2PN XTGN2 XTGN2 XTGN1 XTGN1 XTGN3 XTGN3 XI2NN XI2NN XI3NN} {fill $a $b}
rect nwell -8.055 [expr {$yL1 - 1.93}] 8.055 [expr {$yL1 + 0.18}]

link $yTG XTGN2.n XTGP2.n XTGN1.n XTGP3.n @0.775,[lindex $dev(XMS,o) 1]
link $yTY XTGP1.n XTGP2.f XTGP3.f
link $yTX XTGN2.f XTGN3.n
link $yBP XI2PN.o XI2PP.o XTGN2.o XTGP2.o @-10.2
link $yBP XI2NN.o XI2NP.o XTGN3.o XTGP3.o @10.2
link $yCP XI2PN.n XI2PP.n XI3PN.i XI3PP.i
link $yCP XI2NN.n XI2NP.n XI3NN.i XI3NP.i
link $yOUT XI3PN.n XI3PP.n @-1.0
link $yOUT XI3NN.n XI3NP.n @1.0
link $yCK XTGN1.i XTGP1.i @-11.2 @11.2
v2 -1.0 $ybot $yOUT
v2 1.0 $ybot $yOUT

# rails out to the spines: VSS at +-41, VDD at +-42
foreach y [list 7.675 -9.465 [expr {$yL0 + 0.085}]] {
    rail $y -41 41
    via -41 $y h
    via 41 $y h
}
rail [expr {$yL1 - 0.085}] -42 42
via -42 [expr {$yL1 - 0.085}] h
via 42 [expr {$yL1 - 0.085}] h
foreach s {-1 1} {
    rail 4.86 [expr {$s * 6.3}] [expr {$s * 42}]
    via [expr {$s * 42}] 4.86 h
    rail -4.86 [expr {$s * 11.8}] [expr {$s * 42}]
    via [expr {$s * 42}] -4.86 h
}
rail 5.115 -5.6 5.6
rect metal1 -2.115 5.115 -1.885 7.675
rail -5.115 -11.0 11.0

# VBN: the tail source, the keeper, and the bias region through a spine at x = 40
via 5.275 [lindex $dev(XMT,o) 1] v
h1 [lindex $dev(XMT,o) 1] 5.275 40
via 40 [lindex $dev(XMT,o) 1] h
rect metal1 15.0 7.05 40.0 7.28
via 40 7.165 h

# decode, gate selectors, trim bias and IBIAS diode above the core, drawn in their own rows
set yT 20.5
set yU 32.35
set yV 36.26
set oy -10.15
# decode and gate selectors: nfets in T, pfets in U; per bit columns a b c d e
foreach {side s} {P -1 N 1} {
    for {set k 0} {$k < 3} {incr k} {
        set x0 [expr {3.375 + 11.25 * $k}]
        set xa [expr {$s * $x0}]
        set xb [expr {$s * ($x0 + 2.25)}]
        set xc [expr {$s * ($x0 + 4.5)}]
        set xd [expr {$s * ($x0 + 6.75)}]
        set xe [expr {$s * ($x0 + 9.0)}]
        mos XD$side${k}A nfet 0.42 0.15 $xa $yT dn
        mos XD$side${k}B nfet 0.42 0.15 $xb $yT dn
        mos XD$side${k}E nfet 0.42 0.15 $xc $yT dn
        mos XG$side${k}N nfet 0.42 0.5 $xd $yT dn
        mos XD$side${k}C pfet 0.42 0.15 $xa $yU up
        mos XD$side${k}D pfet 0.42 0.15 $xb $yU up
        mos XD$side${k}F pfet 0.42 0.15 $xc $yU up
        mos XG$side${k}B pfet 0.42 1 $xd $yU up
        mos XG$side${k}A pfet 0.42 1 $xe $yU up
        tie XD$side${k}B n
        tie XD$side${k}E f
        foreach t {C D F} {tie XD$side$k$t f}
        tie XG$side${k}B f
        fill XD$side${k}A XD$side${k}B
        fill XD$side${k}B XD$side${k}E
        fill XD$side${k}E XG$side${k}N
    }
}
mos XSGN nfet 0.42 0.15 -37.125 $yT dn
mos XSGP pfet 0.42 0.15 -37.125 $yU up
tie XSGN f
tie XSGP f

# trim bias: diode units on the axis, the long mirror device and the IBIAS diode above
mos XMPB1 pfet 0.42 4 -1.125 $yU up
mos XMPB2 pfet 0.42 4 1.125 $yU up
tie XMPB1 n
tie XMPB2 n
mosu XMTB nfet 0.42 10 0 [expr {$yV - 1.08}]
mosu XMF nfet 0.42 1 15.0 [expr {$yV - 1.08}]
mosu XMD nfet 0.5 1 17.6 [expr {$yV - 1.12}]
tie XMTB r
tie XMD r

foreach y [list [expr {$yT + 0.085}] [expr {$yV - 0.085}]] {
    rail $y -41 41
    via -41 $y h
    via 41 $y h
}
rail [expr {$yU - 0.085}] -42 42
via -42 [expr {$yU - 0.085}] h
via 42 [expr {$yU - 0.085}] h

# decode stacks and the selectors' VBP
set d4 {}
foreach side {P N} {
    for {set k 0} {$k < 3} {incr k} {
        link 20.1 XD$side${k}A.f XD$side${k}B.f
        lappend d4 XG$side${k}N.f
    }
}
link 19.7 @0 {*}$d4

# channel E: decode outputs, selector gates, trim code
set sgb {XSGN.n XSGP.n}
set trim3 {XSGN.o XSGP.o}
foreach {side s} {P -1 N 1} {
    for {set k 0} {$k < 3} {incr k} {
        set b $side$k
        link 23.1 XD${b}A.n XD${b}C.n XD${b}D.n XD${b}E.o XD${b}F.o XG${b}A.o
        link 23.5 XD${b}E.n XD${b}F.n XG${b}N.o XG${b}B.o
        link 23.9 XG${b}N.n XG${b}B.n XG${b}A.n
        if {$side eq "P"} {
            lappend sgb XD${b}B.o XD${b}D.o
        } else {
            lappend trim3 XD${b}B.o XD${b}D.o
        }
    }
}
link 24.3 {*}$sgb
link 24.7 {*}$trim3
for {set k 0} {$k < 3} {incr k} {
    link [expr {25.1 + 0.4 * $k}] XDP${k}A.o XDP${k}C.o XDN${k}A.o XDN${k}C.o
}

# channel F: trim bias, IBIAS, VBN
link 32.85 @0,19.7 @-36.5,34.85 XMPB1.f XMPB2.f XMPB1.o XMPB2.o XMTB.l \
    XGP0A.f XGP1A.f XGP2A.f XGN0A.f XGN1A.f XGN2A.f
set yg [lindex $dev(XMTB,b) 1]
via 4.0 $yg h
link 33.25 @4.0,$yg XMF.r XMD.b @40
link 33.65 XMF.l XMD.l
lassign $dev(XMF,b) x y
via $x $y h
via $x [expr {$yU - 0.085}] h
v2 $x [expr {$yU - 0.085}] $y

# VBN decoupling over the right decode, VBP decoupling over the left
box values [u 24.6] [u [expr {20.9 + $oy}]] [u 24.6] [u [expr {20.9 + $oy}]]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCB w 15 l 15
box values [u -39.9] [u [expr {20.9 + $oy}]] [u -39.9] [u [expr {20.9 + $oy}]]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCBP w 10 l 10
via2 41.0 21.5
rect metal3 -42.4 21.5 -39.8 22.1
via2 -42.0 21.8
rect metal4 37.0 35.5 38.0 40.1
via3 37.5 39.85
via2 37.5 39.85
rect metal2 37.5 39.7 40.15 40.0
rect metal4 -37.0 30.5 -36.0 35.1
via3 -36.5 34.85
via2 -36.5 34.85

lab IBIAS metal1 15.6 33.65
lab TRIM3 metal1 0.5 24.7
lab TRIM2 metal1 0.5 25.9
lab TRIM1 metal1 0.5 25.5
lab TRIM0 metal1 0.5 25.1
lab VBN metal1 10.0 33.25
set top [expr {40.2 + $oy}]
set oy 0.0

# spines: VSS at +-41, VDD at +-42, VBN at 40
foreach x {-41 41 -42 42} {rect metal2 [expr {$x - 0.3}] $ybot [expr {$x + 0.3}] $top}
rect metal2 39.85 [expr {[lindex $dev(XMT,o) 1] - 0.15}] 40.15 [expr {39.85 - 10.15}]

# ports and the inner nets that benches read
lab VDD metal2 42 0
lab VSS metal2 41 0
lab CLKC metal1 0 $yCK
lab INP metal1 0.5 8.15
lab INN metal1 0.5 8.55
lab OUTP metal2 -1.0 [expr {$ybot + 0.05}]
lab OUTN metal2 1.0 [expr {$ybot + 0.05}]
lab AP metal1 -9.0 0
lab AN metal1 9.0 0
lab S metal2 0.5 1.945

file mkdir build/layout
gds write build/layout/vcdl.gds
quit -noprompt
