sevmir ratio: each output swept over its compliance range, the others on their loads

.include $ROOT/spice/sevmir.spice
.include $ROOT/benches/loads.spice
.include $ROOT/benches/wires.spice

* supplies, macro and clients
vdd vdd 0 pwl(0 0 10u {vdd})
vddl vddl 0 pwl(0 0 10u {vdd})
vcmn vcmn 0 pwl(0 0 10u {min(1.25, vdd - 0.3)})
vcasn low 0 0.2
vcasp high 0 pwl(0 0 10u {vdd - 0.2})
vpd pdin 0 0
rpd pdin pd 5k

* sweep sources, each through 100 Ohm
* The sweeps start at 50 us, once ISRC3X has settled through its gate filters.
vsweepn sn 0 pwl(0 0 10u 0.4 50u 0.4 150u {vdd + 0.02})
vsweepp sp 0 pwl(0 0 10u -0.03 50u -0.03 150u {vdd - 0.4})

* one macro for each swept output, the others on their client pairs
xdut1 vdd 0 pd a1 a2 ah a3 acn acp sevmir
xwires1 vdd 0 xdut1.vbn xdut1.vbp acp acn xdut1.vcm pd xdut1.pdb sevmir_wires
rs1 sn s1 100
vp1 s1 a1 0
xla2 a2 vddl vcmn sevmir_pairn w=40
xlah ah vddl vcmn sevmir_pairn w=10
xla3 a3 0 sevmir_pairp w=100
xcna acn vddl low sevmir_cascn
xcpa acp vddl high sevmir_cascp

xdut2 vdd 0 pd b1 b2 bh b3 bcn bcp sevmir
xwires2 vdd 0 xdut2.vbn xdut2.vbp bcp bcn xdut2.vcm pd xdut2.pdb sevmir_wires
rs2 sn s2 100
vp2 s2 b2 0
xlb1 b1 vddl vcmn sevmir_pairn w=20
xlbh bh vddl vcmn sevmir_pairn w=10
xlb3 b3 0 sevmir_pairp w=100
xcnb bcn vddl low sevmir_cascn
xcpb bcp vddl high sevmir_cascp

xdut3 vdd 0 pd c1 c2 ch c3 ccn ccp sevmir
xwires3 vdd 0 xdut3.vbn xdut3.vbp ccp ccn xdut3.vcm pd xdut3.pdb sevmir_wires
rsh sn sh 100
vph sh ch 0
xlc1 c1 vddl vcmn sevmir_pairn w=20
xlc2 c2 vddl vcmn sevmir_pairn w=40
xlc3 c3 0 sevmir_pairp w=100
xcnc ccn vddl low sevmir_cascn
xcpc ccp vddl high sevmir_cascp

xdut4 vdd 0 pd d1 d2 dh d3 dcn dcp sevmir
xwires4 vdd 0 xdut4.vbn xdut4.vbp dcp dcn xdut4.vcm pd xdut4.pdb sevmir_wires
vp3 d3 s3 0
rs3 s3 sp 100
xld1 d1 vddl vcmn sevmir_pairn w=20
xld2 d2 vddl vcmn sevmir_pairn w=40
xldh dh vddl vcmn sevmir_pairn w=10
xcnd dcn vddl low sevmir_cascn
xcpd dcp vddl high sevmir_cascp

* core resistor replica
ib 0 rep 100u
xrep rep sevmir_rreplica

* Gear integration, because the trapezoidal rule rings on the supply and probe currents.
.options method=gear

.tran 0.1u 150u 0 0.2u

.control
set num_threads=1
save v(vdd) v(rep) v(a1) v(b2) v(ch) v(d3) i(vp1) i(vp2) i(vph) i(vp3) v(xdut1.xcore.vr) v(xdut2.xcore.vr) v(xdut3.xcore.vr) v(xdut4.xcore.vr)
run
write ratio.raw v(vdd) v(rep) v(a1) v(b2) v(ch) v(d3) i(vp1) i(vp2) i(vph) i(vp3) v(xdut1.xcore.vr) v(xdut2.xcore.vr) v(xdut3.xcore.vr) v(xdut4.xcore.vr)
.endc

.end
