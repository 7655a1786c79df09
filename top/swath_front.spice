* swath-front macro
.subckt swath_front rf_in clk_2lo en
+ code_n0 code_n1 code_n2 code_n3 code_n4 code_n5 code_n6 code_n7 code_n8 code_n9 code_n10 code_n11 code_n12 code_n13 code_n14 
+ code_p0 code_p1 code_p2 code_p3 code_p4 code_p5 code_p6 code_p7 code_p8 code_p9 code_p10 code_p11 code_p12 code_p13 code_p14 
+ out_ip out_in out_qp out_qn ready vdda vddd vss

xrx rf_in clk_2lo en lo_en fast_settle fine_settle
+ code_n0 code_n1 code_n2 code_n3 code_n4 code_n5 code_n6 code_n7 code_n8 code_n9 code_n10 code_n11 code_n12 code_n13 code_n14 
+ code_p0 code_p1 code_p2 code_p3 code_p4 code_p5 code_p6 code_p7 code_p8 code_p9 code_p10 code_p11 code_p12 code_p13 code_p14 
+ out_ip out_in out_qp out_qn clk_seq vdda vddd vss rx_unit

* Wake-up sequencer, synthesised to the kit's cells
xseq clk_seq en fast_settle fast_settle_b fine_settle lo_en ready vddd vss wake_sequencer

cw_clk_seq clk_seq vss 10f
.ends
