* sevmir_trim: the trimmed variant, a temperature-compensated current on a 6-bit trim

.subckt sevmir_trim VDD VSS PD ISNK1X ISNK2X ISNKH ISRC3X VCN VCP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5

* constant-gm side as in sevmir, its cascode gates kept inside
* Its VCN, VCNC here, cascodes the compensation's core copies.
xstartup VDD VSS PD PDB VBN VBP VCPC VCM sevmir_startup
xcore VDD VSS PD PDB VBN VBN VBP VCPC VCM sevmir_core
xbiasgen VDD VSS PD PDB VBP VCPC VCNC VCM sevmir_biasgen

* trimmed side, from NMOS copies on VBN
xztc VDD VSS PD PDB VBN VCNC VBPT VCP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 sevmir_ztc
xtrimbias VDD VSS PD PDB VBPT VCP VCN sevmir_trimbias
xbank VDD VSS PD VBPT VCP VCN ISNK1X ISNK2X ISNKH ISRC3X sevmir_bank

.ends sevmir_trim
