* Noise figure of match and slice bank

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
vdda vdda 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 100
vfs fs_src 0 0
rfs fs_src fs 100
vfine fine 0 0

* source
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

* noiseless probe, mean of the four slice outputs
bmean mean 0 v=(v(out1)+v(out2)+v(out3)+v(out4))/4

.control
set num_threads=1
echo "noise: gain from the source to the mean output"
ac lin 1 915meg 915meg
let h2 = mag(v(mean))^2
let gx = db(v(x)/0.5)
let gmean = db(v(mean)/0.5)
echo "noise: match gain to x $&gx dB, to the mean output $&gmean dB"
echo "noise: .noise at 915 MHz, with each device's share written for the contributor script"
noise v(mean) vsrc lin 1 915meg 915meg 1
setplot noise1
write noise.raw all
* The noise factor is one plus the added noise over the source's own at 290 K. ngspice gives
* the source resistor the circuit's temperature, so its own share is taken out by name.
let src = 4*1.380649e-23*290*50*ac1.h2
let nf_db = 10*log10(1+(onoise_spectrum^2-onoise_rsrc^2)/src)
echo "nf_db = $&nf_db"
.endc
.end
