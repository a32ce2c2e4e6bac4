Romvik comparator: offset over common mode, decision time, hold-node kickback, supply current
.option num_threads=1
* Gear integration: with the trapezoidal rule the latch resolved inputs of
* 10 mV either way at random, and the trip point dithered
.option method=gear
.include $ROOT/benches/fixture/supply.sp

* common-mode levels, conversion grid, ramp and overdrive
.param l1=0.05 l2=0.4 l3=0.7 l4=0.9 l5=1.35
.param vfloor=0.045 lsb=2.65m span=4m od=1.3m
.param o1=0 o2=0 o3=0 o4=0 o5=0
.param level=0.7 en0=0

* drive selection: 1e15 leaves a source off its node
.param rramp=50k rdec=1e15 rkick=1e15 rnramp=1k rndec=1e15 rnkick=1e15

Xsupply vdd 0 romvik_supply vdc={vdd}
vmeter vdd vddc 0

* EN and CLK through the logic buffers
ven en_source 0 pwl(0 {en0} 2u {en0} 2.0003u {vdd})
ren en_source en_buffer 100
Xenbuf en_buffer en vdd 0 romvik_dbuf
vclk clk_source 0 pulse(0 {vdd} 0 0.3n 0.3n 0.4997u 1u)
rclk clk_source clk_buffer 100
Xclkbuf clk_buffer clk vdd 0 romvik_dbuf

Xcomp vddc 0 en clk inp inn out romvik_comp
* the set-reset latch starts in a state, not balanced between two
.nodeset v(xcomp.q)=0 v(xcomp.qb)={vdd}

* OUT into the next logic input and its wire
Xload out out_next vdd 0 romvik_dbuf
cout out 0 20f

* hold node: 1.5 pF in the holder and the sampler's 2 pF
chold inp 0 1.5p
cadc inp 0 2p

* offset ramps, one window of 42 clocks a level from 3 us
vramp ramp 0 pwl(0 {l1-span} 4u {l1-span} 44u {l1+span}
+ 45u {l1+span} 45.01u {l2-span} 46u {l2-span} 86u {l2+span}
+ 87u {l2+span} 87.01u {l3-span} 88u {l3-span} 128u {l3+span}
+ 129u {l3+span} 129.01u {l4-span} 130u {l4-span} 170u {l4+span}
+ 171u {l4+span} 171.01u {l5-span} 172u {l5-span} 212u {l5+span})
rramp ramp inp {rramp}

* overdrive either way about the trip point, changed 100 ns after each decision
vdec dec 0 pwl(0 {l1+o1+od} 2.6u {l1+o1+od} 2.61u {l1+o1-od} 3.6u {l1+o1-od} 3.61u {l1+o1+od} 4.6u {l1+o1+od}
+ 4.61u {l1+o1-od} 5.6u {l1+o1-od} 5.61u {l1+o1+od} 6.6u {l1+o1+od} 6.61u {l1+o1-od} 7.6u {l1+o1-od} 7.61u {l1+o1+od}
+ 9u {l1+o1+od} 9.01u {l2+o2+od} 10.6u {l2+o2+od} 10.61u {l2+o2-od} 11.6u {l2+o2-od} 11.61u {l2+o2+od}
+ 12.6u {l2+o2+od} 12.61u {l2+o2-od} 13.6u {l2+o2-od} 13.61u {l2+o2+od} 14.6u {l2+o2+od} 14.61u {l2+o2-od}
+ 15.6u {l2+o2-od} 15.61u {l2+o2+od} 17u {l2+o2+od} 17.01u {l3+o3+od} 18.6u {l3+o3+od} 18.61u {l3+o3-od}
+ 19.6u {l3+o3-od} 19.61u {l3+o3+od} 20.6u {l3+o3+od} 20.61u {l3+o3-od} 21.6u {l3+o3-od} 21.61u {l3+o3+od}
+ 22.6u {l3+o3+od} 22.61u {l3+o3-od} 23.6u {l3+o3-od} 23.61u {l3+o3+od} 25u {l3+o3+od} 25.01u {l4+o4+od}
+ 26.6u {l4+o4+od} 26.61u {l4+o4-od} 27.6u {l4+o4-od} 27.61u {l4+o4+od} 28.6u {l4+o4+od} 28.61u {l4+o4-od}
+ 29.6u {l4+o4-od} 29.61u {l4+o4+od} 30.6u {l4+o4+od} 30.61u {l4+o4-od} 31.6u {l4+o4-od} 31.61u {l4+o4+od}
+ 33u {l4+o4+od} 33.01u {l5+o5+od} 34.6u {l5+o5+od} 34.61u {l5+o5-od} 35.6u {l5+o5-od} 35.61u {l5+o5+od}
+ 36.6u {l5+o5+od} 36.61u {l5+o5-od} 37.6u {l5+o5-od} 37.61u {l5+o5+od} 38.6u {l5+o5+od} 38.61u {l5+o5-od}
+ 39.6u {l5+o5-od} 39.61u {l5+o5+od})
rdec dec inp {rdec}

* kickback: the hold node charged through a resistor that looks open over 14 us
vkick kick 0 {level}
rkick kick inp {rkick}

* array top plate, 1 kOhm into 17 pF
carray inn 0 17p
vnramp nramp 0 pwl(0 {l1} 45u {l1} 45.01u {l2} 87u {l2} 87.01u {l3} 129u {l3} 129.01u {l4} 171u {l4} 171.01u {l5})
rnramp nramp inn {rnramp}
vndec ndec 0 pwl(0 {l1} 9u {l1} 9.01u {l2} 17u {l2} 17.01u {l3} 25u {l3} 25.01u {l4} 33u {l4} 33.01u {l5})
rndec ndec inn {rndec}

* conversion of the held level: reset to the top of the range, then one trial
* a clock from 5 us, each bit from the code of the level
.param code={floor((level-vfloor)/lsb)}
.param top={vfloor+511*lsb}
.param t8={vfloor+256*lsb}
.param t7={vfloor+lsb*(floor(code/256)*256+128)}
.param t6={vfloor+lsb*(floor(code/128)*128+64)}
.param t5={vfloor+lsb*(floor(code/64)*64+32)}
.param t4={vfloor+lsb*(floor(code/32)*32+16)}
.param t3={vfloor+lsb*(floor(code/16)*16+8)}
.param t2={vfloor+lsb*(floor(code/8)*8+4)}
.param t1={vfloor+lsb*(floor(code/4)*4+2)}
.param t0={vfloor+lsb*(floor(code/2)*2+1)}
vnkick nkick 0 pwl(0 {top} 5u {top} 5.01u {t8} 6u {t8} 6.01u {t7} 7u {t7} 7.01u {t6} 8u {t6} 8.01u {t5}
+ 9u {t5} 9.01u {t4} 10u {t4} 10.01u {t3} 11u {t3} 11.01u {t2} 12u {t2} 12.01u {t1} 13u {t1} 13.01u {t0})
rnkick nkick inn {rnkick}

.csparam vdd_nominal={vdd}

.control
save v(inp) v(inn) v(out) v(clk) i(vmeter)
let half = vdd_nominal / 2

* offset: EN low to 2 us, then a ramp of 0.2 mV a clock about each level
tran 5n 213u
let standby = -9
meas tran standby avg i(vmeter) from=1u to=2u
let offsets = vector(5)
let idds = vector(5)
let failed = 0
let i = 0
while i < 5
  let w = 3u + 42u * i
  let t_start = w + 1.6u
  let t_end = w + 41.6u
  let before = -9
  let after = -9
  let flip = -1
  let idd_level = -9
  meas tran before find v(out) at=$&t_start
  meas tran after find v(out) at=$&t_end
  meas tran flip when v(out)=$&half rise=1 from=$&t_start to=$&t_end
  meas tran idd_level avg i(vmeter) from=$&t_start to=$&t_end
  if before < -8 or after < -8 or flip < 0 or idd_level < -8 or before > half or after < half
    echo "comp: no trip point in the ramp at level $&i"
    let failed = 1
  else
    let high_at = floor((flip - 0.5u) * 1e6 + 0.001) * 1u + 0.5u - 1n
    let low_at = high_at - 1u
    let inp_high = -9
    let inn_high = -9
    let inp_low = -9
    let inn_low = -9
    meas tran inp_high find v(inp) at=$&high_at
    meas tran inn_high find v(inn) at=$&high_at
    meas tran inp_low find v(inp) at=$&low_at
    meas tran inn_low find v(inn) at=$&low_at
    if inp_high < -8 or inn_high < -8 or inp_low < -8 or inn_low < -8
      let failed = 1
    end
    let offsets[i] = 0.5 * ((inp_high - inn_high) + (inp_low - inn_low))
    let idds[i] = idd_level
  end
  let i = i + 1
end
if failed > 0 or standby < -8
  echo "comp: an offset measure did not run"
  quit 1
end
let offset_mv = 1000 * vecmax(abs(offsets))
let offset_span_mv = 1000 * (vecmax(offsets) - vecmin(offsets))
let idd_ua = 1e6 * vecmax(idds)
let standby_ua = 1e6 * standby
let offset_005_mv = 1000 * offsets[0]
let offset_040_mv = 1000 * offsets[1]
let offset_070_mv = 1000 * offsets[2]
let offset_090_mv = 1000 * offsets[3]
let offset_135_mv = 1000 * offsets[4]
set offset_mv = "$&offset_mv"
set offset_span_mv = "$&offset_span_mv"
set idd_ua = "$&idd_ua"
set standby_ua = "$&standby_ua"
set offset_005_mv = "$&offset_005_mv"
set offset_040_mv = "$&offset_040_mv"
set offset_070_mv = "$&offset_070_mv"
set offset_090_mv = "$&offset_090_mv"
set offset_135_mv = "$&offset_135_mv"
let offset_1 = offsets[0]
let offset_2 = offsets[1]
let offset_3 = offsets[2]
let offset_4 = offsets[3]
let offset_5 = offsets[4]

* decisions: 1.3 mV either way about each trip point, alternating, EN high throughout
alterparam o1=$&offset_1
alterparam o2=$&offset_2
alterparam o3=$&offset_3
alterparam o4=$&offset_4
alterparam o5=$&offset_5
alterparam en0=$&vdd_nominal
alterparam rramp=1e15
alterparam rdec=20k
alterparam rnramp=1e15
alterparam rndec=1k
reset
tran 5n 41u
let slowest = 0
let wrong = 0
let i = 0
while i < 5
  let j = 0
  let up = 0
  while j < 6
    let edge_at = 1u + 8u * i + 2.5u + 1u * j
    let from_at = edge_at - 20n
    let check_at = edge_at + 200n
    let clk_fall = -1
    let out_cross = -1
    let settled = -9
    meas tran clk_fall when v(clk)=$&half fall=1 from=$&from_at
    meas tran out_cross when v(out)=$&half cross=1 from=$&from_at
    meas tran settled find v(out) at=$&check_at
    if clk_fall < 0 or out_cross < 0 or settled < -8
      let wrong = wrong + 1
    else
      let delay = out_cross - clk_fall
      if delay > slowest
        let slowest = delay
      end
      if delay < 0 or delay > 200n
        let wrong = wrong + 1
      end
      if up = 0 and settled > 0.1 * vdd_nominal
        let wrong = wrong + 1
      end
      if up = 1 and settled < 0.9 * vdd_nominal
        let wrong = wrong + 1
      end
    end
    let up = 1 - up
    let j = j + 1
  end
  let i = i + 1
end
if wrong > 0
  echo "comp: $&wrong decisions came out wrong, late or unmeasured"
  quit 1
end
let decision_ns = 1e9 * slowest
set decision_ns = "$&decision_ns"

* kickback: hold node frozen at 3 us, INN steps as a conversion of its level
* Each tran opens a new plot, so the moves are kept in shell variables. The
* late moves cover the last five trials, 16 LSB from INP or closer.
alterparam rdec=1e15
alterparam rndec=1e15
alterparam rkick=2e9
alterparam rnkick=1k
set moves = ( )
set late_moves = ( )
set peaks = ( )
foreach level_now 0.05 0.4 0.7 0.9 1.35
  alterparam level=$level_now
  reset
  tran 5n 13.6u
  let frozen = -9
  let highest = -9
  let lowest = -9
  meas tran frozen find v(inp) at=3u
  meas tran highest max v(inp) from=5u to=13.6u
  meas tran lowest min v(inp) from=5u to=13.6u
  if frozen < -8 or highest < -8 or lowest < -8
    echo "comp: a kickback measure did not run"
    quit 1
  end
  let worst = 0
  let worst_late = 0
  let j = 0
  while j < 9
    let decide_at = 5.5u + 1u * j - 1n
    let held = -9
    meas tran held find v(inp) at=$&decide_at
    if held < -8
      echo "comp: a kickback measure did not run"
      quit 1
    end
    if abs(held - frozen) > abs(worst)
      let worst = held - frozen
    end
    if j > 3 and abs(held - frozen) > abs(worst_late)
      let worst_late = held - frozen
    end
    let j = j + 1
  end
  let peak = highest - frozen
  if frozen - lowest > peak
    let peak = frozen - lowest
  end
  set moves = ( $moves $&worst )
  set late_moves = ( $late_moves $&worst_late )
  set peaks = ( $peaks $&peak )
end
let kicks = vector(5)
let spikes = vector(5)
let k = 0
foreach move $moves
  let kicks[k] = $move
  let k = k + 1
end
let lates = vector(5)
let k = 0
foreach move $late_moves
  let lates[k] = $move
  let k = k + 1
end
let k = 0
foreach peak $peaks
  let spikes[k] = $peak
  let k = k + 1
end
if k < 5
  echo "comp: a kickback run is missing"
  quit 1
end
let kick_mv = 1000 * vecmax(abs(kicks))
let kick_late_mv = 1000 * vecmax(abs(lates))
let kick_peak_mv = 1000 * vecmax(spikes)
let kick_005_mv = 1000 * kicks[0]
let kick_040_mv = 1000 * kicks[1]
let kick_070_mv = 1000 * kicks[2]
let kick_090_mv = 1000 * kicks[3]
let kick_135_mv = 1000 * kicks[4]

echo "offset_mv = $offset_mv"
echo "offset_span_mv = $offset_span_mv"
echo "offset_005_mv = $offset_005_mv"
echo "offset_040_mv = $offset_040_mv"
echo "offset_070_mv = $offset_070_mv"
echo "offset_090_mv = $offset_090_mv"
echo "offset_135_mv = $offset_135_mv"
echo "decision_ns = $decision_ns"
echo "kick_mv = $&kick_mv"
echo "kick_late_mv = $&kick_late_mv"
echo "kick_peak_mv = $&kick_peak_mv"
echo "kick_005_mv = $&kick_005_mv"
echo "kick_040_mv = $&kick_040_mv"
echo "kick_070_mv = $&kick_070_mv"
echo "kick_090_mv = $&kick_090_mv"
echo "kick_135_mv = $&kick_135_mv"
echo "idd_ua = $idd_ua"
echo "standby_ua = $standby_ua"
.endc
.end
