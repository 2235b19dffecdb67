* Stand-in for the extracted core: its cells and 5 fF of wiring across the tank
.subckt quelt_vco_core VDD VSS IBIAS B0 B1 B2 VTUNE LP LN LCT
C1 LP LN 135f
R1 LP LN 20k
C2 LP B2 40f
C3 LN B2 40f
R3 VDD IBIAS 5k
R4 VDD LCT 100
.ends quelt_vco_core
