* Slice bank
* The x-side ends of the four feedback resistors and x itself are ports, joined in rx_unit, so
* that a testbench can open the bank's shunt-feedback loop at one point.
.subckt slice_bank rf_in vbn1 vbn2 vbn3 vbn4 vbp1 vbp2 vbp3 vbp4 gn1 gn2 gn3 gn4 gp1 gp2 gp3 gp4
+ en en_b out1 out2 out3 out4 feedback1 feedback2 feedback3 feedback4 x x_sense vdda vss

* input coupling
* C_dc has its bottom plate on the pad side, where the pad already loads the node, so that its
* plate capacitance stays off x.
xcdc x rf_in sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=4 $ 5 pF as four 25 um units, 35 ohm at 915 MHz against about 180 ohm at x
xcx x vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, with the wiring, the gate couplings and the pad the shunt arm of the pi match

* slices
xs1 x vbn1 vbp1 gn1 gp1 out1 feedback1 en en_b vdda vss slice_bank_slice
xs2 x vbn2 vbp2 gn2 gp2 out2 feedback2 en en_b vdda vss slice_bank_slice
xs3 x vbn3 vbp3 gn3 gp3 out3 feedback3 en en_b vdda vss slice_bank_slice
xs4 x vbn4 vbp4 gn4 gp4 out4 feedback4 en en_b vdda vss slice_bank_slice

* common-mode sense filter
xrxs x x_sense vss sky130_fd_pr__res_high_po w=0.35 l=38 $ about 40 kohm, light load on x
xcxs x_sense vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF, filters the 915 MHz ripple of x
.ends slice_bank

.subckt slice_bank_slice x vbn vbp gn gp out feedback en en_b vdda vss

* inverter
xmn out gn vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64 $ 0.9 mA at about 0.8 V, sized up from noise at ss_hot
xmp out gp vdda vdda sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=23.2 as=23.2 pd=169.28 ps=169.28 $ carries the nMOS current with 0.9 V source-gate at tt

* gate coupling and bias
xccn gn x sky130_fd_pr__cap_mim_m3_1 w=11 l=43.85 $ 1 pF, about 8x the nMOS gate, narrow so that each gate drops straight onto its own unit
xccp gp x sky130_fd_pr__cap_mim_m3_1 w=11 l=43.85 $ 1 pF, about 4x the pMOS gate, narrow so that each gate drops straight onto its own unit
xrbn vbn gn vss sky130_fd_pr__res_high_po w=0.69 l=24.8 $ 12 kohm, under 20 ns with the gate at ss_cold
xrbp vbp gp vss sky130_fd_pr__res_high_po w=0.69 l=24.8 $ 12 kohm, under 20 ns with the gate at ss_cold

* feedback
xrf out feedback vss sky130_fd_pr__res_high_po w=1.41 l=13.2 $ 3.5 kohm, sets the input resistance at x

* power-down clamps
xclampn gn en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the gate off, leakage only
xclampp gp en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the gate off, leakage only
.ends slice_bank_slice
