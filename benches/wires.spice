* sevmir wire loads of the top cell's straps, for the benches that simulate the top cell's schematic
* The leaves' own wiring comes with their extraction. A bench instantiates this next to each
* macro, on the macro's inner nets by their hierarchical names:
*   xwires 0 xdut.vbn xdut.vbp vcp vcn xdut.vcm pd xdut.pdb snk1 snk2 snkh src3 sevmir_wires

.subckt sevmir_wires VSS VBN VBP VCP VCN VCM PD PDB ISNK1X ISNK2X ISNKH ISRC3X
cvbn VBN VSS 20f
cvbp VBP VSS 40f
cvcp VCP VSS 40f
cvcn VCN VSS 30f
cvcm VCM VSS 20f
cpd PD VSS 15f
cpdb PDB VSS 15f
csnk1 ISNK1X VSS 20f
csnk2 ISNK2X VSS 20f
csnkh ISNKH VSS 20f
csrc ISRC3X VSS 20f
.ends sevmir_wires
