snap internal
load vcdl

proc u {v} {expr {round($v * 200)}}

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

# device placement: rotated devices have their strips horizontal and gate pads at the sides

proc place {name type w l x y rotated extra} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name w $w l $l nf 1 {*}$extra
    select cell $name
    if {$rotated} {rotate 90}
    set b [box values]
    move to [expr {[u $x] - ([lindex $b 2] - [lindex $b 0]) / 2}] \
        [expr {[u $y] - ([lindex $b 3] - [lindex $b 1]) / 2}]
    select clear
}

# rotated device whose ring's far edge sits on yfar; side up means the far edge is on top.
# opts: bare (no contact to the far band), nonear (no tap contacts on the near band)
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

# rows: ring far edges (y) in um; yQ is the quad's middle
set yQ 9.2
set yR3 -12.9
set yR2 -9.3
set yR1 -4.1
set yT 20.5
set yU 32.35
set yV 36.26

# input quad: rotated fingers, XM1 on one diagonal and XM2 on the other, dummies above and below
mos XM1A nfet 4 1 -2.87 [expr {$yQ + 2.6}] up {bare nonear}
mos XM2A nfet 4 1 2.87 [expr {$yQ + 2.6}] up {bare nonear}
mos XM2B nfet 4 1 -2.87 [expr {$yQ - 2.6}] dn bare
mos XM1B nfet 4 1 2.87 [expr {$yQ - 2.6}] dn bare
foreach {name x} {XDUM1 -2.87 XDUM2 2.87} {
    mos $name nfet 4 1 $x [expr {$yQ + 5.2}] up nonear
    dummy $name
}
foreach {name x} {XDUM3 -2.87 XDUM4 2.87} {
    mos $name nfet 4 1 $x [expr {$yQ - 5.2}] dn nonear
    dummy $name
}

# tail switch and source on the axis below the quad
mos XMS nfet 1 0.15 0 $yR2 dn
mos XMT nfet 10 1 0 $yR3 dn
tie XMT f

# lines: near edges meet at yQ, so each row's drain strips sit on one metal1 line
foreach {side s} {P -1 N 1} {
    set yu [expr {$yQ + 5.6}]
    foreach {unit x} {2A 7.725 1A 9.975 1B 12.225 2B 14.475} {
        mos XU$side$unit pfet 0.42 4 [expr {$s * $x}] $yu up nonear
        tie XU$side$unit f
    }
    mos XMD$side pfet 0.42 0.15 [expr {$s * 7.725}] [expr {$yQ - 1.75}] dn
    mos XMP$side pfet 0.84 0.15 [expr {$s * 10.185}] [expr {$yQ - 1.75}] dn
    tie XMP$side f
    foreach {unit x} {2C 12.645 0A 14.895 2D 17.145} {
        mos XU$side$unit pfet 0.42 4 [expr {$s * $x}] [expr {$yQ - 5.6}] dn
        tie XU$side$unit f
    }
    # first inverter at the line's end, the next two below it
    set p1 [expr {$side eq "P" ? "XI1PP" : "XI1NP"}]
    set n1 [expr {$side eq "P" ? "XI1PN" : "XI1NN"}]
    mos $p1 pfet 0.42 0.5 [expr {$s * 19.395}] [expr {$yQ - 2.1}] dn
    mos $n1 nfet 0.42 0.5 [expr {$s * 22.2}] [expr {$yQ - 2.1}] dn
    tie $p1 n
    tie $n1 n
    foreach {k x} {2 20.595 3 22.845} {
        set pk [expr {$side eq "P" ? "XI${k}PP" : "XI${k}NP"}]
        set nk [expr {$side eq "P" ? "XI${k}PN" : "XI${k}NN"}]
        mos $pk pfet 0.42 0.15 [expr {$s * $x}] 3.6 up
        mos $nk nfet 0.42 0.15 [expr {$s * $x}] -1.1 dn
        tie $pk f
        tie $nk f
    }
    fill [expr {$side eq "P" ? "XI2PN" : "XI2NN"}] [expr {$side eq "P" ? "XI3PN" : "XI3NN"}]
}

# delay chain under line P: CLKC -> X1 -> X2 -> PG, pfets above, nfets below
mos XK3A nfet 0.42 0.15 -5.935 -1.2 dn
mos XK3D pfet 0.84 0.15 -5.935 3.3 up
mos XK3B nfet 0.42 0.15 -8.605 -1.2 dn
mos XK3C pfet 0.84 0.15 -8.605 3.3 up
mos XK2N nfet 0.42 0.15 -11.24 -1.2 dn
mosu XK2P pfet 0.42 1 -11.24 2.175
mos XK1N nfet 0.42 0.15 -14.84 -1.2 dn
mosu XK1P pfet 0.42 2 -14.34 2.175
foreach name {XK3A XK3B XK2N XK1N} {tie $name f}
tie XK3C n
tie XK2P l
tie XK1P l
set dev(XK2P,g) [list -11.725 [lindex $dev(XK2P,b) 1] h]
set dev(XK1P,g) [list -15.325 [lindex $dev(XK1P,b) 1] h]
rect metal1 -4.6 3.1 -17.14 3.8
rect nwell -4.42 1.0 -17.32 3.5
rect nwell 4.42 1.0 12.0 3.5
rect nwell 9.5 3.0 12.0 4.0
foreach s {-1 1} {rect nwell [expr {$s * 17.0}] 1.0 [expr {$s * 19.8}] 4.0}

# under line N: NPG = NOT PG, and the spare clock inverter
foreach {name x} {XK4 5.935 XMCK 8.605} {
    mos ${name}N nfet 0.42 0.15 $x -1.2 dn
    mos ${name}P pfet 0.84 0.15 $x 3.3 up
    tie ${name}N f
    tie ${name}P f
}
rect metal1 4.6 3.1 9.94 3.8

# tail gate beside the tail switch: nfets in R2, pfets in R1
foreach {name x tn tp} {XTG2 -2.495 f {} XTG1 2.495 f n} {
    mos ${name}N nfet 0.42 0.15 $x $yR2 dn
    mos ${name}P pfet 0.42 0.15 $x $yR1 up
    tie ${name}N $tn
    if {$tp ne ""} {tie ${name}P $tp}
}
fill XMS XTG2N
fill XMS XTG1N

# both lines' NOR beside the tail gate, so that BOTH and its stack node stay short
foreach {k x} {1 -4.655 2 4.655} {
    mos XBT${k}N nfet 0.42 0.15 $x $yR2 dn
    mos XBT${k}P pfet 0.42 0.15 [expr {$x < 0 ? -4.745 : 4.745}] $yR1 up
    tie XBT${k}N f
}
tie XBT1P n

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
mosu XMTB nfet 0.42 17.5 0 [expr {$yV - 1.08}]
mosu XMF nfet 0.42 1 15.0 [expr {$yV - 1.08}]
mosu XMD nfet 0.5 1 17.6 [expr {$yV - 1.12}]
tie XMTB r
tie XMD r

# rails out to the spines: VSS at +-41, VDD at +-42
set vss [list -1.015 [expr {$yR3 + 0.085}] [expr {$yR2 + 0.085}] [expr {$yT + 0.085}] [expr {$yV - 0.085}]]
set vdd [list [expr {$yR1 - 0.085}] [expr {$yU - 0.085}]]
foreach y $vss {
    rail $y -41 41
    via -41 $y h
    via 41 $y h
}
foreach y $vdd {
    rail $y -42 42
    via -42 $y h
    via 42 $y h
}
foreach s {-1 1} {
    # line rows: the rails stop short of the quad
    foreach y [list 3.685 [expr {$yQ + 5.515}]] {
        rail $y [expr {$s * 6.6}] [expr {$s * 42}]
        via [expr {$s * 42}] $y h
    }
    # the short devices' far bands step down to the trims' rail
    rect metal1 [expr {$s * 6.6}] [expr {$yQ - 1.75 + 0.2}] [expr {$s * 11.47}] [expr {$yQ - 1.75 - 0.03}]
    rect metal1 [expr {$s * 11.33}] 3.57 [expr {$s * 11.47}] [expr {$yQ - 1.75 + 0.2}]
    rect metal1 [expr {$s * 11.4}] 3.4 [expr {$s * 23.97}] 3.8
    # first inverter's nfet: its band to the VSS rail
    set yb [expr {$yQ - 2.1 + 0.085}]
    rail $yb [expr {$s * 23.0}] [expr {$s * 23.76}]
    via [expr {$s * 23.6}] $yb h
    v2 [expr {$s * 23.6}] -1.015 $yb
    via [expr {$s * 23.6}] -1.015 h
    # dummies' bands: above to T's rail, below to the VSS rail
    via [expr {$s * 1.87}] [expr {$yQ + 5.115}] h
    via [expr {$s * 1.87}] [expr {$yT + 0.085}] h
    v2 [expr {$s * 1.87}] [expr {$yQ + 5.115}] [expr {$yT + 0.085}]
    via [expr {$s * 3.3}] [expr {$yQ - 5.115}] h
    via [expr {$s * 3.3}] -1.015 h
    v2 [expr {$s * 3.3}] -1.015 [expr {$yQ - 5.115}]
}
rail [expr {$yQ + 5.115}] -5.6 5.6
rail [expr {$yQ - 5.115}] -5.6 5.6
foreach x {-41 41 -42 42} {rect metal2 [expr {$x - 0.3}] [expr {$yR3 - 0.2}] [expr {$x + 0.3}] 40.2}

# quad: drains cross in the middle, sources above and below
set ya [expr {$yQ + 0.2}]
set yn [expr {$yQ - 0.2}]
set yt [expr {$yQ + 0.655}]
set yb [expr {$yQ - 0.655}]
foreach {x1 y1 x2 y2 y} [list -1.2 $yt 2.2 $yb $ya 1.2 $yt -2.2 $yb $yn] {
    via $x1 $y1 h
    via $x1 $y h
    v2 $x1 $y $y1
    via $x2 $y2 h
    via $x2 $y h
    v2 $x2 $y2 $y
}
h1 $ya -1.2 2.2
h1 $yn -2.2 1.2
foreach s {-1 1} {
    set ys [expr {$yQ + $s * 1.945}]
    via -1.5 $ys h
    via 1.5 $ys h
    h2 $ys -1.5 1.5
}
pinvia XMS.n
v2 0 [lindex $dev(XMS,n) 1] [expr {$yQ + 1.945}]

# line P and line N: one metal1 line along the rows' shared band, a stub to each drain
foreach {side s ye} [list P -1 $ya N 1 $yn] {
    # the top finger's own drain strip carries the line node out to the line
    rect metal1 [expr {$s * 4.5}] [expr {$yt - 0.15}] [expr {$s * 6.42}] $yt
    rect metal1 [expr {$s * 6.28}] $yQ [expr {$s * 6.42}] $yt
    h1 $yQ [expr {$s * 6.28}] [expr {$s * 18.98}]
    foreach name [list XMP$side XMD$side XU${side}2A XU${side}1A XU${side}1B XU${side}2B \
            XU${side}2C XU${side}0A XU${side}2D] {
        lassign $dev($name,n) x y
        rect metal1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $yQ
    }
    # injection dummy: its far strip joins the near one
    pinvia XMD$side.n
    pinvia XMD$side.f
    v2 [expr {$s * 7.725}] [lindex $dev(XMD$side,f) 1] [lindex $dev(XMD$side,n) 1]
    # the first inverter's gates: pfet pad under the line's end, nfet pad by metal2
    set p1 [expr {$side eq "P" ? "XI1PP" : "XI1NP"}]
    set n1 [expr {$side eq "P" ? "XI1PN" : "XI1NN"}]
    rect metal1 [expr {$s * 18.75}] [expr {$yQ - 0.9}] [expr {$s * 18.98}] $yQ
    pinvia $p1.i
    pinvia $n1.i
    h2 [lindex $dev($p1,i) 1] [lindex $dev($p1,i) 0] [lindex $dev($n1,i) 0]
}
link 4.35 XI1PP.f XI1PN.f XI2PN.i XI2PP.i
link 4.35 XI1NP.f XI1NN.f XI2NN.i XI2NP.i
link 1.45 XI2PN.n XI2PP.n XI3PN.i XI3PP.i @-19.0
link 1.45 XI2NN.n XI2NP.n XI3NN.i XI3NP.i @19.0

# delay chain
link 0.35 XK1N.n XK1P.r XK2N.l XK2P.g
link 0.35 XK3A.n XK3D.n XK3B.n @-5.195
link 0.75 XK2N.n XK2P.r XK3B.o XK3C.o
link 1.15 XK1N.o XK1P.g XK3A.o XK3D.o @-10.0,-6.7

# PG and NPG cross below the quad
v2 -5.195 -0.5 0.35
rect metal2 -5.265 -0.63 -4.69 -0.37
link -0.5 @-4.85 @4.7
link 0.35 @4.7,-0.5 XK4N.i XK4P.i
link -2.6 @-3.9 @3.9
link 0.75 @3.9,-2.6 XK4N.n XK4P.n

# up to the precharge and dummy gates on metal2, PG under NPG over the quad's dummies
foreach s {-1 1} {
    set side [expr {$s < 0 ? "P" : "N"}]
    v2 [expr {$s * 5.195}] 0.35 4.0
    h2 4.0 [expr {$s * 5.125}] [expr {$s * 9.515}]
    pinvia XMP$side.i
    v2 [expr {$s * 9.445}] 4.0 [lindex $dev(XMP$side,i) 1]
    v2 [expr {$s * 3.9}] -2.6 5.6
    h2 5.6 [expr {$s * 3.83}] [expr {$s * 7.265}]
    pinvia XMD$side.i
    v2 [expr {$s * 7.195}] 5.6 [lindex $dev(XMD$side,i) 1]
}
link 0.75 XMCKN.n XMCKP.n
link 1.15 XMCKN.o XMCKP.o @10.6,-6.7

pinvia XK3D.f
pinvia XK3C.f
v2 -5.935 [lindex $dev(XK3D,f) 1] 3.12
v2 -8.605 [lindex $dev(XK3C,f) 1] 3.12
h2 3.05 -8.675 -5.865
link 1.05 XI3PN.n XI3PP.n
link 1.05 XI3NN.n XI3NP.n

# quad inputs: each gate pair joined around the quad
pinvia XM1A.o
pinvia XM2A.o
v2 -5.145 [expr {$yQ + 1.3}] 18.9
v2 5.145 [expr {$yQ + 1.3}] 19.3
via -5.145 18.9 h
via 5.145 19.3 h
h1 18.9 -5.145 5.85
h1 19.3 -5.85 5.145
foreach {x y} {5.85 18.9 -5.85 19.3} {
    set s [expr {$x < 0 ? -1 : 1}]
    via $x $y h
    v2 $x [expr {$yQ - 1.3}] $y
    via $x [expr {$yQ - 1.3}] h
    h1 [expr {$yQ - 1.3}] [expr {$s * 5.145}] $x
}

# channel B: each line's CP or CN in to the NOR, the two pfet stacks
link -2.0 @-19.0,1.45 XBT1N.o XBT1P.o
link -2.0 @19.0,1.45 XBT2N.o XBT2P.o
link -3.2 XTG1P.f XTG2P.f
link -3.6 XBT1P.f XBT2P.f

# channel A: the NOR's output, clock, tail gate
link -6.3 XTG2N.i XTG2P.i XBT1N.n XBT2N.n XBT2P.n
link -6.7 XTG1N.i XTG1P.i @-10.0 @10.6
link -7.1 XTG2N.n XTG2P.n XTG1N.n XMS.l

# tail node M and the bias of the tail source
link -10.2 XMS.f XMT.n
link -9.85 XMT.o @40

# channel D: trim gates, trim bias, decode stacks
set d4 {}
foreach {side s} {P -1 N 1} {
    link 15.3 @[expr {$s * 12.375}],23.9 XU${side}0A.o
    link 15.7 @[expr {$s * 23.625}],23.9 XU${side}1A.o XU${side}1B.o
    link 16.1 @[expr {$s * 34.875}],23.9 XU${side}2A.o XU${side}2B.o XU${side}2C.o XU${side}2D.o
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
via 6.0 $yg h
link 33.25 @6.0,$yg XMF.r XMD.b @40
link 33.65 XMF.l XMD.l
lassign $dev(XMF,b) x y
via $x $y h
via $x [expr {$yU - 0.085}] h
v2 $x [expr {$yU - 0.085}] $y
rect metal2 39.85 -9.85 40.15 39.85

# VBN decoupling over the right decode, VBP decoupling over the left
box values [u 24.6] [u 20.9] [u 24.6] [u 20.9]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCB w 15 l 15
box values [u -39.9] [u 20.9] [u -39.9] [u 20.9]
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

# ports and the inner nets that benches read
lab VDD metal2 42 0
lab VSS metal2 41 0
lab IBIAS metal1 15.6 33.65
lab CLKC metal1 6.0 -6.7
lab INP metal1 0.5 18.9
lab INN metal1 0.5 19.3
lab TRIM3 metal1 0.5 24.7
lab TRIM2 metal1 0.5 25.9
lab TRIM1 metal1 0.5 25.5
lab TRIM0 metal1 0.5 25.1
lab VBN metal1 10.0 33.25
lab OUTP metal1 [lindex $dev(XI3PN,n) 0] 1.05
lab OUTN metal1 [lindex $dev(XI3NN,n) 0] 1.05
lab AP metal1 -8.0 $yQ
lab AN metal1 8.0 $yQ
lab S metal2 0.5 [expr {$yQ + 1.945}]

file mkdir build/layout
gds write build/layout/vcdl.gds
quit -noprompt
