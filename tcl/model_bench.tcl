set root [file normalize [pwd]]
source [file join $root tcl modelmeas.tcl]
source [file join $root tcl benchdeck.tcl]
source [file join $root tcl adcmeas.tcl]

proc fail {msg} {
    puts stderr "model: $msg"
    exit 1
}

if {[catch {benchdeck::begin {SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_VREF}} dir]} {
    fail $dir
}
set leaves {boot_sw cdac vcdl pd_latch settle_dly}

# --linearity: the long code sweep only (make linearity), no transistor ramp and no SNDR
set linearity [expr {"--linearity" in $argv}]
set with_ramp [expr {!$linearity}]
set hits [expr {$linearity ? 64 : 16}]
# the fixed seeds of the capacitor mismatch set and the comparator's noise
set seeds {1 2 3 4}

set t_start [clock milliseconds]

# ---- the transistor ramp first, in the background (adcmeas::runs, shared with benches ramp and
# ramp_slopes); the parameters keep the default solver, since their figures are analog and KLU
# breaks .noise
if {$with_ramp} {
    if {[catch {
        set ramp_runs [adcmeas::runs ramp_adc]
        benchdeck::launch $root $dir $leaves [adcmeas::specs ramp_adc $ramp_runs]
    } ramp_batch]} {
        fail $ramp_batch
    }
}

# ---- the parameters, side by side beside the ramp
set param_decks {trim model_decide noise model_dac track_res settle}
if {[catch {benchdeck::side_by_side $root $dir $leaves [lmap deck $param_decks {
    list $deck $deck {} {}
}]} logs]} {
    fail $logs
}
puts "parameters: [expr {([clock milliseconds] - $t_start) / 1000}] s from the start"
set trim_log [dict get $logs trim]
if {![regexp {signed offset at 0000 \(mV\):\s*(\S+)} $trim_log -> off0_mv]
        || ![regexp {offsets of codes 0..15 \(mV\):\s*([-+0-9.eE ]+)} $trim_log -> offs_mv]} {
    fail "trim: the deck printed no signed offsets; see [file join $dir trim.log]"
}
if {[llength $offs_mv] != 16} {
    fail "trim: [llength $offs_mv] offsets printed, 16 expected"
}
# the residual after the search: the code of least |offset|, as the trim bench picks it
set resid_mv [lindex $offs_mv 0]
foreach o $offs_mv {
    if {abs($o) < abs($resid_mv)} { set resid_mv $o }
}
set trim [modelmeas::figures trim.log {trim_step_max_mv}]

set dec_log [dict get $logs model_decide]
set t_reset [dict get [modelmeas::figures model_decide.log {t_reset_ns}] t_reset_ns]
set races {}
foreach {- vin t dec} [regexp -all -inline {race \d+ vd_v (\S+) t_ns (\S+) dec (\S+)} $dec_log] {
    if {$t <= 0} {
        fail "model_decide: the race at $vin V never decided; see [file join $dir model_decide.log]"
    }
    # effective input against the offset at trim 0000 (DEC = 1 above it)
    set veff [expr {$vin - $off0_mv * 1e-3}]
    if {($veff > 0) != ($dec > 0.5)} {
        fail "model_decide: DEC $dec at $vin V, against an offset of $off0_mv mV"
    }
    lappend races [list $veff $t]
}
if {[llength $races] != 13} {
    fail "model_decide: [llength $races] races read, 13 expected"
}
set law [modelmeas::fit_delay $races]

set noise [modelmeas::figures noise.log {noise_uv_rms}]
set dac [modelmeas::figures model_dac.log {cu_ff cb_ff cp_ff ctp_ff t_en_ns t_en_off_ns}]
set track [modelmeas::figures track_res.log {tau_track_ns}]
set settle [modelmeas::figures settle.log {t_settle_ns t_settle_en_ns t_rise_ns}]

# the kit's MIM matching (cap_mim_m3_1: sw_mm_cmim over the unit's sqrt(wc lc), wc = w + dw)
set kit [file join $env(PDK_ROOT) sky130A libs.tech combined continuous]
set f [open [file join $kit models_global.spice] r]
set text [read $f]
close $f
if {![regexp {sw_mm_cmim\s*=\s*([0-9.]+(?:[eE][-+]?[0-9]+)?)} $text -> mm_cmim]} {
    fail "no sw_mm_cmim in [file join $kit models_global.spice]"
}
set f [open [file join $kit parameters_cap_nom.spice] r]
set text [read $f]
close $f
if {![regexp {sw_cap_mim_dw\s*=\s*\{([0-9.]+(?:[eE][-+]?[0-9]+)?)} $text -> mim_dw]} {
    fail "no sw_cap_mim_dw in [file join $kit parameters_cap_nom.spice]"
}
set wc_um [expr {3.0 + $mim_dw * 1e6}]

# ---- the model
# the sequencer's path delays as spice/sar_seq.spice gives them: the input bridge, the d_cosim
# step, each path's gate and half the output bridge's edge (to VDD/2)
set f [open [file join $root spice sar_seq.spice] r]
set text [read $f]
close $f
set num {([0-9.]+)n}
if {![regexp "\\.model seq_in adc_bridge \[^\\n\]*rise_delay=$num" $text -> t_in]
        || ![regexp "\\.model seq_cosim d_cosim \[^\\n\]*delay=$num" $text -> t_cosim]
        || ![regexp "\\.model seq_out dac_bridge \[^\\n\]*\\n\\+ t_rise=$num" $text -> t_edge]} {
    fail "spice/sar_seq.spice: the sequencer's bridges or d_cosim model do not parse"
}
set t_fixed [expr {$t_in + $t_cosim + $t_edge / 2.0}]
foreach path {busy clkc b} {
    if {![regexp "\\.model seq_$path d_and rise_delay=$num fall_delay=$num" $text -> r fl]} {
        fail "spice/sar_seq.spice: no gate delays for the sequencer's $path"
    }
    set delay_r($path) [expr {$r + $t_fixed}]
    set delay_f($path) [expr {$fl + $t_fixed}]
}
if {$delay_r(b) != $delay_f(b)} {
    fail "spice/sar_seq.spice: b rises and falls at different delays, which the model does not take"
}

set sv [concat [glob [file join $root model *.sv]] [list [file join $root rtl sar_ctrl.sv]]]
set common [dict create \
    TAU_TRACK_NS [dict get $track tau_track_ns] \
    CU_F [expr {[dict get $dac cu_ff] * 1e-15}] \
    CB_F [expr {[dict get $dac cb_ff] * 1e-15}] \
    CP_F [expr {[dict get $dac cp_ff] * 1e-15}] \
    CTP_F [expr {[dict get $dac ctp_ff] * 1e-15}] \
    MM_CMIM $mm_cmim WC_UM $wc_um \
    VREF_V $env(SIGNOFF_VREF) VCM_V [expr {$env(SIGNOFF_VDD) / 2.0}] \
    T_EN_NS [dict get $dac t_en_ns] T_EN_OFF_NS [dict get $dac t_en_off_ns] \
    T_FS_NS [dict get $law t_fs_ns] T_SPAN_NS [dict get $law t_span_ns] V_K_V [dict get $law v_k_v] \
    TAU_DEC_NS [dict get $law tau_ns] V_MIN_V [dict get $law v_min_v] \
    T_RESET_NS $t_reset \
    T_SETTLE_NS [dict get $settle t_settle_ns] T_SETTLE_EN_NS [dict get $settle t_settle_en_ns] \
    T_RISE_NS [dict get $settle t_rise_ns] \
    T_BUSY_R_NS $delay_r(busy) T_BUSY_F_NS $delay_f(busy) T_CLKC_R_NS $delay_r(clkc) \
    T_CLKC_F_NS $delay_f(clkc) T_B_NS $delay_r(b)]
set kt [expr {1.380649e-23 * ($env(SIGNOFF_TEMP) + 273.15)}]

# one model run: the parameters over the common set, plusargs for the source; returns its codes
proc run_model {name params plusargs n} {
    global sv common dir
    set flags {}
    dict for {k v} [dict merge $common $params] {
        lappend flags -Ptb_model.$k=$v
    }
    if {[catch {exec iverilog -g2012 -o $name.vvp {*}$flags {*}$sv > $name.build.log 2>@1} msg]} {
        fail "iverilog failed on the model ($msg); see [file join $dir $name.build.log]"
    }
    if {[catch {exec vvp -n $name.vvp +n=$n +out=$name.codes {*}$plusargs > $name.log 2>@1} msg]} {
        fail "vvp failed on $name ($msg); see [file join $dir $name.log]"
    }
    return [modelmeas::read_codes $name.codes $n]
}

proc check_done {name convs first} {
    foreach c [lrange $convs $first end] {
        if {![dict get $c done]} {
            fail "$name: conversion [dict get $c k] raised no DONE (ovr [dict get $c ovr])"
        }
    }
}

set lsb [expr {3.0 / 1024}]
set fs_v [expr {1.5 * pow(10.0, -0.5 / 20.0)}]

# code sweep: a slow ramp from 2 LSB below to 2 LSB above full scale, $hits conversions a code
proc sweep {seed} {
    global hits lsb kt noise resid_mv
    set span [expr {3.0 + 4 * $lsb}]
    set n [expr {int(ceil($hits * $span / $lsb)) + 2}]
    set slope [expr {$span / (($n - 2) * 1e-6)}]
    set convs [run_model sweep_$seed [dict create MISMATCH 1 SEED $seed KT_J $kt \
        NOISE_V [expr {[dict get $noise noise_uv_rms] * 1e-6}] OFFSET_V [expr {$resid_mv * 1e-3}]] \
        [list +ramp_t0=2.000625e-6 +ramp_v0=[expr {-1.5 - 2 * $lsb}] +ramp_slope=$slope] $n]
    check_done sweep_$seed $convs 1
    set codes {}
    foreach c [lrange $convs 1 end] { lappend codes [dict get $c code] }
    return [modelmeas::dnl_inl [modelmeas::histogram $codes]]
}

set worst_dnl 0.0
set worst_inl 0.0
set missing 0
if {$linearity} {
    foreach seed $seeds {
        set lin [sweep $seed]
        puts [format "linearity seed %d: dnl %.3f inl %.3f missing %d hits %.1f" $seed \
            [dict get $lin dnl_lsb] [dict get $lin inl_lsb] [dict get $lin missing_codes] \
            [dict get $lin hits_mean]]
        set worst_dnl [expr {max($worst_dnl, [dict get $lin dnl_lsb])}]
        set worst_inl [expr {max($worst_inl, [dict get $lin inl_lsb])}]
        set missing [expr {max($missing, [dict get $lin missing_codes])}]
    }
} else {
    # SNDR: a coherent record of 2048 samples, the sine in bin 207 (101.07 kHz at 1 MS/s, 207 odd
    # so every sample sits at a new phase), rectangular window; the record follows 2 periods
    # after reset
    set nrec 2048
    set bin 207
    set f_in [expr {$bin * 1e6 / $nrec}]
    puts [format "sndr: record %d samples, signal bin %d (%.3f kHz), %.4f V peak (-0.5 dBFS), rectangular window, seeds %s" \
        $nrec $bin [expr {$f_in / 1e3}] $fs_v $seeds]
    set figs {}
    foreach seed $seeds {
        set convs [run_model sine_$seed [dict create MISMATCH 1 SEED $seed KT_J $kt \
            NOISE_V [expr {[dict get $noise noise_uv_rms] * 1e-6}] OFFSET_V [expr {$resid_mv * 1e-3}]] \
            [list +sine_amp=$fs_v +sine_hz=$f_in] [expr {$nrec + 2}]]
        check_done sine_$seed $convs 2
        set codes {}
        foreach c [lrange $convs 2 end] { lappend codes [dict get $c code] }
        set s [modelmeas::sndr_db $codes $bin]
        puts [format "sndr seed %d: %.2f dB" $seed $s]
        lappend figs $s
    }
    set sndr [modelmeas::worst_sndr $figs]
    set lin [sweep [lindex $seeds 0]]
    set worst_dnl [dict get $lin dnl_lsb]
    set worst_inl [dict get $lin inl_lsb]
    set missing [dict get $lin missing_codes]
    puts [format "code sweep: seed %d, %.1f hits a code" [lindex $seeds 0] [dict get $lin hits_mean]]
}

# ---- the agreement: the nominal model (no mismatch, no noise, offset at trim 0000) on the
# transistor ramp's own inputs
if {$with_ramp} {
    if {[catch {
        benchdeck::collect $ramp_batch
        set ramp [adcmeas::read_parts $dir $ramp_runs]
    } msg]} {
        fail $msg
    }
    puts "ramp_adc: [expr {([clock milliseconds] - $t_start) / 1000}] s from the start"
    set first [lindex $ramp 0]
    set last [lindex $ramp end]
    set slope [expr {([dict get $last vd] - [dict get $first vd]) / ([dict get $last t_fall] - [dict get $first t_fall])}]
    set convs [run_model agree [dict create MISMATCH 0 NOISE_V 0.0 KT_J 0.0 OFFSET_V [expr {$off0_mv * 1e-3}]] \
        [list +ramp_t0=[dict get $first t_fall] +ramp_v0=[dict get $first vd] +ramp_slope=$slope] 17]
    check_done agree $convs 1
    set model_codes {}
    set tran_codes {}
    foreach r $ramp {
        # the model's period whose sampling instant is the transistor run's
        set m {}
        foreach c $convs {
            if {abs([dict get $c t_fall] - [dict get $r t_fall]) < 5e-9} { set m $c }
        }
        if {$m eq ""} {
            fail "agree: the model has no sampling instant at [dict get $r t_fall] s"
        }
        puts [format "agree: vd %+.5f V  transistors %4d  model %4d" [dict get $r vd] \
            [dict get $r code] [dict get $m code]]
        lappend model_codes [dict get $m code]
        lappend tran_codes [dict get $r code]
    }
    set agree [modelmeas::agree $model_codes $tran_codes]
    set conv_time 0.0
    foreach c $convs { set conv_time [expr {max($conv_time, [dict get $c t_conv])}] }
}

# ---- figures
if {!$linearity} {
    puts [format "sndr_db = %.3f" $sndr]
}
puts [format "dnl_lsb = %.4f" $worst_dnl]
puts [format "inl_lsb = %.4f" $worst_inl]
puts "missing_codes = $missing"
if {$with_ramp} {
    puts "agree_lsb = $agree"
    puts [format "conv_time_ns = %.2f" $conv_time]
}
puts "offset_trim0_mv = $off0_mv"
puts "offset_resid_mv = $resid_mv"
puts "trim_step_mv = [dict get $trim trim_step_max_mv]"
puts "noise_estimate_uv_rms = [dict get $noise noise_uv_rms]"
puts [format "t_dec_fs_ns = %.4f" [dict get $law t_fs_ns]]
puts [format "t_dec_span_ns = %.4f" [dict get $law t_span_ns]]
puts [format "t_dec_vk_mv = %.3f" [expr {[dict get $law v_k_v] * 1e3}]]
puts [format "t_dec_tau_ns = %.4f" [dict get $law tau_ns]]
puts [format "t_dec_vmin_mv = %.4f" [expr {[dict get $law v_min_v] * 1e3}]]
puts [format "t_dec_fit_err_ns = %.4f" [dict get $law err_ns]]
puts "t_reset_ns = $t_reset"
foreach k {cu_ff cb_ff cp_ff ctp_ff t_en_ns} { puts "$k = [dict get $dac $k]" }
puts "tau_track_ns = [dict get $track tau_track_ns]"
foreach k {t_settle_ns t_settle_en_ns t_rise_ns} { puts "$k = [dict get $settle $k]" }
puts "model: [expr {([clock milliseconds] - $t_start) / 1000}] s in all"
