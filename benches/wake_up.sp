Wake-up of the macro from the enable edge
.include ../top/swath_front.spice
.include ../top/rx_unit.spice
.include ../build/synth/wake_sequencer.spice
.include include/board.spice
.include include/codes_nominal.spice
.include include/sources.spice

* Quiet 50 ohm source on the RF port
rsource rf_src 0 50
xboard rf_src rf_in board

* Raise en at 10 ns with a 100 ps edge
ven en_src 0 pwl(0 0 10n 0 10.1n {vdd})
ren en_src en 100

xdut rf_in clk_2lo en
+ code_n0 code_n1 code_n2 code_n3 code_n4 code_n5 code_n6 code_n7 code_n8 code_n9 code_n10 code_n11 code_n12 code_n13 code_n14
+ code_p0 code_p1 code_p2 code_p3 code_p4 code_p5 code_p6 code_p7 code_p8 code_p9 code_p10 code_p11 code_p12 code_p13 code_p14
+ out_ip out_in out_qp out_qn ready vdda vddd 0 swath_front
cready ready 0 20f

* KLU solves the whole unit about 1.6 times faster
.option klu
.tran 20p 410n

.control
save v(en) v(ready)
+ v(xdut.xrx.gn1) v(xdut.xrx.gn2) v(xdut.xrx.gn3) v(xdut.xrx.gn4)
+ v(xdut.xrx.gp1) v(xdut.xrx.gp2) v(xdut.xrx.gp3) v(xdut.xrx.gp4)
+ v(xdut.xrx.vbn1) v(xdut.xrx.vbn2) v(xdut.xrx.vbn3) v(xdut.xrx.vbn4)
+ v(xdut.xrx.vbp1) v(xdut.xrx.vbp2) v(xdut.xrx.vbp3) v(xdut.xrx.vbp4)
+ v(xdut.xrx.bb_ip) v(xdut.xrx.bb_in) v(xdut.xrx.bb_qp) v(xdut.xrx.bb_qn)
+ v(out_ip) v(out_in) v(out_qp) v(out_qn)
+ v(xdut.xrx.phi_ip) v(xdut.xrx.phi_qp) v(xdut.xrx.phi_in) v(xdut.xrx.phi_qn)
run

* Name the nodes as the wake-up script reads them
let gate_n1 = v(xdut.xrx.gn1)
let gate_n2 = v(xdut.xrx.gn2)
let gate_n3 = v(xdut.xrx.gn3)
let gate_n4 = v(xdut.xrx.gn4)
let gate_p1 = v(xdut.xrx.gp1)
let gate_p2 = v(xdut.xrx.gp2)
let gate_p3 = v(xdut.xrx.gp3)
let gate_p4 = v(xdut.xrx.gp4)
let tap_n1 = v(xdut.xrx.vbn1)
let tap_n2 = v(xdut.xrx.vbn2)
let tap_n3 = v(xdut.xrx.vbn3)
let tap_n4 = v(xdut.xrx.vbn4)
let tap_p1 = v(xdut.xrx.vbp1)
let tap_p2 = v(xdut.xrx.vbp2)
let tap_p3 = v(xdut.xrx.vbp3)
let tap_p4 = v(xdut.xrx.vbp4)
let bb_icm = (v(xdut.xrx.bb_ip) + v(xdut.xrx.bb_in)) / 2
let bb_qcm = (v(xdut.xrx.bb_qp) + v(xdut.xrx.bb_qn)) / 2
let out_icm = (v(out_ip) + v(out_in)) / 2
let out_qcm = (v(out_qp) + v(out_qn)) / 2
let phi_ip = v(xdut.xrx.phi_ip)
let phi_qp = v(xdut.xrx.phi_qp)
let phi_in = v(xdut.xrx.phi_in)
let phi_qn = v(xdut.xrx.phi_qn)
let en = v(en)
let ready = v(ready)
write wake_up.raw en ready gate_n1 gate_n2 gate_n3 gate_n4 gate_p1 gate_p2 gate_p3 gate_p4 tap_n1 tap_n2 tap_n3 tap_n4 tap_p1 tap_p2 tap_p3 tap_p4 bb_icm bb_qcm out_icm out_qcm phi_ip phi_qp phi_in phi_qn
quit
.endc
