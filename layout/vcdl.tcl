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
    put $name $type $w $l $nf $x [expr {$y + $oy}] $rotated $extra
}

# a generated device centred on x y, turned 90 degrees where asked
proc put {name type w l nf x y turned extra} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name w $w l $l nf $nf {*}$extra
    select cell $name
    if {$turned} {rotate 90}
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

proc v2 {x y1 y2} {rect metal2 [expr {$x - 0.07}] $y1 [expr {$x + 0.07}] $y2}
proc h1 {y x1 x2} {rect metal1 $x1 [expr {$y - 0.07}] $x2 [expr {$y + 0.07}]}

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


# a generated device with bare li1 strips and no gate pads, its diffusion centred on x y (turned:
# strips along x); each contact and wire is painted where its net needs it
proc gen {name type w l nf x y {turned 0}} {
    put $name $type $w $l $nf $x $y $turned {guard 0 topc 0 botc 0 viasrc 0 viadrn 0}
}

# poly contact, its li1 0.33 um along x (h) or y (v)
proc pcon {x y {dir v} {across 0.33}} {
    set h [expr {$across / 2}]
    if {$dir eq "v"} {
        rect poly [expr {$x - $h}] [expr {$y - 0.165}] [expr {$x + $h}] [expr {$y + 0.165}]
    } else {
        rect poly [expr {$x - 0.165}] [expr {$y - $h}] [expr {$x + 0.165}] [expr {$y + $h}]
    }
    rect pcontact [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    if {$dir eq "h"} {
        rect locali [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    } else {
        rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    }
}

# mcon with a 0.29 um metal1 pad
proc mc {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}

# wires by centre line: li1 0.17 um, metal1 0.14 um unless given
proc hw {layer y x1 x2 {w 0}} {
    if {$w == 0} {set w [expr {$layer eq "locali" ? 0.17 : 0.14}]}
    rect $layer [expr {min($x1, $x2) - ($layer eq "locali" ? 0.085 : 0.07)}] [expr {$y - $w / 2}] \
        [expr {max($x1, $x2) + ($layer eq "locali" ? 0.085 : 0.07)}] [expr {$y + $w / 2}]
}
proc vw {layer x y1 y2 {w 0}} {
    if {$w == 0} {set w [expr {$layer eq "locali" ? 0.17 : 0.14}]}
    rect $layer [expr {$x - $w / 2}] [expr {min($y1, $y2) - ($layer eq "locali" ? 0.085 : 0.07)}] \
        [expr {$x + $w / 2}] [expr {max($y1, $y2) + ($layer eq "locali" ? 0.085 : 0.07)}]
}

# tap along x, contacts from xa to xb (p: psd, n: nsd in an n-well)
proc htap {kind y xa xb} {
    set x1 [expr {min($xa, $xb)}]
    set x2 [expr {max($xa, $xb)}]
    set diff [expr {$kind eq "p" ? "psd" : "nsd"}]
    set cont [expr {$kind eq "p" ? "psc" : "nsc"}]
    rect $diff [expr {$x1 - 0.12}] [expr {$y - 0.085}] [expr {$x2 + 0.12}] [expr {$y + 0.085}]
    rect $cont $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect locali [expr {$x1 - 0.08}] [expr {$y - 0.165}] [expr {$x2 + 0.08}] [expr {$y + 0.165}]
}

# metal1 supply rail, 0.48 um, with mcons over its taps
proc supply {y x1 x2 {taps {}}} {
    rect metal1 $x1 [expr {$y - 0.24}] $x2 [expr {$y + 0.24}]
    foreach {t1 t2} $taps {
        rect mcon $t1 [expr {$y - 0.085}] $t2 [expr {$y + 0.085}]
    }
}

# input quad: each row two fingers sharing S, top AN | INN | S | INP | AP, bottom AP | INP | S |
# INN | AN, so XM1 and XM2 each lie on a diagonal; S runs down the axis
set yq 2.6
gen XQT nfet 4 1 2 0 $yq
gen XQB nfet 4 1 2 0 [expr {-$yq}]

# end dummies, tied to VSS by a bar over their pads
foreach {name x y} {XDUM1 -2.615 2.6 XDUM2 2.615 2.6 XDUM3 -2.615 -2.6 XDUM4 2.615 -2.6} {
    gen $name nfet 4 1 1 $x $y
    set t [expr {$y > 0 ? 1 : -1}]
    set yp [expr {$t * 4.875}]
    rect poly [expr {$x - 0.5}] [expr {$t * 4.6}] [expr {$x + 0.5}] [expr {$t * 5.04}]
    pcon $x $yp h
    rect locali [expr {$x - 0.73}] [expr {$yp - 0.085}] [expr {$x + 0.73}] [expr {$yp + 0.085}]
    foreach d {-0.645 0.645} {
        vw locali [expr {$x + $d}] [expr {$t * 4.6}] $yp
    }
}

# gate pads outside the rows
foreach {gx t} {-0.645 1 0.645 1 -0.645 -1 0.645 -1} {
    rect poly [expr {$gx - 0.5}] [expr {$t * 4.6}] [expr {$gx + 0.5}] [expr {$t * 5.04}]
    pcon $gx [expr {$t * 4.875}] h
    rect mcon [expr {$gx - 0.085}] [expr {$t * 4.875 - 0.085}] [expr {$gx + 0.085}] [expr {$t * 4.875 + 0.085}]
    via $gx [expr {$t * 4.875}] h
}
# INP on metal2 and INN on metal3, each top pad to its bottom pad through the gap: they cross
# once, over the axis
vw metal2 0.645 4.875 0
hw metal2 0 0.645 -0.645
vw metal2 -0.645 0 -4.875
foreach y {4.875 -4.875} {
    set x [expr {$y > 0 ? -0.645 : 0.645}]
    via2 $x $y
}
rect metal3 -0.795 -0.15 -0.495 4.875
rect metal3 -0.795 -0.15 0.795 0.15
rect metal3 0.495 -4.875 0.795 0.15

# AP and AN cross in the gap: li1 stubs from the drain strips, metal1 at y = +0.3 (AP) and -0.3
# (AN), each crossing the other's stub once
foreach {x0 x1 t ym} {1.29 1.63 1 0.3 -1.29 -0.95 -1 0.3 -1.29 -1.63 1 -0.3 1.29 0.95 -1 -0.3} {
    set yj [expr {$t * 0.495}]
    rect locali [expr {min($x0, $x1) - 0.085}] [expr {$yj - 0.085}] [expr {max($x0, $x1) + 0.085}] [expr {$yj + 0.085}]
    vw locali $x1 $yj $ym
    rect mcon [expr {$x1 - 0.085}] [expr {$ym - 0.085}] [expr {$x1 + 0.085}] [expr {$ym + 0.085}]
}
# out to the lines at y = 0
rect metal1 -2.315 0.185 1.775 0.415
rect metal1 -1.775 -0.415 2.315 -0.185
rect metal1 -2.315 -0.115 -2.085 0.415
rect metal1 2.085 -0.415 2.315 0.115
# S between the rows
vw locali 0 -0.6 0.6

# tail on the axis under the quad: XMS (S over M), XMT (M over VSS); keeper over the quad
set ys -5.75
set yt -7.175
set yk 5.6
gen XMS nfet 1 0.15 1 0 $ys 1
gen XMT nfet 10 1 1 0 $yt 1
gen XMK nfet 0.42 15 1 7.645 $yk
vw locali 0 -4.6 [expr {$ys + 0.22}]
vw locali 0 [expr {$ys - 0.22}] [expr {$yt + 0.645}]
vw locali 0 4.6 $yk
# TG pad
rect poly 0.5 [expr {$ys - 0.075}] 0.985 [expr {$ys + 0.075}]
pcon 0.82 $ys v
mc 0.82 $ys
# VBN pad
rect poly 5.0 [expr {$yt - 0.165}] 5.565 [expr {$yt + 0.165}]
pcon 5.4 $yt v
mc 5.4 $yt
# keeper's VBN on metal2 over its own VSS riser
rect poly 11.835 [expr {$yk + 0.34}] 12.165 [expr {$yk + 0.65}]
pcon 12.0 [expr {$yk + 0.485}] h
mc 12.0 [expr {$yk + 0.485}]
via 12.0 [expr {$yk + 0.485}] h
hw metal2 [expr {$yk + 0.485}] 12.0 40
mc 15.29 $yk
vw metal1 15.29 $yk 7.675 0.29

# quad taps: a row over the keeper and a patch beside XMS, the dummies' bars tied to them
set ytap 6.35
htap p $ytap -3.4 3.4
supply $ytap -3.6 3.6 {-3.4 3.4}
vw locali -3.26 4.875 $ytap
mc 3.26 4.875
rect metal1 -3.445 $ytap -3.155 7.675
rect metal1 3.115 4.875 3.405 7.675
htap p $ys 1.4 3.4
vw locali 3.26 -4.875 $ys
mc 3.0 $ys
mc 3.0 [expr {$yt - 0.645}]
vw metal1 3.0 $ys [expr {$yt - 0.645}] 0.29
# XMT's source strip to the VSS rails
rect locali -5.3 [expr {$yt - 0.73}] 5.3 [expr {$yt - 0.56}]
foreach x {-5.1 5.1} {mc $x [expr {$yt - 0.645}]}
rect metal1 -41 [expr {$yt - 0.885}] -4.955 [expr {$yt - 0.405}]
rect metal1 4.955 [expr {$yt - 0.885}] 41 [expr {$yt - 0.405}]
foreach x {-41 41} {via $x [expr {$yt - 0.645}] h}
# VBN to its spine at x = 40
hw metal1 $yt 5.4 40 0.29
via 40 $yt h

# lines P and N, mirror images, each line node on metal1 at y = 0: a column beside the quad (PG
# inverter, precharge and injection dummy turned and sharing the node's strip, first inverter),
# then the trim columns, their node strips on the same level. The precharge and the dummy grow
# away from the quad, their near edges in line with the rest of the column.
foreach {side s} {P -1 N 1} {
    set cx [expr {$s * 4.9}]
    proc X {d} "expr {$cx + $s * \$d}"

    gen XMP$side pfet 0.84 0.15 1 [X 0.21] 0.22 1
    gen XMD$side pfet 0.84 0.45 1 [X 0.21] -0.37 1
    gen XPGP$side pfet 0.42 0.15 1 $cx 1.35
    gen XPGN$side nfet 0.42 0.15 1 $cx 2.45
    gen XI1${side}P pfet 0.42 0.3 1 $cx -1.75
    gen XI1${side}N nfet 0.42 0.3 1 $cx -2.9

    # n-wells over the generators' own
    rect nwell [X -1.15] -2.27 [X 0.98] 1.87
    rect nwell [X 0.98] -4.615 [X 7.45] 4.615

    # precharge (PG) and dummy (CLKC) pads
    rect poly [X 0.62] 0.145 [X 1.115] 0.295
    pcon [X 0.95] 0.27 v
    rect poly [X 0.62] -0.595 [X 1.115] -0.255
    pcon [X 0.95] -0.42 v

    # dummy's far strip to the line node
    rect locali [X -0.23] -0.825 [X -0.4] 0.085
    # first inverter, its pad on the dummy's far strip
    rect poly [expr {$cx - 0.15}] -2.7 [expr {$cx + 0.15}] -1.055
    pcon $cx -1.22 v
    vw locali $cx -1.22 -0.74
    # BP
    vw locali [X -0.295] -2.9 -1.75
    mc [X -0.295] -2.9
    # first inverter's VDD and VSS
    mc [X 0.295] -1.75
    vw metal1 [X 0.295] -1.75 -4.29
    vw locali [X 0.295] -2.9 -3.55
    hw locali -3.55 [X 0.295] [expr {$s * 3.26}]
    htap p -3.55 [X -0.8] [X -0.4]
    mc [X -0.75] -3.55
    vw metal1 [X -0.75] -3.55 [expr {$yt - 0.645}]
    mc [X -0.75] [expr {$yt - 0.645}]

    # PG inverter, its pad beyond its nfet
    rect poly [expr {$cx - 0.075}] 1.56 [expr {$cx + 0.075}] 3.265
    rect poly [X 0.465] 2.935 [expr {$cx + 0.075 * $s}] 3.265
    pcon [X 0.3] 3.1 v
    # PG to the precharge's pad
    vw locali [X 0.22] 1.35 2.45
    hw locali 1.12 [X 0.22] [X 0.95]
    vw locali [X 0.95] 0.27 1.12
    # VDD through a tap to the upper trim rail; VSS by the upper dummy
    vw locali [X -0.22] 0.44 1.35
    rect locali [X -0.22] 0.685 [X -0.88] 1.015
    htap n 0.85 [X -0.68] [X -0.85]
    rect nsd [X -0.56] 0.75 [X -0.97] 0.95
    mc [X -0.65] 0.85
    vw metal1 [X -0.65] 0.85 4.29
    hw locali 2.45 [X -0.22] [expr {$s * 3.26}]
    # CLKC, from its metal2 riser to the dummy's and the PG inverter's gates
    hw locali -0.42 [X 0.95] [X 1.3]
    hw locali 3.1 [X 0.3] [X 1.3]
    foreach y {-0.42 3.1} {
        mc [X 1.3] $y
        via [X 1.3] $y h
    }

    # trim columns, bit 2 at both ends: turned unit pairs (bit 0 a single unit) sharing the node's
    # strip, gates joined to one pad, a li1 riser up to the bit's track
    set xr {}
    foreach {k nf} {2 2 1 2 0 1 2 2} {
        set n [expr {[llength $xr] / 2}]
        set xk [X [expr {1.8 + 1.35 * $n}]]
        if {$nf == 2} {
            gen XU$side$n pfet 0.42 4 2 $xk 0 1
            rect poly [expr {$xk + $s * 0.34}] -0.5 [expr {$xk + $s * 0.49}] 0.615
            mc $xk -4.29
        } else {
            gen XU$side$n pfet 0.42 4 1 $xk 2.145 1
            rect poly [expr {$xk + $s * 0.34}] 0.285 [expr {$xk + $s * 0.49}] 0.615
        }
        mc $xk 4.29
        rect mcon [expr {$xk - 0.085}] -0.085 [expr {$xk + 0.085}] 0.085
        set xg [expr {$xk + $s * 0.6}]
        pcon $xg 0.45 v
        vw locali $xg 0.45 5.0
        rect mcon [expr {$xg - 0.085}] 4.915 [expr {$xg + 0.085}] 5.085
        via $xg 5.0 v
        lappend xr $k $xg
    }
    set riser($side) $xr

    # the line node
    rect metal1 [expr {$s * 2.085}] -0.115 [X 6.0] 0.115
    rect mcon [expr {$cx - 0.085}] -0.085 [expr {$cx + 0.085}] 0.085

    # trim rails, VDD, each with a tap at its outer end
    foreach d {4.29 -4.29} {
        set x0 [expr {$d > 0 ? [X -0.8] : [X 0.1]}]
        rect metal1 [expr {$s * 42}] [expr {$d - 0.12}] $x0 [expr {$d + 0.12}]
        via [expr {$s * 42}] $d h
        htap n $d [X 6.9] [X 7.07]
        rect nsd [X 6.78] [expr {$d - 0.13}] [X 7.19] [expr {$d + 0.13}]
        rect mcon [X 6.9] [expr {$d - 0.085}] [X 7.07] [expr {$d + 0.085}]
    }
}
rename X {}

# tail gate, second and third inverters under the tail: nfets over pfets, columns joined in poly,
# neighbours sharing diffusion; the tail gate's rows VSS | CLKC | TG | BP | TX | BN | VSS and VDD |
# CLKC | TY | BP | TG | BN | TY keep TX inside the stack
set yn -8.76
set yp -10.07
set ypad -8.26
set ygap -9.4
set yty -9.585
set yv -10.635
foreach {name x} {XI2PN -2.45 XI3PN -1.87 XTGN1 -0.87 XTGN2 -0.29 XTGN3 0.29 XI3NN 1.87 XI2NN 2.45} {
    gen $name nfet 0.42 0.15 1 $x $yn
}
foreach {name x} {XI2PP -2.45 XI3PP -1.87 XTGP1 -0.87 XTGP2 -0.29 XTGP3 0.29 XI3NP 1.87 XI2NP 2.45} {
    gen $name pfet 0.42 0.15 1 $x $yp
}
foreach x {-2.45 -1.87 -0.87 -0.29 0.29 1.87 2.45} {
    rect poly [expr {$x - 0.075}] [expr {$yp + 0.2}] [expr {$x + 0.075}] [expr {$yn - 0.2}]
}
rect nwell -3.05 [expr {$yp - 0.935}] 3.05 [expr {$yp + 0.52}]

# VSS up to XMT's source strip, VDD down to the rail
foreach x {-2.09 -1.09 2.09} {vw locali $x $yn [expr {$yt - 0.645}]}
rect locali 0.425 [expr {$yn + 0.06}] 0.795 [expr {$yn + 0.23}]
vw locali 0.71 [expr {$yn + 0.145}] [expr {$yt - 0.645}]
htap n $yv -2.6 2.6
supply $yv -42 42 {-2.6 2.6}
foreach x {-42 42} {via $x $yv h}
foreach x {-2.09 -1.09 2.09} {vw locali $x $yp $yv}

foreach s {-1 1} {
    # BP and BN: pads over the nfets, the line's metal1 along them
    foreach {xc xp xm} {2.45 2.52 2.52 0.29 0.29 0.37} {
        rect poly [expr {$s * $xc - 0.075}] [expr {$yn + 0.2}] [expr {$s * $xc + 0.075}] $ypad
        pcon [expr {$s * $xp}] $ypad h
        mc [expr {$s * $xm}] $ypad
    }
    set xb [expr {$s * 4.605}]
    vw metal1 $xb -2.9 $ypad
    hw metal1 $ypad $xb [expr {$s * 0.37}]
    # CP and CN
    vw locali [expr {$s * 2.67}] $yn $yp
    hw locali $ygap [expr {$s * 2.67}] [expr {$s * 1.87}]
    pcon [expr {$s * 1.87}] $ygap v 0.27
    # OUTP and OUTN, metal2 to the bottom edge
    foreach y [list $yn $yp] {mc [expr {$s * 1.65}] $y}
    vw metal1 [expr {$s * 1.65}] $yn $yp
    via [expr {$s * 1.65}] $yp v
}
set ybot [expr {$yp - 1.035}]
foreach s {-1 1} {
    rect metal2 [expr {$s * 1.65 - 0.07}] [expr {$ybot + 0.3}] [expr {$s * 1.65 + 0.07}] $yp
    rect metal2 [expr {min($s * 1.0, $s * 1.65) - 0.07}] [expr {$ybot + 0.23}] \
        [expr {max($s * 1.0, $s * 1.65) + 0.07}] [expr {$ybot + 0.37}]
    rect metal2 [expr {$s * 1.0 - 0.07}] $ybot [expr {$s * 1.0 + 0.07}] [expr {$ybot + 0.37}]
}

# TG, up over the tail to XMS
vw locali -0.58 $yn [expr {$yn - 0.485}]
hw locali [expr {$yn - 0.485}] -0.58 0
mc 0 [expr {$yn - 0.485}]
mc 0 $yp
vw metal1 0 $yp -6.25
hw metal1 -6.25 0 0.82
vw metal1 0.82 -6.25 $ys
# TY
foreach x {-0.58 0.51} {vw locali $x $yp $yty}
hw locali $yty -0.58 0.51
# CLKC on metal2 to both lines
pcon -0.95 $ygap v 0.27
hw locali $ygap -0.95 -1.2
mc -1.2 $ygap
via -1.2 $ygap h
hw metal2 $ygap -6.2 6.2
foreach x {-6.2 6.2} {vw metal2 $x $ygap 3.1}

# S on metal1 for its label
mc 0 -5.15

# trim unit gates: each bit's track above the core, met by the selectors' risers
foreach {side s} {P -1 N 1} {
    foreach {k y xsel} {0 8.15 12.375 1 8.55 23.625 2 8.95 34.875} {
        set pins [list @[expr {$s * $xsel}],13.75]
        foreach {bit xg} $riser($side) {
            if {$bit != $k} continue
            v2 $xg 5.0 $y
            lappend pins @$xg
        }
        link $y {*}$pins
    }
}

# the core's top rail, VSS, out to the spines
rail 7.675 -41 41
via -41 7.675 h
via 41 7.675 h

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
rect metal2 39.85 [expr {$yt - 0.15}] 40.15 [expr {39.85 - 10.15}]

# ports and the inner nets that benches read
lab VDD metal2 42 0
lab VSS metal2 41 0
lab CLKC metal2 -3.0 $ygap
lab INP metal2 0.645 3.0
lab INN metal3 -0.645 3.0
lab OUTP metal2 -1.0 [expr {$ybot + 0.05}]
lab OUTN metal2 1.0 [expr {$ybot + 0.05}]
lab AP metal1 -3.0 0
lab AN metal1 3.0 0
lab S metal1 0 -5.15

file mkdir build/layout
gds write build/layout/vcdl.gds
quit -noprompt
