* Sampling mixer and recombiner
.subckt sampling_mixer in1 in2 in3 in4 vcm_mix phi_ip phi_qp phi_in phi_qn fast_settle bb_ip bb_in bb_qp bb_qn vss

* one row of sampling capacitors per slice
xrow1 in1 m1 vcm_mix phi_ip phi_qp phi_in phi_qn fast_settle bb_ip bb_in bb_qp bb_qn vss sampling_mixer_row
xrow2 in2 m2 vcm_mix phi_ip phi_qp phi_in phi_qn fast_settle bb_ip bb_in bb_qp bb_qn vss sampling_mixer_row
xrow3 in3 m3 vcm_mix phi_ip phi_qp phi_in phi_qn fast_settle bb_ip bb_in bb_qp bb_qn vss sampling_mixer_row
xrow4 in4 m4 vcm_mix phi_ip phi_qp phi_in phi_qn fast_settle bb_ip bb_in bb_qp bb_qn vss sampling_mixer_row

* hold capacitors
xhold_ip bb_ip vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pF, recombination pole near 120 MHz with four C_s
xhold_in bb_in vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pF, recombination pole near 120 MHz with four C_s
xhold_qp bb_qp vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pF, recombination pole near 120 MHz with four C_s
xhold_qn bb_qn vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pF, recombination pole near 120 MHz with four C_s

* hold precharge
* Each hold node is precharged from one row's m_k through a resistor. Once the LO runs, the
* switching sets the hold nodes a few mV below m_k (most at ff_hot), and the resistor pulls them
* only 3 % of the way back, so they barely move when fast_settle falls.
xpre_ip pre_ip fast_settle m1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the resistor sets the current, the width keeps the threshold low at the -20 dBm crest
xpre_in pre_in fast_settle m2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the resistor sets the current, the width keeps the threshold low at the -20 dBm crest
xpre_qp pre_qp fast_settle m3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the resistor sets the current, the width keeps the threshold low at the -20 dBm crest
xpre_qn pre_qn fast_settle m4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the resistor sets the current, the width keeps the threshold low at the -20 dBm crest
xrpre_ip pre_ip bb_ip vss sky130_fd_pr__res_high_po w=0.35 l=11.1 $ about 12 kohm, 28 ns with the hold node
xrpre_in pre_in bb_in vss sky130_fd_pr__res_high_po w=0.35 l=11.1 $ about 12 kohm, 28 ns with the hold node
xrpre_qp pre_qp bb_qp vss sky130_fd_pr__res_high_po w=0.35 l=11.1 $ about 12 kohm, 28 ns with the hold node
xrpre_qn pre_qn bb_qn vss sky130_fd_pr__res_high_po w=0.35 l=11.1 $ about 12 kohm, 28 ns with the hold node

* wire loads
cw_phi_ip phi_ip vss 20f
cw_phi_qp phi_qp vss 20f
cw_phi_in phi_in vss 20f
cw_phi_qn phi_qn vss 20f
cw_bb_ip bb_ip vss 15f
cw_bb_in bb_in vss 15f
cw_bb_qp bb_qp vss 15f
cw_bb_qn bb_qn vss 15f
cw_fast_settle fast_settle vss 30f

.ends sampling_mixer

* Mixer row of one slice
* Each C_s samples on its own phase and shares onto its column's hold node
* in the opposite phase, so the I+ column recombines during phi_in.
.subckt sampling_mixer_row in m vcm_mix phi_ip phi_qp phi_in phi_qn fast_settle bb_ip bb_in bb_qp bb_qn vss

* coupling to the mixer common mode
xcac in m sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 $ 0.5 pF, halves the slice common-mode drift that reaches m for 0.5 dB of gain
xrmix m vcm_mix vss sky130_fd_pr__res_high_po w=0.35 l=3.5 $ about 4.4 kohm, so a drifting slice output moves m by only C_ac R_mix (2.2 ns) times its slope
xpre_m m fast_settle vcm_mix vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds m at vcm_mix while the slices wake
cw_m m vss 10f

* sampling switches
xs_ip m phi_ip s_ip vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ about 100 ohm at tt, keeps the phase line under budget
xs_qp m phi_qp s_qp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ about 100 ohm at tt, keeps the phase line under budget
xs_in m phi_in s_in vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ about 100 ohm at tt, keeps the phase line under budget
xs_qn m phi_qn s_qn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ about 100 ohm at tt, keeps the phase line under budget

* sampling capacitors
xcs_ip s_ip vss sky130_fd_pr__cap_mim_m3_1 w=19 l=19 $ 0.75 pF, four of them share with one 2 pF hold
xcs_qp s_qp vss sky130_fd_pr__cap_mim_m3_1 w=19 l=19 $ 0.75 pF, four of them share with one 2 pF hold
xcs_in s_in vss sky130_fd_pr__cap_mim_m3_1 w=19 l=19 $ 0.75 pF, four of them share with one 2 pF hold
xcs_qn s_qn vss sky130_fd_pr__cap_mim_m3_1 w=19 l=19 $ 0.75 pF, four of them share with one 2 pF hold

* recombination switches, opposite phase
xr_ip s_ip phi_in bb_ip vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small, the share is an IIR step and needs no full settling
xr_qp s_qp phi_qn bb_qp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small, the share is an IIR step and needs no full settling
xr_in s_in phi_ip bb_in vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small, the share is an IIR step and needs no full settling
xr_qn s_qn phi_qp bb_qn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small, the share is an IIR step and needs no full settling

* sampling capacitor precharge, from m through resistors as at the hold nodes
xpre_ip pre_ip fast_settle m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the resistor sets the current, the width keeps the threshold low at the -20 dBm crest
xpre_qp pre_qp fast_settle m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the resistor sets the current, the width keeps the threshold low at the -20 dBm crest
xpre_in pre_in fast_settle m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the resistor sets the current, the width keeps the threshold low at the -20 dBm crest
xpre_qn pre_qn fast_settle m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the resistor sets the current, the width keeps the threshold low at the -20 dBm crest
xrpre_ip pre_ip s_ip vss sky130_fd_pr__res_high_po w=0.35 l=35.2 $ about 36 kohm, 27 ns with C_s
xrpre_qp pre_qp s_qp vss sky130_fd_pr__res_high_po w=0.35 l=35.2 $ about 36 kohm, 27 ns with C_s
xrpre_in pre_in s_in vss sky130_fd_pr__res_high_po w=0.35 l=35.2 $ about 36 kohm, 27 ns with C_s
xrpre_qn pre_qn s_qn vss sky130_fd_pr__res_high_po w=0.35 l=35.2 $ about 36 kohm, 27 ns with C_s

.ends sampling_mixer_row
