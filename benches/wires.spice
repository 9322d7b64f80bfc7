* sevmir wire loads of the top cell's straps, for the benches that simulate the top cell's schematic
* The leaves' own wiring comes with their extraction. A bench instantiates this next to each
* macro, on the macro's inner nets by their hierarchical names:
*   xwires 0 xdut.vbn xdut.vbp vcp vcn xdut.vcm pd xdut.pdb sevmir_wires
* Each value is the net's capacitance in the extracted macro less the capacitance of the same
* net in the four extracted leaves ('signoff extract' of signoff/sevmir_macro.toml,
* sevmir_blocks.toml and sevmir_core.toml). The outputs carry no strap of the top cell (under
* 1 fF each), so they have none here.

.subckt sevmir_wires VSS VBN VBP VCP VCN VCM PD PDB
cvbn VBN VSS 1.3f
cvbp VBP VSS 69.6f
cvcp VCP VSS 44.4f
cvcn VCN VSS 24.4f
cvcm VCM VSS 17.4f
cpd PD VSS 40.3f
cpdb PDB VSS 24.1f
.ends sevmir_wires
