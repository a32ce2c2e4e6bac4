Romvik standby: supply current with EN and every control pin low, then the wake-up at EN's rise
.include $ROOT/spice/romvik_core.spice
.include $ROOT/spice/romvik.spice
.include $ROOT/benches/fixture/coil.sp
.include $ROOT/benches/fixture/supply.sp
.option num_threads=1

Xsupply vdd_pin 0 romvik_supply vdc={vdd}
vmeter vdd_pin vdd 0

* every control pin held low behind 100 Ohm
vlow low_src 0 0
ven en_src 0 pwl(0 0 20u 0 20.0003u {vdd})
ren en_src en 100
rtest low_src test 100
rtsel low_src tsel 100
rosc low_src osc_en 100
rhold low_src hold_rst 100
rfreeze low_src freeze 100
rsw0 low_src sw0 100
rsw1 low_src sw1 100
rsw2 low_src sw2 100
rsw3 low_src sw3 100
rsw4 low_src sw4 100
rsw5 low_src sw5 100
rsw6 low_src sw6 100
rsw7 low_src sw7 100
rsw8 low_src sw8 100
rsw9 low_src sw9 100
rsw10 low_src sw10 100
rsw11 low_src sw11 100
rsw12 low_src sw12 100
rsw13 low_src sw13 100
rsw14 low_src sw14 100
rsw15 low_src sw15 100
rsw16 low_src sw16 100
rsw17 low_src sw17 100
rsw18 low_src sw18 100
rsw19 low_src sw19 100
rsw20 low_src sw20 100
rsw21 low_src sw21 100
rsw22 low_src sw22 100

Xchip vdd 0 en test tsel osc_en hold_rst freeze sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15 sw16 sw17 sw18 sw19 sw20 sw21 sw22 dut_in dut_out vpeak 0 0 0 0 0 0 0 0 0 0 0 0 comp romvik
Xcoil dut_in dut_out 0 romvik_coil rp=2k
cadc vpeak 0 2p

.include $ROOT/benches/fixture/guess_chip.sp

.control
save i(vmeter) v(xchip.vdda)

* The operating point is only a start: a failed one falls back to a transient,
* so the standby current is read from the last 5 us before EN rises at 20 us.
tran 5n 24u
let idd = -1
let peak = -1
let vdda_final = -1
let t_low = -1
let t_high = -1
meas tran idd avg i(vmeter) from=15u to=20u
meas tran peak max i(vmeter) from=20u to=24u
meas tran vdda_final avg v(xchip.vdda) from=23u to=24u
let v_low = 0.1 * vdda_final
let v_high = 0.9 * vdda_final
meas tran t_low when v(xchip.vdda)=v_low rise=1 from=20u
meas tran t_high when v(xchip.vdda)=v_high rise=1 from=20u
if idd < -0.5 or peak < -0.5 or vdda_final < 0 or t_low < 0 or t_high < 0
  echo "standby: a measure did not run"
  quit 1
end
let idd_ua = idd * 1e6
let peak_ma = 1000 * peak
let rise_ns = 1e9 * (t_high - t_low)
let delay_ns = 1e9 * (t_high - 20u)
echo "standby_ua = $&idd_ua"
echo "enable_peak_ma = $&peak_ma"
echo "vdda_rise_ns = $&rise_ns"
echo "vdda_ready_ns = $&delay_ns"
.endc
.end
