* Romvik VDD/2 reference and buffer
.subckt romvik_vmid VDD VSS EN IB VMID_REF VMID

* enable inverter
XMinvp en_b EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMinvn en_b EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

Xdivider VDD VSS EN en_b VMID_REF romvik_vmid_divider
Xbuffer VDD VSS en_b IB VMID_REF VMID VMID romvik_vmid_buffer

.ends romvik_vmid

* Filtered divider
.subckt romvik_vmid_divider VDD VSS EN EN_B REF

* switches under 0.1% of a leg, so REF stays within 1 mV of VDD/2
XMtop dtop EN_B VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 200 kOhm legs, 4.5 uA
XRtop dtop REF VSS sky130_fd_pr__res_high_po w=0.35 l=214.4
XRbottom REF dbot VSS sky130_fd_pr__res_high_po w=0.35 l=214.4
XMbottom dbot EN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdischarge REF EN_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* filter
* 10.6 pF against 100 kOhm puts the pole at 150 kHz
XCfilter1 REF VSS sky130_fd_pr__cap_mim_m3_1 w=51.5 l=51.5
XCfilter2 REF VSS sky130_fd_pr__cap_mim_m3_1 w=51.5 l=51.5

.ends romvik_vmid_divider

* Flipped voltage follower with an OTA that trims its level to REF. SENSE and
* OUT are one net in romvik_vmid and are kept apart here so that the vmid
* bench can break both loops at the output.
.subckt romvik_vmid_buffer VDD VSS EN_B IB REF SENSE OUT

* bias mirror
XMdiode IB IB VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMoff IB en_en VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMeninvp en_en EN_B VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMeninvn en_en EN_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* sources 100 uA at the output, 80 uA of it through M2 at rest
XMsource OUT IB VDD VDD sky130_fd_pr__pfet_01v8 W=160 L=1 nf=10 ad=23.2 as=23.2 pd=110.9 ps=110.9
XMtail tail IB VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMsinkref nbias IB VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMsinkdiode nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 20 uA through M1
XMsink fold nbias VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* level-setting OTA
* lvt pair with body on the tail, so the tail clears the source at 1.71 V
XMpair_ref oa REF tail tail sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMpair_sense gate SENSE tail tail sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* lvt, so the diode sits near the output level and the systematic offset stays small
XMload_ref oa oa VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMload_sense gate oa VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* trim loop pole
XCgate gate VSS sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7

* follower
* lvt with body on the source, so the gate sits near 0.35 V within the OTA's range
XM1 fold gate SENSE SENSE sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* lvt, so its VGS leaves M1 in saturation at ss_cold
XM2 OUT fold VSS VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 nf=4 ad=5.8 as=5.8 pd=46.32 ps=46.32
XMfoldoff fold EN_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* fold is resistive above the zero, so the follower loop rolls off as one pole into the decoupling
XRzero fold fold_zero VSS sky130_fd_pr__res_high_po w=0.69 l=126.3
XCzero fold_zero VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* decoupling
* 50 pF in four plates
XCdecouple1 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=79 l=79
XCdecouple2 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=79 l=79
XCdecouple3 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=79 l=79
XCdecouple4 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=79 l=79

* wire estimates
cwire_sense SENSE VSS 30f
cwire_fold fold VSS 10f

.ends romvik_vmid_buffer
