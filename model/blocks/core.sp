Romvik model block: drawn core with the fake coil, driven at DRV by the oscillator's fundamental
.include $ROOT/spice/romvik_core.spice
.include $ROOT/benches/fixture/coil.sp
.include $ROOT/benches/fixture/supply.sp
.option num_threads=1
.param rp_load=1.8k amp=0.27 freq=10meg drv_dc=0.87

Xsupply vdd 0 romvik_supply vdc={vdd}
ven en_src 0 {vdd}
ren en_src en 100
vhold hold_src 0 pwl(0 0 0.1u 0 0.1005u {vdd} 1u {vdd} 1.0005u 0)
rhold hold_src hold_rst 100
xbias vdd 0 en ib_osc ib_drv ib_amp ib_vmid ib_peak romvik_bias
xvmid vdd 0 en ib_vmid vmid_ref vmid romvik_vmid

* the Rref driver's output impedance is a few ohms at 10 MHz
vdrv drv_src 0 dc {drv_dc} sin({drv_dc} {amp} {freq} 1u)
rdrv drv_src drv 5
xcore vdd 0 ib_amp ib_peak vmid vmid_ref drv dut_in dut_out hold_rst 0 0 0 vpeak romvik_core
xcoil dut_in dut_out 0 romvik_coil rp={rp_load}
cadc vpeak 0 2p

.nodeset v(vpeak)=0.27 v(xcore.xpeak.rep)=0.27 v(xcore.xtest.hi_mid)=0.69 v(xcore.xtest.lo_mid)=0.39
.nodeset v(xcore.xtest.hi_a)=0.5 v(xcore.xtest.hi_b)=0.5 v(xcore.xtest.lo_a)=0.46 v(xcore.xtest.lo_b)=0.46

.control
save v(dut_out)
tran 1n 3u
let omax = -9
let omin = 9
meas tran omax max v(dut_out) from=2.5u to=3u
meas tran omin min v(dut_out) from=2.5u to=3u
let swing = (omax - omin) / 2
echo "core $&swing"
.endc
.end
