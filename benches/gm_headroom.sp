* Transconductor headroom at the -20 dBm crest
.param fif=5e6

* Differential crest at the hold nodes for a -20 dBm input, from the unit's conversion-gain deck run
* at -20 dBm at each corner (hold-node difference, raw peak over 100 to 300 ns, rounded up to 10 mV).
* peak_ff_low is fast process at 85 C and 1.62 V, from the crossed-corner run of 2026-12-20.
.param peak_tt=480m peak_ss_cold=560m peak_ss_hot=550m peak_ff_hot=390m peak_ff_low=370m

* The crest is picked by the corner's supply, temperature and process; the kit's corner files set
* the nMOS threshold shift sw_vth0_sky130_fd_pr__nfet_01v8 below zero only at fast process.
.param fast_process={sw_vth0_sky130_fd_pr__nfet_01v8 < 0 ? 1 : 0}

* supplies
vdda vdda 0 {vdd}
ven en 0 {vdd}
vfs fs 0 0
vfine fine 0 0
xsettle_bias ib_settle ib_settle 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ stand-in for the gate drive's bias diode

* bias generator, for vcm_mix and the transconductor bias
vx x_src 0 {vdd/2}
rx x_src x_sense 40k
xbias en en_b fs fine x_sense vbn_ref vbp_ref vmid vcm_mix ib_ladn ib_ladp ib_ampn ib_ampp ib_gmi ib_gmq ib_settle vdda 0 bias_gen
xladn ib_ladn ib_ladn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xladp ib_ladp ib_ladp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xampn ib_ampn ib_ampn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xampp ib_ampp ib_ampp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgmq ib_gmq ib_gmq 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Drive the inputs differentially about vcm_mix, less the 7.5 mV by which the running LO holds the
* hold nodes below it at ff_hot.
binp src_p vcm_mix v = -7.5m + 0.5*(vdd > 1.9 ? peak_ff_hot : (vdd < 1.7 ? (temper < 0 ? peak_ss_cold : (fast_process > 0.5 ? peak_ff_low : peak_ss_hot)) : peak_tt))*sin(2*pi*fif*time)
binn src_n vcm_mix v = -7.5m - 0.5*(vdd > 1.9 ? peak_ff_hot : (vdd < 1.7 ? (temper < 0 ? peak_ss_cold : (fast_process > 0.5 ? peak_ff_low : peak_ss_hot)) : peak_tt))*sin(2*pi*fif*time)
rinp src_p inp 100
rinn src_n inn 100
* stand-in for the mixer hold capacitance
chold_p inp 0 2p
chold_n inn 0 2p

xgm inp inn outp outn ib_gmi en vdda 0 bb_gm
rload outp outn 2k
coutp outp 0 0.5p
coutn outn 0 0.5p

.include ../cells/bias_gen.spice
.include ../cells/boost_switch.spice
.include ../cells/bb_gm.spice

.control
set num_threads=1
* collect terminal voltages and saturation voltages of every signal-path device
save outp outn
save @m.xgm.xcore.xin_p.msky130_fd_pr__pfet_01v8[vds] @m.xgm.xcore.xin_p.msky130_fd_pr__pfet_01v8[vgs] @m.xgm.xcore.xin_p.msky130_fd_pr__pfet_01v8[vth] @m.xgm.xcore.xin_p.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xgm.xcore.xin_n.msky130_fd_pr__pfet_01v8[vds] @m.xgm.xcore.xin_n.msky130_fd_pr__pfet_01v8[vgs] @m.xgm.xcore.xin_n.msky130_fd_pr__pfet_01v8[vth] @m.xgm.xcore.xin_n.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xgm.xcore.xtail_p.msky130_fd_pr__pfet_01v8[vds] @m.xgm.xcore.xtail_p.msky130_fd_pr__pfet_01v8[vgs] @m.xgm.xcore.xtail_p.msky130_fd_pr__pfet_01v8[vth] @m.xgm.xcore.xtail_p.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xgm.xcore.xtail_n.msky130_fd_pr__pfet_01v8[vds] @m.xgm.xcore.xtail_n.msky130_fd_pr__pfet_01v8[vgs] @m.xgm.xcore.xtail_n.msky130_fd_pr__pfet_01v8[vth] @m.xgm.xcore.xtail_n.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xgm.xcore.xsink_p.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xcore.xsink_p.msky130_fd_pr__nfet_01v8[vgs] @m.xgm.xcore.xsink_p.msky130_fd_pr__nfet_01v8[vth] @m.xgm.xcore.xsink_p.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xgm.xcore.xsink_n.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xcore.xsink_n.msky130_fd_pr__nfet_01v8[vgs] @m.xgm.xcore.xsink_n.msky130_fd_pr__nfet_01v8[vth] @m.xgm.xcore.xsink_n.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xgm.xcore.xtrim_p.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xcore.xtrim_p.msky130_fd_pr__nfet_01v8[vgs] @m.xgm.xcore.xtrim_p.msky130_fd_pr__nfet_01v8[vth] @m.xgm.xcore.xtrim_p.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xgm.xcore.xtrim_n.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xcore.xtrim_n.msky130_fd_pr__nfet_01v8[vgs] @m.xgm.xcore.xtrim_n.msky130_fd_pr__nfet_01v8[vth] @m.xgm.xcore.xtrim_n.msky130_fd_pr__nfet_01v8[vdsat]
echo "gm_headroom: transient over one IF period after settling"
tran 0.2n 300n 100n 0.5n

* take the worse of gate overdrive and the model saturation voltage
echo "gm_headroom: margins of input, tail and sink devices"
let ov_in_p = vecmin(abs(@m.xgm.xcore.xin_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xgm.xcore.xin_p.msky130_fd_pr__pfet_01v8[vgs]) + abs(@m.xgm.xcore.xin_p.msky130_fd_pr__pfet_01v8[vth]))
let sat_in_p = vecmin(abs(@m.xgm.xcore.xin_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xgm.xcore.xin_p.msky130_fd_pr__pfet_01v8[vdsat]))
let ov_in_n = vecmin(abs(@m.xgm.xcore.xin_n.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xgm.xcore.xin_n.msky130_fd_pr__pfet_01v8[vgs]) + abs(@m.xgm.xcore.xin_n.msky130_fd_pr__pfet_01v8[vth]))
let sat_in_n = vecmin(abs(@m.xgm.xcore.xin_n.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xgm.xcore.xin_n.msky130_fd_pr__pfet_01v8[vdsat]))
let input_mv = 1e3*min(min(min(ov_in_p, sat_in_p), ov_in_n), sat_in_n)
echo "gm_margin_input_mv = $&input_mv"

let ov_tail_p = vecmin(abs(@m.xgm.xcore.xtail_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xgm.xcore.xtail_p.msky130_fd_pr__pfet_01v8[vgs]) + abs(@m.xgm.xcore.xtail_p.msky130_fd_pr__pfet_01v8[vth]))
let sat_tail_p = vecmin(abs(@m.xgm.xcore.xtail_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xgm.xcore.xtail_p.msky130_fd_pr__pfet_01v8[vdsat]))
let ov_tail_n = vecmin(abs(@m.xgm.xcore.xtail_n.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xgm.xcore.xtail_n.msky130_fd_pr__pfet_01v8[vgs]) + abs(@m.xgm.xcore.xtail_n.msky130_fd_pr__pfet_01v8[vth]))
let sat_tail_n = vecmin(abs(@m.xgm.xcore.xtail_n.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xgm.xcore.xtail_n.msky130_fd_pr__pfet_01v8[vdsat]))
let tail_mv = 1e3*min(min(min(ov_tail_p, sat_tail_p), ov_tail_n), sat_tail_n)
echo "gm_margin_tail_mv = $&tail_mv"

let ov_sink_p = vecmin(abs(@m.xgm.xcore.xsink_p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xgm.xcore.xsink_p.msky130_fd_pr__nfet_01v8[vgs]) + abs(@m.xgm.xcore.xsink_p.msky130_fd_pr__nfet_01v8[vth]))
let sat_sink_p = vecmin(abs(@m.xgm.xcore.xsink_p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xgm.xcore.xsink_p.msky130_fd_pr__nfet_01v8[vdsat]))
let ov_sink_n = vecmin(abs(@m.xgm.xcore.xsink_n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xgm.xcore.xsink_n.msky130_fd_pr__nfet_01v8[vgs]) + abs(@m.xgm.xcore.xsink_n.msky130_fd_pr__nfet_01v8[vth]))
let sat_sink_n = vecmin(abs(@m.xgm.xcore.xsink_n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xgm.xcore.xsink_n.msky130_fd_pr__nfet_01v8[vdsat]))
let ov_trim_p = vecmin(abs(@m.xgm.xcore.xtrim_p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xgm.xcore.xtrim_p.msky130_fd_pr__nfet_01v8[vgs]) + abs(@m.xgm.xcore.xtrim_p.msky130_fd_pr__nfet_01v8[vth]))
let sat_trim_p = vecmin(abs(@m.xgm.xcore.xtrim_p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xgm.xcore.xtrim_p.msky130_fd_pr__nfet_01v8[vdsat]))
let ov_trim_n = vecmin(abs(@m.xgm.xcore.xtrim_n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xgm.xcore.xtrim_n.msky130_fd_pr__nfet_01v8[vgs]) + abs(@m.xgm.xcore.xtrim_n.msky130_fd_pr__nfet_01v8[vth]))
let sat_trim_n = vecmin(abs(@m.xgm.xcore.xtrim_n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xgm.xcore.xtrim_n.msky130_fd_pr__nfet_01v8[vdsat]))
let sink_mv = 1e3*min(min(min(min(min(min(min(ov_sink_p, sat_sink_p), ov_sink_n), sat_sink_n), ov_trim_p), sat_trim_p), ov_trim_n), sat_trim_n)
echo "gm_margin_sink_mv = $&sink_mv"

let overall_mv = min(min(input_mv, tail_mv), sink_mv)
echo "gm_vsd_margin_mv = $&overall_mv"
.endc
.end
