* Stand-in for the extracted bank: 40 fF across the tank and 20 fF more to the bits' level
.subckt quelt_capbank3 LP LN B0 B1 B2 VB VDD VSS
C1 LP LN 40f
C2 LP B2 40f
C3 LN B2 40f
C4 VB VSS 1p
.ends quelt_capbank3
