* Offset ladder
.subckt offset_ladder code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14
+ mid t1 t2 t3 t4 ibias en vdda vss
xcore code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14
+ mid t1 t2 t3 t4 ibias en vres vres vdda vss offset_ladder_core
.ends offset_ladder

* Core with the unit current loop opened at the sense gate
* The sense gate is a port of its own so that the stability bench can break the loop there.
* offset_ladder ties it to vres.
.subckt offset_ladder_core code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14
+ mid t1 t2 t3 t4 ibias en vres sense_gate vdda vss

* enable
xen_p en_b en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local inverter
xen_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ local inverter

* unit current loop
* The sense device carries the whole bias current, and its gate-source voltage there moves only
* about 1.5 % over the corners. The loop forces that voltage across a string of the ladder's own
* resistor units, so each step tracks the string and not the constant-gm reference. The sense
* drain is held at vdda while en is low, so at wake-up the pass devices start fully on, the string
* charges within a few ns and the sense device then pulls its drain down to the working point.
xsense ibias sense_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same W/L as a 4/2 unit, whose gate-source voltage at the bias current is flat over the corners
xref_pre ibias en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharges the sense drain while en is low
xcd ibias vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.3 pF dominant pole, crossover 10 to 24 MHz
xdrive eref ibias drive_s vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ turns the sense drain into the mirror current
xdrive_r drive_s drive_t vss sky130_fd_pr__res_high_po w=1 l=150 $ 49 kohm, takes the gain of the drive stage down to about 3
xdrive_sw drive_t en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ rail switch, cuts the drive while the sense drain sits at vdda
xeref eref eref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror input, short for a mirror pole above 150 MHz
xeref_off eref en vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the mirror off
xpass1 vres eref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four units, about 20 uA into the string
xpass2 vres eref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four units, about 20 uA into the string
xpass3 vres eref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four units, about 20 uA into the string
xpass4 vres eref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four units, about 20 uA into the string
xcopy1 nref eref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four units, the sink line current
xcopy2 nref eref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four units, the sink line current
xcopy3 nref eref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four units, the sink line current
xcopy4 nref eref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four units, the sink line current
xcopy_p1 pbias eref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units, the source line current
xcopy_p2 pbias eref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units, the source line current

* sense string, 66 units of the ladder resistor
xrs1 vres rs1 vss sky130_fd_pr__res_high_po w=2.85 l=3.8 $ ladder unit, so the ratio to the string holds over the corners
xrs2 rs1 rs2 vss sky130_fd_pr__res_high_po w=2.85 l=3.8 $ ladder unit, so the ratio to the string holds over the corners
xrs3 rs2 rs3 vss sky130_fd_pr__res_high_po w=2.85 l=3.8 $ ladder unit, so the ratio to the string holds over the corners
xrs4 rs3 rs4 vss sky130_fd_pr__res_high_po w=2.85 l=3.8 $ ladder unit, so the ratio to the string holds over the corners
xrs5 rs4 rs5 vss sky130_fd_pr__res_high_po w=2.85 l=3.8 $ ladder unit, so the ratio to the string holds over the corners
xrs6 rs5 rs6 vss sky130_fd_pr__res_high_po w=2.85 l=3.8 $ ladder unit, so the ratio to the string holds over the corners
xrs7 rs6 rs7 vss sky130_fd_pr__res_high_po w=2.85 l=3.8 $ ladder unit, so the ratio to the string holds over the corners
xrs8 rs7 rs8 vss sky130_fd_pr__res_high_po w=2.85 l=3.8 $ ladder unit, so the ratio to the string holds over the corners
xrs9 rs8 rs9 vss sky130_fd_pr__res_high_po w=2.85 l=3.8 $ ladder unit, so the ratio to the string holds over the corners
xrs10 rs9 rs10 vss sky130_fd_pr__res_high_po w=2.85 l=3.8 $ ladder unit, so the ratio to the string holds over the corners
xrs11 rs10 rs11 vss sky130_fd_pr__res_high_po w=2.85 l=3.8 $ ladder unit, so the ratio to the string holds over the corners
xrs12 rs11 rs12 vss sky130_fd_pr__res_high_po w=2.85 l=3.8 $ ladder unit, so the ratio to the string holds over the corners
xrs13 rs12 rs13 vss sky130_fd_pr__res_high_po w=2.85 l=3.8 $ ladder unit, so the ratio to the string holds over the corners
xrs14 rs13 rs14 vss sky130_fd_pr__res_high_po w=2.85 l=3.8 $ ladder unit, so the ratio to the string holds over the corners
xrs15 rs14 rs15 vss sky130_fd_pr__res_high_po w=2.85 l=3.8 $ ladder unit, so the ratio to the string holds over the corners
xrs16 rs15 rs16 vss sky130_fd_pr__res_high_po w=2.85 l=3.8 $ ladder unit, so the ratio to the string holds over the corners
xrs17 rs16 rs17 vss sky130_fd_pr__res_high_po w=2.85 l=3.8 $ ladder unit, so the ratio to the string holds over the corners
xrs18 rs17 rs18 vss sky130_fd_pr__res_high_po w=2.85 l=3.8 $ ladder unit, so the ratio to the string holds over the corners
xrs19 rs18 rs19 vss sky130_fd_pr__res_high_po w=2.85 l=3.8 $ ladder unit, so the ratio to the string holds over the corners
xrs20 rs19 rs20 vss sky130_fd_pr__res_high_po w=2.85 l=3.8 $ ladder unit, so the ratio to the string holds over the corners
xrs21 rs20 rs21 vss sky130_fd_pr__res_high_po w=2.85 l=3.8 $ ladder unit, so the ratio to the string holds over the corners
xrs22 rs21 rs22 vss sky130_fd_pr__res_high_po w=2.85 l=3.8 $ ladder unit, so the ratio to the string holds over the corners
xrs23 rs22 rs23 vss sky130_fd_pr__res_high_po w=2.85 l=3.8 $ ladder unit, so the ratio to the string holds over the corners
xrs24 rs23 rs24 vss sky130_fd_pr__res_high_po w=2.85 l=3.8 $ ladder unit, so the ratio to the string holds over the corners
xrs25 rs24 rs25 vss sky130_fd_pr__res_high_po w=2.85 l=3.8 $ ladder unit, so the ratio to the string holds over the corners
xrs26 rs25 rs26 vss sky130_fd_pr__res_high_po w=2.85 l=3.8 $ ladder unit, so the ratio to the string holds over the corners
xrs27 rs26 rs27 vss sky130_fd_pr__res_high_po w=2.85 l=3.8 $ ladder unit, so the ratio to the string holds over the corners
xrs28 rs27 rs28 vss sky130_fd_pr__res_high_po w=2.85 l=3.8 $ ladder unit, so the ratio to the string holds over the corners
xrs29 rs28 rs29 vss sky130_fd_pr__res_high_po w=2.85 l=3.8 $ ladder unit, so the ratio to the string holds over the corners
xrs30 rs29 rs30 vss sky130_fd_pr__res_high_po w=2.85 l=3.8 $ ladder unit, so the ratio to the string holds over the corners
xrs31 rs30 rs31 vss sky130_fd_pr__res_high_po w=2.85 l=3.8 $ ladder unit, so the ratio to the string holds over the corners
xrs32 rs31 rs32 vss sky130_fd_pr__res_high_po w=2.85 l=3.8 $ ladder unit, so the ratio to the string holds over the corners
xrs33 rs32 rs33 vss sky130_fd_pr__res_high_po w=2.85 l=3.8 $ ladder unit, so the ratio to the string holds over the corners
xrs34 rs33 rs34 vss sky130_fd_pr__res_high_po w=2.85 l=3.8 $ ladder unit, so the ratio to the string holds over the corners
xrs35 rs34 rs35 vss sky130_fd_pr__res_high_po w=2.85 l=3.8 $ ladder unit, so the ratio to the string holds over the corners
xrs36 rs35 rs36 vss sky130_fd_pr__res_high_po w=2.85 l=3.8 $ ladder unit, so the ratio to the string holds over the corners
xrs37 rs36 rs37 vss sky130_fd_pr__res_high_po w=2.85 l=3.8 $ ladder unit, so the ratio to the string holds over the corners
xrs38 rs37 rs38 vss sky130_fd_pr__res_high_po w=2.85 l=3.8 $ ladder unit, so the ratio to the string holds over the corners
xrs39 rs38 rs39 vss sky130_fd_pr__res_high_po w=2.85 l=3.8 $ ladder unit, so the ratio to the string holds over the corners
xrs40 rs39 rs40 vss sky130_fd_pr__res_high_po w=2.85 l=3.8 $ ladder unit, so the ratio to the string holds over the corners
xrs41 rs40 rs41 vss sky130_fd_pr__res_high_po w=2.85 l=3.8 $ ladder unit, so the ratio to the string holds over the corners
xrs42 rs41 rs42 vss sky130_fd_pr__res_high_po w=2.85 l=3.8 $ ladder unit, so the ratio to the string holds over the corners
xrs43 rs42 rs43 vss sky130_fd_pr__res_high_po w=2.85 l=3.8 $ ladder unit, so the ratio to the string holds over the corners
xrs44 rs43 rs44 vss sky130_fd_pr__res_high_po w=2.85 l=3.8 $ ladder unit, so the ratio to the string holds over the corners
xrs45 rs44 rs45 vss sky130_fd_pr__res_high_po w=2.85 l=3.8 $ ladder unit, so the ratio to the string holds over the corners
xrs46 rs45 rs46 vss sky130_fd_pr__res_high_po w=2.85 l=3.8 $ ladder unit, so the ratio to the string holds over the corners
xrs47 rs46 rs47 vss sky130_fd_pr__res_high_po w=2.85 l=3.8 $ ladder unit, so the ratio to the string holds over the corners
xrs48 rs47 rs48 vss sky130_fd_pr__res_high_po w=2.85 l=3.8 $ ladder unit, so the ratio to the string holds over the corners
xrs49 rs48 rs49 vss sky130_fd_pr__res_high_po w=2.85 l=3.8 $ ladder unit, so the ratio to the string holds over the corners
xrs50 rs49 rs50 vss sky130_fd_pr__res_high_po w=2.85 l=3.8 $ ladder unit, so the ratio to the string holds over the corners
xrs51 rs50 rs51 vss sky130_fd_pr__res_high_po w=2.85 l=3.8 $ ladder unit, so the ratio to the string holds over the corners
xrs52 rs51 rs52 vss sky130_fd_pr__res_high_po w=2.85 l=3.8 $ ladder unit, so the ratio to the string holds over the corners
xrs53 rs52 rs53 vss sky130_fd_pr__res_high_po w=2.85 l=3.8 $ ladder unit, so the ratio to the string holds over the corners
xrs54 rs53 rs54 vss sky130_fd_pr__res_high_po w=2.85 l=3.8 $ ladder unit, so the ratio to the string holds over the corners
xrs55 rs54 rs55 vss sky130_fd_pr__res_high_po w=2.85 l=3.8 $ ladder unit, so the ratio to the string holds over the corners
xrs56 rs55 rs56 vss sky130_fd_pr__res_high_po w=2.85 l=3.8 $ ladder unit, so the ratio to the string holds over the corners
xrs57 rs56 rs57 vss sky130_fd_pr__res_high_po w=2.85 l=3.8 $ ladder unit, so the ratio to the string holds over the corners
xrs58 rs57 rs58 vss sky130_fd_pr__res_high_po w=2.85 l=3.8 $ ladder unit, so the ratio to the string holds over the corners
xrs59 rs58 rs59 vss sky130_fd_pr__res_high_po w=2.85 l=3.8 $ ladder unit, so the ratio to the string holds over the corners
xrs60 rs59 rs60 vss sky130_fd_pr__res_high_po w=2.85 l=3.8 $ ladder unit, so the ratio to the string holds over the corners
xrs61 rs60 rs61 vss sky130_fd_pr__res_high_po w=2.85 l=3.8 $ ladder unit, so the ratio to the string holds over the corners
xrs62 rs61 rs62 vss sky130_fd_pr__res_high_po w=2.85 l=3.8 $ ladder unit, so the ratio to the string holds over the corners
xrs63 rs62 rs63 vss sky130_fd_pr__res_high_po w=2.85 l=3.8 $ ladder unit, so the ratio to the string holds over the corners
xrs64 rs63 rs64 vss sky130_fd_pr__res_high_po w=2.85 l=3.8 $ ladder unit, so the ratio to the string holds over the corners
xrs65 rs64 rs65 vss sky130_fd_pr__res_high_po w=2.85 l=3.8 $ ladder unit, so the ratio to the string holds over the corners
xrs66 rs65 vss vss sky130_fd_pr__res_high_po w=2.85 l=3.8 $ ladder unit, so the ratio to the string holds over the corners

* sink line, 0.3 uA a unit
* Both lines are driven from the loop in parallel, so each settles within about 60 ns of en. The
* reference diodes carry 20 uA, twice the DAC total, to charge the unit gates faster.
xref_n1 nref nref ref_s vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=8 mult=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 8 of 64 units, 20 uA in all
xref_n2 nref nref ref_s vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=8 mult=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 8 of 64 units, 20 uA in all
xref_n3 nref nref ref_s vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=8 mult=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 8 of 64 units, 20 uA in all
xref_n4 nref nref ref_s vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=8 mult=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 8 of 64 units, 20 uA in all
xref_n5 nref nref ref_s vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=8 mult=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 8 of 64 units, 20 uA in all
xref_n6 nref nref ref_s vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=8 mult=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 8 of 64 units, 20 uA in all
xref_n7 nref nref ref_s vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=8 mult=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 8 of 64 units, 20 uA in all
xref_n8 nref nref ref_s vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=8 mult=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 8 of 64 units, 20 uA in all
xref_sw ref_s en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copies the DAC source switch at the same current density
xnref_off nref en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the sink DACs off

* source line
xpref_d pbias pbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ turns the 10 uA around
xpref_n1 pref pbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA into the source diode, short enough to stay saturated at 0.35 V
xpref_n2 pref pbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA into the source diode, short enough to stay saturated at 0.35 V
xpbias_off pbias en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the turn-around off
xpref_p1 pref pref pref_t vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 m=8 mult=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 8 of 64 units, 20 uA in all
xpref_p2 pref pref pref_t vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 m=8 mult=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 8 of 64 units, 20 uA in all
xpref_p3 pref pref pref_t vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 m=8 mult=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 8 of 64 units, 20 uA in all
xpref_p4 pref pref pref_t vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 m=8 mult=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 8 of 64 units, 20 uA in all
xpref_p5 pref pref pref_t vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 m=8 mult=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 8 of 64 units, 20 uA in all
xpref_p6 pref pref pref_t vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 m=8 mult=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 8 of 64 units, 20 uA in all
xpref_p7 pref pref pref_t vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 m=8 mult=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 8 of 64 units, 20 uA in all
xpref_p8 pref pref pref_t vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 m=8 mult=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 8 of 64 units, 20 uA in all
xpref_psw pref_t en_b vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copies the DAC source switch at the same current density
xpref_off pref en vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the source DACs off

* code inverters for the sourcing DACs
xcinv_p5 code_b5 code5 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic gate
xcinv_n5 code_b5 code5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic gate
xcinv_p6 code_b6 code6 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic gate
xcinv_n6 code_b6 code6 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic gate
xcinv_p7 code_b7 code7 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic gate
xcinv_n7 code_b7 code7 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic gate
xcinv_p8 code_b8 code8 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic gate
xcinv_n8 code_b8 code8 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic gate
xcinv_p9 code_b9 code9 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic gate
xcinv_n9 code_b9 code9 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic gate
xcinv_p10 code_b10 code10 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic gate
xcinv_n10 code_b10 code10 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic gate
xcinv_p11 code_b11 code11 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic gate
xcinv_n11 code_b11 code11 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic gate
xcinv_p12 code_b12 code12 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic gate
xcinv_n12 code_b12 code12 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic gate
xcinv_p13 code_b13 code13 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic gate
xcinv_n13 code_b13 code13 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic gate
xcinv_p14 code_b14 code14 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic gate
xcinv_n14 code_b14 code14 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic gate

* outer-low sink DAC into t1
xsk0 t1 nref sks0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ bit 0, 1 units
xsk_sw0 sks0 code0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ rail switch, conducts fully at every corner
xsk1 t1 nref sks1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=2 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ bit 1, 2 units
xsk_sw1 sks1 code1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ rail switch, conducts fully at every corner
xsk2 t1 nref sks2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=4 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ bit 2, 4 units
xsk_sw2 sks2 code2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ rail switch, conducts fully at every corner
xsk3 t1 nref sks3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=8 mult=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ bit 3, 8 units
xsk_sw3 sks3 code3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ rail switch, conducts fully at every corner
xsk4 t1 nref sks4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ bit 4, 16 units
xsk_sw4 sks4 code4 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=16 mult=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ rail switch, conducts fully at every corner

* middle sink DAC into t2
xsk5 t2 nref sks5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ bit 0, 1 units
xsk_sw5 sks5 code5 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ rail switch, conducts fully at every corner
xsk6 t2 nref sks6 vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=2 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ bit 1, 2 units
xsk_sw6 sks6 code6 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ rail switch, conducts fully at every corner
xsk7 t2 nref sks7 vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=4 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ bit 2, 4 units
xsk_sw7 sks7 code7 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ rail switch, conducts fully at every corner
xsk8 t2 nref sks8 vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=8 mult=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ bit 3, 8 units
xsk_sw8 sks8 code8 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ rail switch, conducts fully at every corner
xsk9 t2 nref sks9 vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ bit 4, 16 units
xsk_sw9 sks9 code9 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=16 mult=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ rail switch, conducts fully at every corner

* middle source DAC into t3
xsr5 t3 pref srs5 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ bit 0, 1 units
xsr_sw5 srs5 code_b5 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ rail switch, conducts fully at every corner
xsr6 t3 pref srs6 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 m=2 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ bit 1, 2 units
xsr_sw6 srs6 code_b6 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ rail switch, conducts fully at every corner
xsr7 t3 pref srs7 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 m=4 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ bit 2, 4 units
xsr_sw7 srs7 code_b7 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ rail switch, conducts fully at every corner
xsr8 t3 pref srs8 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 m=8 mult=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ bit 3, 8 units
xsr_sw8 srs8 code_b8 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ rail switch, conducts fully at every corner
xsr9 t3 pref srs9 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ bit 4, 16 units
xsr_sw9 srs9 code_b9 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=16 mult=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ rail switch, conducts fully at every corner

* outer-high source DAC into t4
xsr10 t4 pref srs10 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ bit 0, 1 units
xsr_sw10 srs10 code_b10 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ rail switch, conducts fully at every corner
xsr11 t4 pref srs11 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 m=2 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ bit 1, 2 units
xsr_sw11 srs11 code_b11 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ rail switch, conducts fully at every corner
xsr12 t4 pref srs12 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 m=4 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ bit 2, 4 units
xsr_sw12 srs12 code_b12 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ rail switch, conducts fully at every corner
xsr13 t4 pref srs13 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 m=8 mult=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ bit 3, 8 units
xsr_sw13 srs13 code_b13 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ rail switch, conducts fully at every corner
xsr14 t4 pref srs14 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ bit 4, 16 units
xsr_sw14 srs14 code_b14 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=16 mult=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ rail switch, conducts fully at every corner

* resistor string, 625 ohm units
* The outer segments are four units and each half of the middle segment is one, so equal codes give
* equal steps and the head resistance scales with the body.
xr1 t1 ra1 vss sky130_fd_pr__res_high_po w=2.85 l=3.8 $ 625 ohm, 12.5 mV a step at code 16
xr2 ra1 ra2 vss sky130_fd_pr__res_high_po w=2.85 l=3.8 $ 625 ohm, 12.5 mV a step at code 16
xr3 ra2 ra3 vss sky130_fd_pr__res_high_po w=2.85 l=3.8 $ 625 ohm, 12.5 mV a step at code 16
xr4 ra3 t2 vss sky130_fd_pr__res_high_po w=2.85 l=3.8 $ 625 ohm, 12.5 mV a step at code 16
xr5 t2 mid vss sky130_fd_pr__res_high_po w=2.85 l=3.8 $ 625 ohm, 12.5 mV a step at code 16
xr6 mid t3 vss sky130_fd_pr__res_high_po w=2.85 l=3.8 $ 625 ohm, 12.5 mV a step at code 16
xr7 t3 rb1 vss sky130_fd_pr__res_high_po w=2.85 l=3.8 $ 625 ohm, 12.5 mV a step at code 16
xr8 rb1 rb2 vss sky130_fd_pr__res_high_po w=2.85 l=3.8 $ 625 ohm, 12.5 mV a step at code 16
xr9 rb2 rb3 vss sky130_fd_pr__res_high_po w=2.85 l=3.8 $ 625 ohm, 12.5 mV a step at code 16
xr10 rb3 t4 vss sky130_fd_pr__res_high_po w=2.85 l=3.8 $ 625 ohm, 12.5 mV a step at code 16
cw_mid mid vss 10f
cw_t1 t1 vss 10f
cw_t2 t2 vss 10f
cw_t3 t3 vss 10f
cw_t4 t4 vss 10f

.ends offset_ladder_core
