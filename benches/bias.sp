Romvik bias start-up from the zero-current state, behind the analog supply switch
.option num_threads=1

.include $ROOT/benches/fixture/supply.sp

* Three runs, each from the zero-current state:
*   1. EN low at t = 0, rising at 1 us
*   2. EN high from t = 0 (en_high = 1)
*   3. EN high from t = 0 through a supply dip to 0.9 V (dip = 1)
.param en_high=0 dip=0
.param en0={en_high*vdd}
.param vdrop={dip*(vdd - 0.9)}

* supply: the fixture's source sits on dip_node, so the dip reaches VDD
* through its 0.5 Ohm and 1 nH. The dip falls over 1 us from 10 us, holds
* 0.9 V for 10 us and rises over 1 us.
Vdip dip_node 0 pwl(0 0 10u 0 11u {-vdrop} 21u {-vdrop} 22u 0)
Xsupply vdd dip_node romvik_supply vdc={vdd}

* enable, from the same source as the supply, so a high EN follows the dip
Ven en_source dip_node pwl(0 {en0} 1u {en0} 1.0005u {vdd})
Ren en_source en 200

* behind the analog supply switch, as in the part, so the settling counts its turn-on
Xbuf_en en en_buf vdd 0 romvik_dbuf
Xpower vdd 0 en_buf vdda romvik_power
Xdut vdda 0 en_buf ib_osc ib_drv ib_amp ib_vmid ib_peak romvik_bias

* receiving diodes, ammeter on the amplifier's sink
Vsense load_amp ib_amp 0
XMamp load_amp load_amp vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMosc ib_osc ib_osc vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdrv ib_drv ib_drv vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMvmid ib_vmid ib_vmid vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpeak ib_peak ib_peak vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* zero-current state, with the switch and the enable inverters where EN leaves them
.ic v(xdut.vgn)=0 v(xdut.vgp)={en0} v(xdut.src)=0 v(vdd)={vdd} v(xsupply.wire)={vdd}
.ic v(vdda)={en0} v(xpower.gate)={vdd - en0} v(en_buf)={en0} v(xbuf_en.mid)={vdd - en0}
.ic v(en)={en0} v(xdut.en_b)=0 v(xdut.en_i)={en0}

.control
save i(vsense)

* The fixture's 1 nH rings against the small die capacitance and puts a
* fast ripple on the ammeter, so every reading is a short mean.
* Each tran opens a new plot, so readings are carried in shell variables,
* and a measure that does not run leaves its -1 behind.

* 1: EN steps at 1 us; reference 2 us after the edge, final over the last 10 us
tran 2n 40u uic
let iearly = -1
let ifinal = -1
meas tran iearly avg i(vsense) from=2.95u to=3.05u
meas tran ifinal avg i(vsense) from=30u to=40u
* the error is taken here at full precision; a shell variable keeps 6 digits
let settle_error_pct = -1
if (iearly > -0.5) and (abs(ifinal) > 1e-9)
  let settle_error_pct = abs(iearly - ifinal) / abs(ifinal) * 100
end
set step_early = "$&iearly"
set step_final = "$&ifinal"
set step_error = "$&settle_error_pct"

* 2: EN high from t = 0; final over the last 10 us
alterparam en_high=1
reset
tran 2n 40u uic
let ifinal = -1
meas tran ifinal avg i(vsense) from=30u to=40u
set en_high_final = "$&ifinal"

* 3: EN high through the supply dip; final over the last 10 us
alterparam dip=1
reset
tran 2n 50u uic
let ifinal = -1
meas tran ifinal avg i(vsense) from=40u to=50u
set dip_final = "$&ifinal"

let readings = vector(4)
let readings[0] = $step_early
let readings[1] = $step_final
let readings[2] = $en_high_final
let readings[3] = $dip_final
* a failed measure leaves -1; a window outside the run reads exactly 0
if (vecmin(readings) < -0.5) or (vecmin(abs(readings)) = 0)
  echo "bias: a measure did not run"
  quit 1
end
* a dead core in run 1 prints no settling error, and its current fails the row
let iref_ua = abs(readings[1]) * 1e6
let iref_en_high_ua = abs(readings[2]) * 1e6
let iref_dip_ua = abs(readings[3]) * 1e6
echo "iref_ua = $&iref_ua"
if $step_error >= 0
  echo "settle_error_pct = $step_error"
end
echo "iref_en_high_ua = $&iref_en_high_ua"
echo "iref_dip_ua = $&iref_dip_ua"
.endc
.end
