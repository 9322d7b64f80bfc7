sevmir_trim trim load: codes 0, 32 and 63 shifted into the trim register and loaded in turn

.include $ROOT/spice/sevmir_trim.spice
.include $ROOT/benches/loads.spice
.include $ROOT/benches/trimcode.spice

* standard cells
* signoff expands $PDK_ROOT here and puts the kit's own buf_2 in place of the whole netlist.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies and clients
vdd vdd 0 pwl(0 0 10u {vdd})
vddl vddl 0 pwl(0 0 10u {vdd})
vcmn vcmn 0 pwl(0 0 10u {min(1.25, vdd - 0.3)})
vcasn low 0 0.2
vcasp high 0 pwl(0 0 10u {vdd - 0.2})
vpd pdin 0 0
rpd pdin pd 5k

* register controls
* RSTN is released 2 us after the ramp. Each 25 us slot from 35 us shifts one code in at
* 10 MHz, most significant bit first, and LOAD rises 200 ns after the last SCK edge.
vrstn rstn 0 pwl(0 0 12u 0 12.01u {vdd})
vsck sck 0 pwl(0 0 50n 0 60n {vdd} 100n {vdd} 110n 0 150n 0 160n {vdd} 200n {vdd} 210n 0
+ 250n 0 260n {vdd} 300n {vdd} 310n 0 350n 0 360n {vdd} 400n {vdd} 410n 0
+ 450n 0 460n {vdd} 500n {vdd} 510n 0 550n 0 560n {vdd} 600n {vdd} 610n 0 25u 0) r=0 td=35u
vload load 0 pwl(0 0 0.8u 0 0.81u {vdd} 1u {vdd} 1.01u 0 25u 0) r=0 td=35u
vsdi sdi 0 pwl(0 0 59.99u 0 60u {vdd} 60.09u {vdd} 60.1u 0 84.99u 0 85u {vdd})

* trim register in Icarus
* The 10 ns output delay keeps the reset code, which the register reports at the first time
* step, from being scheduled before that step.
ain [rstn sck sdi load] [rstn_d sck_d sdi_d load_d] tologic
areg [rstn_d sck_d sdi_d load_d] [t5_d t4_d t3_d t2_d t1_d t0_d] register
aout [t5_d t4_d t3_d t2_d t1_d t0_d] [l5 l4 l3 l2 l1 l0] tolevel
.model tologic adc_bridge(in_low={vdd / 2} in_high={vdd / 2})
.model register d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/trimreg_cosim.vvp"] delay=10n
.model tolevel dac_bridge(out_low=0 out_high=1)

* register outputs at CMOS levels of VDD
* The bridge's 0 and 1 are scaled by v(vdd) rather than set by its out_high, because the
* reset code holds TRIM5 high while VDD is still ramping.
b0 a0 0 v = v(vdd) * v(l0)
b1 a1 0 v = v(vdd) * v(l1)
b2 a2 0 v = v(vdd) * v(l2)
b3 a3 0 v = v(vdd) * v(l3)
b4 a4 0 v = v(vdd) * v(l4)
b5 a5 0 v = v(vdd) * v(l5)

* output buffers on the macro's VDD
* We use buf_2 because each pin drives only one switch gate of a few fF, and a
* non-inverting cell keeps the code's sense.
xb0 a0 0 0 vdd vdd t0 sky130_fd_sc_hd__buf_2
xb1 a1 0 0 vdd vdd t1 sky130_fd_sc_hd__buf_2
xb2 a2 0 0 vdd vdd t2 sky130_fd_sc_hd__buf_2
xb3 a3 0 0 vdd vdd t3 sky130_fd_sc_hd__buf_2
xb4 a4 0 0 vdd vdd t4 sky130_fd_sc_hd__buf_2
xb5 a5 0 0 vdd vdd t5 sky130_fd_sc_hd__buf_2

xdut vdd 0 pd snk1 snk2 snkh src3 vcn vcp t0 t1 t2 t3 t4 t5 sevmir_trim

* static reference at code 32
xcode vdd s0 s1 s2 s3 s4 s5 sevmir_trimcode code=32
xref vdd 0 pd rsnk1 rsnk2 rsnkh rsrc3 rvcn rvcp s0 s1 s2 s3 s4 s5 sevmir_trim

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

vr1 r1x rsnk1 0
vr2 r2x rsnk2 0
vrh rhx rsnkh 0
vr3 rsrc3 r3x 0
xm1 r1x vddl vcmn sevmir_pairn w=20
xm2 r2x vddl vcmn sevmir_pairn w=40
xmh rhx vddl vcmn sevmir_pairn w=10
xm3 r3x 0 sevmir_pairp w=100
xmn rvcn vddl low sevmir_cascn
xmp rvcp vddl high sevmir_cascp

.options method=gear

* codes read at 60, 85 and 110 us, the end of each slot
.tran 0.2u 110u 0 0.2u

.control
set num_threads=1
save i(vp1) i(vr1) v(vdd) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5)
run
write trim_load.raw i(vp1) i(vr1) v(vdd) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5)
.endc

.end
