sevmir_trim ratio: ISNK2X, ISNKH and ISRC3X swept over their compliance ranges against ISNK1X on its load

.include $ROOT/spice/sevmir_trim.spice
.include $ROOT/benches/loads.spice
.include $ROOT/benches/trimcode.spice

.param code=32

* supplies, trim code and clients
vdd vdd 0 pwl(0 0 10u {vdd})
vddl vddl 0 pwl(0 0 10u {vdd})
vcmn vcmn 0 pwl(0 0 10u {min(1.25, vdd - 0.3)})
vcasn low 0 0.2
vcasp high 0 pwl(0 0 10u {vdd - 0.2})
vpd pdin 0 0
rpd pdin pd 5k
xcode vdd t0 t1 t2 t3 t4 t5 sevmir_trimcode code={code}

* sweep sources, each through 100 Ohm
vsweepn sn 0 pwl(0 0 10u 0.4 50u 0.4 150u {vdd + 0.02})
vsweepp sp 0 pwl(0 0 10u -0.03 50u -0.03 150u {vdd - 0.4})

* ISNK2X swept
xdut2 vdd 0 pd b1 b2 bh b3 bcn bcp t0 t1 t2 t3 t4 t5 sevmir_trim
rs2 sn s2 100
vp2 s2 b2 0
vp1b l1b b1 0
xlb1 l1b vddl vcmn sevmir_pairn w=20
xlbh bh vddl vcmn sevmir_pairn w=10
xlb3 b3 0 sevmir_pairp w=100
xcnb bcn vddl low sevmir_cascn
xcpb bcp vddl high sevmir_cascp

* ISNKH swept
xdut3 vdd 0 pd c1 c2 ch c3 ccn ccp t0 t1 t2 t3 t4 t5 sevmir_trim
rsh sn sh 100
vph sh ch 0
vp1c l1c c1 0
xlc1 l1c vddl vcmn sevmir_pairn w=20
xlc2 c2 vddl vcmn sevmir_pairn w=40
xlc3 c3 0 sevmir_pairp w=100
xcnc ccn vddl low sevmir_cascn
xcpc ccp vddl high sevmir_cascp

* ISRC3X swept
xdut4 vdd 0 pd d1 d2 dh d3 dcn dcp t0 t1 t2 t3 t4 t5 sevmir_trim
vp3 d3 s3 0
rs3 s3 sp 100
vp1d l1d d1 0
xld1 l1d vddl vcmn sevmir_pairn w=20
xld2 d2 vddl vcmn sevmir_pairn w=40
xldh dh vddl vcmn sevmir_pairn w=10
xcnd dcn vddl low sevmir_cascn
xcpd dcp vddl high sevmir_cascp

* Gear integration, because the trapezoidal rule rings on the supply and probe currents.
.options method=gear

.tran 0.1u 150u 0 0.2u

.control
set num_threads=1
save v(vdd) v(b2) v(ch) v(d3) i(vp2) i(vph) i(vp3) i(vp1b) i(vp1c) i(vp1d)
run
write ratio.raw v(vdd) v(b2) v(ch) v(d3) i(vp2) i(vph) i(vp3) i(vp1b) i(vp1c) i(vp1d)
.endc

.end
