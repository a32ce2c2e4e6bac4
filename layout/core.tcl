# Romvik drawn core: bridge amplifier and bridge resistors from the kit's generators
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

quit -noprompt
