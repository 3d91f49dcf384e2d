* cdac
.subckt cdac VDD VSS VREF SMP B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 SBP SBN BGP BGN SMPD TOPP TOPN EN cp=4.5f
* bridge Cb = (34 Cu + cp) / 31: the LSB array, its terminating unit and its 2 Cu swing limiter,
* plus cp, the LSB node's own parasitic (its VCM switch, about 0.5 fF, and its wire, 4 fF);
* Cu = 19.845 fF at tt
.param ku = {(34*19.845e-15 + cp)/(31*19.845e-15)}
* Cb drawn at the unit's area-to-perimeter ratio, so that the kit's edge term scales Cb and Cu
* alike at every corner
.param wb = {3.15*(ku + sqrt(ku*ku - ku)) - 0.15}
.param lb = {3.15*(ku - sqrt(ku*ku - ku)) - 0.15}

***** sampling sequence *****
* top gates
XT1P smpb SMP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XT1N smpb SMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT2P tg smpb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives 7.4 um of top-switch gates
XT2N tg smpb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ opens the top switches in ~0.1 ns
* SMPD
XD1P d1 SMP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long: delay stage
XD1N d1 SMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long: delay stage
XD2P d2 d1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long: delay stage
XD2N d2 d1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long: delay stage
XD3P d3 d2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long: delay stage
XD3N d3 d2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long: delay stage
XD4P SMPD d3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives both boot_sw inputs
XD4N SMPD d3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sharp SMPD edge
* EN delay
XE1P e1 SMPD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long: delay stage, covers BG discharge at IN = 0
XE1N e1 SMPD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long: delay stage, covers BG discharge at IN = 0
XE2P e2 e1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long: delay stage, covers BG discharge at IN = 0
XE2N e2 e1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long: delay stage, covers BG discharge at IN = 0
XE3P e3 e2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long: delay stage, covers BG discharge at IN = 0
XE3N e3 e2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long: delay stage, covers BG discharge at IN = 0
XE4P e4 e3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long: delay stage, covers BG discharge at IN = 0
XE4N e4 e3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long: delay stage, covers BG discharge at IN = 0
* well bias en0 = NOR(SMP, e4): falls one gate after SMP rises and tg rises two gates after,
* so pwb is never on VSS and VCM at once
XNW1PA nw_s SMP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XNW1PB en0 e4 nw_s VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNW1NA en0 SMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNW1NB en0 e4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* EN = NOR(d2, e4), buffered: on SMP rising EN falls two slow stages after the top switches
* close and two before SMPD rises, so the plates are held while the top nodes return to VCM
XNE1PA ne_s d2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XNE1PB ena e4 ne_s VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNE1NA ena d2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNE1NB ena e4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bus clamps clp = NOR(d2, e2): without them the switches' channel charge pushes the bus and
* plate island about 0.25 V below VSS
XNC1PA nc_s d2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XNC1PB clp e2 nc_s VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNC1NA clp d2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNC1NB clp e2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNE2P enb ena VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives 12 NOR inputs and EN's buffer
XNE2N enb ena VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNE3P EN enb VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ drives 18 NAND inputs, dummies, settle_dly
XNE3N EN enb VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

***** VCM = VDD/2 *****
* reference vr = VDD/2: 4 + 4 diode-connected NMOS, l = 12, the upper four in an isolated
* p-well at vr; it drives only the gates of XVLA and XVB2
XVR1A VDD VDD vr1 vr sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long: 0.11 uA at tt, four in series
XVR1B vr1 VDD vr3 vr sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
XVR1C vr3 VDD vr5 vr sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
XVR1D vr5 VDD vr vr sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
XVR2A vr vr vr2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ identical to XVR1A
XVR2B vr2 vr vr4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ identical to XVR1B
XVR2C vr4 vr vr6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ identical to XVR1C
XVR2D vr6 vr VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ identical to XVR1D

* bias vn: a long composite from VDD into a short diode, so that no long gate loads vr
XVQ1 VDD VDD vq1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long: about 90 nA at tt, twelve in series
XVQ2 vq1 VDD vq2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
XVQ3 vq2 VDD vq3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
XVQ4 vq3 VDD vq4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
XVQ5 vq4 VDD vq5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
XVQ6 vq5 VDD vq6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
XVQ7 vq6 VDD vq7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
XVQ8 vq7 VDD vq8 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
XVQ9 vq8 VDD vq9 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
XVQ10 vq9 VDD vq10 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
XVQ11 vq10 VDD vq11 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
XVQ12 vq11 VDD vn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
XVQN1 vn vn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ diode, 3 units: each unit of a current source on vn carries a third of the composite
XVQN2 vn vn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
XVQN3 vn vn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same

* linear loop: pair on vr and vcm, the vr side's current mirrored 12 x into the pull-up XVPL
XVLT1 vlt vn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tail It, 2 units; l = 4: output resistance, and little gate on vn
XVLT2 vlt vn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
XVLA vlo vr vlt VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide: weak inversion, most gm per current
XVLB vlx vcm vlt VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XVLA
XVLD vlo vlo VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror input; its pole stays far above the loop's crossing
XVLX vlx vlx VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XVLD: equal drain voltages on the pair
XVPL1 vcm vlo VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up, 12 units of XVLD: 6 It at balance
XVPL2 vcm vlo VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
XVPL3 vcm vlo VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
XVPL4 vcm vlo VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
XVPL5 vcm vlo VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
XVPL6 vcm vlo VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
XVPL7 vcm vlo VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
XVPL8 vcm vlo VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
XVPL9 vcm vlo VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
XVPL10 vcm vlo VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
XVPL11 vcm vlo VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
XVPL12 vcm vlo VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
XVS1 vcm vn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sink 6 It, 12 units
XVS2 vcm vn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
XVS3 vcm vn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
XVS4 vcm vn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
XVS5 vcm vn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
XVS6 vcm vn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
XVS7 vcm vn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
XVS8 vcm vn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
XVS9 vcm vn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
XVS10 vcm vn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
XVS11 vcm vn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
XVS12 vcm vn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
* reservoir for the charge the top switches' well and injection take each period
XCVCM vcm VSS sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 $ 0.3 pF: also keeps the loop's crossing below vlo's pole in conversion

* boost for start-up: an NMOS follower from VDD, switched on while vcm is more than about
* 20 mV below vr; its current falls as vcm nears vr, and it needs only a few hundred mV of
* gate swing to stop
XVBT1 vbt vn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tail, 2 units
XVBT2 vbt vn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
XVB1A vbo vcm vbt VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ vcm side, 2 units against 1: sets the trip offset
XVB1B vbo vcm vbt VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
XVB2A vbd vr vbt VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reference side, one unit
XVBP1 vbd vbd VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror input
XVBP2 vbo vbd VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror output, same as XVBP1
XVPU VDD vbo vcm VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ follower: several uA with vcm low, little near vr

***** top-plate switches (gate tg) *****
* They sit in one isolated p-well pwb, on VCM in track and on VSS in conversion: with the body
* on VSS an NMOS at VCM has almost no overdrive at ss_cold.
XSH TOPP tg TOPN pwb sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ differential short: ~3 kohm at ss_cold
XVTP TOPP tg vcm pwb sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ common mode only
XVTN TOPN tg vcm pwb sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XVTP
XVLP LSBP tg vcm pwb sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small: sets cp
XVLN LSBN tg vcm pwb sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as XVLP
* well bias: pwb on VCM in track, on VSS in conversion (en0 falls before tg rises)
XPWV pwb tg vcm pwb sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ charges ~10 fF of well
XPWN pwb en0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ outside the well

***** P-side (plate of bit k on VREF when B[k] = 0) *****
* MSB array on TOPP: bits 9..5 = 16, 8, 4, 2, 1 Cu, each unit its own instance
* bit 9: 16 Cu, plate mp9
XCMP9_0 TOPP mp9 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCMP9_1 TOPP mp9 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCMP9_2 TOPP mp9 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCMP9_3 TOPP mp9 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCMP9_4 TOPP mp9 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCMP9_5 TOPP mp9 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCMP9_6 TOPP mp9 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCMP9_7 TOPP mp9 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCMP9_8 TOPP mp9 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCMP9_9 TOPP mp9 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCMP9_10 TOPP mp9 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCMP9_11 TOPP mp9 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCMP9_12 TOPP mp9 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCMP9_13 TOPP mp9 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCMP9_14 TOPP mp9 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCMP9_15 TOPP mp9 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* bit 8: 8 Cu, plate mp8
XCMP8_0 TOPP mp8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCMP8_1 TOPP mp8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCMP8_2 TOPP mp8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCMP8_3 TOPP mp8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCMP8_4 TOPP mp8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCMP8_5 TOPP mp8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCMP8_6 TOPP mp8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCMP8_7 TOPP mp8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* bit 7: 4 Cu, plate mp7
XCMP7_0 TOPP mp7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCMP7_1 TOPP mp7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCMP7_2 TOPP mp7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCMP7_3 TOPP mp7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* bit 6: 2 Cu, plate mp6
XCMP6_0 TOPP mp6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCMP6_1 TOPP mp6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* bit 5: 1 Cu, plate mp5
XCMP5_0 TOPP mp5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* sampling dummy, 1 Cu, plate dp
XCDP TOPP dp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* bridge: Cb = (34 Cu + cp)/31, wb x lb from .param (unit's area-to-perimeter ratio)
XCBP TOPP LSBP sky130_fd_pr__cap_mim_m3_1 w={wb} l={lb}
* LSB array on LSBP: bits 4..0 = 16, 8, 4, 2, 1 Cu
* bit 4: 16 Cu, plate lp4
XCLP4_0 LSBP lp4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCLP4_1 LSBP lp4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCLP4_2 LSBP lp4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCLP4_3 LSBP lp4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCLP4_4 LSBP lp4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCLP4_5 LSBP lp4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCLP4_6 LSBP lp4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCLP4_7 LSBP lp4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCLP4_8 LSBP lp4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCLP4_9 LSBP lp4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCLP4_10 LSBP lp4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCLP4_11 LSBP lp4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCLP4_12 LSBP lp4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCLP4_13 LSBP lp4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCLP4_14 LSBP lp4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCLP4_15 LSBP lp4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* bit 3: 8 Cu, plate lp3
XCLP3_0 LSBP lp3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCLP3_1 LSBP lp3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCLP3_2 LSBP lp3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCLP3_3 LSBP lp3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCLP3_4 LSBP lp3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCLP3_5 LSBP lp3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCLP3_6 LSBP lp3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCLP3_7 LSBP lp3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* bit 2: 4 Cu, plate lp2
XCLP2_0 LSBP lp2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCLP2_1 LSBP lp2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCLP2_2 LSBP lp2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCLP2_3 LSBP lp2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* bit 1: 2 Cu, plate lp1
XCLP1_0 LSBP lp1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCLP1_1 LSBP lp1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* bit 0: 1 Cu, plate lp0
XCLP0_0 LSBP lp0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* terminating unit, plate on VSS in every phase
XCTP LSBP VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* swing limiter: 2 Cu on VSS, keeps the LSB node 0.1 V inside the rails
XCXP0 LSBP VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCXP1 LSBP VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* plate input switches on BGP: 0.42 um a unit, so every plate has the same RC
XSIP9 mp9 BGP SBP VSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 $ 16 Cu
XSIP8 mp8 BGP SBP VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ 8 Cu
XSIP7 mp7 BGP SBP VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4 Cu
XSIP6 mp6 BGP SBP VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 Cu
XSIP5 mp5 BGP SBP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 Cu
XSIPD dp BGP SBP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy, 1 Cu
* MSB plate drivers: PMOS to VREF (gate gp), NMOS to VSS (gate gn); both off in track.
* The plates going to VSS must be no faster than those going to VREF: a fast VSS side drags
* the top node below VSS at the first trial before the PMOS (Vsg 1.5 V) lifts its plate.
* bit 9: gp = NAND(EN, bb9), gn = NOR(ENB, bb9)
XGPP9PA gpp9 en VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ x4 of minimum: same delay into its driver as every bit
XGPP9PB gpp9 bb9 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XGPP9NA gpp9 en gpp9_s VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XGPP9NB gpp9_s bb9 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XGNP9PA gnp9_s enb VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ x4 of minimum
XGNP9PB gnp9 bb9 gnp9_s VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XGNP9NA gnp9 enb VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XGNP9NB gnp9 bb9 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XDPP9 mp9 gpp9 VREF VDD sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ 16 Cu: 0.3 um a unit, PMOS from VREF (Vsg 1.5 V) sets the plate speed
XDNP9 mp9 gnp9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 16 Cu: long, no faster than the PMOS (a fast VSS side drags the top node below VSS)
* bit 8: gp = NAND(EN, bb8), gn = NOR(ENB, bb8)
XGPP8PA gpp8 en VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ x2 of minimum: same delay into its driver as every bit
XGPP8PB gpp8 bb8 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGPP8NA gpp8 en gpp8_s VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGPP8NB gpp8_s bb8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGNP8PA gnp8_s enb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ x2 of minimum
XGNP8PB gnp8 bb8 gnp8_s VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XGNP8NA gnp8 enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGNP8NB gnp8 bb8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDPP8 mp8 gpp8 VREF VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 8 Cu: 0.3 um a unit, PMOS from VREF (Vsg 1.5 V) sets the plate speed
XDNP8 mp8 gnp8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 8 Cu: long, no faster than the PMOS (a fast VSS side drags the top node below VSS)
* bit 7: gp = NAND(EN, bb7), gn = NOR(ENB, bb7)
XGPP7PA gpp7 en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ x1 of minimum: same delay into its driver as every bit
XGPP7PB gpp7 bb7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGPP7NA gpp7 en gpp7_s VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGPP7NB gpp7_s bb7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGNP7PA gnp7_s enb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ x1 of minimum
XGNP7PB gnp7 bb7 gnp7_s VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGNP7NA gnp7 enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGNP7NB gnp7 bb7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDPP7 mp7 gpp7 VREF VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 4 Cu: 0.3 um a unit, PMOS from VREF (Vsg 1.5 V) sets the plate speed
XDNP7 mp7 gnp7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 4 Cu: long, no faster than the PMOS (a fast VSS side drags the top node below VSS)
* bit 6: gp = NAND(EN, bb6), gn = NOR(ENB, bb6)
XGPP6PA gpp6 en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ x1 of minimum: same delay into its driver as every bit
XGPP6PB gpp6 bb6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGPP6NA gpp6 en gpp6_s VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGPP6NB gpp6_s bb6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGNP6PA gnp6_s enb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ x1 of minimum
XGNP6PB gnp6 bb6 gnp6_s VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGNP6NA gnp6 enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGNP6NB gnp6 bb6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDPP6 mp6 gpp6 VREF VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 2 Cu: 0.3 um a unit, PMOS from VREF (Vsg 1.5 V) sets the plate speed
XDNP6 mp6 gnp6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 2 Cu: long, no faster than the PMOS (a fast VSS side drags the top node below VSS)
* bit 5: gp = NAND(EN, bb5), gn = NOR(ENB, bb5)
XGPP5PA gpp5 en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ x1 of minimum: same delay into its driver as every bit
XGPP5PB gpp5 bb5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGPP5NA gpp5 en gpp5_s VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGPP5NB gpp5_s bb5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGNP5PA gnp5_s enb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ x1 of minimum
XGNP5PB gnp5 bb5 gnp5_s VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGNP5NA gnp5 enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGNP5NB gnp5 bb5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDPP5 mp5 gpp5 VREF VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 Cu: minimum width, PMOS from VREF (Vsg 1.5 V) sets the plate speed
XDNP5 mp5 gnp5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 Cu: long, no faster than the PMOS (a fast VSS side drags the top node below VSS)
XDNPD dp en VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy to VSS in conversion, as slow as a unit plate
* LSB plate drivers: VREF/VSS inverter on one gate; parked in track (bit 4 on VREF, rest on VSS)
* bit 4: g = NOR(ENB, bb4): plate = VREF in track, bb4 in conversion
XGLP4PA glp4_s enb VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ x4 of minimum
XGLP4PB glp4 bb4 glp4_s VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XGLP4NA glp4 enb VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XGLP4NB glp4 bb4 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XLPP4 lp4 glp4 VREF VDD sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ 16 Cu
XLNP4 lp4 glp4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ 16 Cu
* bit 3: g = NAND(EN, bb3): plate = VSS in track, bb3 in conversion
XGLP3PA glp3 en VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ x2 of minimum
XGLP3PB glp3 bb3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGLP3NA glp3 en glp3_s VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGLP3NB glp3_s bb3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLPP3 lp3 glp3 VREF VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ 8 Cu
XLNP3 lp3 glp3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5 $ 8 Cu
* bit 2: g = NAND(EN, bb2): plate = VSS in track, bb2 in conversion
XGLP2PA glp2 en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ x1 of minimum
XGLP2PB glp2 bb2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGLP2NA glp2 en glp2_s VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGLP2NB glp2_s bb2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLPP2 lp2 glp2 VREF VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 4 Cu
XLNP2 lp2 glp2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 4 Cu
* bit 1: g = NAND(EN, bb1): plate = VSS in track, bb1 in conversion
XGLP1PA glp1 en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ x1 of minimum
XGLP1PB glp1 bb1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGLP1NA glp1 en glp1_s VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGLP1NB glp1_s bb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLPP1 lp1 glp1 VREF VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 2 Cu
XLNP1 lp1 glp1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 2 Cu
* bit 0: g = NAND(EN, bb0): plate = VSS in track, bb0 in conversion
XGLP0PA glp0 en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ x1 of minimum
XGLP0PB glp0 bb0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGLP0NA glp0 en glp0_s VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGLP0NB glp0_s bb0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLPP0 lp0 glp0 VREF VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 Cu
XLNP0 lp0 glp0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 Cu
XCLMPP SBP clp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the bus SBP at VSS in conversion

***** N-side (plate of bit k on VREF when B[k] = 1) *****
* MSB array on TOPN: bits 9..5 = 16, 8, 4, 2, 1 Cu, each unit its own instance
* bit 9: 16 Cu, plate mn9
XCMN9_0 TOPN mn9 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCMN9_1 TOPN mn9 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCMN9_2 TOPN mn9 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCMN9_3 TOPN mn9 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCMN9_4 TOPN mn9 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCMN9_5 TOPN mn9 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCMN9_6 TOPN mn9 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCMN9_7 TOPN mn9 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCMN9_8 TOPN mn9 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCMN9_9 TOPN mn9 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCMN9_10 TOPN mn9 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCMN9_11 TOPN mn9 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCMN9_12 TOPN mn9 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCMN9_13 TOPN mn9 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCMN9_14 TOPN mn9 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCMN9_15 TOPN mn9 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* bit 8: 8 Cu, plate mn8
XCMN8_0 TOPN mn8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCMN8_1 TOPN mn8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCMN8_2 TOPN mn8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCMN8_3 TOPN mn8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCMN8_4 TOPN mn8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCMN8_5 TOPN mn8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCMN8_6 TOPN mn8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCMN8_7 TOPN mn8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* bit 7: 4 Cu, plate mn7
XCMN7_0 TOPN mn7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCMN7_1 TOPN mn7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCMN7_2 TOPN mn7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCMN7_3 TOPN mn7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* bit 6: 2 Cu, plate mn6
XCMN6_0 TOPN mn6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCMN6_1 TOPN mn6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* bit 5: 1 Cu, plate mn5
XCMN5_0 TOPN mn5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* sampling dummy, 1 Cu, plate dn
XCDN TOPN dn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* bridge: Cb = (34 Cu + cp)/31, wb x lb from .param (unit's area-to-perimeter ratio)
XCBN TOPN LSBN sky130_fd_pr__cap_mim_m3_1 w={wb} l={lb}
* LSB array on LSBN: bits 4..0 = 16, 8, 4, 2, 1 Cu
* bit 4: 16 Cu, plate ln4
XCLN4_0 LSBN ln4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCLN4_1 LSBN ln4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCLN4_2 LSBN ln4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCLN4_3 LSBN ln4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCLN4_4 LSBN ln4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCLN4_5 LSBN ln4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCLN4_6 LSBN ln4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCLN4_7 LSBN ln4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCLN4_8 LSBN ln4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCLN4_9 LSBN ln4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCLN4_10 LSBN ln4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCLN4_11 LSBN ln4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCLN4_12 LSBN ln4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCLN4_13 LSBN ln4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCLN4_14 LSBN ln4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCLN4_15 LSBN ln4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* bit 3: 8 Cu, plate ln3
XCLN3_0 LSBN ln3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCLN3_1 LSBN ln3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCLN3_2 LSBN ln3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCLN3_3 LSBN ln3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCLN3_4 LSBN ln3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCLN3_5 LSBN ln3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCLN3_6 LSBN ln3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCLN3_7 LSBN ln3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* bit 2: 4 Cu, plate ln2
XCLN2_0 LSBN ln2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCLN2_1 LSBN ln2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCLN2_2 LSBN ln2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCLN2_3 LSBN ln2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* bit 1: 2 Cu, plate ln1
XCLN1_0 LSBN ln1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCLN1_1 LSBN ln1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* bit 0: 1 Cu, plate ln0
XCLN0_0 LSBN ln0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* terminating unit, plate on VSS in every phase
XCTN LSBN VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* swing limiter: 2 Cu on VSS, keeps the LSB node 0.1 V inside the rails
XCXN0 LSBN VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCXN1 LSBN VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* plate input switches on BGN: 0.42 um a unit, so every plate has the same RC
XSIN9 mn9 BGN SBN VSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 $ 16 Cu
XSIN8 mn8 BGN SBN VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ 8 Cu
XSIN7 mn7 BGN SBN VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4 Cu
XSIN6 mn6 BGN SBN VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 Cu
XSIN5 mn5 BGN SBN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 Cu
XSIND dn BGN SBN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy, 1 Cu
* MSB plate drivers: PMOS to VREF (gate gp), NMOS to VSS (gate gn); both off in track
* bit 9: gp = NAND(EN, B9), gn = NOR(ENB, B9)
XGPN9PA gpn9 en VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ x4 of minimum: same delay into its driver as every bit
XGPN9PB gpn9 B9 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XGPN9NA gpn9 en gpn9_s VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XGPN9NB gpn9_s B9 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XGNN9PA gnn9_s enb VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ x4 of minimum
XGNN9PB gnn9 B9 gnn9_s VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XGNN9NA gnn9 enb VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XGNN9NB gnn9 B9 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XDPN9 mn9 gpn9 VREF VDD sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ 16 Cu: 0.3 um a unit, PMOS from VREF (Vsg 1.5 V) sets the plate speed
XDNN9 mn9 gnn9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 16 Cu: long, no faster than the PMOS (a fast VSS side drags the top node below VSS)
* bit 8: gp = NAND(EN, B8), gn = NOR(ENB, B8)
XGPN8PA gpn8 en VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ x2 of minimum: same delay into its driver as every bit
XGPN8PB gpn8 B8 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGPN8NA gpn8 en gpn8_s VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGPN8NB gpn8_s B8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGNN8PA gnn8_s enb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ x2 of minimum
XGNN8PB gnn8 B8 gnn8_s VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XGNN8NA gnn8 enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGNN8NB gnn8 B8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDPN8 mn8 gpn8 VREF VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 8 Cu: 0.3 um a unit, PMOS from VREF (Vsg 1.5 V) sets the plate speed
XDNN8 mn8 gnn8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 8 Cu: long, no faster than the PMOS (a fast VSS side drags the top node below VSS)
* bit 7: gp = NAND(EN, B7), gn = NOR(ENB, B7)
XGPN7PA gpn7 en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ x1 of minimum: same delay into its driver as every bit
XGPN7PB gpn7 B7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGPN7NA gpn7 en gpn7_s VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGPN7NB gpn7_s B7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGNN7PA gnn7_s enb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ x1 of minimum
XGNN7PB gnn7 B7 gnn7_s VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGNN7NA gnn7 enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGNN7NB gnn7 B7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDPN7 mn7 gpn7 VREF VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 4 Cu: 0.3 um a unit, PMOS from VREF (Vsg 1.5 V) sets the plate speed
XDNN7 mn7 gnn7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 4 Cu: long, no faster than the PMOS (a fast VSS side drags the top node below VSS)
* bit 6: gp = NAND(EN, B6), gn = NOR(ENB, B6)
XGPN6PA gpn6 en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ x1 of minimum: same delay into its driver as every bit
XGPN6PB gpn6 B6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGPN6NA gpn6 en gpn6_s VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGPN6NB gpn6_s B6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGNN6PA gnn6_s enb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ x1 of minimum
XGNN6PB gnn6 B6 gnn6_s VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGNN6NA gnn6 enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGNN6NB gnn6 B6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDPN6 mn6 gpn6 VREF VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 2 Cu: 0.3 um a unit, PMOS from VREF (Vsg 1.5 V) sets the plate speed
XDNN6 mn6 gnn6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 2 Cu: long, no faster than the PMOS (a fast VSS side drags the top node below VSS)
* bit 5: gp = NAND(EN, B5), gn = NOR(ENB, B5)
XGPN5PA gpn5 en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ x1 of minimum: same delay into its driver as every bit
XGPN5PB gpn5 B5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGPN5NA gpn5 en gpn5_s VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGPN5NB gpn5_s B5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGNN5PA gnn5_s enb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ x1 of minimum
XGNN5PB gnn5 B5 gnn5_s VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGNN5NA gnn5 enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGNN5NB gnn5 B5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDPN5 mn5 gpn5 VREF VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 Cu: minimum width, PMOS from VREF (Vsg 1.5 V) sets the plate speed
XDNN5 mn5 gnn5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 Cu: long, no faster than the PMOS (a fast VSS side drags the top node below VSS)
XDNND dn en VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy to VSS in conversion, as slow as a unit plate
* LSB plate drivers: VREF/VSS inverter on one gate; parked in track (bit 4 on VREF, rest on VSS)
* bit 4: g = NOR(ENB, B4): plate = VREF in track, B4 in conversion
XGLN4PA gln4_s enb VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ x4 of minimum
XGLN4PB gln4 B4 gln4_s VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XGLN4NA gln4 enb VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XGLN4NB gln4 B4 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XLPN4 ln4 gln4 VREF VDD sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ 16 Cu
XLNN4 ln4 gln4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ 16 Cu
* bit 3: g = NAND(EN, B3): plate = VSS in track, B3 in conversion
XGLN3PA gln3 en VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ x2 of minimum
XGLN3PB gln3 B3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGLN3NA gln3 en gln3_s VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGLN3NB gln3_s B3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLPN3 ln3 gln3 VREF VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ 8 Cu
XLNN3 ln3 gln3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5 $ 8 Cu
* bit 2: g = NAND(EN, B2): plate = VSS in track, B2 in conversion
XGLN2PA gln2 en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ x1 of minimum
XGLN2PB gln2 B2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGLN2NA gln2 en gln2_s VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGLN2NB gln2_s B2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLPN2 ln2 gln2 VREF VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 4 Cu
XLNN2 ln2 gln2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 4 Cu
* bit 1: g = NAND(EN, B1): plate = VSS in track, B1 in conversion
XGLN1PA gln1 en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ x1 of minimum
XGLN1PB gln1 B1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGLN1NA gln1 en gln1_s VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGLN1NB gln1_s B1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLPN1 ln1 gln1 VREF VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 2 Cu
XLNN1 ln1 gln1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 2 Cu
* bit 0: g = NAND(EN, B0): plate = VSS in track, B0 in conversion
XGLN0PA gln0 en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ x1 of minimum
XGLN0PB gln0 B0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGLN0NA gln0 en gln0_s VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGLN0NB gln0_s B0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLPN0 ln0 gln0 VREF VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 Cu
XLNN0 ln0 gln0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 Cu
XCLMPN SBN clp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the bus SBN at VSS in conversion

***** complements of the bits for the p side *****
XIB9P bb9 B9 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIB9N bb9 B9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIB8P bb8 B8 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIB8N bb8 B8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIB7P bb7 B7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIB7N bb7 B7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIB6P bb6 B6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIB6N bb6 B6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIB5P bb5 B5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIB5N bb5 B5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIB4P bb4 B4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIB4N bb4 B4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIB3P bb3 B3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIB3N bb3 B3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIB2P bb2 B2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIB2N bb2 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIB1P bb1 B1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIB1N bb1 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIB0P bb0 B0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIB0N bb0 B0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

***** wire loads *****
CWTP TOPP VSS 12f $ 100 um met4 over the MSB array, 0.12 fF/um
CWTN TOPN VSS 12f $ same as CWTP
CWLP LSBP VSS 4f $ 40 um met4 over the LSB array, 0.1 fF/um; counted in cp
CWLN LSBN VSS 4f $ same as CWLP
CWSP SBP VSS 12f $ 80 um met2 along the plate input switches, 0.15 fF/um
CWSN SBN VSS 12f $ same as CWSP
CWBP BGP VSS 12f $ 80 um met2 to the six plate input switch gates, 0.15 fF/um
CWBN BGN VSS 12f $ same as CWBP
CWTG tg VSS 9f $ 60 um met2 to the top switches and the well switch, 0.15 fF/um
CWEN EN VSS 30f $ 200 um met2 to the gates of both sides' drivers, 0.15 fF/um
CWVC vcm VSS 15f $ 100 um met2 from the generator to the four VCM switches, 0.15 fF/um
.ends cdac
