sevmir function: power-up in 10 us with every output on its load

.include $ROOT/spice/sevmir.spice
.include $ROOT/benches/loads.spice
.include $ROOT/benches/wires.spice

* supplies, macro and clients
vdd vdd 0 pwl(0 0 10u {vdd})
vddl vddl 0 pwl(0 0 10u {vdd})
vcmn vcmn 0 pwl(0 0 10u {min(1.25, vdd - 0.3)})
vcasn low 0 0.2
vcasp high 0 pwl(0 0 10u {vdd - 0.2})

* power-down held low through its driver's resistance
vpd pdin 0 0
rpd pdin pd 5k

xdut vdd 0 pd snk1 snk2 snkh src3 vcn vcp sevmir
xwires vdd 0 xdut.vbn xdut.vbp vcp vcn xdut.vcm pd xdut.pdb sevmir_wires

* output probes and client loads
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

* core resistor replica
ib 0 rep 100u
xrep rep sevmir_rreplica

* Gear integration, because the trapezoidal rule rings on the supply and probe currents.
.options method=gear

* The outputs are read at 60 us, once ISRC3X has settled through its gate filters. Steps are
* capped at 0.2 us, and the truncation-error control shortens them where the start-up fires.
.tran 0.2u 60u 0 0.2u

.control
set num_threads=1
save v(xdut.xcore.vr) v(rep) i(vdd) i(vp1) i(vp2) i(vph) i(vp3) v(vcn) v(vcp) v(xdut.vbn) v(xdut.vbp) v(xdut.vcm)
run
write function.raw v(xdut.xcore.vr) v(rep) i(vdd) i(vp1) i(vp2) i(vph) i(vp3) v(vcn) v(vcp) v(xdut.vbn) v(xdut.vbp) v(xdut.vcm)
.endc

.end
