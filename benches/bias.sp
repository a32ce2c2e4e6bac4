Romvik bias start-up from the zero-current state
.option num_threads=1

.include $ROOT/benches/fixture/supply.sp

* supply and enable
Xsupply vdd 0 romvik_supply vdc={vdd}
Ven en_source 0 pulse(0 {vdd} 1u 0.5n 0.5n 100u 200u)
Ren en_source en 200

Xdut vdd 0 en ib_osc ib_drv ib_amp ib_vmid ib_peak romvik_bias

* receiving diodes, ammeter on the amplifier's sink
Vsense load_amp ib_amp 0
XMamp load_amp load_amp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMosc ib_osc ib_osc vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdrv ib_drv ib_drv vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMvmid ib_vmid ib_vmid vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpeak ib_peak ib_peak vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* zero-current state
.ic v(xdut.vgn)=0 v(xdut.vgp)={vdd} v(xdut.src)=0 v(xdut.kick)=0 v(vdd)={vdd} v(xsupply.wire)={vdd}

.control
save i(vsense)
tran 2n 40u uic

* The fixture's 1 nH rings against the small die capacitance and puts a
* fast ripple on the ammeter, so both readings are short means.
* reference 2 us after the enable edge, final over the last 10 us
meas tran iearly avg i(vsense) from=2.95u to=3.05u
meas tran ifinal avg i(vsense) from=30u to=40u
if length(iearly) = 1 and length(ifinal) = 1
  if abs(ifinal) > 1e-9
    let iref_ua = abs(ifinal) * 1e6
    let settle_error_pct = abs(iearly - ifinal) / abs(ifinal) * 100
    echo "iref_ua = $&iref_ua"
    echo "settle_error_pct = $&settle_error_pct"
  end
end
.endc
.end
