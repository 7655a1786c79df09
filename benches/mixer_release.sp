* Baseband common modes at the fast-settle release
.include include/codes_nominal.spice
.param trelease=30n

* supplies and the 1.83 GHz clock through 50 ohm
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 0 40p 40p {0.5/1.83e9-40p} {1/1.83e9})
rclk clk_src clk_2lo 50

* Hold the analog blocks enabled from the operating point, and start the LO generator from its reset
* state. The LO runs for 18 ns before fast_settle falls, as in the unit's wake-up.
ven en_src 0 {vdd}
ren en_src en 100
vlo_on lo_on_src 0 pwl(0 0 2n 0 2.1n {vdd})
rlo_on lo_on_src en_lo 100
vlo_en lo_en_src 0 pwl(0 0 12n 0 12.1n {vdd})
rlo_en lo_en_src lo_en 100
vfs fs_src 0 pwl(0 {vdd} {trelease} {vdd} {trelease+0.1n} 0)
rfs fs_src fs 100
* the gate drive's fine part for the last 20 ns of fast settle, as in the wake-up
vfine fine_src 0 pwl(0 0 10n 0 10.1n {vdd})
rfine fine_src fine 100
rf_source rf_in 0 50

* bias, ladders, slice bank and mixer, wired as in the unit
.include include/front.spice

* transconductors with their baseband loads
* front.spice terminates ib_gmi and ib_gmq in diodes, so the transconductors take their own bias here.
ibias_i 0 ibias_i 10u
ibias_q 0 ibias_q 10u
xgm_i bb_ip bb_in out_ip out_in ibias_i en vdda 0 bb_gm
xgm_q bb_qp bb_qn out_qp out_qn ibias_q en vdda 0 bb_gm
rload_i out_ip out_in 2k
rload_q out_qp out_qn 2k
cload_ip out_ip 0 0.5p
cload_in out_in 0 0.5p
cload_qp out_qp 0 0.5p
cload_qn out_qn 0 0.5p

* LO generator
xlo clk_2lo en_lo lo_en phi_ip phi_qp phi_in phi_qn clk_seq vddd 0 lo_gen
cseq clk_seq 0 20f
cw_phi_ip phi_ip 0 20f
cw_phi_qp phi_qp 0 20f
cw_phi_in phi_in 0 20f
cw_phi_qn phi_qn 0 20f
cw_bb_ip bb_ip 0 10f
cw_bb_in bb_in 0 10f
cw_bb_qp bb_qp 0 10f
cw_bb_qn bb_qn 0 10f

.control
set num_threads=1
save bb_ip bb_in bb_qp bb_qn out_ip out_in out_qp out_qn
echo "mixer_release: transient, fast_settle falls at 30 ns"
tran 20p 240n
let bb_icm = (v(bb_ip) + v(bb_in))/2
let bb_qcm = (v(bb_qp) + v(bb_qn))/2
let out_icm = (v(out_ip) + v(out_in))/2
let out_qcm = (v(out_qp) + v(out_qn))/2
let release = 30.1e-9
let period = 1/915e6
let stop = 240e-9

* Take each final value and drift as the wake-up bench does, over the last 20 ns and the 20 ns from
* 110 ns after the release
echo "mixer_release: final values, drifts and band exits"
let drifts = vector(4)*0
let steps = vector(4)*0
let exits = vector(4)*0
let index = 0
foreach node bb_icm bb_qcm out_icm out_qcm
  meas tran final avg $node from=220n to=240n > /dev/null
  meas tran early avg $node from=140n to=160n > /dev/null
  meas tran before avg $node from=28n to=30n > /dev/null
  let drifts[index] = abs(final - early)
  let steps[index] = abs(before - final)

  * Step a one-period average from the release in 0.5 ns steps, and keep the last one outside 5 mV
  let start = release
  let last = release
  let k = 0
  while k < 380
    let end_window = start + period
    meas tran window avg $node from=$&start to=$&end_window > /dev/null
    if abs(window - final) > 5e-3
      let last = end_window
    end
    let start = start + 0.5e-9
    let k = k + 1
  end
  let exits[index] = last - release
  let index = index + 1
end

let bb_cm_step_mv = 1e3*max(steps[0], steps[1])
let bb_cm_exit_ns = 1e9*max(exits[0], exits[1])
let out_cm_exit_ns = 1e9*max(exits[2], exits[3])
let bb_cm_drift_mv = 1e3*max(drifts[0], drifts[1])
let out_cm_drift_mv = 1e3*max(drifts[2], drifts[3])
echo "bb_cm_step_mv = $&bb_cm_step_mv"
echo "bb_cm_exit_ns = $&bb_cm_exit_ns"
echo "out_cm_exit_ns = $&out_cm_exit_ns"
echo "bb_cm_drift_mv = $&bb_cm_drift_mv"
echo "out_cm_drift_mv = $&out_cm_drift_mv"
quit
.endc
.end
