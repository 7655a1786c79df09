Power-down current of the macro
.include ../top/swath_front.spice
.include ../top/rx_unit.spice
.include ../build/synth/wake_sequencer.spice
.include include/board.spice
.include include/codes_nominal.spice
.include include/sources.spice

* Quiet 50 ohm source on the RF port
rsource rf_src 0 50
xboard rf_src rf_in board

* Hold en low with the clock running
ven en_src 0 0
ren en_src en 1k

xdut rf_in clk_2lo en
+ code_n0 code_n1 code_n2 code_n3 code_n4 code_n5 code_n6 code_n7 code_n8 code_n9 code_n10 code_n11 code_n12 code_n13 code_n14
+ code_p0 code_p1 code_p2 code_p3 code_p4 code_p5 code_p6 code_p7 code_p8 code_p9 code_p10 code_p11 code_p12 code_p13 code_p14
+ out_ip out_in out_qp out_qn ready vdda vddd 0 swath_front
cready ready 0 20f

* KLU solves the whole unit about 1.6 times faster
.option klu
.tran 20p 60n
.meas tran idd_analog avg i(vdda) from=40n to=60n
.meas tran idd_lo avg i(vddd) from=40n to=60n
.meas tran idd_ua param='-(idd_analog+idd_lo)*1e6'

.control
save i(vdda) i(vddd)
run
quit
.endc
