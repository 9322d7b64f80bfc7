sevmir line: core current at 1.62 V and 1.98 V

.include $ROOT/spice/sevmir.spice
.include $ROOT/benches/loads.spice
.include $ROOT/benches/wires.spice

* power-up to the corner's supply, then 1.62 V and 1.98 V
vdd vdd 0 pwl(0 0 10u {vdd} 30u {vdd} 31u 1.62 60u 1.62 61u 1.98 90u 1.98)
vddl vddl 0 pwl(0 0 10u {vdd})
vcmn vcmn 0 pwl(0 0 10u {min(1.25, vdd - 0.3)})
vcasn low 0 0.2
vcasp high 0 pwl(0 0 10u {vdd - 0.2})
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

* Gear integration, because the trapezoidal rule rings on the supply and probe currents.
.options method=gear

* Each level is read 29 us after its step, so steps of up to 0.5 us serve.
.tran 0.1u 90u 0 0.5u

.control
set num_threads=1
save v(xdut.xcore.vr) v(rep)
run
meas tran vr_low find v(xdut.xcore.vr) at=59u
meas tran vr_high find v(xdut.xcore.vr) at=89u
meas tran rep_end find v(rep) at=89u
let i_low = vr_low / (10 * rep_end / 100u)
let di_pct = 100 * abs(vr_high - vr_low) / vr_low
echo "di_pct = $&di_pct"
let i_low_ua = i_low * 1e6
echo "i_core_low_ua = $&i_low_ua"
.endc

.end
