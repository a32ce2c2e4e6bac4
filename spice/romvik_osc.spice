* OTA-C quadrature oscillator with switched unit capacitors

* One switched unit: the bottom plate goes to the switch so that its
* substrate parasitic sits in series with the unit when the switch is off
.subckt romvik_osc_unit NODE SW VSS
xc NODE plate sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* Ron about 200 Ohm at ss_cold, loss under 0.02 uS per unit at 5 MHz
xs plate SW VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* estimated wire load: bottom plate and switch routing
cwire plate VSS 6f
.ends romvik_osc_unit

* Degenerated integrator, output current (INP - INN) / (Rs/2 + 1/gm)
* INP and INN are gates, OUT is the mirror output
.subckt romvik_osc_integ VDD VSS INP INN OUT NBIAS NBOOST PCAS
* Cascoded mirror: its output conductance is loss on the tank, and without
* the cascode the drain mismatch puts 50 mV of offset on the node. The
* cascodes are regular threshold, so that with the bias off (gate at VDD)
* they stop the lvt mirror's leakage into the node.
xpd c1 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
xpcd d1 PCAS c1 VDD sky130_fd_pr__pfet_01v8 w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
xpo c2 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
xpco OUT PCAS c2 VDD sky130_fd_pr__pfet_01v8 w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
* input pair, L=0.5 against DIBL offset, same density as the bias replica
xn1 d1 INP s1 VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
xn2 OUT INN s2 VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
* Rs sets Gm. It is drawn as 19 minimum-length strips in series because the
* kit models each strip's head (about 221 Ohm at w=1.41) with no temperature
* coefficient and only the body with +514 ppm/K, so Rs moves by about 230 ppm/K
* instead of 514. The figure rests on that head model. The heads also carry
* their own mismatch term, which the series of 19 averages down.
xrs1 s1 rs1 VSS sky130_fd_pr__res_high_po w=1.41 l=0.5
xrs2 rs1 rs2 VSS sky130_fd_pr__res_high_po w=1.41 l=0.5
xrs3 rs2 rs3 VSS sky130_fd_pr__res_high_po w=1.41 l=0.5
xrs4 rs3 rs4 VSS sky130_fd_pr__res_high_po w=1.41 l=0.5
xrs5 rs4 rs5 VSS sky130_fd_pr__res_high_po w=1.41 l=0.5
xrs6 rs5 rs6 VSS sky130_fd_pr__res_high_po w=1.41 l=0.5
xrs7 rs6 rs7 VSS sky130_fd_pr__res_high_po w=1.41 l=0.5
xrs8 rs7 rs8 VSS sky130_fd_pr__res_high_po w=1.41 l=0.5
xrs9 rs8 rs9 VSS sky130_fd_pr__res_high_po w=1.41 l=0.5
xrs10 rs9 rs10 VSS sky130_fd_pr__res_high_po w=1.41 l=0.5
xrs11 rs10 rs11 VSS sky130_fd_pr__res_high_po w=1.41 l=0.5
xrs12 rs11 rs12 VSS sky130_fd_pr__res_high_po w=1.41 l=0.5
xrs13 rs12 rs13 VSS sky130_fd_pr__res_high_po w=1.41 l=0.5
xrs14 rs13 rs14 VSS sky130_fd_pr__res_high_po w=1.41 l=0.5
xrs15 rs14 rs15 VSS sky130_fd_pr__res_high_po w=1.41 l=0.5
xrs16 rs15 rs16 VSS sky130_fd_pr__res_high_po w=1.41 l=0.5
xrs17 rs16 rs17 VSS sky130_fd_pr__res_high_po w=1.41 l=0.5
xrs18 rs17 rs18 VSS sky130_fd_pr__res_high_po w=1.41 l=0.5
xrs19 rs18 s2 VSS sky130_fd_pr__res_high_po w=1.41 l=0.5
* Split tails, 1:6.4 of the 10 uA diode, plus a boost share from the lvt
* diode. The boost share rises about 9000 ppm/K against 2400 for the bias,
* which lifts the tails' slope so that the falling 1/gm offsets what is
* left of Rs's slope. It is about 15% of each tail at every corner.
xt1 s1 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xt2 s2 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xb1 s1 NBOOST VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xb2 s2 NBOOST VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends romvik_osc_integ

* Limiting negative conductance on NODE, output current +-It. The sense gate
* is AC coupled like the integrator inputs: with a DC path the limiter and
* the loss resistor alone would latch the node, since the coupled
* integrators give no restoring force at DC.
.subckt romvik_osc_limit VDD VSS NODE REF NBIAS BLEED PCAS EN
xcc NODE sense sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xrb sense REF VSS sky130_fd_pr__res_high_po w=0.35 l=804
* cascoded mirror, against the offset from unequal drains
xpd c1 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.7 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpcd d1 PCAS c1 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpo c2 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.7 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpco NODE PCAS c2 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Equal bleeds keep the mirror on while the pair is switched over, so its
* gates need not recharge from cut-off each half period.
xbd d1 BLEED VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
xbo NODE BLEED VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
* weak inversion, so the pair limits within about 70 mV
xn1 d1 sense tail VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
xn2 NODE REF tail VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsw tail EN sink VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
* tail, 2.79 IT
xt sink NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=3 ad=34.8 as=34.8 pd=240.58 ps=240.58
.ends romvik_osc_limit

.subckt romvik_osc VDD VSS IB IT OSC_EN SW0 SW1 SW2 SW3 SW4 SW5 SW6 SW7 SW8 SW9 SW10 SW11 SW12 SW13 SW14 SW15 SW16 SW17 SW18 SW19 SW20 SW21 SW22 VMID VMID_REF OUTI OUTQ

* Bias input and mirror, regular threshold. With the bias off IB floats to
* VDD, and the off-current of an lvt mirror (15 nA at ff_hot) came back 36
* times larger from the integrator and limiter tails.
xpib IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpm1 nbias IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpm2 vb IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 10 uA diode, 1:6.4 into the integrator tails
xnb nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 10 uA into an lvt diode for the tails' boost share
xpm3 nboost IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnbb nboost nboost VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cascode gate from a narrow diode at 10 uA
xncb pcas nbias VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpcb pcas pcas VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Gate bias for the integrators: replica of an input device at 1.33 uA/um on
* 40k, so the input sources sit near 0.4 V whatever the threshold.
xnr vb vb vbs VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.5 ad=2.18 as=2.18 pd=15.58 ps=15.58
xrx vbs VSS VSS sky130_fd_pr__res_high_po w=0.69 l=84
xcvb vb VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* Integrator inputs are AC coupled: a gate at vmid - 0.25 V leaves no room
* for a tail at ss_cold. Coupling corner near 100 kHz.
xcci OUTI gi sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrbi gi vb VSS sky130_fd_pr__res_high_po w=0.35 l=804
xccq OUTQ gq sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrbq gq vb VSS sky130_fd_pr__res_high_po w=0.35 l=804

* integrators: Q follows +I, I follows -Q
xintq VDD VSS gi vb OUTQ nbias nboost pcas romvik_osc_integ
xinti VDD VSS vb gq OUTI nbias nboost pcas romvik_osc_integ

* reference and switched capacitors
xcri OUTI VSS sky130_fd_pr__cap_mim_m3_1 w=19 l=19
xcrq OUTQ VSS sky130_fd_pr__cap_mim_m3_1 w=19 l=19
xui0 OUTI SW0 VSS romvik_osc_unit
xui1 OUTI SW1 VSS romvik_osc_unit
xui2 OUTI SW2 VSS romvik_osc_unit
xui3 OUTI SW3 VSS romvik_osc_unit
xui4 OUTI SW4 VSS romvik_osc_unit
xui5 OUTI SW5 VSS romvik_osc_unit
xui6 OUTI SW6 VSS romvik_osc_unit
xui7 OUTI SW7 VSS romvik_osc_unit
xui8 OUTI SW8 VSS romvik_osc_unit
xui9 OUTI SW9 VSS romvik_osc_unit
xui10 OUTI SW10 VSS romvik_osc_unit
xui11 OUTI SW11 VSS romvik_osc_unit
xui12 OUTI SW12 VSS romvik_osc_unit
xui13 OUTI SW13 VSS romvik_osc_unit
xui14 OUTI SW14 VSS romvik_osc_unit
xui15 OUTI SW15 VSS romvik_osc_unit
xui16 OUTI SW16 VSS romvik_osc_unit
xui17 OUTI SW17 VSS romvik_osc_unit
xui18 OUTI SW18 VSS romvik_osc_unit
xui19 OUTI SW19 VSS romvik_osc_unit
xui20 OUTI SW20 VSS romvik_osc_unit
xui21 OUTI SW21 VSS romvik_osc_unit
xui22 OUTI SW22 VSS romvik_osc_unit
xuq0 OUTQ SW0 VSS romvik_osc_unit
xuq1 OUTQ SW1 VSS romvik_osc_unit
xuq2 OUTQ SW2 VSS romvik_osc_unit
xuq3 OUTQ SW3 VSS romvik_osc_unit
xuq4 OUTQ SW4 VSS romvik_osc_unit
xuq5 OUTQ SW5 VSS romvik_osc_unit
xuq6 OUTQ SW6 VSS romvik_osc_unit
xuq7 OUTQ SW7 VSS romvik_osc_unit
xuq8 OUTQ SW8 VSS romvik_osc_unit
xuq9 OUTQ SW9 VSS romvik_osc_unit
xuq10 OUTQ SW10 VSS romvik_osc_unit
xuq11 OUTQ SW11 VSS romvik_osc_unit
xuq12 OUTQ SW12 VSS romvik_osc_unit
xuq13 OUTQ SW13 VSS romvik_osc_unit
xuq14 OUTQ SW14 VSS romvik_osc_unit
xuq15 OUTQ SW15 VSS romvik_osc_unit
xuq16 OUTQ SW16 VSS romvik_osc_unit
xuq17 OUTQ SW17 VSS romvik_osc_unit
xuq18 OUTQ SW18 VSS romvik_osc_unit
xuq19 OUTQ SW19 VSS romvik_osc_unit
xuq20 OUTQ SW20 VSS romvik_osc_unit
xuq21 OUTQ SW21 VSS romvik_osc_unit
xuq22 OUTQ SW22 VSS romvik_osc_unit
* estimated wire load: unit array routing
cwirei OUTI VSS 50f
cwireq OUTQ VSS 50f

* defined loss; OUTQ also carries the match of the driver input resistor
xrli OUTI VMID VSS sky130_fd_pr__res_high_po w=1.41 l=37.5
xrlq OUTQ VMID VSS sky130_fd_pr__res_high_po w=1.41 l=37.5
xrdq OUTQ VMID VSS sky130_fd_pr__res_high_po w=1.41 l=172.5

* Limiter tail reference from IT. The diode and its always-on switch are
* 1/2.79 of each limiter tail and its switch, which sets VOSC near 0.215 V
* at tt with IT = 10 uA.
xnl IT IT nlims VSS sky130_fd_pr__nfet_01v8_lvt w=43 l=3 ad=12.47 as=12.47 pd=86.58 ps=86.58
xnls nlims VDD VSS VSS sky130_fd_pr__nfet_01v8 w=4.3 l=0.15 ad=1.25 as=1.25 pd=9.18 ps=9.18
* estimated wire load: IT routing from the reference
cwire_it IT VSS 20f

* limiters, gated by OSC_EN
xlimi VDD VSS OUTI VMID_REF IT nbias pcas en romvik_osc_limit
xlimq VDD VSS OUTQ VMID_REF IT nbias pcas en romvik_osc_limit

* enable buffer
xpe1 enb OSC_EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xne1 enb OSC_EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpe2 en enb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xne2 en enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Start kick: the falling enb steps OUTI down by VDD Ck / C, so the start is
* deterministic. OUTQ carries the same capacitor to VSS.
xcki enb OUTI sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xckq VSS OUTQ sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends romvik_osc
