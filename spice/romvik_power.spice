* Romvik analog supply switch
.subckt romvik_power VDD VSS EN VDDA

* gate driver, on the always-on supply
* L=0.5 keeps the off device's leakage low at ff and 85 C
XMdrvp gate EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* starved pull-down: about 20 uA into the header's 4 pF of gate, so VDDA rises
* over about 100 ns and charges its 50 pC at under 1 mA rather than in one spike
XMdrvn gate EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* header
* hvt, because every regular and lvt device of the analog blocks together leaks about
* 9 uA at ff and 85 C with its gate off; this one leaks about 5 pA/um there.
* 2000 um gives about 2.3 Ohm at ss and -20 C, so the analog supply drops 5 mV at 2 mA.
XMheader VDDA gate VDD VDD sky130_fd_pr__pfet_01v8_hvt W=2000 L=0.15 nf=200 ad=290 as=292.9 pd=2058 ps=2078.6

* local decoupling, 20 pF
XCdecouple1 VDDA VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCdecouple2 VDDA VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCdecouple3 VDDA VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCdecouple4 VDDA VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* wire estimates
cwire_gate gate VSS 50f
cwire_vdda VDDA VSS 200f

.ends romvik_power
