sevmir_trim rout: ISNK1X output resistance, its client tail stepped from 0.5 to 0.7 V, code {code}

.include $ROOT/spice/sevmir_trim.spice
.include $ROOT/benches/loads.spice
.include $ROOT/benches/trimcode.spice

.param code=32

.options reltol=1e-6 abstol=1e-15

* supplies, trim code, macro and clients
vdd vdd 0 pwl(0 0 10u {vdd})
vddl vddl 0 pwl(0 0 10u {vdd})
vcmn vcmn 0 pwl(0 0 10u {min(1.25, vdd - 0.3)})
vcasn low 0 0.2
vcasp high 0 pwl(0 0 10u {vdd - 0.2})
vpd pdin 0 0
rpd pdin pd 5k
xcode vdd t0 t1 t2 t3 t4 t5 sevmir_trimcode code={code}

xdut vdd 0 pd snk1 snk2 snkh src3 vcn vcp t0 t1 t2 t3 t4 t5 sevmir_trim

* The pair's common mode follows a replica of one pair device at 20 uA with its source
* held at 0.6 V, so that the tail sits near 0.5 V and then 0.7 V at every corner.
ireplica vddl gref 20u
xreplica gref gref sref 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=20.58 ps=20.58
vsref sref 0 0.6
vstep step 0 pwl(0 -0.1 60u -0.1 61u 0.1)
bcm cm1 0 v = v(gref) + v(step)
vp1 t1x snk1 0
xl1 t1x vddl cm1 sevmir_pairn w=20

* the other outputs on their clients
vp2 t2x snk2 0
vph thx snkh 0
vp3 src3 t3x 0
xl2 t2x vddl vcmn sevmir_pairn w=40
xlh thx vddl vcmn sevmir_pairn w=10
xl3 t3x 0 sevmir_pairp w=100
xcn vcn vddl low sevmir_cascn
xcp vcp vddl high sevmir_cascp

* Gear integration, because the trapezoidal rule rings on the supply and probe currents.
.options method=gear

* The step waits until 60 us, because at ss and -40 C ISNK1X still creeps by a few tenths of
* a nA at 40 us, which is a percent of the step's change.
.tran 0.1u 90u 0 0.5u

.control
set num_threads=1
save v(snk1) i(vp1)
run
meas tran v_low find v(snk1) at=59u
meas tran v_high find v(snk1) at=89u
meas tran i_low find i(vp1) at=59u
meas tran i_high find i(vp1) at=89u
let r_mohm = (v_high - v_low) / (i_high - i_low) / 1e6
echo "r_mohm = $&r_mohm"
.endc

.end
