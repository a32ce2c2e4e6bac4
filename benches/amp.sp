Romvik bridge amplifier: open-loop unity-gain frequency into the bridge load
.option num_threads=1

.include $ROOT/spice/romvik_bias.spice
.include $ROOT/benches/fixture/supply.sp

xsupply vdd 0 romvik_supply vdc={vdd}
ven en_src 0 dc {vdd}
ren en_src en 100

* unused bias outputs sink from VDD as their blocks would
xbias vdd 0 en vdd vdd ib_amp vdd vdd romvik_bias

* INP driven at VDD/2; INN follows OUT at DC through 1 GOhm and is grounded above 1 Hz
vcm cm 0 dc {vdd/2} ac 1
rsource cm inp 100
xamp vdd 0 ib_amp inp inn out romvik_amp
rhold out inn 1g
chold inn 0 1

* Bridge load: pads, bond wires and the coil's Cp towards DUT_IN, where Rref, Rd
* and the driver look like about 370 Ohm with 4 pF. The holder's input is 1 pF.
cpad_out out 0 2p
cpeak out 0 1p
lbond_out out ring 1n
ccoil ring tip 40p
lbond_in tip dut_in 1n
cpad_in dut_in 0 2p
rnode dut_in cm_dc 370
cnode dut_in 0 4p
vnode cm_dc 0 dc {vdd/2}

.nodeset v(xbias.vgn)=0.75

.control
save v(out) v(inp)
ac dec 100 1k 2g
let gain = db(v(out)/v(inp))
let phase = 180*cph(v(out)/v(inp))/pi
let freq = real(frequency)
let n = length(gain)

* last downward crossing of 0 dB
let k = n - 1
let unity = 0
let margin = 0
while k > 0
  if (unity = 0) and (gain[k-1] > 0) and (gain[k] <= 0)
    let fraction = gain[k-1]/(gain[k-1] - gain[k])
    let unity = freq[k-1]*(freq[k]/freq[k-1])^fraction/1e6
    let margin = 180 + phase[k-1] + fraction*(phase[k] - phase[k-1])
  end
  let k = k - 1
end
let dc_gain = gain[0]
echo "dc_gain_db = $&dc_gain"
if unity > 0
  echo "gbw_mhz = $&unity"
  echo "pm_unity_deg = $&margin"
end
.endc
.end
