* ring as Magic extracts it
.subckt ring VSS
.ends
