* Gate fast settle
.subckt gate_settle vbn1 vbn2 vbn3 vbn4 vbp1 vbp2 vbp3 vbp4 gn1 gn2 gn3 gn4 gp1 gp2 gp3 gp4
+ x vmid ib_settle fast_settle fine_settle en vdda vss

* phase enables
* en_fs spans the whole of fast settle. The nMOS gates are driven by followers in the coarse part
* (en_coarse) and by bootstrapped switches in the fine part (en_fine), which end them on their taps.
xfs_p1 en_fs_b en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic gate
xfs_p2 en_fs_b fast_settle vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic gate
xfs_n1 en_fs_b en fs_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic gate
xfs_n2 fs_mid fast_settle vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic gate
xfs_ip en_fs en_fs_b vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives eight transmission-gate gates
xfs_in en_fs en_fs_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives eight transmission-gate gates
xfn_ip fine_b fine_settle vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic gate
xfn_in fine_b fine_settle vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic gate
xfi_p1 en_fine_b en_fs vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic gate
xfi_p2 en_fine_b fine_settle vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic gate
xfi_n1 en_fine_b en_fs fi_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic gate
xfi_n2 fi_mid fine_settle vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic gate
xfi_ip en_fine en_fine_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives four boost cells
xfi_in en_fine en_fine_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives four boost cells
xco_p1 en_coarse_b en_fs vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic gate
xco_p2 en_coarse_b fine_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic gate
xco_n1 en_coarse_b en_fs co_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic gate
xco_n2 co_mid fine_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic gate
xco_ip en_coarse en_coarse_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the follower enables
xco_in en_coarse en_coarse_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the follower enables

* per-slice gate drive
xs1 vbn1 vbp1 gn1 gp1 tail_bias ptail_bias en_fs en_fs_b en_coarse en_coarse_b en_fine en_fine_b vdda vss gate_settle_slice
xs2 vbn2 vbp2 gn2 gp2 tail_bias ptail_bias en_fs en_fs_b en_coarse en_coarse_b en_fine en_fine_b vdda vss gate_settle_slice
xs3 vbn3 vbp3 gn3 gp3 tail_bias ptail_bias en_fs en_fs_b en_coarse en_coarse_b en_fine en_fine_b vdda vss gate_settle_slice
xs4 vbn4 vbp4 gn4 gp4 tail_bias ptail_bias en_fs en_fs_b en_coarse en_coarse_b en_fine en_fine_b vdda vss gate_settle_slice

* follower bias, 75 uA at tt
xfsb_sw fsb_top en_coarse_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ rail switch, small drop at 75 uA
xfsb_r fsb_top tail_bias vss sky130_fd_pr__res_high_po w=0.35 l=15 $ about 16 kohm, 75 uA and a few ns to charge the tail gates
xfsb_d tail_bias tail_bias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ mirror reference, 1:4 to the follower tails
xfsb_off tail_bias en_coarse_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the tails off

* pMOS follower bias, 75 uA at tt
xqsb_sw qsb_bot en_coarse vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rail switch, small drop at 75 uA
xqsb_r ptail_bias qsb_bot vss sky130_fd_pr__res_high_po w=0.35 l=15 $ about 16 kohm, 75 uA and a few ns to charge the tail gates
xqsb_d ptail_bias ptail_bias vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ mirror reference, 1:4 to the follower tails
xqsb_off ptail_bias en_coarse vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the tails off

* x hold
* With the gates held, the slices are current sources and alone would bring x's 14 pF to its
* level with a time constant near 65 ns. A follower amplifier pulls x to vmid, hard in the
* coarse part and with about 0.5 kohm in the fine part, so any imbalance of the slice currents
* shows on x, where bias_gen's fine loop removes it. The follower then carries almost no current
* at release, so x does not move. It drives x directly, so that its operating point is defined,
* and its off devices put some tens of fF of junction on x, which come out of the match's shunt
* capacitor.
xbb_d ib_settle ib_settle vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ takes bias_gen's 10 uA, whose gm tracks the core
xbb_off ib_settle en_fs_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the tails off outside fast settle
xbt_f btail ib_settle vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 0.24 mA throughout, about 0.5 kohm of hold in the fine part
xbt_c btail bbias_c vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=3 ad=8.7 as=8.7 pd=61.74 ps=61.74 $ 0.6 mA more in the coarse part, which slews x's 14 pF at 40 mV/ns
xbtc_on bbias_c en_coarse ib_settle vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes the bias in the coarse part
xbtc_off bbias_c en_coarse_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the larger tail off
xbi1 bd1 vmid btail vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=4 ad=23.2 as=23.2 pd=162.32 ps=162.32 $ short and wide for a low gate-source voltage at a vdda/2 input at ss_cold
xbi2 bd2 x btail vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=4 ad=23.2 as=23.2 pd=162.32 ps=162.32 $ matches xbi1, unity-gain feedback from x
xbc1 bmir bcas bd1 vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=4 ad=23.2 as=23.2 pd=162.32 ps=162.32 $ cascode, holds both input drains at one level against the short channel's pull
xbc2 x bcas bd2 vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=4 ad=23.2 as=23.2 pd=162.32 ps=162.32 $ cascode, matches xbc1
xbcs_sw bcs_t en_fs_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rail switch
xbcs_r bcs_t bcas vss sky130_fd_pr__res_high_po w=0.35 l=110 $ about 100 kohm, some 8 uA into the cascode bias
xbcs_d bcas bcas btail vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, puts the input drains about 0.2 V above the tail
xbm1 bmir bmir vdda vdda sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ mirror load, long for a current match within 1 % in the fine part
xbm2 x bmir vdda vdda sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ mirror load, sources into x
xbm_off bmir en_fs vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the mirror off
.ends gate_settle

.subckt gate_settle_slice vbn vbp gn gp tail_bias ptail_bias en_fs en_fs_b en_coarse en_coarse_b en_fine en_fine_b vdda vss

* pMOS gate switch, fine part
* The pMOS gate sits low at every corner, where the nMOS side of a transmission gate conducts.
xtgn vbp en_fine gp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ carries only the follower's offset charge
xtgp vbp en_fine_b gp vdda sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ helps where the gate sits high, at ff_hot

* nMOS gate switch, fine part
* The nMOS gate sits near 0.9 V, where a rail-driven switch is off at ss_cold, so the switch gate
* is bootstrapped. It has no offset, so the gate ends on its tap.
xsw vbn en_fine en_fine_b gn sw_boost vdda vss boost_switch

* nMOS gate follower, coarse part
* The follower charges the gate from vdda, so the N ladder need not supply the gate charge at
* wake-up. Its offset of a few mV is left to the switch. Both input devices and both mirror
* halves are cascoded, so their drains sit within a few mV of each other.
xf1 fd1 vbn fs_tail vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ short, little gate area on the tap and on the slice gate, which carries the noise
xf2 fd2 gn fs_tail vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ matches the input device
xf3 fp3 fa vdda vdda sky130_fd_pr__pfet_01v8 w=120 l=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ wide for a low source-gate voltage, keeps fa above the cascode at ss_cold
xf4 fp4 fa vdda vdda sky130_fd_pr__pfet_01v8 w=120 l=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ mirror load, matches xf3
xf5 fs_tail tail_bias vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 0.3 mA tail at tt
xf6 fa en_coarse vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the mirror off

* cascodes
xfc1 fa ncas fd1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ small, only sets the input drain
xfc2 gn ncas fd2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xfc1, little drain area on the gate
xfc3 fa pcas fp3 vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ small, only sets the mirror drain
xfc4 gn pcas_on fp4 vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches xfc3, little drain area on the gate

* output release
* The gate-side pMOS cascode lets go of the gate when the coarse part ends. The nMOS cascodes take
* ncas directly, which is pulled to ground then. A pMOS pass for that 0.9 V bias, tried first, had
* under 0.1 V of gate drive at ss_cold and turned the cascode on only some 80 ns after en.
xpcas_onn pcas en_coarse pcas_on vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes a low bias, logic size
xpcas_onp pcas_on en_coarse vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic size

* cascode bias
xncas_d ncas ncas fs_tail vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, puts the input drains about 0.2 V above fs_tail
xncas_i ncas pcas vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copies the pcas current, starts with the tail
xncas_off ncas en_coarse_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ turns both nMOS cascodes off after the coarse part
xncas_c vss ncas vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 35 fF, so switching the cascode gates moves ncas little
xpcas_d pcas pcas vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, sets pcas well below fa
xpcas_i pcas tail_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/20 of the tail
xpcas_c vdda pcas vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 35 fF, so switching the cascode gates moves pcas little

* pMOS gate follower, coarse part
* The complement of the nMOS gate's follower. It discharges the gate from vdda towards its tap, so
* the P ladder need not sink the gate charge at wake-up. The pMOS pair with its wells on the tail
* works down to the 0.5 V tap of ss_cold.
xq1 qd1 vbp qs_tail qs_tail sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58 $ short, little gate area on the tap and on the slice gate
xq2 qd2 gp qs_tail qs_tail sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58 $ matches the input device
xq3 qn3 qa vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ mirror load, low gate-source voltage so qa stays under the cascode at ff_hot
xq4 qn4 qa vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ mirror load, matches xq3
xq5 qs_tail ptail_bias vdda vdda sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ about 0.3 mA tail at tt
xq6 qa en_coarse_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the mirror off

* pMOS follower cascodes
xqc1 qa pcasq qd1 qs_tail sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ only sets the input drain
xqc2 gp pcasq_on qd2 qs_tail sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches xqc1, little drain area on the gate
xqc3 qa ncasq qn3 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ only sets the mirror drain
xqc4 gp ncasq qn4 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xqc3, little drain area on the gate

* pMOS follower release
* As on the nMOS follower, the nMOS cascodes take ncasq directly, since a pMOS pass left the
* gate-side one off for the whole coarse part at ss_cold.
xpcasq_onn pcasq en_coarse pcasq_on vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes a low bias, logic size
xpcasq_onp pcasq_on en_coarse vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic size

* pMOS follower cascode bias
xpcasq_d pcasq pcasq qs_tail qs_tail sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, puts the input drains about 0.2 V under qs_tail
xpcasq_i pcasq ncasq vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copies the ncasq current
xpcasq_c qs_tail pcasq qs_tail qs_tail sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 35 fF, so switching the cascode gates moves pcasq little
xncasq_d ncasq ncasq vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, sets ncasq well above qa
xncasq_i ncasq ptail_bias vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/40 of the tail
xncasq_off ncasq en_coarse_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ turns both nMOS cascodes off after the coarse part
xncasq_c vss ncasq vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 35 fF, so switching the cascode gates moves ncasq little
.ends gate_settle_slice
