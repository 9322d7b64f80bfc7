* sevmir_trimbias: cascode gates of the trimmed side, three 5 uA branches on VBPT
* Junction areas assume 0.29 um of diffusion beside each gate edge.
* Each branch is half of the constant-gm bias generator's, from one 50 um finger on VBPT.

.subckt sevmir_trimbias VDD VSS PD PDB VBPT VCPT VCNT

* VCNT branch
xma pa VBPT VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
xmac VCNT VCPT pa VDD sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
xmnt VCNT VCNT nb VSS sky130_fd_pr__nfet_01v8 w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmnb nb VCNT VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58

* VCPT branch, PMOS stack on a low-overdrive sink
xmpt pt VCPT VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=14 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmpd VCPT VCPT pt VDD sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
xmsk VCPT vlo VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* sink gate branch, uncascoded so that it runs before VCPT exists
xmlc vlo VBPT VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
xmld vlo vlo VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* power-down clamps
xmcn VCNT PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcl vlo PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcp VCPT PDB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends sevmir_trimbias
