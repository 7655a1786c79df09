* Bootstrapped switch
* Passes a node that sits near mid-supply, where a rail-driven switch is off at ss_cold. Used on
* the slice nMOS gates in gate_settle and on the trim gate hold in bias_gen. The boosted gate is a
* port so that a loop bench can set it at its bootstrapped level, which an operating point, holding
* no charge on the capacitor, does not reach.
* While en_on is low the capacitor charges to vdda. While it is high the capacitor sits between
* the input and the switch gate, so the switch sees vdda of gate drive at any input level.
.subckt boost_switch in en_on en_on_b out boost vdda vss
xsw in boost out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.8 kohm at ss_cold, small so its charge moves a slice gate by under 1 mV when it opens

* bootstrap capacitor
xcb top bottom sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF, ten times the boost node, bottom plate on the driven side
xchg top boost vdda top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ recharges the top plate, well on the top plate
xbot bottom en_on_b bot_cut vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ enable
xbot_slow bot_cut vdda vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak, so the bottom plate falls only after the switch is off

* boost on
xlift top pass_gate boost top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ joins the top plate to the switch gate
xin_b in boost bottom vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lifts the bottom plate to the input
xpg_b pass_gate boost bottom vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds pass_gate one vdda below the top plate
xpg_k pass_gate en_on bottom vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ starts the boost
xpg_off pass_gate en_on vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the lift device off

* boost off
* The cascode keeps the pull-down's drain at no more than vdda while the boost node sits above it.
xoff_c boost vdda off_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode
xoff off_mid en_on_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the switch off within a few hundred ps
.ends boost_switch
