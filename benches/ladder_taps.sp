* Ladder tap steps and mid-node hold

* cells
.include ../cells/bias_gen.spice
.include ../cells/boost_switch.spice
.include ../cells/offset_ladder.spice
.include ../cells/ladder_amp.spice
.include ../cells/slice_bank.spice
.include include/codes_nominal.spice

* supply and controls
vdda vdda 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 100
vfs fs_src 0 0
rfs fs_src fs 100
vfine fine 0 0

* source
rsrc rf_in src 50
vsrc src 0 0

* bias, ladders and slice bank, wired as in rx_unit
* The gate fast settle and the mixer are left out, with a diode for the gate fast settle's bias
* input. With fast_settle low they carry no DC current from the taps or the slice outputs, and
* without them a run takes about half as long.
xbias en en_b fs fine x_sense vbn_ref vbp_ref vmid vcm_mix ib_ladn ib_ladp ib_ampn ib_ampp ib_gmi ib_gmq ib_settle vdda 0 bias_gen
xgmi ib_gmi ib_gmi 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsettle_bias ib_settle ib_settle 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgmq ib_gmq ib_gmq 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xladn code_n0 code_n1 code_n2 code_n3 code_n4 code_n5 code_n6 code_n7 code_n8 code_n9 code_n10 code_n11 code_n12 code_n13 code_n14
+ midn tn1 tn2 tn3 tn4 ib_ladn en vdda 0 offset_ladder
xladp code_p0 code_p1 code_p2 code_p3 code_p4 code_p5 code_p6 code_p7 code_p8 code_p9 code_p10 code_p11 code_p12 code_p13 code_p14
+ midp tp1 tp2 tp3 tp4 ib_ladp en vdda 0 offset_ladder
xampn vbn_ref midn midn ib_ampn en fs fine 0 vdda 0 ladder_amp
xampp vbp_ref midp midp ib_ampp en fs fine vdda vdda 0 ladder_amp
xbank rf_in tn1 tn2 tn3 tn4 tp1 tp2 tp3 tp4 gn1 gn2 gn3 gn4 gp1 gp2 gp3 gp4 en en_b
+ out1 out2 out3 out4 x x x x x x_sense vdda 0 slice_bank

* Each case sets the outer-low, middle and outer-high codes of both ladders. The first case is
* the nominal code, which gives the unit step, and the last four are the extreme unequal codes,
* where the mid hold is checked. The middle step carries both middle DACs and half of each outer
* DAC, so its expected value is (low + 2 middle + high)/4 units. Each step error is taken
* against 31 units.
.control
set num_threads=1
op
let vd = v(vdda)
set vd = "$&vd"
set low_codes = ( 16 0 8 24 31 16 16 16 16 16 16 16 16 31 0 31 0 )
set middle_codes = ( 16 16 16 16 16 0 8 24 31 16 16 16 16 16 16 31 31 )
set high_codes = ( 16 16 16 16 16 16 16 16 16 0 8 24 31 0 31 0 31 )
set hold_from = 14
set worst_pct = 0
set worst_mid = 0
set case = 1
repeat $#low_codes
  set code_low = $low_codes[$case]
  set code_middle = $middle_codes[$case]
  set code_high = $high_codes[$case]
  echo "ladder_taps: codes $code_low/$code_middle/$code_high"

  * drive the five bits of each segment on both ladders
  let segment = 0
  foreach code $code_low $code_middle $code_high
    let bit = 0
    repeat 5
      let source = 5*segment + bit
      let level = $vd * (floor($code / 2^bit) - 2*floor($code / 2^(bit+1)))
      alter vcode_n$&source dc = $&level
      alter vcode_p$&source dc = $&level
      let bit = bit + 1
    end
    let segment = segment + 1
  end
  op

  * take the unit step and the step at the nominal code
  if $case = 1
    let unit_n = (v(tn2)-v(tn1))/16
    let unit_p = (v(tp2)-v(tp1))/16
    set units = ( "$&unit_n" "$&unit_p" )
    let dv_n = 1000*(v(tn4)-v(tn1))/3
    let dv_p = 1000*(v(tp4)-v(tp1))/3
    set dv_n = "$&dv_n"
    set dv_p = "$&dv_p"
  end

  * compare each segment's step with the design relation
  set position = 1
  foreach ladder n p
    let unit = $units[$position]
    let low_err = abs(v(t{$ladder}2) - v(t{$ladder}1) - $code_low * unit)/(31*unit)
    let middle_err = abs(v(t{$ladder}3) - v(t{$ladder}2) - ($code_low + 2 * $code_middle + $code_high)/4*unit)/(31*unit)
    let high_err = abs(v(t{$ladder}4) - v(t{$ladder}3) - $code_high * unit)/(31*unit)
    let outer_err = (low_err+high_err+abs(low_err-high_err))/2
    let err = 50*(outer_err+middle_err+abs(outer_err-middle_err))
    if err > $worst_pct
      set worst_pct = "$&err"
    end
    if $case >= $hold_from
      let err = 1000*abs(v(mid{$ladder})-v(vb{$ladder}_ref))
      if err > $worst_mid
        set worst_mid = "$&err"
      end
    end
    let next = $position + 1
    set position = "$&next"
  end
  let next = $case + 1
  set case = "$&next"
end

* report the step farther from 12.5 mV
echo "ladder_taps: N ladder step $dv_n mV, P ladder step $dv_p mV at the nominal code"
let dv_worst = $dv_n
if abs($dv_p - 12.5) > abs($dv_n - 12.5)
  let dv_worst = $dv_p
end
echo "dv_mv = $&dv_worst"
echo "dv_code_error_pct = $worst_pct"
echo "mid_error_mv = $worst_mid"
.endc
.end
