* Romvik passive peak holder
.subckt romvik_peak VDD VSS IB HOLD_RST FREEZE IN VMID VPEAK

* bias
XMdiode IB IB VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* about 30 nA
XMbleed_ref nbleed IB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMbleed_diode nbleed nbleed VSS VSS sky130_fd_pr__nfet_01v8 W=96 L=1 nf=8 ad=3.48 as=3.48 pd=25.74 ps=25.74
* about 200 nA for each clamp unit, the replica and the detector's reference
XMclamp_ref nclamp IB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=2 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMclamp_diode nclamp nclamp VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clamp
* The troughs of IN are clamped near vmid minus a Vgs, so the follower's gate swings by twice
* the bridge amplitude and the held step is about 1.5 times the bridge step.
* 2 pF against some 0.2 pF of gates on x; 200 nA lets x follow a falling amplitude by 0.1 V/us.
XCc IN x sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
* W = 60 lifts x by some 50 mV at ss_cold, where the preset sits near VSS
XMclamp clamp_top VMID x x sky130_fd_pr__nfet_01v8_lvt W=60 L=0.15 nf=4 ad=8.7 as=8.7 pd=66.6 ps=66.6
XMclamp_sink x nclamp VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* freeze
* FREEZE follows DONE. Cutting the clamp's supply and pulling x to VSS turns the
* follower off, so between sweeps both readings droop by the bleed alone instead of
* the REST reading creeping up by about 0.8 mV/us. The clamp is cut first so that the
* pull-down never fights it.
XMfreeze_top clamp_top FREEZE VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMfreeze_pull x FREEZE VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold node
* follower in its own p-well, body on the source, so the held step is not cut by body effect
XMfollow fd x VPEAK VPEAK sky130_fd_pr__nfet_01v8_lvt W=80 L=0.15 nf=8 ad=11.6 as=11.6 pd=89.2 ps=89.2
* The follower's drain is supplied only while the detector sees a sine on x. With the
* oscillator stopped the follower cannot creep, so the REST reading is the preset itself.
XMsupply fd det VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1.5 pF beside the 2 pF sampler
XChold VPEAK VSS sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
* bleed from nbleed, about 0.2 nA, for a droop near 0.05 mV/us into 3.6 pF
* L stays at 8, the longest the models bin
XMbleed VPEAK nbleed VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* replica
* Two clamp units at the clamp's density give the rest level of x, held by 1 pF.
XMrep_clamp VDD VMID xrep xrep sky130_fd_pr__nfet_01v8_lvt W=120 L=0.15 nf=6 ad=17.4 as=17.4 pd=127.2 ps=127.2
XMrep_clamp_sink1 xrep nclamp VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrep_clamp_sink2 xrep nclamp VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCxrep xrep VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* sine detector
* The detector copies the reference device at a sixteenth of its width, so with x at its
* rest level it carries about 12 nA against the 30 nA pull-up and det stays high.
* Crests of x drive it far harder, det falls and the follower's supply opens.
XMdref VDD xrep sref VSS sky130_fd_pr__nfet_01v8_lvt W=64 L=0.5 nf=4 ad=9.28 as=9.28 pd=71.2 ps=71.2
XMdsink sref nclamp VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdetect det x sref VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpull det IB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* FREEZE holds det low, so the follower's drain stays at VDD between sweeps. Left
* floating, it followed x down through the follower's gate-drain capacitance when
* FREEZE pulled x to VSS, fell under the hold node and forward-biased the follower's
* drain-body junction, which drooped the REST reading 0.7 mV more over the read window
* at ff_hot. The follower is off with its gate at VSS, so no current flows through it
* from the supplied drain. The drain's rise at FREEZE lifts the REST reading by up to
* 11 mV through the drain-body capacitance, a step that each amplitude carries.
XMdet_freeze det FREEZE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* The preset lands where a crest reading would sit for the same x, so the offset of the
* follower at the crests cancels against it. Its density, about 2 nA/um, was set on the
* holder_offset bench: a wider replica lifts the preset by a PTAT step, which takes out
* the residual temperature slope of the crest reading.
XMreplica VDD xrep rep rep sky130_fd_pr__nfet_01v8_lvt W=112 L=0.15 nf=14 ad=16.24 as=16.24 pd=120.6 ps=120.6
XMrep_sink rep nclamp VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset
* The first 200 ns discharges the hold node, since a follower cannot pull it down.
* The replica is then switched in and lifts it. L = 1 keeps the discharge device's
* leakage far under the bleed at ff_hot.
XMdischarge VPEAK discharge VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMreset VPEAK connect rep VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* discharge pulse on the rising edge of HOLD_RST, then connect for the rest of it
XMinv1p hold_b HOLD_RST VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMinv1n hold_b HOLD_RST VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 100 kOhm into 2 pF
XRdelay hold_b slow VSS sky130_fd_pr__res_high_po w=0.35 l=107
XCdelay slow VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XMinv2p slow_b slow VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMinv2n slow_b slow VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMinv3p slow_q slow_b VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMinv3n slow_q slow_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMnandp1 discharge_b HOLD_RST VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMnandp2 discharge_b slow_q VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMnandn1 discharge_b HOLD_RST nand_mid VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMnandn2 nand_mid slow_q VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMinv4p discharge discharge_b VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMinv4n discharge discharge_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMconnp1 connect_b HOLD_RST VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMconnp2 connect_b slow_b VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMconnn1 connect_b HOLD_RST conn_mid VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMconnn2 conn_mid slow_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMinv5p connect connect_b VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMinv5n connect connect_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends romvik_peak
