Romvik model block: bridge amplifier open-loop gain into the bridge load
.include $ROOT/benches/fixture/supply.sp
.option num_threads=1

Xsupply vdd 0 romvik_supply vdc={vdd}
ven en_src 0 {vdd}
ren en_src en 100
xbias vdd 0 en vdd vdd ib_amp vdd vdd romvik_bias

* INP at VDD/2; INN follows OUT at DC through 1 GOhm and is grounded above 1 Hz
vcm cm 0 dc {vdd/2} ac 1
rsource cm inp 100
xamp vdd 0 ib_amp inp inn out romvik_amp
rhold out inn 1g
chold inn 0 1

* Coil, pads and holder at the output. At DUT_IN, Rref, Rd and the driver look like
* 333 Ohm to the reference, with the input pad.
cpad_out out 0 2p
cpeak out 0 1p
lbond_out out ring 1n
lcoil ring tip 6.37u
ccoil ring tip 39.8p
rcoil ring tip 1.8k
lbond_in tip dut_in 1n
cpad_in dut_in 0 2p
rnode dut_in cm_dc 333
vnode cm_dc 0 dc {vdd/2}

.nodeset v(xbias.vgn)=0.75 v(xbias2.vgn)=0.75 v(xbias3.vgn)=0.75

* the same amplifier unloaded, and driven at its output for the output impedance
vcm2 cm2 0 dc {vdd/2} ac 1
rsource2 cm2 inp2 100
xbias2 vdd 0 en vdd vdd ib_amp2 vdd vdd romvik_bias
xamp2 vdd 0 ib_amp2 inp2 inn2 out2 romvik_amp
rhold2 out2 inn2 1g
chold2 inn2 0 1
vcm3 cm3 0 dc {vdd/2}
rsource3 cm3 inp3 100
xbias3 vdd 0 en vdd vdd ib_amp3 vdd vdd romvik_bias
xamp3 vdd 0 ib_amp3 inp3 inn3 out3 romvik_amp
rhold3 out3 inn3 1g
chold3 inn3 0 1
itest 0 out3 dc 0 ac 1

.control
save v(out) v(inp) v(out2) v(inp2) v(out3)
op
let offset = v(out) - v(inp)
echo "amp offset $&offset"
ac lin 53 4meg 30meg
let gain = v(out) / v(inp)
let k = 0
while k < 53
  let f = real(frequency[k])
  let re = real(gain[k])
  let im = imag(gain[k])
  let a2 = v(out2)[k] / v(inp2)[k]
  let re2 = real(a2)
  let im2 = imag(a2)
  let re3 = real(v(out3)[k])
  let im3 = imag(v(out3)[k])
  echo "amp $&f $&re $&im $&re2 $&im2 $&re3 $&im3"
  let k = k + 1
end
ac dec 20 10 100
let dc = real(v(out)[0] / v(inp)[0])
echo "amp dc $&dc"
.endc
.end
