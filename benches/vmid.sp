Romvik VDD/2 buffer: loop gain, output impedance, ripple and start-up
.option num_threads=1

.include $ROOT/benches/fixture/supply.sp

* loads on vmid: Rd into the bridge input pad, the oscillator's loss resistors
.subckt vmid_loads VMID VSS
XRd VMID dut_in VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
cpad dut_in VSS 2p
Vosc_cm osc_cm VSS {vdd/2}
XRloss_i VMID osc_cm VSS sky130_fd_pr__res_high_po w=0.69 l=7.38
XRloss_q VMID osc_cm VSS sky130_fd_pr__res_high_po w=0.69 l=7.38
.ends vmid_loads

* gate loads on vmid_ref: bridge amplifier, Rref driver, oscillator
.subckt ref_loads REF VSS
XMamp drain_a REF VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMdrive drain_d REF VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMosc drain_o REF VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Rdrain_a drain_a VSS 1meg
Rdrain_d drain_d VSS 1meg
Rdrain_o drain_o VSS 1meg
.ends ref_loads

* bias sink with the other outputs returned to VDD
.subckt bias_for_vmid VDD VSS EN IB
Xbias VDD VSS EN spare_osc spare_drv spare_amp IB spare_peak romvik_bias
Rspare_osc VDD spare_osc 1k
Rspare_drv VDD spare_drv 1k
Rspare_amp VDD spare_amp 1k
Rspare_peak VDD spare_peak 1k
.ends bias_for_vmid

* loop gain, both loops broken at the output (Tian)
Xsupply_loop vdd_loop 0 romvik_supply vdc={vdd}
Xbias_loop vdd_loop 0 vdd_loop ib_loop bias_for_vmid
Xdivider_loop vdd_loop 0 vdd_loop 0 ref_loop romvik_vmid_divider
Xbuffer_loop vdd_loop 0 0 ib_loop ref_loop sense_loop out_loop romvik_vmid_buffer
Vprobe sense_loop out_loop dc 0 ac 0
Iprobe 0 sense_loop dc 0 ac 0
Xloads_loop out_loop 0 vmid_loads
Xref_loads_loop ref_loop 0 ref_loads

* output impedance
Xsupply_zout vdd_zout 0 romvik_supply vdc={vdd}
Xbias_zout vdd_zout 0 vdd_zout ib_zout bias_for_vmid
Xvmid_zout vdd_zout 0 vdd_zout ib_zout ref_zout vmid_zout romvik_vmid
Itest 0 vmid_zout dc 0 ac 0
Xloads_zout vmid_zout 0 vmid_loads
Xref_loads_zout ref_zout 0 ref_loads

* supply ripple to vmid_ref
Xsupply_ripple vdd_raw 0 romvik_supply vdc={vdd}
Vripple vdd_raw vdd_ripple dc 0 ac 0
Xbias_ripple vdd_ripple 0 vdd_ripple ib_ripple bias_for_vmid
Xvmid_ripple vdd_ripple 0 vdd_ripple ib_ripple ref_ripple vmid_ripple romvik_vmid
Xloads_ripple vmid_ripple 0 vmid_loads
Xref_loads_ripple ref_ripple 0 ref_loads

* start-up from EN
Xsupply_start vdd_start 0 romvik_supply vdc={vdd}
Ven en_source 0 pulse(0 {vdd} 1u 0.5n 0.5n 100u 200u)
Ren en_source en_start 200
Xbias_start vdd_start 0 en_start ib_start bias_for_vmid
Xvmid_start vdd_start 0 en_start ib_start ref_start vmid_start romvik_vmid
Xloads_start vmid_start 0 vmid_loads
Xref_loads_start ref_start 0 ref_loads

* the operating point must find the bias running where EN is tied high
.nodeset v(xbias_loop.xbias.vgn)=0.75 v(xbias_zout.xbias.vgn)=0.75 v(xbias_ripple.xbias.vgn)=0.75

.control
save v(sense_loop) i(vprobe) v(vmid_zout) v(ref_ripple) v(ref_start) v(vmid_start)

* pass 1: probe voltage, test current and ripple; pass 2: probe current
alter @vprobe[acmag]=1
alter @itest[acmag]=1
alter @vripple[acmag]=1
ac dec 40 1k 2g
alter @vprobe[acmag]=0
alter @itest[acmag]=0
alter @vripple[acmag]=0
alter @iprobe[acmag]=1
ac dec 40 1k 2g

let loop = -1/(1-1/(2*(ac1.i(vprobe)*ac2.v(sense_loop)-ac1.v(sense_loop)*ac2.i(vprobe))+ac1.v(sense_loop)+ac2.i(vprobe)))
let loop_mag = abs(loop)
let loop_phase = 180/pi*cph(loop)
let frequency = real(ac1.frequency)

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

setplot ac1
let zout_mag = mag(v(vmid_zout))
let ripple_mag = mag(v(ref_ripple))
meas ac zout find zout_mag at=10e6
meas ac ref_ripple find ripple_mag at=24e6
if length(zout) = 1
  let zout_10mhz_ohm = zout
  echo "zout_10mhz_ohm = $&zout_10mhz_ohm"
end
if length(ref_ripple) = 1
  if ref_ripple > 0
    let ripple_atten = 1 / ref_ripple
    echo "ripple_atten = $&ripple_atten"
  end
end

* start-up: EN rises at 1 us, settled level taken over the last 5 us
tran 5n 40u 0 20n
meas tran ref_10us find v(ref_start) at=11u
meas tran ref_final avg v(ref_start) from=35u to=40u
let offset_wave = v(vmid_start) - v(ref_start)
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
