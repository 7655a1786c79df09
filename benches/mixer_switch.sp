* Mixer switch overdrive
.param tquiet=40n
.param tlo={1/915e6}
.param tedge=40p
.param tflat={tlo/4-2*tedge}

* Largest slice output amplitude for a -20 dBm input, from the unit's conversion-gain deck run at
* -20 dBm at each corner (half the peak-to-peak over 100 to 300 ns, rounded up to 10 mV)
.param amp_tt=280m amp_ss_cold=320m amp_ss_hot=330m amp_ff_hot=240m

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
ven en 0 {vdd}
* Fast-settle is raised a second time once the signal is on, so the precharge
* switches are also seen at the -20 dBm peak.
vfast fast_src 0 pwl(0 {vdd} 20n {vdd} 20.2n 0 44n 0 44.2n {vdd} 60n {vdd} 60.2n 0)
rfast fast_src fast_settle 200

* bias generator, for vcm_mix and the transconductor bias
vx x_src 0 {vdd/2}
rx x_src x_sense 40k
xbias en en_b fs_bias fine x_sense vbn_ref vbp_ref vmid vcm_mix ib_ladn ib_ladp ib_ampn ib_ampp ib_gmi ib_gmq ib_settle vdda 0 bias_gen
vfs_bias fs_bias 0 0
vfine fine 0 0
xsettle_bias ib_settle ib_settle 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ stand-in for the gate drive's bias diode
xladn ib_ladn ib_ladn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xladp ib_ladp ib_ladp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xampn ib_ampn ib_ampn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xampp ib_ampp ib_ampp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Drive the slice outputs, quiet for the first 40 ns, then at their -20 dBm amplitude at 920 MHz.
* The 50 ohm source is stiffer than a slice, so the mixer sees at least the amplitude that the
* slices deliver.
bslice src 0 v = vdd/2 + (time > tquiet ? 1 : 0)*(vdd > 1.9 ? amp_ff_hot : (vdd < 1.7 ? (temper < 0 ? amp_ss_cold : amp_ss_hot) : amp_tt))*sin(2*pi*920e6*(time - tquiet))
rs1 src in1 50
rs2 src in2 50
rs3 src in3 50
rs4 src in4 50

* LO phases in the order I+, Q+, I-, Q-
vphi_ip lo_ip 0 pulse(0 {vdd} 0 {tedge} {tedge} {tflat} {tlo})
vphi_qp lo_qp 0 pulse(0 {vdd} {tlo/4} {tedge} {tedge} {tflat} {tlo})
vphi_in lo_in 0 pulse(0 {vdd} {tlo/2} {tedge} {tedge} {tflat} {tlo})
vphi_qn lo_qn 0 pulse(0 {vdd} {3*tlo/4} {tedge} {tedge} {tflat} {tlo})
rphi_ip lo_ip phi_ip 30
rphi_qp lo_qp phi_qp 30
rphi_in lo_in phi_in 30
rphi_qn lo_qn phi_qn 30

* mixer with its transconductor loads
xmix in1 in2 in3 in4 vcm_mix phi_ip phi_qp phi_in phi_qn fast_settle bb_ip bb_in bb_qp bb_qn 0 sampling_mixer
xgm_i bb_ip bb_in out_ip out_in ib_gmi en vdda 0 bb_gm
xgm_q bb_qp bb_qn out_qp out_qn ib_gmq en vdda 0 bb_gm
rload_i out_ip out_in 2k
rload_q out_qp out_qn 2k
cout_ip out_ip 0 0.5p
cout_in out_in 0 0.5p
cout_qp out_qp 0 0.5p
cout_qn out_qn 0 0.5p

.include ../cells/bias_gen.spice
.include ../cells/boost_switch.spice
.include ../cells/sampling_mixer.spice
.include ../cells/bb_gm.spice

.control
set num_threads=1
save bb_in bb_ip bb_qn bb_qp fast_settle phi_in phi_ip phi_qn phi_qp vcm_mix xmix.m1 xmix.xrow1.s_in xmix.xrow1.s_ip xmix.xrow1.s_qn xmix.xrow1.s_qp xmix.m2 xmix.xrow2.s_in xmix.xrow2.s_ip xmix.xrow2.s_qn xmix.xrow2.s_qp xmix.m3 xmix.xrow3.s_in xmix.xrow3.s_ip xmix.xrow3.s_qn xmix.xrow3.s_qp xmix.m4 xmix.xrow4.s_in xmix.xrow4.s_ip xmix.xrow4.s_qn xmix.xrow4.s_qp vddd i(vphi_ip)
save xmix.xrow1.pre_ip xmix.xrow1.pre_qp xmix.xrow1.pre_in xmix.xrow1.pre_qn xmix.xrow2.pre_ip xmix.xrow2.pre_qp xmix.xrow2.pre_in xmix.xrow2.pre_qn xmix.xrow3.pre_ip xmix.xrow3.pre_qp xmix.xrow3.pre_in xmix.xrow3.pre_qn xmix.xrow4.pre_ip xmix.xrow4.pre_qp xmix.xrow4.pre_in xmix.xrow4.pre_qn xmix.pre_ip xmix.pre_in xmix.pre_qp xmix.pre_qn
save @m.xmix.xrow1.xs_ip.msky130_fd_pr__nfet_01v8[vth] @m.xmix.xrow1.xs_qp.msky130_fd_pr__nfet_01v8[vth] @m.xmix.xrow1.xs_in.msky130_fd_pr__nfet_01v8[vth] @m.xmix.xrow1.xs_qn.msky130_fd_pr__nfet_01v8[vth]
save @m.xmix.xrow2.xs_ip.msky130_fd_pr__nfet_01v8[vth] @m.xmix.xrow2.xs_qp.msky130_fd_pr__nfet_01v8[vth] @m.xmix.xrow2.xs_in.msky130_fd_pr__nfet_01v8[vth] @m.xmix.xrow2.xs_qn.msky130_fd_pr__nfet_01v8[vth]
save @m.xmix.xrow3.xs_ip.msky130_fd_pr__nfet_01v8[vth] @m.xmix.xrow3.xs_qp.msky130_fd_pr__nfet_01v8[vth] @m.xmix.xrow3.xs_in.msky130_fd_pr__nfet_01v8[vth] @m.xmix.xrow3.xs_qn.msky130_fd_pr__nfet_01v8[vth]
save @m.xmix.xrow4.xs_ip.msky130_fd_pr__nfet_01v8[vth] @m.xmix.xrow4.xs_qp.msky130_fd_pr__nfet_01v8[vth] @m.xmix.xrow4.xs_in.msky130_fd_pr__nfet_01v8[vth] @m.xmix.xrow4.xs_qn.msky130_fd_pr__nfet_01v8[vth]
save @m.xmix.xrow1.xr_ip.msky130_fd_pr__nfet_01v8[vth] @m.xmix.xrow1.xr_qp.msky130_fd_pr__nfet_01v8[vth] @m.xmix.xrow1.xr_in.msky130_fd_pr__nfet_01v8[vth] @m.xmix.xrow1.xr_qn.msky130_fd_pr__nfet_01v8[vth]
save @m.xmix.xrow2.xr_ip.msky130_fd_pr__nfet_01v8[vth] @m.xmix.xrow2.xr_qp.msky130_fd_pr__nfet_01v8[vth] @m.xmix.xrow2.xr_in.msky130_fd_pr__nfet_01v8[vth] @m.xmix.xrow2.xr_qn.msky130_fd_pr__nfet_01v8[vth]
save @m.xmix.xrow3.xr_ip.msky130_fd_pr__nfet_01v8[vth] @m.xmix.xrow3.xr_qp.msky130_fd_pr__nfet_01v8[vth] @m.xmix.xrow3.xr_in.msky130_fd_pr__nfet_01v8[vth] @m.xmix.xrow3.xr_qn.msky130_fd_pr__nfet_01v8[vth]
save @m.xmix.xrow4.xr_ip.msky130_fd_pr__nfet_01v8[vth] @m.xmix.xrow4.xr_qp.msky130_fd_pr__nfet_01v8[vth] @m.xmix.xrow4.xr_in.msky130_fd_pr__nfet_01v8[vth] @m.xmix.xrow4.xr_qn.msky130_fd_pr__nfet_01v8[vth]
save @m.xmix.xrow1.xpre_ip.msky130_fd_pr__nfet_01v8[vth] @m.xmix.xrow1.xpre_qp.msky130_fd_pr__nfet_01v8[vth] @m.xmix.xrow1.xpre_in.msky130_fd_pr__nfet_01v8[vth] @m.xmix.xrow1.xpre_qn.msky130_fd_pr__nfet_01v8[vth]
save @m.xmix.xrow1.xpre_m.msky130_fd_pr__nfet_01v8[vth] @m.xmix.xrow2.xpre_ip.msky130_fd_pr__nfet_01v8[vth] @m.xmix.xrow2.xpre_qp.msky130_fd_pr__nfet_01v8[vth] @m.xmix.xrow2.xpre_in.msky130_fd_pr__nfet_01v8[vth]
save @m.xmix.xrow2.xpre_qn.msky130_fd_pr__nfet_01v8[vth] @m.xmix.xrow2.xpre_m.msky130_fd_pr__nfet_01v8[vth] @m.xmix.xrow3.xpre_ip.msky130_fd_pr__nfet_01v8[vth] @m.xmix.xrow3.xpre_qp.msky130_fd_pr__nfet_01v8[vth]
save @m.xmix.xrow3.xpre_in.msky130_fd_pr__nfet_01v8[vth] @m.xmix.xrow3.xpre_qn.msky130_fd_pr__nfet_01v8[vth] @m.xmix.xrow3.xpre_m.msky130_fd_pr__nfet_01v8[vth] @m.xmix.xrow4.xpre_ip.msky130_fd_pr__nfet_01v8[vth]
save @m.xmix.xrow4.xpre_qp.msky130_fd_pr__nfet_01v8[vth] @m.xmix.xrow4.xpre_in.msky130_fd_pr__nfet_01v8[vth] @m.xmix.xrow4.xpre_qn.msky130_fd_pr__nfet_01v8[vth] @m.xmix.xrow4.xpre_m.msky130_fd_pr__nfet_01v8[vth]
save @m.xmix.xpre_ip.msky130_fd_pr__nfet_01v8[vth] @m.xmix.xpre_qp.msky130_fd_pr__nfet_01v8[vth] @m.xmix.xpre_in.msky130_fd_pr__nfet_01v8[vth] @m.xmix.xpre_qn.msky130_fd_pr__nfet_01v8[vth]

echo "mixer_switch: transient, 40 ns at rest then the -20 dBm level"
tran 5p 260n 0 10p

* measure the phase line charge on one rising edge at rest
let t0 = 23/915e6
let t1 = t0 + 0.2e-9
meas tran phase_charge integ i(vphi_ip) from=$&t0 to=$&t1
let gate_load_ff = -1e15*phase_charge/mean(v(vddd))

* Overdrive is taken against the higher channel terminal and only while the
* gate is above 98 % of vddd, so edges and the off state are left out. Rest
* is the first 40 ns, and the -20 dBm peak is searched from 44 ns on.
echo "mixer_switch: overdrive of every switch"
* sampling switches
let ov = v(phi_ip) - 0.5*(v(xmix.m1) + v(xmix.xrow1.s_ip) + abs(v(xmix.m1) - v(xmix.xrow1.s_ip))) - @m.xmix.xrow1.xs_ip.msky130_fd_pr__nfet_01v8[vth] + 10*(1 - (v(phi_ip) gt 0.98*v(vddd)))
let rest_sampling = vecmin(ov + 10*(time gt 40e-9))
let peak_sampling = vecmin(ov + 10*(time lt 44e-9))
let ov = v(phi_qp) - 0.5*(v(xmix.m1) + v(xmix.xrow1.s_qp) + abs(v(xmix.m1) - v(xmix.xrow1.s_qp))) - @m.xmix.xrow1.xs_qp.msky130_fd_pr__nfet_01v8[vth] + 10*(1 - (v(phi_qp) gt 0.98*v(vddd)))
let rest_sampling = min(rest_sampling, vecmin(ov + 10*(time gt 40e-9)))
let peak_sampling = min(peak_sampling, vecmin(ov + 10*(time lt 44e-9)))
let ov = v(phi_in) - 0.5*(v(xmix.m1) + v(xmix.xrow1.s_in) + abs(v(xmix.m1) - v(xmix.xrow1.s_in))) - @m.xmix.xrow1.xs_in.msky130_fd_pr__nfet_01v8[vth] + 10*(1 - (v(phi_in) gt 0.98*v(vddd)))
let rest_sampling = min(rest_sampling, vecmin(ov + 10*(time gt 40e-9)))
let peak_sampling = min(peak_sampling, vecmin(ov + 10*(time lt 44e-9)))
let ov = v(phi_qn) - 0.5*(v(xmix.m1) + v(xmix.xrow1.s_qn) + abs(v(xmix.m1) - v(xmix.xrow1.s_qn))) - @m.xmix.xrow1.xs_qn.msky130_fd_pr__nfet_01v8[vth] + 10*(1 - (v(phi_qn) gt 0.98*v(vddd)))
let rest_sampling = min(rest_sampling, vecmin(ov + 10*(time gt 40e-9)))
let peak_sampling = min(peak_sampling, vecmin(ov + 10*(time lt 44e-9)))
let ov = v(phi_ip) - 0.5*(v(xmix.m2) + v(xmix.xrow2.s_ip) + abs(v(xmix.m2) - v(xmix.xrow2.s_ip))) - @m.xmix.xrow2.xs_ip.msky130_fd_pr__nfet_01v8[vth] + 10*(1 - (v(phi_ip) gt 0.98*v(vddd)))
let rest_sampling = min(rest_sampling, vecmin(ov + 10*(time gt 40e-9)))
let peak_sampling = min(peak_sampling, vecmin(ov + 10*(time lt 44e-9)))
let ov = v(phi_qp) - 0.5*(v(xmix.m2) + v(xmix.xrow2.s_qp) + abs(v(xmix.m2) - v(xmix.xrow2.s_qp))) - @m.xmix.xrow2.xs_qp.msky130_fd_pr__nfet_01v8[vth] + 10*(1 - (v(phi_qp) gt 0.98*v(vddd)))
let rest_sampling = min(rest_sampling, vecmin(ov + 10*(time gt 40e-9)))
let peak_sampling = min(peak_sampling, vecmin(ov + 10*(time lt 44e-9)))
let ov = v(phi_in) - 0.5*(v(xmix.m2) + v(xmix.xrow2.s_in) + abs(v(xmix.m2) - v(xmix.xrow2.s_in))) - @m.xmix.xrow2.xs_in.msky130_fd_pr__nfet_01v8[vth] + 10*(1 - (v(phi_in) gt 0.98*v(vddd)))
let rest_sampling = min(rest_sampling, vecmin(ov + 10*(time gt 40e-9)))
let peak_sampling = min(peak_sampling, vecmin(ov + 10*(time lt 44e-9)))
let ov = v(phi_qn) - 0.5*(v(xmix.m2) + v(xmix.xrow2.s_qn) + abs(v(xmix.m2) - v(xmix.xrow2.s_qn))) - @m.xmix.xrow2.xs_qn.msky130_fd_pr__nfet_01v8[vth] + 10*(1 - (v(phi_qn) gt 0.98*v(vddd)))
let rest_sampling = min(rest_sampling, vecmin(ov + 10*(time gt 40e-9)))
let peak_sampling = min(peak_sampling, vecmin(ov + 10*(time lt 44e-9)))
let ov = v(phi_ip) - 0.5*(v(xmix.m3) + v(xmix.xrow3.s_ip) + abs(v(xmix.m3) - v(xmix.xrow3.s_ip))) - @m.xmix.xrow3.xs_ip.msky130_fd_pr__nfet_01v8[vth] + 10*(1 - (v(phi_ip) gt 0.98*v(vddd)))
let rest_sampling = min(rest_sampling, vecmin(ov + 10*(time gt 40e-9)))
let peak_sampling = min(peak_sampling, vecmin(ov + 10*(time lt 44e-9)))
let ov = v(phi_qp) - 0.5*(v(xmix.m3) + v(xmix.xrow3.s_qp) + abs(v(xmix.m3) - v(xmix.xrow3.s_qp))) - @m.xmix.xrow3.xs_qp.msky130_fd_pr__nfet_01v8[vth] + 10*(1 - (v(phi_qp) gt 0.98*v(vddd)))
let rest_sampling = min(rest_sampling, vecmin(ov + 10*(time gt 40e-9)))
let peak_sampling = min(peak_sampling, vecmin(ov + 10*(time lt 44e-9)))
let ov = v(phi_in) - 0.5*(v(xmix.m3) + v(xmix.xrow3.s_in) + abs(v(xmix.m3) - v(xmix.xrow3.s_in))) - @m.xmix.xrow3.xs_in.msky130_fd_pr__nfet_01v8[vth] + 10*(1 - (v(phi_in) gt 0.98*v(vddd)))
let rest_sampling = min(rest_sampling, vecmin(ov + 10*(time gt 40e-9)))
let peak_sampling = min(peak_sampling, vecmin(ov + 10*(time lt 44e-9)))
let ov = v(phi_qn) - 0.5*(v(xmix.m3) + v(xmix.xrow3.s_qn) + abs(v(xmix.m3) - v(xmix.xrow3.s_qn))) - @m.xmix.xrow3.xs_qn.msky130_fd_pr__nfet_01v8[vth] + 10*(1 - (v(phi_qn) gt 0.98*v(vddd)))
let rest_sampling = min(rest_sampling, vecmin(ov + 10*(time gt 40e-9)))
let peak_sampling = min(peak_sampling, vecmin(ov + 10*(time lt 44e-9)))
let ov = v(phi_ip) - 0.5*(v(xmix.m4) + v(xmix.xrow4.s_ip) + abs(v(xmix.m4) - v(xmix.xrow4.s_ip))) - @m.xmix.xrow4.xs_ip.msky130_fd_pr__nfet_01v8[vth] + 10*(1 - (v(phi_ip) gt 0.98*v(vddd)))
let rest_sampling = min(rest_sampling, vecmin(ov + 10*(time gt 40e-9)))
let peak_sampling = min(peak_sampling, vecmin(ov + 10*(time lt 44e-9)))
let ov = v(phi_qp) - 0.5*(v(xmix.m4) + v(xmix.xrow4.s_qp) + abs(v(xmix.m4) - v(xmix.xrow4.s_qp))) - @m.xmix.xrow4.xs_qp.msky130_fd_pr__nfet_01v8[vth] + 10*(1 - (v(phi_qp) gt 0.98*v(vddd)))
let rest_sampling = min(rest_sampling, vecmin(ov + 10*(time gt 40e-9)))
let peak_sampling = min(peak_sampling, vecmin(ov + 10*(time lt 44e-9)))
let ov = v(phi_in) - 0.5*(v(xmix.m4) + v(xmix.xrow4.s_in) + abs(v(xmix.m4) - v(xmix.xrow4.s_in))) - @m.xmix.xrow4.xs_in.msky130_fd_pr__nfet_01v8[vth] + 10*(1 - (v(phi_in) gt 0.98*v(vddd)))
let rest_sampling = min(rest_sampling, vecmin(ov + 10*(time gt 40e-9)))
let peak_sampling = min(peak_sampling, vecmin(ov + 10*(time lt 44e-9)))
let ov = v(phi_qn) - 0.5*(v(xmix.m4) + v(xmix.xrow4.s_qn) + abs(v(xmix.m4) - v(xmix.xrow4.s_qn))) - @m.xmix.xrow4.xs_qn.msky130_fd_pr__nfet_01v8[vth] + 10*(1 - (v(phi_qn) gt 0.98*v(vddd)))
let rest_sampling = min(rest_sampling, vecmin(ov + 10*(time gt 40e-9)))
let peak_sampling = min(peak_sampling, vecmin(ov + 10*(time lt 44e-9)))

* recombination switches
let ov = v(phi_in) - 0.5*(v(xmix.xrow1.s_ip) + v(bb_ip) + abs(v(xmix.xrow1.s_ip) - v(bb_ip))) - @m.xmix.xrow1.xr_ip.msky130_fd_pr__nfet_01v8[vth] + 10*(1 - (v(phi_in) gt 0.98*v(vddd)))
let rest_recombination = vecmin(ov + 10*(time gt 40e-9))
let peak_recombination = vecmin(ov + 10*(time lt 44e-9))
let ov = v(phi_qn) - 0.5*(v(xmix.xrow1.s_qp) + v(bb_qp) + abs(v(xmix.xrow1.s_qp) - v(bb_qp))) - @m.xmix.xrow1.xr_qp.msky130_fd_pr__nfet_01v8[vth] + 10*(1 - (v(phi_qn) gt 0.98*v(vddd)))
let rest_recombination = min(rest_recombination, vecmin(ov + 10*(time gt 40e-9)))
let peak_recombination = min(peak_recombination, vecmin(ov + 10*(time lt 44e-9)))
let ov = v(phi_ip) - 0.5*(v(xmix.xrow1.s_in) + v(bb_in) + abs(v(xmix.xrow1.s_in) - v(bb_in))) - @m.xmix.xrow1.xr_in.msky130_fd_pr__nfet_01v8[vth] + 10*(1 - (v(phi_ip) gt 0.98*v(vddd)))
let rest_recombination = min(rest_recombination, vecmin(ov + 10*(time gt 40e-9)))
let peak_recombination = min(peak_recombination, vecmin(ov + 10*(time lt 44e-9)))
let ov = v(phi_qp) - 0.5*(v(xmix.xrow1.s_qn) + v(bb_qn) + abs(v(xmix.xrow1.s_qn) - v(bb_qn))) - @m.xmix.xrow1.xr_qn.msky130_fd_pr__nfet_01v8[vth] + 10*(1 - (v(phi_qp) gt 0.98*v(vddd)))
let rest_recombination = min(rest_recombination, vecmin(ov + 10*(time gt 40e-9)))
let peak_recombination = min(peak_recombination, vecmin(ov + 10*(time lt 44e-9)))
let ov = v(phi_in) - 0.5*(v(xmix.xrow2.s_ip) + v(bb_ip) + abs(v(xmix.xrow2.s_ip) - v(bb_ip))) - @m.xmix.xrow2.xr_ip.msky130_fd_pr__nfet_01v8[vth] + 10*(1 - (v(phi_in) gt 0.98*v(vddd)))
let rest_recombination = min(rest_recombination, vecmin(ov + 10*(time gt 40e-9)))
let peak_recombination = min(peak_recombination, vecmin(ov + 10*(time lt 44e-9)))
let ov = v(phi_qn) - 0.5*(v(xmix.xrow2.s_qp) + v(bb_qp) + abs(v(xmix.xrow2.s_qp) - v(bb_qp))) - @m.xmix.xrow2.xr_qp.msky130_fd_pr__nfet_01v8[vth] + 10*(1 - (v(phi_qn) gt 0.98*v(vddd)))
let rest_recombination = min(rest_recombination, vecmin(ov + 10*(time gt 40e-9)))
let peak_recombination = min(peak_recombination, vecmin(ov + 10*(time lt 44e-9)))
let ov = v(phi_ip) - 0.5*(v(xmix.xrow2.s_in) + v(bb_in) + abs(v(xmix.xrow2.s_in) - v(bb_in))) - @m.xmix.xrow2.xr_in.msky130_fd_pr__nfet_01v8[vth] + 10*(1 - (v(phi_ip) gt 0.98*v(vddd)))
let rest_recombination = min(rest_recombination, vecmin(ov + 10*(time gt 40e-9)))
let peak_recombination = min(peak_recombination, vecmin(ov + 10*(time lt 44e-9)))
let ov = v(phi_qp) - 0.5*(v(xmix.xrow2.s_qn) + v(bb_qn) + abs(v(xmix.xrow2.s_qn) - v(bb_qn))) - @m.xmix.xrow2.xr_qn.msky130_fd_pr__nfet_01v8[vth] + 10*(1 - (v(phi_qp) gt 0.98*v(vddd)))
let rest_recombination = min(rest_recombination, vecmin(ov + 10*(time gt 40e-9)))
let peak_recombination = min(peak_recombination, vecmin(ov + 10*(time lt 44e-9)))
let ov = v(phi_in) - 0.5*(v(xmix.xrow3.s_ip) + v(bb_ip) + abs(v(xmix.xrow3.s_ip) - v(bb_ip))) - @m.xmix.xrow3.xr_ip.msky130_fd_pr__nfet_01v8[vth] + 10*(1 - (v(phi_in) gt 0.98*v(vddd)))
let rest_recombination = min(rest_recombination, vecmin(ov + 10*(time gt 40e-9)))
let peak_recombination = min(peak_recombination, vecmin(ov + 10*(time lt 44e-9)))
let ov = v(phi_qn) - 0.5*(v(xmix.xrow3.s_qp) + v(bb_qp) + abs(v(xmix.xrow3.s_qp) - v(bb_qp))) - @m.xmix.xrow3.xr_qp.msky130_fd_pr__nfet_01v8[vth] + 10*(1 - (v(phi_qn) gt 0.98*v(vddd)))
let rest_recombination = min(rest_recombination, vecmin(ov + 10*(time gt 40e-9)))
let peak_recombination = min(peak_recombination, vecmin(ov + 10*(time lt 44e-9)))
let ov = v(phi_ip) - 0.5*(v(xmix.xrow3.s_in) + v(bb_in) + abs(v(xmix.xrow3.s_in) - v(bb_in))) - @m.xmix.xrow3.xr_in.msky130_fd_pr__nfet_01v8[vth] + 10*(1 - (v(phi_ip) gt 0.98*v(vddd)))
let rest_recombination = min(rest_recombination, vecmin(ov + 10*(time gt 40e-9)))
let peak_recombination = min(peak_recombination, vecmin(ov + 10*(time lt 44e-9)))
let ov = v(phi_qp) - 0.5*(v(xmix.xrow3.s_qn) + v(bb_qn) + abs(v(xmix.xrow3.s_qn) - v(bb_qn))) - @m.xmix.xrow3.xr_qn.msky130_fd_pr__nfet_01v8[vth] + 10*(1 - (v(phi_qp) gt 0.98*v(vddd)))
let rest_recombination = min(rest_recombination, vecmin(ov + 10*(time gt 40e-9)))
let peak_recombination = min(peak_recombination, vecmin(ov + 10*(time lt 44e-9)))
let ov = v(phi_in) - 0.5*(v(xmix.xrow4.s_ip) + v(bb_ip) + abs(v(xmix.xrow4.s_ip) - v(bb_ip))) - @m.xmix.xrow4.xr_ip.msky130_fd_pr__nfet_01v8[vth] + 10*(1 - (v(phi_in) gt 0.98*v(vddd)))
let rest_recombination = min(rest_recombination, vecmin(ov + 10*(time gt 40e-9)))
let peak_recombination = min(peak_recombination, vecmin(ov + 10*(time lt 44e-9)))
let ov = v(phi_qn) - 0.5*(v(xmix.xrow4.s_qp) + v(bb_qp) + abs(v(xmix.xrow4.s_qp) - v(bb_qp))) - @m.xmix.xrow4.xr_qp.msky130_fd_pr__nfet_01v8[vth] + 10*(1 - (v(phi_qn) gt 0.98*v(vddd)))
let rest_recombination = min(rest_recombination, vecmin(ov + 10*(time gt 40e-9)))
let peak_recombination = min(peak_recombination, vecmin(ov + 10*(time lt 44e-9)))
let ov = v(phi_ip) - 0.5*(v(xmix.xrow4.s_in) + v(bb_in) + abs(v(xmix.xrow4.s_in) - v(bb_in))) - @m.xmix.xrow4.xr_in.msky130_fd_pr__nfet_01v8[vth] + 10*(1 - (v(phi_ip) gt 0.98*v(vddd)))
let rest_recombination = min(rest_recombination, vecmin(ov + 10*(time gt 40e-9)))
let peak_recombination = min(peak_recombination, vecmin(ov + 10*(time lt 44e-9)))
let ov = v(phi_qp) - 0.5*(v(xmix.xrow4.s_qn) + v(bb_qn) + abs(v(xmix.xrow4.s_qn) - v(bb_qn))) - @m.xmix.xrow4.xr_qn.msky130_fd_pr__nfet_01v8[vth] + 10*(1 - (v(phi_qp) gt 0.98*v(vddd)))
let rest_recombination = min(rest_recombination, vecmin(ov + 10*(time gt 40e-9)))
let peak_recombination = min(peak_recombination, vecmin(ov + 10*(time lt 44e-9)))

* precharge switches
let ov = v(fast_settle) - 0.5*(v(xmix.xrow1.pre_ip) + v(xmix.m1) + abs(v(xmix.xrow1.pre_ip) - v(xmix.m1))) - @m.xmix.xrow1.xpre_ip.msky130_fd_pr__nfet_01v8[vth] + 10*(1 - (v(fast_settle) gt 0.98*v(vddd)))
let rest_precharge = vecmin(ov + 10*(time gt 40e-9))
let peak_precharge = vecmin(ov + 10*(time lt 44e-9))
let ov = v(fast_settle) - 0.5*(v(xmix.xrow1.pre_qp) + v(xmix.m1) + abs(v(xmix.xrow1.pre_qp) - v(xmix.m1))) - @m.xmix.xrow1.xpre_qp.msky130_fd_pr__nfet_01v8[vth] + 10*(1 - (v(fast_settle) gt 0.98*v(vddd)))
let rest_precharge = min(rest_precharge, vecmin(ov + 10*(time gt 40e-9)))
let peak_precharge = min(peak_precharge, vecmin(ov + 10*(time lt 44e-9)))
let ov = v(fast_settle) - 0.5*(v(xmix.xrow1.pre_in) + v(xmix.m1) + abs(v(xmix.xrow1.pre_in) - v(xmix.m1))) - @m.xmix.xrow1.xpre_in.msky130_fd_pr__nfet_01v8[vth] + 10*(1 - (v(fast_settle) gt 0.98*v(vddd)))
let rest_precharge = min(rest_precharge, vecmin(ov + 10*(time gt 40e-9)))
let peak_precharge = min(peak_precharge, vecmin(ov + 10*(time lt 44e-9)))
let ov = v(fast_settle) - 0.5*(v(xmix.xrow1.pre_qn) + v(xmix.m1) + abs(v(xmix.xrow1.pre_qn) - v(xmix.m1))) - @m.xmix.xrow1.xpre_qn.msky130_fd_pr__nfet_01v8[vth] + 10*(1 - (v(fast_settle) gt 0.98*v(vddd)))
let rest_precharge = min(rest_precharge, vecmin(ov + 10*(time gt 40e-9)))
let peak_precharge = min(peak_precharge, vecmin(ov + 10*(time lt 44e-9)))
let ov = v(fast_settle) - 0.5*(v(xmix.m1) + v(vcm_mix) + abs(v(xmix.m1) - v(vcm_mix))) - @m.xmix.xrow1.xpre_m.msky130_fd_pr__nfet_01v8[vth] + 10*(1 - (v(fast_settle) gt 0.98*v(vddd)))
let rest_precharge = min(rest_precharge, vecmin(ov + 10*(time gt 40e-9)))
let peak_precharge = min(peak_precharge, vecmin(ov + 10*(time lt 44e-9)))
let ov = v(fast_settle) - 0.5*(v(xmix.xrow2.pre_ip) + v(xmix.m2) + abs(v(xmix.xrow2.pre_ip) - v(xmix.m2))) - @m.xmix.xrow2.xpre_ip.msky130_fd_pr__nfet_01v8[vth] + 10*(1 - (v(fast_settle) gt 0.98*v(vddd)))
let rest_precharge = min(rest_precharge, vecmin(ov + 10*(time gt 40e-9)))
let peak_precharge = min(peak_precharge, vecmin(ov + 10*(time lt 44e-9)))
let ov = v(fast_settle) - 0.5*(v(xmix.xrow2.pre_qp) + v(xmix.m2) + abs(v(xmix.xrow2.pre_qp) - v(xmix.m2))) - @m.xmix.xrow2.xpre_qp.msky130_fd_pr__nfet_01v8[vth] + 10*(1 - (v(fast_settle) gt 0.98*v(vddd)))
let rest_precharge = min(rest_precharge, vecmin(ov + 10*(time gt 40e-9)))
let peak_precharge = min(peak_precharge, vecmin(ov + 10*(time lt 44e-9)))
let ov = v(fast_settle) - 0.5*(v(xmix.xrow2.pre_in) + v(xmix.m2) + abs(v(xmix.xrow2.pre_in) - v(xmix.m2))) - @m.xmix.xrow2.xpre_in.msky130_fd_pr__nfet_01v8[vth] + 10*(1 - (v(fast_settle) gt 0.98*v(vddd)))
let rest_precharge = min(rest_precharge, vecmin(ov + 10*(time gt 40e-9)))
let peak_precharge = min(peak_precharge, vecmin(ov + 10*(time lt 44e-9)))
let ov = v(fast_settle) - 0.5*(v(xmix.xrow2.pre_qn) + v(xmix.m2) + abs(v(xmix.xrow2.pre_qn) - v(xmix.m2))) - @m.xmix.xrow2.xpre_qn.msky130_fd_pr__nfet_01v8[vth] + 10*(1 - (v(fast_settle) gt 0.98*v(vddd)))
let rest_precharge = min(rest_precharge, vecmin(ov + 10*(time gt 40e-9)))
let peak_precharge = min(peak_precharge, vecmin(ov + 10*(time lt 44e-9)))
let ov = v(fast_settle) - 0.5*(v(xmix.m2) + v(vcm_mix) + abs(v(xmix.m2) - v(vcm_mix))) - @m.xmix.xrow2.xpre_m.msky130_fd_pr__nfet_01v8[vth] + 10*(1 - (v(fast_settle) gt 0.98*v(vddd)))
let rest_precharge = min(rest_precharge, vecmin(ov + 10*(time gt 40e-9)))
let peak_precharge = min(peak_precharge, vecmin(ov + 10*(time lt 44e-9)))
let ov = v(fast_settle) - 0.5*(v(xmix.xrow3.pre_ip) + v(xmix.m3) + abs(v(xmix.xrow3.pre_ip) - v(xmix.m3))) - @m.xmix.xrow3.xpre_ip.msky130_fd_pr__nfet_01v8[vth] + 10*(1 - (v(fast_settle) gt 0.98*v(vddd)))
let rest_precharge = min(rest_precharge, vecmin(ov + 10*(time gt 40e-9)))
let peak_precharge = min(peak_precharge, vecmin(ov + 10*(time lt 44e-9)))
let ov = v(fast_settle) - 0.5*(v(xmix.xrow3.pre_qp) + v(xmix.m3) + abs(v(xmix.xrow3.pre_qp) - v(xmix.m3))) - @m.xmix.xrow3.xpre_qp.msky130_fd_pr__nfet_01v8[vth] + 10*(1 - (v(fast_settle) gt 0.98*v(vddd)))
let rest_precharge = min(rest_precharge, vecmin(ov + 10*(time gt 40e-9)))
let peak_precharge = min(peak_precharge, vecmin(ov + 10*(time lt 44e-9)))
let ov = v(fast_settle) - 0.5*(v(xmix.xrow3.pre_in) + v(xmix.m3) + abs(v(xmix.xrow3.pre_in) - v(xmix.m3))) - @m.xmix.xrow3.xpre_in.msky130_fd_pr__nfet_01v8[vth] + 10*(1 - (v(fast_settle) gt 0.98*v(vddd)))
let rest_precharge = min(rest_precharge, vecmin(ov + 10*(time gt 40e-9)))
let peak_precharge = min(peak_precharge, vecmin(ov + 10*(time lt 44e-9)))
let ov = v(fast_settle) - 0.5*(v(xmix.xrow3.pre_qn) + v(xmix.m3) + abs(v(xmix.xrow3.pre_qn) - v(xmix.m3))) - @m.xmix.xrow3.xpre_qn.msky130_fd_pr__nfet_01v8[vth] + 10*(1 - (v(fast_settle) gt 0.98*v(vddd)))
let rest_precharge = min(rest_precharge, vecmin(ov + 10*(time gt 40e-9)))
let peak_precharge = min(peak_precharge, vecmin(ov + 10*(time lt 44e-9)))
let ov = v(fast_settle) - 0.5*(v(xmix.m3) + v(vcm_mix) + abs(v(xmix.m3) - v(vcm_mix))) - @m.xmix.xrow3.xpre_m.msky130_fd_pr__nfet_01v8[vth] + 10*(1 - (v(fast_settle) gt 0.98*v(vddd)))
let rest_precharge = min(rest_precharge, vecmin(ov + 10*(time gt 40e-9)))
let peak_precharge = min(peak_precharge, vecmin(ov + 10*(time lt 44e-9)))
let ov = v(fast_settle) - 0.5*(v(xmix.xrow4.pre_ip) + v(xmix.m4) + abs(v(xmix.xrow4.pre_ip) - v(xmix.m4))) - @m.xmix.xrow4.xpre_ip.msky130_fd_pr__nfet_01v8[vth] + 10*(1 - (v(fast_settle) gt 0.98*v(vddd)))
let rest_precharge = min(rest_precharge, vecmin(ov + 10*(time gt 40e-9)))
let peak_precharge = min(peak_precharge, vecmin(ov + 10*(time lt 44e-9)))
let ov = v(fast_settle) - 0.5*(v(xmix.xrow4.pre_qp) + v(xmix.m4) + abs(v(xmix.xrow4.pre_qp) - v(xmix.m4))) - @m.xmix.xrow4.xpre_qp.msky130_fd_pr__nfet_01v8[vth] + 10*(1 - (v(fast_settle) gt 0.98*v(vddd)))
let rest_precharge = min(rest_precharge, vecmin(ov + 10*(time gt 40e-9)))
let peak_precharge = min(peak_precharge, vecmin(ov + 10*(time lt 44e-9)))
let ov = v(fast_settle) - 0.5*(v(xmix.xrow4.pre_in) + v(xmix.m4) + abs(v(xmix.xrow4.pre_in) - v(xmix.m4))) - @m.xmix.xrow4.xpre_in.msky130_fd_pr__nfet_01v8[vth] + 10*(1 - (v(fast_settle) gt 0.98*v(vddd)))
let rest_precharge = min(rest_precharge, vecmin(ov + 10*(time gt 40e-9)))
let peak_precharge = min(peak_precharge, vecmin(ov + 10*(time lt 44e-9)))
let ov = v(fast_settle) - 0.5*(v(xmix.xrow4.pre_qn) + v(xmix.m4) + abs(v(xmix.xrow4.pre_qn) - v(xmix.m4))) - @m.xmix.xrow4.xpre_qn.msky130_fd_pr__nfet_01v8[vth] + 10*(1 - (v(fast_settle) gt 0.98*v(vddd)))
let rest_precharge = min(rest_precharge, vecmin(ov + 10*(time gt 40e-9)))
let peak_precharge = min(peak_precharge, vecmin(ov + 10*(time lt 44e-9)))
let ov = v(fast_settle) - 0.5*(v(xmix.m4) + v(vcm_mix) + abs(v(xmix.m4) - v(vcm_mix))) - @m.xmix.xrow4.xpre_m.msky130_fd_pr__nfet_01v8[vth] + 10*(1 - (v(fast_settle) gt 0.98*v(vddd)))
let rest_precharge = min(rest_precharge, vecmin(ov + 10*(time gt 40e-9)))
let peak_precharge = min(peak_precharge, vecmin(ov + 10*(time lt 44e-9)))
let ov = v(fast_settle) - 0.5*(v(xmix.pre_ip) + v(xmix.m1) + abs(v(xmix.pre_ip) - v(xmix.m1))) - @m.xmix.xpre_ip.msky130_fd_pr__nfet_01v8[vth] + 10*(1 - (v(fast_settle) gt 0.98*v(vddd)))
let rest_precharge = min(rest_precharge, vecmin(ov + 10*(time gt 40e-9)))
let peak_precharge = min(peak_precharge, vecmin(ov + 10*(time lt 44e-9)))
let ov = v(fast_settle) - 0.5*(v(xmix.pre_qp) + v(xmix.m3) + abs(v(xmix.pre_qp) - v(xmix.m3))) - @m.xmix.xpre_qp.msky130_fd_pr__nfet_01v8[vth] + 10*(1 - (v(fast_settle) gt 0.98*v(vddd)))
let rest_precharge = min(rest_precharge, vecmin(ov + 10*(time gt 40e-9)))
let peak_precharge = min(peak_precharge, vecmin(ov + 10*(time lt 44e-9)))
let ov = v(fast_settle) - 0.5*(v(xmix.pre_in) + v(xmix.m2) + abs(v(xmix.pre_in) - v(xmix.m2))) - @m.xmix.xpre_in.msky130_fd_pr__nfet_01v8[vth] + 10*(1 - (v(fast_settle) gt 0.98*v(vddd)))
let rest_precharge = min(rest_precharge, vecmin(ov + 10*(time gt 40e-9)))
let peak_precharge = min(peak_precharge, vecmin(ov + 10*(time lt 44e-9)))
let ov = v(fast_settle) - 0.5*(v(xmix.pre_qn) + v(xmix.m4) + abs(v(xmix.pre_qn) - v(xmix.m4))) - @m.xmix.xpre_qn.msky130_fd_pr__nfet_01v8[vth] + 10*(1 - (v(fast_settle) gt 0.98*v(vddd)))
let rest_precharge = min(rest_precharge, vecmin(ov + 10*(time gt 40e-9)))
let peak_precharge = min(peak_precharge, vecmin(ov + 10*(time lt 44e-9)))

let rest_mv = 1e3*min(min(rest_sampling, rest_recombination), rest_precharge)
let sampling_mv = 1e3*peak_sampling
let recombination_mv = 1e3*peak_recombination
let precharge_mv = 1e3*peak_precharge
let peak_mv = 1e3*min(min(peak_sampling, peak_recombination), peak_precharge)
echo "phase_gate_load_ff = $&gate_load_ff"
echo "switch_vov_rest_mv = $&rest_mv"
echo "switch_vov_sampling_mv = $&sampling_mv"
echo "switch_vov_recombination_mv = $&recombination_mv"
echo "switch_vov_precharge_mv = $&precharge_mv"
echo "switch_vov_min_mv = $&peak_mv"
.endc
.end
