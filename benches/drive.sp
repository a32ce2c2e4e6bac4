Rref driver: loop gain by Tian's method and closed-loop gain at 10 MHz
.option num_threads=1

xsupply vdd 0 romvik_supply vdc={vdd}
.include $ROOT/benches/fixture/supply.sp

* references: vmid buffer output with its decoupling, filtered divider
vvmid vmid_src 0 {vdd/2}
rvmid vmid_src vmid 50
cvmid vmid 0 50p
vvref vref_src 0 {vdd/2}
rvref vref_src vmid_ref 50k
cvref vmid_ref 0 20p

* oscillator node seen by the driver input
vin in_src 0 {vdd/2} ac 0
xrsrc in_src in 0 sky130_fd_pr__res_high_po w=1.41 l=33.5
csrc in 0 1.6p

* Open loop: the amplifier output x and the feedback network y are joined
* by the injection source; the load sits on the amplifier side.
iba ib_a 0 10u
xamp vdd 0 ib_a sum_a vmid_ref x romvik_drive_amp
vinj y x dc 0 ac 1
iinj 0 x dc 0 ac 0
xnet in sum_a y 0 romvik_drive_net
xrref_a x dut_a 0 sky130_fd_pr__res_high_po w=1.41 l=3.135
cdut_a dut_a 0 2p
xrd_a dut_a vmid 0 sky130_fd_pr__res_high_po w=1.41 l=0.96

* Closed loop, the whole cell, for the gain at 10 MHz
ibc ib_c 0 10u
vinc inc_src 0 {vdd/2} ac 1
xrsrcc inc_src inc 0 sky130_fd_pr__res_high_po w=1.41 l=33.5
csrcc inc 0 1.6p
xdrv vdd 0 ib_c inc vmid vmid_ref outc romvik_drive
xrref_c outc dut_c 0 sky130_fd_pr__res_high_po w=1.41 l=3.135
cdut_c dut_c 0 2p
xrd_c dut_c vmid 0 sky130_fd_pr__res_high_po w=1.41 l=0.96

.save v(y) i(vinj) v(inc) v(outc) v(x) v(sum_a)
.control
ac dec 40 10k 10g
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 10k 10g

* Tian: T = (1 - vy1 - ixy2) / (vy1 + ixy2), ixy = current from x to y
let vy1 = ac1.v(y)
let ixy2 = -ac2.i(vinj)
let tloop = (1 - vy1 - ixy2) / (vy1 + ixy2)
let tmag = mag(tloop)
let tph = 180 / pi * cph(tloop)
let freq = real(ac1.frequency)
let n = length(tmag)
let pmworst = 1000
let fcross = 0
let crossings = 0
let k = 0
while k < n - 1
  if (tmag[k] - 1) * (tmag[k+1] - 1) <= 0
    let w = (1 - tmag[k]) / (tmag[k+1] - tmag[k])
    let ph = tph[k] + w * (tph[k+1] - tph[k])
    let pm = 180 + ph
    let crossings = crossings + 1
    if pm < pmworst
      let pmworst = pm
      let fcross = freq[k] + w * (freq[k+1] - freq[k])
    end
  end
  let k = k + 1
end
if crossings > 0
  echo "pm_deg = $&pmworst"
  let ugf = fcross / 1e6
  echo "ugf_mhz = $&ugf"
end

* closed-loop gain at 10 MHz, ideal -1
let hclmag = mag(ac1.v(outc) / ac1.v(inc))
let hclph = 180 / pi * cph(ac1.v(outc) / ac1.v(inc))
meas ac gmag find hclmag at=10e6
meas ac gph find hclph at=10e6
if length(gmag) > 0
  let gerr = (gmag - 1) * 100
  echo "gain_error_pct = $&gerr"
end
if length(gph) > 0
  let pherr = gph + 180
  echo "phase_error_deg = $&pherr"
end
.endc
.end
