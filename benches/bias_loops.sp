* Bias loop stability

* cells
.include ../cells/bias_gen.spice
.include ../cells/boost_switch.spice
.include ../cells/offset_ladder.spice
.include ../cells/ladder_amp.spice
.include ../cells/slice_bank.spice
.include ../cells/gate_settle.spice
.include ../cells/sampling_mixer.spice
.include ../cells/bb_gm.spice
.include include/codes_nominal.spice

* system with every node prefixed bl_
vbbl_vdda bl_vdda 0 {vdd}
vbbl_en bl_en 0 {vdd}
vbbl_fs bl_fs_src 0 {vdd}
rbbl_fs bl_fs_src bl_fs 100
vbbl_fine bl_fine 0 {vdd}
vbbl_fine_gates bl_fine_gates 0 0
vbbl_amp_fine bl_amp_fine 0 0
rbbl_src bl_rf_in 0 50
* An operating point holds no charge on the trim gate hold's bootstrap capacitor, so it leaves the
* switch's gate near vdda, where the switch is nearly off at ss_cold. The bench holds that gate where
* the transient runs find it during fast settle, 0.91 to 0.93 of vdda above the switch's input, and
* at ground once fast_settle is low, as the switch's own pull-down does.
bbl_hold bl_hold_gate 0 v = v(bl_fs) > v(bl_vdda)/2 ? v(xbbl_bias.cm_out) + 0.92*v(bl_vdda) : 0
xbbl_bias bl_en bl_en_b bl_fs bl_fine bl_x_sense bl_vbn_ref bl_vbp_ref bl_rep_gate bl_hold_gate bl_vmid bl_vcm_mix bl_ib_ladn bl_ib_ladp bl_ib_ampn bl_ib_ampp bl_ib_gmi bl_ib_gmq bl_ib_settle bl_vdda 0 bias_gen_core

xbbl_gmi bl_ib_gmi bl_ib_gmi 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbbl_gmq bl_ib_gmq bl_ib_gmq 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbbl_ladn code_n0 code_n1 code_n2 code_n3 code_n4 code_n5 code_n6 code_n7 code_n8 code_n9 code_n10 code_n11 code_n12 code_n13 code_n14
+ bl_midn bl_tn1 bl_tn2 bl_tn3 bl_tn4 bl_ib_ladn bl_en bl_vresn bl_sensen bl_vdda 0 offset_ladder_core
xbbl_ladp code_p0 code_p1 code_p2 code_p3 code_p4 code_p5 code_p6 code_p7 code_p8 code_p9 code_p10 code_p11 code_p12 code_p13 code_p14
+ bl_midp bl_tp1 bl_tp2 bl_tp3 bl_tp4 bl_ib_ladp bl_en bl_vresp bl_sensep bl_vdda 0 offset_ladder_core

* N and P unit current loops, broken at the sense gate inside each ladder
vbl_rn_probe bl_vresn bl_sensen dc 0 ac 0
ibl_rn_probe 0 bl_vresn dc 0 ac 0
vbl_rp_probe bl_vresp bl_sensep dc 0 ac 0
ibl_rp_probe 0 bl_vresp dc 0 ac 0

* N ladder loop, broken at the amplifier output
* The amplifiers' fine_settle input stays low, so with fast_settle high both run their boosts, and
* the P amplifier its second tail, as in the coarse part. With fast_settle low, or high in the fine
* part, both run without them.
xbl_ampn bl_vbn_ref bl_midn bl_ln_drive bl_ib_ampn bl_en bl_fs bl_amp_fine 0 bl_vdda 0 ladder_amp
vbl_ln_probe bl_ln_drive bl_midn dc 0 ac 0
ibl_ln_probe 0 bl_ln_drive dc 0 ac 0

* P ladder loop, broken at the amplifier output
xbl_ampp bl_cm_load bl_midp bl_lp_drive bl_ib_ampp bl_en bl_fs bl_amp_fine bl_vdda bl_vdda 0 ladder_amp
vbl_lp_probe bl_lp_drive bl_midp dc 0 ac 0
ibl_lp_probe 0 bl_lp_drive dc 0 ac 0

* coarse slice common-mode loop, broken at the replica slice gate inside bias_gen
vbl_rep_probe bl_vbp_ref bl_rep_gate dc 0 ac 0
ibl_rep_probe 0 bl_vbp_ref dc 0 ac 0

* slice common-mode loop, broken between vbp_ref and the P ladder amplifier
vbl_cm_probe bl_vbp_ref bl_cm_load dc 0 ac 0
ibl_cm_probe 0 bl_vbp_ref dc 0 ac 0

* slice bank and mixer load
xbl_bank bl_rf_in bl_tn1 bl_tn2 bl_tn3 bl_tn4 bl_tp1 bl_tp2 bl_tp3 bl_tp4 bl_gn1 bl_gn2 bl_gn3 bl_gn4 bl_gp1 bl_gp2 bl_gp3 bl_gp4
+ bl_en bl_en_b bl_out1 bl_out2 bl_out3 bl_out4 bl_x bl_x bl_x bl_x bl_x bl_x_sense bl_vdda 0 slice_bank
xbl_settle bl_tn1 bl_tn2 bl_tn3 bl_tn4 bl_tp1 bl_tp2 bl_tp3 bl_tp4 bl_gn1 bl_gn2 bl_gn3 bl_gn4 bl_gp1 bl_gp2 bl_gp3 bl_gp4
+ bl_x bl_vmid bl_ib_settle bl_fs bl_fine_gates bl_en bl_vdda 0 gate_settle
vbl_phi_ip bl_phi_ip 0 {vdd}
vbl_phi_qp bl_phi_qp 0 0
vbl_phi_in bl_phi_in 0 0
vbl_phi_qn bl_phi_qn 0 0
xbl_mixer bl_out1 bl_out2 bl_out3 bl_out4 bl_vcm_mix bl_phi_ip bl_phi_qp bl_phi_in bl_phi_qn bl_fs
+ bl_bb_ip bl_bb_in bl_bb_qp bl_bb_qn 0 sampling_mixer

* transconductor common-mode loop, loaded as in the unit
vgmcm_vdda gmcm_vdda 0 {vdd}
vgmcm_en gmcm_en 0 {vdd}
vgmcm_cm gmcm_vcm 0 0.25

* copy with voltage injection
igmcm_bias_v 0 gmcm_ibias_v 10u
rgmcm_inp_v gmcm_vcm gmcm_inp_v 10k
rgmcm_inn_v gmcm_vcm gmcm_inn_v 10k
cgmcm_inp_v gmcm_inp_v 0 2p
cgmcm_inn_v gmcm_inn_v 0 2p
xgmcm_v gmcm_inp_v gmcm_inn_v gmcm_outp_v gmcm_outn_v gmcm_ibias_v gmcm_en gmcm_drive_v gmcm_gate_v gmcm_vdda 0 bb_gm_core
vgmcm_probe_v gmcm_drive_v gmcm_gate_v dc 0 ac 1
rgmcm_load_v gmcm_outp_v gmcm_outn_v 2k
cgmcm_outp_v gmcm_outp_v 0 0.5p
cgmcm_outn_v gmcm_outn_v 0 0.5p

* copy with current injection
igmcm_bias_i 0 gmcm_ibias_i 10u
rgmcm_inp_i gmcm_vcm gmcm_inp_i 10k
rgmcm_inn_i gmcm_vcm gmcm_inn_i 10k
cgmcm_inp_i gmcm_inp_i 0 2p
cgmcm_inn_i gmcm_inn_i 0 2p
xgmcm_i gmcm_inp_i gmcm_inn_i gmcm_outp_i gmcm_outn_i gmcm_ibias_i gmcm_en gmcm_drive_i gmcm_gate_i gmcm_vdda 0 bb_gm_core
vgmcm_probe_i gmcm_drive_i gmcm_gate_i dc 0 ac 0
igmcm_inject 0 gmcm_drive_i dc 0 ac 1
rgmcm_load_i gmcm_outp_i gmcm_outn_i 2k
cgmcm_outp_i gmcm_outp_i 0 0.5p
cgmcm_outn_i gmcm_outn_i 0 0.5p

.control
set num_threads=1
op
let bl_vd = v(bl_vdda)
set bl_vd = "$&bl_vd"

* fast_settle high
alter vbbl_fs dc = $bl_vd
echo "bias_loops: N ladder loop, fast_settle high"
alter @vbl_lp_probe[acmag] = 0
alter @ibl_lp_probe[acmag] = 0
alter @vbl_cm_probe[acmag] = 0
alter @ibl_cm_probe[acmag] = 0
alter @vbl_rn_probe[acmag] = 0
alter @ibl_rn_probe[acmag] = 0
alter @vbl_rp_probe[acmag] = 0
alter @ibl_rp_probe[acmag] = 0
alter @ibl_ln_probe[acmag] = 0
alter @vbl_ln_probe[acmag] = 1
ac dec 20 1 1e11
set bl_first = $curplot
let bl_va = v(bl_ln_drive)
let bl_ia = i(vbl_ln_probe)
alter @vbl_ln_probe[acmag] = 0
alter @ibl_ln_probe[acmag] = 1
ac dec 20 1 1e11
let bl_vb = v(bl_ln_drive)
let bl_ib = i(vbl_ln_probe)
let bl_loop = -1/(1-1/(2*({$bl_first}.bl_ia*bl_vb-{$bl_first}.bl_va*bl_ib)+{$bl_first}.bl_va+bl_ib))
let bl_mag = mag(bl_loop)
let bl_phase = 180/pi*cph(bl_loop)
let bl_peak = vecmax(bl_mag)
let bl_at_peak = bl_mag ge bl_peak
let bl_fpeak = vecmax(bl_at_peak*real(frequency))
let bl_phase_ref = mean(bl_at_peak*bl_phase)/mean(bl_at_peak)
let bl_fu = -1
if bl_peak > 1
  meas ac bl_fu when bl_mag=1 fall=1 from=$&bl_fpeak > /dev/null
end
if bl_fu > 0
  meas ac bl_phase_u find bl_phase at=$&bl_fu > /dev/null
  let bl_wrap = bl_phase_ref - 360*floor((bl_phase_ref+180)/360)
  if abs(bl_wrap) < 45
    let bl_pm = 180 + bl_phase_u - bl_phase_ref + bl_wrap
    let bl_fu_mhz = bl_fu/1e6
    let bl_dc_db = 20*log10(bl_mag[0])
    echo "bias_loops N ladder, fast_settle high: crossover $&bl_fu_mhz MHz, loop gain $&bl_dc_db dB at 1 Hz"
    echo "phase_margin_deg = $&bl_pm"
  else
    echo "Error: bias_loops N ladder, fast_settle high: positive feedback at the loop gain peak"
  end
else
  echo "Error: bias_loops N ladder, fast_settle high: loop gain peaks at $&bl_peak and never falls through one"
end
echo "bias_loops: P ladder loop, fast_settle high"
alter @vbl_ln_probe[acmag] = 0
alter @ibl_ln_probe[acmag] = 0
alter @vbl_cm_probe[acmag] = 0
alter @ibl_cm_probe[acmag] = 0
alter @vbl_rn_probe[acmag] = 0
alter @ibl_rn_probe[acmag] = 0
alter @vbl_rp_probe[acmag] = 0
alter @ibl_rp_probe[acmag] = 0
alter @ibl_lp_probe[acmag] = 0
alter @vbl_lp_probe[acmag] = 1
ac dec 20 1 1e11
set bl_first = $curplot
let bl_va = v(bl_lp_drive)
let bl_ia = i(vbl_lp_probe)
alter @vbl_lp_probe[acmag] = 0
alter @ibl_lp_probe[acmag] = 1
ac dec 20 1 1e11
let bl_vb = v(bl_lp_drive)
let bl_ib = i(vbl_lp_probe)
let bl_loop = -1/(1-1/(2*({$bl_first}.bl_ia*bl_vb-{$bl_first}.bl_va*bl_ib)+{$bl_first}.bl_va+bl_ib))
let bl_mag = mag(bl_loop)
let bl_phase = 180/pi*cph(bl_loop)
let bl_peak = vecmax(bl_mag)
let bl_at_peak = bl_mag ge bl_peak
let bl_fpeak = vecmax(bl_at_peak*real(frequency))
let bl_phase_ref = mean(bl_at_peak*bl_phase)/mean(bl_at_peak)
let bl_fu = -1
if bl_peak > 1
  meas ac bl_fu when bl_mag=1 fall=1 from=$&bl_fpeak > /dev/null
end
if bl_fu > 0
  meas ac bl_phase_u find bl_phase at=$&bl_fu > /dev/null
  let bl_wrap = bl_phase_ref - 360*floor((bl_phase_ref+180)/360)
  if abs(bl_wrap) < 45
    let bl_pm = 180 + bl_phase_u - bl_phase_ref + bl_wrap
    let bl_fu_mhz = bl_fu/1e6
    let bl_dc_db = 20*log10(bl_mag[0])
    echo "bias_loops P ladder, fast_settle high: crossover $&bl_fu_mhz MHz, loop gain $&bl_dc_db dB at 1 Hz"
    echo "phase_margin_deg = $&bl_pm"
  else
    echo "Error: bias_loops P ladder, fast_settle high: positive feedback at the loop gain peak"
  end
else
  echo "Error: bias_loops P ladder, fast_settle high: loop gain peaks at $&bl_peak and never falls through one"
end
echo "bias_loops: N ladder unit current loop, fast_settle high"
alter @vbl_ln_probe[acmag] = 0
alter @ibl_ln_probe[acmag] = 0
alter @vbl_lp_probe[acmag] = 0
alter @ibl_lp_probe[acmag] = 0
alter @vbl_cm_probe[acmag] = 0
alter @ibl_cm_probe[acmag] = 0
alter @vbl_rp_probe[acmag] = 0
alter @ibl_rp_probe[acmag] = 0
alter @ibl_rn_probe[acmag] = 0
alter @vbl_rn_probe[acmag] = 1
ac dec 20 1 1e11
set bl_first = $curplot
let bl_va = v(bl_vresn)
let bl_ia = i(vbl_rn_probe)
alter @vbl_rn_probe[acmag] = 0
alter @ibl_rn_probe[acmag] = 1
ac dec 20 1 1e11
let bl_vb = v(bl_vresn)
let bl_ib = i(vbl_rn_probe)
let bl_loop = -1/(1-1/(2*({$bl_first}.bl_ia*bl_vb-{$bl_first}.bl_va*bl_ib)+{$bl_first}.bl_va+bl_ib))
let bl_mag = mag(bl_loop)
let bl_phase = 180/pi*cph(bl_loop)
let bl_peak = vecmax(bl_mag)
let bl_at_peak = bl_mag ge bl_peak
let bl_fpeak = vecmax(bl_at_peak*real(frequency))
let bl_phase_ref = mean(bl_at_peak*bl_phase)/mean(bl_at_peak)
let bl_fu = -1
if bl_peak > 1
  meas ac bl_fu when bl_mag=1 fall=1 from=$&bl_fpeak > /dev/null
end
if bl_fu > 0
  meas ac bl_phase_u find bl_phase at=$&bl_fu > /dev/null
  let bl_wrap = bl_phase_ref - 360*floor((bl_phase_ref+180)/360)
  if abs(bl_wrap) < 45
    let bl_pm = 180 + bl_phase_u - bl_phase_ref + bl_wrap
    let bl_fu_mhz = bl_fu/1e6
    let bl_dc_db = 20*log10(bl_mag[0])
    echo "bias_loops N ladder unit current, fast_settle high: crossover $&bl_fu_mhz MHz, loop gain $&bl_dc_db dB at 1 Hz"
    echo "phase_margin_deg = $&bl_pm"
  else
    echo "Error: bias_loops N ladder unit current, fast_settle high: positive feedback at the loop gain peak"
  end
else
  echo "Error: bias_loops N ladder unit current, fast_settle high: loop gain peaks at $&bl_peak and never falls through one"
end
echo "bias_loops: P ladder unit current loop, fast_settle high"
alter @vbl_ln_probe[acmag] = 0
alter @ibl_ln_probe[acmag] = 0
alter @vbl_lp_probe[acmag] = 0
alter @ibl_lp_probe[acmag] = 0
alter @vbl_cm_probe[acmag] = 0
alter @ibl_cm_probe[acmag] = 0
alter @vbl_rn_probe[acmag] = 0
alter @ibl_rn_probe[acmag] = 0
alter @ibl_rp_probe[acmag] = 0
alter @vbl_rp_probe[acmag] = 1
ac dec 20 1 1e11
set bl_first = $curplot
let bl_va = v(bl_vresp)
let bl_ia = i(vbl_rp_probe)
alter @vbl_rp_probe[acmag] = 0
alter @ibl_rp_probe[acmag] = 1
ac dec 20 1 1e11
let bl_vb = v(bl_vresp)
let bl_ib = i(vbl_rp_probe)
let bl_loop = -1/(1-1/(2*({$bl_first}.bl_ia*bl_vb-{$bl_first}.bl_va*bl_ib)+{$bl_first}.bl_va+bl_ib))
let bl_mag = mag(bl_loop)
let bl_phase = 180/pi*cph(bl_loop)
let bl_peak = vecmax(bl_mag)
let bl_at_peak = bl_mag ge bl_peak
let bl_fpeak = vecmax(bl_at_peak*real(frequency))
let bl_phase_ref = mean(bl_at_peak*bl_phase)/mean(bl_at_peak)
let bl_fu = -1
if bl_peak > 1
  meas ac bl_fu when bl_mag=1 fall=1 from=$&bl_fpeak > /dev/null
end
if bl_fu > 0
  meas ac bl_phase_u find bl_phase at=$&bl_fu > /dev/null
  let bl_wrap = bl_phase_ref - 360*floor((bl_phase_ref+180)/360)
  if abs(bl_wrap) < 45
    let bl_pm = 180 + bl_phase_u - bl_phase_ref + bl_wrap
    let bl_fu_mhz = bl_fu/1e6
    let bl_dc_db = 20*log10(bl_mag[0])
    echo "bias_loops P ladder unit current, fast_settle high: crossover $&bl_fu_mhz MHz, loop gain $&bl_dc_db dB at 1 Hz"
    echo "phase_margin_deg = $&bl_pm"
  else
    echo "Error: bias_loops P ladder unit current, fast_settle high: positive feedback at the loop gain peak"
  end
else
  echo "Error: bias_loops P ladder unit current, fast_settle high: loop gain peaks at $&bl_peak and never falls through one"
end
alter @vbl_rn_probe[acmag] = 0
alter @ibl_rn_probe[acmag] = 0
alter @vbl_rp_probe[acmag] = 0
alter @ibl_rp_probe[acmag] = 0
alter vbbl_fine_gates dc = $bl_vd
echo "bias_loops: slice common mode loop through the bank, fine part of fast settle"
alter @vbl_ln_probe[acmag] = 0
alter @ibl_ln_probe[acmag] = 0
alter @vbl_lp_probe[acmag] = 0
alter @ibl_lp_probe[acmag] = 0
alter @vbl_rn_probe[acmag] = 0
alter @ibl_rn_probe[acmag] = 0
alter @vbl_rp_probe[acmag] = 0
alter @ibl_rp_probe[acmag] = 0
alter @ibl_cm_probe[acmag] = 0
alter @vbl_cm_probe[acmag] = 1
ac dec 20 1 1e11
set bl_first = $curplot
let bl_va = v(bl_vbp_ref)
let bl_ia = i(vbl_cm_probe)
alter @vbl_cm_probe[acmag] = 0
alter @ibl_cm_probe[acmag] = 1
ac dec 20 1 1e11
let bl_vb = v(bl_vbp_ref)
let bl_ib = i(vbl_cm_probe)
let bl_loop = -1/(1-1/(2*({$bl_first}.bl_ia*bl_vb-{$bl_first}.bl_va*bl_ib)+{$bl_first}.bl_va+bl_ib))
let bl_mag = mag(bl_loop)
let bl_phase = 180/pi*cph(bl_loop)
let bl_peak = vecmax(bl_mag)
let bl_at_peak = bl_mag ge bl_peak
let bl_fpeak = vecmax(bl_at_peak*real(frequency))
let bl_phase_ref = mean(bl_at_peak*bl_phase)/mean(bl_at_peak)
let bl_fu = -1
if bl_peak > 1
  meas ac bl_fu when bl_mag=1 fall=1 from=$&bl_fpeak > /dev/null
end
if bl_fu > 0
  meas ac bl_phase_u find bl_phase at=$&bl_fu > /dev/null
  let bl_wrap = bl_phase_ref - 360*floor((bl_phase_ref+180)/360)
  if abs(bl_wrap) < 45
    let bl_pm = 180 + bl_phase_u - bl_phase_ref + bl_wrap
    let bl_fu_mhz = bl_fu/1e6
    echo "bias_loops slice common mode, fast_settle high: crossover $&bl_fu_mhz MHz"
    echo "phase_margin_deg = $&bl_pm"
  else
    echo "Error: bias_loops slice common mode, fast_settle high: positive feedback at the loop gain peak"
  end
else
  echo "Error: bias_loops slice common mode, fast_settle high: loop gain peaks at $&bl_peak and never falls through one"
end
alter @ibl_cm_probe[acmag] = 0

alter vbbl_fine dc = 0
alter vbbl_fine_gates dc = 0
echo "bias_loops: slice common mode loop through the replica, coarse part of fast settle"
alter @vbl_ln_probe[acmag] = 0
alter @ibl_ln_probe[acmag] = 0
alter @vbl_lp_probe[acmag] = 0
alter @ibl_lp_probe[acmag] = 0
alter @ibl_cm_probe[acmag] = 0
alter @vbl_cm_probe[acmag] = 0
alter @ibl_rep_probe[acmag] = 0
alter @vbl_rep_probe[acmag] = 1
ac dec 20 1 1e11
set bl_first = $curplot
let bl_va = v(bl_vbp_ref)
let bl_ia = i(vbl_rep_probe)
alter @vbl_rep_probe[acmag] = 0
alter @ibl_rep_probe[acmag] = 1
ac dec 20 1 1e11
let bl_vb = v(bl_vbp_ref)
let bl_ib = i(vbl_rep_probe)
let bl_loop = -1/(1-1/(2*({$bl_first}.bl_ia*bl_vb-{$bl_first}.bl_va*bl_ib)+{$bl_first}.bl_va+bl_ib))
let bl_mag = mag(bl_loop)
let bl_phase = 180/pi*cph(bl_loop)
let bl_peak = vecmax(bl_mag)
let bl_at_peak = bl_mag ge bl_peak
let bl_fpeak = vecmax(bl_at_peak*real(frequency))
let bl_phase_ref = mean(bl_at_peak*bl_phase)/mean(bl_at_peak)
let bl_fu = -1
if bl_peak > 1
  meas ac bl_fu when bl_mag=1 fall=1 from=$&bl_fpeak > /dev/null
end
if bl_fu > 0
  meas ac bl_phase_u find bl_phase at=$&bl_fu > /dev/null
  let bl_wrap = bl_phase_ref - 360*floor((bl_phase_ref+180)/360)
  if abs(bl_wrap) < 45
    let bl_pm = 180 + bl_phase_u - bl_phase_ref + bl_wrap
    let bl_fu_mhz = bl_fu/1e6
    echo "bias_loops slice common mode, replica: crossover $&bl_fu_mhz MHz"
    echo "phase_margin_deg = $&bl_pm"
  else
    echo "Error: bias_loops slice common mode, replica: positive feedback at the loop gain peak"
  end
else
  echo "Error: bias_loops slice common mode, replica: loop gain peaks at $&bl_peak and never falls through one"
end
alter @ibl_cm_probe[acmag] = 0
alter @ibl_rep_probe[acmag] = 0
alter vbbl_fine dc = $bl_vd

* fast_settle low
alter vbbl_fs dc = 0
echo "bias_loops: N ladder loop, fast_settle low"
alter @vbl_lp_probe[acmag] = 0
alter @ibl_lp_probe[acmag] = 0
alter @vbl_cm_probe[acmag] = 0
alter @ibl_cm_probe[acmag] = 0
alter @vbl_rn_probe[acmag] = 0
alter @ibl_rn_probe[acmag] = 0
alter @vbl_rp_probe[acmag] = 0
alter @ibl_rp_probe[acmag] = 0
alter @ibl_ln_probe[acmag] = 0
alter @vbl_ln_probe[acmag] = 1
ac dec 20 1 1e11
set bl_first = $curplot
let bl_va = v(bl_ln_drive)
let bl_ia = i(vbl_ln_probe)
alter @vbl_ln_probe[acmag] = 0
alter @ibl_ln_probe[acmag] = 1
ac dec 20 1 1e11
let bl_vb = v(bl_ln_drive)
let bl_ib = i(vbl_ln_probe)
let bl_loop = -1/(1-1/(2*({$bl_first}.bl_ia*bl_vb-{$bl_first}.bl_va*bl_ib)+{$bl_first}.bl_va+bl_ib))
let bl_mag = mag(bl_loop)
let bl_phase = 180/pi*cph(bl_loop)
let bl_peak = vecmax(bl_mag)
let bl_at_peak = bl_mag ge bl_peak
let bl_fpeak = vecmax(bl_at_peak*real(frequency))
let bl_phase_ref = mean(bl_at_peak*bl_phase)/mean(bl_at_peak)
let bl_fu = -1
if bl_peak > 1
  meas ac bl_fu when bl_mag=1 fall=1 from=$&bl_fpeak > /dev/null
end
if bl_fu > 0
  meas ac bl_phase_u find bl_phase at=$&bl_fu > /dev/null
  let bl_wrap = bl_phase_ref - 360*floor((bl_phase_ref+180)/360)
  if abs(bl_wrap) < 45
    let bl_pm = 180 + bl_phase_u - bl_phase_ref + bl_wrap
    let bl_fu_mhz = bl_fu/1e6
    let bl_dc_db = 20*log10(bl_mag[0])
    echo "bias_loops N ladder, fast_settle low: crossover $&bl_fu_mhz MHz, loop gain $&bl_dc_db dB at 1 Hz"
    echo "phase_margin_deg = $&bl_pm"
  else
    echo "Error: bias_loops N ladder, fast_settle low: positive feedback at the loop gain peak"
  end
else
  echo "Error: bias_loops N ladder, fast_settle low: loop gain peaks at $&bl_peak and never falls through one"
end
echo "bias_loops: P ladder loop, fast_settle low"
alter @vbl_ln_probe[acmag] = 0
alter @ibl_ln_probe[acmag] = 0
alter @vbl_cm_probe[acmag] = 0
alter @ibl_cm_probe[acmag] = 0
alter @vbl_rn_probe[acmag] = 0
alter @ibl_rn_probe[acmag] = 0
alter @vbl_rp_probe[acmag] = 0
alter @ibl_rp_probe[acmag] = 0
alter @ibl_lp_probe[acmag] = 0
alter @vbl_lp_probe[acmag] = 1
ac dec 20 1 1e11
set bl_first = $curplot
let bl_va = v(bl_lp_drive)
let bl_ia = i(vbl_lp_probe)
alter @vbl_lp_probe[acmag] = 0
alter @ibl_lp_probe[acmag] = 1
ac dec 20 1 1e11
let bl_vb = v(bl_lp_drive)
let bl_ib = i(vbl_lp_probe)
let bl_loop = -1/(1-1/(2*({$bl_first}.bl_ia*bl_vb-{$bl_first}.bl_va*bl_ib)+{$bl_first}.bl_va+bl_ib))
let bl_mag = mag(bl_loop)
let bl_phase = 180/pi*cph(bl_loop)
let bl_peak = vecmax(bl_mag)
let bl_at_peak = bl_mag ge bl_peak
let bl_fpeak = vecmax(bl_at_peak*real(frequency))
let bl_phase_ref = mean(bl_at_peak*bl_phase)/mean(bl_at_peak)
let bl_fu = -1
if bl_peak > 1
  meas ac bl_fu when bl_mag=1 fall=1 from=$&bl_fpeak > /dev/null
end
if bl_fu > 0
  meas ac bl_phase_u find bl_phase at=$&bl_fu > /dev/null
  let bl_wrap = bl_phase_ref - 360*floor((bl_phase_ref+180)/360)
  if abs(bl_wrap) < 45
    let bl_pm = 180 + bl_phase_u - bl_phase_ref + bl_wrap
    let bl_fu_mhz = bl_fu/1e6
    let bl_dc_db = 20*log10(bl_mag[0])
    echo "bias_loops P ladder, fast_settle low: crossover $&bl_fu_mhz MHz, loop gain $&bl_dc_db dB at 1 Hz"
    echo "phase_margin_deg = $&bl_pm"
  else
    echo "Error: bias_loops P ladder, fast_settle low: positive feedback at the loop gain peak"
  end
else
  echo "Error: bias_loops P ladder, fast_settle low: loop gain peaks at $&bl_peak and never falls through one"
end
echo "bias_loops: N ladder unit current loop, fast_settle low"
alter @vbl_ln_probe[acmag] = 0
alter @ibl_ln_probe[acmag] = 0
alter @vbl_lp_probe[acmag] = 0
alter @ibl_lp_probe[acmag] = 0
alter @vbl_cm_probe[acmag] = 0
alter @ibl_cm_probe[acmag] = 0
alter @vbl_rp_probe[acmag] = 0
alter @ibl_rp_probe[acmag] = 0
alter @ibl_rn_probe[acmag] = 0
alter @vbl_rn_probe[acmag] = 1
ac dec 20 1 1e11
set bl_first = $curplot
let bl_va = v(bl_vresn)
let bl_ia = i(vbl_rn_probe)
alter @vbl_rn_probe[acmag] = 0
alter @ibl_rn_probe[acmag] = 1
ac dec 20 1 1e11
let bl_vb = v(bl_vresn)
let bl_ib = i(vbl_rn_probe)
let bl_loop = -1/(1-1/(2*({$bl_first}.bl_ia*bl_vb-{$bl_first}.bl_va*bl_ib)+{$bl_first}.bl_va+bl_ib))
let bl_mag = mag(bl_loop)
let bl_phase = 180/pi*cph(bl_loop)
let bl_peak = vecmax(bl_mag)
let bl_at_peak = bl_mag ge bl_peak
let bl_fpeak = vecmax(bl_at_peak*real(frequency))
let bl_phase_ref = mean(bl_at_peak*bl_phase)/mean(bl_at_peak)
let bl_fu = -1
if bl_peak > 1
  meas ac bl_fu when bl_mag=1 fall=1 from=$&bl_fpeak > /dev/null
end
if bl_fu > 0
  meas ac bl_phase_u find bl_phase at=$&bl_fu > /dev/null
  let bl_wrap = bl_phase_ref - 360*floor((bl_phase_ref+180)/360)
  if abs(bl_wrap) < 45
    let bl_pm = 180 + bl_phase_u - bl_phase_ref + bl_wrap
    let bl_fu_mhz = bl_fu/1e6
    let bl_dc_db = 20*log10(bl_mag[0])
    echo "bias_loops N ladder unit current, fast_settle low: crossover $&bl_fu_mhz MHz, loop gain $&bl_dc_db dB at 1 Hz"
    echo "phase_margin_deg = $&bl_pm"
  else
    echo "Error: bias_loops N ladder unit current, fast_settle low: positive feedback at the loop gain peak"
  end
else
  echo "Error: bias_loops N ladder unit current, fast_settle low: loop gain peaks at $&bl_peak and never falls through one"
end
echo "bias_loops: P ladder unit current loop, fast_settle low"
alter @vbl_ln_probe[acmag] = 0
alter @ibl_ln_probe[acmag] = 0
alter @vbl_lp_probe[acmag] = 0
alter @ibl_lp_probe[acmag] = 0
alter @vbl_cm_probe[acmag] = 0
alter @ibl_cm_probe[acmag] = 0
alter @vbl_rn_probe[acmag] = 0
alter @ibl_rn_probe[acmag] = 0
alter @ibl_rp_probe[acmag] = 0
alter @vbl_rp_probe[acmag] = 1
ac dec 20 1 1e11
set bl_first = $curplot
let bl_va = v(bl_vresp)
let bl_ia = i(vbl_rp_probe)
alter @vbl_rp_probe[acmag] = 0
alter @ibl_rp_probe[acmag] = 1
ac dec 20 1 1e11
let bl_vb = v(bl_vresp)
let bl_ib = i(vbl_rp_probe)
let bl_loop = -1/(1-1/(2*({$bl_first}.bl_ia*bl_vb-{$bl_first}.bl_va*bl_ib)+{$bl_first}.bl_va+bl_ib))
let bl_mag = mag(bl_loop)
let bl_phase = 180/pi*cph(bl_loop)
let bl_peak = vecmax(bl_mag)
let bl_at_peak = bl_mag ge bl_peak
let bl_fpeak = vecmax(bl_at_peak*real(frequency))
let bl_phase_ref = mean(bl_at_peak*bl_phase)/mean(bl_at_peak)
let bl_fu = -1
if bl_peak > 1
  meas ac bl_fu when bl_mag=1 fall=1 from=$&bl_fpeak > /dev/null
end
if bl_fu > 0
  meas ac bl_phase_u find bl_phase at=$&bl_fu > /dev/null
  let bl_wrap = bl_phase_ref - 360*floor((bl_phase_ref+180)/360)
  if abs(bl_wrap) < 45
    let bl_pm = 180 + bl_phase_u - bl_phase_ref + bl_wrap
    let bl_fu_mhz = bl_fu/1e6
    let bl_dc_db = 20*log10(bl_mag[0])
    echo "bias_loops P ladder unit current, fast_settle low: crossover $&bl_fu_mhz MHz, loop gain $&bl_dc_db dB at 1 Hz"
    echo "phase_margin_deg = $&bl_pm"
  else
    echo "Error: bias_loops P ladder unit current, fast_settle low: positive feedback at the loop gain peak"
  end
else
  echo "Error: bias_loops P ladder unit current, fast_settle low: loop gain peaks at $&bl_peak and never falls through one"
end
alter @vbl_rn_probe[acmag] = 0
alter @ibl_rn_probe[acmag] = 0
alter @vbl_rp_probe[acmag] = 0
alter @ibl_rp_probe[acmag] = 0
echo "bias_loops: slice common mode loop, fast_settle low"
alter @vbl_ln_probe[acmag] = 0
alter @ibl_ln_probe[acmag] = 0
alter @vbl_lp_probe[acmag] = 0
alter @ibl_lp_probe[acmag] = 0
alter @ibl_cm_probe[acmag] = 0
alter @vbl_cm_probe[acmag] = 1
ac dec 20 1 1e11
set bl_first = $curplot
let bl_va = v(bl_vbp_ref)
let bl_ia = i(vbl_cm_probe)
alter @vbl_cm_probe[acmag] = 0
alter @ibl_cm_probe[acmag] = 1
ac dec 20 1 1e11
let bl_vb = v(bl_vbp_ref)
let bl_ib = i(vbl_cm_probe)
let bl_loop = -1/(1-1/(2*({$bl_first}.bl_ia*bl_vb-{$bl_first}.bl_va*bl_ib)+{$bl_first}.bl_va+bl_ib))
let bl_mag = mag(bl_loop)
let bl_phase = 180/pi*cph(bl_loop)
let bl_peak = vecmax(bl_mag)
let bl_at_peak = bl_mag ge bl_peak
let bl_fpeak = vecmax(bl_at_peak*real(frequency))
let bl_phase_ref = mean(bl_at_peak*bl_phase)/mean(bl_at_peak)
let bl_fu = -1
if bl_peak > 1
  meas ac bl_fu when bl_mag=1 fall=1 from=$&bl_fpeak > /dev/null
end
if bl_fu > 0
  meas ac bl_phase_u find bl_phase at=$&bl_fu > /dev/null
  let bl_wrap = bl_phase_ref - 360*floor((bl_phase_ref+180)/360)
  if abs(bl_wrap) < 45
    let bl_pm = 180 + bl_phase_u - bl_phase_ref + bl_wrap
    let bl_fu_mhz = bl_fu/1e6
    echo "bias_loops slice common mode, fast_settle low: crossover $&bl_fu_mhz MHz"
    echo "phase_margin_deg = $&bl_pm"
  else
    echo "Error: bias_loops slice common mode, fast_settle low: positive feedback at the loop gain peak"
  end
else
  echo "Error: bias_loops slice common mode, fast_settle low: loop gain peaks at $&bl_peak and never falls through one"
end

* transconductor common-mode loop
echo "bias_loops: transconductor common-mode loop"
ac dec 40 1e4 1e10
let gmcm_v1 = v(gmcm_drive_v)
let gmcm_i1 = i(vgmcm_probe_v)
let gmcm_v2 = v(gmcm_drive_i)
let gmcm_i2 = i(vgmcm_probe_i)
let gmcm_loop = -1/(1-1/(2*(gmcm_i1*gmcm_v2-gmcm_v1*gmcm_i2)+gmcm_v1+gmcm_i2))
let gmcm_mag = mag(gmcm_loop)
let gmcm_phase = 180/pi*cph(gmcm_loop)

* locate the crossover
* The measure fails, and voids the run, if the loop gain never falls through one.
meas ac gmcm_dc_gain find gmcm_mag at=1e4 > /dev/null
meas ac gmcm_unity when gmcm_mag=1 fall=1 > /dev/null
meas ac gmcm_phase_unity find gmcm_phase at=gmcm_unity > /dev/null
let gmcm_margin = 180 + gmcm_phase_unity
echo "phase_margin_deg = $&gmcm_margin"
.endc
.end
