Oscillator code frequencies and drive amplitude at both supply ends
.option num_threads=1

.include $ROOT/spice/romvik_core.spice
.include $ROOT/benches/fixture/coil.sp
.include $ROOT/benches/fixture/supply.sp

xsupply vdd 0 romvik_supply vdc={vdd}
vlevel level 0 {vdd}

* controls behind 1 kOhm, enable edge of 0.5 ns at 50 ns
ven chip_src 0 dc {vdd}
ren chip_src en 1k
vosc en_src 0 pulse(0 {vdd} 50n 0.5n 0.5n 10u 20u)
ren_osc en_src osc_en 1k
vhold hold_src 0 dc 0
rhold hold_src hold_rst 1k
vfreeze freeze_src 0 dc 0
rfreeze freeze_src freeze 1k
vtest test_src 0 dc 0
rtest test_src test 1k
vtsel tsel_src 0 dc 0
rtsel tsel_src tsel 1k
vsw0 sw0_src 0 dc 0
rsw0 sw0_src sw0 1k
vsw1 sw1_src 0 dc 0
rsw1 sw1_src sw1 1k
vsw2 sw2_src 0 dc 0
rsw2 sw2_src sw2 1k
vsw3 sw3_src 0 dc 0
rsw3 sw3_src sw3 1k
vsw4 sw4_src 0 dc 0
rsw4 sw4_src sw4 1k
vsw5 sw5_src 0 dc 0
rsw5 sw5_src sw5 1k
vsw6 sw6_src 0 dc 0
rsw6 sw6_src sw6 1k
vsw7 sw7_src 0 dc 0
rsw7 sw7_src sw7 1k
vsw8 sw8_src 0 dc 0
rsw8 sw8_src sw8 1k
vsw9 sw9_src 0 dc 0
rsw9 sw9_src sw9 1k
vsw10 sw10_src 0 dc 0
rsw10 sw10_src sw10 1k
vsw11 sw11_src 0 dc 0
rsw11 sw11_src sw11 1k
vsw12 sw12_src 0 dc 0
rsw12 sw12_src sw12 1k
vsw13 sw13_src 0 dc 0
rsw13 sw13_src sw13 1k
vsw14 sw14_src 0 dc 0
rsw14 sw14_src sw14 1k
vsw15 sw15_src 0 dc 0
rsw15 sw15_src sw15 1k
vsw16 sw16_src 0 dc 0
rsw16 sw16_src sw16 1k
vsw17 sw17_src 0 dc 0
rsw17 sw17_src sw17 1k
vsw18 sw18_src 0 dc 0
rsw18 sw18_src sw18 1k
vsw19 sw19_src 0 dc 0
rsw19 sw19_src sw19 1k
vsw20 sw20_src 0 dc 0
rsw20 sw20_src sw20 1k
vsw21 sw21_src 0 dc 0
rsw21 sw21_src sw21 1k
vsw22 sw22_src 0 dc 0
rsw22 sw22_src sw22 1k

* references
xbias vdd 0 en ib_osc ib_drv ib_amp ib_vmid ib_peak romvik_bias
xvmid vdd 0 en ib_vmid vmid_ref vmid romvik_vmid

* oscillator and Rref driver
* tail current for the limiters
xref vdd 0 en it vbg romvik_ref
xosc vdd 0 ib_osc it osc_en sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15 sw16 sw17 sw18 sw19 sw20 sw21 sw22 vmid vmid_ref outi outq romvik_osc
xdrv vdd 0 ib_drv outi vmid vmid_ref drv romvik_drive
cwire_drv drv 0 50f
cwire_vmid_ref vmid_ref 0 30f

* bridge with the air coil and the ADC's sampler
xcore vdd 0 ib_amp ib_peak vmid vmid_ref drv dut_in dut_out hold_rst freeze test tsel vpeak romvik_core
xcoil dut_in dut_out 0 romvik_coil rp=2k
cadc vpeak 0 2p

* EN is high from the start, so the bias must start in the operating point
.nodeset v(xbias.vgn)=0.75

.save v(outi) v(vmid) v(drv) v(vmid_ref) v(level)
.control
* results are kept in shell variables, since every tran opens a new plot
foreach vs 1.71 1.89
  alterparam vdd=$vs
  reset
  op
  let vhigh = v(level)
  set vhigh = $&vhigh
  set sn = low
  if $vs > 1.8
    set sn = high
  end

  foreach code 0 6 7 8 9 23

    * thermometer code: SW0 .. SW(code-1) high
    let k = 0
    while k < 23
      if k < $code
        alter vsw$&k dc = $vhigh
      else
        alter vsw$&k dc = 0
      end
      let k = k + 1
    end
    let stop_time = 2.2u
    if $code > 20
      let stop_time = 3.2u
    end
    tran 0.2n $&stop_time 0 0.5n

    * frequency over five periods after 1 us
    let vd = v(outi) - v(vmid)
    let ta = -1
    let tb = -1
    meas tran ta when vd=0 rise=1 td=1.0u
    meas tran tb when vd=0 rise=6 td=1.0u
    let fosc = -1
    if ta > 0 and tb > ta
      let fosc = 5 / (tb - ta) / 1e6
    end
    set f$code$sn = $&fosc

    * drive amplitude, zero to peak at drv, over the same five periods
    let amp = -1
    if fosc > 0
      let vdrv = v(drv) - v(vmid_ref)
      let vmax = -1
      let vmin = 1
      meas tran vmax max vdrv from=$&ta to=$&tb
      meas tran vmin min vdrv from=$&ta to=$&tb
      if vmax > 0 and vmin < 0
        let amp = (vmax - vmin) / 2 * 1000
      end
    end
    set a$code$sn = $&amp
    echo "vdd $vs code $code: f $&fosc MHz, drive $&amp mV"
  end
end

* figures, printed only when every measure ran
let ok = 1
let fworst = 0
let aworst = 0
let flow = $f0low
let fhigh = $f0high
let alow = $a0low
let ahigh = $a0high
if flow > 0 and fhigh > 0 and alow > 0 and ahigh > 0
  let fmove = (fhigh / flow - 1) * 100
  let amove = (ahigh / alow - 1) * 100
  echo "f0_supply_pct = $&fmove"
  echo "vosc0_supply_pct = $&amove"
  let fworst = max(fworst, abs(fmove))
  let aworst = max(aworst, abs(amove))
else
  let ok = 0
end
let flow = $f6low
let fhigh = $f6high
let alow = $a6low
let ahigh = $a6high
if flow > 0 and fhigh > 0 and alow > 0 and ahigh > 0
  let fmove = (fhigh / flow - 1) * 100
  let amove = (ahigh / alow - 1) * 100
  echo "f6_supply_pct = $&fmove"
  echo "vosc6_supply_pct = $&amove"
  let fworst = max(fworst, abs(fmove))
  let aworst = max(aworst, abs(amove))
else
  let ok = 0
end
let flow = $f7low
let fhigh = $f7high
let alow = $a7low
let ahigh = $a7high
if flow > 0 and fhigh > 0 and alow > 0 and ahigh > 0
  let fmove = (fhigh / flow - 1) * 100
  let amove = (ahigh / alow - 1) * 100
  echo "f7_supply_pct = $&fmove"
  echo "vosc7_supply_pct = $&amove"
  let fworst = max(fworst, abs(fmove))
  let aworst = max(aworst, abs(amove))
else
  let ok = 0
end
let flow = $f8low
let fhigh = $f8high
let alow = $a8low
let ahigh = $a8high
if flow > 0 and fhigh > 0 and alow > 0 and ahigh > 0
  let fmove = (fhigh / flow - 1) * 100
  let amove = (ahigh / alow - 1) * 100
  echo "f8_supply_pct = $&fmove"
  echo "vosc8_supply_pct = $&amove"
  let fworst = max(fworst, abs(fmove))
  let aworst = max(aworst, abs(amove))
else
  let ok = 0
end
let flow = $f9low
let fhigh = $f9high
let alow = $a9low
let ahigh = $a9high
if flow > 0 and fhigh > 0 and alow > 0 and ahigh > 0
  let fmove = (fhigh / flow - 1) * 100
  let amove = (ahigh / alow - 1) * 100
  echo "f9_supply_pct = $&fmove"
  echo "vosc9_supply_pct = $&amove"
  let fworst = max(fworst, abs(fmove))
  let aworst = max(aworst, abs(amove))
else
  let ok = 0
end
let flow = $f23low
let fhigh = $f23high
let alow = $a23low
let ahigh = $a23high
if flow > 0 and fhigh > 0 and alow > 0 and ahigh > 0
  let fmove = (fhigh / flow - 1) * 100
  let amove = (ahigh / alow - 1) * 100
  echo "f23_supply_pct = $&fmove"
  echo "vosc23_supply_pct = $&amove"
  let fworst = max(fworst, abs(fmove))
  let aworst = max(aworst, abs(amove))
else
  let ok = 0
end
if ok > 0
  let alow = $a9low
  let ahigh = $a9high
  let amove = (ahigh / alow - 1) * 100
  echo "vosc_low_vdd_mv = $&alow"
  echo "vosc_high_vdd_mv = $&ahigh"
  echo "vosc_supply_move_pct = $&amove"
  echo "vosc_supply_worst_pct = $&aworst"
  echo "f_supply_move_pct = $&fworst"
end
.endc
.end
