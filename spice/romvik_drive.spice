* Rref driver: inverting unity-gain amplifier around vmid_ref

* Two-stage amplifier, class-AB output
.subckt romvik_drive_amp VDD VSS IB INN INP OUT

* bias input and mirror
xpib IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpm1 nbias IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpm2 gbias IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* first stage, 30 uA a side
xpd d1 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
xpo o1 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
xn1 d1 INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xn2 o1 INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xt tail nbias VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

* Class-AB output. The PMOS is 10/3 of the mirror diode, so 100 uA balances
* the first stage. The NMOS gate follows o1 through Cx and takes its DC from
* a 1:10 replica, which sets the quiescent current.
xmp OUT o1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xmn OUT gn VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xnr gbias gbias VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcx o1 gn sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xrb gn gbias VSS sky130_fd_pr__res_high_po w=0.35 l=402

* Miller compensation with nulling resistor
xcc o1 cz sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrz cz OUT VSS sky130_fd_pr__res_high_po w=1.41 l=3

* estimated wire load
cwire OUT VSS 30f
.ends romvik_drive_amp

* Gain -1 from matched resistors. Equal capacitors keep the feedback factor
* flat above the pole of the summing node.
.subckt romvik_drive_net IN SUM OUT VSS
xrin IN SUM VSS sky130_fd_pr__res_high_po w=1.41 l=172.5
xrfb OUT SUM VSS sky130_fd_pr__res_high_po w=1.41 l=172.5
xcin IN SUM sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcfb OUT SUM sky130_fd_pr__cap_mim_m3_1 w=7 l=7
.ends romvik_drive_net

* The summing node stays at vmid_ref, so the input pair never sees the
* oscillator swing. VMID is not used.
.subckt romvik_drive VDD VSS IB IN VMID VMID_REF OUT
xamp VDD VSS IB sum VMID_REF OUT romvik_drive_amp
xnet IN sum OUT VSS romvik_drive_net
.ends romvik_drive
