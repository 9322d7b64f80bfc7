* sevmir: self-biased constant-gm bias macro, top cell

.subckt sevmir VDD VSS PD ISNK1X ISNK2X ISNKH ISRC3X VCN VCP

* M2's gates come out on their own core port, tied to VBN here.
xstartup VDD VSS PD PDB VBN VBP VCP VCM sevmir_startup
xcore VDD VSS PD PDB VBN VBN VBP VCP VCM sevmir_core
xbiasgen VDD VSS PD PDB VBP VCP VCN VCM sevmir_biasgen
xbank VDD VSS PD VBP VCP VCN ISNK1X ISNK2X ISNKH ISRC3X sevmir_bank

.ends sevmir
