* Unit without a MIM on LN
.subckt quelt_capunit LP LN EN VB VDD VSS
XCP LP sp cap_cmim w=10u l=10u
Cw0 sp LN 2e-15
.ends quelt_capunit
