Romvik peak holder: efficiency, rest drift, droop and leakage
.option num_threads=1

.include $ROOT/benches/fixture/supply.sp

Xsupply vdd 0 romvik_supply vdc={vdd}

* bias, two sinks used
Xbias vdd 0 vdd ib_spare1 ib_spare2 ib_top ib_spare3 ib_low romvik_bias
Rspare1 vdd ib_spare1 1k
Rspare2 vdd ib_spare2 1k
Rspare3 vdd ib_spare3 1k
.nodeset v(xbias.vgn)=0.75

* vmid as from the buffer
Vmid vmid_source 0 {vdd/2}
Rmid vmid_source vmid 50

* reset: high from 1 us to 2 us
Vhold hold_source 0 pulse(0 {vdd} 1u 0.5n 0.5n 1u 100u)
Rhold hold_source hold_rst 200
Vfreeze freeze_source 0 0
Rfreeze freeze_source freeze 100

* Input steps of 1 us at 10 MHz from 4 us: 0.30, 0.40, top, 0.40, then off.
* Each step adds a sine that starts on a whole period, so the phase runs on.
.param f=10e6
Vin1_top in_top0 0 sin({vdd/2} 0.30 {f} 4u)
Vin2_top in_top1 in_top0 sin(0 0.10 {f} 5u)
Vin3_top in_top2 in_top1 sin(0 0.05 {f} 6u)
Vin4_top in_top3 in_top2 sin(0 -0.05 {f} 7u)
Vin5_top in_top4 in_top3 sin(0 -0.40 {f} 8u)
Rin_top in_top4 in_top 50

Vin1_low in_low0 0 sin({vdd/2} 0.30 {f} 4u)
Vin2_low in_low1 in_low0 sin(0 0.10 {f} 5u)
Vin3_low in_low2 in_low1 sin(0 0.005 {f} 6u)
Vin4_low in_low3 in_low2 sin(0 -0.005 {f} 7u)
Vin5_low in_low4 in_low3 sin(0 -0.40 {f} 8u)
Rin_low in_low4 in_low 50

Xpeak_top vdd 0 ib_top hold_rst freeze in_top vmid vpeak_top romvik_peak
Xpeak_low vdd 0 ib_low hold_rst freeze in_low vmid vpeak_low romvik_peak

* ADC sampler
csample_top vpeak_top 0 2p
csample_low vpeak_low 0 2p

.control
save v(vpeak_top) v(vpeak_low) @m.xpeak_top.xmbleed.msky130_fd_pr__nfet_01v8[id] @m.xpeak_top.xmreset.msky130_fd_pr__nfet_01v8[id] @m.xpeak_top.xmdischarge.msky130_fd_pr__nfet_01v8[id]
tran 0.5n 20u 0 1n

* rest level after the reset
meas tran rest_start find v(vpeak_top) at=2.05u
meas tran rest_end find v(vpeak_top) at=4.0u
if length(rest_start) = 1 and length(rest_end) = 1
  let rest_drift_mv = abs(rest_end - rest_start) * 1e3
  echo "rest_drift_mv = $&rest_drift_mv"
end

* held step over input step, read 2 us after the last step
meas tran held_top find v(vpeak_top) at=10u
meas tran held_low find v(vpeak_low) at=10u
if length(held_top) = 1 and length(held_low) = 1
  let efficiency = (held_top - held_low) / 0.045
  let amplitude_mv = (held_top - rest_end) * 1e3
  echo "efficiency = $&efficiency"
  echo "amplitude_mv = $&amplitude_mv"
end

* droop over the read window
meas tran hold_early find v(vpeak_top) at=10u
meas tran hold_late find v(vpeak_top) at=20u
if length(hold_early) = 1 and length(hold_late) = 1
  let droop_mv_per_us = (hold_early - hold_late) * 1e3 / 10
  echo "droop_mv_per_us = $&droop_mv_per_us"
end

* bleed against the off reset switch while holding
meas tran bleed avg @m.xpeak_top.xmbleed.msky130_fd_pr__nfet_01v8[id] from=15u to=20u
meas tran leak avg @m.xpeak_top.xmreset.msky130_fd_pr__nfet_01v8[id] from=15u to=20u
meas tran leak_discharge avg @m.xpeak_top.xmdischarge.msky130_fd_pr__nfet_01v8[id] from=15u to=20u
if length(bleed) = 1 and length(leak) = 1 and length(leak_discharge) = 1
  if abs(leak) + abs(leak_discharge) > 0
    let leak_ratio = abs(bleed) / (abs(leak) + abs(leak_discharge))
    let bleed_na = abs(bleed) * 1e9
    echo "leak_ratio = $&leak_ratio"
    echo "bleed_na = $&bleed_na"
  end
end
.endc
.end
