* Bias generator
* The replica pMOS gate is a port of the core so that the stability bench can break the coarse
* loop there. bias_gen ties it to vbp_ref. The trim gate hold's switch gate is a port so that the
* bench can set it at its bootstrapped level; bias_gen leaves it internal.
.subckt bias_gen en en_b fast_settle fine_settle x_sense vbn_ref vbp_ref vmid vcm_mix ib_ladn ib_ladp ib_ampn ib_ampp ib_gmi ib_gmq ib_settle vdda vss
xcore en en_b fast_settle fine_settle x_sense vbn_ref vbp_ref vbp_ref hold_gate vmid vcm_mix ib_ladn ib_ladp ib_ampn ib_ampp ib_gmi ib_gmq ib_settle vdda vss bias_gen_core
.ends bias_gen

.subckt bias_gen_core en en_b fast_settle fine_settle x_sense vbn_ref vbp_ref replica_gate hold_gate vmid vcm_mix ib_ladn ib_ladp ib_ampn ib_ampp ib_gmi ib_gmq ib_settle vdda vss

* enable inverter
xinv_p en_b en vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the slice clamps and enables
xinv_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the slice clamps and enables

* constant-gm core, 20 uA
xc1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit nMOS
xc2 vp vn rs vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ K = 4
xrs rs vss vss sky130_fd_pr__res_high_po w=1 l=14 $ 4.8 kohm sets 20 uA, which settles the mirror gates within about 20 ns of en
xc3 vn vp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit pMOS mirror
xc4 vp vp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit pMOS mirror
cw_vp vp vss 10f
cw_vn vn vss 10f

* core off while en is low
xoff_p vp en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the pMOS mirrors off
xoff_n vn en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the nMOS mirrors off

* start-up
* The pull-up carries a few uA while the core runs, the price of starting within 10 ns.
xst_en st_t en_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable switch at the rail
xst_pu st vss st_t vdda sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ fast enough to start the core within 10 ns
xst_pd st vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ turns start-up off once vn rises
xst_off st en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no start-up while en is low
xst_kick vp st vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls the pMOS gates low to start the core
cw_st st vss 5f

* block bias currents, 10 uA sourced into each pin
xo_ladn ib_ladn vp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA
xo_ladp ib_ladp vp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA
xo_ampn ib_ampn vp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA
xo_ampp ib_ampp vp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA
xo_gmi ib_gmi vp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA
xo_gmq ib_gmq vp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA
xo_settle ib_settle vp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA, so that the x hold's gm tracks the core's

* slice nMOS replica
xrep_i vbn_ref vp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 uA, sets about 0.9 mA a slice at tt
xrep vbn_ref vbn_ref vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 1/33 of the slice nMOS
xrep_off vbn_ref en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ defined level while en is low
cw_vbn_ref vbn_ref vss 5f

* vcm_mix follower
* The gate is set by a scaled replica of the follower standing on a resistor, so vcm_mix copies
* that resistor's 0.25 V without an amplifier and drives 30 pF of precharge load open loop.
xcm_i cm_g vp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA, one unit so the core's vp stays light
xcm_rep cm_g cm_g cm_r vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1/50 of the follower
xcm_r cm_r vss vss sky130_fd_pr__res_high_po w=1 l=71 $ 23.4 kohm, trimmed for 0.25 V at tt
xcm_sf vdda cm_g vcm_mix vss sky130_fd_pr__nfet_01v8 w=250 l=0.5 nf=50 ad=72.5 as=72.5 pd=529 ps=529 $ 50x the replica at 0.5 mA, settles the precharge load in a few ns
xcm_sink_i vsink vp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA into the sink's own diode
xcm_sink_d vsink vsink vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit nMOS, keeps the 50 sink gates off the core's vn
xcm_sink_off vsink en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the sink off
xcm_sink vcm_mix vsink vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=50 mult=50 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.5 mA standing current, sinks the precharge overshoot
xcm_off cm_g en_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the follower off
cw_vcm_mix vcm_mix vss 20f

* mid-supply reference
xhalf_sw half_t en_b vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide, so its drop leaves vhalf within 3 mV of vdda/2
xhalf_1 half_t vhalf vss sky130_fd_pr__res_high_po w=1 l=32 $ 12 kohm, low source resistance for the integrator plate
xhalf_2 vhalf vss vss sky130_fd_pr__res_high_po w=1 l=32 $ 12 kohm, matched to the top

* mid-supply reference for the comparisons
* The integrator hangs on vhalf, which its charge drags by tens of mV when cm_out moves fast.
* The pairs and gate_settle's x hold compare with this quiet copy instead.
xmid_sw mid_t en_b vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide, so its drop leaves vmid within 3 mV of vdda/2
xmid_1 mid_t vmid vss sky130_fd_pr__res_high_po w=1 l=66 $ 24 kohm, only gates to drive
xmid_2 vmid vss vss sky130_fd_pr__res_high_po w=1 l=66 $ 24 kohm, matched to the top

* slice pMOS replica
* vbp_ref sits at a scaled replica of the slice pMOS less a trim drop across xrp_s. The trim pair
* starts balanced at wake-up, so vbp_ref starts within 10 to 40 mV of its final value.
xrp_i vbp_rep vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA
xrp vbp_rep vbp_rep vdda vdda sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 1/33 of the slice pMOS
xrp_s vbp_rep vbp_ref vss sky130_fd_pr__res_high_po w=1 l=10 $ 3.75 kohm, 75 mV trim range at 20 uA
cw_vbp_ref vbp_ref vss 5f

* trim pair
xtr_t tr_t vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA, half of it sits in the trim at balance
xtr_1 vbp_ref trim_gate tr_t vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ weak inversion, works at a vdda/2 input at ss_cold
xtr_2 tr_d vhalf tr_t vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ weak inversion, works at a vdda/2 input at ss_cold
xtr_d tr_d tr_d vdda vdda sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ holds this drain near vbp_ref, so the pair balances near zero input

* fast-settle enable, en and fast_settle
xfs_p1 en_fs_b en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic gate
xfs_p2 en_fs_b fast_settle vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic gate
xfs_n1 en_fs_b en fs_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic gate
xfs_n2 fs_mid fast_settle vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic gate
xfs_ip en_fs en_fs_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the fast pairs' enables
xfs_in en_fs en_fs_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the fast pairs' enables

* fast common-mode loop phases
* The replica sets vbp_ref in the coarse part of fast settle, then the loop is handed to the bank
* itself, so that vbp_ref ends fast settle on the bank's own value and does not step at release.
xrb_p1 rep_b en_fs vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic gate
xrb_p2 rep_b fine_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic gate
xrb_n1 rep_b en_fs rb_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic gate
xrb_n2 rb_mid fine_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic gate
xrb_ip en_rep rep_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic gate
xrb_in en_rep rep_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic gate
xcb_ip fine_b fine_settle vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic gate
xcb_in fine_b fine_settle vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic gate
xbk_p1 bank_b en_fs vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic gate
xbk_p2 bank_b fine_settle vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic gate
xbk_n1 bank_b en_fs bk_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic gate
xbk_n2 bk_mid fine_settle vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic gate
xbk_ip en_bank bank_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic gate
xbk_in en_bank bank_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic gate

* slice replica for the first phase
* The replica's gates sit at vbn_ref and vbp_ref, the means of the taps at equal codes, so its
* output stands in for the bank without passing through the P ladder amplifier. It is 1/8 of a
* slice with the slice's own finger width, because narrow devices sit in another threshold bin.
xsr_n sr vbn_ref sr_s vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one slice finger
xsr_p sr replica_gate vdda vdda sky130_fd_pr__pfet_01v8 w=9.1 l=0.15 nf=2 ad=2.639 as=2.639 pd=19.36 ps=19.36 $ two slice fingers, 9 % narrow so that vbp_ref ends the coarse part within 3 mV of its final value at every corner
xsr_sw sr_s en_rep vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=3 ad=8.7 as=8.7 pd=61.74 ps=61.74 $ rail switch, a few mV at 0.15 mA
cw_sr sr vss 5f

* fast pair bias
* The switched fast tails hang on a diode of their own, so that switching them at the phase
* change kicks neither vn nor the mirrors of every other block.
xcf_i vnf vp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA
xcf_d vnf vnf vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the core diode at half its current, so vnf sits at vn
xcf_off vnf en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the fast tails off

* slice common-mode amplifier
* In the coarse part of fast settle a fast pair compares the replica with vmid. In the fine part
* another compares x with vmid. gate_settle then holds x with about 0.5 kohm, so any imbalance of
* the slice currents shows on x at once. The two fast pairs share the integrator. The 30 nA pair on
* x_sense runs throughout into the held trim gate (see the trim gate hold below) and alone closes
* the loop once fast_settle is low. Its stacked tail takes microseconds to reach its current, so it
* takes no part in the wake-up.
xcmt cmt vn cmt_m vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ stacked four deep for about 30 nA, slow loop gain with fast_settle low
xcmt2 cmt_m vn cmt_m2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ slow tail
xcmt3 cmt_m2 vn cmt_m3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ slow tail
xcmt4 cmt_m3 vn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ slow tail
xcm1 cms vmid cmt vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion, vdda/2 input at ss_cold
xcm2 trim_gate x_sense cmt vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion, small so that x_sense carries little gate
xcmf_a cmf_a vnf cmf_sa vss sky130_fd_pr__nfet_01v8 w=4.8 l=1 ad=1.392 as=1.392 pd=10.58 ps=10.58 $ 24 uA, so the integrator slews its 44 mV of ss_cold trim before the fine part
xcmf_b cmf_b vnf cmf_sb vss sky130_fd_pr__nfet_01v8 w=4.8 l=1 ad=1.392 as=1.392 pd=10.58 ps=10.58 $ 24 uA, matches xcmf_a
xcmf_swa cmf_sa en_rep vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ rail switch
xcmf_swb cmf_sb en_rep vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ rail switch
xcmf_r cmf_a cmf_b vss sky130_fd_pr__res_high_po w=0.35 l=15.4 $ 14 kohm, keeps the gain of a small pair and slews the integrator eight times faster
xcmf1 cma vmid cmf_a vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion, vdda/2 input at ss_cold
xcmf2 cm_out sr cmf_b vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion, vdda/2 input at ss_cold
xcmb cmb vnf cmb_s vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 15 uA bank tail, crossover near 3 MHz
xcmb_sw cmb_s en_fs vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ rail switch, on for the whole of fast settle
xcmb1 cmb_1 vmid cmb vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion, small so that x_sense carries little gate
xcmb2 cmb_2 x_sense cmb vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion, small so that x_sense carries little gate

* bank pair steering
* The bank pair runs from the start of fast settle and only its drains are switched to the
* integrator, because switching its tail would kick x_sense through the gate capacitance.
xcmb_on1 cma en_bank cmb_1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ steers into the mirror in the fine part
xcmb_on2 cm_out en_bank cmb_2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ steers into the integrator in the fine part
xcmb_dump1 vdda bank_b cmb_1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dumps to the rail in the coarse part
xcmb_dump2 vdda bank_b cmb_2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dumps to the rail in the coarse part
xcm3 cma cma vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load, small so the mirror comes up within a few ns
xcm4 cm_out cma vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load, small so the mirror comes up within a few ns
xcmz cm_out cm_z vss sky130_fd_pr__res_high_po w=1 l=33 $ 12 kohm, zero near 1.7 MHz, where the fine loop crosses over at ss_cold
xcmc cm_z vhalf sky130_fd_pr__cap_mim_m3_1 w=63 l=63 $ 8 pF integrator, held across the trim pair so it starts balanced
xcmp cm_out vhalf sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pF, sets the fast loop crossover above the zero
xcma_off cma en vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the mirror off
xcmo_off cm_out en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ empties the integrator with vhalf while en is low
cw_cm_out cm_out vss 5f

* trim gate hold
* The fast pairs' integrator cm_out carries, besides its charge, the drop that their current makes
* across the zero resistor, and that drop vanishes when they stop at the release. The trim pair
* therefore takes its gate from a capacitor that follows cm_out through a bootstrapped switch during
* fast settle and holds it afterwards, so vbp_ref neither steps nor relaxes at the release. Only
* the slow pair, on a mirror of its own, drives the held gate in operation.
xhold cm_out en_fs en_fs_b trim_gate hold_gate vdda vss boost_switch
xch trim_gate vhalf sky130_fd_pr__cap_mim_m3_1 w=44 l=44 $ 4 pF, the switch's charge moves it by about 1 mV, and with 0.8 kohm at ss_cold its pole sits near 50 MHz
xcm5 cms cms vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ slow pair mirror, as xcm3
xcm6 trim_gate cms vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ slow pair mirror, as xcm4
xcms_off cms en vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the slow mirror off
xtg_off trim_gate en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ empties the hold with vhalf while en is low
.ends bias_gen_core