* Gate fast settle from power-down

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
* en rises at 5 ns, fine_settle follows 85 ns later and fast_settle falls 207 ns after en, as the
* sequencer raises and releases them.
vdda vdda 0 {vdd}
ven en_src 0 pwl(0 0 5n 0 5.2n {vdd})
ren en_src en 100
vfs fs_src 0 pwl(0 {vdd} 212n {vdd} 212.2n 0)
rfs fs_src fs 100
vfine fine 0 pwl(0 0 90n 0 90.2n {vdd})

* source
rsrc rf_in src 50
vsrc src 0 0

* mixer load with the LO stopped
vphi_ip phi_ip 0 0
vphi_qp phi_qp 0 0
vphi_in phi_in 0 0
vphi_qn phi_qn 0 0

* bias, ladders, slice bank and mixer
.include include/front.spice

.save v(gn1) v(gp1) v(tn1) v(tp1) v(gn2) v(gp2) v(tn2) v(tp2) v(gn3) v(gp3) v(tn3) v(tp3) v(gn4) v(gp4) v(tn4) v(tp4)

.control
set num_threads=1
echo "fast_settle: en at 5 ns, fast_settle released at 212 ns, 300 ns run"
tran 0.1n 300n

* worst gate against its own tap at the same time
let en1 = abs(v(gn1)-v(tn1))
let ep1 = abs(v(gp1)-v(tp1))
let en2 = abs(v(gn2)-v(tn2))
let ep2 = abs(v(gp2)-v(tp2))
let en3 = abs(v(gn3)-v(tn3))
let ep3 = abs(v(gp3)-v(tp3))
let en4 = abs(v(gn4)-v(tn4))
let ep4 = abs(v(gp4)-v(tp4))
let m1 = (en1+en2+abs(en1-en2))/2
let m2 = (en3+en4+abs(en3-en4))/2
let m3 = (ep1+ep2+abs(ep1-ep2))/2
let m4 = (ep3+ep4+abs(ep3-ep4))/2
let errn = (m1+m2+abs(m1-m2))/2
let errp = (m3+m4+abs(m3-m4))/2
let err = (errn+errp+abs(errn-errp))/2
meas tran err_end find err at=105n > /dev/null
meas tran errn_end find errn at=105n > /dev/null
meas tran errp_end find errp at=105n > /dev/null
let fs_err_mv = 1000*err_end
let err_n_mv = 1000*errn_end
let err_p_mv = 1000*errp_end
echo "fast_settle: worst nMOS gate $&err_n_mv mV, worst pMOS gate $&err_p_mv mV from its tap 100 ns after en"
echo "fs_err_mv = $&fs_err_mv"

* worst gate against its own tap at the end of the run
let last = length(time)-1
let fn1 = abs(v(gn1)-v(tn1)[last])
let fn2 = abs(v(gn2)-v(tn2)[last])
let fn3 = abs(v(gn3)-v(tn3)[last])
let fn4 = abs(v(gn4)-v(tn4)[last])
let fp1 = abs(v(gp1)-v(tp1)[last])
let fp2 = abs(v(gp2)-v(tp2)[last])
let fp3 = abs(v(gp3)-v(tp3)[last])
let fp4 = abs(v(gp4)-v(tp4)[last])
let f1 = (fn1+fn2+abs(fn1-fn2))/2
let f2 = (fn3+fn4+abs(fn3-fn4))/2
let f3 = (fp1+fp2+abs(fp1-fp2))/2
let f4 = (fp3+fp4+abs(fp3-fp4))/2
let f5 = (f1+f2+abs(f1-f2))/2
let f6 = (f3+f4+abs(f3-f4))/2
let final_err = (f5+f6+abs(f5-f6))/2

* The settling time is printed only when every gate has stayed inside 5 mV of its final tap over
* the last 50 ns, so that a gate still drifting at the end gives no figure.
meas tran drift max final_err from=250n to=300n > /dev/null
if drift < 5m
  meas tran t_in when final_err=5m fall=last from=5.2n > /dev/null
  let fs_settle_ns = 1e9*(t_in-5n)
  echo "fs_settle_ns = $&fs_settle_ns"
else
  echo "fast_settle: a gate is still outside 5 mV of its final tap after 250 ns, fs_settle_ns not printed"
end
.endc
.end
