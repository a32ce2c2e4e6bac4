Romvik model block: oscillator and Rref driver over every code
.include $ROOT/benches/fixture/supply.sp
.include $ROOT/benches/fixture/codes.sp
.option num_threads=1

Xsupply vdd 0 romvik_supply vdc={vdd}
ven en_src 0 {vdd}
ren en_src en 100
vosc osc_src 0 pwl(0 0 0.1u 0 0.1005u {vdd})
rosc osc_src osc_en 100
Xcodes sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15 sw16 sw17 sw18 sw19 sw20 sw21 sw22 0 romvik_codes vhigh={vdd} scan=1 tscan=1u tstart=1u

xbias vdd 0 en ib_osc ib_drv ib_amp ib_vmid ib_peak romvik_bias
xvmid vdd 0 en ib_vmid vmid_ref vmid romvik_vmid
* the other bias legs, loaded as on the chip
xamp_load vdd 0 ib_amp vmid_ref out_load out_load romvik_amp
vpeak_load peak_in 0 {vdd/2}
xpeak_load vdd 0 ib_peak 0 0 peak_in vmid peak_out romvik_peak

xosc vdd 0 ib_osc osc_en sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15 sw16 sw17 sw18 sw19 sw20 sw21 sw22 vmid vmid_ref osci oscq romvik_osc
xdrv vdd 0 ib_drv osci vmid vmid_ref drv romvik_drive
cwire_drv drv 0 50f

* Rref into the bridge's virtual ground, held here at VDD/2
xres drv dut_in vmid 0 romvik_resistors
vground dut_in 0 {vdd/2}

.include $ROOT/benches/fixture/guess_osc.sp

.control
save v(osci) v(vmid) v(drv)
tran 1n 25u 0 1n
linearize v(osci) v(vmid) v(drv)
wrdata osc_wave v(osci) v(vmid) v(drv)
.endc
.end
