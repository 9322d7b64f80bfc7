* sevmir_bank: multi-output mirror bank of the sevmir bias macro
* Junction areas assume 0.29 um of diffusion beside each gate edge.
* Every PMOS on VBP or VCP is drawn in the core's 50 um fingers, because the kit's
* narrow-width term makes a 50 um finger carry about 2% more than one wide device.

.subckt sevmir_bank VDD VSS PD VBP VCP VCN ISNK1X ISNK2X ISNKH ISRC3X

* NMOS reference, one PMOS unit into two cascoded NMOS units
* NMOS units of 120 um2 run at low overdrive, so the sinks comply down to 0.45 V at ss and 125 C.
xpr pr VBP VDD VDD sky130_fd_pr__pfet_01v8 w=400 l=1 nf=8 ad=116 as=116 pd=400.58 ps=400.58
xprc VBB VCP pr VDD sky130_fd_pr__pfet_01v8 w=400 l=1 nf=8 ad=116 as=116 pd=400.58 ps=400.58
xnr1c VBB VCN nr1 VSS sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=30.58 ps=30.58
xnr1 nr1 VBB VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=2 ad=17.4 as=17.4 pd=60.58 ps=60.58
xnr2c VBB VCN nr2 VSS sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=30.58 ps=30.58
xnr2 nr2 VBB VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=2 ad=17.4 as=17.4 pd=60.58 ps=60.58

* ISNKH, one unit
xnh1c ISNKH VCN nh1 VSS sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=30.58 ps=30.58
xnh1 nh1 VBB VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=2 ad=17.4 as=17.4 pd=60.58 ps=60.58

* ISNK1X, two units
xna1c ISNK1X VCN na1 VSS sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=30.58 ps=30.58
xna1 na1 VBB VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=2 ad=17.4 as=17.4 pd=60.58 ps=60.58
xna2c ISNK1X VCN na2 VSS sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=30.58 ps=30.58
xna2 na2 VBB VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=2 ad=17.4 as=17.4 pd=60.58 ps=60.58

* ISNK2X, four units
xnb1c ISNK2X VCN nb1 VSS sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=30.58 ps=30.58
xnb1 nb1 VBB VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=2 ad=17.4 as=17.4 pd=60.58 ps=60.58
xnb2c ISNK2X VCN nb2 VSS sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=30.58 ps=30.58
xnb2 nb2 VBB VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=2 ad=17.4 as=17.4 pd=60.58 ps=60.58
xnb3c ISNK2X VCN nb3 VSS sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=30.58 ps=30.58
xnb3 nb3 VBB VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=2 ad=17.4 as=17.4 pd=60.58 ps=60.58
xnb4c ISNK2X VCN nb4 VSS sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=30.58 ps=30.58
xnb4 nb4 VBB VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=2 ad=17.4 as=17.4 pd=60.58 ps=60.58

* ISRC3X, three core PMOS units
xps1 ps1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=400 l=1 nf=8 ad=116 as=116 pd=400.58 ps=400.58
xps1c ISRC3X VCP ps1 VDD sky130_fd_pr__pfet_01v8 w=400 l=1 nf=8 ad=116 as=116 pd=400.58 ps=400.58
xps2 ps2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=400 l=1 nf=8 ad=116 as=116 pd=400.58 ps=400.58
xps2c ISRC3X VCP ps2 VDD sky130_fd_pr__pfet_01v8 w=400 l=1 nf=8 ad=116 as=116 pd=400.58 ps=400.58
xps3 ps3 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=400 l=1 nf=8 ad=116 as=116 pd=400.58 ps=400.58
xps3c ISRC3X VCP ps3 VDD sky130_fd_pr__pfet_01v8 w=400 l=1 nf=8 ad=116 as=116 pd=400.58 ps=400.58

* power-down clamp
xmc VBB PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58

.ends sevmir_bank
