# Slice bank layout

# Work in um on the 5 nm grid, Magic's internal unit here
snap internal
proc u {value} { return [expr {round($value * 200.0)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

proc grown {layer x1 y1 x2 y2 margin} {
    rect $layer [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]
}

# Paint contacts with the kit's enclosures
proc mcon {x1 y1 x2 y2} {
    rect viali $x1 $y1 $x2 $y2
    grown li $x1 $y1 $x2 $y2 0.08
    grown m1 $x1 $y1 $x2 $y2 0.06
}
proc cut {layer below above x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    grown $below $x1 $y1 $x2 $y2 0.05
    grown $above $x1 $y1 $x2 $y2 0.05
}
proc via1 {x1 y1 x2 y2} { cut via1 m1 m2 $x1 $y1 $x2 $y2 }
proc via2 {x1 y1 x2 y2} { cut via2 m2 m3 $x1 $y1 $x2 $y2 }
proc via3 {x1 y1 x2 y2} { cut via3 m3 m4 $x1 $y1 $x2 $y2 }
proc via4 {x1 y1 x2 y2} {
    rect via4 $x1 $y1 $x2 $y2
    grown m5 $x1 $y1 $x2 $y2 0.21
}

# Stack metal 1 to metal 3 at x, y
proc stack13 {x y} {
    via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc place {name cell x y {orient ""}} {
    box values 0 0 0 0
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [u $x] [u $y]
    } else {
        getcell $cell child 0 0 parent [u $x] [u $y] $orient
    }
    identify $name
}

proc label_on {layer text x y} {
    box values [u $x] [u $y] [u $x] [u $y]
    label $text c $layer
}

proc device {type args} {
    return [magic::gencell_makecell sky130::$type {*}$args]
}

puts "slice_bank: generating devices"
set nfet_slice [device sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 8 guard 0]
set pfet_slice [device sky130_fd_pr__pfet_01v8 w 5 l 0.15 nf 16 guard 0]
set nfet_clamp [device sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1 guard 0 topc 0]
set pfet_clamp [device sky130_fd_pr__pfet_01v8 w 1 l 0.15 nf 1 guard 0 botc 0]
set res_feedback [device sky130_fd_pr__res_high_po_1p41 l 13.2 guard 0]
set res_bias [device sky130_fd_pr__res_high_po_0p69 l 24.8 guard 0]
set res_sense [device sky130_fd_pr__res_high_po_0p35 l 38 guard 0]
set cap_gate [device sky130_fd_pr__cap_mim_m3_1 w 11 l 43.85]
set cap_shunt [device sky130_fd_pr__cap_mim_m3_1 w 10 l 10]
set cap_block [device sky130_fd_pr__cap_mim_m3_1 w 25 l 25 nx 2 ny 2]
set cap_sense [device sky130_fd_pr__cap_mim_m3_1 w 7 l 7]

load slice_bank -force

# Plan the slice row
# Slice k fills a column under its own two gate capacitors, so that each gate runs straight up
# to its capacitor. In the column, from the left: the two gate bias resistors, the inverter
# with its clamps, and the feedback resistor. The columns are all the same, and the row ends
# carry what a further column would put beside them, tied to ground.
set pitch 25.72
set column1 65.8
proc column {k} { global column1 pitch; return [expr {$column1 + $pitch * ($k - 1)}] }
proc cx {k} { return [expr {[column $k] + 11.0}] }

# set the guard ring's corners and the device rows
set xa 55.0
set x2 175.6
set ya 1.0
set y2 33.1
set yn [expr {$ya + 6.2}]
set yp [expr {$ya + 12.6}]
set y_clampn [expr {$ya + 2.285}]
set y_clampp [expr {$ya + 16.65}]
set yrf [expr {$ya + 12.4}]
set yrb [expr {$ya + 16.5}]

# set the gate capacitor row above the slice row
set yc0 36.6
set y_cap [expr {$yc0 + 22.125}]
set y_top [expr {$yc0 + 44.25}]

puts "slice_bank: drawing the slices"
for {set k 1} {$k <= 4} {incr k} {
    set c [cx $k]
    set left [column $k]
    set xrbn [expr {$left + 2.9}]
    set xrbp [expr {$left + 4.9}]

    # place the devices
    place mn$k $nfet_slice $c $yn
    place mp$k $pfet_slice $c $yp
    place clampn$k $nfet_clamp [expr {$c - 2.1}] $y_clampn
    place clampp$k $pfet_clamp [expr {$c - 2.0}] $y_clampp
    place rf$k $res_feedback [expr {$c + 6.2}] $yrf
    place rbn$k $res_bias $xrbn $yrb
    place rbp$k $res_bias $xrbp $yrb

    # strap the nMOS gate contacts, joined on the left
    rect m1 [expr {$c - 2.7}] [expr {$yn + 2.66}] [expr {$c + 1.825}] [expr {$yn + 2.95}]
    rect m1 [expr {$c - 2.7}] [expr {$yn - 2.95}] [expr {$c + 1.345}] [expr {$yn - 2.66}]
    rect m1 [expr {$c - 2.7}] [expr {$yn - 2.95}] [expr {$c - 2.3}] [expr {$yn + 2.95}]
    stack13 [expr {$c - 2.5}] [expr {$yn + 2.2}]

    # strap the nMOS drains and sources on metal 2
    for {set i 0} {$i <= 8} {incr i} {
        set x [expr {$c - 1.92 + 0.48 * $i}]
        if {$i % 2} {
            via1 [expr {$x - 0.13}] [expr {$yn + 0.45}] [expr {$x + 0.13}] [expr {$yn + 1.55}]
        } else {
            via1 [expr {$x - 0.13}] [expr {$yn - 1.55}] [expr {$x + 0.13}] [expr {$yn - 0.45}]
        }
    }
    rect m2 [expr {$c - 1.62}] [expr {$yn + 0.35}] [expr {$c + 1.62}] [expr {$yn + 1.65}]
    rect m2 [expr {$c - 2.1}] [expr {$yn - 1.65}] [expr {$c + 2.1}] [expr {$yn - 0.35}]

    # drop the nMOS sources to the ground bus
    rect m2 [expr {$c + 0.3}] [expr {$ya + 0.2}] [expr {$c + 2.1}] [expr {$yn - 0.35}]

    # strap the pMOS gate contacts, joined on the right
    rect m1 [expr {$c - 3.265}] [expr {$yp + 2.705}] [expr {$c + 4.6}] [expr {$yp + 3.0}]
    rect m1 [expr {$c - 3.745}] [expr {$yp - 3.0}] [expr {$c + 4.6}] [expr {$yp - 2.705}]
    rect m1 [expr {$c + 4.2}] [expr {$yp - 3.0}] [expr {$c + 4.6}] [expr {$yp + 3.0}]
    stack13 [expr {$c + 4.4}] [expr {$yp + 2.2}]

    # strap the pMOS drains and sources
    for {set i 0} {$i <= 16} {incr i} {
        set x [expr {$c - 3.84 + 0.48 * $i}]
        if {$i % 2} {
            via1 [expr {$x - 0.13}] [expr {$yp - 1.55}] [expr {$x + 0.13}] [expr {$yp - 0.45}]
        } else {
            via1 [expr {$x - 0.13}] [expr {$yp + 0.45}] [expr {$x + 0.13}] [expr {$yp + 1.55}]
        }
    }
    rect m2 [expr {$c - 3.6}] [expr {$yp - 1.65}] [expr {$c + 3.6}] [expr {$yp - 0.35}]
    rect m2 [expr {$c - 4.02}] [expr {$yp + 0.35}] [expr {$c + 4.02}] [expr {$yp + 1.65}]

    # raise the pMOS sources to the supply bus
    rect m2 [expr {$c + 0.3}] [expr {$yp + 1.65}] [expr {$c + 2.1}] [expr {$ya + 18.2}]

    # join the drains, the feedback resistor and the output trunk
    rect m2 [expr {$c - 1.0}] [expr {$yn + 0.35}] [expr {$c + 1.0}] [expr {$yp - 0.35}]
    via2 [expr {$c - 0.3}] [expr {$yn + 2.2}] [expr {$c + 0.3}] [expr {$yn + 3.6}]
    rect m3 [expr {$c - 0.3}] 0 [expr {$c + 0.3}] [expr {$yn + 3.6}]
    label_on metal3 out$k $c 0.2
    rect m2 [expr {$c + 1.0}] [expr {$yn + 0.35}] [expr {$c + 6.55}] [expr {$yn + 1.65}]
    rect m2 [expr {$c + 5.85}] [expr {$yrf - 8.4}] [expr {$c + 6.55}] [expr {$yn + 1.65}]
    via1 [expr {$c + 6.07}] [expr {$yrf - 8.35}] [expr {$c + 6.33}] [expr {$yrf - 6.85}]

    # bring the feedback end up under the shared plate
    set x [expr {$c + 6.2}]
    via1 [expr {$x - 0.13}] [expr {$yrf + 7.5}] [expr {$x + 0.13}] [expr {$yrf + 8.4}]
    via2 [expr {$x - 0.14}] [expr {$yrf + 7.5}] [expr {$x + 0.14}] [expr {$yrf + 8.4}]
    rect m3 [expr {$x - 0.15}] [expr {$yrf + 7.5}] [expr {$x + 0.15}] [expr {$yc0 - 1.3}]
    label_on metal3 feedback$k $x [expr {$yc0 - 1.5}]

    # tie the clamps to the gates and the rails
    rect m1 [expr {$c - 1.995}] [expr {$y_clampn + 0.5}] [expr {$c - 1.765}] [expr {$yn - 2.7}]
    via1 [expr {$c - 2.45}] [expr {$y_clampn + 0.05}] [expr {$c - 2.19}] [expr {$y_clampn + 0.55}]
    rect m2 [expr {$c - 2.5}] [expr {$ya + 0.2}] [expr {$c - 2.14}] [expr {$y_clampn + 0.6}]
    rect m1 [expr {$c - 1.895}] [expr {$yp + 2.8}] [expr {$c - 1.665}] [expr {$y_clampp - 0.5}]
    via1 [expr {$c - 2.35}] [expr {$y_clampp - 0.4}] [expr {$c - 2.09}] [expr {$y_clampp + 0.1}]
    rect m2 [expr {$c - 2.4}] [expr {$y_clampp - 0.45}] [expr {$c - 2.04}] [expr {$ya + 18.2}]

    # draw the n-well and its tap
    rect nwell [expr {$c - 4.4}] [expr {$ya + 9.5}] [expr {$c + 4.4}] [expr {$ya + 19.0}]
    rect nsd [expr {$c - 4.0}] [expr {$ya + 18.0}] [expr {$c + 4.0}] [expr {$ya + 18.5}]
    rect nsc [expr {$c - 3.8}] [expr {$ya + 18.165}] [expr {$c + 3.8}] [expr {$ya + 18.335}]
    rect li [expr {$c - 4.0}] [expr {$ya + 18.0}] [expr {$c + 4.0}] [expr {$ya + 18.5}]
    mcon [expr {$c - 3.8}] [expr {$ya + 18.165}] [expr {$c + 3.8}] [expr {$ya + 18.335}]
    via1 [expr {$c - 3.8}] [expr {$ya + 18.12}] [expr {$c + 3.8}] [expr {$ya + 18.38}]

    # take the bias taps down and the gate ends across
    foreach x [list $xrbn $xrbp] port [list vbn$k vbp$k] {
        stack13 $x [expr {$ya + 3.1}]
        rect m3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] [expr {$ya + 3.25}]
        label_on metal3 $port $x 0.2
    }
    via1 [expr {$xrbn - 0.13}] [expr {$ya + 30.37}] [expr {$xrbn + 0.13}] [expr {$ya + 30.63}]
    rect m2 [expr {$xrbn - 0.2}] [expr {$ya + 30.3}] [expr {$c - 2.3}] [expr {$ya + 30.7}]
    via2 [expr {$c - 2.64}] [expr {$ya + 30.36}] [expr {$c - 2.36}] [expr {$ya + 30.64}]
    label_on metal2 gn$k [expr {$xrbn + 0.4}] [expr {$ya + 30.5}]
    via1 [expr {$xrbp - 0.13}] [expr {$ya + 29.17}] [expr {$xrbp + 0.13}] [expr {$ya + 29.43}]
    rect m2 [expr {$xrbp - 0.2}] [expr {$ya + 29.1}] [expr {$c + 4.6}] [expr {$ya + 29.5}]
    via2 [expr {$c + 4.26}] [expr {$ya + 29.16}] [expr {$c + 4.54}] [expr {$ya + 29.44}]
    label_on metal2 gp$k [expr {$xrbp + 0.4}] [expr {$ya + 29.3}]

    # run the gate trunks up to the capacitor drops
    rect m3 [expr {$c - 2.65}] [expr {$yn + 2.0}] [expr {$c - 2.35}] [expr {$yc0 - 2.63}]
    rect m3 [expr {$c + 4.25}] [expr {$yp + 2.0}] [expr {$c + 4.55}] [expr {$yc0 - 2.63}]
}

puts "slice_bank: drawing the row ends"

# tie off a column 0 feedback resistor at the left end
set x [expr {[cx 0] + 6.2}]
place rf_dummy $res_feedback $x $yrf
via1 [expr {$x - 0.13}] [expr {$yrf - 8.35}] [expr {$x + 0.13}] [expr {$yrf - 6.85}]
rect m2 [expr {$x - 0.35}] [expr {$ya + 0.2}] [expr {$x + 0.35}] [expr {$yrf - 6.8}]
rect m1 [expr {$x - 0.4}] [expr {$yrf + 7.0}] [expr {$x + 0.4}] [expr {$y2 - 0.3}]

# tie off column 5 bias resistors at the right end
foreach offset {2.9 4.9} {
    set x [expr {[column 5] + $offset}]
    place rb_dummy$offset $res_bias $x $yrb
    via1 [expr {$x - 0.13}] [expr {$yrb - 14.2}] [expr {$x + 0.13}] [expr {$yrb - 12.6}]
    rect m2 [expr {$x - 0.2}] [expr {$ya + 0.2}] [expr {$x + 0.2}] [expr {$yrb - 12.55}]
    rect m1 [expr {$x - 0.295}] [expr {$yrb + 12.4}] [expr {$x + 0.295}] [expr {$y2 - 0.3}]
}

puts "slice_bank: drawing the guard ring and buses"

# draw the p+ guard ring on ground
foreach {x1 y1 xb yb} [list $xa $ya $x2 [expr {$ya + 0.6}] \
                            $xa [expr {$y2 - 0.6}] $x2 $y2 \
                            $xa $ya [expr {$xa + 0.6}] $y2 \
                            [expr {$x2 - 0.6}] $ya $x2 $y2] {
    rect psd $x1 $y1 $xb $yb
    rect li $x1 $y1 $xb $yb
    rect m1 $x1 $y1 $xb $yb
}
foreach {x1 y1 xb yb} [list [expr {$xa + 0.6}] [expr {$ya + 0.215}] [expr {$x2 - 0.6}] [expr {$ya + 0.385}] \
                            [expr {$xa + 0.6}] [expr {$y2 - 0.385}] [expr {$x2 - 0.6}] [expr {$y2 - 0.215}] \
                            [expr {$xa + 0.215}] [expr {$ya + 0.6}] [expr {$xa + 0.385}] [expr {$y2 - 0.6}] \
                            [expr {$x2 - 0.385}] [expr {$ya + 0.6}] [expr {$x2 - 0.215}] [expr {$y2 - 0.6}]] {
    rect psc $x1 $y1 $xb $yb
    rect viali $x1 $y1 $xb $yb
}
label_on metal1 vss [expr {$xa + 0.1}] [expr {$ya + 6.0}]

# add the ground bus along the bottom of the ring
rect m2 $xa $ya $x2 [expr {$ya + 1.2}]
via1 [expr {$xa + 0.7}] [expr {$ya + 0.17}] [expr {$x2 - 0.7}] [expr {$ya + 0.43}]

# add the supply bus over the n-well taps
rect m2 [expr {$xa - 0.8}] [expr {$ya + 17.9}] [expr {$x2 - 0.8}] [expr {$ya + 19.0}]
label_on metal2 vdda [expr {$xa - 0.6}] [expr {$ya + 18.45}]

# bring the power-down gate lines out on the left
rect m1 [expr {$xa + 0.9}] [expr {$ya + 1.45}] [expr {$x2 - 0.9}] [expr {$ya + 1.75}]
rect m1 [expr {$xa + 0.9}] [expr {$ya + 17.2}] [expr {$x2 - 0.9}] [expr {$ya + 17.5}]
via1 [expr {$xa + 0.95}] [expr {$ya + 1.47}] [expr {$xa + 1.35}] [expr {$ya + 1.73}]
via1 [expr {$xa + 0.95}] [expr {$ya + 17.22}] [expr {$xa + 1.35}] [expr {$ya + 17.48}]
rect m2 [expr {$xa - 0.8}] [expr {$ya + 1.42}] [expr {$xa + 1.4}] [expr {$ya + 1.78}]
rect m2 [expr {$xa - 0.8}] [expr {$ya + 17.17}] [expr {$xa + 1.4}] [expr {$ya + 17.53}]
label_on metal2 en_b [expr {$xa - 0.6}] [expr {$ya + 1.6}]
label_on metal2 en [expr {$xa - 0.6}] [expr {$ya + 17.35}]

# Gate capacitors
# One row of eight 11 um by 43.85 um units in slice order, nMOS gate then pMOS gate, whose
# bottom plates (x) abut into one plate on metal 3. Each gate drops straight onto its trunk.
puts "slice_bank: drawing the gate capacitors"
for {set k 1} {$k <= 4} {incr k} {
    place ccn$k $cap_gate [expr {[column $k] + 6.43}] $y_cap
    place ccp$k $cap_gate [expr {[column $k] + 19.29}] $y_cap
    foreach x [list [expr {[cx $k] - 2.5}] [expr {[cx $k] + 4.4}]] {
        rect m4 [expr {$x - 0.4}] [expr {$yc0 - 3.1}] [expr {$x + 0.4}] [expr {$y_cap - 21.4}]
        via3 [expr {$x - 0.16}] [expr {$yc0 - 3.0}] [expr {$x + 0.16}] [expr {$yc0 - 2.68}]
    }
}

# Input capacitors
# C_dc (2 x 2 units of 25 um) on the left, mirrored so that its bottom plate strips face the
# rf_in edge, and C_x below it. Both top plates are x and reach the shared bottom plate of the
# gate capacitors through a metal 3 landing left of them.
puts "slice_bank: drawing the input capacitors"
set xd_cap 27.46
set yd_cap [expr {$y_top - 26.0}]
place cdc $cap_block $xd_cap $yd_cap h
rect m3 [expr {$xd_cap - 0.6}] [expr {$yd_cap - 26.0}] [expr {$xd_cap + 0.6}] [expr {$yd_cap + 26.0}]
rect m3 0 [expr {$yd_cap - 2.0}] 1.0 [expr {$yd_cap + 2.0}]
label_on metal3 rf_in 0.5 $yd_cap

# Join the two columns' top plates on metal 5 between the rows. Magic refuses a via4 on a
# plate contact, so the via4s sit on metal 4 in the gap.
rect m4 [expr {$xd_cap - 24.0}] [expr {$yd_cap - 1.2}] [expr {$xd_cap - 3.0}] [expr {$yd_cap + 1.2}]
rect m4 [expr {$xd_cap + 3.0}] [expr {$yd_cap - 1.2}] [expr {$xd_cap + 24.0}] [expr {$yd_cap + 1.2}]
via4 [expr {$xd_cap - 20.0}] [expr {$yd_cap - 0.59}] [expr {$xd_cap - 17.0}] [expr {$yd_cap + 0.59}]
via4 [expr {$xd_cap + 17.0}] [expr {$yd_cap - 0.59}] [expr {$xd_cap + 20.0}] [expr {$yd_cap + 0.59}]
rect m5 [expr {$xd_cap - 20.21}] [expr {$yd_cap - 0.8}] [expr {$xd_cap + 20.21}] [expr {$yd_cap + 0.8}]

# land x on the gate capacitors' plate
rect m3 [expr {$column1 - 1.1}] $yc0 $column1 $y_top
label_on metal3 x [expr {$column1 - 0.55}] $yd_cap
foreach {y1 y2} [list [expr {$yc0 + 0.4}] [expr {$yd_cap - 2.0}] [expr {$yd_cap + 2.0}] [expr {$yd_cap + 25.0}]] {
    rect m4 [expr {$xd_cap + 26.8}] $y1 [expr {$column1 - 0.1}] $y2
    via3 [expr {$column1 - 0.9}] [expr {$y1 + 0.2}] [expr {$column1 - 0.4}] [expr {$y2 - 0.2}]
}

set xx_cap 42.07
set yx_cap [expr {$ya + 14.4}]
place cx $cap_shunt $xx_cap $yx_cap h
rect m4 [expr {$xx_cap - 3.0}] [expr {$yx_cap + 4.5}] [expr {$xx_cap + 4.0}] [expr {$yd_cap - 25.0}]

# tie C_x's bottom plate to the guard ring
rect m3 [expr {$xx_cap + 5.0}] [expr {$ya + 9.0}] [expr {$xa + 0.6}] [expr {$ya + 13.0}]
via2 [expr {$xa + 0.16}] [expr {$ya + 9.2}] [expr {$xa + 0.44}] [expr {$ya + 12.8}]
via1 [expr {$xa + 0.17}] [expr {$ya + 9.2}] [expr {$xa + 0.43}] [expr {$ya + 12.8}]

# Common-mode sense filter
# R_xs runs along the lower edge from C_x's top plate to C_xs, whose bottom plate joins C_x's.
set xs_cap 5.43
set ys_cap [expr {$yx_cap - 11.2 + 3.7}]
place cxs $cap_sense $xs_cap $ys_cap
rect m3 [expr {$xs_cap + 4.0}] [expr {$ys_cap - 3.7}] [expr {$xx_cap - 5.5}] [expr {$ys_cap + 3.7}]
set xr_sense 28.0
set yr_sense 1.2
place rxs $res_sense $xr_sense $yr_sense 90
foreach {x1 x2 y2_end} [list [expr {$xr_sense + 19.0}] [expr {$xr_sense + 21.0}] [expr {$yx_cap - 4.0}] \
                             [expr {$xr_sense - 21.0}] [expr {$xr_sense - 19.0}] [expr {$ys_cap - 2.5}]] {
    rect m1 $x1 [expr {$yr_sense - 0.2}] $x2 [expr {$yr_sense + 0.2}]
    via1 [expr {$x1 + 0.1}] [expr {$yr_sense - 0.13}] [expr {$x2 - 0.1}] [expr {$yr_sense + 0.13}]
    via2 [expr {$x1 + 0.1}] [expr {$yr_sense - 0.14}] [expr {$x2 - 0.1}] [expr {$yr_sense + 0.14}]
    via3 [expr {$x1 + 0.1}] [expr {$yr_sense - 0.16}] [expr {$x2 - 0.1}] [expr {$yr_sense + 0.16}]
    rect m4 $x1 [expr {$yr_sense - 0.3}] $x2 $y2_end
}
label_on metal4 x_sense [expr {$xr_sense - 20.0}] [expr {$yr_sense + 1.0}]

# Write the layout before checking it. Magic's DRC loads its own CIF style, and a GDS written
# after it lost the poly resistor implant (RPM) of the resistor cells.
file mkdir build/layout
gds write build/layout/slice_bank.gds
puts "slice_bank: wrote build/layout/slice_bank.gds"

puts "slice_bank: checking"
select top cell
drc style drc(full)
drc check
drc catchup
set count [drc list count total]
puts "slice_bank: Magic DRC, $count errors"
if {$count > 0} {
    foreach {why boxes} [drc listall why] { puts "  $why: [llength $boxes] at [lindex $boxes 0]" }
}
quit -noprompt
