Romvik bridge loop gain with each coil load
.option num_threads=1

.include $ROOT/benches/fixture/coil.sp
.include $ROOT/benches/fixture/supply.sp

.param rp_load=2k rd_length=3.13 rd_link=1m drive=0

* Tian's method at the amplifier's inverting input. The loop is broken between
* DUT_IN and the INN gate, and each injection gets its own copy of the bridge,
* so one AC run gives both the voltage and the current ratio.
.subckt loop_bridge vac=0 iac=0
xsupply vdd 0 romvik_supply vdc={vdd}

* stand-in for the bias block's 10 uA sink
iamp ib 0 dc 10u

* stand-in for the filtered divider, gates only
vreference vmid_ref 0 dc {vdd/2}

* stand-in for the VDD/2 buffer output
vbuffer vmid_source 0 dc {vdd/2}
rbuffer vmid_source vmid 5
xdecouple vmid 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=125

* stand-in for the Rref driver output, 10 MHz tone for the swing check
vdriver drive_source 0 dc {vdd/2} sin({vdd/2} {drive} 10meg)
rdriver drive_source drv 20

* bridge
xrref drv dut_in 0 sky130_fd_pr__res_high_po w=2.85 l=7.51
xrd rd_top vmid 0 sky130_fd_pr__res_high_po w=2.85 l={rd_length}
* bench link, opened to take Rd out
rlink dut_in rd_top {rd_link}
xcoil dut_in dut_out 0 romvik_coil rp={rp_load}
xamp vdd 0 ib vmid_ref amp_inn dut_out romvik_amp

* estimated loads
* amplifier pin, Rref, Rd and the test switches
cwire_in dut_in 0 40f
* holder gate (30 fF), test switches and wire
cwire_out dut_out 0 60f

* injection
vbreak amp_inn dut_in dc 0 ac {vac}
iinject 0 dut_in dc 0 ac {iac}
.ends loop_bridge

xvolt loop_bridge vac=1 iac=0
xcurrent loop_bridge vac=0 iac=1
vlevel vdd_level 0 dc {vdd}

.control
set units=degrees
save v(xvolt.dut_in) v(xvolt.amp_inn) v(xvolt.dut_out) i(v.xcurrent.vbreak) v(vdd_level)

* loads, then Rd open, 250 Ohm and 1 kOhm with air
foreach case 1 2 3 4 5 6
  set load = air
  alterparam rp_load=2k
  alterparam rd_length=3.13
  alterparam rd_link=1m
  if $case = 2
    set load = fake
    alterparam rp_load=1.8k
  end
  if $case = 3
    set load = live
    alterparam rp_load=1.62k
  end
  if $case = 4
    set load = air_rd_open
    alterparam rd_link=1t
  end
  if $case = 5
    set load = air_rd250
    alterparam rd_length=0.94
  end
  if $case = 6
    set load = air_rd1000
    alterparam rd_length=7.51
  end
  reset
  ac dec 100 10k 5g

  let tv = -v(xvolt.dut_in)/v(xvolt.amp_inn)
  let ti = 1 + 1/i(v.xcurrent.vbreak)
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let mag = db(loop)
  let margin = 180 - abs(ph(loop))
  let freq = real(frequency)
  let n = length(mag)

  * every unity-gain crossing
  let k = 1
  let count = 0
  let worst = 1000
  let notch = 1e9
  while k < n
    if (freq[k] > 3e6) and (freq[k] < 30e6) and (mag[k] < notch)
      let notch = mag[k]
    end
    let above = mag[k-1]
    let below = mag[k]
    if ((above > 0) and (below <= 0)) or ((above <= 0) and (below > 0))
      let fraction = above/(above - below)
      let fx = freq[k-1]*(freq[k]/freq[k-1])^fraction/1e6
      let pmx = margin[k-1] + fraction*(margin[k] - margin[k-1])
      let count = count + 1
      set tag = {$load}_x$&count
      echo "pm_{$tag}_deg = $&pmx"
      echo "f_{$tag}_mhz = $&fx"
      if pmx < worst
        let worst = pmx
      end
    end
    let k = k + 1
  end
  if count > 0
    echo "pm_{$load}_deg = $&worst"
  end

  * notch and amplifier unity-gain frequency, air and 500 Ohm only
  if $case = 1
    if notch < 1e9
      let notch_gain = 10^(notch/20)
      echo "notch_gain_air = $&notch_gain"
    end
    let gain = db(v(xvolt.dut_out)/v(xvolt.amp_inn))
    let k = n - 1
    let unity = 0
    while k > 0
      if (unity = 0) and (gain[k-1] > 0) and (gain[k] <= 0)
        let fraction = gain[k-1]/(gain[k-1] - gain[k])
        let unity = freq[k-1]*(freq[k]/freq[k-1])^fraction/1e6
      end
      let k = k - 1
    end
    if unity > 0
      echo "gbw_mhz = $&unity"
    end
  end
end

* swing at 10 MHz with air: a small tone gives the bridge gain, then the
* drive is raised in two steps until the output crest is the one the supply
* must allow
alterparam rp_load=2k
alterparam rd_length=3.13
alterparam rd_link=1m
alterparam drive=0.05
reset
tran 0.5n 2u 1.5u
let out = v(xvolt.dut_out)
let supply = mean(v(vdd_level))
let bridge_gain = 0
if length(out) > 100
  let bridge_gain = (vecmax(out) - vecmin(out))/2/0.05
end
if bridge_gain > 0.5
  let crest = 0.55 + (supply - 1.71)*0.05/0.18
  let full = crest/bridge_gain
  set crest_value = "$&crest"
  set supply_value = "$&supply"
  set gain_value = "$&bridge_gain"
  set drive_value = "$&full"
  set step = 1
  repeat 2
    alterparam drive=$drive_value
    reset
    tran 0.5n 2u 1.5u
    let out = v(xvolt.dut_out)
    let crest = $crest_value
    let supply = $supply_value
    let bridge_gain = $gain_value
    let full = $drive_value
    let reached = 0
    if length(out) > 100
      let reached = (vecmax(out) - vecmin(out))/2
    end
    if ($step = 2) and (reached > 0)
      let swing_up_mv = 1000*(vecmax(out) - supply/2)
      let swing_down_mv = 1000*(supply/2 - vecmin(out))
      let compression_pct = 100*(1 - reached/(bridge_gain*full))
      let required = 1000*crest
      echo "swing_required_mv = $&required"
      echo "swing_up_mv = $&swing_up_mv"
      echo "swing_down_mv = $&swing_down_mv"
      echo "swing_compression_pct = $&compression_pct"
    end
    if reached > 0
      let full = full*crest/reached
      set drive_value = "$&full"
    end
    set step = 2
  end
end
.endc
.end
