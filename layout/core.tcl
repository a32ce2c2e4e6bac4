# Romvik drawn core: bridge amplifier, bridge resistors and test loads from the kit's generators
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl

# start from an empty folder, since load would reopen last run's cells
set out build/layout
file delete -force $out
file mkdir $out
cd $out
snap internal

# helpers, in um
proc device {cell type params} {
    load $cell -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__${type}_draw [dict merge [sky130::sky130_fd_pr__${type}_defaults] $params]
    save $cell
}

proc place {cell x y {orient 0}} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell $orient child 0 0
}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# via1 to via3, from the lower metal named by the via up one level
proc via {layer x y} {
    set half [dict get {via1 0.13 via2 0.14 via3 0.16} $layer]
    box values [expr {$x - $half}]um [expr {$y - $half}]um [expr {$x + $half}]um [expr {$y + $half}]um
    sky130::${layer}_draw
}

proc stack {x y top} {
    foreach layer [lrange {via1 via2 via3} 0 [expr {$top - 2}]] {
        via $layer $x $y
    }
    # a bare via2 and via3 pair leaves too little metal3
    if {$top > 3} {
        rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
}

# Tap ring centred on (x, y). Metal1 goes on the left and right sides only, because
# with all four sides strapped the corner contacts come closer than 0.19 um.
proc ring {x y width height kind} {
    if {$kind eq "n"} {
        set taps {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    } else {
        set taps {plus_diff_type psd plus_contact_type psc sub_type psub guard_sub_surround 0.18}
    }
    box values ${x}um ${y}um ${x}um ${y}um
    sky130::guard_ring $width $height [dict merge $sky130::ruleset $taps {viagl 100 viagr 100}]
}

proc pin {name layer x1 y1 x2 y2 index} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

# Bridge amplifier
# PMOS row on y = 13 and NMOS row on y = 0. Metal2 runs the buses across each row,
# metal3 drops between rows and metal4 carries the compensation node to the MIM.
set row_p 13.0

# Output device and the IB mirror share one n-well and one gate strap. The mirror is
# drawn as one 11-finger device: the first finger is the diode and the other ten are
# the tail, so their gates match.
device amp_output pfet_01v8_lvt {w 10 l 0.5 nf 24 guard 0}
device amp_mirror pfet_01v8_lvt {w 4 l 0.5 nf 11 guard 0}

# input pair, 2-finger units ABBA ABBA ABBA with a dummy unit at each end
device amp_pair_inn pfet_01v8_lvt {w 10 l 0.35 nf 2 guard 0 topc 1 botc 0}
device amp_pair_inp pfet_01v8_lvt {w 10 l 0.35 nf 2 guard 0 topc 0 botc 1}
device amp_pair_dummy pfet_01v8_lvt {w 10 l 0.35 nf 2 guard 0}

# load mirror as one 2-finger device, drains outside and VSS shared in the middle
device amp_load nfet_01v8 {w 3.75 l 0.15 nf 2 guard 1 viagl 100 viagr 100}
device amp_down nfet_01v8 {w 5 l 0.15 nf 9 guard 1 set_x_to_guard 1.0 viagl 100 viagr 100}
device amp_zero res_high_po_2p85 {w 2.85 l 1.5 guard 1 viagl 100 viagr 100}
device amp_miller cap_mim_m3_1 {w 13.5 l 13.5}

load romvik_amp -silent

# PMOS columns: output (x, 24 fingers at 0.79) then mirror (11 fingers)
set pitch_p 0.79
set mirror_x 14.825
set mirror_y [expr {$row_p + 3.0}]
place amp_output 0 $row_p
place amp_mirror $mirror_x $mirror_y
ring 4.84 $row_p 30.28 12.4 n
set ring_p_left -10.3
set ring_p_right 19.98

# IB: one strap over the top gate contacts, and the mirror's diode drain up into it.
# PMOS gate contacts sit 0.32 um outside the diffusion, NMOS ones 0.275 um.
set strap_y [expr {$row_p + 5.32}]
rect m1 -9.315 [expr {$strap_y - 0.115}] 19.005 [expr {$strap_y + 0.115}]
set diode_x [expr {$mirror_x - 5.5*$pitch_p}]
rect m1 [expr {$diode_x - 0.115}] [expr {$row_p + 5.0}] [expr {$diode_x + 0.115}] [expr {$strap_y + 0.115}]

# VDD on odd columns of both devices and the ring sides
set vdd_y [expr {$row_p + 2.0}]
rect m2 $ring_p_left [expr {$vdd_y - 0.2}] $ring_p_right [expr {$vdd_y + 0.2}]
via via1 $ring_p_left $vdd_y
via via1 $ring_p_right $vdd_y
for {set j 1} {$j < 24} {incr j 2} {
    via via1 [expr {($j - 12)*$pitch_p}] $vdd_y
}
for {set j 1} {$j < 12} {incr j 2} {
    via via1 [expr {$mirror_x + ($j - 5.5)*$pitch_p}] $vdd_y
}

# OUT on even output columns
set out_y [expr {$row_p - 2.0}]
rect m2 -9.48 [expr {$out_y - 0.2}] 9.48 [expr {$out_y + 0.2}]
for {set j 0} {$j <= 24} {incr j 2} {
    via via1 [expr {($j - 12)*$pitch_p}] $out_y
}

# input pair in its own well, which is tied to tail
set pair_x 37.5
set pair_pitch 2.0
set pair_a {1 4 5 8 9 12}
set pair_b {2 3 6 7 10 11}
# a unit drawn with one gate contact sits 0.18 um off centre
foreach k $pair_a {
    place amp_pair_inn [expr {$pair_x + ($k - 6.5)*$pair_pitch}] [expr {$row_p + 0.18}]
}
foreach k $pair_b {
    place amp_pair_inp [expr {$pair_x + ($k - 6.5)*$pair_pitch}] [expr {$row_p - 0.18}]
}
foreach k {0 13} {
    place amp_pair_dummy [expr {$pair_x + ($k - 6.5)*$pair_pitch}] $row_p
}
ring $pair_x $row_p 28.9 12.4 n
set ring_pair_left [expr {$pair_x - 14.45}]
set ring_pair_right [expr {$pair_x + 14.45}]

# tail from the mirror's even columns across the pair's outer columns and well ring
set tail_y [expr {$row_p + 4.0}]
set mirror_tail [expr {$mirror_x - 3.5*$pitch_p}]
rect m2 $mirror_tail [expr {$tail_y - 0.2}] $ring_pair_right [expr {$tail_y + 0.2}]
for {set j 2} {$j < 12} {incr j 2} {
    via via1 [expr {$mirror_x + ($j - 5.5)*$pitch_p}] $tail_y
}
via via1 $ring_pair_left $tail_y
via via1 $ring_pair_right $tail_y
for {set k 0} {$k < 14} {incr k} {
    set unit [expr {$pair_x + ($k - 6.5)*$pair_pitch}]
    via via1 [expr {$unit - 0.64}] $tail_y
    via via1 [expr {$unit + 0.64}] $tail_y
}

# dummies: every terminal on tail
set top_gate [expr {$row_p + 5.32}]
set bottom_gate [expr {$row_p - 5.32}]
foreach k {0 13} {
    set unit [expr {$pair_x + ($k - 6.5)*$pair_pitch}]
    via via1 $unit $tail_y
    rect m1 [expr {$unit - 0.475}] [expr {$top_gate - 0.115}] [expr {$unit + 0.475}] [expr {$top_gate + 0.115}]
    via via1 $unit $top_gate
    rect m2 [expr {$unit - 0.13}] $tail_y [expr {$unit + 0.13}] $top_gate
    rect m1 [expr {$unit - 0.475}] [expr {$bottom_gate - 0.115}] [expr {$unit + 0.475}] [expr {$bottom_gate + 0.115}]
}

# drains: left from the INN units, first from the INP units
set left_y [expr {$row_p + 1.0}]
set first_y [expr {$row_p - 2.0}]
set pair_first_unit [expr {$pair_x - 5.5*$pair_pitch}]
set pair_last_unit [expr {$pair_x + 5.5*$pair_pitch}]
rect m2 $pair_first_unit [expr {$left_y - 0.2}] $pair_last_unit [expr {$left_y + 0.2}]
rect m2 $pair_first_unit [expr {$first_y - 0.2}] $pair_last_unit [expr {$first_y + 0.2}]
foreach k $pair_a {
    via via1 [expr {$pair_x + ($k - 6.5)*$pair_pitch}] $left_y
}
foreach k $pair_b {
    via via1 [expr {$pair_x + ($k - 6.5)*$pair_pitch}] $first_y
}

# gates: INN along the top contacts, INP along the bottom ones
set gate_left [expr {$pair_first_unit - 0.475}]
set gate_right [expr {$pair_last_unit + 0.475}]
rect m1 $gate_left [expr {$top_gate - 0.115}] $gate_right [expr {$top_gate + 0.115}]
rect m1 $gate_left [expr {$bottom_gate - 0.115}] $gate_right [expr {$bottom_gate + 0.115}]

# NMOS row: output sink, nulling resistor, load mirror
set pitch_n 0.48
place amp_down 0 0
place amp_zero 8.0 0
place amp_load $pair_x 0

# sink: OUT on even columns, VSS on odd ones, gates tied round the left side
rect m2 -4.5 0.8 2.16 1.2
for {set j 0} {$j <= 9} {incr j 2} {
    via via1 [expr {($j - 4.5)*$pitch_n}] 1.0
}
rect m2 -1.68 -1.2 3.305 -0.8
for {set j 1} {$j <= 9} {incr j 2} {
    via via1 [expr {($j - 4.5)*$pitch_n}] -1.0
}
via via1 3.305 -1.0
rect m1 -2.915 2.66 1.585 2.89
rect m1 -2.915 -2.89 2.065 -2.66
rect m1 -2.915 -2.89 -2.685 2.89

# load: diode gates up and down the left drain
set load_left [expr {$pair_x - $pitch_n}]
set load_first [expr {$pair_x + $pitch_n}]
rect m1 [expr {$load_left - 0.115}] -2.265 [expr {$load_left + 0.115}] 2.265
rect m1 [expr {$load_left - 0.115}] 2.035 [expr {$pair_x + 0.385}] 2.265
rect m1 [expr {$load_left - 0.115}] -2.265 [expr {$pair_x - 0.095}] -2.035
rect m2 [expr {$pair_x - 2.5}] 1.0 $load_left 1.4
via via1 $load_left 1.2
rect m2 $load_first -1.4 [expr {$pair_x + 2.5}] -1.0
via via1 $load_first -1.2
set load_ring [expr {$pair_x - 1.05}]
rect m2 $load_ring -0.2 $pair_x 0.2
via via1 $pair_x 0
via via1 $load_ring 0

# first: pair to load, nulling resistor and sink gates
set first_n 2.775
rect m2 -2.98 [expr {$first_n - 0.2}] [expr {$pair_x + 2.63}] [expr {$first_n + 0.2}]
via via1 -2.8 $first_n
via via1 8.0 2.5
rect m3 [expr {$pair_x + 2.25}] -1.45 [expr {$pair_x + 2.75}] [expr {$first_y + 0.25}]
foreach y [list $first_y $first_n -1.2] {
    via via2 [expr {$pair_x + 2.5}] $y
}

# left: pair to load
rect m3 [expr {$pair_x - 2.75}] 0.95 [expr {$pair_x - 2.25}] [expr {$left_y + 0.25}]
foreach y [list $left_y 1.2] {
    via via2 [expr {$pair_x - 2.5}] $y
}

# OUT: output to sink and the MIM's bottom plate
rect m3 -4.75 0.75 -4.25 [expr {$out_y + 0.25}]
via via2 -4.5 $out_y
via via2 -4.5 1.0
place amp_miller -14.0 -2.0 180
rect m3 -6.5 0.75 -4.25 1.25

# comp: nulling resistor to the MIM's top plate
stack 8.0 -1.75 4
rect m4 -6.9 -2.25 8.2 -1.25

# VSS rail under the NMOS row
rect m2 -3.305 -4.2 [expr {$load_ring + 0.2}] -3.8
rect m2 3.175 -4.2 3.435 -1.0
via via1 9.99 -3.0
rect m2 9.86 -4.2 10.12 -3.0
rect m2 [expr {$load_ring - 0.13}] -4.2 [expr {$load_ring + 0.13}] 0

pin VDD m2 -9.0 [expr {$vdd_y - 0.2}] -8.0 [expr {$vdd_y + 0.2}] 1
pin VSS m2 -2.0 -4.2 -1.0 -3.8 2
pin IB m1 -9.0 [expr {$strap_y - 0.115}] -8.0 [expr {$strap_y + 0.115}] 3
pin INP m1 [expr {$pair_x - 0.5}] [expr {$bottom_gate - 0.115}] [expr {$pair_x + 0.5}] [expr {$bottom_gate + 0.115}] 4
pin INN m1 [expr {$pair_x - 0.5}] [expr {$top_gate - 0.115}] [expr {$pair_x + 0.5}] [expr {$top_gate + 0.115}] 5
pin OUT m3 -6.0 0.75 -5.0 1.25 6
save romvik_amp
gds write romvik_amp

# Bridge resistors
# Five strips of one unit, left to right: dummy, Rref1, Rd, Rref2, dummy. Rd sits
# between the two Rref units, so a gradient across the row cancels in the ratio.
set unit_w 2.85
set unit_l 3.13
set strip_pitch [expr {$unit_w + 0.48}]
device bridge_res_unit res_high_po_2p85 [list w $unit_w l $unit_l guard 0]

load romvik_resistors -silent
foreach k {0 1 2 3 4} {
    place bridge_res_unit [expr {($k - 2)*$strip_pitch}] 0
}

# substrate ring at the generator's own clearances
set ring_x [expr {(5*$unit_w + 4*0.48 + 2*0.48 + 0.17)/2}]
set ring_y [expr {($unit_l - 0.16 + 2*(1.985 + 0.08 + 0.095) + 2*0.48 + 0.17)/2}]
ring 0 0 [expr {2*$ring_x}] [expr {2*$ring_y}] p

# end pads, centred on the contact heads
set pad_y [expr {($unit_l - 0.16)/2 + 1.0775}]
set x0 [expr {-2*$strip_pitch}]
set x1 [expr {-$strip_pitch}]
set x3 $strip_pitch
set x4 [expr {2*$strip_pitch}]

# dummies to the ring at both ends
foreach y [list $pad_y -$pad_y] {
    rect m1 -$ring_x [expr {$y - 0.3}] $x0 [expr {$y + 0.3}]
    rect m1 $x4 [expr {$y - 0.3}] $ring_x [expr {$y + 0.3}]
}

# Rd and Rref2 meet at DUT_IN
rect m1 0 [expr {$pad_y - 0.3}] $x3 [expr {$pad_y + 0.3}]

# Rref1 to Rref2 under Rd
via via1 $x1 -$pad_y
via via1 $x3 -$pad_y
rect m2 $x1 [expr {-$pad_y - 0.2}] $x3 [expr {-$pad_y + 0.2}]

pin DRV m1 [expr {$x1 - 0.5}] [expr {$pad_y - 0.3}] [expr {$x1 + 0.5}] [expr {$pad_y + 0.3}] 1
pin DUT_IN m1 -0.5 [expr {$pad_y - 0.3}] 0.5 [expr {$pad_y + 0.3}] 2
pin VMID m1 -0.5 [expr {-$pad_y - 0.3}] 0.5 [expr {-$pad_y + 0.3}] 3
pin VSS m1 [expr {$ring_x - 0.1}] -1 [expr {$ring_x + 0.1}] 1 4
save romvik_resistors
gds write romvik_resistors

# Test loads
# One row of eleven 400 Ohm strips, left to right: dummy, the five 2.0 kOhm units,
# the four 1.6 kOhm units, dummy. The NMOS switches sit in the ring above the row
# and the PMOS switches above them, each transmission gate over its own branch, and
# the select logic to the left. Gate selects run on metal4, branch nodes and A, B
# rise on metal3.
set load_w 5.73
set load_l 5.77
set load_pitch [expr {$load_w + 0.48}]
device load_unit res_high_po_5p73 [list w $load_w l $load_l guard 0]
device load_nsw_lo nfet_01v8_lvt {w 6 l 0.15 nf 4 guard 0}
device load_nsw_hi nfet_01v8_lvt {w 6 l 0.15 nf 5 guard 0}
device load_psw_lo pfet_01v8_lvt {w 6 l 0.35 nf 8 guard 0 topc 0 botc 1}
device load_psw_hi pfet_01v8_lvt {w 6 l 0.35 nf 10 guard 0 topc 0 botc 1}
device load_pinv pfet_01v8 {w 0.84 l 0.15 nf 1 guard 0 topc 0 botc 1}
device load_pnor pfet_01v8 {w 1.68 l 0.15 nf 1 guard 0 topc 0 botc 1}
device load_nlogic nfet_01v8 {w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0}

load romvik_testload -silent

# resistor row
for {set k 0} {$k <= 10} {incr k} {
    place load_unit [expr {($k - 5)*$load_pitch}] 0
}
set load_ring_x [expr {(11*$load_w + 12*0.48 + 0.17)/2}]
set load_ring_y [expr {($load_l - 0.16 + 2*(1.985 + 0.08 + 0.095) + 2*0.48 + 0.17)/2}]
ring 0 0 [expr {2*$load_ring_x}] [expr {2*$load_ring_y}] p
set head_y [expr {($load_l - 0.16)/2 + 1.0775}]
proc strip_x {k} {
    return [expr {($k - 5)*$::load_pitch}]
}

# dummies to the ring at both ends
foreach y [list $head_y -$head_y] {
    rect m1 -$load_ring_x [expr {$y - 0.3}] [strip_x 0] [expr {$y + 0.3}]
    rect m1 [strip_x 10] [expr {$y - 0.3}] $load_ring_x [expr {$y + 0.3}]
}

# Series links. The 2.0 kOhm string ends on top of strip 1 and under strip 5, the
# 1.6 kOhm string on top of strips 6 and 9.
foreach {k y} [list 1 -$head_y 2 $head_y 3 -$head_y 4 $head_y 6 -$head_y 7 $head_y 8 -$head_y] {
    rect m1 [strip_x $k] [expr {$y - 0.3}] [strip_x [expr {$k + 1}]] [expr {$y + 0.3}]
}

# switch rows
set nsw_y 11.5
set psw_y 24.62
ring 0 $nsw_y [expr {2*$load_ring_x}] 8.4 p
ring 0 [expr {$psw_y + 0.18}] [expr {2*$load_ring_x}] 8.6 n

# substrate rings joined down both sides
foreach x [list -$load_ring_x $load_ring_x] {
    rect m1 [expr {$x - 0.15}] [expr {$load_ring_y - 0.3}] [expr {$x + 0.15}] [expr {$nsw_y - 3.9}]
}

# gate select tracks on metal4
set track_y {sel_lo 16.5 sel_hi 17.5 sel_lo_b 18.5 sel_hi_b 19.5}
set bus_y {A 30.5 B 31.5}

# One transmission gate of a branch (lo or hi), with the strip end of its branch
# node and the column that takes A or B up to its bus
proc gate_pair {size centre branch_x branch_y side_x side} {
    global nsw_y psw_y track_y bus_y
    lassign [dict get {lo {4 8} hi {5 10}} $size] nf_n nf_p
    set sel sel_$size
    set sel_b sel_${size}_b
    place load_nsw_$size $centre $nsw_y
    place load_psw_$size $centre $psw_y

    # NMOS: branch on even columns, A or B on odd ones
    set low [expr {$nsw_y - 1.5}]
    set high [expr {$nsw_y + 1.5}]
    set left [expr {$centre - $nf_n*0.24}]
    set right [expr {$centre + $nf_n*0.24}]
    for {set j 0} {$j <= $nf_n} {incr j} {
        via via1 [expr {$left + $j*0.48}] [expr {$j % 2 ? $high : $low}]
    }
    rect m2 [expr {min($left, $branch_x) - 0.2}] [expr {$low - 0.2}] [expr {max($left + ($nf_n/2)*0.96, $branch_x) + 0.2}] [expr {$low + 0.2}]
    rect m2 [expr {min($left + 0.48, $side_x) - 0.2}] [expr {$high - 0.2}] [expr {max($right - 0.48*(1 - $nf_n % 2), $side_x) + 0.2}] [expr {$high + 0.2}]

    # NMOS gates: contacts alternate top and bottom, joined round the left side
    set top [expr {$nsw_y + 3.275}]
    set bottom [expr {$nsw_y - 3.275}]
    set joiner [expr {$left - 0.5}]
    rect m1 [expr {$joiner - 0.115}] [expr {$bottom - 0.115}] [expr {$joiner + 0.115}] [expr {$top + 0.115}]
    rect m1 [expr {$joiner - 0.115}] [expr {$top - 0.115}] [expr {$right - 0.095}] [expr {$top + 0.115}]
    rect m1 [expr {$joiner - 0.115}] [expr {$bottom - 0.115}] [expr {$right - 0.095}] [expr {$bottom + 0.115}]
    set y [dict get $track_y $sel]
    rect m1 [expr {$centre - 0.115}] $top [expr {$centre + 0.115}] [expr {$y + 0.13}]
    stack $centre $y 4

    # PMOS: the same split, columns 0.64 apart
    set mid [expr {$psw_y + 0.18}]
    set low [expr {$mid - 1.5}]
    set high [expr {$mid + 1.5}]
    set left [expr {$centre - $nf_p*0.32}]
    set right [expr {$centre + $nf_p*0.32}]
    for {set j 0} {$j <= $nf_p} {incr j} {
        via via1 [expr {$left + $j*0.64}] [expr {$j % 2 ? $high : $low}]
    }
    rect m2 [expr {min($left, $branch_x) - 0.2}] [expr {$low - 0.2}] [expr {max($right, $branch_x) + 0.2}] [expr {$low + 0.2}]
    rect m2 [expr {min($left + 0.64, $side_x) - 0.2}] [expr {$high - 0.2}] [expr {max($right - 0.64, $side_x) + 0.2}] [expr {$high + 0.2}]

    # PMOS gates: every contact at the bottom
    set bottom [expr {$psw_y - 3.14}]
    set first [expr {$centre - ($nf_p - 1)*0.32}]
    rect m1 [expr {$first - 0.155}] [expr {$bottom - 0.115}] [expr {-$first + 2*$centre + 0.155}] [expr {$bottom + 0.115}]
    set y [dict get $track_y $sel_b]
    rect m1 [expr {$centre - 0.115}] [expr {$y - 0.13}] [expr {$centre + 0.115}] $bottom
    stack $centre $y 4

    # branch node from the strip end, A or B up to its bus
    set top_y [expr {$mid - 1.5}]
    stack $branch_x $branch_y 3
    rect m3 [expr {$branch_x - 0.2}] [expr {$branch_y - 0.2}] [expr {$branch_x + 0.2}] [expr {$top_y + 0.2}]
    via via2 $branch_x [expr {$nsw_y - 1.5}]
    via via2 $branch_x $top_y
    set bus [dict get $bus_y $side]
    rect m3 [expr {$side_x - 0.2}] [expr {$nsw_y + 1.3}] [expr {$side_x + 0.2}] [expr {$bus + 0.2}]
    via via2 $side_x [expr {$nsw_y + 1.5}]
    via via2 $side_x [expr {$mid + 1.5}]
    via via2 $side_x $bus
}

gate_pair lo -22.0 [strip_x 1] $head_y -19.8 A
gate_pair lo -7.0 [strip_x 5] -$head_y -9.8 B
gate_pair hi 9.0 [strip_x 6] $head_y 12.5 A
gate_pair hi 23.5 [strip_x 9] $head_y 20.0 B

rect m2 -20.0 30.3 12.7 30.7
rect m2 -10.0 31.3 20.2 31.7

# Select logic: eight columns, each a PMOS over an NMOS with one gate. Columns 1 and 2
# invert TEST and TSEL, 3 and 4 and 6 and 7 are the two NOR gates, 5 and 8 invert
# their outputs for the PMOS switches.
set logic_pitch 1.6
set logic_x -50.0
set nlogic_y 14.0
set plogic_y [expr {$nlogic_y + 6.7}]
proc column_x {j} {
    return [expr {$::logic_x + ($j - 1)*$::logic_pitch}]
}
set logic_mid [expr {$logic_x + 3.5*$logic_pitch}]
set logic_width [expr {7*$logic_pitch + 2.4}]
set logic_left [expr {$logic_mid - $logic_width/2}]
set logic_right [expr {$logic_mid + $logic_width/2}]
foreach j {1 2 3 4 5 6 7 8} type {pinv pinv pnor pnor pinv pnor pnor pinv} {
    place load_$type [column_x $j] $plogic_y
    place load_nlogic [column_x $j] $nlogic_y
}
ring $logic_mid [expr {$plogic_y + 0.85}] $logic_width 5.1 n
ring $logic_mid [expr {$nlogic_y - 0.9}] $logic_width 3.8 p

# tracks: two above the PMOS row, four between the rows, two under the NMOS row
set pad_p [expr {$plogic_y + 0.18}]
set pad_n [expr {$nlogic_y - 0.155}]
set vdd_y [expr {$plogic_y + 2.6}]
set mid_y [expr {$plogic_y + 1.8}]
set vss_y [expr {$nlogic_y - 2.0}]
set join_y [expr {$nlogic_y - 1.2}]
set input_y [dict create TEST [expr {$nlogic_y + 4.2}] TSEL [expr {$nlogic_y + 3.4}] test_b [expr {$nlogic_y + 2.6}] tsel_b [expr {$nlogic_y + 1.8}]]
dict set input_y sel_lo [dict get $input_y TEST]
dict set input_y sel_hi [dict get $input_y TEST]

# supplies, out to the switch rings
rect m2 [expr {$logic_left - 0.2}] [expr {$vdd_y - 0.2}] -$load_ring_x [expr {$vdd_y + 0.2}]
rect m2 [expr {$logic_left - 0.2}] [expr {$vss_y - 0.2}] -$load_ring_x [expr {$vss_y + 0.2}]
foreach x [list $logic_left $logic_right -$load_ring_x] {
    via via1 $x $vdd_y
    via via1 $x $vss_y
}
proc stub {x from to} {
    rect m1 [expr {$x - 0.115}] [expr {min($from, $to) - 0.13}] [expr {$x + 0.115}] [expr {max($from, $to) + 0.13}]
    via via1 $x $to
}
foreach j {1 2 3 5 6 8} {
    stub [expr {[column_x $j] - 0.22}] $pad_p $vdd_y
}
foreach j {1 2 3 4 5 6 7 8} {
    stub [expr {[column_x $j] - 0.22}] $pad_n $vss_y
}

# NOR internal nodes above, NOR outputs joined below
foreach j {3 6} {
    set x [column_x $j]
    set next [column_x [expr {$j + 1}]]
    stub [expr {$x + 0.22}] $pad_p $mid_y
    stub [expr {$next - 0.22}] $pad_p $mid_y
    rect m2 [expr {$x + 0.09}] [expr {$mid_y - 0.2}] [expr {$next - 0.09}] [expr {$mid_y + 0.2}]
    stub [expr {$x + 0.22}] $pad_n $join_y
    stub [expr {$next + 0.22}] $pad_n $join_y
    rect m2 [expr {$x + 0.09}] [expr {$join_y - 0.2}] [expr {$next + 0.35}] [expr {$join_y + 0.2}]
}

# gates down to the NMOS gate contacts, each onto its input track
foreach j {1 2 3 4 5 6 7 8} net {TEST TSEL test_b TSEL sel_lo test_b tsel_b sel_hi} type {pinv pinv pnor pnor pinv pnor pnor pinv} {
    set x [column_x $j]
    set gate_p [expr {$plogic_y - ($type eq "pinv" ? 0.56 : 0.98)}]
    rect m1 [expr {$x - 0.115}] [expr {$nlogic_y + 0.33}] [expr {$x + 0.115}] $gate_p
    via via1 $x [dict get $input_y $net]
}

# outputs on metal3 from PMOS drain to NMOS drain
foreach j {1 2 4 5 7 8} net {test_b tsel_b sel_lo sel_lo_b sel_hi sel_hi_b} {
    set x [expr {[column_x $j] + 0.22}]
    stack $x $pad_p 3
    stack $x $pad_n 3
    rect m3 [expr {$x - 0.2}] [expr {$pad_n - 0.2}] [expr {$x + 0.2}] [expr {$pad_p + 0.2}]
    if {[dict exists $input_y $net]} {
        via via2 $x [dict get $input_y $net]
    }
    if {[dict exists $track_y $net]} {
        via via3 $x [dict get $track_y $net]
    }
}

# input tracks
set edge [expr {$logic_left - 0.5}]
set y [dict get $input_y TEST]
rect m2 $edge [expr {$y - 0.2}] [expr {[column_x 1] + 0.2}] [expr {$y + 0.2}]
set y [dict get $input_y TSEL]
rect m2 $edge [expr {$y - 0.2}] [expr {[column_x 4] + 0.2}] [expr {$y + 0.2}]
set y [dict get $input_y test_b]
rect m2 [expr {[column_x 1] + 0.02}] [expr {$y - 0.2}] [expr {[column_x 6] + 0.2}] [expr {$y + 0.2}]
set y [dict get $input_y tsel_b]
rect m2 [expr {[column_x 2] + 0.02}] [expr {$y - 0.2}] [expr {[column_x 7] + 0.2}] [expr {$y + 0.2}]
set y [dict get $input_y sel_lo]
rect m2 [expr {[column_x 4] + 0.02}] [expr {$y - 0.2}] [expr {[column_x 5] + 0.2}] [expr {$y + 0.2}]
rect m2 [expr {[column_x 7] + 0.02}] [expr {$y - 0.2}] [expr {[column_x 8] + 0.2}] [expr {$y + 0.2}]

# select tracks across to the switches
foreach {net j end} {sel_lo 4 -7.0 sel_hi 7 23.5 sel_lo_b 5 -7.0 sel_hi_b 8 23.5} {
    set y [dict get $track_y $net]
    rect m4 [expr {[column_x $j] + 0.02}] [expr {$y - 0.2}] [expr {$end + 0.25}] [expr {$y + 0.2}]
}

pin VDD m2 [expr {$logic_left + 0.5}] [expr {$vdd_y - 0.2}] [expr {$logic_left + 1.0}] [expr {$vdd_y + 0.2}] 1
pin VSS m2 [expr {$logic_left + 0.5}] [expr {$vss_y - 0.2}] [expr {$logic_left + 1.0}] [expr {$vss_y + 0.2}] 2
set y [dict get $input_y TEST]
pin TEST m2 $edge [expr {$y - 0.2}] [expr {$edge + 0.5}] [expr {$y + 0.2}] 3
set y [dict get $input_y TSEL]
pin TSEL m2 $edge [expr {$y - 0.2}] [expr {$edge + 0.5}] [expr {$y + 0.2}] 4
pin A m2 -5.0 30.3 -4.0 30.7 5
pin B m2 -5.0 31.3 -4.0 31.7 6
save romvik_testload
gds write romvik_testload

quit -noprompt
