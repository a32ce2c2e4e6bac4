Romvik re-enable: EN low for 3 us and for 1 ms after a settled enable, then high again
.include $ROOT/spice/romvik_core.spice
.include $ROOT/spice/romvik.spice
.include $ROOT/benches/fixture/coil.sp
.include $ROOT/benches/fixture/supply.sp
* The 1 ms asleep sets a 100 ns maximum step, so trtol = 1 keeps the running
* oscillator finely stepped.
.option num_threads=1 klu trtol=1

* EN rises at t = 0 from standby and goes low twice: for 3 us from 32 us and for 1 ms from 60 us.
* Ten clocks after each rise the oscillator runs at code 8 for 12 us. A sweep reaches the
* resonant code about 9 us after it starts the oscillator, so the swing is read from 9 us on.
.param sleep=1m
.param t_sleep={sleep}
.param t_short=32u t_long=60u
.param t_back_short={t_short + 3u} t_back_long={t_long + t_sleep}
.param t_osc_first=10u t_osc_short={t_back_short + 10u} t_osc_long={t_back_long + 10u}
.param t_stop={t_osc_long + 12u}

Xsupply vdd 0 romvik_supply vdc={vdd}

* CPU pins: 0.5 ns edges behind 1 kOhm
ven en_src 0 pwl(0 0 10n 0 10.5n {vdd} {t_short} {vdd} {t_short + 0.5n} 0 {t_back_short} 0 {t_back_short + 0.5n} {vdd}
+ {t_long} {vdd} {t_long + 0.5n} 0 {t_back_long} 0 {t_back_long + 0.5n} {vdd})
vosc osc_src 0 pwl(0 0 {t_osc_first} 0 {t_osc_first + 0.5n} {vdd} {t_osc_first + 12u} {vdd} {t_osc_first + 12.0005u} 0
+ {t_osc_short} 0 {t_osc_short + 0.5n} {vdd} {t_osc_short + 12u} {vdd} {t_osc_short + 12.0005u} 0
+ {t_osc_long} 0 {t_osc_long + 0.5n} {vdd} {t_osc_long + 12u} {vdd} {t_osc_long + 12.0005u} 0)
vlow low_src 0 0
ren en_src en 1k
rosc osc_src osc_en 1k

* code 8 while the oscillator runs
rsw0 osc_src sw0 1k
rsw1 osc_src sw1 1k
rsw2 osc_src sw2 1k
rsw3 osc_src sw3 1k
rsw4 osc_src sw4 1k
rsw5 osc_src sw5 1k
rsw6 osc_src sw6 1k
rsw7 osc_src sw7 1k
rsw8 low_src sw8 1k
rsw9 low_src sw9 1k
rsw10 low_src sw10 1k
rsw11 low_src sw11 1k
rsw12 low_src sw12 1k
rsw13 low_src sw13 1k
rsw14 low_src sw14 1k
rsw15 low_src sw15 1k
rsw16 low_src sw16 1k
rsw17 low_src sw17 1k
rsw18 low_src sw18 1k
rsw19 low_src sw19 1k
rsw20 low_src sw20 1k
rsw21 low_src sw21 1k
rsw22 low_src sw22 1k

* every other pin low
rtest low_src test 1k
rtsel low_src tsel 1k
rhold low_src hold_rst 1k
rfreeze low_src freeze 1k
rclk low_src clk 1k
radc low_src adc_en 1k
rdac_rst low_src dac_rst 1k
rdac0 low_src dac0 1k
rdac1 low_src dac1 1k
rdac2 low_src dac2 1k
rdac3 low_src dac3 1k
rdac4 low_src dac4 1k
rdac5 low_src dac5 1k
rdac6 low_src dac6 1k
rdac7 low_src dac7 1k
rdac8 low_src dac8 1k

Xchip vdd 0 en test tsel osc_en hold_rst freeze sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15 sw16 sw17 sw18 sw19 sw20 sw21 sw22 dut_in dut_out vpeak clk adc_en dac_rst dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 comp romvik
Xcoil dut_in dut_out 0 romvik_coil rp=1.8k

* the ADC's sampler behind its switch
rsample vpeak sample 500
csample sample 0 2p

.include $ROOT/benches/fixture/guess_chip.sp

.csparam t_short={t_short} t_back_short={t_back_short} t_back_long={t_back_long}
.csparam t_osc_first={t_osc_first} t_osc_short={t_osc_short} t_osc_long={t_osc_long} t_stop={t_stop}

.control
* bias sinks, each into its own block, and the reference's IT, the sum of its two outputs
save @m.xchip.xbias.xmosc.msky130_fd_pr__nfet_01v8[id]
save @m.xchip.xbias.xmdrv.msky130_fd_pr__nfet_01v8[id]
save @m.xchip.xbias.xmamp.msky130_fd_pr__nfet_01v8[id]
save @m.xchip.xbias.xmvmid.msky130_fd_pr__nfet_01v8[id]
save @m.xchip.xbias.xmpeak.msky130_fd_pr__nfet_01v8[id]
save @m.xchip.xref.xmtp.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xchip.xref.xmtc.msky130_fd_pr__pfet_01v8_lvt[id]
save v(dut_out) v(xchip.osci) v(xchip.vbg) v(xchip.vdda)

* A failed operating point falls back to a transient with EN low, which is standby.
tran 10n $&t_stop 0 100n

let ib_osc = @m.xchip.xbias.xmosc.msky130_fd_pr__nfet_01v8[id]
let ib_drv = @m.xchip.xbias.xmdrv.msky130_fd_pr__nfet_01v8[id]
let ib_amp = @m.xchip.xbias.xmamp.msky130_fd_pr__nfet_01v8[id]
let ib_vmid = @m.xchip.xbias.xmvmid.msky130_fd_pr__nfet_01v8[id]
let ib_peak = @m.xchip.xbias.xmpeak.msky130_fd_pr__nfet_01v8[id]
let it = @m.xchip.xref.xmtp.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xchip.xref.xmtc.msky130_fd_pr__pfet_01v8_lvt[id]

* Currents are read 2 us after each rise of EN; settled values are the mean of the last
* 3 us before EN first falls.
let settled_from = t_short - 3u
let settled_to = t_short - 0.1u
let at_first = 10.5n + 2u
let at_short = t_back_short + 0.5n + 2u
let at_long = t_back_long + 0.5n + 2u

* bias sinks
let worst_first = 0
let worst_short = 0
let worst_long = 0
foreach current ib_osc ib_drv ib_amp ib_vmid ib_peak
  let i_settled = -1
  let i_first = -1
  let i_short = -1
  let i_long = -1
  meas tran i_settled avg $current from=$&settled_from to=$&settled_to
  meas tran i_first find $current at=$&at_first
  meas tran i_short find $current at=$&at_short
  meas tran i_long find $current at=$&at_long
  if i_settled < 1e-6 or i_first = -1 or i_short = -1 or i_long = -1
    echo "reenable: $current has no settled reading"
    quit 1
  end
  let error_first = abs(i_first / i_settled - 1) * 100
  let error_short = abs(i_short / i_settled - 1) * 100
  let error_long = abs(i_long / i_settled - 1) * 100
  echo "$current: 2 us after EN, first $&error_first %, after 3 us low $&error_short %, after 1 ms low $&error_long %"
  if error_first > worst_first
    let worst_first = error_first
  end
  if error_short > worst_short
    let worst_short = error_short
  end
  if error_long > worst_long
    let worst_long = error_long
  end
end

* IT, read the same way
let it_settled = -1
let it_first = -1
let it_short = -1
let it_long = -1
meas tran it_settled avg it from=$&settled_from to=$&settled_to
meas tran it_first find it at=$&at_first
meas tran it_short find it at=$&at_short
meas tran it_long find it at=$&at_long
if it_settled < 1e-6 or it_first = -1 or it_short = -1 or it_long = -1
  echo "reenable: IT has no settled reading"
  quit 1
end
let it_first_pct = abs(it_first / it_settled - 1) * 100
let it_short_pct = abs(it_short / it_settled - 1) * 100
let it_long_pct = abs(it_long / it_settled - 1) * 100

* bridge output and oscillator swing at code 8, 9 to 11.5 us after OSC_EN, as peak amplitudes
let first_osc_from = t_osc_first + 9u
let first_osc_to = t_osc_first + 11.5u
let short_osc_from = t_osc_short + 9u
let short_osc_to = t_osc_short + 11.5u
let long_osc_from = t_osc_long + 9u
let long_osc_to = t_osc_long + 11.5u
let swing_first = -1
let swing_short = -1
let swing_long = -1
let osc_first = -1
let osc_short = -1
let osc_long = -1
meas tran swing_first pp v(dut_out) from=$&first_osc_from to=$&first_osc_to
meas tran swing_short pp v(dut_out) from=$&short_osc_from to=$&short_osc_to
meas tran swing_long pp v(dut_out) from=$&long_osc_from to=$&long_osc_to
meas tran osc_first pp v(xchip.osci) from=$&first_osc_from to=$&first_osc_to
meas tran osc_short pp v(xchip.osci) from=$&short_osc_from to=$&short_osc_to
meas tran osc_long pp v(xchip.osci) from=$&long_osc_from to=$&long_osc_to

* VBG ten clocks after each rise, and VDDA as EN returns from 1 ms low
let at_vbg_first = 10.5n + 10u
let at_vbg_short = t_back_short + 0.5n + 10u
let at_vbg_long = t_back_long + 0.5n + 10u
let vbg_first = -1
let vbg_short = -1
let vbg_long = -1
let vdda_asleep = -1
meas tran vbg_first find v(xchip.vbg) at=$&at_vbg_first
meas tran vbg_short find v(xchip.vbg) at=$&at_vbg_short
meas tran vbg_long find v(xchip.vbg) at=$&at_vbg_long
meas tran vdda_asleep find v(xchip.vdda) at=$&t_back_long

if swing_first <= 0 or swing_short = -1 or swing_long = -1 or osc_first <= 0 or osc_short = -1 or osc_long = -1
  echo "reenable: a swing measure did not run"
  quit 1
end
if vbg_first = -1 or vbg_short = -1 or vbg_long = -1 or vdda_asleep = -1
  echo "reenable: a VBG or VDDA measure did not run"
  quit 1
end

let swing_first_mv = 500 * swing_first
let swing_short_mv = 500 * swing_short
let swing_long_mv = 500 * swing_long
let osc_first_mv = 500 * osc_first
let osc_short_mv = 500 * osc_short
let osc_long_mv = 500 * osc_long
let swing_error_short = abs(swing_short / swing_first - 1)
let swing_error_long = abs(swing_long / swing_first - 1)
let swing_error_pct = 100 * swing_error_short
if swing_error_long > swing_error_short
  let swing_error_pct = 100 * swing_error_long
end
let settle_error_pct = worst_short
if worst_long > worst_short
  let settle_error_pct = worst_long
end
let vbg_first_mv = 1000 * vbg_first
let vbg_short_mv = 1000 * vbg_short
let vbg_long_mv = 1000 * vbg_long

echo "settle_first_pct = $&worst_first"
echo "settle_short_pct = $&worst_short"
echo "settle_long_pct = $&worst_long"
echo "settle_error_pct = $&settle_error_pct"
echo "it_first_pct = $&it_first_pct"
echo "it_short_pct = $&it_short_pct"
echo "it_long_pct = $&it_long_pct"
echo "bridge_first_mv = $&swing_first_mv"
echo "bridge_short_mv = $&swing_short_mv"
echo "bridge_long_mv = $&swing_long_mv"
echo "osc_first_mv = $&osc_first_mv"
echo "osc_short_mv = $&osc_short_mv"
echo "osc_long_mv = $&osc_long_mv"
echo "swing_error_pct = $&swing_error_pct"
echo "vbg_first_mv = $&vbg_first_mv"
echo "vbg_short_mv = $&vbg_short_mv"
echo "vbg_long_mv = $&vbg_long_mv"
echo "vdda_asleep_v = $&vdda_asleep"
.endc
.end
