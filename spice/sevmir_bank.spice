* sevmir_bank: multi-output mirror bank of the sevmir bias macro
* Junction areas assume 0.29 um of diffusion beside each gate edge.
* Every PMOS on VBP or VCP is drawn in the core's 50 um fingers, because the kit's
* narrow-width term makes a 50 um finger carry about 2% more than one wide device.

.subckt sevmir_bank VDD VSS PD VBP VCP VCN ISNK1X ISNK2X ISNKH ISRC3X

* NMOS reference, one PMOS unit into two cascoded NMOS units
* NMOS units of 120 um2 run at low overdrive, so the sinks comply down to 0.45 V at ss and 125 C.
xpr pr VBP VDD VDD sky130_fd_pr__pfet_01v8 w=400 l=1 nf=8 ad=116 as=116 pd=804.64 ps=804.64
xprc VBB VCP pr VDD sky130_fd_pr__pfet_01v8 w=400 l=1 nf=8 ad=116 as=116 pd=804.64 ps=804.64
xnr1c VBB VCN nr1 VSS sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xnr1 nr1 VBB VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58
xnr2c VBB VCN nr2 VSS sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xnr2 nr2 VBB VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58

* ISNKH, one unit
xnh1c ISNKH vcnf nh1 VSS sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xnh1 nh1 vbbf VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58

* ISNK1X, two units
xna1c ISNK1X vcnf na1 VSS sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xna1 na1 vbbf VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58
xna2c ISNK1X vcnf na2 VSS sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xna2 na2 vbbf VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58

* ISNK2X, four units
xnb1c ISNK2X vcnf nb1 VSS sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xnb1 nb1 vbbf VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58
xnb2c ISNK2X vcnf nb2 VSS sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xnb2 nb2 vbbf VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58
xnb3c ISNK2X vcnf nb3 VSS sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xnb3 nb3 vbbf VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58
xnb4c ISNK2X vcnf nb4 VSS sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xnb4 nb4 vbbf VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58

* ISRC3X, three core PMOS units on the filtered gates
* The cascodes are one 50/0.5 finger each, an eighth of the core's cascode. Their drain
* junction and overlap couple VDD into the output, and at 400/1 they gave 45 %/V at 10 MHz.
xps1 ps1 vbpf VDD VDD sky130_fd_pr__pfet_01v8 w=400 l=1 nf=8 ad=116 as=116 pd=804.64 ps=804.64
xps1c ISRC3X vcpf ps1 VDD sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xps2 ps2 vbpf VDD VDD sky130_fd_pr__pfet_01v8 w=400 l=1 nf=8 ad=116 as=116 pd=804.64 ps=804.64
xps2c ISRC3X vcpf ps2 VDD sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xps3 ps3 vbpf VDD VDD sky130_fd_pr__pfet_01v8 w=400 l=1 nf=8 ad=116 as=116 pd=804.64 ps=804.64
xps3c ISRC3X vcpf ps3 VDD sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58

* gate filters, 100 to 200 kOhm into a MOS capacitor on the devices' own source rail
* No DC current flows in the resistors, so the filters cost no ratio. A clamp on a filtered
* node would leak through its resistor at 125 C, so power-down reaches them through the
* resistors (time constants of 1.5 to 4 us).
* The PMOS filters' 40 um segments stand in an n-well beside their capacitors, so their bodies
* and lines couple to VDD, which their nodes follow. Each segment brings its own end
* resistance, and the capacitor fingers keep the gate area.
xrfp1 VBP rfp1 VDD sky130_fd_pr__res_high_po_0p35 l=40
xrfp2 rfp1 rfp2 VDD sky130_fd_pr__res_high_po_0p35 l=40
xrfp3 rfp2 rfp3 VDD sky130_fd_pr__res_high_po_0p35 l=40
xrfp4 rfp3 rfp4 VDD sky130_fd_pr__res_high_po_0p35 l=40
xrfp5 rfp4 vbpf VDD sky130_fd_pr__res_high_po_0p35 l=40
* 10 pF beside the 8 pF of the ISRC3X gates
xcfp VDD vbpf VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=14 nf=2 ad=29 as=29 pd=201.16 ps=201.16
xrfc1 VCP rfc1 VDD sky130_fd_pr__res_high_po_0p35 l=40
xrfc2 rfc1 rfc2 VDD sky130_fd_pr__res_high_po_0p35 l=40
xrfc3 rfc2 rfc3 VDD sky130_fd_pr__res_high_po_0p35 l=40
xrfc4 rfc3 rfc4 VDD sky130_fd_pr__res_high_po_0p35 l=40
xrfc5 rfc4 vcpf VDD sky130_fd_pr__res_high_po_0p35 l=40
xcfc VDD vcpf VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=14 ad=14.5 as=14.5 pd=100.58 ps=100.58
* 9 pF more in the cascode row's 21 inner spare places, 50/1 um fingers
* On vbpf the same capacitance slowed ISRC3X, which was still 0.34% short 30 us after the
* ramp at -40 C and 1.62 V, so it sits on the cascodes' gates.
xcfb VDD vcpf VDD VDD sky130_fd_pr__pfet_01v8 w=1050 l=1 nf=21 ad=304.5 as=304.5 pd=2112.18 ps=2112.18
xrfn VBB vbbf VSS sky130_fd_pr__res_high_po_0p35 l=100
xcfn VSS vbbf VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=14 nf=2 ad=29 as=29 pd=201.16 ps=201.16
xrfcn1 VCN rfcn VSS sky130_fd_pr__res_high_po_0p35 l=100
xrfcn2 rfcn vcnf VSS sky130_fd_pr__res_high_po_0p35 l=100
* twelve 8/7.3 um fingers in a row under the other capacitors
xcfcn VSS vcnf VSS VSS sky130_fd_pr__nfet_01v8 w=96 l=7.3 nf=12 ad=27.84 as=27.84 pd=198.96 ps=198.96

* cancelling capacitors, NMOS fingers from the ISRC3X cascodes' sources to VSS
* VDD also pushes current into VBB through xprc's drain junction. A capacitor on pr nulled that
* share of the sinks, but the sinks carry the core's ripple too, and the two do not cancel at one
* size at every corner. With vbpf and vcpf guarded, the core's capacitor alone leaves the sinks
* at most 0.76 %/V at 1 MHz over the five corners on the extracted cells, and one 4/2.5 um finger
* on pr gave 0.86 at worst on a copy of their netlists, so pr has none.
* The ISRC3X cascodes' overlap and drain junction inject into the output. Three 1/1 um
* fingers on each drain gave the lowest worst-corner figure at 10 MHz with the bank's
* capacitors alone (1.7 %/V at ss_cold). Four overshoot at ff_cold and two fall short at
* ss_cold, both near 3 %/V.
xcps1 VSS ps1 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1 nf=3 ad=0.87 as=0.87 pd=7.74 ps=7.74
xcps2 VSS ps2 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1 nf=3 ad=0.87 as=0.87 pd=7.74 ps=7.74
xcps3 VSS ps3 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1 nf=3 ad=0.87 as=0.87 pd=7.74 ps=7.74

* power-down clamp
xmc VBB PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends sevmir_bank
