* A series RC and a resistor across the inputs, with 10 fF from each input to VSS
.subckt quelt_vco_drv INP INN OUTP OUTN VCC IBD VSS
R1 INP INN 2k
C1 INP__a INN__a 100f
Rw1 INP INP__a 25
Rw2 INN INN__a 25
Cw1 INP VSS 10f
Cw2 INN VSS 10f
Rout1 OUTP VSS 1k
Rout2 OUTN VSS 1k
Rbias IBD VSS 10k
Rsupply VCC VSS 10k
.ends quelt_vco_drv
