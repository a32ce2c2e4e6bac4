Romvik peak holder: offset between a held sine and the REST reading
.option num_threads=1
.include $ROOT/spice/romvik_bias.spice
.include $ROOT/benches/fixture/supply.sp
.param amp=0.30

Xsupply vdd 0 romvik_supply vdc={vdd}

* unused bias outputs sink from VDD as their blocks would
Xbias vdd 0 vdd vdd vdd vdd vdd ib_peak romvik_bias
.nodeset v(xbias.vgn)=0.75

* vmid as from the buffer
Vmid vmid_source 0 {vdd/2}
Rmid vmid_source vmid 50

* HOLD_RST from 0.1 to 1.1 us, FREEZE from 5.2 us
Vhold hold_source 0 pwl(0 0 0.1u 0 0.1005u {vdd} 1.1u {vdd} 1.1005u 0)
Rhold hold_source hold_rst 100
Vfreeze freeze_source 0 pwl(0 0 5.2u 0 5.2005u {vdd})
Rfreeze freeze_source freeze 100

* 10 MHz about vmid from 1.2 us to the FREEZE edge, 40 whole periods; the second
* source starts in antiphase at the edge and cancels the first
Vsine in_sine 0 sin({vdd/2} {amp} 10meg 1.2u)
Vstop in_stop in_sine sin(0 {-amp} 10meg 5.2u)
Rin in_stop in 100

Xpeak vdd 0 ib_peak hold_rst freeze in vmid vpeak romvik_peak

* ADC sampler
cadc vpeak 0 2p

.csparam vdd_nominal={vdd}

.control
save v(vpeak)
set vdd_nominal = $&vdd_nominal

* REST, 0.16 V and 0.30 V peak at the corner, at -20 and 85 C and at 1.71 and 1.89 V
* Each tran opens a new plot, so readings are kept in shell variables. A reset
* restores the corner's temperature, so option temp follows it.
set readings = ( )
* conditions: 0 the corner, 1 at -20 C, 2 at 85 C, 3 at 1.71 V, 4 at 1.89 V
foreach condition 0 1 2 3 4
  alterparam vdd=$vdd_nominal
  if $condition = 3
    alterparam vdd=1.71
  end
  if $condition = 4
    alterparam vdd=1.89
  end
  foreach amplitude 0 0.16 0.30
    alterparam amp=$amplitude
    reset
    if $condition = 1
      option temp=-20
    end
    if $condition = 2
      option temp=85
    end
    tran 1n 7.2u
    let reading = -9
    meas tran reading find v(vpeak) at=7.2u
    set readings = ( $readings $&reading )
  end
end

let values = vector(15)
let k = 0
foreach reading $readings
  let values[k] = $reading
  let k = k + 1
end
if k < 15 or vecmin(values) < -8
  echo "holder_offset: a reading did not run"
  quit 1
end

* D = 2 amp - (held - rest), in mV, for nominal, cold, hot, low and high
let large = vector(5)
let small = vector(5)
let j = 0
while j < 5
  let large[j] = 1000 * (0.6 - (values[3*j + 2] - values[3*j]))
  let small[j] = 1000 * (0.32 - (values[3*j + 1] - values[3*j]))
  let j = j + 1
end
let offset = large[0]
let offset_small = small[0]
let offset_cold = large[1]
let offset_hot = large[2]
let offset_small_cold = small[1]
let offset_small_hot = small[2]
let offset_low = large[3]
let offset_high = large[4]
let temp_move = large[2] - large[1]
let supply_move = large[4] - large[3]
let rest_mv = 1000 * values[0]

* the same two readings as a line: gain over twice the amplitude, and its offset at zero
let held_gain = (small[0] - large[0]) / 280 + 1
let offset_line = small[0] - 320 * (1 - held_gain)
echo "rest_mv = $&rest_mv"
echo "offset_mv = $&offset"
echo "offset_small_mv = $&offset_small"
echo "offset_cold_mv = $&offset_cold"
echo "offset_hot_mv = $&offset_hot"
echo "offset_small_cold_mv = $&offset_small_cold"
echo "offset_small_hot_mv = $&offset_small_hot"
echo "offset_low_vdd_mv = $&offset_low"
echo "offset_high_vdd_mv = $&offset_high"
echo "held_gain = $&held_gain"
echo "offset_line_mv = $&offset_line"
echo "offset_temp_move_mv = $&temp_move"
echo "offset_supply_move_mv = $&supply_move"
.endc
.end
