sevmir_trim line: ISNK1X on its load at 1.62 V and 1.98 V, code {code}

.include $ROOT/spice/sevmir_trim.spice
.include $ROOT/benches/loads.spice
.include $ROOT/benches/trimcode.spice

.param code=32

* power-up to the corner's supply, then 1.62 V and 1.98 V
* The code follows the macro's VDD, as the trim register's outputs would.
vdd vdd 0 pwl(0 0 10u {vdd} 30u {vdd} 31u 1.62 60u 1.62 61u 1.98 90u 1.98)
vddl vddl 0 pwl(0 0 10u {vdd})
vcmn vcmn 0 pwl(0 0 10u {min(1.25, vdd - 0.3)})
vcasn low 0 0.2
vcasp high 0 pwl(0 0 10u {vdd - 0.2})
vpd pdin 0 0
rpd pdin pd 5k
xcode vdd t0 t1 t2 t3 t4 t5 sevmir_trimcode code={code}

xdut vdd 0 pd snk1 snk2 snkh src3 vcn vcp t0 t1 t2 t3 t4 t5 sevmir_trim

* output probes and client loads
vp1 t1x snk1 0
vp2 t2x snk2 0
vph thx snkh 0
vp3 src3 t3x 0
xl1 t1x vddl vcmn sevmir_pairn w=20
xl2 t2x vddl vcmn sevmir_pairn w=40
xlh thx vddl vcmn sevmir_pairn w=10
xl3 t3x 0 sevmir_pairp w=100
xcn vcn vddl low sevmir_cascn
xcp vcp vddl high sevmir_cascp

* Gear integration, because the trapezoidal rule rings on the supply and probe currents.
.options method=gear

* Each level is read 28 us after its step.
.tran 0.1u 90u 0 0.5u

.control
set num_threads=1
save i(vp1)
run
meas tran i_low find i(vp1) at=59u
meas tran i_high find i(vp1) at=89u
let di_pct = 100 * abs(i_high - i_low) / i_low
echo "di_pct = $&di_pct"
let i_low_ua = i_low * 1e6
let i_high_ua = i_high * 1e6
echo "i_1x_low_ua = $&i_low_ua"
echo "i_1x_high_ua = $&i_high_ua"
.endc

.end
