* Romvik supply-independent reference: PTAT and CTAT currents on the vertical PNP
.subckt romvik_ref VDD VSS EN IT VBG

* enable inverters
XMinv1p en_b EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMinv1n en_b EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMinv2p en_i en_b VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMinv2n en_i en_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* filtered supply
XRf VDD vddf VSS sky130_fd_pr__res_high_po w=2 l=18
XCf vddf VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* PTAT loop
XMp1 pa vp vddf vddf sky130_fd_pr__pfet_01v8_lvt W=14 L=6 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMp2 pb vp vddf vddf sky130_fd_pr__pfet_01v8_lvt W=14 L=6 ad=4.06 as=4.06 pd=28.58 ps=28.58
XQ1 VSS VSS pa sky130_fd_pr__pnp_05v5_W0p68L0p68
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

* CTAT loop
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

* amplifier bias
XMn vn vp vddf vddf sky130_fd_pr__pfet_01v8_lvt W=14 L=6 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMnd vn vn VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PTAT amplifier
XMat1 ta1 vn VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMai1 da1 pb ta1 VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMaj1 vp pa ta1 VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMal1 da1 da1 vddf vddf sky130_fd_pr__pfet_01v8_lvt W=8 L=1.8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMam1 vp da1 vddf vddf sky130_fd_pr__pfet_01v8_lvt W=8 L=1.8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* CTAT amplifier
XMat2 ta2 vn VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMai2 da2 cn ta2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMaj2 vc pa ta2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMal2 da2 da2 vddf vddf sky130_fd_pr__pfet_01v8_lvt W=2 L=1.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMam2 vc da2 vddf vddf sky130_fd_pr__pfet_01v8_lvt W=2 L=1.8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* loop poles and supply filter
XCp vp vddf sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCc vc vddf sky130_fd_pr__cap_mim_m3_1 w=60 l=60

* start-up
XMstn vn sense en_i VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsta pa sense en_i VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMtie vc sense vp vddf sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs sense vp vddf vddf sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMs1 sense sense s1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMs2 s1 s1 s2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMs3 s2 s2 s3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMs4 s3 s3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* disable
XMoffp vp en_i vddf vddf sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMoffc vc en_i vddf vddf sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMoffn vn en_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* IT outputs
XMtp IT vp vddf vddf sky130_fd_pr__pfet_01v8_lvt W=91.5 L=6 ad=26.53 as=26.53 pd=183.6 ps=183.6
XMtc IT vc vddf vddf sky130_fd_pr__pfet_01v8_lvt W=40.5 L=6 ad=11.74 as=11.74 pd=81.58 ps=81.58

* VBG outputs
XMbp VBG vp vddf vddf sky130_fd_pr__pfet_01v8_lvt W=14 L=6 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMbc VBG vc vddf vddf sky130_fd_pr__pfet_01v8_lvt W=22.6 L=6 ad=6.554 as=6.554 pd=45.78 ps=45.78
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
XCbg VBG VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40

XCit IT VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40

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

.ends romvik_ref
