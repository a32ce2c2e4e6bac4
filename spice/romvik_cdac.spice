* Romvik conversion array: binary MIM array on a buffered reference from VBG

* array unit, 5.66 x 5.66 um, about 68 fF
* Twice the area of a 32 fF unit, so the comparator's level-dependent gate load on TOP
* is a small share of the array: with 4 x 4 um units it cost 0.48 LSB of DNL at tt.
.subckt romvik_cdac_unit T B
XC T B sky130_fd_pr__cap_mim_m3_1 w=5.66 l=5.66
.ends romvik_cdac_unit

* binary cells
* Every unit is its own instance, so that each gets its own mismatch draw.
.subckt romvik_cdac_u2 T B
X1 T B romvik_cdac_unit
X2 T B romvik_cdac_unit
.ends romvik_cdac_u2

.subckt romvik_cdac_u4 T B
X1 T B romvik_cdac_u2
X2 T B romvik_cdac_u2
.ends romvik_cdac_u4

.subckt romvik_cdac_u8 T B
X1 T B romvik_cdac_u4
X2 T B romvik_cdac_u4
.ends romvik_cdac_u8

.subckt romvik_cdac_u16 T B
X1 T B romvik_cdac_u8
X2 T B romvik_cdac_u8
.ends romvik_cdac_u16

.subckt romvik_cdac_u32 T B
X1 T B romvik_cdac_u16
X2 T B romvik_cdac_u16
.ends romvik_cdac_u32

.subckt romvik_cdac_u64 T B
X1 T B romvik_cdac_u32
X2 T B romvik_cdac_u32
.ends romvik_cdac_u64

.subckt romvik_cdac_u128 T B
X1 T B romvik_cdac_u64
X2 T B romvik_cdac_u64
.ends romvik_cdac_u128

.subckt romvik_cdac_u256 T B
X1 T B romvik_cdac_u128
X2 T B romvik_cdac_u128
.ends romvik_cdac_u256

* reference buffer, VREF = VBG x 18/11, about 1.40 V
.subckt romvik_cdac_buf VDD VSS EN VBG VREF

* enable inverters
XMinv1p en_b EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMinv1n en_b EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMinv2p en_i en_b VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMinv2n en_i en_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bias, about 5 uA from the supply
XMbs rb en_b VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRb1 rb r1 VSS sky130_fd_pr__res_high_po w=1 l=80
XRb2 r1 r2 VSS sky130_fd_pr__res_high_po w=1 l=80
XRb3 r2 r3 VSS sky130_fd_pr__res_high_po w=1 l=80
XRb4 r3 r4 VSS sky130_fd_pr__res_high_po w=1 l=80
XRb5 r4 r5 VSS sky130_fd_pr__res_high_po w=1 l=80
XRb6 r5 r6 VSS sky130_fd_pr__res_high_po w=1 l=80
XRb7 r6 r7 VSS sky130_fd_pr__res_high_po w=1 l=80
XRb8 r7 r8 VSS sky130_fd_pr__res_high_po w=1 l=80
XRb9 r8 nb VSS sky130_fd_pr__res_high_po w=1 l=80
XMbd nb nb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair (VBG sees a gate only)
XMt tail nb VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMia da VBG tail VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMib db fb tail VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* loads: da drives the pass device, db the sink through dn
* lvt, so that da stays well above the pair's tail at ss and 1.71 V
XMla da da VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMlb db db VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMlm dn db VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMnd dn dn VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* push-pull output
* The pass device is ten times its load. The sink is 7.5 times its diode,
* because its drain sits 0.7 V higher and it then carries the pass current
* less the divider's, so VREF lands within 5 mV of 18/11 VBG at every corner.
XMpass VREF da VDD VDD sky130_fd_pr__pfet_01v8_lvt W=100 L=1 ad=29 as=29 pd=200.58 ps=200.58
XMsink VREF dn VSS VSS sky130_fd_pr__nfet_01v8 W=30 L=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

* divider, 7 over 11 units, 5 uA
XRd1 VREF d1 VSS sky130_fd_pr__res_high_po w=1 l=48
XRd2 d1 d2 VSS sky130_fd_pr__res_high_po w=1 l=48
XRd3 d2 d3 VSS sky130_fd_pr__res_high_po w=1 l=48
XRd4 d3 d4 VSS sky130_fd_pr__res_high_po w=1 l=48
XRd5 d4 d5 VSS sky130_fd_pr__res_high_po w=1 l=48
XRd6 d5 d6 VSS sky130_fd_pr__res_high_po w=1 l=48
XRd7 d6 fb VSS sky130_fd_pr__res_high_po w=1 l=48
XRd8 fb d8 VSS sky130_fd_pr__res_high_po w=1 l=48
XRd9 d8 d9 VSS sky130_fd_pr__res_high_po w=1 l=48
XRd10 d9 d10 VSS sky130_fd_pr__res_high_po w=1 l=48
XRd11 d10 d11 VSS sky130_fd_pr__res_high_po w=1 l=48
XRd12 d11 d12 VSS sky130_fd_pr__res_high_po w=1 l=48
XRd13 d12 d13 VSS sky130_fd_pr__res_high_po w=1 l=48
XRd14 d13 d14 VSS sky130_fd_pr__res_high_po w=1 l=48
XRd15 d14 d15 VSS sky130_fd_pr__res_high_po w=1 l=48
XRd16 d15 d16 VSS sky130_fd_pr__res_high_po w=1 l=48
XRd17 d16 d17 VSS sky130_fd_pr__res_high_po w=1 l=48
XRd18 d17 VSS VSS sky130_fd_pr__res_high_po w=1 l=48

* disable
XMoffa da en_i VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMoffb db en_i VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMoffn nb en_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMoffd dn en_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* decoupling, 31 pF
* The array draws up to 10 pC from VREF at a clock edge. The loop's crossover
* falls with this capacitance, and 31 pF brings VREF back to within 10 uV in
* 400 ns at every corner. More capacitance only slows the recovery.
XCd1 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCd2 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCd3 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCd4 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCd5 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCd6 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* wire estimates
cwire_da da VSS 10f
cwire_db db VSS 5f
cwire_dn dn VSS 10f
cwire_fb fb VSS 5f
cwire_tail tail VSS 5f

.ends romvik_cdac_buf

* bottom-plate driver: inverter on VDD, then an inverter on VREF
* The VREF inverter's PMOS sits in a well on VREF. Its gate swings to VDD,
* above VREF, so it is fully off while the plate is low.
.subckt romvik_cdac_drv VDD VREF VSS IN OUT wp=0.42 wn=0.42
XMip inb IN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMin inb IN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMop OUT inb VREF VREF sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMon OUT inb VSS VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends romvik_cdac_drv

.subckt romvik_cdac VDD VSS EN VBG RST D0 D1 D2 D3 D4 D5 D6 D7 D8 TOP

Xbuf VDD VSS EN VBG vref romvik_cdac_buf

* top-plate reset
* Small, so its charge injection at the release (under 1 fC) and its leakage
* while TOP floats stay far below 0.1 LSB, about 5 fC on the array.
XMrsp rstb RST VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMrsn rstb RST VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMtop TOP rstb vref vref sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bottom-plate drivers, wider on the large bits
Xdt VDD vref VSS RST bt romvik_cdac_drv
Xd0 VDD vref VSS D0 b0 romvik_cdac_drv
Xd1 VDD vref VSS D1 b1 romvik_cdac_drv
Xd2 VDD vref VSS D2 b2 romvik_cdac_drv
Xd3 VDD vref VSS D3 b3 romvik_cdac_drv
Xd4 VDD vref VSS D4 b4 romvik_cdac_drv
Xd5 VDD vref VSS D5 b5 romvik_cdac_drv wp=0.5 wn=0.42
Xd6 VDD vref VSS D6 b6 romvik_cdac_drv wp=1 wn=0.5
Xd7 VDD vref VSS D7 b7 romvik_cdac_drv wp=2 wn=1
Xd8 VDD vref VSS D8 b8 romvik_cdac_drv wp=4 wn=2

* array
Xt TOP bt romvik_cdac_unit
X0 TOP b0 romvik_cdac_unit
X1a TOP b1 romvik_cdac_unit
X1b TOP b1 romvik_cdac_unit
X2 TOP b2 romvik_cdac_u4
X3 TOP b3 romvik_cdac_u8
X4 TOP b4 romvik_cdac_u16
X5 TOP b5 romvik_cdac_u32
X6 TOP b6 romvik_cdac_u64
X7 TOP b7 romvik_cdac_u128
X8 TOP b8 romvik_cdac_u256

* no floor trim
* The comparator's followers and the wiring put about 0.4 pF on TOP, which sets code 0
* at 19 to 26 mV over the corners.

* wire estimates
cwire_top TOP VSS 30f
cwire_vref vref VSS 50f
cwire_b8 b8 VSS 20f
cwire_b7 b7 VSS 10f

.ends romvik_cdac
