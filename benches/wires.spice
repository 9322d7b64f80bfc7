* sevmir wire loads of the top cell's straps, for the benches that simulate the top cell's schematic
* The leaves' own wiring comes with their extraction. A bench instantiates this next to each
* macro, on the macro's inner nets by their hierarchical names:
*   xwires vdd 0 xdut.vbn xdut.vbp vcp vcn xdut.vcm pd xdut.pdb sevmir_wires
* Each value is the net's capacitance in the extracted macro less that of the same net in the
* four extracted leaves ('signoff extract' of signoff/sevmir_macro.toml, sevmir_blocks.toml and
* sevmir_core.toml), split into the part to VDD, most of it under the VDD plate, and the rest.
* The outputs carry under 1 fF of the top cell each, so they have none here.

.subckt sevmir_wires VDD VSS VBN VBP VCP VCN VCM PD PDB
cvbn VBN VSS 1.3f
cvbp VBP VSS 19.5f
cvbpd VBP VDD 68.5f
cvcp VCP VSS 30.2f
cvcpd VCP VDD 21.5f
cvcn VCN VSS 23.2f
cvcnd VCN VDD 1.1f
cvcm VCM VSS 15.8f
cvcmd VCM VDD 1.6f
cpd PD VSS 41.2f
cpdd PD VDD 0.6f
cpdb PDB VSS 22.6f
cpdbd PDB VDD 3.7f
.ends sevmir_wires
