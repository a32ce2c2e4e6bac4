Romvik conversion array: bit weights by charge conservation, from the reference's VBG
.option num_threads=1

.include $ROOT/benches/fixture/supply.sp

* One slot a clock from t0: reset, then codes 0, 1, 2, 4, ..., 256 and 511.
* VBG moves by under 2 uV from 21 us on at every corner.
.param t0=30u tr=0.3n

* The supply rises over 200 ns from 0, as the analog supply does behind its
* header at EN. With VDD up and EN low the reference's start-up sense node
* charges by leakage at ff_hot, and the core then stays dead when EN rises.
vramp ramp 0 pwl(0 {-vdd} 0.2u 0)
Xsupply vdd ramp romvik_supply vdc={vdd}
vmeter vdd vdd_cdac 0

* reference, enabled with the supply
Xref vdd 0 en_ref it vbg romvik_ref
XMload it it 0 0 sky130_fd_pr__nfet_01v8_lvt W=60 L=3 ad=17.4 as=17.4 pd=120.58 ps=120.58

* logic sources behind 100 Ohm and logic buffers, EN, RST and D from 2 us
ven_ref en_ref_src 0 pwl(0 0 0.2u {vdd})
ven en_src 0 pwl(0 0 2u 0 {2u+tr} {vdd})
vrst rst_src 0 pwl(0 0 2u 0 {2u+tr} {vdd} {t0+1u} {vdd} {t0+1u+tr} 0)
vd0 d0_src 0 pwl(0 0 2u 0 {2u+tr} {vdd} {t0+1u} {vdd} {t0+1u+tr} 0 {t0+2u} 0 {t0+2u+tr} {vdd} {t0+3u} {vdd} {t0+3u+tr} 0 {t0+11u} 0 {t0+11u+tr} {vdd})
vd1 d1_src 0 pwl(0 0 2u 0 {2u+tr} {vdd} {t0+1u} {vdd} {t0+1u+tr} 0 {t0+3u} 0 {t0+3u+tr} {vdd} {t0+4u} {vdd} {t0+4u+tr} 0 {t0+11u} 0 {t0+11u+tr} {vdd})
vd2 d2_src 0 pwl(0 0 2u 0 {2u+tr} {vdd} {t0+1u} {vdd} {t0+1u+tr} 0 {t0+4u} 0 {t0+4u+tr} {vdd} {t0+5u} {vdd} {t0+5u+tr} 0 {t0+11u} 0 {t0+11u+tr} {vdd})
vd3 d3_src 0 pwl(0 0 2u 0 {2u+tr} {vdd} {t0+1u} {vdd} {t0+1u+tr} 0 {t0+5u} 0 {t0+5u+tr} {vdd} {t0+6u} {vdd} {t0+6u+tr} 0 {t0+11u} 0 {t0+11u+tr} {vdd})
vd4 d4_src 0 pwl(0 0 2u 0 {2u+tr} {vdd} {t0+1u} {vdd} {t0+1u+tr} 0 {t0+6u} 0 {t0+6u+tr} {vdd} {t0+7u} {vdd} {t0+7u+tr} 0 {t0+11u} 0 {t0+11u+tr} {vdd})
vd5 d5_src 0 pwl(0 0 2u 0 {2u+tr} {vdd} {t0+1u} {vdd} {t0+1u+tr} 0 {t0+7u} 0 {t0+7u+tr} {vdd} {t0+8u} {vdd} {t0+8u+tr} 0 {t0+11u} 0 {t0+11u+tr} {vdd})
vd6 d6_src 0 pwl(0 0 2u 0 {2u+tr} {vdd} {t0+1u} {vdd} {t0+1u+tr} 0 {t0+8u} 0 {t0+8u+tr} {vdd} {t0+9u} {vdd} {t0+9u+tr} 0 {t0+11u} 0 {t0+11u+tr} {vdd})
vd7 d7_src 0 pwl(0 0 2u 0 {2u+tr} {vdd} {t0+1u} {vdd} {t0+1u+tr} 0 {t0+9u} 0 {t0+9u+tr} {vdd} {t0+10u} {vdd} {t0+10u+tr} 0 {t0+11u} 0 {t0+11u+tr} {vdd})
vd8 d8_src 0 pwl(0 0 2u 0 {2u+tr} {vdd} {t0+1u} {vdd} {t0+1u+tr} 0 {t0+10u} 0 {t0+10u+tr} {vdd})
ren_ref en_ref_src en_ref_pin 100
ren en_src en_pin 100
rrst rst_src rst_pin 100
rd0 d0_src d0_pin 100
rd1 d1_src d1_pin 100
rd2 d2_src d2_pin 100
rd3 d3_src d3_pin 100
rd4 d4_src d4_pin 100
rd5 d5_src d5_pin 100
rd6 d6_src d6_pin 100
rd7 d7_src d7_pin 100
rd8 d8_src d8_pin 100
Xbuf_en_ref en_ref_pin en_ref vdd 0 romvik_dbuf
Xbuf_en en_pin en vdd 0 romvik_dbuf
Xbuf_rst rst_pin rst vdd 0 romvik_dbuf
Xbuf_d0 d0_pin d0 vdd 0 romvik_dbuf
Xbuf_d1 d1_pin d1 vdd 0 romvik_dbuf
Xbuf_d2 d2_pin d2 vdd 0 romvik_dbuf
Xbuf_d3 d3_pin d3 vdd 0 romvik_dbuf
Xbuf_d4 d4_pin d4 vdd 0 romvik_dbuf
Xbuf_d5 d5_pin d5 vdd 0 romvik_dbuf
Xbuf_d6 d6_pin d6 vdd 0 romvik_dbuf
Xbuf_d7 d7_pin d7 vdd 0 romvik_dbuf
Xbuf_d8 d8_pin d8 vdd 0 romvik_dbuf

Xdut vdd_cdac 0 en vbg rst d0 d1 d2 d3 d4 d5 d6 d7 d8 top romvik_cdac

* the comparator on TOP, strobed by a 1 MHz clock whose falling edges come 500 ns after
* each code switch, where the readings are taken; the hold node sits at mid-range
vclk clk_src 0 pulse(0 {vdd} 0 {tr} {tr} {0.5u - tr} 1u)
rclk clk_src clk_pin 100
Xbuf_clk clk_pin clk vdd 0 romvik_dbuf
vhold hold_src 0 0.7
rhold hold_src hold 1meg
XChold hold 0 sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
chold_board hold 0 2p
Xcomp vdd_cdac 0 en clk hold top comp_out romvik_comp
Xbuf_comp comp_out comp vdd 0 romvik_dbuf

.control
save v(top) v(rst) i(vmeter)
* to t0 + 12 us; a 2 ns step, which also caps ngspice's own, moved the DNL at ff_cold by
* 0.0007 LSB against 1 ns and took half the time (5 ns moved it by 0.014 LSB)
tran 2n 42u

* slots from the release of RST: the reset level half a clock before it,
* then each code 500 ns after its rising edge, where the comparator decides
let t_release = -1
meas tran t_release when v(rst)=0.9 fall=1
if t_release < 0
  echo "cdac: RST was not released"
  quit 1
end
let t_reset = t_release - 0.5u
let vreset = -1
meas tran vreset find v(top) at=$&t_reset
let t_read = t_release + 0.5u
let v0 = -1
meas tran v0 find v(top) at=$&t_read
let t_read = t_release + 1.5u
let v1 = -1
meas tran v1 find v(top) at=$&t_read
let t_read = t_release + 2.5u
let v2 = -1
meas tran v2 find v(top) at=$&t_read
let t_read = t_release + 3.5u
let v4 = -1
meas tran v4 find v(top) at=$&t_read
let t_read = t_release + 4.5u
let v8 = -1
meas tran v8 find v(top) at=$&t_read
let t_read = t_release + 5.5u
let v16 = -1
meas tran v16 find v(top) at=$&t_read
let t_read = t_release + 6.5u
let v32 = -1
meas tran v32 find v(top) at=$&t_read
let t_read = t_release + 7.5u
let v64 = -1
meas tran v64 find v(top) at=$&t_read
let t_read = t_release + 8.5u
let v128 = -1
meas tran v128 find v(top) at=$&t_read
let t_read = t_release + 9.5u
let v256 = -1
meas tran v256 find v(top) at=$&t_read
let t_read = t_release + 10.5u
let v511 = -1
meas tran v511 find v(top) at=$&t_read

* standby before EN rises, and the enabled current in the reset slot
let standby = 1
let enabled = 1
meas tran standby avg i(vmeter) from=1u to=1.9u
meas tran enabled avg i(vmeter) from=$&t_reset to=$&t_release

let unmeasured = 0
foreach name vreset v0 v1 v2 v4 v8 v16 v32 v64 v128 v256 v511
  if $name < -0.5
    echo "cdac: the measure $name did not run"
    let unmeasured = unmeasured + 1
  end
end
if (unmeasured > 0) or (standby > 0.5) or (enabled > 0.5)
  quit 1
end

* readings for the linearity script, at full precision
set numdgt=10
print vreset v0 v1 v2 v4 v8 v16 v32 v64 v128 v256 v511 > readings.txt

let idd_ua = enabled * 1e6
let standby_na = standby * 1e9
echo "idd_ua = $&idd_ua"
echo "standby_na = $&standby_na"
.endc
.end
