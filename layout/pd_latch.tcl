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

# one device of width 0.42 with its diffusion centred at x y, only the gate pads named (top,
# bottom) and only the source and drain contacts to metal1 that a wire needs: where two devices
# share diffusion, overlapping mcons break mcon's maximum size, and an internal node (QN1, HN1)
# needs no metal at all
proc device {name type x y pads {bare {}} {length 0.15}} {
    set top [expr {"top" in $pads}]
    set bottom [expr {"bottom" in $pads}]
    # the generator's one-finger device has its drain on the left
    set left [expr {"left" in $bare ? 0 : 100}]
    set right [expr {"right" in $bare ? 0 : 100}]
    box values [u $x] [u $y] [u $x] [u $y]
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name w 0.42 l $length nf 1 guard 0 \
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
# and OUTN at x = -1 and +1, and tier B (READY, HOLD, VALID) below it; both tiers' pfets face the
# VDD rail between them. Tier B's rows stand 1.4 um apart, so that its two pad rows can carry
# tracks side by side.
set vss_a -0.44
set yan -1.45
set yap -2.85
set vdd_y -3.44
set ybp -4.10
set ybn -5.50
set vss_b -6.50
set x_right 5.2

# pad rows between the rows of a tier, each pad's centre 0.485 um (nfet) or 0.53 um (pfet) from
# its diffusion's
set row_q [expr {$yan - 0.485}]
set row_qb [expr {$yap + 0.53}]
set row_inp [expr {$yan + 0.485}]
set y_jog -3.475
set row_ready [expr {$ybp - 0.53}]
set row_hold [expr {$ybn + 0.485}]
set row_tail [expr {$ybn - 0.485}]

# tier A, the Q half left of the axis (DEC buffer, the QB gate, the INP gate, each pfet over its
# nfet) and the QB half its mirror image; each row shares diffusion between neighbours
device XODP pfet -0.5 $yap {} ;# minimum: the least load on Q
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

# tier B on the axis: READY's pull-ups share READY's diffusion between DEC and DECB, its
# pull-downs in series under them, the Q column left and the QB column right
device XRPA pfet -0.29 $ybp {} ;# minimum: the least load on Q and on DEC
device XRPB pfet 0.29 $ybp {} {left} ;# minimum, as XRPA
device XRNA nfet -0.29 $ybn {} {right} ;# minimum, two in series
device XRNB nfet 0.29 $ybn {} {left} ;# minimum, as XRNA

# tier B right of the axis: VALID's pfet and HOLD's sharing VDD's diffusion; under them VALID's
# nfet, then HOLD's nfet sharing HN1's diffusion with its long tail
device XVP pfet 1.635 $ybp {} {} 0.3 ;# l = 0.3: VALID's edge trails DEC's, and no inner node
device XHP pfet 2.29 $ybp {bottom} {left} ;# minimum: the least load on READY
device XVN nfet 1.29 $ybn {top} ;# minimum: VALID falls within 1.3 ns of CLKC at ss_cold
device XHN nfet 2.29 $ybn {} {right} ;# minimum, as XHP
device XHNT nfet 3.655 $ybn {bottom} {left} 2 ;# l = 2, gate on VDD: HOLD falls ~0.23 ns slower
foreach x {-0.29 0.29 2.29} {
    poly_link $x [expr {$ybn + 0.25}] [expr {$ybp - 0.25}]
}
# XVP's gate joins XVN's pad by poly between the pad rows
set y_bridge [expr {($row_ready + $row_hold) / 2}]
poly_link 1.635 [expr {$y_bridge - 0.075}] [expr {$ybp - 0.25}]
rect poly 1.215 [expr {$y_bridge - 0.075}] 1.71 [expr {$y_bridge + 0.075}]

# Q and QB: each DEC buffer's poly runs on under the VDD rail, where the n-tap is left out, to
# READY's column of its own half
foreach {x_a x_b} {-0.5 -0.29 0.5 0.29} {
    poly_link $x_a [expr {$yap - 0.25}] [expr {$y_jog + 0.075}]
    rect poly [expr {min($x_a, $x_b) - 0.075}] [expr {$y_jog - 0.075}] [expr {max($x_a, $x_b) + 0.075}] [expr {$y_jog + 0.075}]
    poly_link $x_b [expr {$y_jog - 0.075}] [expr {$ybp + 0.25}]
}

# one n-well over both pfet rows and the VDD tap, over the generators' own wells too so that no
# notch between them breaks nwell spacing
rect nwell -2.6 -4.81 3.1 -2.14

# rails and taps; the two VSS rails joined on metal2 at the left edge
rail psc $vss_a -2.95 4.7 {-2.5 2.5 3.3 4.3}
rail nsc $vdd_y -2.95 $x_right {-2.28 -0.9 0.9 2.7}
rail psc $vss_b -2.95 $x_right {-2.5 4.8}
via -2.75 $vss_a
via -2.75 $vss_b
route2 -2.75 $vss_a -2.75 $vss_b

# supplies to the diffusion strips
foreach side {-1 1} {
    drop [expr {$side * 0.9}] [expr {$side * 0.68}] $yan $vss_a ;# XODN, XQNB
    drop [expr {$side * 0.9}] [expr {$side * 0.68}] $yap $vdd_y ;# XODP, XQPB
    drop [expr {$side * 1.98}] [expr {$side * 1.78}] $yap $vdd_y ;# XQPA
}
drop -0.625 -0.395 $ybn $vss_b ;# XRNA
drop 1.86 2.06 $ybp $vdd_y ;# XVP, XHP
drop 1.395 1.625 $ybn $vss_b ;# XVN
drop 4.775 4.915 $ybn $vss_b ;# XHNT, clear of its gate pad

# XHNT's gate: VDD on metal2 from the rail to its pad
via 4.2 $row_tail x
via 4.2 $vdd_y
route2 4.2 $row_tail 4.2 $vdd_y

# Q: a track, thinner than the pads, on the row of nfet pads from XQNA's drain to XBNB's gate,
# taking XODN's gate and the pfets' drain on the way; QB on the row of pfet pads, the mirror
# image of its route
rect met1 -1.995 [expr {$row_q - 0.025}] 1.225 [expr {$row_q + 0.115}]
drop -1.995 -1.765 $yan $row_q
drop -1.555 -1.365 $yap $row_q
rect met1 -1.225 [expr {$row_qb - 0.115}] 1.995 [expr {$row_qb + 0.025}]
drop 1.995 1.765 $yan $row_qb
drop 1.555 1.365 $yap $row_qb

# DEC and DECB down to tier B on metal2, from both buffer drains, each moving out over the VDD
# rail to its READY pull-up
set y_out [expr {$vdd_y - 0.12}]
foreach {x_a x_b} {-0.28 -0.51 0.28 0.51} {
    via $x_a $yan
    via $x_a $yap
    route2 $x_a $yan $x_a $y_out $x_b $y_out $x_b $ybp
    via $x_b $ybp
}

# INP and INN on metal2 from the top edge to the latch's pads
foreach {x_top x_a} {-1.0 -1.66 1.0 1.66} {
    route2 $x_top -0.07 $x_top $row_inp $x_a $row_inp
    via $x_a $row_inp x
}

# READY: the pull-ups' shared drain and the pull-downs' top drain joined on the row of pfet
# pads, then on metal2 over VALID's devices to HOLD's pad
drop -0.115 0.115 $ybp $row_ready
drop 0.395 0.625 $ybn $row_ready
rect met1 -0.115 [expr {$row_ready - 0.07}] 0.625 [expr {$row_ready + 0.07}]
via 0.26 $row_ready x
route2 0.26 $row_ready 2.29 $row_ready
via 2.29 $row_ready

# VALID: up from XVN's drain, clear of its pad, then across to XVP's drain
rect met1 0.865 $ybn 1.005 [expr {$ybp + 0.07}]
rect met1 0.865 [expr {$ybp - 0.07}] 1.3 [expr {$ybp + 0.07}]

# HOLD: a track on the row of nfet pads from XHP's drain, passing clear of its pad, over XHN's
# drain to XVN's gate
drop 2.575 2.715 $ybp $row_hold
drop 1.955 2.185 $ybn $row_hold
rect met1 1.145 [expr {$row_hold - 0.07}] 2.715 [expr {$row_hold + 0.07}]

# DECB's load in tier A's free right end: its gate from DECB's metal2 along the row of nfet pads,
# its diffusion on the VSS rail
device XCDB nfet 3.8 $yan {bottom} {} 0.5 ;# 0.42/0.5: about 2 fF on DECB while it is high
drop 3.31 3.51 $yan $vss_a
drop 4.09 4.29 $yan $vss_a
via 3.8 $row_q x
route2 0.28 $row_q 3.8 $row_q

# port labels on metal, and DECB and HOLD for the decide bench's probes
proc port_label {name layer x y} {
    box values [u [expr {$x - 0.05}]] [u [expr {$y - 0.05}]] [u [expr {$x + 0.05}]] [u [expr {$y + 0.05}]]
    label $name c $layer
}
port_label INP met2 -1.0 -0.1
port_label INN met2 1.0 -0.1
port_label VSS met1 2.6 $vss_a
port_label VDD met1 2.6 $vdd_y
port_label DEC met2 -0.28 [expr {$yap - 0.4}]
port_label DECB met2 0.28 [expr {$yap - 0.4}]
port_label VALID met1 0.935 [expr {($ybp + $ybn) / 2}]
port_label HOLD met1 2.07 [expr {$ybn + 0.3}]

gds write build/layout/pd_latch.gds
quit -noprompt
