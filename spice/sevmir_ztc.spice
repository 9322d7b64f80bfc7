* sevmir_ztc: temperature-compensated current and its 6-bit trim, into the VBPT diode
* Junction areas assume 0.29 um of diffusion beside each gate edge.

.subckt sevmir_ztc VDD VSS PD PDB VBN VBPT VCPT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5

* CTAT cell, xmc's VSG across rc from VDD
* Half an M1 unit sinks about 20 uA from g. rc takes VSG/rc (about 7 uA at tt), which falls
* as VSG does when hot, and xmc takes the rest. There is no loop: g is one diode node.
* At ss, -40 C and 1.62 V the diode takes 1.2 V, which leaves xmt 0.42 V of VDS.
xmt g VBN VSS VSS sky130_fd_pr__nfet_01v8 w=13.7 l=4 ad=3.973 as=3.973 pd=28.58 ps=28.58
xrc1 VDD rc1 VDD sky130_fd_pr__res_high_po_0p35 l=40
xrc2 rc1 rc2 VDD sky130_fd_pr__res_high_po_0p35 l=40
xrc3 rc2 rc3 VDD sky130_fd_pr__res_high_po_0p35 l=40
xrc4 rc3 g VDD sky130_fd_pr__res_high_po_0p35 l=40
xmc g g VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16

* sum into the diode node
* The PTAT copy sinks and twice xmc's current is taken off it, so the diode carries
* (a - 2) I(xmt) + 2 VSG/rc with a = 2.29. Their widths null the first-order term at tt,
* and the current is set so that tt trims near code 25, between ff_cold's 7 and ss_hot's 51.
xmp VBPT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=31.4 l=4 nf=2 ad=9.106 as=9.106 pd=64.96 ps=64.96
xmcc VBPT g VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32

* VBPT diode, wide-swing cascoded, three core fingers and the trim bits in parallel
* The diode sets the bank's current against its 400/1 units, so its fixed part is built of the
* bank's 50 um fingers. Each bit is 2^k fingers of 4/2 um, which carry what 2 um of a 50/1
* finger does within 4% from -40 to 125 C, where a 2/1 finger carries twice that.
* Output current goes as 1/(75 + code): an LSB of 1.3% at code 0 and 0.7% at code 63.
xdf pdf VBPT VDD VDD sky130_fd_pr__pfet_01v8 w=150 l=1 nf=3 ad=43.5 as=43.5 pd=301.74 ps=301.74
xdfc VBPT VCPT pdf VDD sky130_fd_pr__pfet_01v8 w=150 l=1 nf=3 ad=43.5 as=43.5 pd=301.74 ps=301.74

* trim bits, each switched in its cascode's drain
* The NMOS switches see 0.8 V of VGS or more at every corner, because VBPT sits at least
* 0.8 V below VDD. Their drop only lowers the cascode's VSD.
xd0 pd0 VBPT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd0c qd0 VCPT pd0 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs0 qd0 TRIM0 VBPT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xd1 pd1 VBPT VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xd1c qd1 VCPT pd1 VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xs1 qd1 TRIM1 VBPT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xd2 pd2 VBPT VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
xd2c qd2 VCPT pd2 VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
xs2 qd2 TRIM2 VBPT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xd3 pd3 VBPT VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64
xd3c qd3 VCPT pd3 VDD sky130_fd_pr__pfet_01v8 w=32 l=1 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64
xs3 qd3 TRIM3 VBPT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xd4 pd4 VBPT VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 nf=16 ad=18.56 as=18.56 pd=137.28 ps=137.28
xd4c qd4 VCPT pd4 VDD sky130_fd_pr__pfet_01v8 w=64 l=1 nf=16 ad=18.56 as=18.56 pd=137.28 ps=137.28
xs4 qd4 TRIM4 VBPT VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

xd5 pd5 VBPT VDD VDD sky130_fd_pr__pfet_01v8 w=128 l=2 nf=32 ad=37.12 as=37.12 pd=274.56 ps=274.56
xd5c qd5 VCPT pd5 VDD sky130_fd_pr__pfet_01v8 w=128 l=1 nf=32 ad=37.12 as=37.12 pd=274.56 ps=274.56
xs5 qd5 TRIM5 VBPT VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* power-down clamp
xcb VBPT PDB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends sevmir_ztc
