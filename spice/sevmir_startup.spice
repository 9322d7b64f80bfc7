* sevmir_startup: current-sensed start-up and power-down decode
* Junction areas assume 0.29 um of diffusion beside each gate edge.

.subckt sevmir_startup VDD VSS PD PDB VBN VBP VCP VCM

* sense copy, a quarter of a core unit
* The sense has its own VCP cascode, so it reports only current that has passed open cascodes.
xms ps VBP VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 nf=2 ad=29 as=29 pd=201.16 ps=201.16
xmsc sense VCP ps VDD sky130_fd_pr__pfet_01v8 w=100 l=1 nf=2 ad=29 as=29 pd=201.16 ps=201.16

* always-on pull-down, under 1 uA at ff and -40 C
* W = 0.42 um at L = 20 um gives NaN at zero bias in the ss models, so the stack uses 0.5 um.
xmw1 sense VDD w1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmw2 w1 VDD w2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmw3 w2 VDD w3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmw4 w3 VDD w4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmw5 w4 VDD w5 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmw6 w5 VDD w6 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmw7 w6 VDD w7 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmw8 w7 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* NOR of sense and PD
xmn1 kick sense VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2 kick PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp1 nor1 sense VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp2 kick PD nor1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* current-limited pull-in from VDD into VBN
* A fraction of a microamp lets the loop grow to its own level. The 2/0.5 um device that it
* replaced held VBN above its final value and drove the outputs to ten times their current.
xmk VDD kick VBN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* VCP pulled down and VCM up while the kick lasts
* The cascodes and M2 then open with the first current, rather than after VBP has fallen alone.
xmkp VCP kick VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmkm VDD kick VCM VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* PDB for the clamps
xmi1 PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi2 PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends sevmir_startup
