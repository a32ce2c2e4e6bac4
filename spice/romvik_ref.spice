* Romvik reference: PTAT and CTAT currents on the vertical PNP, summed into IT and VBG
.subckt romvik_ref VDD VSS EN IT VBG

* enable inverters
XMinv1p en_b EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMinv1n en_b EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMinv2p en_i en_b VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMinv2n en_i en_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* filtered supply
* Every PMOS sits on vddf, since the drain and gate capacitance of the IT
* outputs otherwise couples the 24 MHz ripple straight into IT. 3 kOhm drops
* about 75 mV, which IT's compliance at 1.71 V can spare.
XRf VDD vddf VSS sky130_fd_pr__res_high_po w=2 l=18
XCf vddf VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* PTAT loop
* Every mirror PMOS is 7 um wide or more at L = 6, inside one model bin, so
* that mirror ratios follow the widths to within 1%.
XMp1 pa vp vddf vddf sky130_fd_pr__pfet_01v8_lvt W=14 L=6 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMp2 pb vp vddf vddf sky130_fd_pr__pfet_01v8_lvt W=14 L=6 ad=4.06 as=4.06 pd=28.58 ps=28.58
XQ1 VSS VSS pa sky130_fd_pr__pnp_05v5_W0p68L0p68
* 51.5 kOhm sets 1.07 uA from VT ln 8
XRp1 pb pr VSS sky130_fd_pr__res_high_po w=1 l=80
XRp2 pr pe VSS sky130_fd_pr__res_high_po w=1 l=80
XQ2a VSS VSS pe sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2b VSS VSS pe sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2c VSS VSS pe sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2d VSS VSS pe sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2e VSS VSS pe sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2f VSS VSS pe sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2g VSS VSS pe sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2h VSS VSS pe sky130_fd_pr__pnp_05v5_W0p68L0p68

* CTAT loop, VBE of Q1 across 361 kOhm
XMc1 cn vc vddf vddf sky130_fd_pr__pfet_01v8_lvt W=28 L=6 ad=8.12 as=8.12 pd=56.58 ps=56.58
XRc1 cn c1 VSS sky130_fd_pr__res_high_po w=1 l=80
XRc2 c1 c2 VSS sky130_fd_pr__res_high_po w=1 l=80
XRc3 c2 c3 VSS sky130_fd_pr__res_high_po w=1 l=80
XRc4 c3 c4 VSS sky130_fd_pr__res_high_po w=1 l=80
XRc5 c4 c5 VSS sky130_fd_pr__res_high_po w=1 l=80
XRc6 c5 c6 VSS sky130_fd_pr__res_high_po w=1 l=80
XRc7 c6 c7 VSS sky130_fd_pr__res_high_po w=1 l=80
XRc8 c7 c8 VSS sky130_fd_pr__res_high_po w=1 l=80
XRc9 c8 c9 VSS sky130_fd_pr__res_high_po w=1 l=80
XRc10 c9 c10 VSS sky130_fd_pr__res_high_po w=1 l=80
XRc11 c10 c11 VSS sky130_fd_pr__res_high_po w=1 l=80
XRc12 c11 c12 VSS sky130_fd_pr__res_high_po w=1 l=80
XRc13 c12 c13 VSS sky130_fd_pr__res_high_po w=1 l=80
XRc14 c13 VSS VSS sky130_fd_pr__res_high_po w=1 l=80

* amplifier bias, 1.07 uA
XMn vn vp vddf vddf sky130_fd_pr__pfet_01v8_lvt W=14 L=6 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMnd vn vn VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PTAT amplifier
* 4.3 uA of tail for a fast start-up and settling
XMat1 ta1 vn VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMai1 da1 pb ta1 VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=3 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMaj1 vp pa ta1 VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=3 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMal1 da1 da1 vddf vddf sky130_fd_pr__pfet_01v8_lvt W=14 L=3 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMam1 vp da1 vddf vddf sky130_fd_pr__pfet_01v8_lvt W=14 L=3 ad=4.06 as=4.06 pd=28.58 ps=28.58

* CTAT amplifier
XMat2 ta2 vn VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMai2 da2 cn ta2 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMaj2 vc pa ta2 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMal2 da2 da2 vddf vddf sky130_fd_pr__pfet_01v8_lvt W=3.5 L=3 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMam2 vc da2 vddf vddf sky130_fd_pr__pfet_01v8_lvt W=3.5 L=3 ad=1.015 as=1.015 pd=7.58 ps=7.58

* loop poles
* The CTAT loop has about 55 dB of gain and a second pole near 2 MHz at cn,
* so its dominant pole needs the larger capacitor.
XCp vp vddf sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCc vc vddf sky130_fd_pr__cap_mim_m3_1 w=75 l=75

* start-up
* Static: while sense is low and EN is high, Mstn lifts the amplifier bias and
* Msta lifts Q1's emitter, so the PTAT amplifier pulls vp down. Ms charges
* sense once the core runs, against the diode stack, and both devices are then
* held off with sense near vddf. The stack alone leaves sense near 1 V for
* milliseconds, so Mclear empties it while EN is low and the start-up acts on
* every rising EN, whatever charge the supply still holds. A supply dip pulls
* sense down with the supply, so the start-up acts again.
* The tie holds vc on vp until sense passes about 1 V, because the slow CTAT
* loop would otherwise slew its large capacitor for several microseconds.
XMstn vn sense en_i VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsta pa sense en_i VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMdeadp dead sense en_i VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdeadn dead sense VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMtiep vc sense vp vddf sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtien vc dead vp VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs sense vp vddf vddf sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMs1 sense sense s1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMs2 s1 s1 s2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMs3 s2 s2 s3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMs4 s3 s3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Its source is en_i, which is low whenever it conducts. To VSS, the device left ngspice's
* gmin and source stepping without an operating point in the drift and testmode benches.
XMclear sense en_b en_i VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* disable
XMoffp vp en_i vddf vddf sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMoffc vc en_i vddf vddf sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMoffn vn en_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* IT outputs, about 10 uA at +670 ppm/K (tt, 27 C); the split sets the slope
XMtp IT vp vddf vddf sky130_fd_pr__pfet_01v8_lvt W=78.5 L=6 ad=22.76 as=22.76 pd=157.58 ps=157.58
XMtc IT vc vddf vddf sky130_fd_pr__pfet_01v8_lvt W=53.3 L=6 ad=15.46 as=15.46 pd=107.18 ps=107.18

* VBG outputs, 0.855 V
XMbp VBG vp vddf vddf sky130_fd_pr__pfet_01v8_lvt W=14 L=6 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMbc VBG vc vddf vddf sky130_fd_pr__pfet_01v8_lvt W=22.7 L=6 ad=6.583 as=6.583 pd=45.98 ps=45.98
XRb1 VBG b1 VSS sky130_fd_pr__res_high_po w=1 l=80
XRb2 b1 b2 VSS sky130_fd_pr__res_high_po w=1 l=80
XRb3 b2 b3 VSS sky130_fd_pr__res_high_po w=1 l=80
XRb4 b3 b4 VSS sky130_fd_pr__res_high_po w=1 l=80
XRb5 b4 b5 VSS sky130_fd_pr__res_high_po w=1 l=80
XRb6 b5 b6 VSS sky130_fd_pr__res_high_po w=1 l=80
XRb7 b6 b7 VSS sky130_fd_pr__res_high_po w=1 l=80
XRb8 b7 b8 VSS sky130_fd_pr__res_high_po w=1 l=80
XRb9 b8 b9 VSS sky130_fd_pr__res_high_po w=1 l=80
XRb10 b9 b10 VSS sky130_fd_pr__res_high_po w=1 l=80
XRb11 b10 b11 VSS sky130_fd_pr__res_high_po w=1 l=80
XRb12 b11 VSS VSS sky130_fd_pr__res_high_po w=1 l=80

* ripple filters
XCbg VBG VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XCit IT VSS sky130_fd_pr__cap_mim_m3_1 w=60 l=60

* wire estimates
cwire_vp vp VSS 20f
cwire_vc vc VSS 20f
cwire_vn vn VSS 10f
cwire_pa pa VSS 10f
cwire_pb pb VSS 10f
cwire_pe pe VSS 10f
cwire_cn cn VSS 10f
cwire_it IT VSS 10f
cwire_vbg VBG VSS 10f
cwire_vddf vddf VSS 20f
cwire_da1 da1 VSS 5f
cwire_da2 da2 VSS 5f
cwire_ta1 ta1 VSS 5f
cwire_ta2 ta2 VSS 5f
cwire_sense sense VSS 5f
cwire_dead dead VSS 5f

.ends romvik_ref
