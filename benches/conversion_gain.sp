Conversion gain of the receive unit
.include ../top/rx_unit.spice
.include include/board.spice
.include include/codes_nominal.spice
.include include/sources.spice

* RF tone at 920 MHz, -40 dBm available from 50 ohm
vrf rf_emf 0 sin(0 6.3246m 920e6)
rsource rf_emf rf_src 50
xboard rf_src rf_in board

* Receive from the operating point
ven en_src 0 {vdd}
ren en_src en 1k
vlo lo_en_src 0 {vdd}
rlo lo_en_src lo_en 1k
vfs fast_settle_src 0 0
rfs fast_settle_src fast_settle 1k
vfine fine_settle_src 0 {vdd}
rfine fine_settle_src fine_settle 1k
cseq clk_seq 0 20f

xdut rf_in clk_2lo en lo_en fast_settle fine_settle
+ code_n0 code_n1 code_n2 code_n3 code_n4 code_n5 code_n6 code_n7 code_n8 code_n9 code_n10 code_n11 code_n12 code_n13 code_n14
+ code_p0 code_p1 code_p2 code_p3 code_p4 code_p5 code_p6 code_p7 code_p8 code_p9 code_p10 code_p11 code_p12 code_p13 code_p14
+ out_ip out_in out_qp out_qn clk_seq vdda vddd 0 rx_unit

* Start the divider in one state, since its operating point is balanced
.ic v(xdut.xlo.ip)={vdd} v(xdut.xlo.in)={vdd-0.5} v(xdut.xlo.qp)={vdd-0.5} v(xdut.xlo.qn)={vdd}

* KLU solves the whole unit about 1.6 times faster
.option klu
.tran 20p 300n
.meas tran idd_analog avg i(vdda) from=100n to=300n
.meas tran idd_lo avg i(vddd) from=100n to=300n
.meas tran power_mw param='-(idd_analog+idd_lo)*vdd*1e3'

.control
save v(out_ip) v(out_in) v(out_qp) v(out_qn) i(vdda) i(vddd)
run
write conversion_gain.raw v(out_ip) v(out_in) v(out_qp) v(out_qn)
quit
.endc
