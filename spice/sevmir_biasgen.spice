* sevmir_biasgen: cascode gate generator, four 10 uA branches
* Junction areas assume 0.29 um of diffusion beside each gate edge.
* Every PMOS on VBP or VCP is drawn in the core's 50 um fingers.

.subckt sevmir_biasgen VDD VSS PD PDB VBP VCP VCN VCM

* VCN branch, a quarter-unit cascoded copy
xma pa VBP VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 nf=2 ad=29 as=29 pd=201.16 ps=201.16
xmac VCN VCP pa VDD sky130_fd_pr__pfet_01v8 w=100 l=1 nf=2 ad=29 as=29 pd=201.16 ps=201.16
* The top device is half a sink cascode at half its current, with its source lifted like theirs.
xmnt VCN VCN nb VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmnb nb VCN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58

* VCP branch, PMOS stack on a low-overdrive sink
* The triode device sets the mirrors' VSD, 0.19 V at ss and -40 C. It is a 50 um finger at
* L = 14 um, so that ISRC3X's units keep 0.16 V behind their small cascodes, which take 37 mV
* more VSG. Less VSD let ISRC3X move 1 %/V of VDD at DC at sf, -40 C, 1.62 V.
xmpt pt VCP VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=14 ad=14.5 as=14.5 pd=100.58 ps=100.58
xmpd VCP VCP pt VDD sky130_fd_pr__pfet_01v8 w=100 l=1 nf=2 ad=29 as=29 pd=201.16 ps=201.16
* VCP falls to about 0.34 V at ss, -40 C and 1.62 V, so this sink runs at low overdrive to stay saturated.
xmsk VCP vlo VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* sink gate branch, uncascoded so that it runs before VCP exists
xmlc vlo VBP VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 nf=2 ad=29 as=29 pd=201.16 ps=201.16
xmld vlo vlo VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* VCM branch, M2's cascode gate
* A VCN-like stack sits on four times the core resistor at a quarter of its current,
* so VCM tracks V(vr). M2 keeps 0.2 to 0.42 V of VDS, the most when hot, where the
* triode device drops most.
xmma pm VBP VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 nf=2 ad=29 as=29 pd=201.16 ps=201.16
xmmac VCM VCP pm VDD sky130_fd_pr__pfet_01v8 w=100 l=1 nf=2 ad=29 as=29 pd=201.16 ps=201.16
* two cascode units at twice their current, so the current density is theirs
xmmt VCM VCM mb VSS sky130_fd_pr__nfet_01v8 w=54.8 l=1 nf=2 ad=15.892 as=15.892 pd=110.76 ps=110.76
xmmb mb VCM mr VSS sky130_fd_pr__nfet_01v8 w=2 l=2.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmmr1 mr mr1 VSS sky130_fd_pr__res_high_po_1p41 l=12
xmmr2 mr1 mr2 VSS sky130_fd_pr__res_high_po_1p41 l=12
xmmr3 mr2 mr3 VSS sky130_fd_pr__res_high_po_1p41 l=12
xmmr4 mr3 VSS VSS sky130_fd_pr__res_high_po_1p41 l=12

* VCM pull-up while PD is low
* VCM comes from VBP, and M2 cannot pull VBP down while VCM is low, so a fraction of a
* microamp lifts VCM whenever the macro runs. Otherwise the kick after a PD release finds M2 shut.
xmmu VCM PD mu VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmmu2 mu PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* power-down clamps
xmcm VCM PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcn VCN PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcl vlo PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcp VCP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends sevmir_biasgen
