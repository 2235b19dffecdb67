* Stand-in for the extracted fine array
.subckt quelt_finecap LP LN VTUNE VDD VSS
C1 LP LN 30f
.ends quelt_finecap
