* Gate fast settle
.subckt gate_settle vbn1 vbn2 vbn3 vbn4 vbp1 vbp2 vbp3 vbp4 gn1 gn2 gn3 gn4 gp1 gp2 gp3 gp4
+ fast_settle fast_settle_b en en_b vdda vss

* one follower and one switch per slice
xs1 vbn1 vbp1 gn1 gp1 tail_bias fast_settle fast_settle_b en en_fs en_fs_b vdda vss gate_settle_slice
xs2 vbn2 vbp2 gn2 gp2 tail_bias fast_settle fast_settle_b en en_fs en_fs_b vdda vss gate_settle_slice
xs3 vbn3 vbp3 gn3 gp3 tail_bias fast_settle fast_settle_b en en_fs en_fs_b vdda vss gate_settle_slice
xs4 vbn4 vbp4 gn4 gp4 tail_bias fast_settle fast_settle_b en en_fs en_fs_b vdda vss gate_settle_slice

* precharge enable, en and fast_settle
xnand_p1 en_fs_b en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic gate
xnand_p2 en_fs_b fast_settle vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic gate
xnand_n1 en_fs_b en nand_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic gate
xnand_n2 nand_mid fast_settle vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic gate
xinv_p en_fs en_fs_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic gate
xinv_n en_fs en_fs_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic gate

* follower bias, 75 uA at tt
xfsb_sw fsb_top en_fs_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ rail switch, small drop at 75 uA
xfsb_r fsb_top vbfs vss sky130_fd_pr__res_high_po w=0.35 l=15 $ about 16 kohm, 75 uA and a few ns to charge the tail gates
xfsb_d vbfs vbfs vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ mirror reference, 1:4 to the follower tails
xfsb_off vbfs en_fs_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the reference off

* slow tail release
* The tail gates are cut from the reference when fast_settle falls and then discharge through
* four long devices, so the tails stay up for about 100 ns and are off within about 700 ns. The
* follower input devices then let their gate charge go slowly into the N ladder and the slice
* gates instead of kicking them at the release.
xfsb_tn vbfs fast_settle tail_bias vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bypass while fast_settle is high, driven ahead of en_fs
xfsb_tp vbfs fast_settle_b tail_bias vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bypass while fast_settle is high, driven ahead of en_fs
xfsb_slow1 vbfs en fsb_slow1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ slow discharge path for the tail gates
xfsb_slow2 fsb_slow1 en fsb_slow2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ slow discharge path for the tail gates
xfsb_slow3 fsb_slow2 en fsb_slow3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ slow discharge path for the tail gates
xfsb_slow4 fsb_slow3 en tail_bias vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ slow discharge path for the tail gates
xfsb_toff tail_bias en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the tails off
.ends gate_settle

.subckt gate_settle_slice vbn vbp gn gp gbias fast_settle fast_settle_b en en_fs en_fs_b vdda vss

* pMOS gate fast settle
* The switches follow en_fs, so they stay open while en is low and the clamped gates do not hold
* the P ladder at vdda when it wakes.
xtgn vbp en_fs gp vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ conducts at every corner because the pMOS gate sits low, wide against coupling from x
xtgp vbp en_fs_b gp vdda sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ helps while the gate is near vdda

* nMOS gate precharge follower
* A pass switch cannot conduct at ss_cold with the gate near 1 V, so the gate is driven by a
* follower whose enable sits at the rails and which leaves nothing for R_B to settle.
* Both input devices and both mirror halves are cascoded, so their drains sit within a few mV
* of each other whatever the gap between fa and the tap.
xf1 fd1 vbn fs_tail vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ short, little gate area on the tap and on the slice gate, which carries the noise
xf2 fd2 gn fs_tail vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ matches the input device
xf3 fp3 fa vdda vdda sky130_fd_pr__pfet_01v8 w=120 l=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ wide for a low source-gate voltage, keeps fa above the cascode at ss_cold
xf4 fp4 fa vdda vdda sky130_fd_pr__pfet_01v8 w=120 l=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ mirror load, matches xf3
xf5 fs_tail gbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 0.3 mA tail at tt, low output resistance against coupling from x
xf6 fa en vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the mirror off while en is low

* cascodes
xfc1 fa ncas fd1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ small, only sets the input drain
xfc2 gn ncas_on fd2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xfc1, little drain area on the gate
xfc3 fa pcas fp3 vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ small, only sets the mirror drain
xfc4 gn pcas_on fp4 vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches xfc3, little drain area on the gate

* output release
* When fast_settle falls, the gate-side cascodes turn off and the currents they carried are
* steered to the rails, so the gate is let go while the input pair still runs at its own bias.
xfd2 vdda ncas_dump fd2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ takes the xf2 current after the release, small gate so ncas sags little
xfd4 vss pcas_dump fp4 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ takes the xf4 current after the release, small gate so pcas moves little
xncas_onp ncas fast_settle_b ncas_on vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes a high bias, logic size
xncas_onn ncas_on fast_settle_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic size
xncas_dumpp ncas fast_settle ncas_dump vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes a high bias, logic size
xncas_dumpn ncas_dump fast_settle vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic size
xpcas_onn pcas fast_settle pcas_on vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes a low bias, logic size
xpcas_onp pcas_on fast_settle vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic size
xpcas_dumpn pcas fast_settle_b pcas_dump vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes a low bias, logic size
xpcas_dumpp pcas_dump fast_settle_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic size

* cascode bias
xncas_d ncas ncas fs_tail vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, puts the input drains about 0.2 V above fs_tail
xncas_i ncas pcas vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copies the pcas current, starts with the tail
xncas_c vss ncas vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 35 fF, so switching the cascode gates moves ncas little
xpcas_d pcas pcas vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, sets pcas well below fa
xpcas_i pcas gbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/20 of the tail
xpcas_c vdda pcas vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 35 fF, so switching the cascode gates moves pcas little
.ends gate_settle_slice
