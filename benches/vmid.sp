Romvik VDD/2 buffer: loop gain, output impedance, ripple and start-up
.option num_threads=1

.include $ROOT/spice/romvik_core.spice
.include $ROOT/spice/romvik_vmid.spice
.include $ROOT/benches/fixture/coil.sp
.include $ROOT/benches/fixture/supply.sp
.include $ROOT/benches/fixture/codes.sp

* supply with the ripple injection
xsupply vdd_raw 0 romvik_supply vdc={vdd}
vripple vdd_raw vdd dc 0 ac 0

* logic pins behind 200 Ohm
* EN is high for the operating point of the AC runs and rises at 1 us in the
* start-up run
ven en_src 0 dc {vdd} pulse(0 {vdd} 1u 0.5n 0.5n 100u 200u)
ren en_src en 200
vosc osc_src 0 dc 0
rosc osc_src osc_en 200
vhold hold_src 0 dc 0
rhold hold_src hold_rst 200
vfreeze freeze_src 0 dc 0
rfreeze freeze_src freeze 200
vtest test_src 0 dc 0
rtest test_src test 200
vtsel tsel_src 0 dc 0
rtsel tsel_src tsel 200
* every capacitor code low
xcodes sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15 sw16 sw17 sw18 sw19 sw20 sw21 sw22 0 romvik_codes vhigh={vdd} kres=0 tstart=1

xbias vdd 0 en ib_osc ib_drv ib_amp ib_vmid ib_peak romvik_bias

* The VDD/2 block is built from its own inverter, divider and buffer, with both
* loops broken at the output for Tian's method. The probes are zero outside
* the AC runs that drive them.
xinvp en_b en vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinvn en_b en 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdivider vdd 0 en en_b vmid_ref romvik_vmid_divider
xbuffer vdd 0 en_b ib_vmid vmid_ref sense vmid romvik_vmid_buffer
vprobe sense vmid dc 0 ac 0
iprobe 0 sense dc 0 ac 0
itest 0 vmid dc 0 ac 0

* loads: oscillator (stopped), Rref driver and core
* tail current for the limiters
xref vdd 0 en it vbg romvik_ref
xosc vdd 0 ib_osc it osc_en sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15 sw16 sw17 sw18 sw19 sw20 sw21 sw22 vmid vmid_ref osci oscq romvik_osc
xdrive vdd 0 ib_drv osci vmid vmid_ref drv romvik_drive
cwire_drv drv 0 50f
cwire_vmid_ref vmid_ref 0 30f
xcore vdd 0 ib_amp ib_peak vmid vmid_ref drv dut_in dut_out hold_rst freeze test tsel vpeak romvik_core
xcoil dut_in dut_out 0 romvik_coil rp=2k
cadc vpeak 0 2p

* the operating point must find the bias running with EN high
.nodeset v(xbias.vgn)=0.75

.include $ROOT/benches/fixture/guess_osc.sp

.control
save v(sense) i(vprobe) v(vmid) v(vmid_ref)

* probe voltage, probe current, test current, ripple
alter @vprobe[acmag]=1
ac dec 40 1k 2g
set plot_v = $curplot
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 40 1k 2g
set plot_i = $curplot
alter @iprobe[acmag]=0
alter @itest[acmag]=1
ac dec 40 1k 2g
set plot_z = $curplot
alter @itest[acmag]=0
alter @vripple[acmag]=1
ac dec 40 1k 2g
set plot_r = $curplot

setplot $plot_i
let vs1 = {$plot_v}.v(sense)
let ip1 = {$plot_v}.i(vprobe)
let vs2 = v(sense)
let ip2 = i(vprobe)
let loop = -1/(1-1/(2*(ip1*vs2-vs1*ip2)+vs1+ip2))
let loop_mag = abs(loop)
let loop_phase = 180/pi*cph(loop)
let frequency = real(frequency)

* worst margin over every unity crossing
let points = length(loop_mag)
let k = 1
let crossings = 0
let pm_worst = 1000
let ugf = 0
while k < points
  let m0 = loop_mag[k-1]
  let m1 = loop_mag[k]
  if (m0 - 1) * (m1 - 1) <= 0 and m0 <> m1
    let fraction = (1 - m0) / (m1 - m0)
    let phase = loop_phase[k-1] + fraction * (loop_phase[k] - loop_phase[k-1])
    let wrapped = phase - 360 * floor((phase + 180) / 360)
    let margin = 180 - abs(wrapped)
    if margin < pm_worst
      let pm_worst = margin
    end
    let ugf = frequency[k-1] + fraction * (frequency[k] - frequency[k-1])
    let crossings = crossings + 1
  end
  let k = k + 1
end
let dc_gain = loop_mag[0]
if crossings > 0
  let pm_deg = pm_worst
  let ugf_mhz = ugf / 1e6
  echo "pm_deg = $&pm_deg"
  echo "ugf_mhz = $&ugf_mhz"
  echo "crossings = $&crossings"
  echo "loop_dc = $&dc_gain"
end

setplot $plot_z
let zout_mag = mag(v(vmid))
meas ac zout find zout_mag at=10e6
if length(zout) = 1
  let zout_10mhz_ohm = zout
  echo "zout_10mhz_ohm = $&zout_10mhz_ohm"
end

setplot $plot_r
let ripple_mag = mag(v(vmid_ref))
meas ac ref_ripple find ripple_mag at=24e6
if length(ref_ripple) = 1
  if ref_ripple > 0
    let ripple_atten = 1 / ref_ripple
    echo "ripple_atten = $&ripple_atten"
  end
end

* start-up: EN rises at 1 us, settled level taken over the last 5 us
tran 5n 40u 0 20n
meas tran ref_10us find v(vmid_ref) at=11u
meas tran ref_final avg v(vmid_ref) from=35u to=40u
let offset_wave = v(vmid) - v(vmid_ref)
meas tran offset avg offset_wave from=35u to=40u
if length(ref_10us) = 1 and length(ref_final) = 1
  let settle_mv = abs(ref_10us - ref_final) * 1e3
  echo "settle_mv = $&settle_mv"
end
if length(offset) = 1
  let offset_mv = offset * 1e3
  echo "offset_mv = $&offset_mv"
end
.endc
.end
