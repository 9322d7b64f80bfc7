sevmir_trim psrr: output current change per volt of the macro's VDD, from a checked operating point

.include $ROOT/spice/sevmir_trim.spice
.include $ROOT/benches/loads.spice
.include $ROOT/benches/trimcode.spice

.param code=32

* The macro's supply carries the signal, and so does the trim code, because the trim register
* runs on the macro's VDD. The clients keep their own supply.
vdd vdd 0 dc {vdd} ac 1
vddl vddl 0 {vdd}
vcmn vcmn 0 {min(1.25, vdd - 0.3)}
vcasn low 0 0.2
vcasp high 0 {vdd - 0.2}
vpd pdin 0 0
rpd pdin pd 5k
xcode vdd t0 t1 t2 t3 t4 t5 sevmir_trimcode code={code}

xdut vdd 0 pd snk1 snk2 snkh src3 vcn vcp t0 t1 t2 t3 t4 t5 sevmir_trim

* The loads' tails are t1x to t3x, because t0 to t5 carry the code. The PMOS pair is sized
* for code 0, where ISRC3X carries up to 145 uA, so that its tail stays inside the source's
* compliance range at ss_cold.
vp1 t1x snk1 0
vp2 t2x snk2 0
vph thx snkh 0
vp3 src3 t3x 0
xl1 t1x vddl vcmn sevmir_pairn w=20
xl2 t2x vddl vcmn sevmir_pairn w=40
xlh thx vddl vcmn sevmir_pairn w=10
xl3 t3x 0 sevmir_pairp w=150
xcn vcn vddl low sevmir_cascn
xcp vcp vddl high sevmir_cascp

.control
set num_threads=1
op
let i1_op = i(vp1)
let i2_op = i(vp2)
let ih_op = i(vph)
let i3_op = i(vp3)
let i1_ua = i1_op * 1e6
echo "op_1x_ua = $&i1_ua"

* The operating point counts only with ISNK1X above 16 uA and every output inside its
* compliance range: sinks from 0.45 V to VDD, the source from 0 to VDD - 0.45 V.
let sinks_low = v(snk1) * (v(snk1) le v(snk2)) + v(snk2) * (v(snk2) lt v(snk1))
let sinks_low = sinks_low * (sinks_low le v(snkh)) + v(snkh) * (v(snkh) lt sinks_low)
let sinks_high = v(snk1) * (v(snk1) ge v(snk2)) + v(snk2) * (v(snk2) gt v(snk1))
let sinks_high = sinks_high * (sinks_high ge v(snkh)) + v(snkh) * (v(snkh) gt sinks_high)
let good = (i1_op gt 16u) & (sinks_low ge 0.45) & (sinks_high le v(vdd)) & (v(src3) ge 0) & (v(src3) le v(vdd) - 0.45)
echo "op_sink_low_v = $&sinks_low"
let src_v = v(src3)
echo "op_source_v = $&src_v"
echo "op_good = $&good"
if good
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

  meas ac psrr_dc_1x find snk1 at=1
  meas ac psrr_dc_3x find src3 at=1
  meas ac psrr_1mhz_1x find snk1 at=1meg
  meas ac psrr_1mhz_3x find src3 at=1meg
  write psrr.raw snk1 snk2 snkh src3
end
.endc

.end
