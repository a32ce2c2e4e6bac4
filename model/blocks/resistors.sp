Romvik model block: bridge resistors and test loads at their operating point
.include $ROOT/benches/fixture/supply.sp
.option num_threads=1

Xsupply vdd 0 romvik_supply vdc={vdd}

* Rref from DRV and Rd from VMID, each driven 100 mV off DUT_IN
vin dut_in 0 {vdd/2}
vdrv drv 0 {vdd/2 + 0.1}
vmid vmid 0 {vdd/2 + 0.1}
xres drv dut_in vmid 0 romvik_resistors

* test loads, each selected in turn, 100 mV across
vlevel level 0 {vdd}
vtest test 0 {vdd}
vtsel tsel 0 0
va a 0 {vdd/2}
vb b 0 {vdd/2 + 0.1}
xtest vdd 0 test tsel a b romvik_testload

.control
op
let rref = -0.1 / i(vdrv)
let rd = -0.1 / i(vmid)
let rlo = -0.1 / i(vb)
echo "resistors rref_ohm $&rref"
echo "resistors rd_ohm $&rd"
echo "resistors test_lo_ohm $&rlo"
let vhigh = v(level)
alter vtsel dc = vhigh
op
let rhi = -0.1 / i(vb)
echo "resistors test_hi_ohm $&rhi"
.endc
.end
