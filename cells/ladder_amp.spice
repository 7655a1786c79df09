* Ladder amplifier
.subckt ladder_amp inp inn out ibias en fast_settle fine_settle wide_tail vdda vss

* enable
xen_p en_b en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local inverter
xen_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ local inverter

* boost enable, the coarse part of fast settle: en and fast_settle high, fine_settle low
* Idling boosts follow the mid error through mirrors that are slow at their idle current, and the
* pass had to track that drift, so the mids crept by about 1 mV per 100 ns after the release.
* Cut hard at the release, their idle currents and the second tail stepped the mids by up to
* 40 mV after the LO had started. They now let go along slow ramps (below) from the start of
* the fine part, so that the mids have settled on the pass device alone well before the LO starts.
xbo_p1 boost_b en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic gate
xbo_p2 boost_b fast_settle vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic gate
xbo_n1 boost_b en bo_m1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic gate
xbo_n2 bo_m1 fast_settle bo_m2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic gate
xbo_p3 boost_b fine_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic gate
xbo_n3 bo_m2 fine_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic gate
xfn_p fine_b fine_settle vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local inverter
xfn_n fine_b fine_settle vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ local inverter
xbo_ip boost boost_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic gate
xbo_in boost boost_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic gate

* boost ramps
* Each ramp node is set at once when the boosts start and let go through a long device, so the
* tail switches and the mirror holds move over some 30 ns (ff_hot) to 50 ns (ss_hot) when they stop.
xbs_up boost_s boost_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ starts the boost tails at once
xbs_dn boost_s boost_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long, lets the tail switches close over some 30 to 50 ns
xbs_c vss boost_s vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 0.14 pF of gate, the ramp's capacitor
xbr_dn boost_r boost vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ releases the pull-down hold at once
xbr_up boost_r boost vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long, brings the pull-down hold in over some 30 to 50 ns
xbr_c vdda boost_r vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 0.14 pF of gate, the ramp's capacitor

* bias
* Every pMOS current comes from one short reference diode, so the tail, the shift return and the
* pull-up are up within a few ns of the bias current at wake-up.
xbn ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ takes the 10 uA bias
xbn_off ibias en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the mirrors off
xbl_n bpl ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA into the pMOS reference
xbl_d bpl bpl vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short, light gate line
xbl_off bpl en vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the pMOS mirrors off

* level shift
* The mid sits at 0.51 V (P, ss_cold) to 1.18 V (P, ff_hot), and the N mid near 0.85 V. Both
* inputs are moved down across matched resistors into the window of a pMOS pair, 0.3 V at ss_cold
* and 0.5 V at ff_hot. The shift current on inp is returned from the pMOS reference, so the
* reference node carries only the mismatch of the two mirrors.
xsh_rp inp inp_s vss sky130_fd_pr__res_high_po w=1 l=120 $ 40 kohm, shift with the bias current
xsh_np inp_s ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA shift current
xsh_pr inp bpl vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ returns the shift current into inp
xsh_rn inn inn_s vss sky130_fd_pr__res_high_po w=1 l=120 $ matched to the inp side
xsh_nn inn_s ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xsh_np, its current is taken from the mid by the output stage

* telescopic stage
* pMOS pair with its n-wells on the tail, pMOS cascodes and a low-voltage cascoded nMOS mirror.
* The cascode gate follows the tail through a narrow diode and a resistor, so the pair keeps
* about 0.1 V of drain headroom wherever the input sits in its window.
xtail tail bpl vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 40 uA tail
xtail_floor vdda ibias tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ keeps the tail and its n-well above ground when the inputs fall at wake-up, off in operation
* second tail, strapped in on the P ladder while the boosts run
* At ss_cold the first tail sits in triode at about 22 uA, and the pass gate then rises too slowly
* to bring the P mid down from vdda before the fine part of fast settle. The second tail doubles the
* stage's current while the boosts run, and lets go along a ramp of its own. The N ladder leaves it
* out, because there the faster stage overshot the mid by some 70 mV at wake-up.
xwt_p1 wide_b boost vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic gate
xwt_p2 wide_b wide_tail vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic gate
xwt_n1 wide_b boost wt_m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic gate
xwt_n2 wt_m wide_tail vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic gate
xwo_p wide_on wide_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic gate
xwo_n wide_on wide_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic gate
xws_dn wide_s wide_on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ starts the second tail at once
xws_up wide_s wide_on vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long, opens its switch over some 30 to 50 ns
xws_c vdda wide_s vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 0.14 pF of gate, the ramp's capacitor
xwt_sw tail2_s wide_s vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ rail switch, a few mV at 40 uA
xtail2 tail bpl tail2_s vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 40 uA, matches xtail
xin_n da inn_s tail tail sky130_fd_pr__pfet_01v8 w=40 l=0.2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide and short, low source-gate voltage for the ss_cold window
xin_p db inp_s tail tail sky130_fd_pr__pfet_01v8 w=40 l=0.2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches xin_n
xpc_a ma pcas da da sky130_fd_pr__pfet_01v8 w=20 l=0.2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode, n-well on its source
xpc_b o pcas db db sky130_fd_pr__pfet_01v8 w=20 l=0.2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode, n-well on its source
xpcas_d pcas pcas tail tail sky130_fd_pr__pfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ narrow, its extra source-gate voltage is the pair's drain headroom
xpcas_r pcas vss vss sky130_fd_pr__res_high_po w=1 l=150 $ 49 kohm load of the cascode bias
xnc_a ma ncas sa vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode
xnc_b o ncas sb vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode
xnm_a sa ma vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, low gate voltage for the window at ss_cold
xnm_b sb ma vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xnm_a
xncas_p ncas bpl vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA into the cascode bias
xncas_r ncas ncas_m vss sky130_fd_pr__res_high_po w=1 l=80 $ 26 kohm, mirror drains about 0.2 V above ground
xncas_d ncas_m ncas_m vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copies the mirror gate voltage
xncas_off ncas en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the cascodes off
xma_off ma en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the mirror off
cw_o o vss 5f

* output stage
xpass out o vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32 $ sinks 0.3 mA of wake-up charge at ss_cold; a low-threshold pass took o so low at ff_hot that the mid hold failed
xbleed out bpl vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 0.1 mA standing pull-up, so that the pass stays on at the extreme codes with the boosts off
xo_off o en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ releases the output while en is low
xcm out o_c sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ 1.35 pF Miller capacitor
xrz o_c o vss sky130_fd_pr__res_high_po w=1 l=14 $ 5 kohm, the zero for 60 deg on the P ladder at ff_hot with the second tail in, 3.4 kohm gave 57 deg there
cw_out out vss 10f

* pass gate clamps
* When the mid moves fast, the Miller capacitor drags o far past the pass threshold and the
* telescopic stage, which can only deliver its tail current, then needs tens of ns to bring it
* back. The lower clamp holds o about 0.2 V under its working point through a replica of the
* pass. The upper clamp sinks from o once a 1/32 replica of the pass carries more than its 5 uA
* reference, so the pass takes at most about 0.16 mA while the boost raises the N mid. Both are
* off at rest.
xoc_p ocl bpl vdda vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 3 uA into the clamp reference
xoc_d ocl ocl ocm vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 6 times the clamp device, which then carries about 0.5 uA at the clamp level
xoc_r ocm ocm vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pass replica at a sixth of its current density
xo_clamp vdda ocl o vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lower clamp, wide enough to source the Miller current of a falling mid without letting o far under its level
xmx_r mxp o vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.5 ad=0.183 as=0.183 pd=1.84 ps=1.84 $ 1/32 pass replica
xmx_d mxp mxp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the replica current around
xmx_c my mxp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1 against the reference
xmx_s my ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA reference
xmx_k o my vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ upper clamp

* slew boost
* Each boost pair is unbalanced, so it idles at a few uA and steers its whole tail only once the
* mid is some 50 mV off. Its mirror then sources up to 0.8 mA or sinks up to 0.4 mA into the mid,
* which charges the slice gates through R_B at wake-up. The pairs that lack headroom at a corner
* simply stay off there. The boosts run only in the coarse part of fast settle; then their tails
* ramp off and their mirror gates are held off, so the mids settle on the pass device alone.
xbt_n btn ibias btn_s vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA tail, pull-up pair
xbt_sw btn_s boost_s vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail switch, a few mV at 20 uA
xbn_s bu inp btn vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small side, takes the tail when the mid is low
xbn_l vdda inn btn vss sky130_fd_pr__nfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ 16 times the small side
xbu_d bu bu vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror input
xbu_o out bu vdda vdda sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=16 ad=46.4 as=46.4 pd=329.28 ps=329.28 $ 40 times the diode
xbu_off bu boost_s vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak, takes the pull-up's gate as its tail lets go and then holds it off
xbt_n2 btn2 ibias btn2_s vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA tail, pull-down pair
xbt2_sw btn2_s boost_s vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail switch, a few mV at 20 uA
xbn2_s bdp inn btn2 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small side, takes the tail when the mid is high
xbn2_l vdda inp btn2 vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 32 times the small side
xbdp_d bdp bdp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ turns the pair current around
xbdp_o bdn bdp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 into the pull-down mirror
xbd_d bdn bdn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror input, wide so the pull-down lets go quickly
xbd_o out bdn vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=16 ad=23.2 as=23.2 pd=169.28 ps=169.28 $ 20 times the diode, pulls the P mid down from vdda within about 30 ns at ss_cold
xbd_off bdn boost_r vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak, takes the pull-down's gate as its tail lets go and then holds it off
.ends ladder_amp
