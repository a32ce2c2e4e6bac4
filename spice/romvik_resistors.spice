* Romvik bridge resistors: Rref and Rd from one 500 Ohm unit
.subckt romvik_resistors DRV DUT_IN VMID VSS

* Rref, two units in series, 1 kOhm
* w 2.85 for matching and 250 uA peak
XRref1 DRV rref_mid VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRref2 rref_mid DUT_IN VSS sky130_fd_pr__res_high_po w=2.85 l=3.13

* Rd, one unit, 500 Ohm
* returns its signal current to the buffered vmid, never to vmid_ref
XRd DUT_IN VMID VSS sky130_fd_pr__res_high_po w=2.85 l=3.13

.ends romvik_resistors
