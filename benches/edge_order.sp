edge_order: order of the sampling edges at SMP falling
* A switch counts as conducting while its gate overdrive is above 0.3 V, below every corner's
* threshold; each is timed on a 10 ps grid from 290 ns, counting only the time before the first
* driver starts, since a plate pushed below VSS by the drivers makes an off switch look on.
.include spice/boot_sw.spice
.include spice/cdac.spice

Vdd vdd 0 {vdd}
Vrefi vrefi 0 {vref}
Rref vrefi vref1 10
Lref vref1 vref 2n
Vsmp smp 0 pwl(0 0 100n 0 101n {vdd} 300n {vdd} 301n 0)
* trial code 1000000000 (the first one) on B9..B0
Vb9 b9 0 {vdd}
Vb8 b8 0 0
Vb7 b7 0 0
Vb6 b6 0 0
Vb5 b5 0 0
Vb4 b4 0 0
Vb3 b3 0 0
Vb2 b2 0 0
Vb1 b1 0 0
Vb0 b0 0 0
Vsp srcp 0 dc 0
Bsn srcn 0 V = 1.5 - v(srcp)
Rsp srcp inp 1k
Rsn srcn inn 1k
Xbp vdd 0 smpd inp sbp bgp boot_sw
Xbn vdd 0 smpd inn sbn bgn boot_sw
Xdac vdd 0 vref smp b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 sbp sbn bgp bgn smpd topp topn en cdac
.save v(bgn) v(bgp) v(inn) v(inp) v(sbn) v(sbp) v(topn) v(topp) v(vref) v(xdac.dn) v(xdac.dp) v(en) v(xdac.gnn5) v(xdac.gnn6) v(xdac.gnn7) v(xdac.gnn8) v(xdac.gnn9) v(xdac.gnp5) v(xdac.gnp6) v(xdac.gnp7) v(xdac.gnp8) v(xdac.gnp9) v(xdac.gpn5) v(xdac.gpn6) v(xdac.gpn7) v(xdac.gpn8) v(xdac.gpn9) v(xdac.gpp5) v(xdac.gpp6) v(xdac.gpp7) v(xdac.gpp8) v(xdac.gpp9) v(xdac.lsbn) v(xdac.lsbp) v(xdac.mn5) v(xdac.mn6) v(xdac.mn7) v(xdac.mn8) v(xdac.mn9) v(xdac.mp5) v(xdac.mp6) v(xdac.mp7) v(xdac.mp8) v(xdac.mp9) v(xdac.tg) v(xdac.vcm)
.control
* ---- p side IN = 0.0 V, n side 1.5 V
alter @vsp[dc] = 0.0
tran 0.01n 330n 290n 0.05n
linearize
let td = vector(21)
let ov = v(vref) - v(xdac.gpp9)
let td[0] = 290e-9 + mean(ov le 0.3) * length(ov le 0.3) * 10e-12
let ov = v(xdac.gnp9)
let td[1] = 290e-9 + mean(ov le 0.3) * length(ov le 0.3) * 10e-12
let ov = v(vref) - v(xdac.gpp8)
let td[2] = 290e-9 + mean(ov le 0.3) * length(ov le 0.3) * 10e-12
let ov = v(xdac.gnp8)
let td[3] = 290e-9 + mean(ov le 0.3) * length(ov le 0.3) * 10e-12
let ov = v(vref) - v(xdac.gpp7)
let td[4] = 290e-9 + mean(ov le 0.3) * length(ov le 0.3) * 10e-12
let ov = v(xdac.gnp7)
let td[5] = 290e-9 + mean(ov le 0.3) * length(ov le 0.3) * 10e-12
let ov = v(vref) - v(xdac.gpp6)
let td[6] = 290e-9 + mean(ov le 0.3) * length(ov le 0.3) * 10e-12
let ov = v(xdac.gnp6)
let td[7] = 290e-9 + mean(ov le 0.3) * length(ov le 0.3) * 10e-12
let ov = v(vref) - v(xdac.gpp5)
let td[8] = 290e-9 + mean(ov le 0.3) * length(ov le 0.3) * 10e-12
let ov = v(xdac.gnp5)
let td[9] = 290e-9 + mean(ov le 0.3) * length(ov le 0.3) * 10e-12
let ov = v(vref) - v(xdac.gpn9)
let td[10] = 290e-9 + mean(ov le 0.3) * length(ov le 0.3) * 10e-12
let ov = v(xdac.gnn9)
let td[11] = 290e-9 + mean(ov le 0.3) * length(ov le 0.3) * 10e-12
let ov = v(vref) - v(xdac.gpn8)
let td[12] = 290e-9 + mean(ov le 0.3) * length(ov le 0.3) * 10e-12
let ov = v(xdac.gnn8)
let td[13] = 290e-9 + mean(ov le 0.3) * length(ov le 0.3) * 10e-12
let ov = v(vref) - v(xdac.gpn7)
let td[14] = 290e-9 + mean(ov le 0.3) * length(ov le 0.3) * 10e-12
let ov = v(xdac.gnn7)
let td[15] = 290e-9 + mean(ov le 0.3) * length(ov le 0.3) * 10e-12
let ov = v(vref) - v(xdac.gpn6)
let td[16] = 290e-9 + mean(ov le 0.3) * length(ov le 0.3) * 10e-12
let ov = v(xdac.gnn6)
let td[17] = 290e-9 + mean(ov le 0.3) * length(ov le 0.3) * 10e-12
let ov = v(vref) - v(xdac.gpn5)
let td[18] = 290e-9 + mean(ov le 0.3) * length(ov le 0.3) * 10e-12
let ov = v(xdac.gnn5)
let td[19] = 290e-9 + mean(ov le 0.3) * length(ov le 0.3) * 10e-12
let ov = v(en)
let td[20] = 290e-9 + mean(ov le 0.3) * length(ov le 0.3) * 10e-12
let tdrv = vecmin(td)
* count only before the first driver starts: a plate or bus pushed below VSS by the drivers
* makes an off switch look on again later, which is not the edge being timed
let win = time lt tdrv
let m1 = ((v(topp)) + (v(topn)) - abs((v(topp)) - (v(topn))))/2
let m2 = ((v(xdac.lsbp)) + (v(xdac.lsbn)) - abs((v(xdac.lsbp)) - (v(xdac.lsbn))))/2
let m3 = ((m1) + (m2) - abs((m1) - (m2)))/2
let mt = ((m3) + (v(xdac.vcm)) - abs((m3) - (v(xdac.vcm))))/2
let ovt = v(xdac.tg) - mt
let ttop = 290e-9 + mean((ovt gt 0.3) * win) * length(win) * 10e-12
let tb = vector(14)
let ov = v(bgp) - ((v(inp)) + (v(sbp)) - abs((v(inp)) - (v(sbp))))/2
let tb[0] = 290e-9 + mean((ov gt 0.3) * win) * length(win) * 10e-12
let ov = v(bgp) - ((v(sbp)) + (v(xdac.mp9)) - abs((v(sbp)) - (v(xdac.mp9))))/2
let tb[1] = 290e-9 + mean((ov gt 0.3) * win) * length(win) * 10e-12
let ov = v(bgp) - ((v(sbp)) + (v(xdac.mp8)) - abs((v(sbp)) - (v(xdac.mp8))))/2
let tb[2] = 290e-9 + mean((ov gt 0.3) * win) * length(win) * 10e-12
let ov = v(bgp) - ((v(sbp)) + (v(xdac.mp7)) - abs((v(sbp)) - (v(xdac.mp7))))/2
let tb[3] = 290e-9 + mean((ov gt 0.3) * win) * length(win) * 10e-12
let ov = v(bgp) - ((v(sbp)) + (v(xdac.mp6)) - abs((v(sbp)) - (v(xdac.mp6))))/2
let tb[4] = 290e-9 + mean((ov gt 0.3) * win) * length(win) * 10e-12
let ov = v(bgp) - ((v(sbp)) + (v(xdac.mp5)) - abs((v(sbp)) - (v(xdac.mp5))))/2
let tb[5] = 290e-9 + mean((ov gt 0.3) * win) * length(win) * 10e-12
let ov = v(bgp) - ((v(sbp)) + (v(xdac.dp)) - abs((v(sbp)) - (v(xdac.dp))))/2
let tb[6] = 290e-9 + mean((ov gt 0.3) * win) * length(win) * 10e-12
let ov = v(bgn) - ((v(inn)) + (v(sbn)) - abs((v(inn)) - (v(sbn))))/2
let tb[7] = 290e-9 + mean((ov gt 0.3) * win) * length(win) * 10e-12
let ov = v(bgn) - ((v(sbn)) + (v(xdac.mn9)) - abs((v(sbn)) - (v(xdac.mn9))))/2
let tb[8] = 290e-9 + mean((ov gt 0.3) * win) * length(win) * 10e-12
let ov = v(bgn) - ((v(sbn)) + (v(xdac.mn8)) - abs((v(sbn)) - (v(xdac.mn8))))/2
let tb[9] = 290e-9 + mean((ov gt 0.3) * win) * length(win) * 10e-12
let ov = v(bgn) - ((v(sbn)) + (v(xdac.mn7)) - abs((v(sbn)) - (v(xdac.mn7))))/2
let tb[10] = 290e-9 + mean((ov gt 0.3) * win) * length(win) * 10e-12
let ov = v(bgn) - ((v(sbn)) + (v(xdac.mn6)) - abs((v(sbn)) - (v(xdac.mn6))))/2
let tb[11] = 290e-9 + mean((ov gt 0.3) * win) * length(win) * 10e-12
let ov = v(bgn) - ((v(sbn)) + (v(xdac.mn5)) - abs((v(sbn)) - (v(xdac.mn5))))/2
let tb[12] = 290e-9 + mean((ov gt 0.3) * win) * length(win) * 10e-12
let ov = v(bgn) - ((v(sbn)) + (v(xdac.dn)) - abs((v(sbn)) - (v(xdac.dn))))/2
let tb[13] = 290e-9 + mean((ov gt 0.3) * win) * length(win) * 10e-12
let t1 = (vecmin(tb) - ttop) * 1e9
let t2 = (tdrv - vecmax(tb)) * 1e9
set a_0 = "$&t1"
set b_0 = "$&t2"
let q1 = ttop * 1e9
let q2 = vecmin(tb) * 1e9
let q3 = vecmax(tb) * 1e9
let q4 = vecmin(td) * 1e9
echo "raw IN_p 0.0: top stops $&q1 ns, boot/plate first $&q2 last $&q3 ns, drivers start $&q4 ns"
* ---- p side IN = 0.75 V, n side 0.75 V
alter @vsp[dc] = 0.75
tran 0.01n 330n 290n 0.05n
linearize
let td = vector(21)
let ov = v(vref) - v(xdac.gpp9)
let td[0] = 290e-9 + mean(ov le 0.3) * length(ov le 0.3) * 10e-12
let ov = v(xdac.gnp9)
let td[1] = 290e-9 + mean(ov le 0.3) * length(ov le 0.3) * 10e-12
let ov = v(vref) - v(xdac.gpp8)
let td[2] = 290e-9 + mean(ov le 0.3) * length(ov le 0.3) * 10e-12
let ov = v(xdac.gnp8)
let td[3] = 290e-9 + mean(ov le 0.3) * length(ov le 0.3) * 10e-12
let ov = v(vref) - v(xdac.gpp7)
let td[4] = 290e-9 + mean(ov le 0.3) * length(ov le 0.3) * 10e-12
let ov = v(xdac.gnp7)
let td[5] = 290e-9 + mean(ov le 0.3) * length(ov le 0.3) * 10e-12
let ov = v(vref) - v(xdac.gpp6)
let td[6] = 290e-9 + mean(ov le 0.3) * length(ov le 0.3) * 10e-12
let ov = v(xdac.gnp6)
let td[7] = 290e-9 + mean(ov le 0.3) * length(ov le 0.3) * 10e-12
let ov = v(vref) - v(xdac.gpp5)
let td[8] = 290e-9 + mean(ov le 0.3) * length(ov le 0.3) * 10e-12
let ov = v(xdac.gnp5)
let td[9] = 290e-9 + mean(ov le 0.3) * length(ov le 0.3) * 10e-12
let ov = v(vref) - v(xdac.gpn9)
let td[10] = 290e-9 + mean(ov le 0.3) * length(ov le 0.3) * 10e-12
let ov = v(xdac.gnn9)
let td[11] = 290e-9 + mean(ov le 0.3) * length(ov le 0.3) * 10e-12
let ov = v(vref) - v(xdac.gpn8)
let td[12] = 290e-9 + mean(ov le 0.3) * length(ov le 0.3) * 10e-12
let ov = v(xdac.gnn8)
let td[13] = 290e-9 + mean(ov le 0.3) * length(ov le 0.3) * 10e-12
let ov = v(vref) - v(xdac.gpn7)
let td[14] = 290e-9 + mean(ov le 0.3) * length(ov le 0.3) * 10e-12
let ov = v(xdac.gnn7)
let td[15] = 290e-9 + mean(ov le 0.3) * length(ov le 0.3) * 10e-12
let ov = v(vref) - v(xdac.gpn6)
let td[16] = 290e-9 + mean(ov le 0.3) * length(ov le 0.3) * 10e-12
let ov = v(xdac.gnn6)
let td[17] = 290e-9 + mean(ov le 0.3) * length(ov le 0.3) * 10e-12
let ov = v(vref) - v(xdac.gpn5)
let td[18] = 290e-9 + mean(ov le 0.3) * length(ov le 0.3) * 10e-12
let ov = v(xdac.gnn5)
let td[19] = 290e-9 + mean(ov le 0.3) * length(ov le 0.3) * 10e-12
let ov = v(en)
let td[20] = 290e-9 + mean(ov le 0.3) * length(ov le 0.3) * 10e-12
let tdrv = vecmin(td)
* count only before the first driver starts: a plate or bus pushed below VSS by the drivers
* makes an off switch look on again later, which is not the edge being timed
let win = time lt tdrv
let m1 = ((v(topp)) + (v(topn)) - abs((v(topp)) - (v(topn))))/2
let m2 = ((v(xdac.lsbp)) + (v(xdac.lsbn)) - abs((v(xdac.lsbp)) - (v(xdac.lsbn))))/2
let m3 = ((m1) + (m2) - abs((m1) - (m2)))/2
let mt = ((m3) + (v(xdac.vcm)) - abs((m3) - (v(xdac.vcm))))/2
let ovt = v(xdac.tg) - mt
let ttop = 290e-9 + mean((ovt gt 0.3) * win) * length(win) * 10e-12
let tb = vector(14)
let ov = v(bgp) - ((v(inp)) + (v(sbp)) - abs((v(inp)) - (v(sbp))))/2
let tb[0] = 290e-9 + mean((ov gt 0.3) * win) * length(win) * 10e-12
let ov = v(bgp) - ((v(sbp)) + (v(xdac.mp9)) - abs((v(sbp)) - (v(xdac.mp9))))/2
let tb[1] = 290e-9 + mean((ov gt 0.3) * win) * length(win) * 10e-12
let ov = v(bgp) - ((v(sbp)) + (v(xdac.mp8)) - abs((v(sbp)) - (v(xdac.mp8))))/2
let tb[2] = 290e-9 + mean((ov gt 0.3) * win) * length(win) * 10e-12
let ov = v(bgp) - ((v(sbp)) + (v(xdac.mp7)) - abs((v(sbp)) - (v(xdac.mp7))))/2
let tb[3] = 290e-9 + mean((ov gt 0.3) * win) * length(win) * 10e-12
let ov = v(bgp) - ((v(sbp)) + (v(xdac.mp6)) - abs((v(sbp)) - (v(xdac.mp6))))/2
let tb[4] = 290e-9 + mean((ov gt 0.3) * win) * length(win) * 10e-12
let ov = v(bgp) - ((v(sbp)) + (v(xdac.mp5)) - abs((v(sbp)) - (v(xdac.mp5))))/2
let tb[5] = 290e-9 + mean((ov gt 0.3) * win) * length(win) * 10e-12
let ov = v(bgp) - ((v(sbp)) + (v(xdac.dp)) - abs((v(sbp)) - (v(xdac.dp))))/2
let tb[6] = 290e-9 + mean((ov gt 0.3) * win) * length(win) * 10e-12
let ov = v(bgn) - ((v(inn)) + (v(sbn)) - abs((v(inn)) - (v(sbn))))/2
let tb[7] = 290e-9 + mean((ov gt 0.3) * win) * length(win) * 10e-12
let ov = v(bgn) - ((v(sbn)) + (v(xdac.mn9)) - abs((v(sbn)) - (v(xdac.mn9))))/2
let tb[8] = 290e-9 + mean((ov gt 0.3) * win) * length(win) * 10e-12
let ov = v(bgn) - ((v(sbn)) + (v(xdac.mn8)) - abs((v(sbn)) - (v(xdac.mn8))))/2
let tb[9] = 290e-9 + mean((ov gt 0.3) * win) * length(win) * 10e-12
let ov = v(bgn) - ((v(sbn)) + (v(xdac.mn7)) - abs((v(sbn)) - (v(xdac.mn7))))/2
let tb[10] = 290e-9 + mean((ov gt 0.3) * win) * length(win) * 10e-12
let ov = v(bgn) - ((v(sbn)) + (v(xdac.mn6)) - abs((v(sbn)) - (v(xdac.mn6))))/2
let tb[11] = 290e-9 + mean((ov gt 0.3) * win) * length(win) * 10e-12
let ov = v(bgn) - ((v(sbn)) + (v(xdac.mn5)) - abs((v(sbn)) - (v(xdac.mn5))))/2
let tb[12] = 290e-9 + mean((ov gt 0.3) * win) * length(win) * 10e-12
let ov = v(bgn) - ((v(sbn)) + (v(xdac.dn)) - abs((v(sbn)) - (v(xdac.dn))))/2
let tb[13] = 290e-9 + mean((ov gt 0.3) * win) * length(win) * 10e-12
let t1 = (vecmin(tb) - ttop) * 1e9
let t2 = (tdrv - vecmax(tb)) * 1e9
set a_0p75 = "$&t1"
set b_0p75 = "$&t2"
let q1 = ttop * 1e9
let q2 = vecmin(tb) * 1e9
let q3 = vecmax(tb) * 1e9
let q4 = vecmin(td) * 1e9
echo "raw IN_p 0.75: top stops $&q1 ns, boot/plate first $&q2 last $&q3 ns, drivers start $&q4 ns"
* ---- p side IN = 1.5 V, n side 0.0 V
alter @vsp[dc] = 1.5
tran 0.01n 330n 290n 0.05n
linearize
let td = vector(21)
let ov = v(vref) - v(xdac.gpp9)
let td[0] = 290e-9 + mean(ov le 0.3) * length(ov le 0.3) * 10e-12
let ov = v(xdac.gnp9)
let td[1] = 290e-9 + mean(ov le 0.3) * length(ov le 0.3) * 10e-12
let ov = v(vref) - v(xdac.gpp8)
let td[2] = 290e-9 + mean(ov le 0.3) * length(ov le 0.3) * 10e-12
let ov = v(xdac.gnp8)
let td[3] = 290e-9 + mean(ov le 0.3) * length(ov le 0.3) * 10e-12
let ov = v(vref) - v(xdac.gpp7)
let td[4] = 290e-9 + mean(ov le 0.3) * length(ov le 0.3) * 10e-12
let ov = v(xdac.gnp7)
let td[5] = 290e-9 + mean(ov le 0.3) * length(ov le 0.3) * 10e-12
let ov = v(vref) - v(xdac.gpp6)
let td[6] = 290e-9 + mean(ov le 0.3) * length(ov le 0.3) * 10e-12
let ov = v(xdac.gnp6)
let td[7] = 290e-9 + mean(ov le 0.3) * length(ov le 0.3) * 10e-12
let ov = v(vref) - v(xdac.gpp5)
let td[8] = 290e-9 + mean(ov le 0.3) * length(ov le 0.3) * 10e-12
let ov = v(xdac.gnp5)
let td[9] = 290e-9 + mean(ov le 0.3) * length(ov le 0.3) * 10e-12
let ov = v(vref) - v(xdac.gpn9)
let td[10] = 290e-9 + mean(ov le 0.3) * length(ov le 0.3) * 10e-12
let ov = v(xdac.gnn9)
let td[11] = 290e-9 + mean(ov le 0.3) * length(ov le 0.3) * 10e-12
let ov = v(vref) - v(xdac.gpn8)
let td[12] = 290e-9 + mean(ov le 0.3) * length(ov le 0.3) * 10e-12
let ov = v(xdac.gnn8)
let td[13] = 290e-9 + mean(ov le 0.3) * length(ov le 0.3) * 10e-12
let ov = v(vref) - v(xdac.gpn7)
let td[14] = 290e-9 + mean(ov le 0.3) * length(ov le 0.3) * 10e-12
let ov = v(xdac.gnn7)
let td[15] = 290e-9 + mean(ov le 0.3) * length(ov le 0.3) * 10e-12
let ov = v(vref) - v(xdac.gpn6)
let td[16] = 290e-9 + mean(ov le 0.3) * length(ov le 0.3) * 10e-12
let ov = v(xdac.gnn6)
let td[17] = 290e-9 + mean(ov le 0.3) * length(ov le 0.3) * 10e-12
let ov = v(vref) - v(xdac.gpn5)
let td[18] = 290e-9 + mean(ov le 0.3) * length(ov le 0.3) * 10e-12
let ov = v(xdac.gnn5)
let td[19] = 290e-9 + mean(ov le 0.3) * length(ov le 0.3) * 10e-12
let ov = v(en)
let td[20] = 290e-9 + mean(ov le 0.3) * length(ov le 0.3) * 10e-12
let tdrv = vecmin(td)
* count only before the first driver starts: a plate or bus pushed below VSS by the drivers
* makes an off switch look on again later, which is not the edge being timed
let win = time lt tdrv
let m1 = ((v(topp)) + (v(topn)) - abs((v(topp)) - (v(topn))))/2
let m2 = ((v(xdac.lsbp)) + (v(xdac.lsbn)) - abs((v(xdac.lsbp)) - (v(xdac.lsbn))))/2
let m3 = ((m1) + (m2) - abs((m1) - (m2)))/2
let mt = ((m3) + (v(xdac.vcm)) - abs((m3) - (v(xdac.vcm))))/2
let ovt = v(xdac.tg) - mt
let ttop = 290e-9 + mean((ovt gt 0.3) * win) * length(win) * 10e-12
let tb = vector(14)
let ov = v(bgp) - ((v(inp)) + (v(sbp)) - abs((v(inp)) - (v(sbp))))/2
let tb[0] = 290e-9 + mean((ov gt 0.3) * win) * length(win) * 10e-12
let ov = v(bgp) - ((v(sbp)) + (v(xdac.mp9)) - abs((v(sbp)) - (v(xdac.mp9))))/2
let tb[1] = 290e-9 + mean((ov gt 0.3) * win) * length(win) * 10e-12
let ov = v(bgp) - ((v(sbp)) + (v(xdac.mp8)) - abs((v(sbp)) - (v(xdac.mp8))))/2
let tb[2] = 290e-9 + mean((ov gt 0.3) * win) * length(win) * 10e-12
let ov = v(bgp) - ((v(sbp)) + (v(xdac.mp7)) - abs((v(sbp)) - (v(xdac.mp7))))/2
let tb[3] = 290e-9 + mean((ov gt 0.3) * win) * length(win) * 10e-12
let ov = v(bgp) - ((v(sbp)) + (v(xdac.mp6)) - abs((v(sbp)) - (v(xdac.mp6))))/2
let tb[4] = 290e-9 + mean((ov gt 0.3) * win) * length(win) * 10e-12
let ov = v(bgp) - ((v(sbp)) + (v(xdac.mp5)) - abs((v(sbp)) - (v(xdac.mp5))))/2
let tb[5] = 290e-9 + mean((ov gt 0.3) * win) * length(win) * 10e-12
let ov = v(bgp) - ((v(sbp)) + (v(xdac.dp)) - abs((v(sbp)) - (v(xdac.dp))))/2
let tb[6] = 290e-9 + mean((ov gt 0.3) * win) * length(win) * 10e-12
let ov = v(bgn) - ((v(inn)) + (v(sbn)) - abs((v(inn)) - (v(sbn))))/2
let tb[7] = 290e-9 + mean((ov gt 0.3) * win) * length(win) * 10e-12
let ov = v(bgn) - ((v(sbn)) + (v(xdac.mn9)) - abs((v(sbn)) - (v(xdac.mn9))))/2
let tb[8] = 290e-9 + mean((ov gt 0.3) * win) * length(win) * 10e-12
let ov = v(bgn) - ((v(sbn)) + (v(xdac.mn8)) - abs((v(sbn)) - (v(xdac.mn8))))/2
let tb[9] = 290e-9 + mean((ov gt 0.3) * win) * length(win) * 10e-12
let ov = v(bgn) - ((v(sbn)) + (v(xdac.mn7)) - abs((v(sbn)) - (v(xdac.mn7))))/2
let tb[10] = 290e-9 + mean((ov gt 0.3) * win) * length(win) * 10e-12
let ov = v(bgn) - ((v(sbn)) + (v(xdac.mn6)) - abs((v(sbn)) - (v(xdac.mn6))))/2
let tb[11] = 290e-9 + mean((ov gt 0.3) * win) * length(win) * 10e-12
let ov = v(bgn) - ((v(sbn)) + (v(xdac.mn5)) - abs((v(sbn)) - (v(xdac.mn5))))/2
let tb[12] = 290e-9 + mean((ov gt 0.3) * win) * length(win) * 10e-12
let ov = v(bgn) - ((v(sbn)) + (v(xdac.dn)) - abs((v(sbn)) - (v(xdac.dn))))/2
let tb[13] = 290e-9 + mean((ov gt 0.3) * win) * length(win) * 10e-12
let t1 = (vecmin(tb) - ttop) * 1e9
let t2 = (tdrv - vecmax(tb)) * 1e9
set a_1p5 = "$&t1"
set b_1p5 = "$&t2"
let q1 = ttop * 1e9
let q2 = vecmin(tb) * 1e9
let q3 = vecmax(tb) * 1e9
let q4 = vecmin(td) * 1e9
echo "raw IN_p 1.5: top stops $&q1 ns, boot/plate first $&q2 last $&q3 ns, drivers start $&q4 ns"
let ta = vector(3)
let tbb = vector(3)
let ta[0] = $a_0
let tbb[0] = $b_0
let ta[1] = $a_0p75
let tbb[1] = $b_0p75
let ta[2] = $a_1p5
let tbb[2] = $b_1p5
let t_top_to_boot_ns = vecmin(ta)
let t_boot_to_drv_ns = vecmin(tbb)
print t_top_to_boot_ns t_boot_to_drv_ns
.endc
.end
