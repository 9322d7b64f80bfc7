* sevmir_core: beta-multiplier core of the sevmir bias macro
* Junction areas assume 0.29 um of diffusion beside each gate edge.

.subckt sevmir_core VDD VSS PD PDB VBN VBN2 VBP VCP

* ratioed NMOS pair, K = 8
* M1 runs at about 0.2 V of overdrive at 40 uA. L = 4 um and K = 8 hold the line figure,
* because M2's drain follows VDD through VBP.
xm1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=27.4 l=4 ad=7.95 as=7.95 pd=27.98 ps=27.98
* M2 is eight M1 units, repeated so that each draws its own mismatch
xm2a VBP VBN2 vr VSS sky130_fd_pr__nfet_01v8 w=27.4 l=4 ad=7.95 as=7.95 pd=27.98 ps=27.98
xm2b VBP VBN2 vr VSS sky130_fd_pr__nfet_01v8 w=27.4 l=4 ad=7.95 as=7.95 pd=27.98 ps=27.98
xm2c VBP VBN2 vr VSS sky130_fd_pr__nfet_01v8 w=27.4 l=4 ad=7.95 as=7.95 pd=27.98 ps=27.98
xm2d VBP VBN2 vr VSS sky130_fd_pr__nfet_01v8 w=27.4 l=4 ad=7.95 as=7.95 pd=27.98 ps=27.98
xm2e VBP VBN2 vr VSS sky130_fd_pr__nfet_01v8 w=27.4 l=4 ad=7.95 as=7.95 pd=27.98 ps=27.98
xm2f VBP VBN2 vr VSS sky130_fd_pr__nfet_01v8 w=27.4 l=4 ad=7.95 as=7.95 pd=27.98 ps=27.98
xm2g VBP VBN2 vr VSS sky130_fd_pr__nfet_01v8 w=27.4 l=4 ad=7.95 as=7.95 pd=27.98 ps=27.98
xm2h VBP VBN2 vr VSS sky130_fd_pr__nfet_01v8 w=27.4 l=4 ad=7.95 as=7.95 pd=27.98 ps=27.98

* source resistor, four equal segments
* 282 um2 of res_high_po keeps its own mismatch near 0.15%. The segment length centres the core at tt.
xr1 vr r1 VSS sky130_fd_pr__res_high_po_5p73 l=12.3
xr2 r1 r2 VSS sky130_fd_pr__res_high_po_5p73 l=12.3
xr3 r2 r3 VSS sky130_fd_pr__res_high_po_5p73 l=12.3
xr4 r3 VSS VSS sky130_fd_pr__res_high_po_5p73 l=12.3

* PMOS mirror, wide-swing cascodes on VCP
* 400 um2 units: the bank copies this device, and VSG stays near 1.15 V at ss and -40 C.
xm3 p3 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=400 l=1 ad=116 as=116 pd=400.58 ps=400.58
xm3c VBP VCP p3 VDD sky130_fd_pr__pfet_01v8 w=400 l=1 ad=116 as=116 pd=400.58 ps=400.58
xm4 p4 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=400 l=1 ad=116 as=116 pd=400.58 ps=400.58
xm4c VBN VCP p4 VDD sky130_fd_pr__pfet_01v8 w=400 l=1 ad=116 as=116 pd=400.58 ps=400.58

* power-down clamps
xmpdn VBN PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
xmpdp VBP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58

.ends sevmir_core
