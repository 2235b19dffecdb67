* A netlist whose subcircuit has no end
.subckt quelt_finecap LP LN VTUNE VDD VSS
C1 LP LN 30f
