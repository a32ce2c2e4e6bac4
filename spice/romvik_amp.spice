* Bridge amplifier: two-stage Miller OTA with nulling resistor and class-A output
.subckt romvik_amp VDD VSS IB INP INN OUT

* bias mirror
* 10 uA from the IB sink, 2.5 uA/um
xbias IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 10 units, 100 uA; lvt keeps it saturated at 1.71 V and -20 C
xtail tail IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.5

* input pair
* body on the tail removes body effect, so the tail keeps its headroom
* wide for weak inversion, gm near 0.7 mS at 50 uA
xinn left INN tail tail sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=12 ad=17.4 as=20.3 pd=123 ps=144
xinp first INP tail tail sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=12 ad=17.4 as=20.3 pd=123 ps=144
* current density of the output device, so no systematic offset
xloadl left left VSS VSS sky130_fd_pr__nfet_01v8 w=3.75 l=0.15 ad=1.09 as=1.09 pd=8.08 ps=8.08
xloadr first left VSS VSS sky130_fd_pr__nfet_01v8 w=3.75 l=0.15 ad=1.09 as=1.09 pd=8.08 ps=8.08

* compensation
* 314 Ohm, about 2.5/gm2, puts the zero in the left half plane
xzero first comp VSS sky130_fd_pr__res_high_po w=2.85 l=1.5
* 0.36 pF, 150 MHz into the bridge load at tt
xmiller comp OUT sky130_fd_pr__cap_mim_m3_1 w=13.5 l=13.5

* output stage
* 12 times a load device, 600 uA, gm near 8 mS
xdown OUT first VSS VSS sky130_fd_pr__nfet_01v8 w=45 l=0.15 nf=9 ad=7.25 as=7.25 pd=52.9 ps=52.9
* 60 units, 600 uA, saturated to 0.3 V below VDD
xup OUT IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=240 l=0.5 nf=24 ad=34.8 as=37.7 pd=247 ps=268

.ends romvik_amp
