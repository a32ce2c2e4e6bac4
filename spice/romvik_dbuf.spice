* Logic buffer into the analog blocks
.subckt romvik_dbuf A Y VDD VSS

* input stage
* small, so the logic output sees about 5 fF
XMP1 mid A VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN1 mid A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output stage
* fanout of four, edges near 0.3 ns into two switch gates and wire
XMP2 Y mid VDD VDD sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
XMN2 Y mid VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* wire estimate
cwire Y VSS 10f

.ends romvik_dbuf
