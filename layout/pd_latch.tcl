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

# via1 with its met1 and met2 pads, longer across the tracks than along them
proc via {x y} {
    rect met1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect met2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc stub {x y1 y2} {
    rect met2 [expr {$x - 0.07}] $y1 [expr {$x + 0.07}] $y2
}

# tiers A (latch) and B (delay, VALID) about the shared VSS rail, a channel of met1 tracks in each;
# a pfet and the nfet under it share three met2 terminal columns, which never carry two signals
set vss_y 0.0
set vdd_a 5.5
set vdd_b -5.1
set track {
    A/F 2.15 A/INP 2.55 A/INN 2.55 A/Q 2.95 A/QB 3.35
    B/F -2.15 B/FD -2.55 B/VALID -2.55 B/D1 -2.95
}
# nets on one column only: no track, the stubs meet in the channel
set bare {A/DEC 2.75 A/DECB 2.75}
# nets between neighbours in one row: a met1 bridge over the shared ring side
set bridged {A/QN1 A/BN1 A/FP1 B/VP1}
set track_x {}

# one device with its diffusion centred at x y, its channel toward +1 (up) or -1 (down), its rail
# on the other side; strips padded out to the columns x - d and x + d, and a gate pad only toward
# the channel (a second pad would add 0.14 fF to the gate)
proc device {name type l x y toward tier d left gate right} {
    global vss_y vdd_a vdd_b track bare bridged track_x
    box values [u $x] [u $y] [u $x] [u $y]
    set drop [expr {$toward > 0 ? "botc" : "topc"}]
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name w 0.42 l $l nf 1 $drop 0

    # the generator moves the diffusion off the ring's centre, away from the pad it keeps
    set shift [expr {$type eq "nfet" ? 0.155 : 0.18}]
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {[u $x] - ($x1 + $x2) / 2}]
    set dy [expr {[u [expr {$y + $toward * $shift}]] - ($y1 + $y2) / 2}]
    if {$dx > 0} { move e $dx } elseif {$dx < 0} { move w [expr {-$dx}] }
    if {$dy > 0} { move n $dy } elseif {$dy < 0} { move s [expr {-$dy}] }
    select clear

    if {$type eq "nfet"} {
        set pad_in 0.37
        set rail VSS
        set rail_y $vss_y
    } else {
        set pad_in 0.415
        set rail VDD
        set rail_y [expr {$tier eq "A" ? $vdd_a : $vdd_b}]
    }
    set away [expr {-$toward}]

    # gate pad grown to met1's minimum area
    rect met1 [expr {$x - 0.145}] [expr {$y + $toward * $pad_in}] [expr {$x + 0.145}] [expr {$y + $toward * ($pad_in + 0.32)}]
    set gate_y [expr {$y + $toward * ($pad_in + 0.16)}]

    set inner [expr {min($l / 2.0 + 0.03, $d - 0.13)}]
    rect met1 [expr {$x - $d - 0.13}] [expr {$y - 0.16}] [expr {$x - $inner}] [expr {$y + 0.16}]
    rect met1 [expr {$x + $inner}] [expr {$y - 0.16}] [expr {$x + $d + 0.13}] [expr {$y + 0.16}]

    # ring tapped to its rail; its inner edge lies 0.6 um from the diffusion's centre on this side
    rect mcon [expr {$x - 0.085}] [expr {$y + $away * 0.6}] [expr {$x + 0.085}] [expr {$y + $away * 0.77}]
    rect met1 [expr {$x - 0.145}] [expr {$y + $away * 0.57}] [expr {$x + 0.145}] $rail_y

    foreach {tx ty net} [list [expr {$x - $d}] $y $left $x $gate_y $gate [expr {$x + $d}] $y $right] {
        if {"$tier/$net" in $bridged} {
            dict lappend track_x $tier/$net $tx
            continue
        }
        via $tx $ty
        if {$net eq $rail} {
            via $tx $rail_y
            stub $tx $ty $rail_y
        } elseif {[dict exists $bare $tier/$net]} {
            stub $tx $ty [dict get $bare $tier/$net]
            dict lappend track_x $tier/$net $tx
        } else {
            set to [dict get $track $tier/$net]
            via $tx $to
            stub $tx $ty $to
            dict lappend track_x $tier/$net $tx
        }
    }
}

set ya_p 4.4
set ya_n 1.15
set yb_n -1.15
set yb_p -4.0

# tier A, the Q half outermost first: buffer DEC, the nand's INP and QB devices
device XODP pfet 0.15 -5.53 $ya_p -1 A 0.55 DEC Q VDD ;# minimum: DEC drives ~5 fF
device XODN nfet 0.15 -5.53 $ya_n 1 A 0.55 DEC Q VSS ;# minimum: DEC drives ~5 fF
device XQPA pfet 0.15 -3.95 $ya_p -1 A 0.55 Q INP VDD ;# minimum: least load on the lines
device XQNA nfet 0.15 -3.95 $ya_n 1 A 0.55 Q INP QN1 ;# minimum: least load on the lines
device XQPB pfet 0.15 -2.37 $ya_p -1 A 0.55 VDD QB Q ;# minimum: least load on Q and QB
device XQNB nfet 0.15 -2.37 $ya_n 1 A 0.55 QN1 QB VSS ;# minimum: least load on Q and QB

# first-line detector F = NOR(INP, INN) on the axis
device XFPA pfet 0.15 -0.79 $ya_p -1 A 0.55 VDD INP FP1 ;# minimum: pulls F up only in reset
device XFNA nfet 0.15 -0.79 $ya_n 1 A 0.55 F INP VSS ;# minimum: halves the load on INP and F
device XFPB pfet 0.15 0.79 $ya_p -1 A 0.55 FP1 INN F ;# minimum: pulls F up only in reset
device XFNB nfet 0.15 0.79 $ya_n 1 A 0.55 VSS INN F ;# minimum: halves the load on INN and F

# the QB half, the Q half's mirror image
device XBPB pfet 0.15 2.37 $ya_p -1 A 0.55 QB Q VDD ;# minimum: least load on Q and QB
device XBNB nfet 0.15 2.37 $ya_n 1 A 0.55 VSS Q BN1 ;# minimum: least load on Q and QB
device XBPA pfet 0.15 3.95 $ya_p -1 A 0.55 VDD INN QB ;# minimum: least load on the lines
device XBNA nfet 0.15 3.95 $ya_n 1 A 0.55 BN1 INN QB ;# minimum: least load on the lines
device XOBP pfet 0.15 5.53 $ya_p -1 A 0.55 VDD QB DECB ;# minimum: QB sees the load Q sees
device XOBN nfet 0.15 5.53 $ya_n 1 A 0.55 VSS QB DECB ;# minimum: QB sees the load Q sees

# tier B: resolution delay
device XD2P pfet 1 -1.49 $yb_p 1 B 0.9 VDD D1 FD ;# l 1: weak, limits the crowbar while D1 ramps
device XD2N nfet 0.15 -1.49 $yb_n -1 B 0.9 VSS D1 FD ;# minimum: a sharp FD fall
device XD1P pfet 1.8 1.34 $yb_p 1 B 1.0 D1 F VDD ;# l 1.8: its slow pull-up sets the delay
device XD1N nfet 0.15 1.34 $yb_n -1 B 1.0 D1 F VSS ;# minimum: resets D1 at once

# VALID = NOR(F, FD), each pfet over the nfet that shares its gate
device XVPA pfet 0.15 3.745 $yb_p 1 B 0.55 VDD FD VP1 ;# minimum: ~0.2 ns rising edge into ~5 fF
device XVNB nfet 0.15 3.745 $yb_n -1 B 0.55 VSS FD VALID ;# minimum: half the load on F and FD
device XVPB pfet 0.15 5.325 $yb_p 1 B 0.55 VP1 F VALID ;# minimum: ~0.2 ns rising edge into ~5 fF
device XVNA nfet 0.15 5.325 $yb_n -1 B 0.55 VSS F VALID ;# minimum: half the load on F and FD

# F goes down from its column in tier A, past the VSS rail, to XD1's gate column in tier B
stub 1.34 [dict get $track A/F] [dict get $track B/F]

# one nwell over each pfet row: the generators' own wells lie closer than nwell spacing
rect nwell -6.59 [expr {$ya_p - 1.305}] 6.59 [expr {$ya_p + 1.305}]
rect nwell -2.97 [expr {$yb_p - 1.305}] 6.38 [expr {$yb_p + 1.305}]

set bridge_y [list A/QN1 $ya_n A/BN1 $ya_n A/FP1 $ya_p B/VP1 $yb_p]
dict for {key xs} $track_x {
    if {[dict exists $bare $key]} { continue }
    set xs [lsort -real $xs]
    if {[dict exists $bridge_y $key]} {
        set by [dict get $bridge_y $key]
        rect met1 [lindex $xs 0] [expr {$by - 0.16}] [lindex $xs end] [expr {$by + 0.16}]
        continue
    }
    set ty [dict get $track $key]
    rect met1 [expr {[lindex $xs 0] - 0.16}] [expr {$ty - 0.07}] [expr {[lindex $xs end] + 0.16}] [expr {$ty + 0.07}]
}

# rails, the two VDD rails joined at the left edge
foreach ry [list $vss_y $vdd_a $vdd_b] {
    rect met1 -6.9 [expr {$ry - 0.3}] 6.9 [expr {$ry + 0.3}]
}
via -6.72 $vdd_a
via -6.72 $vdd_b
stub -6.72 $vdd_a $vdd_b

# port labels on metal, and DECB for the decide bench's probe; a track runs on past its outer via
# to hold its label clear of the via
proc port_label {name layer x y} {
    box values [u [expr {$x - 0.05}]] [u [expr {$y - 0.05}]] [u [expr {$x + 0.05}]] [u [expr {$y + 0.05}]]
    label $name c $layer
}
port_label VSS met1 6.6 $vss_y
port_label VDD met1 6.6 $vdd_a
foreach {key side} {A/INP -1 A/INN 1 B/VALID 1} {
    set xs [lsort -real [dict get $track_x $key]]
    set x [expr {$side < 0 ? [lindex $xs 0] : [lindex $xs end]}]
    set ty [dict get $track $key]
    rect met1 $x [expr {$ty - 0.07}] [expr {$x + $side * 0.7}] [expr {$ty + 0.07}]
    port_label [lindex [split $key /] 1] met1 [expr {$x + $side * 0.45}] $ty
}
foreach key {A/DEC A/DECB} {
    port_label [lindex [split $key /] 1] met2 [lindex [dict get $track_x $key] 0] [dict get $bare $key]
}

gds write build/layout/pd_latch.gds
quit -noprompt
