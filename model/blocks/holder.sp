Romvik model block: peak holder under constant-amplitude bursts
.include $ROOT/benches/fixture/supply.sp
.option num_threads=1
.param amp=0.3 freq=10meg vcen=0.9 tburst=1u

Xsupply vdd 0 romvik_supply vdc={vdd}
ven en_src 0 {vdd}
ren en_src en 100
vhold hold_src 0 pwl(0 0 0.1u 0 0.1005u {vdd} 1u {vdd} 1.0005u 0)
rhold hold_src hold_rst 100
vfreeze freeze_src 0 pwl(0 0 6.5u 0 6.5005u {vdd})
rfreeze freeze_src freeze 100

xbias vdd 0 en vdd vdd ib_amp ib_vmid ib_peak romvik_bias
xvmid vdd 0 en ib_vmid vmid_ref vmid romvik_vmid
* the bridge amplifier's bias leg, so the reference sees its usual load
xamp_load vdd 0 ib_amp vmid_ref out_load out_load romvik_amp

* bridge output: the burst lasts three code periods, each source starts a whole number of periods later
vburst1 in_a 0 sin({vcen} {amp} {freq} {tburst})
vburst2 in_b in_a sin(0 {-amp} {freq} {tburst + 3u})
rsource in_b in 50
xpeak vdd 0 ib_peak hold_rst freeze in vmid vpeak romvik_peak
cadc vpeak 0 2p

.nodeset v(vpeak)=0.27 v(xpeak.rep)=0.27

.control
save v(vpeak) v(out_load) v(vmid_ref)
op
let vout_dc = v(out_load)
echo "holder_vcen = $&vout_dc"
alterparam vcen = $&vout_dc
foreach level 0 0.15 0.25 0.35 0.45 0.55
  alterparam amp = $level
  reset
  tran 2n 10.5u
  let v1 = -9
  let v2 = -9
  let v3 = -9
  let v4 = -9
  let v6 = -9
  let v65 = -9
  let v85 = -9
  let v105 = -9
  meas tran v1 find v(vpeak) at=1u
  meas tran v2 find v(vpeak) at=2u
  meas tran v3 find v(vpeak) at=3u
  meas tran v4 find v(vpeak) at=4u
  meas tran v6 find v(vpeak) at=6u
  meas tran v65 find v(vpeak) at=6.5u
  meas tran v85 find v(vpeak) at=8.5u
  meas tran v105 find v(vpeak) at=10.5u
  echo "holder $level $&v1 $&v2 $&v3 $&v4 $&v6 $&v65 $&v85 $&v105"
end
.endc
.end
