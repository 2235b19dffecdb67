* A netlist that writes the fine array twice
.subckt quelt_finecap LP LN VTUNE VDD VSS
C1 LP LN 30f
.ends quelt_finecap
.subckt quelt_finecap LP LN VTUNE VDD VSS
C1 LP LN 30f
.ends quelt_finecap
