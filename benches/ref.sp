Romvik reference: start-up, temperature, supply, ripple and standby
.option num_threads=1

.include $ROOT/benches/fixture/supply.sp

* en_high: EN high from t = 0, else EN rises at 1 us (en_on = 0 keeps it low)
* dip: the supply falls to 0.9 V for 10 us from 10 us
* ripple: peak supply ripple at 24 MHz
.param en_high=0 en_on=1 dip=0 ripple=0
.param en0={en_high*en_on*vdd}
.param en1={en_on*vdd}
.param vdrop={dip*(vdd - 0.9)}

* supply and enable from one source, so a high EN follows the dip
Vdip dip_node 0 pwl(0 0 10u 0 11u {-vdrop} 21u {-vdrop} 22u 0)
Xsupply vdd dip_node romvik_supply vdc={vdd} ripple={ripple}
Ven en_source dip_node pwl(0 {en0} 1u {en0} 1.0005u {en1})
Ren en_source en 200

Xdut vdd 0 en it vbg romvik_ref

* oscillator's tail diode, with an ammeter
Vsense it it_load 0
XMload it_load it_load 0 0 sky130_fd_pr__nfet_01v8_lvt W=60 L=3 ad=17.4 as=17.4 pd=120.58 ps=120.58

* zero-current state, with the enable inverters where EN leaves them
.ic v(xdut.vddf)={vdd} v(xdut.vp)={vdd} v(xdut.vc)={vdd} v(xdut.da1)={vdd} v(xdut.da2)={vdd}
.ic v(xdut.vn)=0 v(xdut.pa)=0 v(xdut.pb)=0 v(xdut.pe)=0 v(xdut.cn)=0 v(xdut.sense)=0
.ic v(vbg)=0 v(it)=0 v(it_load)=0 v(vdd)={vdd} v(xsupply.wire)={vdd}
.ic v(en)={en0} v(xdut.en_b)={vdd - en0} v(xdut.en_i)={en0} v(xdut.dead)={en0}

.control
save i(vsense) v(vbg) i(v.xsupply.vsource)

* Every tran opens a new plot, so readings are carried in shell variables. A
* measure that does not run leaves its sentinel behind, and a window outside
* the run reads exactly 0.

* EN rising at 1 us: IT 2 us after the edge against its final value
tran 2n 40u uic
let iearly = -1
let ifinal = -1
meas tran iearly avg i(vsense) from=2.95u to=3.05u
meas tran ifinal avg i(vsense) from=30u to=40u
let settle_error_pct = -1
if (iearly > -0.5) and (abs(ifinal) > 1e-9)
  let settle_error_pct = abs(iearly - ifinal) / abs(ifinal) * 100
end
set step_error = "$&settle_error_pct"
set step_final = "$&ifinal"

* EN high from t = 0
alterparam en_high=1
reset
tran 2n 40u uic
let ifinal = -1
let vfinal = -1
let idd = 1
meas tran ifinal avg i(vsense) from=30u to=40u
meas tran vfinal avg v(vbg) from=30u to=40u
meas tran idd avg i(v.xsupply.vsource) from=30u to=40u
set en_high_it = "$&ifinal"
set en_high_vbg = "$&vfinal"
set en_high_idd = "$&idd"

* through the supply dip
alterparam dip=1
reset
tran 2n 50u uic
let ifinal = -1
let vfinal = -1
meas tran ifinal avg i(vsense) from=40u to=50u
meas tran vfinal avg v(vbg) from=40u to=50u
set dip_it = "$&ifinal"
set dip_vbg = "$&vfinal"
alterparam dip=0
reset

* 24 MHz ripple, settled from the zero-current state; peak to peak over 2 us
alterparam ripple=0.02
reset
tran 1n 20u uic
let ipp = -1
let vpp = -1
meas tran ipp pp i(vsense) from=18u to=20u
meas tran vpp pp v(vbg) from=18u to=20u
set ripple_it = "$&ipp"
set ripple_vbg = "$&vpp"
alterparam ripple=0
reset

* standby: EN low throughout
alterparam en_on=0
reset
tran 2n 10u uic
let istandby = 1
let itrest = -1
let vbgrest = -1
meas tran istandby avg i(v.xsupply.vsource) from=5u to=10u
meas tran itrest avg i(vsense) from=5u to=10u
meas tran vbgrest avg v(vbg) from=5u to=10u
set standby = "$&istandby"
set rest_it = "$&itrest"
set rest_vbg = "$&vbgrest"
alterparam en_on=1
reset

* temperature, at the corner's process and supply; destroy drops each
* operating point, so one that fails leaves nothing to read
option temp=-20
op
set vbg_cold = "$&v(vbg)"
set it_cold = "$&i(vsense)"
destroy all
option temp=0
op
set vbg_0 = "$&v(vbg)"
set it_0 = "$&i(vsense)"
destroy all
option temp=27
op
set vbg_27 = "$&v(vbg)"
set it_27 = "$&i(vsense)"
destroy all
option temp=50
op
set vbg_50 = "$&v(vbg)"
set it_50 = "$&i(vsense)"
destroy all
option temp=85
op
set vbg_hot = "$&v(vbg)"
set it_hot = "$&i(vsense)"
destroy all
reset

* supply, at the corner's temperature; last, since vdd stays altered
op
set vbg_nom = "$&v(vbg)"
set it_nom = "$&i(vsense)"
destroy all
alterparam vdd=1.71
reset
op
set vbg_low = "$&v(vbg)"
set it_low = "$&i(vsense)"
destroy all
alterparam vdd=1.89
reset
op
set vbg_high = "$&v(vbg)"
set it_high = "$&i(vsense)"
destroy all

let transient = vector(9)
let transient[0] = $step_final
let transient[1] = $en_high_it
let transient[2] = $en_high_vbg
let transient[3] = $dip_it
let transient[4] = $dip_vbg
let transient[5] = $ripple_it
let transient[6] = $ripple_vbg
let transient[7] = -1 * $en_high_idd
let transient[8] = abs($standby)
if (vecmin(transient) < -0.5) or (vecmin(abs(transient)) = 0) or ($standby >= 0.5) or ($rest_it < -0.5) or ($rest_vbg < -0.5)
  echo "ref: a measure did not run"
  quit 1
end

let vbg_mv = $en_high_vbg * 1000
let it_ua = $en_high_it * 1e6
let vbg_dip_mv = $dip_vbg * 1000
let it_dip_ua = $dip_it * 1e6
let idd_ua = -1e6 * $en_high_idd
let standby_ua = -1e6 * $standby
let it_standby_na = $rest_it * 1e9
let vbg_standby_mv = $rest_vbg * 1000
let it_ripple_na = $ripple_it * 1e9
let vbg_ripple_uv = $ripple_vbg * 1e6
let vbg_t = vector(5)
let vbg_t[0] = $vbg_cold
let vbg_t[1] = $vbg_0
let vbg_t[2] = $vbg_27
let vbg_t[3] = $vbg_50
let vbg_t[4] = $vbg_hot
let vbg_tc_ppm = (vecmax(vbg_t) - vecmin(vbg_t)) / $vbg_27 / 105 * 1e6
let it_tc_ppm = ($it_hot - $it_cold) / $it_27 / 105 * 1e6
let vbg_supply_pct = ($vbg_high - $vbg_low) / $vbg_nom * 100
let it_supply_pct = ($it_high - $it_low) / $it_nom * 100
let vbg_supply_move_pct = abs(vbg_supply_pct)
let it_supply_move_pct = abs(it_supply_pct)
echo "vbg_mv = $&vbg_mv"
echo "it_ua = $&it_ua"
echo "vbg_dip_mv = $&vbg_dip_mv"
echo "it_dip_ua = $&it_dip_ua"
* a dead core in the EN step prints no settling error
if $step_error >= 0
  echo "settle_error_pct = $step_error"
end
echo "vbg_tc_ppm = $&vbg_tc_ppm"
echo "it_tc_ppm = $&it_tc_ppm"
echo "vbg_supply_pct = $&vbg_supply_pct"
echo "it_supply_pct = $&it_supply_pct"
echo "vbg_supply_move_pct = $&vbg_supply_move_pct"
echo "it_supply_move_pct = $&it_supply_move_pct"
echo "standby_ua = $&standby_ua"
echo "it_standby_na = $&it_standby_na"
echo "vbg_standby_mv = $&vbg_standby_mv"
echo "idd_ua = $&idd_ua"
echo "it_ripple_na = $&it_ripple_na"
echo "vbg_ripple_uv = $&vbg_ripple_uv"
.endc
.end
