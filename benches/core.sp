sevmir core: core current of the drawn start-up and core after a VDD ramp

* The bias generator and the bank stay schematic, so the deck brings them.
.include $ROOT/spice/sevmir.spice
.include $ROOT/spice/sevmir_biasgen.spice
.include $ROOT/spice/sevmir_bank.spice
.include $ROOT/benches/loads.spice

* supplies, macro and clients
vdd vdd 0 pwl(0 0 10u {vdd})
vddl vddl 0 pwl(0 0 10u {vdd})
vcmn vcmn 0 pwl(0 0 10u {min(1.25, vdd - 0.3)})
vcasn low 0 0.2
vcasp high 0 pwl(0 0 10u {vdd - 0.2})
vpd pdin 0 0
rpd pdin pd 5k

xdut vdd 0 pd snk1 snk2 snkh src3 vcn vcp sevmir
xl1 snk1 vddl vcmn sevmir_pairn w=20
xl2 snk2 vddl vcmn sevmir_pairn w=40
xlh snkh vddl vcmn sevmir_pairn w=10
xl3 src3 0 sevmir_pairp w=100
xcn vcn vddl low sevmir_cascn
xcp vcp vddl high sevmir_cascp

* core resistor replica
ib 0 rep 100u
xrep rep sevmir_rreplica

.options method=gear
* The core has settled long before 40 us, so steps of up to 0.2 us serve.
.tran 0.2u 40u 0 0.2u

.control
set num_threads=1
save v(xdut.xcore.vr) v(rep)
run
meas tran vr_end find v(xdut.xcore.vr) at=39.9u
meas tran rep_end find v(rep) at=39.9u
let i_core_ua = 1e6 * vr_end / (10 * rep_end / 100u)
echo "i_core_ua = $&i_core_ua"
.endc

.end
