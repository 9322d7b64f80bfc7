sevmir psrr: output current change per volt of the macro's VDD, from a checked operating point

.include $ROOT/spice/sevmir.spice
.include $ROOT/benches/loads.spice
.include $ROOT/benches/wires.spice

* The macro's supply carries the signal. The clients keep their own supplies.
vdd vdd 0 dc {vdd} ac 1
vddl vddl 0 {vdd}
vcmn vcmn 0 {min(1.25, vdd - 0.3)}
vcasn low 0 0.2
vcasp high 0 {vdd - 0.2}
vpd pdin 0 0
rpd pdin pd 5k

xdut vdd 0 pd snk1 snk2 snkh src3 vcn vcp sevmir
xwires vdd 0 xdut.vbn xdut.vbp vcp vcn xdut.vcm pd xdut.pdb sevmir_wires

vp1 t1 snk1 0
vp2 t2 snk2 0
vph th snkh 0
vp3 src3 t3 0
xl1 t1 vddl vcmn sevmir_pairn w=20
xl2 t2 vddl vcmn sevmir_pairn w=40
xlh th vddl vcmn sevmir_pairn w=10
xl3 t3 0 sevmir_pairp w=100
xcn vcn vddl low sevmir_cascn
xcp vcp vddl high sevmir_cascp

ib 0 rep 100u
xrep rep sevmir_rreplica

.control
set num_threads=1
op
let icore = v(xdut.xcore.vr) / (10 * v(rep) / 100u)
let icore_ua = icore * 1e6
echo "op_core_ua = $&icore_ua"
let i1_op = i(vp1)
let i2_op = i(vp2)
let ih_op = i(vph)
let i3_op = i(vp3)
* An operating point on the zero state would read no rejection at all, so no figure is printed then.
if icore > 16u
  ac dec 10 1 100meg
  let snk1 = 100 * mag(i(vp1)) / op1.i1_op
  let snk2 = 100 * mag(i(vp2)) / op1.i2_op
  let snkh = 100 * mag(i(vph)) / op1.ih_op
  let src3 = 100 * mag(i(vp3)) / op1.i3_op

  * worst of the four outputs at each frequency
  let sinks = snk1 * (snk1 ge snk2) + snk2 * (snk2 gt snk1)
  let sinks = sinks * (sinks ge snkh) + snkh * (snkh gt sinks)
  let worst = sinks * (sinks ge src3) + src3 * (src3 gt sinks)
  meas ac psrr_dc_pct_per_v find worst at=1
  meas ac psrr_1mhz_pct_per_v find worst at=1meg
  meas ac psrr_10mhz_pct_per_v find worst at=10meg

  * each output at 1 MHz
  meas ac psrr_1mhz_1x find snk1 at=1meg
  meas ac psrr_1mhz_2x find snk2 at=1meg
  meas ac psrr_1mhz_half find snkh at=1meg
  meas ac psrr_1mhz_3x find src3 at=1meg
  write psrr.raw snk1 snk2 snkh src3
end
.endc

.end
