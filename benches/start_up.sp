* Bias start-up after a slow supply ramp

* cells
.include ../cells/bias_gen.spice
.include ../cells/boost_switch.spice

* supply ramp with en low, then en
vdda vdda 0 pwl(0 0 2u {vdd})
ven en_src 0 pwl(0 0 2.2u 0 2.2002u {vdd})
ren en_src en 100

* fast_settle stays high through start-up, as the sequencer holds it after en
vfs fs_src 0 pwl(0 0 2u {vdd})
rfs fs_src fs 100
vfine fine 0 0

* bias generator and its block loads
xbias en en_b fs fine x_sense vbn_ref vbp_ref vmid vcm_mix ib_ladn ib_ladp ib_ampn ib_ampp ib_gmi ib_gmq ib_settle vdda 0 bias_gen
.subckt bias_load_diode in vss
xd in in vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends bias_load_diode
xl1 ib_ladn 0 bias_load_diode
xl2 ib_ladp 0 bias_load_diode
xl3 ib_ampn 0 bias_load_diode
xl4 ib_ampp 0 bias_load_diode
xl5 ib_gmi 0 bias_load_diode
xl6 ib_gmq 0 bias_load_diode
xl7 ib_settle 0 bias_load_diode

* mixer precharge load and amplifier inputs, stand-ins
* x_sense is held at mid-supply by a divider in place of the slice bank.
cmix vcm_mix 0 30p
cvbn vbn_ref 0 0.2p
cvbp vbp_ref 0 0.2p
rxs_top vdda x_sense 40k
rxs_bottom x_sense 0 40k

.save v(vcm_mix) @m.xbias.xcore.xc1.msky130_fd_pr__nfet_01v8[id]

.control
set num_threads=1
echo "start_up: 2 us supply ramp, en at 2.2 us"
tran 1n 2.6u
let iref = @m.xbias.xcore.xc1.msky130_fd_pr__nfet_01v8[id]
meas tran i_off find iref at=2.19u > /dev/null
meas tran i_final find iref at=2.59u > /dev/null
let i_half = i_final/2
let t_half = -1
meas tran t_half when iref=i_half rise=1 from=2.2u > /dev/null
let i_final_ua = 1e6*i_final
let i_off_na = 1e9*i_off
echo "start_up: reference current $&i_off_na nA before en, $&i_final_ua uA at the end"
if t_half > 2.2u
  let start_ns = 1e9*(t_half-2.2u)
  echo "start_ns = $&start_ns"
else
  echo "Error: start_up: the reference never reached half its final current"
end
.endc
.end
