* Slice bank gain at 915 MHz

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

* supply and controls, receiving with fast settle released
vdda vdda 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 100
vfs fs_src 0 0
rfs fs_src fs 100
vfine fine 0 0

* 50 ohm source through the board match
vsrc src_v 0 dc 0 ac 1
rsrc src_v src 50
xboard src rf_in board

* mixer load with the I+ phase held on
vphi_ip phi_ip 0 {vdd}
vphi_qp phi_qp 0 0
vphi_in phi_in 0 0
vphi_qn phi_qn 0 0

* bias, ladders, slice bank and mixer
.include include/front.spice

.control
set num_threads=1
echo "bank_gain: ac at 915 MHz"
ac lin 1 915meg 915meg

* The source's available voltage is half of its 1 V open-circuit voltage
let mean = (v(out1) + v(out2) + v(out3) + v(out4)) / 4
let gain_x = db(v(x) / 0.5)
let gain_db = db(mean / 0.5)
let gain1 = db(v(out1) / 0.5)
let gain2 = db(v(out2) / 0.5)
let gain3 = db(v(out3) / 0.5)
let gain4 = db(v(out4) / 0.5)
echo "bank_gain: match gain to x $&gain_x dB, slices $&gain1 $&gain2 $&gain3 $&gain4 dB"
echo "gain_db = $&gain_db"
.endc
.end
