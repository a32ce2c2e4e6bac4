* Romvik passive peak holder
.subckt romvik_peak VDD VSS IB HOLD_RST FREEZE IN VMID VPEAK

* bias
XMdiode IB IB VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* about 30 nA
XMbleed_ref nbleed IB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMbleed_diode nbleed nbleed VSS VSS sky130_fd_pr__nfet_01v8 W=96 L=1 nf=8 ad=3.48 as=3.48 pd=25.74 ps=25.74
* about 200 nA for each clamp unit
XMclamp_ref nclamp IB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=2 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMclamp_diode nclamp nclamp VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clamp
* The troughs of IN are clamped near vmid minus a Vgs, so the follower's gate swings by twice
* the bridge amplitude and the held step is about 1.5 times the bridge step.
* 2 pF against some 80 fF on x; 200 nA lets x follow a falling amplitude by 0.1 V/us.
XCc IN x sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XMclamp clamp_top VMID x x sky130_fd_pr__nfet_01v8_lvt W=20 L=0.15 ad=5.8 as=5.8 pd=44.6 ps=44.6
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
* lvt keeps the REST reading at 0.17 V or more at ss_cold
XMfollow VDD x VPEAK VPEAK sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 nf=4 ad=5.8 as=5.8 pd=44.6 ps=44.6
* 1.5 pF beside the 2 pF sampler
XChold VPEAK VSS sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
* bleed from nbleed, about 0.2 nA, for a droop near 0.05 mV/us into 3.6 pF
* L stays at 8, the longest the models bin
XMbleed VPEAK nbleed VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* replica
* Five clamp units at the clamp's density give the rest level of x, held by 1 pF.
XMrep_clamp VDD VMID xrep xrep sky130_fd_pr__nfet_01v8_lvt W=100 L=0.15 nf=5 ad=14.5 as=14.5 pd=106 ps=106
XMrep_clamp_sink1 xrep nclamp VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrep_clamp_sink2 xrep nclamp VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrep_clamp_sink3 xrep nclamp VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrep_clamp_sink4 xrep nclamp VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrep_clamp_sink5 xrep nclamp VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCxrep xrep VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
* The hold node rises from VSS to the replica in the last 800 ns of the reset.
* It lands well under the follower's own rest level (0.17 V under at tt), because landing
* on that level widens the dead zone of the held amplitude so far that the test-mode ratio
* fails. FREEZE keeps the REST reading from creeping up towards that level after DONE.
XMreplica VDD xrep rep rep sky130_fd_pr__nfet_01v8_lvt W=800 L=0.15 nf=40 ad=116 as=116 pd=848 ps=848
* twenty bleeds, about 4 nA
XMrep_sink rep nbleed VSS VSS sky130_fd_pr__nfet_01v8 W=8.4 L=8 nf=2 ad=1.22 as=1.22 pd=9.24 ps=9.24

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
