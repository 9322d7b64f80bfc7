* sevmir_ztc: temperature-compensated current and its 6-bit trim, into the VBPT diode
* Junction areas assume 0.29 um of diffusion beside each gate edge.

.subckt sevmir_ztc VDD VSS PD PDB VBN VCNC VBPT VCPT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5

* CTAT cell, xmc's VSG across rc from VDD
* xmt, six 4.24/9 um fingers, sinks about 16 uA from g at tt. rc (four 41.9 um segments,
* about 170 kOhm) takes VSG/rc, about 6 uA, which falls as VSG does when hot, and xmc takes
* the rest. There is no loop: g is one diode node.
* xmt and xmp are cascoded on the constant-gm VCN, because g and VBPT follow VDD and their
* output conductance once moved ISNK1X by 3.4 %/V at ff_hot. The cascodes are wide, so that
* xmt keeps 0.16 V of VDS at ss and -40 C, where g sits at 0.49 V with VDD at 1.62 V.
xmtc g VCNC dt VSS sky130_fd_pr__nfet_01v8 w=96 l=1 nf=6 ad=27.84 as=27.84 pd=195.5 ps=195.5
xmt dt VBN VSS VSS sky130_fd_pr__nfet_01v8 w=25.44 l=9 nf=6 ad=7.378 as=7.378 pd=54.36 ps=54.36
xrc1 VDD rc1 VDD sky130_fd_pr__res_high_po_0p35 l=41.9
xrc2 rc1 rc2 VDD sky130_fd_pr__res_high_po_0p35 l=41.9
xrc3 rc2 rc3 VDD sky130_fd_pr__res_high_po_0p35 l=41.9
xrc4 rc3 g VDD sky130_fd_pr__res_high_po_0p35 l=41.9
* xmc runs at low overdrive in sixteen 10/2 um fingers, so that its VSG comes within 0.08 V of
* the VBPT diode's and xmt keeps pace with xmp during a slow ramp. At 40/2 um, g lagged VBPT by
* 0.2 V and ISNK1X peaked at 1.57 times its final current after a 1 ms ramp at ff_hot, code 63.
xmc g g VDD VDD sky130_fd_pr__pfet_01v8 w=160 l=2 nf=16 ad=46.4 as=46.4 pd=329.3 ps=329.3

* supply cancelling capacitor on g
* g follows VDD, so this draws a current that cancels, at about 1 MHz, what the core's ripple
* on VBN and xmtc's drain put into the diode through xmc and xmcc. 7.5 um gave the least 1 MHz
* change of the worst output over the corners and codes, 0.76 %/V against 1.36 with none. A
* MOS capacitor here swung with its inversion, since g sits below an NMOS Vth at ss and -40 C.
xcg g VSS sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5

* sum into the diode node
* The PTAT copy xmp, fifteen of xmt's fingers, sinks and xmcc takes twice xmc's current off
* it, so the diode carries (a - 2) I(xmt) + 2 VSG/rc with a = 15/6. The finger ratio and rc
* null the first-order term at tt and set the current so that the corners trim at codes 8
* to 51. xmt and xmp have over four times the gate area of the 13.7/4 and 31.4/4 um devices
* they replace, which with the wide xmc and xmcc brought the code's spread over mismatch at
* tt from 2.9 to 1.5 codes.
xmpc VBPT VCNC dp VSS sky130_fd_pr__nfet_01v8 w=240 l=1 nf=15 ad=69.6 as=69.6 pd=488.7 ps=488.7
xmp dp VBN VSS VSS sky130_fd_pr__nfet_01v8 w=63.6 l=9 nf=15 ad=18.44 as=18.44 pd=135.9 ps=135.9
xmcc VBPT g VDD VDD sky130_fd_pr__pfet_01v8 w=320 l=2 nf=32 ad=92.8 as=92.8 pd=658.6 ps=658.6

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
