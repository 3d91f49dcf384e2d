partdsar seq_ideal: the real sequencer (d_cosim) and top-level wiring with ideal analog blocks
* Run with a configuration that lists none of these blocks as cells: signoff would replace a
* listed cell's definition by its schematic.

* stand-in timing, near the blocks' own at tt
.param t_dec = 6n
.param t_rst = 1n
.param t_settle = 10n
.param t_dac = 1n
.param t_en = 8n

* Vd sequence: one level per period, changed 50 ns after the period's CLK rising edge.
.param vd1 = -1.46
.param vd2 = -0.5
.param vd3 = -0.001
.param vd4 = 0.001
.param vd5 = 0.7
.param vd6 = 1.46
Vinp vinp_src 0 PWL(0 {0.75 + vd1/2} 2.55u {0.75 + vd1/2} 2.56u {0.75 + vd2/2}
+ 3.55u {0.75 + vd2/2} 3.56u {0.75 + vd3/2} 4.55u {0.75 + vd3/2} 4.56u {0.75 + vd4/2}
+ 5.55u {0.75 + vd4/2} 5.56u {0.75 + vd5/2} 6.55u {0.75 + vd5/2} 6.56u {0.75 + vd6/2})
Vinn vinn_src 0 PWL(0 {0.75 - vd1/2} 2.55u {0.75 - vd1/2} 2.56u {0.75 - vd2/2}
+ 3.55u {0.75 - vd2/2} 3.56u {0.75 - vd3/2} 4.55u {0.75 - vd3/2} 4.56u {0.75 - vd4/2}
+ 5.55u {0.75 - vd4/2} 5.56u {0.75 - vd5/2} 6.55u {0.75 - vd5/2} 6.56u {0.75 - vd6/2})

.include benches/fixture.sp
.include spice/partdsar.spice
.include spice/sar_seq.spice

* VREF as a node, for the ideal code in .control.
Vvref_n vref_n 0 {vref}

***** ideal stand-ins *****

* Ideal bootstrapped switch: OUT follows IN at all times (the DAC stand-in samples it); BG on
* VDD.
.subckt boot_sw VDD VSS SMPD IN OUT BG
Eout OUT VSS IN VSS 1
Ebg BG VSS VDD VSS 1
.ends boot_sw

* Ideal DAC: holds Vd = SBP - SBN while SMP is high (10 ps), then
*   TOPP - TOPN = (32/33) (-Vd + VREF (1023 - 2B) / 1024),
* centred on VDD/2, with B weighted by each plate's voltage (B[k] = V(Bk)/VDD) and settling
* with the time constant t_dac. SMPD follows SMP.
.subckt cdac VDD VSS VREF SMP B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 SBP SBN BGP BGN SMPD TOPP TOPN EN
Rvref VREF VSS 1Meg
Evd vd VSS SBP SBN 1
Shold vd hold SMP VSS sw_hold
.model sw_hold sw vt={vdd/2} vh=0.01 ron=10 roff=1e15
Chold hold VSS 1p
Bcode code VSS V = (512*V(B9) + 256*V(B8) + 128*V(B7) + 64*V(B6) + 32*V(B5)
+ + 16*V(B4) + 8*V(B3) + 4*V(B2) + 2*V(B1) + V(B0)) / {vdd}
Btp tp VSS V = {vdd/2} + (16/33) * (-V(hold) + {vref} * (1023 - 2*V(code)) / 1024)
Btn tn VSS V = {vdd/2} - (16/33) * (-V(hold) + {vref} * (1023 - 2*V(code)) / 1024)
Rtp tp TOPP 1k
Ctp TOPP VSS {t_dac/1k}
Rtn tn TOPN 1k
Ctn TOPN VSS {t_dac/1k}
Esmpd SMPD VSS SMP VSS 1
* EN: the drivers take the code t_en after SMP falls and release it as SMP rises
asmp [%vd(SMP VSS)] [smp_d] dac_in
.model dac_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
aen smp_d en_d dac_en
.model dac_en d_inverter rise_delay={t_en} fall_delay=1p
aenout [en_d] [%vd(EN VSS)] dac_out
.model dac_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.1n t_fall=0.1n
.ends cdac

* Ideal comparator: the sign of INP - INN taken as CLKC falls, on DEC; VALID rises t_dec
* after CLKC falls and falls t_rst after CLKC rises. IBIAS into 1 MOhm; VBN a fixed 0.5 V.
.subckt comparator VDD VSS IBIAS CLKC INP INN TRIM3 TRIM2 TRIM1 TRIM0 VBN DEC VALID
Rib IBIAS VSS 1Meg
Vvbn VBN VSS 0.5
asign [%vd(INP INN)] [sign_d] cmp_sign
.model cmp_sign adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p
aclkc [%vd(CLKC VSS)] [clkc_d] cmp_in
.model cmp_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
arace clkc_d race_d cmp_inv
.model cmp_inv d_inverter rise_delay=1p fall_delay=1p
adec sign_d race_d NULL NULL dec_d NULL cmp_dff
.model cmp_dff d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p
avalid race_d valid_d cmp_valid
.model cmp_valid d_buffer rise_delay={t_dec} fall_delay={t_rst}
aout [dec_d valid_d] [%vd(DEC VSS) %vd(VALID VSS)] cmp_out
.model cmp_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.1n t_fall=0.1n
.ends comparator

* Ideal settle delay: OUT falls t_settle after the later of IN falling and EN rising, rises
* 0.5 ns after IN rises or EN falls.
.subckt settle_dly VDD VSS VBN IN OUT EN
ain [%vd(IN VSS) %vd(EN VSS)] [in_d en_d] sd_in
.model sd_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
aenb en_d enb_d sd_inv
.model sd_inv d_inverter rise_delay=1p fall_delay=1p
ahold [in_d enb_d] hold_d sd_or
.model sd_or d_or rise_delay=1p fall_delay=1p
adly hold_d out_d sd_dly
.model sd_dly d_buffer rise_delay=0.5n fall_delay={t_settle}
aout [out_d] [%vd(OUT VSS)] sd_out
.model sd_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.1n t_fall=0.1n
.ends settle_dly

***** the macro *****

xadc VDD VSS VREF IBIAS CLK RSTN VINP VINN TRIM3 TRIM2 TRIM1 TRIM0
+ D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DONE OVR partdsar

.save v(CLK) v(vinp_src) v(vinn_src) v(DONE) v(half) v(vref_n)
+ v(D9) v(D8) v(D7) v(D6) v(D5) v(D4) v(D3) v(D2) v(D1) v(D0)
+ v(xadc.valid) v(xadc.b8)
.tran 0.1n 7.5u

.control
run
let vh = v(half)[0]
let lsb = 2 * v(vref_n)[0] / 1024
let nerr = 0
let nodone = 0
let tconv = 0
let k = 1
while k <= 6
  let nr = k + 1
  let t_r = -1
  let t_f = -1
  let t_d = -1
  let vp = -99
  let vn = 99
  meas tran t_r when v(CLK)=$&vh rise=$&nr
  meas tran t_f when v(CLK)=$&vh fall=$&nr
  meas tran vp find v(vinp_src) at=$&t_f
  meas tran vn find v(vinn_src) at=$&t_f
  let vd = vp - vn
  let t_end = t_r + 1u
  meas tran t_d when v(DONE)=$&vh rise=1 from=$&t_r to=$&t_end
  let t_s = t_d + 5n
  let b9 = -1
  let b8 = -1
  let b7 = -1
  let b6 = -1
  let b5 = -1
  let b4 = -1
  let b3 = -1
  let b2 = -1
  let b1 = -1
  let b0 = -1
  meas tran b9 find v(D9) at=$&t_s
  meas tran b8 find v(D8) at=$&t_s
  meas tran b7 find v(D7) at=$&t_s
  meas tran b6 find v(D6) at=$&t_s
  meas tran b5 find v(D5) at=$&t_s
  meas tran b4 find v(D4) at=$&t_s
  meas tran b3 find v(D3) at=$&t_s
  meas tran b2 find v(D2) at=$&t_s
  meas tran b1 find v(D1) at=$&t_s
  meas tran b0 find v(D0) at=$&t_s
  let code = 512*(b9 gt vh) + 256*(b8 gt vh) + 128*(b7 gt vh) + 64*(b6 gt vh) + 32*(b5 gt vh)
  let code = code + 16*(b4 gt vh) + 8*(b3 gt vh) + 4*(b2 gt vh) + 2*(b1 gt vh) + (b0 gt vh)
  let ok = t_d gt t_r
  let code = code * ok - (1 - ok)
  let nodone = nodone + (1 - ok)
  let ideal = floor((vd + v(vref_n)[0]) / lsb + 0.5)
  let nerr = nerr + (code ne ideal)
  let tc = (t_d - t_r) * 1e9
  let tconv = tconv * (tconv ge tc) + tc * (tconv lt tc)
  echo "conv $&k vd_v $&vd code $&code ideal $&ideal"
  let k = k + 1
end
echo "seq_err_codes = $&nerr"
* A conversion with no DONE counts as a wrong code (code -1) and leaves seq_conv_ns unprinted.
if nodone = 0
  echo "seq_conv_ns = $&tconv"
else
  echo "no DONE in $&nodone of the 6 conversions"
end
* VALID to B at the first decision of conversion 1: B8 is the next trial bit.
let t0 = 2.0u
let t_vb = -1
meas tran t_vb trig v(xadc.valid) val=$&vh rise=1 td=$&t0 targ v(xadc.b8) val=$&vh rise=1 td=$&t0
if t_vb > 0
  let vb = t_vb * 1e9
  echo "seq_valid_b_ns = $&vb"
else
  echo "no VALID to B8 edge in conversion 1"
end
.endc
.end
