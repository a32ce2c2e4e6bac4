* Romvik production test loads
.subckt romvik_testload VDD VSS TEST TSEL A B

* select decode
XMtinvp test_b TEST VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMtinvn test_b TEST VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsinvp tsel_b TSEL VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMsinvn tsel_b TSEL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* 2.0 kOhm select, TEST high and TSEL low
XMlop1 lo_mid test_b VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMlop2 sel_lo TSEL lo_mid VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMlon1 sel_lo test_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMlon2 sel_lo TSEL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMlobp sel_lo_b sel_lo VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMlobn sel_lo_b sel_lo VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* 1.6 kOhm select, TEST high and TSEL high
XMhip1 hi_mid test_b VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMhip2 sel_hi tsel_b hi_mid VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMhin1 sel_hi test_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMhin2 sel_hi tsel_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMhibp sel_hi_b sel_hi VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMhibn sel_hi_b sel_hi VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* 2.0 kOhm branch
* lvt gates, about 6% of the load each end at mid-rail at ss_cold
XMlo_an A sel_lo lo_a VSS sky130_fd_pr__nfet_01v8_lvt W=24 L=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMlo_ap A sel_lo_b lo_a VDD sky130_fd_pr__pfet_01v8_lvt W=48 L=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58
* five 400 Ohm units, so both loads share one unit and one orientation
XRlo1 lo_a lo_1 VSS sky130_fd_pr__res_high_po w=5.73 l=5.77
XRlo2 lo_1 lo_2 VSS sky130_fd_pr__res_high_po w=5.73 l=5.77
XRlo3 lo_2 lo_3 VSS sky130_fd_pr__res_high_po w=5.73 l=5.77
XRlo4 lo_3 lo_4 VSS sky130_fd_pr__res_high_po w=5.73 l=5.77
XRlo5 lo_4 lo_b VSS sky130_fd_pr__res_high_po w=5.73 l=5.77
XMlo_bn B sel_lo lo_b VSS sky130_fd_pr__nfet_01v8_lvt W=24 L=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMlo_bp B sel_lo_b lo_b VDD sky130_fd_pr__pfet_01v8_lvt W=48 L=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58

* 1.6 kOhm branch
* gates 1.25 times wider, so their share of the load matches
XMhi_an A sel_hi hi_a VSS sky130_fd_pr__nfet_01v8_lvt W=30 L=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMhi_ap A sel_hi_b hi_a VDD sky130_fd_pr__pfet_01v8_lvt W=60 L=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58
XRhi1 hi_a hi_1 VSS sky130_fd_pr__res_high_po w=5.73 l=5.77
XRhi2 hi_1 hi_2 VSS sky130_fd_pr__res_high_po w=5.73 l=5.77
XRhi3 hi_2 hi_3 VSS sky130_fd_pr__res_high_po w=5.73 l=5.77
XRhi4 hi_3 hi_b VSS sky130_fd_pr__res_high_po w=5.73 l=5.77
XMhi_bn B sel_hi hi_b VSS sky130_fd_pr__nfet_01v8_lvt W=30 L=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMhi_bp B sel_hi_b hi_b VDD sky130_fd_pr__pfet_01v8_lvt W=60 L=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58

.ends romvik_testload
