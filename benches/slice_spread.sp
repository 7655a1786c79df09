* Slice gain spread

* cells
.include ../cells/bias_gen.spice
.include ../cells/boost_switch.spice
.include ../cells/offset_ladder.spice
.include ../cells/ladder_amp.spice
.include ../cells/slice_bank.spice
.include ../cells/gate_settle.spice
.include ../cells/sampling_mixer.spice
.include include/codes_nominal.spice

* supply and controls
vdda vdda 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 100
vfs fs_src 0 0
rfs fs_src fs 100
vfine fine 0 0

* source
rsrc rf_in src 50
vsrc src 0 dc 0 ac 1

* mixer load with the I+ phase held on
vphi_ip phi_ip 0 {vdd}
vphi_qp phi_qp 0 0
vphi_in phi_in 0 0
vphi_qn phi_qn 0 0

* bias, ladders, slice bank and mixer
.include include/front.spice

.control
set num_threads=1
echo "slice_spread: ac at 915 MHz"
ac lin 1 915meg 915meg
let vx = v(x)
let g1 = db(v(out1)/vx)
let g2 = db(v(out2)/vx)
let g3 = db(v(out3)/vx)
let g4 = db(v(out4)/vx)
let gmean = db(mag(v(out1)+v(out2)+v(out3)+v(out4))/(4*mag(vx)))
echo "slice_spread: gains from x $&g1 $&g2 $&g3 $&g4 dB, mean output $&gmean dB"
let gmax = max(max(g1,g2),max(g3,g4))
let gmin = min(min(g1,g2),min(g3,g4))
let spread = gmax-gmin
echo "spread_db = $&spread"
.endc
.end
