units internal
snap internal
file mkdir build/layout
load pd_latch

# um to Magic's 5 nm units
proc u {x} { expr {int(round($x * 200))} }

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

# via1 with its metal1 and metal2 pads, 0.32 um along the axis named and 0.26 um across it
proc via {x y {long y}} {
    set hx [expr {$long eq "x" ? 0.16 : 0.13}]
    set hy [expr {$long eq "x" ? 0.13 : 0.16}]
    foreach layer {met1 met2} {
        rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    }
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# a metal2 path through the points given, 0.14 um wide
proc route2 {args} {
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} { break }
        rect met2 [expr {min($x1, $x2) - 0.07}] [expr {min($y1, $y2) - 0.07}] [expr {max($x1, $x2) + 0.07}] [expr {max($y1, $y2) + 0.07}]
    }
}

# one minimum device with its diffusion centred at x y, only the gate pads named (top, bottom)
# and only the source and drain contacts to metal1 that a wire needs: where two devices share
# diffusion, overlapping mcons break mcon's maximum size, and an internal node (QN1, HP1) needs
# no metal at all
proc device {name type x y pads {bare {}}} {
    set top [expr {"top" in $pads}]
    set bottom [expr {"bottom" in $pads}]
    # the generator's one-finger device has its drain on the left
    set left [expr {"left" in $bare ? 0 : 100}]
    set right [expr {"right" in $bare ? 0 : 100}]
    box values [u $x] [u $y] [u $x] [u $y]
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name w 0.42 l 0.15 nf 1 guard 0 \
        topc $top botc $bottom viadrn $left viasrc $right

    # a generated cell with one pad is centred off its diffusion, toward the pad
    set shift [expr {($top - $bottom) * ($type eq "nfet" ? 0.155 : 0.095)}]
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {[u $x] - ($x1 + $x2) / 2}]
    set dy [expr {[u [expr {$y + $shift}]] - ($y1 + $y2) / 2}]
    if {$dx > 0} { move e $dx } elseif {$dx < 0} { move w [expr {-$dx}] }
    if {$dy > 0} { move n $dy } elseif {$dy < 0} { move s [expr {-$dy}] }
    select clear
}

# the gate of a pfet and of the nfet in its column joined by poly between the rows
proc poly_link {x y1 y2} {
    rect poly [expr {$x - 0.075}] $y1 [expr {$x + 0.075}] $y2
}

# a diffusion strip's metal1 (a terminal 0.22 um from its gate) carried to y, 0.14 um or wider
proc drop {x1 x2 y_strip y} {
    rect met1 $x1 $y_strip $x2 $y
}

# a rail on metal1 over a tap strip (psc in the substrate, nsc in the n-well), the tap's
# diffusion and li1 carried past its contacts
proc rail {tap y x1 x2 spans} {
    rect met1 $x1 [expr {$y - 0.24}] $x2 [expr {$y + 0.24}]
    set diff [expr {$tap eq "psc" ? "psd" : "nsd"}]
    foreach {tap_x1 tap_x2} $spans {
        rect $diff [expr {$tap_x1 - 0.12}] [expr {$y - 0.085}] [expr {$tap_x2 + 0.12}] [expr {$y + 0.085}]
        rect locali [expr {$tap_x1 - 0.08}] [expr {$y - 0.165}] [expr {$tap_x2 + 0.08}] [expr {$y + 0.165}]
        rect $tap $tap_x1 [expr {$y - 0.085}] $tap_x2 [expr {$y + 0.085}]
        rect mcon $tap_x1 [expr {$y - 0.085}] $tap_x2 [expr {$y + 0.085}]
    }
}

# rows: tier A (the latch) under vcdl, whose bottom edge is y = 0 where INP and INN meet OUTP
# and OUTN at x = -1 and +1, and tier B (HOLD, VALID) below it; both tiers' pfets face the VDD
# rail between them
set vss_a -0.44
set yan -1.45
set yap -2.85
set vdd_y -3.44
set ybp -4.10
set ybn -5.37
set vss_b -6.37

# pad rows between the rows of a tier, each pad's centre 0.485 um (nfet) or 0.53 um (pfet) from
# its diffusion's
set row_q [expr {$yan - 0.485}]
set row_qb [expr {$yap + 0.53}]
set row_inp [expr {$yan + 0.485}]
set y_jog -3.475
set row_hold [expr {$ybp - 0.53}]
set row_decb [expr {$ybn - 0.485}]

# tier A, the Q half left of the axis (DEC buffer, the QB gate, the INP gate, each pfet over its
# nfet) and the QB half its mirror image; each row shares diffusion between neighbours
device XODP pfet -0.5 $yap {} ;# minimum: DEC drives ~21 fF in ~0.3 ns
device XODN nfet -0.5 $yan {bottom} ;# minimum, as XODP
device XQPB pfet -1.08 $yap {top} {left right} ;# minimum: the least load on QB
device XQNB nfet -1.08 $yan {} {left right} ;# minimum, as XQPB
device XQPA pfet -1.66 $yap {} ;# minimum: the least load on the line
device XQNA nfet -1.66 $yan {top} {right} ;# minimum, as XQPA
device XOBP pfet 0.5 $yap {top} ;# minimum: QB sees the load Q sees
device XOBN nfet 0.5 $yan {} ;# minimum, as XOBP
device XBPB pfet 1.08 $yap {} {left right} ;# minimum: the least load on Q
device XBNB nfet 1.08 $yan {bottom} {left right} ;# minimum, as XBPB
device XBPA pfet 1.66 $yap {} ;# minimum: the least load on the line
device XBNA nfet 1.66 $yan {top} {left} ;# minimum, as XBPA
foreach x {-1.66 -1.08 -0.5 0.5 1.08 1.66} {
    poly_link $x [expr {$yap + 0.25}] [expr {$yan - 0.25}]
}

# tier B: the HOLD stack (INP, DEC, INN) and the VALID stack in one pfet row, HOLD's pull-downs
# sharing HOLD's diffusion in the nfet row
device XHPA pfet -0.64 $ybp {} {right} ;# minimum: one gate on the line
device XHPC pfet -0.06 $ybp {bottom} {left right} ;# minimum: the least load on DEC
device XHPB pfet 0.52 $ybp {} {left} ;# minimum: one gate on the line
device XHNA nfet -0.06 $ybn {} {right} ;# minimum: the least load on DEC
device XHNB nfet 0.52 $ybn {bottom} ;# minimum: the least load on DECB
device XVPA pfet 1.52 $ybp {bottom} {right} ;# minimum, two in series: VALID's edge trails DEC's
device XVPB pfet 2.10 $ybp {bottom} {left} ;# minimum, as XVPA
device XVN nfet 2.10 $ybn {} ;# minimum: VALID falls 2.2 ns after CLKC at ss_cold, inside 3 ns
poly_link -0.06 [expr {$ybn + 0.25}] [expr {$ybp - 0.25}]
poly_link 2.10 [expr {$ybn + 0.25}] [expr {$ybp - 0.25}]

# one n-well over both pfet rows and the VDD tap, over the generators' own wells too so that no
# notch between them breaks nwell spacing
rect nwell -2.6 -4.81 2.75 -2.14

# rails and taps; the two VSS rails joined on metal2 at the left edge
rail psc $vss_a -2.95 2.95 {-2.5 2.5}
rail nsc $vdd_y -2.95 2.95 {-2.28 -2.01 -0.29 0.17 2.01 2.3}
rail psc $vss_b -2.95 2.95 {-2.5 2.5}
via -2.75 $vss_a
via -2.75 $vss_b
route2 -2.75 $vss_a -2.75 $vss_b

# supplies to the diffusion strips
foreach side {-1 1} {
    drop [expr {$side * 0.9}] [expr {$side * 0.68}] $yan $vss_a ;# XODN, XQNB
    drop [expr {$side * 0.9}] [expr {$side * 0.68}] $yap $vdd_y ;# XODP, XQPB
    drop [expr {$side * 1.98}] [expr {$side * 1.78}] $yap $vdd_y ;# XQPA
}
drop -0.95 -0.77 $ybp $vdd_y ;# XHPA
drop 1.2 1.4 $ybp $vdd_y ;# XVPA
rect met1 0.625 [expr {$ybn - 0.21}] 0.95 [expr {$ybn + 0.21}]
drop 0.81 0.95 $ybn $vss_b ;# XHNB
drop -0.38 -0.18 $ybn $vss_b ;# XHNA
drop 1.78 1.98 $ybn $vss_b ;# XVN

# Q: a track, thinner than the pads, on the row of nfet pads from XQNA's drain to XBNB's gate,
# taking XODN's gate and the pfets' drain on the way; QB on the row of pfet pads, the mirror
# image of its route
rect met1 -1.995 [expr {$row_q - 0.025}] 1.225 [expr {$row_q + 0.115}]
drop -1.995 -1.765 $yan $row_q
drop -1.555 -1.365 $yap $row_q
rect met1 -1.225 [expr {$row_qb - 0.115}] 1.995 [expr {$row_qb + 0.025}]
drop 1.995 1.765 $yan $row_qb
drop 1.555 1.365 $yap $row_qb

# DEC and DECB down to tier B on metal2, from both buffer drains
foreach x {-0.28 0.28} {
    via $x $yan
    via $x $yap
}
route2 -0.28 $yan -0.28 $row_hold
via -0.28 $row_hold x ;# onto XHPC's pad, XHNA's by the poly strip
route2 0.28 $yan 0.28 $row_decb
via 0.28 $row_decb x ;# onto XHNB's pad

# INP and INN on metal2 from the top edge to the latch's pads; each line's poly runs on from the
# latch's pfet under the VDD rail, where the n-tap is left out, to tier B's pfet
foreach {x_top x_a x_b} {-1.0 -1.66 -0.64 1.0 1.66 0.52} {
    route2 $x_top -0.07 $x_top $row_inp $x_a $row_inp
    via $x_a $row_inp x
    poly_link $x_a [expr {$yap - 0.25}] [expr {$y_jog + 0.075}]
    rect poly [expr {min($x_a, $x_b) - 0.075}] [expr {$y_jog - 0.075}] [expr {max($x_a, $x_b) + 0.075}] [expr {$y_jog + 0.075}]
    poly_link $x_b [expr {$y_jog - 0.075}] [expr {$ybp + 0.25}]
}

# HOLD: a track on tier B's row of pfet pads from the pull-downs' drain to XVPB's gate
rect met1 0.23 [expr {$row_hold - 0.07}] 2.245 [expr {$row_hold + 0.07}]
drop 0.23 0.415 $ybn $row_hold
drop 0.625 0.855 $ybp $row_hold

# VALID: both drains carried out past XVPB's pad to one strip
rect met1 2.205 [expr {$ybp - 0.21}] 2.6 [expr {$ybp + 0.21}]
rect met1 2.205 [expr {$ybn - 0.21}] 2.6 [expr {$ybn + 0.21}]
drop 2.46 2.6 $ybn $ybp

# port labels on metal, and DECB for the decide bench's probe
proc port_label {name layer x y} {
    box values [u [expr {$x - 0.05}]] [u [expr {$y - 0.05}]] [u [expr {$x + 0.05}]] [u [expr {$y + 0.05}]]
    label $name c $layer
}
port_label INP met2 -1.0 -0.1
port_label INN met2 1.0 -0.1
port_label VSS met1 2.6 $vss_a
port_label VDD met1 2.6 $vdd_y
port_label DEC met2 -0.28 $vdd_y
port_label DECB met2 0.28 $vdd_y
port_label VALID met1 2.53 [expr {($ybp + $ybn) / 2}]

gds write build/layout/pd_latch.gds
quit -noprompt
