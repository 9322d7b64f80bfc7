sevmir loop: self-bias loop gain, opened at M2's gates

.include $ROOT/benches/loads.spice
.include $ROOT/benches/wires.spice

* supplies and clients
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vcmn vcmn 0 {min(1.25, vdd - 0.3)}
vcasn low 0 0.2
vcasp high 0 {vdd - 0.2}
vpd pdin 0 0
rpd pdin pd 5k

* the blocks wired as in the top cell, except for vbn2
xstartup vdd 0 pd pdb vbn vbp vcp vcm sevmir_startup
xcore vdd 0 pd pdb vbn vbn2 vbp vcp vcm sevmir_core
xbiasgen vdd 0 pd pdb vbp vcp vcn vcm sevmir_biasgen
xbank vdd 0 pd vbp vcp vcn snk1 snk2 snkh src3 sevmir_bank
xwires vdd 0 vbn vbp vcp vcn vcm pd pdb sevmir_wires

* loop opened at vbn2, closed for DC through the inductor
lbreak vbn vbn2 1e9
cinject inject vbn2 1
vinject inject 0 dc 0 ac 1

* replica of M2's gate load on vbn
* M2's gates are on the driven side of the break. The replica's drain and source follow M2's
* through ideal buffers, so vbn sees the same gate charge while the core supplies no current.
ed2 vd2_copy 0 xcore.vd2 0 1
er vr_copy 0 xcore.vr 0 1
xm2a vd2_copy vbn vr_copy 0 sky130_fd_pr__nfet_01v8 w=27.4 l=4 ad=7.946 as=7.946 pd=55.38 ps=55.38
xm2b vd2_copy vbn vr_copy 0 sky130_fd_pr__nfet_01v8 w=27.4 l=4 ad=7.946 as=7.946 pd=55.38 ps=55.38
xm2c vd2_copy vbn vr_copy 0 sky130_fd_pr__nfet_01v8 w=27.4 l=4 ad=7.946 as=7.946 pd=55.38 ps=55.38
xm2d vd2_copy vbn vr_copy 0 sky130_fd_pr__nfet_01v8 w=27.4 l=4 ad=7.946 as=7.946 pd=55.38 ps=55.38
xm2e vd2_copy vbn vr_copy 0 sky130_fd_pr__nfet_01v8 w=27.4 l=4 ad=7.946 as=7.946 pd=55.38 ps=55.38
xm2f vd2_copy vbn vr_copy 0 sky130_fd_pr__nfet_01v8 w=27.4 l=4 ad=7.946 as=7.946 pd=55.38 ps=55.38
xm2g vd2_copy vbn vr_copy 0 sky130_fd_pr__nfet_01v8 w=27.4 l=4 ad=7.946 as=7.946 pd=55.38 ps=55.38
xm2h vd2_copy vbn vr_copy 0 sky130_fd_pr__nfet_01v8 w=27.4 l=4 ad=7.946 as=7.946 pd=55.38 ps=55.38

xl1 snk1 vddl vcmn sevmir_pairn w=20
xl2 snk2 vddl vcmn sevmir_pairn w=40
xlh snkh vddl vcmn sevmir_pairn w=10
xl3 src3 0 sevmir_pairp w=100
xcn vcn vddl low sevmir_cascn
xcp vcp vddl high sevmir_cascp

ib 0 rep 100u
xrep rep sevmir_rreplica

.control
set num_threads=1
op
let icore = v(xcore.vr) / (10 * v(rep) / 100u)
let icore_ua = icore * 1e6
echo "op_core_ua = $&icore_ua"
* An operating point on the zero state would give a gain near zero, so no gain is printed then.
if icore > 16u
  ac dec 20 1 1g
  let gain = mag(v(vbn) / v(vbn2))
  let gain_peak = vecmax(gain)
  echo "gain_peak = $&gain_peak"
  let gain_dc = gain[0]
  echo "gain_dc = $&gain_dc"
end
.endc

.end
