Romvik test loads: resistance of each selection
.option num_threads=1

.include $ROOT/benches/fixture/supply.sp

Xsupply vdd 0 romvik_supply vdc={vdd}

* selections held through 1 kOhm, as from a logic buffer
Vhigh logic_high 0 {vdd}
Rtest_lo logic_high test_lo 1k
Rtest_hi logic_high test_hi 1k
Rtsel_hi logic_high tsel_hi 1k
Rlow_lo 0 tsel_lo 1k
Rlow_off 0 test_off 1k

* A held at 0.9 V like the bridge input, B swept across the output swing
Va node_a 0 0.9
Vb node_b 0 0.9
Va_lo node_a a_lo 0
Va_hi node_a a_hi 0
Va_off node_a a_off 0

Xlo vdd 0 test_lo tsel_lo a_lo node_b romvik_testload
Xhi vdd 0 test_hi tsel_hi a_hi node_b romvik_testload
Xoff vdd 0 test_off tsel_hi a_off node_b romvik_testload

.control
dc vb 0.4 1.4 0.05

* chord over +-0.5 V around 0.9 V
meas dc ilo_top find i(va_lo) at=1.4
meas dc ilo_bottom find i(va_lo) at=0.4
meas dc ihi_top find i(va_hi) at=1.4
meas dc ihi_bottom find i(va_hi) at=0.4
meas dc ioff_top find i(va_off) at=1.4
if length(ilo_top) = 1 and length(ilo_bottom) = 1 and length(ihi_top) = 1 and length(ihi_bottom) = 1
  let r2k_ohm = 1 / abs(ilo_top - ilo_bottom)
  let r1k6_ohm = 1 / abs(ihi_top - ihi_bottom)
  let ratio = r2k_ohm / r1k6_ohm
  echo "r2k_ohm = $&r2k_ohm"
  echo "r1k6_ohm = $&r1k6_ohm"
  echo "ratio = $&ratio"
end
if length(ioff_top) = 1
  let off_leak_na = abs(ioff_top) * 1e9
  echo "off_leak_na = $&off_leak_na"
end
.endc
.end
