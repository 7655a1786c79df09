* P tap step at the fast-settle release

* cells
.include ../cells/bias_gen.spice
.include ../cells/offset_ladder.spice
.include ../cells/ladder_amp.spice
.include ../cells/slice_bank.spice
.include ../cells/gate_settle.spice
.include ../cells/sampling_mixer.spice
.include include/codes_nominal.spice
.include include/board.spice

* supply and controls
vdda vdda 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 100
vfs fs_src 0 {vdd}
rfs fs_src fs 100
vfine fine 0 {vdd}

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

* Both operating points are taken from the same instance, so a mismatch sample keeps its draw.
.control
set num_threads=1
echo "tap_step: operating point with fast_settle high"
op
set high = $curplot
echo "tap_step: operating point with fast_settle low"
alter vfs dc = 0
op
let step1 = abs(v(tp1)-{$high}.v(tp1))
let step2 = abs(v(tp2)-{$high}.v(tp2))
let step3 = abs(v(tp3)-{$high}.v(tp3))
let step4 = abs(v(tp4)-{$high}.v(tp4))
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
let ref_mv = 1000*(v(vbp_ref)-{$high}.v(vbp_ref))
let x_mv = 1000*(v(x)-{$high}.v(x))
echo "tap_step: vbp_ref moves $&ref_mv mV and x $&x_mv mV"
echo "p_tap_step_mv = $&step_mv"
.endc
.end
