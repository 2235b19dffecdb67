* a subcircuit that holds itself
.subckt bank LP LN B0 B1 VSS
XU1 LP LN B0 B1 VSS bank
.ends bank
