* Receive unit
.subckt rx_unit rf_in clk_2lo en lo_en fast_settle fine_settle
+ code_n0 code_n1 code_n2 code_n3 code_n4 code_n5 code_n6 code_n7 code_n8 code_n9 code_n10 code_n11 code_n12 code_n13 code_n14 
+ code_p0 code_p1 code_p2 code_p3 code_p4 code_p5 code_p6 code_p7 code_p8 code_p9 code_p10 code_p11 code_p12 code_p13 code_p14 
+ out_ip out_in out_qp out_qn clk_seq vdda vddd vss

* Bias, references and the slice common-mode loop
xbias en en_b fast_settle fine_settle x_sense vbn_ref vbp_ref vmid vcm_mix ib_ladn ib_ladp ib_ampn ib_ampp ib_gmi ib_gmq ib_settle vdda vss bias_gen

* Offset ladders and their mid-node amplifiers
xladder_n code_n0 code_n1 code_n2 code_n3 code_n4 code_n5 code_n6 code_n7 code_n8 code_n9 code_n10 code_n11 code_n12 code_n13 code_n14 
+ mid_n vbn1 vbn2 vbn3 vbn4 ib_ladn en vdda vss offset_ladder
xamp_n vbn_ref mid_n mid_n ib_ampn en fast_settle fine_settle vss vdda vss ladder_amp
xladder_p code_p0 code_p1 code_p2 code_p3 code_p4 code_p5 code_p6 code_p7 code_p8 code_p9 code_p10 code_p11 code_p12 code_p13 code_p14 
+ mid_p vbp1 vbp2 vbp3 vbp4 ib_ladp en vdda vss offset_ladder
xamp_p vbp_ref mid_p mid_p ib_ampp en fast_settle fine_settle vdda vdda vss ladder_amp

* Slices and their gate fast settle
xbank rf_in vbn1 vbn2 vbn3 vbn4 vbp1 vbp2 vbp3 vbp4 gn1 gn2 gn3 gn4 gp1 gp2 gp3 gp4 en en_b
+ out1 out2 out3 out4 x x x x x x_sense vdda vss slice_bank
xsettle vbn1 vbn2 vbn3 vbn4 vbp1 vbp2 vbp3 vbp4 gn1 gn2 gn3 gn4 gp1 gp2 gp3 gp4
+ x vmid ib_settle fast_settle fine_settle en vdda vss gate_settle

* Sampling mixer and recombiner
xmixer out1 out2 out3 out4 vcm_mix phi_ip phi_qp phi_in phi_qn fast_settle bb_ip bb_in bb_qp bb_qn vss sampling_mixer

* Baseband transconductors
xgm_i bb_ip bb_in out_ip out_in ib_gmi en vdda vss bb_gm
xgm_q bb_qp bb_qn out_qp out_qn ib_gmq en vdda vss bb_gm

* LO generator and prescaler
xlo clk_2lo en lo_en phi_ip phi_qp phi_in phi_qn clk_seq vddd vss lo_gen

* Estimated wire loads between blocks
cw_x x vss 10f
cw_gn1 gn1 vss 5f
cw_gn2 gn2 vss 5f
cw_gn3 gn3 vss 5f
cw_gn4 gn4 vss 5f
cw_gp1 gp1 vss 5f
cw_gp2 gp2 vss 5f
cw_gp3 gp3 vss 5f
cw_gp4 gp4 vss 5f
cw_out1 out1 vss 15f
cw_out2 out2 vss 15f
cw_out3 out3 vss 15f
cw_out4 out4 vss 15f
cw_phi_ip phi_ip vss 20f
cw_phi_qp phi_qp vss 20f
cw_phi_in phi_in vss 20f
cw_phi_qn phi_qn vss 20f
cw_bb_ip bb_ip vss 10f
cw_bb_in bb_in vss 10f
cw_bb_qp bb_qp vss 10f
cw_bb_qn bb_qn vss 10f
cw_vcm_mix vcm_mix vss 20f
.ends
