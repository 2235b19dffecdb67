* A cell with no MOS device
.subckt bank LP LN B0 B1 VDD VSS
XR1 LP LN VSS rppd w=0.5u l=5u b=0
XC1 LP LN cap_cmim w=5u l=5u
.ends bank
