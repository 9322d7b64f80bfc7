* sevmir_core: beta-multiplier core of the sevmir bias macro
* Junction areas assume 0.29 um of diffusion beside each gate edge.

.subckt sevmir_core VDD VSS PD PDB VBN VBN2 VBP VCP VCM

* ratioed NMOS pair, K = 8
* M1 runs at about 0.2 V of overdrive at 40 uA.
xm1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=27.4 l=4 ad=7.946 as=7.946 pd=55.38 ps=55.38
* M2 is eight M1 units, repeated so that each draws its own mismatch
xm2a vd2 VBN2 vr VSS sky130_fd_pr__nfet_01v8 w=27.4 l=4 ad=7.946 as=7.946 pd=55.38 ps=55.38
xm2b vd2 VBN2 vr VSS sky130_fd_pr__nfet_01v8 w=27.4 l=4 ad=7.946 as=7.946 pd=55.38 ps=55.38
xm2c vd2 VBN2 vr VSS sky130_fd_pr__nfet_01v8 w=27.4 l=4 ad=7.946 as=7.946 pd=55.38 ps=55.38
xm2d vd2 VBN2 vr VSS sky130_fd_pr__nfet_01v8 w=27.4 l=4 ad=7.946 as=7.946 pd=55.38 ps=55.38
xm2e vd2 VBN2 vr VSS sky130_fd_pr__nfet_01v8 w=27.4 l=4 ad=7.946 as=7.946 pd=55.38 ps=55.38
xm2f vd2 VBN2 vr VSS sky130_fd_pr__nfet_01v8 w=27.4 l=4 ad=7.946 as=7.946 pd=55.38 ps=55.38
xm2g vd2 VBN2 vr VSS sky130_fd_pr__nfet_01v8 w=27.4 l=4 ad=7.946 as=7.946 pd=55.38 ps=55.38
xm2h vd2 VBN2 vr VSS sky130_fd_pr__nfet_01v8 w=27.4 l=4 ad=7.946 as=7.946 pd=55.38 ps=55.38

* M2 cascode, one unit over each M2 unit
* VBP follows VDD, so without it M2's output conductance carries VDD into the current.
* VCM holds M2's drain 0.15 to 0.29 V above its saturation voltage over the corners.
xm2ca VBP VCM vd2 VSS sky130_fd_pr__nfet_01v8 w=27.4 l=1 ad=7.946 as=7.946 pd=55.38 ps=55.38
xm2cb VBP VCM vd2 VSS sky130_fd_pr__nfet_01v8 w=27.4 l=1 ad=7.946 as=7.946 pd=55.38 ps=55.38
xm2cc VBP VCM vd2 VSS sky130_fd_pr__nfet_01v8 w=27.4 l=1 ad=7.946 as=7.946 pd=55.38 ps=55.38
xm2cd VBP VCM vd2 VSS sky130_fd_pr__nfet_01v8 w=27.4 l=1 ad=7.946 as=7.946 pd=55.38 ps=55.38
xm2ce VBP VCM vd2 VSS sky130_fd_pr__nfet_01v8 w=27.4 l=1 ad=7.946 as=7.946 pd=55.38 ps=55.38
xm2cf VBP VCM vd2 VSS sky130_fd_pr__nfet_01v8 w=27.4 l=1 ad=7.946 as=7.946 pd=55.38 ps=55.38
xm2cg VBP VCM vd2 VSS sky130_fd_pr__nfet_01v8 w=27.4 l=1 ad=7.946 as=7.946 pd=55.38 ps=55.38
xm2ch VBP VCM vd2 VSS sky130_fd_pr__nfet_01v8 w=27.4 l=1 ad=7.946 as=7.946 pd=55.38 ps=55.38

* source resistor, four equal segments
* 282 um2 of res_high_po keeps its own mismatch near 0.15%. The segment length centres the core at tt.
xr1 vr r1 VSS sky130_fd_pr__res_high_po_5p73 l=12.3
xr2 r1 r2 VSS sky130_fd_pr__res_high_po_5p73 l=12.3
xr3 r2 r3 VSS sky130_fd_pr__res_high_po_5p73 l=12.3
xr4 r3 VSS VSS sky130_fd_pr__res_high_po_5p73 l=12.3

* PMOS mirror, wide-swing cascodes on VCP
* 400 um2 units in eight 50 um fingers, interleaved in the layout. VSG stays near 1.15 V at ss and -40 C.
xm3 p3 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=400 l=1 nf=8 ad=116 as=116 pd=804.64 ps=804.64
xm3c VBP VCP p3 VDD sky130_fd_pr__pfet_01v8 w=400 l=1 nf=8 ad=116 as=116 pd=804.64 ps=804.64
xm4 p4 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=400 l=1 nf=8 ad=116 as=116 pd=804.64 ps=804.64
xm4c VBN VCP p4 VDD sky130_fd_pr__pfet_01v8 w=400 l=1 nf=8 ad=116 as=116 pd=804.64 ps=804.64

* supply cancelling capacitor, gate on vd2, in the n-well beside the PMOS rows
* It carries into vd2 the opposite of the VDD current that M2's cascode drains and M4c inject.
* With the bank's filtered gates guarded from VSS and no capacitor on pr, sixteen 2/3 um fingers
* leave the least 1 MHz change of the worst output over the five corners: 0.76 %/V on the
* extracted cells, where fifteen and fourteen gave 0.81 and 0.90 on copies of their netlists.
xmcap VDD vd2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=3 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* power-down clamps
xmpdn VBN PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpdp VBP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends sevmir_core
