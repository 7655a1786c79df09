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

* Final state for the operating point after the run. Each source takes over one sequencer output
* there, through a resistor that is open during the run and 1 ohm in the operating point, because
* the flops hold no defined state in an operating point.
vset_fs set_fs 0 0
rset_fs set_fs xdut.fast_settle 1e12
vset_fine set_fine 0 {vdd}
rset_fine set_fine xdut.fine_settle 1e12
vset_lo set_lo 0 {vdd}
rset_lo set_lo xdut.lo_en 1e12

* KLU solves the whole unit about 1.6 times faster
.option klu
.tran 20p 410n

.control
set num_threads=1
save v(en) v(ready) v(vdda) v(xdut.fast_settle) v(xdut.fine_settle) v(xdut.lo_en)
+ v(xdut.xrx.gn1) v(xdut.xrx.gn2) v(xdut.xrx.gn3) v(xdut.xrx.gn4)
+ v(xdut.xrx.gp1) v(xdut.xrx.gp2) v(xdut.xrx.gp3) v(xdut.xrx.gp4)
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
write wake_up.raw en ready gate_n1 gate_n2 gate_n3 gate_n4 gate_p1 gate_p2 gate_p3 gate_p4 bb_icm bb_qcm out_icm out_qcm phi_ip phi_qp phi_in phi_qn

* Settle the same unit with en high, fast_settle low, fine_settle and lo_en high and the clock
* stopped (its pulse source sits at 0 V in an operating point). The slow common-mode loop reaches
* this state only microseconds after the run.
meas tran supply find v(vdda) at=400n
set supply = "$&supply"
alter @ven[pwl] = [ 0 $supply 1 $supply ]
alter rset_fs = 1
alter rset_fine = 1
alter rset_lo = 1
op
let gate_n1 = v(xdut.xrx.gn1)
let gate_n2 = v(xdut.xrx.gn2)
let gate_n3 = v(xdut.xrx.gn3)
let gate_n4 = v(xdut.xrx.gn4)
let gate_p1 = v(xdut.xrx.gp1)
let gate_p2 = v(xdut.xrx.gp2)
let gate_p3 = v(xdut.xrx.gp3)
let gate_p4 = v(xdut.xrx.gp4)
let en = v(en)
let fast_settle = v(xdut.fast_settle)
let fine_settle = v(xdut.fine_settle)
let lo_en = v(xdut.lo_en)
write wake_up_op.raw en fast_settle fine_settle lo_en gate_n1 gate_n2 gate_n3 gate_n4 gate_p1 gate_p2 gate_p3 gate_p4
quit
.endc
