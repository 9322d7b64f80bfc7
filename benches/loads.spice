* Client loads of the sevmir outputs, each run from the client's own supply

* NMOS differential pair whose tail is a sink
.subckt sevmir_pairn tail vddl vcm w=20
xm1 vddl vcm tail 0 sky130_fd_pr__nfet_01v8 w={w} l=0.5 ad={0.29*w} as={0.29*w} pd={w+0.58} ps={w+0.58}
xm2 vddl vcm tail 0 sky130_fd_pr__nfet_01v8 w={w} l=0.5 ad={0.29*w} as={0.29*w} pd={w+0.58} ps={w+0.58}
.ends sevmir_pairn

* PMOS-input pair whose tail is the source, each in its own well
.subckt sevmir_pairp tail vcm w=100
xm1 0 vcm tail tail sky130_fd_pr__pfet_01v8 w={w} l=0.5 ad={0.29*w} as={0.29*w} pd={w+0.58} ps={w+0.58}
xm2 0 vcm tail tail sky130_fd_pr__pfet_01v8 w={w} l=0.5 ad={0.29*w} as={0.29*w} pd={w+0.58} ps={w+0.58}
.ends sevmir_pairp

* client cascodes on VCN and VCP, their other ends held by the client
.subckt sevmir_cascn gate vddl low
xm1 vddl gate low 0 sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=30.58 ps=30.58
xm2 vddl gate low 0 sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=30.58 ps=30.58
.ends sevmir_cascn

.subckt sevmir_cascp gate vddl high
xm1 0 gate high vddl sky130_fd_pr__pfet_01v8 w=200 l=0.5 ad=58 as=58 pd=200.58 ps=200.58
.ends sevmir_cascp

* replica of the core resistor, ten strings in parallel
* Each string must keep the segments of the core's own resistor.
.subckt sevmir_rreplica top
xs1 top 0 sevmir_rstring
xs2 top 0 sevmir_rstring
xs3 top 0 sevmir_rstring
xs4 top 0 sevmir_rstring
xs5 top 0 sevmir_rstring
xs6 top 0 sevmir_rstring
xs7 top 0 sevmir_rstring
xs8 top 0 sevmir_rstring
xs9 top 0 sevmir_rstring
xs10 top 0 sevmir_rstring
.ends sevmir_rreplica

.subckt sevmir_rstring top bottom
xr1 top r1 0 sky130_fd_pr__res_high_po_5p73 l=12.3
xr2 r1 r2 0 sky130_fd_pr__res_high_po_5p73 l=12.3
xr3 r2 r3 0 sky130_fd_pr__res_high_po_5p73 l=12.3
xr4 r3 bottom 0 sky130_fd_pr__res_high_po_5p73 l=12.3
.ends sevmir_rstring
