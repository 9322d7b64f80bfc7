* sevmir: self-biased constant-gm bias macro, top cell

.subckt sevmir VDD VSS PD ISNK1X ISNK2X ISNKH ISRC3X VCN VCP

* M2's gates come out on their own core port, tied to VBN here.
xstartup VDD VSS PD PDB VBN VBP VCP VCM sevmir_startup
xcore VDD VSS PD PDB VBN VBN VBP VCP VCM sevmir_core
xbiasgen VDD VSS PD PDB VBP VCP VCN VCM sevmir_biasgen
xbank VDD VSS PD VBP VCP VCN ISNK1X ISNK2X ISNKH ISRC3X sevmir_bank

* estimated wire loads, about 0.1 fF/um of routing
cwvbn VBN VSS 20f
cwvbp VBP VSS 40f
cwvcp VCP VSS 40f
cwvcn VCN VSS 30f
cwvcm VCM VSS 20f
cwpd PD VSS 15f
cwpdb PDB VSS 15f
cwsnk1 ISNK1X VSS 20f
cwsnk2 ISNK2X VSS 20f
cwsnkh ISNKH VSS 20f
cwsrc ISRC3X VSS 20f

.ends sevmir
