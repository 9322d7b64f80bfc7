sevmir_trim function: power-up in 10 us at one trim code, every output on its load

.include $ROOT/spice/sevmir_trim.spice
.include $ROOT/benches/loads.spice
.include $ROOT/benches/trimcode.spice

.param code=32

* supplies, macro and clients
vdd vdd 0 pwl(0 0 10u {vdd})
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

* core resistor replica
ib 0 rep 100u
xrep rep sevmir_rreplica

.options method=gear

* read at 60 us, as the macro's function bench
.tran 0.2u 60u 0 0.2u

.control
set num_threads=1
save v(xdut.xcore.vr) v(rep) i(vdd) i(vp1) i(vp2) i(vph) i(vp3) v(vcn) v(vcp) v(xdut.vbn) v(xdut.vbpt) v(xdut.vcm)
run
write function.raw v(xdut.xcore.vr) v(rep) i(vdd) i(vp1) i(vp2) i(vph) i(vp3) v(vcn) v(vcp) v(xdut.vbn) v(xdut.vbpt) v(xdut.vcm)
.endc

.end
