* A fine array with no varactor, so nothing to write in the RF form
.subckt quelt_finecap LP LN VTUNE VDD VSS
XC1 LP GP1 cap_cmim w=5u l=5u
XC2 LN GN1 cap_cmim w=5u l=5u
.ends quelt_finecap
