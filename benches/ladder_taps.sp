* Ladder tap steps and mid-node hold

* cells
.include ../cells/bias_gen.spice
.include ../cells/offset_ladder.spice
.include ../cells/ladder_amp.spice
.include ../cells/slice_bank.spice
.include ../cells/gate_settle.spice
.include ../cells/sampling_mixer.spice
.include include/codes_nominal.spice

* supply and controls
vdda vdda 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 100
vfs fs_src 0 0
rfs fs_src fs 100
vfine fine 0 0
vfsb fsb_src 0 {vdd}
rfsb fsb_src fsb 100

* source
rsrc rf_in src 50
vsrc src 0 0

* mixer load with the I+ phase held on
vphi_ip phi_ip 0 {vdd}
vphi_qp phi_qp 0 0
vphi_in phi_in 0 0
vphi_qn phi_qn 0 0

* bias, ladders, slice bank and mixer
.include include/front.spice

* The middle step carries both middle DACs and half of each outer DAC, so its expected value
* is (low + 2 middle + high)/4 units. Each step error is taken against 31 units.
.control
set num_threads=1
op
let vd = v(vdda)
set vd = "$&vd"
echo "ladder_taps: codes 16/16/16"
alter vcode_n0 dc = 0
alter vcode_p0 dc = 0
alter vcode_n1 dc = 0
alter vcode_p1 dc = 0
alter vcode_n2 dc = 0
alter vcode_p2 dc = 0
alter vcode_n3 dc = 0
alter vcode_p3 dc = 0
alter vcode_n4 dc = $vd
alter vcode_p4 dc = $vd
alter vcode_n5 dc = 0
alter vcode_p5 dc = 0
alter vcode_n6 dc = 0
alter vcode_p6 dc = 0
alter vcode_n7 dc = 0
alter vcode_p7 dc = 0
alter vcode_n8 dc = 0
alter vcode_p8 dc = 0
alter vcode_n9 dc = $vd
alter vcode_p9 dc = $vd
alter vcode_n10 dc = 0
alter vcode_p10 dc = 0
alter vcode_n11 dc = 0
alter vcode_p11 dc = 0
alter vcode_n12 dc = 0
alter vcode_p12 dc = 0
alter vcode_n13 dc = 0
alter vcode_p13 dc = 0
alter vcode_n14 dc = $vd
alter vcode_p14 dc = $vd
op
set lt_plot0 = $curplot
echo "ladder_taps: codes 0/16/16"
alter vcode_n0 dc = 0
alter vcode_p0 dc = 0
alter vcode_n1 dc = 0
alter vcode_p1 dc = 0
alter vcode_n2 dc = 0
alter vcode_p2 dc = 0
alter vcode_n3 dc = 0
alter vcode_p3 dc = 0
alter vcode_n4 dc = 0
alter vcode_p4 dc = 0
alter vcode_n5 dc = 0
alter vcode_p5 dc = 0
alter vcode_n6 dc = 0
alter vcode_p6 dc = 0
alter vcode_n7 dc = 0
alter vcode_p7 dc = 0
alter vcode_n8 dc = 0
alter vcode_p8 dc = 0
alter vcode_n9 dc = $vd
alter vcode_p9 dc = $vd
alter vcode_n10 dc = 0
alter vcode_p10 dc = 0
alter vcode_n11 dc = 0
alter vcode_p11 dc = 0
alter vcode_n12 dc = 0
alter vcode_p12 dc = 0
alter vcode_n13 dc = 0
alter vcode_p13 dc = 0
alter vcode_n14 dc = $vd
alter vcode_p14 dc = $vd
op
set lt_plot1 = $curplot
echo "ladder_taps: codes 8/16/16"
alter vcode_n0 dc = 0
alter vcode_p0 dc = 0
alter vcode_n1 dc = 0
alter vcode_p1 dc = 0
alter vcode_n2 dc = 0
alter vcode_p2 dc = 0
alter vcode_n3 dc = $vd
alter vcode_p3 dc = $vd
alter vcode_n4 dc = 0
alter vcode_p4 dc = 0
alter vcode_n5 dc = 0
alter vcode_p5 dc = 0
alter vcode_n6 dc = 0
alter vcode_p6 dc = 0
alter vcode_n7 dc = 0
alter vcode_p7 dc = 0
alter vcode_n8 dc = 0
alter vcode_p8 dc = 0
alter vcode_n9 dc = $vd
alter vcode_p9 dc = $vd
alter vcode_n10 dc = 0
alter vcode_p10 dc = 0
alter vcode_n11 dc = 0
alter vcode_p11 dc = 0
alter vcode_n12 dc = 0
alter vcode_p12 dc = 0
alter vcode_n13 dc = 0
alter vcode_p13 dc = 0
alter vcode_n14 dc = $vd
alter vcode_p14 dc = $vd
op
set lt_plot2 = $curplot
echo "ladder_taps: codes 24/16/16"
alter vcode_n0 dc = 0
alter vcode_p0 dc = 0
alter vcode_n1 dc = 0
alter vcode_p1 dc = 0
alter vcode_n2 dc = 0
alter vcode_p2 dc = 0
alter vcode_n3 dc = $vd
alter vcode_p3 dc = $vd
alter vcode_n4 dc = $vd
alter vcode_p4 dc = $vd
alter vcode_n5 dc = 0
alter vcode_p5 dc = 0
alter vcode_n6 dc = 0
alter vcode_p6 dc = 0
alter vcode_n7 dc = 0
alter vcode_p7 dc = 0
alter vcode_n8 dc = 0
alter vcode_p8 dc = 0
alter vcode_n9 dc = $vd
alter vcode_p9 dc = $vd
alter vcode_n10 dc = 0
alter vcode_p10 dc = 0
alter vcode_n11 dc = 0
alter vcode_p11 dc = 0
alter vcode_n12 dc = 0
alter vcode_p12 dc = 0
alter vcode_n13 dc = 0
alter vcode_p13 dc = 0
alter vcode_n14 dc = $vd
alter vcode_p14 dc = $vd
op
set lt_plot3 = $curplot
echo "ladder_taps: codes 31/16/16"
alter vcode_n0 dc = $vd
alter vcode_p0 dc = $vd
alter vcode_n1 dc = $vd
alter vcode_p1 dc = $vd
alter vcode_n2 dc = $vd
alter vcode_p2 dc = $vd
alter vcode_n3 dc = $vd
alter vcode_p3 dc = $vd
alter vcode_n4 dc = $vd
alter vcode_p4 dc = $vd
alter vcode_n5 dc = 0
alter vcode_p5 dc = 0
alter vcode_n6 dc = 0
alter vcode_p6 dc = 0
alter vcode_n7 dc = 0
alter vcode_p7 dc = 0
alter vcode_n8 dc = 0
alter vcode_p8 dc = 0
alter vcode_n9 dc = $vd
alter vcode_p9 dc = $vd
alter vcode_n10 dc = 0
alter vcode_p10 dc = 0
alter vcode_n11 dc = 0
alter vcode_p11 dc = 0
alter vcode_n12 dc = 0
alter vcode_p12 dc = 0
alter vcode_n13 dc = 0
alter vcode_p13 dc = 0
alter vcode_n14 dc = $vd
alter vcode_p14 dc = $vd
op
set lt_plot4 = $curplot
echo "ladder_taps: codes 16/0/16"
alter vcode_n0 dc = 0
alter vcode_p0 dc = 0
alter vcode_n1 dc = 0
alter vcode_p1 dc = 0
alter vcode_n2 dc = 0
alter vcode_p2 dc = 0
alter vcode_n3 dc = 0
alter vcode_p3 dc = 0
alter vcode_n4 dc = $vd
alter vcode_p4 dc = $vd
alter vcode_n5 dc = 0
alter vcode_p5 dc = 0
alter vcode_n6 dc = 0
alter vcode_p6 dc = 0
alter vcode_n7 dc = 0
alter vcode_p7 dc = 0
alter vcode_n8 dc = 0
alter vcode_p8 dc = 0
alter vcode_n9 dc = 0
alter vcode_p9 dc = 0
alter vcode_n10 dc = 0
alter vcode_p10 dc = 0
alter vcode_n11 dc = 0
alter vcode_p11 dc = 0
alter vcode_n12 dc = 0
alter vcode_p12 dc = 0
alter vcode_n13 dc = 0
alter vcode_p13 dc = 0
alter vcode_n14 dc = $vd
alter vcode_p14 dc = $vd
op
set lt_plot5 = $curplot
echo "ladder_taps: codes 16/8/16"
alter vcode_n0 dc = 0
alter vcode_p0 dc = 0
alter vcode_n1 dc = 0
alter vcode_p1 dc = 0
alter vcode_n2 dc = 0
alter vcode_p2 dc = 0
alter vcode_n3 dc = 0
alter vcode_p3 dc = 0
alter vcode_n4 dc = $vd
alter vcode_p4 dc = $vd
alter vcode_n5 dc = 0
alter vcode_p5 dc = 0
alter vcode_n6 dc = 0
alter vcode_p6 dc = 0
alter vcode_n7 dc = 0
alter vcode_p7 dc = 0
alter vcode_n8 dc = $vd
alter vcode_p8 dc = $vd
alter vcode_n9 dc = 0
alter vcode_p9 dc = 0
alter vcode_n10 dc = 0
alter vcode_p10 dc = 0
alter vcode_n11 dc = 0
alter vcode_p11 dc = 0
alter vcode_n12 dc = 0
alter vcode_p12 dc = 0
alter vcode_n13 dc = 0
alter vcode_p13 dc = 0
alter vcode_n14 dc = $vd
alter vcode_p14 dc = $vd
op
set lt_plot6 = $curplot
echo "ladder_taps: codes 16/24/16"
alter vcode_n0 dc = 0
alter vcode_p0 dc = 0
alter vcode_n1 dc = 0
alter vcode_p1 dc = 0
alter vcode_n2 dc = 0
alter vcode_p2 dc = 0
alter vcode_n3 dc = 0
alter vcode_p3 dc = 0
alter vcode_n4 dc = $vd
alter vcode_p4 dc = $vd
alter vcode_n5 dc = 0
alter vcode_p5 dc = 0
alter vcode_n6 dc = 0
alter vcode_p6 dc = 0
alter vcode_n7 dc = 0
alter vcode_p7 dc = 0
alter vcode_n8 dc = $vd
alter vcode_p8 dc = $vd
alter vcode_n9 dc = $vd
alter vcode_p9 dc = $vd
alter vcode_n10 dc = 0
alter vcode_p10 dc = 0
alter vcode_n11 dc = 0
alter vcode_p11 dc = 0
alter vcode_n12 dc = 0
alter vcode_p12 dc = 0
alter vcode_n13 dc = 0
alter vcode_p13 dc = 0
alter vcode_n14 dc = $vd
alter vcode_p14 dc = $vd
op
set lt_plot7 = $curplot
echo "ladder_taps: codes 16/31/16"
alter vcode_n0 dc = 0
alter vcode_p0 dc = 0
alter vcode_n1 dc = 0
alter vcode_p1 dc = 0
alter vcode_n2 dc = 0
alter vcode_p2 dc = 0
alter vcode_n3 dc = 0
alter vcode_p3 dc = 0
alter vcode_n4 dc = $vd
alter vcode_p4 dc = $vd
alter vcode_n5 dc = $vd
alter vcode_p5 dc = $vd
alter vcode_n6 dc = $vd
alter vcode_p6 dc = $vd
alter vcode_n7 dc = $vd
alter vcode_p7 dc = $vd
alter vcode_n8 dc = $vd
alter vcode_p8 dc = $vd
alter vcode_n9 dc = $vd
alter vcode_p9 dc = $vd
alter vcode_n10 dc = 0
alter vcode_p10 dc = 0
alter vcode_n11 dc = 0
alter vcode_p11 dc = 0
alter vcode_n12 dc = 0
alter vcode_p12 dc = 0
alter vcode_n13 dc = 0
alter vcode_p13 dc = 0
alter vcode_n14 dc = $vd
alter vcode_p14 dc = $vd
op
set lt_plot8 = $curplot
echo "ladder_taps: codes 16/16/0"
alter vcode_n0 dc = 0
alter vcode_p0 dc = 0
alter vcode_n1 dc = 0
alter vcode_p1 dc = 0
alter vcode_n2 dc = 0
alter vcode_p2 dc = 0
alter vcode_n3 dc = 0
alter vcode_p3 dc = 0
alter vcode_n4 dc = $vd
alter vcode_p4 dc = $vd
alter vcode_n5 dc = 0
alter vcode_p5 dc = 0
alter vcode_n6 dc = 0
alter vcode_p6 dc = 0
alter vcode_n7 dc = 0
alter vcode_p7 dc = 0
alter vcode_n8 dc = 0
alter vcode_p8 dc = 0
alter vcode_n9 dc = $vd
alter vcode_p9 dc = $vd
alter vcode_n10 dc = 0
alter vcode_p10 dc = 0
alter vcode_n11 dc = 0
alter vcode_p11 dc = 0
alter vcode_n12 dc = 0
alter vcode_p12 dc = 0
alter vcode_n13 dc = 0
alter vcode_p13 dc = 0
alter vcode_n14 dc = 0
alter vcode_p14 dc = 0
op
set lt_plot9 = $curplot
echo "ladder_taps: codes 16/16/8"
alter vcode_n0 dc = 0
alter vcode_p0 dc = 0
alter vcode_n1 dc = 0
alter vcode_p1 dc = 0
alter vcode_n2 dc = 0
alter vcode_p2 dc = 0
alter vcode_n3 dc = 0
alter vcode_p3 dc = 0
alter vcode_n4 dc = $vd
alter vcode_p4 dc = $vd
alter vcode_n5 dc = 0
alter vcode_p5 dc = 0
alter vcode_n6 dc = 0
alter vcode_p6 dc = 0
alter vcode_n7 dc = 0
alter vcode_p7 dc = 0
alter vcode_n8 dc = 0
alter vcode_p8 dc = 0
alter vcode_n9 dc = $vd
alter vcode_p9 dc = $vd
alter vcode_n10 dc = 0
alter vcode_p10 dc = 0
alter vcode_n11 dc = 0
alter vcode_p11 dc = 0
alter vcode_n12 dc = 0
alter vcode_p12 dc = 0
alter vcode_n13 dc = $vd
alter vcode_p13 dc = $vd
alter vcode_n14 dc = 0
alter vcode_p14 dc = 0
op
set lt_plot10 = $curplot
echo "ladder_taps: codes 16/16/24"
alter vcode_n0 dc = 0
alter vcode_p0 dc = 0
alter vcode_n1 dc = 0
alter vcode_p1 dc = 0
alter vcode_n2 dc = 0
alter vcode_p2 dc = 0
alter vcode_n3 dc = 0
alter vcode_p3 dc = 0
alter vcode_n4 dc = $vd
alter vcode_p4 dc = $vd
alter vcode_n5 dc = 0
alter vcode_p5 dc = 0
alter vcode_n6 dc = 0
alter vcode_p6 dc = 0
alter vcode_n7 dc = 0
alter vcode_p7 dc = 0
alter vcode_n8 dc = 0
alter vcode_p8 dc = 0
alter vcode_n9 dc = $vd
alter vcode_p9 dc = $vd
alter vcode_n10 dc = 0
alter vcode_p10 dc = 0
alter vcode_n11 dc = 0
alter vcode_p11 dc = 0
alter vcode_n12 dc = 0
alter vcode_p12 dc = 0
alter vcode_n13 dc = $vd
alter vcode_p13 dc = $vd
alter vcode_n14 dc = $vd
alter vcode_p14 dc = $vd
op
set lt_plot11 = $curplot
echo "ladder_taps: codes 16/16/31"
alter vcode_n0 dc = 0
alter vcode_p0 dc = 0
alter vcode_n1 dc = 0
alter vcode_p1 dc = 0
alter vcode_n2 dc = 0
alter vcode_p2 dc = 0
alter vcode_n3 dc = 0
alter vcode_p3 dc = 0
alter vcode_n4 dc = $vd
alter vcode_p4 dc = $vd
alter vcode_n5 dc = 0
alter vcode_p5 dc = 0
alter vcode_n6 dc = 0
alter vcode_p6 dc = 0
alter vcode_n7 dc = 0
alter vcode_p7 dc = 0
alter vcode_n8 dc = 0
alter vcode_p8 dc = 0
alter vcode_n9 dc = $vd
alter vcode_p9 dc = $vd
alter vcode_n10 dc = $vd
alter vcode_p10 dc = $vd
alter vcode_n11 dc = $vd
alter vcode_p11 dc = $vd
alter vcode_n12 dc = $vd
alter vcode_p12 dc = $vd
alter vcode_n13 dc = $vd
alter vcode_p13 dc = $vd
alter vcode_n14 dc = $vd
alter vcode_p14 dc = $vd
op
set lt_plot12 = $curplot
echo "ladder_taps: codes 31/16/0"
alter vcode_n0 dc = $vd
alter vcode_p0 dc = $vd
alter vcode_n1 dc = $vd
alter vcode_p1 dc = $vd
alter vcode_n2 dc = $vd
alter vcode_p2 dc = $vd
alter vcode_n3 dc = $vd
alter vcode_p3 dc = $vd
alter vcode_n4 dc = $vd
alter vcode_p4 dc = $vd
alter vcode_n5 dc = 0
alter vcode_p5 dc = 0
alter vcode_n6 dc = 0
alter vcode_p6 dc = 0
alter vcode_n7 dc = 0
alter vcode_p7 dc = 0
alter vcode_n8 dc = 0
alter vcode_p8 dc = 0
alter vcode_n9 dc = $vd
alter vcode_p9 dc = $vd
alter vcode_n10 dc = 0
alter vcode_p10 dc = 0
alter vcode_n11 dc = 0
alter vcode_p11 dc = 0
alter vcode_n12 dc = 0
alter vcode_p12 dc = 0
alter vcode_n13 dc = 0
alter vcode_p13 dc = 0
alter vcode_n14 dc = 0
alter vcode_p14 dc = 0
op
set lt_plot13 = $curplot
echo "ladder_taps: codes 0/16/31"
alter vcode_n0 dc = 0
alter vcode_p0 dc = 0
alter vcode_n1 dc = 0
alter vcode_p1 dc = 0
alter vcode_n2 dc = 0
alter vcode_p2 dc = 0
alter vcode_n3 dc = 0
alter vcode_p3 dc = 0
alter vcode_n4 dc = 0
alter vcode_p4 dc = 0
alter vcode_n5 dc = 0
alter vcode_p5 dc = 0
alter vcode_n6 dc = 0
alter vcode_p6 dc = 0
alter vcode_n7 dc = 0
alter vcode_p7 dc = 0
alter vcode_n8 dc = 0
alter vcode_p8 dc = 0
alter vcode_n9 dc = $vd
alter vcode_p9 dc = $vd
alter vcode_n10 dc = $vd
alter vcode_p10 dc = $vd
alter vcode_n11 dc = $vd
alter vcode_p11 dc = $vd
alter vcode_n12 dc = $vd
alter vcode_p12 dc = $vd
alter vcode_n13 dc = $vd
alter vcode_p13 dc = $vd
alter vcode_n14 dc = $vd
alter vcode_p14 dc = $vd
op
set lt_plot14 = $curplot
echo "ladder_taps: codes 31/31/0"
alter vcode_n0 dc = $vd
alter vcode_p0 dc = $vd
alter vcode_n1 dc = $vd
alter vcode_p1 dc = $vd
alter vcode_n2 dc = $vd
alter vcode_p2 dc = $vd
alter vcode_n3 dc = $vd
alter vcode_p3 dc = $vd
alter vcode_n4 dc = $vd
alter vcode_p4 dc = $vd
alter vcode_n5 dc = $vd
alter vcode_p5 dc = $vd
alter vcode_n6 dc = $vd
alter vcode_p6 dc = $vd
alter vcode_n7 dc = $vd
alter vcode_p7 dc = $vd
alter vcode_n8 dc = $vd
alter vcode_p8 dc = $vd
alter vcode_n9 dc = $vd
alter vcode_p9 dc = $vd
alter vcode_n10 dc = 0
alter vcode_p10 dc = 0
alter vcode_n11 dc = 0
alter vcode_p11 dc = 0
alter vcode_n12 dc = 0
alter vcode_p12 dc = 0
alter vcode_n13 dc = 0
alter vcode_p13 dc = 0
alter vcode_n14 dc = 0
alter vcode_p14 dc = 0
op
set lt_plot15 = $curplot
echo "ladder_taps: codes 0/31/31"
alter vcode_n0 dc = 0
alter vcode_p0 dc = 0
alter vcode_n1 dc = 0
alter vcode_p1 dc = 0
alter vcode_n2 dc = 0
alter vcode_p2 dc = 0
alter vcode_n3 dc = 0
alter vcode_p3 dc = 0
alter vcode_n4 dc = 0
alter vcode_p4 dc = 0
alter vcode_n5 dc = $vd
alter vcode_p5 dc = $vd
alter vcode_n6 dc = $vd
alter vcode_p6 dc = $vd
alter vcode_n7 dc = $vd
alter vcode_p7 dc = $vd
alter vcode_n8 dc = $vd
alter vcode_p8 dc = $vd
alter vcode_n9 dc = $vd
alter vcode_p9 dc = $vd
alter vcode_n10 dc = $vd
alter vcode_p10 dc = $vd
alter vcode_n11 dc = $vd
alter vcode_p11 dc = $vd
alter vcode_n12 dc = $vd
alter vcode_p12 dc = $vd
alter vcode_n13 dc = $vd
alter vcode_p13 dc = $vd
alter vcode_n14 dc = $vd
alter vcode_p14 dc = $vd
op
set lt_plot16 = $curplot

* steps of each segment against the design relation
let worst_pct = 0
let worst_mid = 0
let unit_n = ({$lt_plot0}.tn2-{$lt_plot0}.tn1)/16
let dv_n = 1000*(({$lt_plot0}.tn4-{$lt_plot0}.tn1)/3)
let err = abs(({$lt_plot0}.tn2-{$lt_plot0}.tn1)-16*unit_n)/(31*unit_n)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot0}.tn3-{$lt_plot0}.tn2)-16.0*unit_n)/(31*unit_n)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot0}.tn4-{$lt_plot0}.tn3)-16*unit_n)/(31*unit_n)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot1}.tn2-{$lt_plot1}.tn1)-0*unit_n)/(31*unit_n)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot1}.tn3-{$lt_plot1}.tn2)-12.0*unit_n)/(31*unit_n)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot1}.tn4-{$lt_plot1}.tn3)-16*unit_n)/(31*unit_n)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot2}.tn2-{$lt_plot2}.tn1)-8*unit_n)/(31*unit_n)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot2}.tn3-{$lt_plot2}.tn2)-14.0*unit_n)/(31*unit_n)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot2}.tn4-{$lt_plot2}.tn3)-16*unit_n)/(31*unit_n)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot3}.tn2-{$lt_plot3}.tn1)-24*unit_n)/(31*unit_n)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot3}.tn3-{$lt_plot3}.tn2)-18.0*unit_n)/(31*unit_n)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot3}.tn4-{$lt_plot3}.tn3)-16*unit_n)/(31*unit_n)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot4}.tn2-{$lt_plot4}.tn1)-31*unit_n)/(31*unit_n)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot4}.tn3-{$lt_plot4}.tn2)-19.75*unit_n)/(31*unit_n)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot4}.tn4-{$lt_plot4}.tn3)-16*unit_n)/(31*unit_n)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot5}.tn2-{$lt_plot5}.tn1)-16*unit_n)/(31*unit_n)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot5}.tn3-{$lt_plot5}.tn2)-8.0*unit_n)/(31*unit_n)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot5}.tn4-{$lt_plot5}.tn3)-16*unit_n)/(31*unit_n)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot6}.tn2-{$lt_plot6}.tn1)-16*unit_n)/(31*unit_n)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot6}.tn3-{$lt_plot6}.tn2)-12.0*unit_n)/(31*unit_n)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot6}.tn4-{$lt_plot6}.tn3)-16*unit_n)/(31*unit_n)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot7}.tn2-{$lt_plot7}.tn1)-16*unit_n)/(31*unit_n)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot7}.tn3-{$lt_plot7}.tn2)-20.0*unit_n)/(31*unit_n)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot7}.tn4-{$lt_plot7}.tn3)-16*unit_n)/(31*unit_n)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot8}.tn2-{$lt_plot8}.tn1)-16*unit_n)/(31*unit_n)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot8}.tn3-{$lt_plot8}.tn2)-23.5*unit_n)/(31*unit_n)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot8}.tn4-{$lt_plot8}.tn3)-16*unit_n)/(31*unit_n)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot9}.tn2-{$lt_plot9}.tn1)-16*unit_n)/(31*unit_n)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot9}.tn3-{$lt_plot9}.tn2)-12.0*unit_n)/(31*unit_n)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot9}.tn4-{$lt_plot9}.tn3)-0*unit_n)/(31*unit_n)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot10}.tn2-{$lt_plot10}.tn1)-16*unit_n)/(31*unit_n)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot10}.tn3-{$lt_plot10}.tn2)-14.0*unit_n)/(31*unit_n)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot10}.tn4-{$lt_plot10}.tn3)-8*unit_n)/(31*unit_n)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot11}.tn2-{$lt_plot11}.tn1)-16*unit_n)/(31*unit_n)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot11}.tn3-{$lt_plot11}.tn2)-18.0*unit_n)/(31*unit_n)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot11}.tn4-{$lt_plot11}.tn3)-24*unit_n)/(31*unit_n)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot12}.tn2-{$lt_plot12}.tn1)-16*unit_n)/(31*unit_n)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot12}.tn3-{$lt_plot12}.tn2)-19.75*unit_n)/(31*unit_n)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot12}.tn4-{$lt_plot12}.tn3)-31*unit_n)/(31*unit_n)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot13}.tn2-{$lt_plot13}.tn1)-31*unit_n)/(31*unit_n)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot13}.tn3-{$lt_plot13}.tn2)-15.75*unit_n)/(31*unit_n)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot13}.tn4-{$lt_plot13}.tn3)-0*unit_n)/(31*unit_n)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs({$lt_plot13}.midn-{$lt_plot13}.vbn_ref)
if err > worst_mid/1000
  let worst_mid = 1000*err
end
let err = abs(({$lt_plot14}.tn2-{$lt_plot14}.tn1)-0*unit_n)/(31*unit_n)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot14}.tn3-{$lt_plot14}.tn2)-15.75*unit_n)/(31*unit_n)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot14}.tn4-{$lt_plot14}.tn3)-31*unit_n)/(31*unit_n)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs({$lt_plot14}.midn-{$lt_plot14}.vbn_ref)
if err > worst_mid/1000
  let worst_mid = 1000*err
end
let err = abs(({$lt_plot15}.tn2-{$lt_plot15}.tn1)-31*unit_n)/(31*unit_n)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot15}.tn3-{$lt_plot15}.tn2)-23.25*unit_n)/(31*unit_n)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot15}.tn4-{$lt_plot15}.tn3)-0*unit_n)/(31*unit_n)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs({$lt_plot15}.midn-{$lt_plot15}.vbn_ref)
if err > worst_mid/1000
  let worst_mid = 1000*err
end
let err = abs(({$lt_plot16}.tn2-{$lt_plot16}.tn1)-0*unit_n)/(31*unit_n)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot16}.tn3-{$lt_plot16}.tn2)-23.25*unit_n)/(31*unit_n)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot16}.tn4-{$lt_plot16}.tn3)-31*unit_n)/(31*unit_n)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs({$lt_plot16}.midn-{$lt_plot16}.vbn_ref)
if err > worst_mid/1000
  let worst_mid = 1000*err
end
let unit_p = ({$lt_plot0}.tp2-{$lt_plot0}.tp1)/16
let dv_p = 1000*(({$lt_plot0}.tp4-{$lt_plot0}.tp1)/3)
let err = abs(({$lt_plot0}.tp2-{$lt_plot0}.tp1)-16*unit_p)/(31*unit_p)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot0}.tp3-{$lt_plot0}.tp2)-16.0*unit_p)/(31*unit_p)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot0}.tp4-{$lt_plot0}.tp3)-16*unit_p)/(31*unit_p)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot1}.tp2-{$lt_plot1}.tp1)-0*unit_p)/(31*unit_p)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot1}.tp3-{$lt_plot1}.tp2)-12.0*unit_p)/(31*unit_p)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot1}.tp4-{$lt_plot1}.tp3)-16*unit_p)/(31*unit_p)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot2}.tp2-{$lt_plot2}.tp1)-8*unit_p)/(31*unit_p)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot2}.tp3-{$lt_plot2}.tp2)-14.0*unit_p)/(31*unit_p)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot2}.tp4-{$lt_plot2}.tp3)-16*unit_p)/(31*unit_p)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot3}.tp2-{$lt_plot3}.tp1)-24*unit_p)/(31*unit_p)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot3}.tp3-{$lt_plot3}.tp2)-18.0*unit_p)/(31*unit_p)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot3}.tp4-{$lt_plot3}.tp3)-16*unit_p)/(31*unit_p)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot4}.tp2-{$lt_plot4}.tp1)-31*unit_p)/(31*unit_p)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot4}.tp3-{$lt_plot4}.tp2)-19.75*unit_p)/(31*unit_p)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot4}.tp4-{$lt_plot4}.tp3)-16*unit_p)/(31*unit_p)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot5}.tp2-{$lt_plot5}.tp1)-16*unit_p)/(31*unit_p)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot5}.tp3-{$lt_plot5}.tp2)-8.0*unit_p)/(31*unit_p)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot5}.tp4-{$lt_plot5}.tp3)-16*unit_p)/(31*unit_p)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot6}.tp2-{$lt_plot6}.tp1)-16*unit_p)/(31*unit_p)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot6}.tp3-{$lt_plot6}.tp2)-12.0*unit_p)/(31*unit_p)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot6}.tp4-{$lt_plot6}.tp3)-16*unit_p)/(31*unit_p)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot7}.tp2-{$lt_plot7}.tp1)-16*unit_p)/(31*unit_p)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot7}.tp3-{$lt_plot7}.tp2)-20.0*unit_p)/(31*unit_p)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot7}.tp4-{$lt_plot7}.tp3)-16*unit_p)/(31*unit_p)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot8}.tp2-{$lt_plot8}.tp1)-16*unit_p)/(31*unit_p)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot8}.tp3-{$lt_plot8}.tp2)-23.5*unit_p)/(31*unit_p)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot8}.tp4-{$lt_plot8}.tp3)-16*unit_p)/(31*unit_p)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot9}.tp2-{$lt_plot9}.tp1)-16*unit_p)/(31*unit_p)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot9}.tp3-{$lt_plot9}.tp2)-12.0*unit_p)/(31*unit_p)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot9}.tp4-{$lt_plot9}.tp3)-0*unit_p)/(31*unit_p)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot10}.tp2-{$lt_plot10}.tp1)-16*unit_p)/(31*unit_p)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot10}.tp3-{$lt_plot10}.tp2)-14.0*unit_p)/(31*unit_p)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot10}.tp4-{$lt_plot10}.tp3)-8*unit_p)/(31*unit_p)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot11}.tp2-{$lt_plot11}.tp1)-16*unit_p)/(31*unit_p)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot11}.tp3-{$lt_plot11}.tp2)-18.0*unit_p)/(31*unit_p)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot11}.tp4-{$lt_plot11}.tp3)-24*unit_p)/(31*unit_p)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot12}.tp2-{$lt_plot12}.tp1)-16*unit_p)/(31*unit_p)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot12}.tp3-{$lt_plot12}.tp2)-19.75*unit_p)/(31*unit_p)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot12}.tp4-{$lt_plot12}.tp3)-31*unit_p)/(31*unit_p)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot13}.tp2-{$lt_plot13}.tp1)-31*unit_p)/(31*unit_p)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot13}.tp3-{$lt_plot13}.tp2)-15.75*unit_p)/(31*unit_p)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot13}.tp4-{$lt_plot13}.tp3)-0*unit_p)/(31*unit_p)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs({$lt_plot13}.midp-{$lt_plot13}.vbp_ref)
if err > worst_mid/1000
  let worst_mid = 1000*err
end
let err = abs(({$lt_plot14}.tp2-{$lt_plot14}.tp1)-0*unit_p)/(31*unit_p)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot14}.tp3-{$lt_plot14}.tp2)-15.75*unit_p)/(31*unit_p)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot14}.tp4-{$lt_plot14}.tp3)-31*unit_p)/(31*unit_p)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs({$lt_plot14}.midp-{$lt_plot14}.vbp_ref)
if err > worst_mid/1000
  let worst_mid = 1000*err
end
let err = abs(({$lt_plot15}.tp2-{$lt_plot15}.tp1)-31*unit_p)/(31*unit_p)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot15}.tp3-{$lt_plot15}.tp2)-23.25*unit_p)/(31*unit_p)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot15}.tp4-{$lt_plot15}.tp3)-0*unit_p)/(31*unit_p)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs({$lt_plot15}.midp-{$lt_plot15}.vbp_ref)
if err > worst_mid/1000
  let worst_mid = 1000*err
end
let err = abs(({$lt_plot16}.tp2-{$lt_plot16}.tp1)-0*unit_p)/(31*unit_p)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot16}.tp3-{$lt_plot16}.tp2)-23.25*unit_p)/(31*unit_p)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs(({$lt_plot16}.tp4-{$lt_plot16}.tp3)-31*unit_p)/(31*unit_p)
if err > worst_pct/100
  let worst_pct = 100*err
end
let err = abs({$lt_plot16}.midp-{$lt_plot16}.vbp_ref)
if err > worst_mid/1000
  let worst_mid = 1000*err
end
echo "ladder_taps: N ladder step $&dv_n mV, P ladder step $&dv_p mV at the nominal code"
let dv_worst = dv_n
if abs(dv_p-12.5) > abs(dv_n-12.5)
  let dv_worst = dv_p
end
echo "dv_mv = $&dv_worst"
echo "dv_code_error_pct = $&worst_pct"
echo "mid_error_mv = $&worst_mid"
.endc
.end
