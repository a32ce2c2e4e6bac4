Romvik peak holder: held step over input step at 10 MHz
.option num_threads=1
.include $ROOT/spice/romvik_bias.spice
.include $ROOT/benches/fixture/supply.sp

Xsupply vdd 0 romvik_supply vdc={vdd}

* unused bias outputs sink from VDD as their blocks would
Xbias vdd 0 vdd vdd vdd vdd vdd ib_peak romvik_bias
.nodeset v(xbias.vgn)=0.75

* vmid as from the buffer
Vmid vmid_source 0 {vdd/2}
Rmid vmid_source vmid 50

* reset high from 0.1 us to 1.1 us
Vhold hold_source 0 pwl(0 0 0.1u 0 0.1005u {vdd} 1.1u {vdd} 1.1005u 0)
Rhold hold_source hold_rst 100
Vfreeze freeze_source 0 0
Rfreeze freeze_source freeze 100

* 0.30 V peak about vmid from 1.2 us, 0.33 V from 4.2 us, each from a whole period
Vlow in_low 0 sin({vdd/2} 0.30 10meg 1.2u)
Vstep in_step in_low sin(0 0.03 10meg 4.2u)
Rin in_step in 100

Xpeak vdd 0 ib_peak hold_rst freeze in vmid vpeak romvik_peak

* ADC sampler
cadc vpeak 0 2p

.control
save v(vpeak)
tran 1n 7.2u
let held_low = -9
let held_high = -9
meas tran held_low find v(vpeak) at=4.2u
meas tran held_high find v(vpeak) at=7.2u
if held_low < -8 or held_high < -8
  echo "holder: a measure did not run"
  quit 1
end
let efficiency = (held_high - held_low)/0.03
let held_low_mv = 1000*held_low
echo "held_low_mv = $&held_low_mv"
echo "efficiency = $&efficiency"
.endc
.end
