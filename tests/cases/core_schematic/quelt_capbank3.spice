* Stand-in for the bank's written subcircuit, with its unit ahead of it
.subckt quelt_capbank3_unit LP LN EN VB VDD VSS
XCP LP SP cap_cmim w=7.2u l=7.2u
.ends quelt_capbank3_unit
.subckt quelt_capbank3 LP LN B0 B1 B2 VB VDD VSS
XU1 LP LN B2 VB VDD VSS quelt_capbank3_unit
.ends quelt_capbank3
