* Receive front
* Bias, ladders and their amplifiers, the slice bank with its gate fast settle, and the mixer as
* the slices' load, wired as in rx_unit. The testbench supplies vdda, en, fs, fsb, rf_in and the
* four phases, and includes the cells.

xbias en en_b fs fine x_sense vbn_ref vbp_ref vmid vcm_mix ib_ladn ib_ladp ib_ampn ib_ampp ib_gmi ib_gmq ib_settle vdda 0 bias_gen

* transconductor bias inputs, stand-ins for the bb_gm input diodes
xgmi ib_gmi ib_gmi 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgmq ib_gmq ib_gmq 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ladders
xladn code_n0 code_n1 code_n2 code_n3 code_n4 code_n5 code_n6 code_n7 code_n8 code_n9 code_n10 code_n11 code_n12 code_n13 code_n14
+ midn tn1 tn2 tn3 tn4 ib_ladn en vdda 0 offset_ladder
xladp code_p0 code_p1 code_p2 code_p3 code_p4 code_p5 code_p6 code_p7 code_p8 code_p9 code_p10 code_p11 code_p12 code_p13 code_p14
+ midp tp1 tp2 tp3 tp4 ib_ladp en vdda 0 offset_ladder
xampn vbn_ref midn midn ib_ampn en fs fine 0 vdda 0 ladder_amp
xampp vbp_ref midp midp ib_ampp en fs fine vdda vdda 0 ladder_amp

* slice bank, its feedback closed at x
xbank rf_in tn1 tn2 tn3 tn4 tp1 tp2 tp3 tp4 gn1 gn2 gn3 gn4 gp1 gp2 gp3 gp4 en en_b
+ out1 out2 out3 out4 x x x x x x_sense vdda 0 slice_bank
xsettle tn1 tn2 tn3 tn4 tp1 tp2 tp3 tp4 gn1 gn2 gn3 gn4 gp1 gp2 gp3 gp4 x vmid ib_settle fs fine en vdda 0 gate_settle

* mixer
xmixer out1 out2 out3 out4 vcm_mix phi_ip phi_qp phi_in phi_qn fs bb_ip bb_in bb_qp bb_qn 0 sampling_mixer

* wire loads between blocks, as in rx_unit
cw_x x 0 10f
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
cw_vcm_mix vcm_mix 0 20f
