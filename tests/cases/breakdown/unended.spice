* Unit whose subcircuit never ends
.subckt quelt_capunit LP LN EN VB VDD VSS
XCP LP sp cap_cmim w=10u l=10u
XCN LN sn cap_cmim w=10u l=10u
