* Gates and P taps at the fast-settle release

* cells
.include ../cells/bias_gen.spice
.include ../cells/boost_switch.spice
.include ../cells/offset_ladder.spice
.include ../cells/ladder_amp.spice
.include ../cells/slice_bank.spice
.include ../cells/gate_settle.spice
.include ../cells/sampling_mixer.spice
.include include/codes_nominal.spice
.include include/board.spice

* supply and controls
* en rises at 5 ns, and fine_settle follows 85 ns later as the sequencer raises it. The run stops
* at the release, 207 ns after en.
vdda vdda 0 {vdd}
ven en_src 0 pwl(0 0 5n 0 5.2n {vdd})
ren en_src en 100
vfs fs_src 0 {vdd}
rfs fs_src fs 100
vfine fine 0 pwl(0 0 90n 0 90.2n {vdd})

* quiet 50 ohm source through the board
rsrc src 0 50
xboard src rf_in board

* mixer load with the LO stopped
vphi_ip phi_ip 0 0
vphi_qp phi_qp 0 0
vphi_in phi_in 0 0
vphi_qn phi_qn 0 0

* bias, ladders, slice bank and mixer
.include include/front.spice

.save v(tp1) v(tp2) v(tp3) v(tp4) v(vbp_ref) v(x) v(vdda)
+ v(gn1) v(gn2) v(gn3) v(gn4) v(gp1) v(gp2) v(gp3) v(gp4) v(tn1) v(tn2) v(tn3) v(tn4)

* The final state comes from an operating point of the same instance with fast_settle low, so a
* mismatch sample keeps its draw, and the slow loop's microseconds need not be simulated.
.control
set num_threads=1
echo "tap_step: fast settle from en to its release"
tran 0.1n 212n
meas tran p1_rel find v(tp1) at=212n > /dev/null
meas tran p2_rel find v(tp2) at=212n > /dev/null
meas tran p3_rel find v(tp3) at=212n > /dev/null
meas tran p4_rel find v(tp4) at=212n > /dev/null
meas tran ref_rel find v(vbp_ref) at=212n > /dev/null
meas tran x_rel find v(x) at=212n > /dev/null
meas tran vd find v(vdda) at=212n > /dev/null
* worst gate against its own tap, larger of each pair by (a+b+|a-b|)/2
let gate_error = abs(v(gn1)-v(tn1))
let next = abs(v(gn2)-v(tn2))
let gate_error = (gate_error+next+abs(gate_error-next))/2
let next = abs(v(gn3)-v(tn3))
let gate_error = (gate_error+next+abs(gate_error-next))/2
let next = abs(v(gn4)-v(tn4))
let gate_error = (gate_error+next+abs(gate_error-next))/2
let next = abs(v(gp1)-v(tp1))
let gate_error = (gate_error+next+abs(gate_error-next))/2
let next = abs(v(gp2)-v(tp2))
let gate_error = (gate_error+next+abs(gate_error-next))/2
let next = abs(v(gp3)-v(tp3))
let gate_error = (gate_error+next+abs(gate_error-next))/2
let next = abs(v(gp4)-v(tp4))
let gate_error = (gate_error+next+abs(gate_error-next))/2
meas tran gate_rel find gate_error at=212n > /dev/null
let gate_error_mv = 1000*gate_rel
echo "gate_error_mv = $&gate_error_mv"
set p1 = "$&p1_rel"
set p2 = "$&p2_rel"
set p3 = "$&p3_rel"
set p4 = "$&p4_rel"
set ref = "$&ref_rel"
set xr = "$&x_rel"
set vd = "$&vd"
echo "tap_step: final operating point with fast_settle low"
alter @ven[pwl] = [ 0 $vd 1e-6 $vd ]
alter vfs dc = 0
op
let step1 = abs(v(tp1)-$p1)
let step2 = abs(v(tp2)-$p2)
let step3 = abs(v(tp3)-$p3)
let step4 = abs(v(tp4)-$p4)
let worst = step1
if step2 > worst
  let worst = step2
end
if step3 > worst
  let worst = step3
end
if step4 > worst
  let worst = step4
end
let step_mv = 1000*worst
let ref_mv = 1000*(v(vbp_ref)-$ref)
let x_mv = 1000*(v(x)-$xr)
echo "tap_step: from the release to the final state vbp_ref moves $&ref_mv mV and x $&x_mv mV"
echo "p_tap_step_mv = $&step_mv"
.endc
.end
