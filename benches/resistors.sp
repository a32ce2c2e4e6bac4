Romvik bridge resistors: Rref over Rd
.option num_threads=1

* DUT_IN 0.1 V above vmid and DRV 0.2 V above DUT_IN, inside the bridge swing
vdrv drv 0 dc {vdd/2 + 0.3}
vin dut_in 0 dc {vdd/2 + 0.1}
vmid vmid 0 dc {vdd/2}
xres drv dut_in vmid 0 romvik_resistors

.control
op
let rref = 0.2/abs(i(vdrv))
let rd = 0.1/abs(i(vmid))
let ratio = rref/rd
echo "rref_ohm = $&rref"
echo "rd_ohm = $&rd"
echo "ratio = $&ratio"
.endc
.end
