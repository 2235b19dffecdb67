* Stand-in for the fine array's written subcircuit
.subckt quelt_finecap LP LN VTUNE VDD VSS
XCP1 LP GP1 cap_cmim w=14u l=14u
.ends quelt_finecap
