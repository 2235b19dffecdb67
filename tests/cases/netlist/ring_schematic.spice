* ring subcircuit
.subckt ring VSS
.ends ring
