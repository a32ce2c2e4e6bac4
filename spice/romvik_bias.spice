* Romvik beta-multiplier bias
.subckt romvik_bias VDD VSS EN IB_OSC IB_DRV IB_AMP IB_VMID IB_PEAK

* enable inverters
XMinv1p en_b EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMinv1n en_b EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMinv2p en_i en_b VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMinv2n en_i en_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* beta multiplier
* L=2 keeps lambda small, so the sinks track the reference at VDS near 1.2 V
XM1 vgn vgn VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* K=4 against M1
XM2 vgp vgn src VSS sky130_fd_pr__nfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* sets 10 uA at tt with K=4
XRs src VSS VSS sky130_fd_pr__res_high_po w=1.41 l=38.5
* weak inversion edge at 10 uA, VSG near 0.75 V leaves headroom at 1.71 V
XM3 vgp vgp VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4 vgn vgp VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* disable
XMoffn vgn en_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMoffp vgp EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* start-up
* Static: it acts whenever EN is high, with no edge of EN or of the supply.
* Its gate is vgp and its source vgn, so it conducts while vgp - vgn is above
* its threshold. With the core dead vgp sits at VDD and vgn at VSS, and the
* device lifts vgn. Once the core runs, vgp lies 0.14 to 0.38 V below vgn over
* the corners, so the device is held off with a negative Vgs and carries
* leakage alone. Its drain is en_i, so with EN low it has no supply and cannot
* fight the disable devices.
* lvt and wide: at ss_cold the regular device let go with the core near 1 nA,
* where the core regenerates over microseconds, and the operating point of the
* detect and loop benches fell back to a transient that stopped there.
XMstart en_i vgp vgn VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* output sinks, one per block
* same W/L as M1, so 10 uA each
XMosc IB_OSC vgn VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdrv IB_DRV vgn VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMamp IB_AMP vgn VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMvmid IB_VMID vgn VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpeak IB_PEAK vgn VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire estimates
cwire_vgn vgn VSS 20f
cwire_vgp vgp VSS 10f

.ends romvik_bias
