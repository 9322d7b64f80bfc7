sevmir edges: ISNK1X held at 0.45 V and ISRC3X at VDD - 0.45 V, the compliance edges that VCN and VCP set

* The deck brings every cell's schematic. signoff replaces those of the cells that its
* configuration lists with their extraction.
.include $ROOT/spice/sevmir.spice
.include $ROOT/spice/sevmir_startup.spice
.include $ROOT/spice/sevmir_core.spice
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

* the two outputs at their edges
vs1 snk1 0 0.45
vs3 vdd src3 0.45

* the others on their clients
vp2 t2 snk2 0
vph th snkh 0
xl2 t2 vddl vcmn sevmir_pairn w=40
xlh th vddl vcmn sevmir_pairn w=10
xcn vcn vddl low sevmir_cascn
xcp vcp vddl high sevmir_cascp

* core resistor replica
ib 0 rep 100u
xrep rep sevmir_rreplica

.options method=gear
* The outputs are read at 60 us, once ISRC3X has settled through its gate filters. Steps are
* capped at 0.2 us, and the truncation-error control shortens them where the start-up fires.
.tran 0.2u 60u 0 0.2u

.control
set num_threads=1
save v(xdut.xcore.vr) v(rep) i(vs1) i(vs3)
run
write edges.raw v(xdut.xcore.vr) v(rep) i(vs1) i(vs3)
.endc

.end
