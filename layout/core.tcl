# Romvik drawn core: bridge amplifier, bridge resistors, test loads and peak holder from the kit's generators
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

# Peak holder
# Sizes follow spice/romvik_peak.spice. MOSFETs are type, W per finger, L and fingers,
# so W here is W/nf there. The two replica clamp sinks are one device of two fingers,
# and the delay resistor is a row of equal strips in series.
set peak_mos {
    clamp          {nfet_01v8_lvt 15   0.15 4}
    follow         {nfet_01v8_lvt 10   0.15 8}
    rep_clamp      {nfet_01v8_lvt 20   0.15 6}
    replica        {nfet_01v8_lvt 8    0.15 14}
    clamp_diode    {nfet_01v8     1    4    1}
    clamp_sink     {nfet_01v8     1    4    1}
    bleed          {nfet_01v8     0.42 8    1}
    discharge      {nfet_01v8     2    1    1}
    reset          {nfet_01v8     1    0.15 1}
    freeze_pull    {nfet_01v8     1    0.15 1}
    rep_clamp_sink {nfet_01v8     1    4    2}
    rep_sink       {nfet_01v8     1    4    1}
    dref           {nfet_01v8_lvt 8    0.5  8}
    dsink          {nfet_01v8     1    4    1}
    detect         {nfet_01v8_lvt 4    0.5  1}
    bleed_diode    {nfet_01v8     12   1    8}
    diode          {pfet_01v8     4    1    4}
    clamp_ref      {pfet_01v8     0.84 2    1}
    bleed_ref      {pfet_01v8     0.42 8    1}
    freeze_top     {pfet_01v8     4    0.15 1}
    supply         {pfet_01v8     4    0.5  1}
    pull           {pfet_01v8     0.42 8    1}
    det_freeze     {nfet_01v8     0.42 0.15 1}
}
set peak_mim {couple 31.6 hold 27.4 rep 22.4 delay 31.6}
set delay_w 0.35
set delay_l 107.0
set delay_strips 4
set logic_wp 0.84
set logic_wn 0.42
set nand_wn 0.84

# bounding box of a saved cell, in um
proc extent {cell} {
    load $cell -silent
    select top cell
    set bounds [lmap value [box values] {magic::i2u $value}]
    select clear
    return $bounds
}

proc finger_pitch {l} {
    expr {$l < 0.2 ? 0.48 : $l + 0.29}
}

# Devices: one-sided gates wherever the fingers allow it, since the alternating
# contacts of short multi-finger devices cannot be moved to one side
dict for {name size} $peak_mos {
    lassign $size type w l nf
    set params [list w $w l $l nf $nf guard 1 viagl 100 viagr 100]
    if {$nf == 1 || $l > 0.15} {
        lappend params topc 1 botc 0
    }
    device peak_$name $type $params
    set peak_extent($name) [extent peak_$name]
}
foreach {name size} $peak_mim {
    device peak_c$name cap_mim_m3_1 [list w $size l $size]
    set peak_extent(c$name) [extent peak_c$name]
}
set strip_l [expr {$delay_l/$delay_strips}]
device peak_strip res_high_po_0p35 [list w $delay_w l $strip_l guard 0]
device peak_pinv pfet_01v8 [list w $logic_wp l 0.15 nf 1 guard 0 topc 0 botc 1]
device peak_ninv nfet_01v8 [list w $logic_wn l 0.15 nf 1 guard 0 topc 1 botc 0]
device peak_nnand nfet_01v8 [list w $nand_wn l 0.15 nf 1 guard 0 topc 1 botc 0]

load romvik_peak -silent

# Place a device of the table centred on (x, y) and keep its geometry:
# contact columns, diffusion, gate contacts and the sides of its tap ring.
proc mos {name x y} {
    global peak_mos peak_extent geo
    lassign [dict get $peak_mos $name] type w l nf
    lassign $peak_extent($name) x1 y1 x2 y2
    place peak_$name $x $y
    set pitch [finger_pitch $l]
    set columns {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend columns [expr {$x + ($j - $nf/2.0)*$pitch}]
    }
    set fingers {}
    for {set k 1} {$k <= $nf} {incr k} {
        lappend fingers [expr {$x + ($k - 0.5 - $nf/2.0)*$pitch}]
    }
    set p [string match pfet* $type]
    if {$nf == 1 || $l > 0.15} {
        set shift [expr {$p ? 0.18 : 0.155}]
        set bottom [expr {$y - $w/2.0 - $shift}]
        set top [expr {$y + $w/2.0 - $shift}]
        set gate [expr {$top + ($p ? 0.32 : 0.275)}]
        set top_gates $fingers
        set bottom_gates {}
    } else {
        set bottom [expr {$y - $w/2.0}]
        set top [expr {$y + $w/2.0}]
        set gate [expr {$top + 0.275}]
        set top_gates {}
        set bottom_gates {}
        foreach finger $fingers k [lsearch -all $fingers *] {
            if {$k % 2} {
                lappend top_gates $finger
            } else {
                lappend bottom_gates $finger
            }
        }
    }
    set side [expr {$x2 - ($p ? 0.265 : 0.21)}]
    dict set geo $name [dict create x $x y $y w $w nf $nf columns $columns \
        bottom $bottom top $top gate $gate gate_low [expr {2*$y - $gate}] \
        top_gates $top_gates bottom_gates $bottom_gates \
        left [expr {$x - $side}] right [expr {$x + $side}] \
        ring_low [expr {$y + $y1 + ($p ? 0.29 : 0.235)}] \
        extent [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]]
}

proc g {name key} {
    dict get $::geo $name $key
}

# columns of one parity, 0 for even and 1 for odd
proc columns {name parity} {
    set picked {}
    foreach column [g $name columns] k [lsearch -all [g $name columns] *] {
        if {$k % 2 == $parity} {
            lappend picked $column
        }
    }
    return $picked
}

# metal2 track across a device, with via1 on the given columns
proc track {y x1 x2 columns} {
    rect m2 [expr {$x1 - 0.13}] [expr {$y - 0.2}] [expr {$x2 + 0.13}] [expr {$y + 0.2}]
    foreach x $columns {
        via via1 $x $y
    }
}

# gate strap along the contacts of one side
proc strap {gates y} {
    rect m1 [expr {[lindex $gates 0] - 0.145}] [expr {$y - 0.115}] [expr {[lindex $gates end] + 0.145}] [expr {$y + 0.115}]
}

# Vertical metal3, noted so that two of them never share a place
set verticals {}
proc riser {x y1 y2} {
    global verticals
    set low [expr {min($y1, $y2)}]
    set high [expr {max($y1, $y2)}]
    foreach other $verticals {
        lassign $other ox olow ohigh
        if {abs($ox - $x) < 0.8 && $low < $ohigh + 0.5 && $high > $olow - 0.5} {
            puts stderr "romvik_peak: metal3 at $x ($low to $high) meets $other"
        }
    }
    lappend verticals [list $x $low $high]
    rect m3 [expr {$x - 0.2}] $low [expr {$x + 0.2}] $high
}

# Lanes: one metal2 track per net between the DNW row and the device row.
# The lowest lane must stay above the bleed diode's drain track, so the top lane
# starts just under the DNW row's p-wells.
set lane_nets {VSS x clamp_top xrep rep VPEAK fd det sref connect discharge FREEZE nbleed nclamp IB VDD}
set lane_top -12.0
foreach net $lane_nets {
    set lane_y($net) [expr {$lane_top - 0.8*[lsearch $lane_nets $net]}]
    set lane_x($net) {}
}
proc lane {net x} {
    global lane_y lane_x
    via via2 $x $lane_y($net)
    lappend lane_x($net) $x
    return $lane_y($net)
}
proc gate_to_lane {net x y} {
    global lane_y lane_x
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.115}] [expr {$x + 0.115}] [expr {$lane_y($net) + 0.13}]
    via via1 $x $lane_y($net)
    lappend lane_x($net) $x
}

# DNW row
# Every device sits in its own p-well inside a deep n-well, with its tap ring and
# body on the source track at y = 2. Drains meet on one VDD track at y = -2, which
# also takes the n-well rings, except the clamp's drain, which is on clamp_top.
# Deep n-wells stay 6.3 um apart (dnwell.3).
set well_margin 1.53
proc island {name x {drain_on_vdd 1}} {
    mos $name $x 0
    lassign [g $name extent] x1 y1 x2 y2
    set m $::well_margin
    box values [expr {$x1 - $m}]um [expr {$y1 - $m}]um [expr {$x2 + $m}]um [expr {$y2 + $m}]um
    sky130::deep_nwell_draw
    rect pwell [expr {$x1 - $m + 1.03}] [expr {$y1 - $m + 1.03}] [expr {$x2 + $m - 1.03}] [expr {$y2 + $m - 1.03}]
    foreach side [list [expr {$x1 - $m - 0.03}] [expr {$x2 + $m + 0.03}]] {
        box values [expr {$side - 0.085}]um [expr {$y1 - $m + 0.5}]um [expr {$side + 0.085}]um [expr {$y2 + $m - 0.5}]um
        sky130::mcon_draw
        via via1 $side -2
    }
    dict set ::geo $name well [list [expr {$x1 - $m - 0.03}] [expr {$x2 + $m + 0.03}]]
    track 2 [g $name left] [g $name right] [concat [columns $name 0] [g $name left] [g $name right]]
    if {$drain_on_vdd} {
        foreach column [columns $name 1] {
            via via1 $column -2
        }
    }
    if {[g $name nf] > 1} {
        strap [g $name top_gates] [g $name gate]
        strap [g $name bottom_gates] [g $name gate_low]
    }
}

# join the two gate straps with metal3 at x
proc gate_join {name x} {
    stack $x [g $name gate] 3
    stack $x [g $name gate_low] 3
    rect m3 [expr {$x - 0.2}] [g $name gate_low] [expr {$x + 0.2}] [g $name gate]
}

proc island_x {previous name} {
    lassign [g $previous extent] x1 y1 x2 y2
    lassign $::peak_extent($name) e1 f1 e2 f2
    expr {$x2 + 2*$::well_margin + 6.3 - $e1}
}

island clamp 0 0
island follow [island_x clamp follow] 0
island rep_clamp [island_x follow rep_clamp]
island replica [island_x rep_clamp replica]

set vdd_left [lindex [g clamp well] 0]
set vdd_right [lindex [g replica well] 1]
rect m2 $vdd_left -2.2 $vdd_right -1.8

# x: clamp source to the follower's gate, over the clamp's drain
set x_column [lindex [columns clamp 0] 0]
set follow_join [lindex [g follow bottom_gates] end]
via via1 $x_column [g follow gate]
rect m2 [expr {$x_column - 0.13}] [expr {[g follow gate] - 0.2}] [expr {$follow_join + 0.13}] [expr {[g follow gate] + 0.2}]
gate_join follow $follow_join

# xrep: replica clamp source to the replica's top gates
set xrep_column [lindex [columns rep_clamp 0] end]
set replica_top [lindex [g replica top_gates] 0]
set xrep_y [expr {[g rep_clamp top] - 1.0}]
via via1 $xrep_column $xrep_y
rect m2 [expr {$xrep_column - 0.13}] [expr {$xrep_y - 0.2}] [expr {$replica_top + 0.13}] [expr {$xrep_y + 0.2}]
rect m2 [expr {$replica_top - 0.13}] [expr {$xrep_y - 0.2}] [expr {$replica_top + 0.13}] [g replica gate]
via via1 $replica_top [g replica gate]
gate_join replica [lindex [g replica top_gates] [expr {[llength [g replica top_gates]]/2}]]
gate_join rep_clamp [lindex [g rep_clamp top_gates] 0]
gate_join clamp [lindex [g clamp bottom_gates] end]

# clamp_top: clamp drain sideways to the well edge, then down to its lane
proc drain_out {name net y} {
    set drains [columns $name 1]
    set edge [lindex [g $name well] 1]
    foreach column $drains {
        via via1 $column $y
    }
    rect m2 [expr {[lindex $drains 0] - 0.13}] [expr {$y - 0.2}] [expr {$edge + 0.13}] [expr {$y + 0.2}]
    via via2 $edge $y
    riser $edge $y [lane $net $edge]
}
drain_out clamp clamp_top -6.0

# fd: follower drains to the supply switch, under the VDD track
drain_out follow fd -4.0

# VMID above the row, to the clamp and its replica
set vmid_y [expr {max([lindex [g replica extent] 3], [lindex [g rep_clamp extent] 3], [lindex [g clamp extent] 3]) + $well_margin + 1.5}]
set clamp_gate [lindex [g clamp top_gates] 0]
set rep_clamp_gate [lindex [g rep_clamp top_gates] end]
foreach {x y} [list $clamp_gate [g clamp gate] $rep_clamp_gate [g rep_clamp gate]] {
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.115}] [expr {$x + 0.115}] [expr {$vmid_y + 0.13}]
    via via1 $x $vmid_y
}
rect m2 [expr {$clamp_gate - 0.13}] [expr {$vmid_y - 0.2}] [expr {$rep_clamp_gate + 0.13}] [expr {$vmid_y + 0.2}]

# sources down to their lanes, VDD down left of the row
foreach {name net pick} {follow VPEAK end rep_clamp xrep 0 replica rep 0} {
    set x [lindex [columns $name 0] $pick]
    via via2 $x 2
    riser $x 2 [lane $net $x]
}
set vdd_x [expr {$vdd_left - 1.0}]
rect m2 [expr {$vdd_x - 0.2}] -2.2 $vdd_left -1.8
via via2 $vdd_x -2
riser $vdd_x -2 [lane VDD $vdd_x]

# Device row
# Ring bottoms line up, so one rail under the row takes every ring: VSS under the
# NMOS and VDD under the PMOS. Gates rise on metal1 to their lanes and drains on
# metal3.
set row_bottom -38.785
set rail_y [expr {$row_bottom + 0.3}]
proc row_device {name x {source ""}} {
    global peak_mos peak_extent row_bottom rail_y
    lassign [dict get $peak_mos $name] type w l nf
    lassign $peak_extent($name) x1 y1 x2 y2
    mos $name [expr {$x - $x1}] [expr {$row_bottom - $y1}]
    set sources [columns $name 0]
    set drains [columns $name 1]
    set low [expr {[g $name bottom] + 0.2}]
    set high [expr {[g $name top] - 0.2}]
    if {$nf == 1 && $source eq ""} {
        set low [expr {([g $name bottom] + [g $name top])/2}]
        set high $low
    }
    dict set ::geo $name drain_y $high

    # source and ring to the rail; a source on a lane leaves sideways past the ring
    foreach side [list [g $name left] [g $name right]] {
        via via1 $side $rail_y
    }
    if {$source ne ""} {
        set column [lindex $sources end]
        set aside [expr {[g $name left] - 0.6}]
        foreach x $sources {
            via via1 $x $low
        }
        rect m2 [expr {$aside - 0.14}] [expr {$low - 0.2}] [expr {$column + 0.13}] [expr {$low + 0.2}]
        via via2 $aside $low
        riser $aside $low [lane $source $aside]
    } elseif {$nf == 1} {
        rect m1 [expr {[g $name left] - 0.115}] [expr {$low - 0.115}] [expr {[lindex $sources 0] + 0.115}] [expr {$low + 0.115}]
    } else {
        track $low [g $name left] [g $name right] [concat $sources [g $name left] [g $name right]]
    }

    # gates strapped along the top
    strap [g $name top_gates] [g $name gate]
}

proc drain_to_lane {name net} {
    set drains [columns $name 1]
    set y [g $name drain_y]
    if {[llength $drains] > 1} {
        track $y [lindex $drains 0] [lindex $drains end] $drains
    } else {
        via via1 [lindex $drains 0] $y
    }
    via via2 [lindex $drains 0] $y
    riser [lindex $drains 0] $y [lane $net [lindex $drains 0]]
}

# one device of the row: name, drain lane, gate lane, source lane if not a rail
set row_x -14.0
set row_devices {
    clamp_diode    nclamp  nclamp    {}
    clamp_sink     x       nclamp    {}
    freeze_pull    x       FREEZE    {}
    rep_clamp_sink xrep    nclamp    {}
    bleed          VPEAK   nbleed    {}
    discharge      VPEAK   discharge {}
    reset          VPEAK   connect   rep
    rep_sink       rep     nclamp    {}
    dsink          sref    nclamp    {}
    detect         det     x         sref
    det_freeze     det     FREEZE    {}
    dref           VDD     xrep      sref
    bleed_diode    nbleed  nbleed    {}
    diode          IB      IB        {}
    clamp_ref      nclamp  IB        {}
    bleed_ref      nbleed  IB        {}
    freeze_top     clamp_top FREEZE  {}
    supply         fd      det       {}
    pull           det     IB        {}
}
foreach {name drain gate source} $row_devices {
    if {[string match pfet* [lindex [dict get $peak_mos $name] 0]] && ![info exists pmos_left]} {
        set row_x [expr {$row_x + 0.5}]
        set pmos_left $row_x
        set vss_right [expr {$row_x - 1.0}]
    }
    row_device $name $row_x $source
    drain_to_lane $name $drain
    gate_to_lane $gate [lindex [g $name top_gates] 0] [g $name gate]
    set row_x [expr {[lindex [g $name extent] 2] + ([info exists pmos_left] ? 1.5 : 1.0)}]
}
set row_right [expr {$row_x - 1.5}]

# Select logic
# Nine columns, each a PMOS over an NMOS with one gate, as in the test loads. Columns
# 1 and 2 and 4 and 5 are the two NAND gates, whose PMOS outputs meet above the row
# and whose NMOS series nodes meet below it. Column 9 drives the delay resistor.
set logic_pitch 1.6
set logic_last -19.42
set nlogic_y [expr {$rail_y + 2.0}]
set plogic_y [expr {$nlogic_y + 6.7}]
proc logic_x {j} {
    expr {$::logic_last - (9 - $j)*$::logic_pitch}
}
set logic_mid [expr {([logic_x 1] + [logic_x 9])/2}]
set logic_width [expr {8*$logic_pitch + 2.4}]
set logic_left [expr {$logic_mid - $logic_width/2}]
set logic_right [expr {$logic_mid + $logic_width/2}]
set logic_columns {
    1 nnand HOLD_RST   connect_b
    2 nnand slow_b     {}
    3 ninv  connect_b  connect
    4 nnand HOLD_RST   discharge_b
    5 nnand slow_q     {}
    6 ninv  discharge_b discharge
    7 ninv  slow_b     slow_q
    8 ninv  slow       slow_b
    9 ninv  HOLD_RST   hold_b
}
foreach {j type in out} $logic_columns {
    place peak_pinv [logic_x $j] $plogic_y
    place peak_$type [logic_x $j] $nlogic_y
}
ring $logic_mid [expr {$plogic_y + 0.85}] $logic_width 5.1 n
ring $logic_mid [expr {$nlogic_y - 0.9}] $logic_width 3.8 p

set pad_p [expr {$plogic_y + 0.18}]
set pad_n [expr {$nlogic_y - 0.155}]
set vdd_y [expr {$plogic_y + 2.6}]
set mid_y [expr {$plogic_y + 1.8}]
set join_y [expr {$nlogic_y - 1.2}]
set input_y [dict create HOLD_RST [expr {$nlogic_y + 4.2}] slow_b [expr {$nlogic_y + 3.4}] \
    connect_b [expr {$nlogic_y + 2.6}] discharge_b [expr {$nlogic_y + 2.6}] \
    slow_q [expr {$nlogic_y + 1.8}] slow [expr {$nlogic_y + 1.8}]]

# supplies
rect m2 [expr {$logic_left - 0.2}] [expr {$vdd_y - 0.2}] [expr {$logic_right + 0.2}] [expr {$vdd_y + 0.2}]
rect m2 [expr {$logic_left - 0.2}] [expr {$rail_y - 0.2}] [expr {$vss_right + 0.2}] [expr {$rail_y + 0.2}]
rect m2 [expr {$pmos_left - 0.2}] [expr {$rail_y - 0.2}] [expr {$row_right + 0.2}] [expr {$rail_y + 0.2}]
foreach x [list $logic_left $logic_right] {
    via via1 $x $vdd_y
    via via1 $x $rail_y
}
proc stub {x from to} {
    rect m1 [expr {$x - 0.115}] [expr {min($from, $to) - 0.13}] [expr {$x + 0.115}] [expr {max($from, $to) + 0.13}]
    via via1 $x $to
}

foreach {j type in out} $logic_columns {
    set x [logic_x $j]
    set w [expr {$type eq "nnand" ? $nand_wn : $logic_wn}]
    rect m1 [expr {$x - 0.115}] [expr {$nlogic_y + $w/2 + 0.12 - 0.115}] [expr {$x + 0.115}] [expr {$plogic_y - 0.56}]
    via via1 $x [dict get $input_y $in]
}

# inverters: sources on the left, outputs on the right
foreach j {3 6 7 8 9} {
    stub [expr {[logic_x $j] - 0.22}] $pad_p $vdd_y
    stub [expr {[logic_x $j] - 0.22}] $pad_n $rail_y
}

# NAND gates: PMOS in parallel, NMOS in series through the node below the row
foreach j {1 4} {
    set a [logic_x $j]
    set b [logic_x [expr {$j + 1}]]
    stub [expr {$a - 0.22}] $pad_p $vdd_y
    stub [expr {$b + 0.22}] $pad_p $vdd_y
    stub [expr {$a + 0.22}] $pad_p $mid_y
    stub [expr {$b - 0.22}] $pad_p $mid_y
    rect m2 [expr {$a + 0.09}] [expr {$mid_y - 0.2}] [expr {$b - 0.09}] [expr {$mid_y + 0.2}]
    stub [expr {$a - 0.22}] $pad_n $join_y
    stub [expr {$b + 0.22}] $pad_n $join_y
    rect m2 [expr {$a - 0.35}] [expr {$join_y - 0.2}] [expr {$b + 0.35}] [expr {$join_y + 0.2}]
    stub [expr {$b - 0.22}] $pad_n $rail_y
}

# outputs on metal3 from PMOS drain to NMOS drain
foreach {j type in out} $logic_columns {
    if {$out eq ""} {
        continue
    }
    set x [expr {[logic_x $j] + 0.22}]
    stack $x $pad_p 3
    stack $x $pad_n 3
    rect m3 [expr {$x - 0.2}] [expr {$pad_n - 0.2}] [expr {$x + 0.2}] [expr {$pad_p + 0.2}]
    if {[dict exists $input_y $out]} {
        via via2 $x [dict get $input_y $out]
    }
}

# input tracks
proc input {net x1 x2} {
    set y [dict get $::input_y $net]
    rect m2 [expr {$x1 - 0.2}] [expr {$y - 0.2}] [expr {$x2 + 0.2}] [expr {$y + 0.2}]
}
set hold_left [expr {$logic_left - 0.5}]
input HOLD_RST $hold_left [logic_x 9]
input slow_b [logic_x 2] [expr {[logic_x 8] + 0.22}]
input connect_b [expr {[logic_x 1] + 0.22}] [logic_x 3]
input discharge_b [expr {[logic_x 4] + 0.22}] [logic_x 6]
input slow_q [logic_x 5] [expr {[logic_x 7] + 0.22}]

# connect and discharge up to their lanes, VDD to its lane
riser [expr {[logic_x 3] + 0.22}] $pad_p [lane connect [expr {[logic_x 3] + 0.22}]]
riser [expr {[logic_x 6] + 0.22}] $pad_p [lane discharge [expr {[logic_x 6] + 0.22}]]
via via2 $logic_left $vdd_y
riser $logic_left $vdd_y [lane VDD $logic_left]

# VSS lane down to the rail, left of the device row
set vss_x [expr {-14.0 - 1.0}]
via via2 $vss_x $rail_y
riser $vss_x $rail_y [lane VSS $vss_x]

# VDD rail of the PMOS up to its lane
via via2 [g diode left] $rail_y
riser [g diode left] $rail_y [lane VDD [g diode left]]

# Capacitors and delay resistor
# Plates: the coupling capacitor's bottom plate drops straight onto the clamp's source
# column, the others' top plates come down on metal4 and their bottom plates drop to
# the VSS lane through the gaps between the wells.
set mim_y [expr {$vmid_y + 3.0}]
set route_y [expr {$vmid_y + 1.2}]
proc mim {name x} {
    global peak_extent mim_y
    lassign $peak_extent(c$name) x1 y1 x2 y2
    place peak_c$name [expr {$x - $x1}] [expr {$mim_y - $y1}]
    dict set ::geo c$name [list [expr {$x}] $mim_y [expr {$x + $x2 - $x1}] [expr {$mim_y + $y2 - $y1}]]
}
proc plate_drop {name x} {
    global route_y
    lassign [dict get $::geo c$name] x1 y1 x2 y2
    rect m4 [expr {$x - 0.3}] [expr {$route_y - 0.3}] [expr {$x + 0.3}] [expr {$y1 + 1.0}]
}

# coupling capacitor over the clamp
lassign $peak_extent(ccouple) x1 y1 x2 y2
set couple_x [expr {2.06 - ($x2 - $x1)/2}]
mim couple $couple_x
via via2 $x_column 2
riser $x_column [expr {$mim_y + 1.0}] [lane x $x_column]
set couple_right [lindex [dict get $geo ccouple] 2]

# hold capacitor to the follower's source track
mim hold [expr {$couple_right + 2.0}]
set hold_cap_left [lindex [dict get $geo chold] 0]
set hold_drop [expr {$hold_cap_left + 1.5}]
set follow_stack [lindex [columns follow 0] 0]
plate_drop hold $hold_drop
rect m4 [expr {$follow_stack - 0.3}] [expr {$route_y - 0.3}] [expr {$hold_drop + 0.3}] [expr {$route_y + 0.3}]
rect m4 [expr {$follow_stack - 0.3}] 2.0 [expr {$follow_stack + 0.3}] $route_y
stack $follow_stack 2 4
set hold_vss [expr {([lindex [g follow well] 1] + [lindex [g rep_clamp well] 0])/2}]
if {$hold_vss < $hold_cap_left + 0.4} {
    set hold_vss [expr {$hold_cap_left + 0.4}]
}
riser $hold_vss [expr {$mim_y + 1.0}] [lane VSS $hold_vss]

# replica's capacitor to the replica clamp's source track
mim rep [expr {[lindex [dict get $geo chold] 2] + 2.0}]
set rep_left [lindex [dict get $geo crep] 0]
set rep_drop [expr {$rep_left + 1.5}]
plate_drop rep $rep_drop
rect m4 [expr {$xrep_column - 0.3}] [expr {$route_y - 0.3}] [expr {$rep_drop + 0.3}] [expr {$route_y + 0.3}]
rect m4 [expr {$xrep_column - 0.3}] 2.0 [expr {$xrep_column + 0.3}] $route_y
stack $xrep_column 2 4
set rep_vss [expr {max([lindex [g replica well] 1] + 2.0, [lindex [dict get $geo crep] 2] - 0.6)}]
riser $rep_vss [expr {$mim_y + 1.0}] [lane VSS $rep_vss]

# delay resistor strips left of the coupling capacitor, then the delay capacitor
set strip_pitch 1.0
set strip_x0 [logic_x 9]
set strip_x0 [expr {$strip_x0 + 0.22}]
set head_y [expr {($strip_l - 0.16)/2 + 1.0775}]
set strip_y [expr {$mim_y + 0.5 + $head_y + 1.3}]
for {set k 0} {$k < $delay_strips} {incr k} {
    place peak_strip [expr {$strip_x0 + $k*$strip_pitch}] $strip_y
}
for {set k 0} {$k < $delay_strips - 1} {incr k} {
    set y [expr {$k % 2 ? $strip_y - $head_y : $strip_y + $head_y}]
    rect m1 [expr {$strip_x0 + $k*$strip_pitch}] [expr {$y - 0.3}] [expr {$strip_x0 + ($k + 1)*$strip_pitch}] [expr {$y + 0.3}]
}
set strip_last [expr {$strip_x0 + ($delay_strips - 1)*$strip_pitch}]
set strip_foot [expr {$strip_y - $head_y}]
stack $strip_x0 $strip_foot 3
stack $strip_last $strip_foot 3
riser $strip_x0 $strip_foot $pad_p
set slow_y [dict get $input_y slow]
riser $strip_last $strip_foot $slow_y
via via2 $strip_last $slow_y
input slow [logic_x 8] $strip_last

lassign $peak_extent(cdelay) x1 y1 x2 y2
mim delay [expr {$strip_x0 - 0.8 - ($x2 - $x1)}]
set delay_drop [expr {[lindex [dict get $geo cdelay] 0] + 1.5}]
plate_drop delay $delay_drop
rect m4 [expr {$delay_drop - 0.3}] [expr {$route_y - 0.3}] [expr {$strip_last + 0.3}] [expr {$route_y + 0.3}]
via via3 $strip_last $route_y
set delay_vss [expr {[lindex [dict get $geo cdelay] 2] - 0.6}]
riser $delay_vss [expr {$mim_y + 1.0}] [lane VSS $delay_vss]

# lanes, FREEZE out to the left edge beside HOLD_RST
lappend lane_x(FREEZE) $hold_left
foreach net $lane_nets {
    set xs [lsort -real $lane_x($net)]
    rect m2 [expr {[lindex $xs 0] - 0.2}] [expr {$lane_y($net) - 0.2}] [expr {[lindex $xs end] + 0.2}] [expr {$lane_y($net) + 0.2}]
}

proc lane_pin {net index} {
    set xs [lsort -real $::lane_x($net)]
    set x [lindex $xs 0]
    pin $net m2 $x [expr {$::lane_y($net) - 0.2}] [expr {$x + 0.4}] [expr {$::lane_y($net) + 0.2}] $index
}
lane_pin VDD 1
lane_pin VSS 2
lane_pin IB 3
set y [dict get $input_y HOLD_RST]
pin HOLD_RST m2 $hold_left [expr {$y - 0.2}] [expr {$hold_left + 0.4}] [expr {$y + 0.2}] 4
lane_pin FREEZE 5
lassign [dict get $geo ccouple] x1 y1 x2 y2
pin IN m4 [expr {($x1 + $x2)/2 - 0.5}] [expr {($y1 + $y2)/2 - 0.5}] [expr {($x1 + $x2)/2 + 0.5}] [expr {($y1 + $y2)/2 + 0.5}] 6
pin VMID m2 [expr {$clamp_gate + 1.0}] [expr {$vmid_y - 0.2}] [expr {$clamp_gate + 2.0}] [expr {$vmid_y + 0.2}] 7
lane_pin VPEAK 8
save romvik_peak
gds write romvik_peak

quit -noprompt
