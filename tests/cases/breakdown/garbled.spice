* Unit with a capacitor whose value does not parse
.subckt quelt_capunit LP LN EN VB VDD VSS
XCP LP sp cap_cmim w=10u l=10u
XCN LN sn cap_cmim w=10u l=10u
Cw0 sp sn two
.ends quelt_capunit
