Romvik model block: oscillator and Rref driver over every code, loaded by the bridge
.include $ROOT/benches/fixture/supply.sp
.include $ROOT/benches/fixture/codes.sp
.include $ROOT/spice/romvik_core.spice
.include $ROOT/benches/fixture/coil.sp
.option num_threads=1

Xsupply vdd 0 romvik_supply vdc={vdd}
ven en_src 0 {vdd}
ren en_src en 100
vosc osc_src 0 pwl(0 0 0.1u 0 0.1005u {vdd})
rosc osc_src osc_en 100
Xcodes sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15 sw16 sw17 sw18 sw19 sw20 sw21 sw22 0 romvik_codes vhigh={vdd} scan=1 tscan=1u tstart=1u

xbias vdd 0 en ib_osc ib_drv ib_amp ib_vmid ib_peak romvik_bias
xvmid vdd 0 en ib_vmid vmid_ref vmid romvik_vmid
* tail current for the limiters
xref vdd 0 en it vbg romvik_ref
xosc vdd 0 ib_osc it osc_en sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15 sw16 sw17 sw18 sw19 sw20 sw21 sw22 vmid vmid_ref osci oscq romvik_osc
xdrv vdd 0 ib_drv osci vmid vmid_ref drv romvik_drive
cwire_drv drv 0 50f

* The drawn core with the fake coil loads the driver, as on the chip. Held at a forced
* virtual ground instead, the oscillator ran 0.7% faster than in the channel.
xcore vdd 0 ib_amp ib_peak vmid vmid_ref drv dut_in dut_out 0 0 0 0 vpeak romvik_core
xcoil dut_in dut_out 0 romvik_coil rp=1.8k
cadc vpeak 0 2p
.nodeset v(vpeak)=0.27 v(xcore.xpeak.rep)=0.27 v(xcore.xtest.hi_mid)=0.69 v(xcore.xtest.lo_mid)=0.39
.nodeset v(xcore.xtest.hi_a)=0.5 v(xcore.xtest.hi_b)=0.5 v(xcore.xtest.lo_a)=0.46 v(xcore.xtest.lo_b)=0.46

.include $ROOT/benches/fixture/guess_osc.sp

.control
save v(osci) v(vmid) v(drv)
* A 1 ns print step for the crossings and the fundamental, with ngspice's own step up to 2 ns:
* model_match at tt read 1.567% against 1.593% with 1 ns, and 1.015% with 5 ns
tran 1n 25u 0 2n
linearize v(osci) v(vmid) v(drv)
wrdata osc_wave v(osci) v(vmid) v(drv)
.endc
.end
