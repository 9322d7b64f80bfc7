* sevmir_biasgen: wide-swing cascode gate generator, three 10 uA branches
* Junction areas assume 0.29 um of diffusion beside each gate edge.

.subckt sevmir_biasgen VDD VSS PD PDB VBP VCP VCN

* VCN branch, a quarter-unit cascoded copy
xma pa VBP VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=100.58 ps=100.58
xmac VCN VCP pa VDD sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=100.58 ps=100.58
* The top device is half a sink cascode at half its current, with its source lifted like theirs.
xmnt VCN VCN nb VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=15.58 ps=15.58
xmnb nb VCN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=3.58 ps=3.58

* VCP branch, PMOS stack on a low-overdrive sink
xmpt pt VCP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=10.58 ps=10.58
xmpd VCP VCP pt VDD sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=100.58 ps=100.58
* VCP falls to about 0.36 V at ss, -40 C and 1.62 V, so this sink runs at low overdrive to stay saturated.
xmsk VCP vlo VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=40.58 ps=40.58

* sink gate branch, uncascoded so that it runs before VCP exists
xmlc vlo VBP VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=100.58 ps=100.58
xmld vlo vlo VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=40.58 ps=40.58

* power-down clamps
xmcn VCN PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
xmcl vlo PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
xmcp VCP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58

.ends sevmir_biasgen
