boot_stress: device voltages of boot_sw and the plate input switches
* Gate to bulk is not counted: a gate over an inverted channel and reverse-biased junctions
* are allowed by the 1.98 V rule.
.include spice/boot_sw.spice
.include spice/cdac.spice

Vdd vdd 0 {vdd}
Vrefi vrefi 0 {vref}
Rref vrefi vref1 10
Lref vref1 vref 2n
Vsmp smp 0 pulse(0 {vdd} 500n 1n 1n 499n 1u)
* code in conversion and track: 1000000000 (the first trial), plates on both VREF and VSS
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
Vsp srcp 0 pwl(0 0 2.2u 0 2.201u 1.5 4.2u 1.5 4.201u 0.75)
Vsn srcn 0 pwl(0 1.5 2.2u 1.5 2.201u 0 4.2u 0 4.201u 0.75)
Rsp srcp inp 1k
Rsn srcn inn 1k
Xbp vdd 0 smpd inp sbp bgp boot_sw
Xbn vdd 0 smpd inn sbn bgn boot_sw
Xdac vdd 0 vref smp b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 sbp sbn bgp bgn smpd topp topn en cdac
.save v(bgn) v(bgp) v(inn) v(inp) v(sbn) v(sbp) v(smpd) v(vdd) v(xbn.cb) v(xbn.chm) v(xbn.ct) v(xbn.dl1) v(xbn.nw) v(xbn.smpb) v(xbn.smpbd) v(xbn.x) v(xbn.y) v(xbp.cb) v(xbp.chm) v(xbp.ct) v(xbp.dl1) v(xbp.nw) v(xbp.smpb) v(xbp.smpbd) v(xbp.x) v(xbp.y) v(xdac.dn) v(xdac.dp) v(xdac.mn5) v(xdac.mn6) v(xdac.mn7) v(xdac.mn8) v(xdac.mn9) v(xdac.mp5) v(xdac.mp6) v(xdac.mp7) v(xdac.mp8) v(xdac.mp9)
.control
tran 0.1n 5.2u
let gs = vector(52)
let gd = vector(52)
let ds = vector(52)
* xbp.xinvp: d v(xbp.smpb) g v(smpd) s v(vdd)
let gs[0] = vecmax(abs(v(smpd) - v(vdd)))
let gd[0] = vecmax(abs(v(smpd) - v(xbp.smpb)))
let ds[0] = vecmax(abs(v(xbp.smpb) - v(vdd)))
* xbp.xinvn: d v(xbp.smpb) g v(smpd) s 0
let gs[1] = vecmax(abs(v(smpd) - 0))
let gd[1] = vecmax(abs(v(smpd) - v(xbp.smpb)))
let ds[1] = vecmax(abs(v(xbp.smpb) - 0))
* xbp.xmain: d v(sbp) g v(bgp) s v(inp)
let gs[2] = vecmax(abs(v(bgp) - v(inp)))
let gd[2] = vecmax(abs(v(bgp) - v(sbp)))
let ds[2] = vecmax(abs(v(sbp) - v(inp)))
* xbp.xchg2: d v(xbp.chm) g v(smpd) s v(vdd)
let gs[3] = vecmax(abs(v(smpd) - v(vdd)))
let gd[3] = vecmax(abs(v(smpd) - v(xbp.chm)))
let ds[3] = vecmax(abs(v(xbp.chm) - v(vdd)))
* xbp.xchg1: d v(xbp.ct) g v(bgp) s v(xbp.chm)
let gs[4] = vecmax(abs(v(bgp) - v(xbp.chm)))
let gd[4] = vecmax(abs(v(bgp) - v(xbp.ct)))
let ds[4] = vecmax(abs(v(xbp.ct) - v(xbp.chm)))
* xbp.xw1: d v(xbp.nw) g v(xbp.ct) s v(vdd)
let gs[5] = vecmax(abs(v(xbp.ct) - v(vdd)))
let gd[5] = vecmax(abs(v(xbp.ct) - v(xbp.nw)))
let ds[5] = vecmax(abs(v(xbp.nw) - v(vdd)))
* xbp.xw2: d v(xbp.nw) g v(vdd) s v(xbp.ct)
let gs[6] = vecmax(abs(v(vdd) - v(xbp.ct)))
let gd[6] = vecmax(abs(v(vdd) - v(xbp.nw)))
let ds[6] = vecmax(abs(v(xbp.nw) - v(xbp.ct)))
* xbp.xbot: d v(xbp.cb) g v(xbp.smpb) s 0
let gs[7] = vecmax(abs(v(xbp.smpb) - 0))
let gd[7] = vecmax(abs(v(xbp.smpb) - v(xbp.cb)))
let ds[7] = vecmax(abs(v(xbp.cb) - 0))
* xbp.xbot2: d v(xbp.cb) g v(xbp.smpbd) s 0
let gs[8] = vecmax(abs(v(xbp.smpbd) - 0))
let gd[8] = vecmax(abs(v(xbp.smpbd) - v(xbp.cb)))
let ds[8] = vecmax(abs(v(xbp.cb) - 0))
* xbp.xbin: d v(xbp.cb) g v(bgp) s v(inp)
let gs[9] = vecmax(abs(v(bgp) - v(inp)))
let gd[9] = vecmax(abs(v(bgp) - v(xbp.cb)))
let ds[9] = vecmax(abs(v(xbp.cb) - v(inp)))
* xbp.xdl1p: d v(xbp.dl1) g v(xbp.smpb) s v(vdd)
let gs[10] = vecmax(abs(v(xbp.smpb) - v(vdd)))
let gd[10] = vecmax(abs(v(xbp.smpb) - v(xbp.dl1)))
let ds[10] = vecmax(abs(v(xbp.dl1) - v(vdd)))
* xbp.xdl1n: d v(xbp.dl1) g v(xbp.smpb) s 0
let gs[11] = vecmax(abs(v(xbp.smpb) - 0))
let gd[11] = vecmax(abs(v(xbp.smpb) - v(xbp.dl1)))
let ds[11] = vecmax(abs(v(xbp.dl1) - 0))
* xbp.xdl2p: d v(xbp.smpbd) g v(xbp.dl1) s v(vdd)
let gs[12] = vecmax(abs(v(xbp.dl1) - v(vdd)))
let gd[12] = vecmax(abs(v(xbp.dl1) - v(xbp.smpbd)))
let ds[12] = vecmax(abs(v(xbp.smpbd) - v(vdd)))
* xbp.xdl2n: d v(xbp.smpbd) g v(xbp.dl1) s 0
let gs[13] = vecmax(abs(v(xbp.dl1) - 0))
let gd[13] = vecmax(abs(v(xbp.dl1) - v(xbp.smpbd)))
let ds[13] = vecmax(abs(v(xbp.smpbd) - 0))
* xbp.xtop: d v(bgp) g v(xbp.x) s v(xbp.ct)
let gs[14] = vecmax(abs(v(xbp.x) - v(xbp.ct)))
let gd[14] = vecmax(abs(v(xbp.x) - v(bgp)))
let ds[14] = vecmax(abs(v(bgp) - v(xbp.ct)))
* xbp.xxp: d v(xbp.x) g v(bgp) s v(xbp.ct)
let gs[15] = vecmax(abs(v(bgp) - v(xbp.ct)))
let gd[15] = vecmax(abs(v(bgp) - v(xbp.x)))
let ds[15] = vecmax(abs(v(xbp.x) - v(xbp.ct)))
* xbp.xxn1: d v(xbp.x) g v(smpd) s v(xbp.cb)
let gs[16] = vecmax(abs(v(smpd) - v(xbp.cb)))
let gd[16] = vecmax(abs(v(smpd) - v(xbp.x)))
let ds[16] = vecmax(abs(v(xbp.x) - v(xbp.cb)))
* xbp.xxn2: d v(xbp.x) g v(bgp) s v(xbp.cb)
let gs[17] = vecmax(abs(v(bgp) - v(xbp.cb)))
let gd[17] = vecmax(abs(v(bgp) - v(xbp.x)))
let ds[17] = vecmax(abs(v(xbp.x) - v(xbp.cb)))
* xbp.xcas: d v(bgp) g v(vdd) s v(xbp.y)
let gs[18] = vecmax(abs(v(vdd) - v(xbp.y)))
let gd[18] = vecmax(abs(v(vdd) - v(bgp)))
let ds[18] = vecmax(abs(v(bgp) - v(xbp.y)))
* xbp.xdis: d v(xbp.y) g v(xbp.smpb) s v(xbp.cb)
let gs[19] = vecmax(abs(v(xbp.smpb) - v(xbp.cb)))
let gd[19] = vecmax(abs(v(xbp.smpb) - v(xbp.y)))
let ds[19] = vecmax(abs(v(xbp.y) - v(xbp.cb)))
* xdac.xsip9: d v(xdac.mp9) g v(bgp) s v(sbp)
let gs[20] = vecmax(abs(v(bgp) - v(sbp)))
let gd[20] = vecmax(abs(v(bgp) - v(xdac.mp9)))
let ds[20] = vecmax(abs(v(xdac.mp9) - v(sbp)))
* xdac.xsip8: d v(xdac.mp8) g v(bgp) s v(sbp)
let gs[21] = vecmax(abs(v(bgp) - v(sbp)))
let gd[21] = vecmax(abs(v(bgp) - v(xdac.mp8)))
let ds[21] = vecmax(abs(v(xdac.mp8) - v(sbp)))
* xdac.xsip7: d v(xdac.mp7) g v(bgp) s v(sbp)
let gs[22] = vecmax(abs(v(bgp) - v(sbp)))
let gd[22] = vecmax(abs(v(bgp) - v(xdac.mp7)))
let ds[22] = vecmax(abs(v(xdac.mp7) - v(sbp)))
* xdac.xsip6: d v(xdac.mp6) g v(bgp) s v(sbp)
let gs[23] = vecmax(abs(v(bgp) - v(sbp)))
let gd[23] = vecmax(abs(v(bgp) - v(xdac.mp6)))
let ds[23] = vecmax(abs(v(xdac.mp6) - v(sbp)))
* xdac.xsip5: d v(xdac.mp5) g v(bgp) s v(sbp)
let gs[24] = vecmax(abs(v(bgp) - v(sbp)))
let gd[24] = vecmax(abs(v(bgp) - v(xdac.mp5)))
let ds[24] = vecmax(abs(v(xdac.mp5) - v(sbp)))
* xdac.xsipd: d v(xdac.dp) g v(bgp) s v(sbp)
let gs[25] = vecmax(abs(v(bgp) - v(sbp)))
let gd[25] = vecmax(abs(v(bgp) - v(xdac.dp)))
let ds[25] = vecmax(abs(v(xdac.dp) - v(sbp)))
* xbn.xinvp: d v(xbn.smpb) g v(smpd) s v(vdd)
let gs[26] = vecmax(abs(v(smpd) - v(vdd)))
let gd[26] = vecmax(abs(v(smpd) - v(xbn.smpb)))
let ds[26] = vecmax(abs(v(xbn.smpb) - v(vdd)))
* xbn.xinvn: d v(xbn.smpb) g v(smpd) s 0
let gs[27] = vecmax(abs(v(smpd) - 0))
let gd[27] = vecmax(abs(v(smpd) - v(xbn.smpb)))
let ds[27] = vecmax(abs(v(xbn.smpb) - 0))
* xbn.xmain: d v(sbn) g v(bgn) s v(inn)
let gs[28] = vecmax(abs(v(bgn) - v(inn)))
let gd[28] = vecmax(abs(v(bgn) - v(sbn)))
let ds[28] = vecmax(abs(v(sbn) - v(inn)))
* xbn.xchg2: d v(xbn.chm) g v(smpd) s v(vdd)
let gs[29] = vecmax(abs(v(smpd) - v(vdd)))
let gd[29] = vecmax(abs(v(smpd) - v(xbn.chm)))
let ds[29] = vecmax(abs(v(xbn.chm) - v(vdd)))
* xbn.xchg1: d v(xbn.ct) g v(bgn) s v(xbn.chm)
let gs[30] = vecmax(abs(v(bgn) - v(xbn.chm)))
let gd[30] = vecmax(abs(v(bgn) - v(xbn.ct)))
let ds[30] = vecmax(abs(v(xbn.ct) - v(xbn.chm)))
* xbn.xw1: d v(xbn.nw) g v(xbn.ct) s v(vdd)
let gs[31] = vecmax(abs(v(xbn.ct) - v(vdd)))
let gd[31] = vecmax(abs(v(xbn.ct) - v(xbn.nw)))
let ds[31] = vecmax(abs(v(xbn.nw) - v(vdd)))
* xbn.xw2: d v(xbn.nw) g v(vdd) s v(xbn.ct)
let gs[32] = vecmax(abs(v(vdd) - v(xbn.ct)))
let gd[32] = vecmax(abs(v(vdd) - v(xbn.nw)))
let ds[32] = vecmax(abs(v(xbn.nw) - v(xbn.ct)))
* xbn.xbot: d v(xbn.cb) g v(xbn.smpb) s 0
let gs[33] = vecmax(abs(v(xbn.smpb) - 0))
let gd[33] = vecmax(abs(v(xbn.smpb) - v(xbn.cb)))
let ds[33] = vecmax(abs(v(xbn.cb) - 0))
* xbn.xbot2: d v(xbn.cb) g v(xbn.smpbd) s 0
let gs[34] = vecmax(abs(v(xbn.smpbd) - 0))
let gd[34] = vecmax(abs(v(xbn.smpbd) - v(xbn.cb)))
let ds[34] = vecmax(abs(v(xbn.cb) - 0))
* xbn.xbin: d v(xbn.cb) g v(bgn) s v(inn)
let gs[35] = vecmax(abs(v(bgn) - v(inn)))
let gd[35] = vecmax(abs(v(bgn) - v(xbn.cb)))
let ds[35] = vecmax(abs(v(xbn.cb) - v(inn)))
* xbn.xdl1p: d v(xbn.dl1) g v(xbn.smpb) s v(vdd)
let gs[36] = vecmax(abs(v(xbn.smpb) - v(vdd)))
let gd[36] = vecmax(abs(v(xbn.smpb) - v(xbn.dl1)))
let ds[36] = vecmax(abs(v(xbn.dl1) - v(vdd)))
* xbn.xdl1n: d v(xbn.dl1) g v(xbn.smpb) s 0
let gs[37] = vecmax(abs(v(xbn.smpb) - 0))
let gd[37] = vecmax(abs(v(xbn.smpb) - v(xbn.dl1)))
let ds[37] = vecmax(abs(v(xbn.dl1) - 0))
* xbn.xdl2p: d v(xbn.smpbd) g v(xbn.dl1) s v(vdd)
let gs[38] = vecmax(abs(v(xbn.dl1) - v(vdd)))
let gd[38] = vecmax(abs(v(xbn.dl1) - v(xbn.smpbd)))
let ds[38] = vecmax(abs(v(xbn.smpbd) - v(vdd)))
* xbn.xdl2n: d v(xbn.smpbd) g v(xbn.dl1) s 0
let gs[39] = vecmax(abs(v(xbn.dl1) - 0))
let gd[39] = vecmax(abs(v(xbn.dl1) - v(xbn.smpbd)))
let ds[39] = vecmax(abs(v(xbn.smpbd) - 0))
* xbn.xtop: d v(bgn) g v(xbn.x) s v(xbn.ct)
let gs[40] = vecmax(abs(v(xbn.x) - v(xbn.ct)))
let gd[40] = vecmax(abs(v(xbn.x) - v(bgn)))
let ds[40] = vecmax(abs(v(bgn) - v(xbn.ct)))
* xbn.xxp: d v(xbn.x) g v(bgn) s v(xbn.ct)
let gs[41] = vecmax(abs(v(bgn) - v(xbn.ct)))
let gd[41] = vecmax(abs(v(bgn) - v(xbn.x)))
let ds[41] = vecmax(abs(v(xbn.x) - v(xbn.ct)))
* xbn.xxn1: d v(xbn.x) g v(smpd) s v(xbn.cb)
let gs[42] = vecmax(abs(v(smpd) - v(xbn.cb)))
let gd[42] = vecmax(abs(v(smpd) - v(xbn.x)))
let ds[42] = vecmax(abs(v(xbn.x) - v(xbn.cb)))
* xbn.xxn2: d v(xbn.x) g v(bgn) s v(xbn.cb)
let gs[43] = vecmax(abs(v(bgn) - v(xbn.cb)))
let gd[43] = vecmax(abs(v(bgn) - v(xbn.x)))
let ds[43] = vecmax(abs(v(xbn.x) - v(xbn.cb)))
* xbn.xcas: d v(bgn) g v(vdd) s v(xbn.y)
let gs[44] = vecmax(abs(v(vdd) - v(xbn.y)))
let gd[44] = vecmax(abs(v(vdd) - v(bgn)))
let ds[44] = vecmax(abs(v(bgn) - v(xbn.y)))
* xbn.xdis: d v(xbn.y) g v(xbn.smpb) s v(xbn.cb)
let gs[45] = vecmax(abs(v(xbn.smpb) - v(xbn.cb)))
let gd[45] = vecmax(abs(v(xbn.smpb) - v(xbn.y)))
let ds[45] = vecmax(abs(v(xbn.y) - v(xbn.cb)))
* xdac.xsin9: d v(xdac.mn9) g v(bgn) s v(sbn)
let gs[46] = vecmax(abs(v(bgn) - v(sbn)))
let gd[46] = vecmax(abs(v(bgn) - v(xdac.mn9)))
let ds[46] = vecmax(abs(v(xdac.mn9) - v(sbn)))
* xdac.xsin8: d v(xdac.mn8) g v(bgn) s v(sbn)
let gs[47] = vecmax(abs(v(bgn) - v(sbn)))
let gd[47] = vecmax(abs(v(bgn) - v(xdac.mn8)))
let ds[47] = vecmax(abs(v(xdac.mn8) - v(sbn)))
* xdac.xsin7: d v(xdac.mn7) g v(bgn) s v(sbn)
let gs[48] = vecmax(abs(v(bgn) - v(sbn)))
let gd[48] = vecmax(abs(v(bgn) - v(xdac.mn7)))
let ds[48] = vecmax(abs(v(xdac.mn7) - v(sbn)))
* xdac.xsin6: d v(xdac.mn6) g v(bgn) s v(sbn)
let gs[49] = vecmax(abs(v(bgn) - v(sbn)))
let gd[49] = vecmax(abs(v(bgn) - v(xdac.mn6)))
let ds[49] = vecmax(abs(v(xdac.mn6) - v(sbn)))
* xdac.xsin5: d v(xdac.mn5) g v(bgn) s v(sbn)
let gs[50] = vecmax(abs(v(bgn) - v(sbn)))
let gd[50] = vecmax(abs(v(bgn) - v(xdac.mn5)))
let ds[50] = vecmax(abs(v(xdac.mn5) - v(sbn)))
* xdac.xsind: d v(xdac.dn) g v(bgn) s v(sbn)
let gs[51] = vecmax(abs(v(bgn) - v(sbn)))
let gd[51] = vecmax(abs(v(bgn) - v(xdac.dn)))
let ds[51] = vecmax(abs(v(xdac.dn) - v(sbn)))
let vgs_max_v = vecmax(gs)
let vgd_max_v = vecmax(gd)
let vds_max_v = vecmax(ds)
set f1 = "$&vgs_max_v"
set f2 = "$&vgd_max_v"
set f3 = "$&vds_max_v"
* raw data for the record (not figures): each device's worst |Vgs| |Vgd| |Vds|
let ix = 0
foreach dn xbp.xinvp xbp.xinvn xbp.xmain xbp.xchg2 xbp.xchg1 xbp.xw1 xbp.xw2 xbp.xbot xbp.xbot2 xbp.xbin xbp.xdl1p xbp.xdl1n xbp.xdl2p xbp.xdl2n xbp.xtop xbp.xxp xbp.xxn1 xbp.xxn2 xbp.xcas xbp.xdis xdac.xsip9 xdac.xsip8 xdac.xsip7 xdac.xsip6 xdac.xsip5 xdac.xsipd xbn.xinvp xbn.xinvn xbn.xmain xbn.xchg2 xbn.xchg1 xbn.xw1 xbn.xw2 xbn.xbot xbn.xbot2 xbn.xbin xbn.xdl1p xbn.xdl1n xbn.xdl2p xbn.xdl2n xbn.xtop xbn.xxp xbn.xxn1 xbn.xxn2 xbn.xcas xbn.xdis xdac.xsin9 xdac.xsin8 xdac.xsin7 xdac.xsin6 xdac.xsin5 xdac.xsind
  let q1 = gs[ix]
  let q2 = gd[ix]
  let q3 = ds[ix]
  echo "device $dn gs $&q1 gd $&q2 ds $&q3"
  let ix = ix + 1
end
* boost: BG - IN, largest while tracking (BG is 0 in conversion)
let bp = v(bgp) - v(inp)
let bn = v(bgn) - v(inn)
* steady boost: BG - IN 10 ns before the end of each track phase (the start-of-track
* transient is in the device figures above)
let vdv = v(vdd)[0]
set vdv_s = "$&vdv"
linearize bp bn
let bw = vector(8)
let ix = 0
while ix < 4
  let kq = floor((0.99e-6 + ix * 1e-6) / 0.1e-9)
  let bw[2*ix] = bp[kq]
  let bw[2*ix+1] = bn[kq]
  let ix = ix + 1
end
let boost_v = vecmax(bw)
echo "raw boost samples: $&bw"
let boost_frac = boost_v / $vdv_s
let vgs_max_v = $f1
let vgd_max_v = $f2
let vds_max_v = $f3
print vgs_max_v vgd_max_v vds_max_v boost_v boost_frac
.endc
.end
