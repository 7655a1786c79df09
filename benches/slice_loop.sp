* Slice feedback loop stability

* cells
.include ../cells/bias_gen.spice
.include ../cells/boost_switch.spice
.include ../cells/offset_ladder.spice
.include ../cells/ladder_amp.spice
.include ../cells/slice_bank.spice
.include ../cells/gate_settle.spice
.include ../cells/sampling_mixer.spice
.include include/codes_nominal.spice

* supply and controls
vdda vdda 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 100
vfs fs_src 0 0
rfs fs_src fs 100
vfine fine 0 0

* source
rsrc rf_in 0 50

* bias
xbias en en_b fs fine x_sense vbn_ref vbp_ref vmid vcm_mix ib_ladn ib_ladp ib_ampn ib_ampp ib_gmi ib_gmq ib_settle vdda 0 bias_gen

* transconductor bias inputs, stand-in for the bb_gm input diode
xgmi ib_gmi ib_gmi 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgmq ib_gmq ib_gmq 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ladders
xladn code_n0 code_n1 code_n2 code_n3 code_n4 code_n5 code_n6 code_n7 code_n8 code_n9 code_n10 code_n11 code_n12 code_n13 code_n14
+ midn tn1 tn2 tn3 tn4 ib_ladn en vdda 0 offset_ladder
xladp code_p0 code_p1 code_p2 code_p3 code_p4 code_p5 code_p6 code_p7 code_p8 code_p9 code_p10 code_p11 code_p12 code_p13 code_p14
+ midp tp1 tp2 tp3 tp4 ib_ladp en vdda 0 offset_ladder
xampn vbn_ref midn midn ib_ampn en fs fine 0 vdda 0 ladder_amp
xampp vbp_ref midp midp ib_ampp en fs fine vdda vdda 0 ladder_amp

* slice bank with its shunt-feedback loop opened at x
* The four feedback resistors' input-node ends are joined and the probe sits between them and x,
* so the loop through all four slices is measured at one point. The common-mode loop through
* x_sense and bias_gen is opened at the same point.
xbank rf_in tn1 tn2 tn3 tn4 tp1 tp2 tp3 tp4 gn1 gn2 gn3 gn4 gp1 gp2 gp3 gp4 en en_b
+ out1 out2 out3 out4 rfj rfj rfj rfj xb x_sense vdda 0 slice_bank
xsettle tn1 tn2 tn3 tn4 tp1 tp2 tp3 tp4 gn1 gn2 gn3 gn4 gp1 gp2 gp3 gp4 xb vmid ib_settle fs fine en vdda 0 gate_settle
vbk_probe rfj xb dc 0 ac 0
ibk_probe 0 rfj dc 0 ac 0
cw_x xb 0 10f
cw_gn1 gn1 0 5f
cw_gn2 gn2 0 5f
cw_gn3 gn3 0 5f
cw_gn4 gn4 0 5f
cw_gp1 gp1 0 5f
cw_gp2 gp2 0 5f
cw_gp3 gp3 0 5f
cw_gp4 gp4 0 5f
cw_out1 out1 0 15f
cw_out2 out2 0 15f
cw_out3 out3 0 15f
cw_out4 out4 0 15f

* mixer load with the I+ phase held on
vphi_ip phi_ip 0 {vdd}
vphi_qp phi_qp 0 0
vphi_in phi_in 0 0
vphi_qn phi_qn 0 0
xmixer out1 out2 out3 out4 vcm_mix phi_ip phi_qp phi_in phi_qn fs bb_ip bb_in bb_qp bb_qn 0 sampling_mixer

.control
set num_threads=1
echo "slice_loop: bank loop, voltage injection"
alter @ibk_probe[acmag] = 0
alter @vbk_probe[acmag] = 1
ac dec 20 1 1e11
set bk_first = $curplot
let bk_va = v(rfj)
let bk_ia = i(vbk_probe)
echo "slice_loop: bank loop, current injection"
alter @vbk_probe[acmag] = 0
alter @ibk_probe[acmag] = 1
ac dec 20 1 1e11
let bk_vb = v(rfj)
let bk_ib = i(vbk_probe)
let bk_loop = -1/(1-1/(2*({$bk_first}.bk_ia*bk_vb-{$bk_first}.bk_va*bk_ib)+{$bk_first}.bk_va+bk_ib))
let bk_mag = mag(bk_loop)
let bk_phase = 180/pi*cph(bk_loop)
let bk_peak = vecmax(bk_mag)
let bk_at_peak = bk_mag ge bk_peak
let bk_fpeak = vecmax(bk_at_peak*real(frequency))
let bk_phase_ref = mean(bk_at_peak*bk_phase)/mean(bk_at_peak)
let bk_wrap = bk_phase_ref - 360*floor((bk_phase_ref+180)/360)
let bk_rf = bk_mag*(real(frequency) ge 1e6)
let bk_rf_peak = vecmax(bk_rf)
echo "slice_loop: loop gain peaks at $&bk_peak, and at $&bk_rf_peak above 1 MHz"

* The loop gain falls through one at the common-mode crossover and again above the RF peak, so
* the margin is taken at the first and the last crossover, each against the phase at its own
* gain peak, and the lower one is printed. A loop without a crossover leaves bk_fu undefined,
* so the lines that use it fail and no margin is printed.
meas ac bk_fu when bk_mag=1 fall=1 from=$&bk_fpeak > /dev/null
meas ac bk_phase_u find bk_phase at=$&bk_fu > /dev/null
meas ac bk_fu_last when bk_mag=1 fall=last from=$&bk_fpeak > /dev/null
meas ac bk_phase_last find bk_phase at=$&bk_fu_last > /dev/null
let bk_rf_at_peak = bk_rf ge bk_rf_peak
let bk_rf_ref = mean(bk_rf_at_peak*bk_phase)/mean(bk_rf_at_peak)
let bk_rf_wrap = bk_rf_ref - 360*floor((bk_rf_ref+180)/360)
let bk_pm_first = 180 + bk_phase_u - bk_phase_ref + bk_wrap
let bk_pm_last = 180 + bk_phase_last - bk_rf_ref + bk_rf_wrap
let bk_pm = (bk_pm_first+bk_pm_last-abs(bk_pm_first-bk_pm_last))/2
let bk_fu_mhz = bk_fu/1e6
let bk_fu_last_mhz = bk_fu_last/1e6
echo "slice_loop: crossovers at $&bk_fu_mhz and $&bk_fu_last_mhz MHz, margins $&bk_pm_first and $&bk_pm_last deg"
let bk_wrap_worst = (abs(bk_wrap)+abs(bk_rf_wrap)+abs(abs(bk_wrap)-abs(bk_rf_wrap)))/2
if bk_wrap_worst < 45
  echo "phase_margin_deg = $&bk_pm"
else
  echo "slice_loop: positive feedback at a loop gain peak, no margin printed"
end
.endc
.end
