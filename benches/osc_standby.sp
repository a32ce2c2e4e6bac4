Oscillator standby current with EN low
.option num_threads=1

.include $ROOT/spice/romvik_core.spice
.include $ROOT/benches/fixture/coil.sp
.include $ROOT/benches/fixture/supply.sp

xsupply vdd 0 romvik_supply vdc={vdd}
vmeter_osc vdd vdd_osc 0
vlevel level 0 {vdd}

* controls behind 1 kOhm, every one low
ven chip_src 0 dc 0
ren chip_src en 1k
vosc en_src 0 dc 0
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

* oscillator and its load
* tail current for the limiters
xref vdd 0 en it vbg romvik_ref
xosc vdd_osc 0 ib_osc it osc_en sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15 sw16 sw17 sw18 sw19 sw20 sw21 sw22 vmid vmid_ref outi outq romvik_osc
xdrv vdd 0 ib_drv outi vmid vmid_ref drv romvik_drive
cwire_drv drv 0 50f
cwire_vmid_ref vmid_ref 0 30f

xcore vdd 0 ib_amp ib_peak vmid vmid_ref drv dut_in dut_out hold_rst freeze test tsel vpeak romvik_core
xcoil dut_in dut_out 0 romvik_coil rp=2k
cadc vpeak 0 2p

.save i(vmeter_osc)
.control
* leakage is taken from a transient, since a failed operating point would
* fall back to one silently
tran 10n 5u 0 10n
let iosc = -1
meas tran iosc avg i(vmeter_osc) from=4u to=5u
if iosc > -1
  let iosc = iosc * 1e6
  echo "idd_osc_standby_ua = $&iosc"
end
.endc
.end
