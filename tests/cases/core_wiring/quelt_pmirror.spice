* Stand-in for the extracted mirror: a resistor for the bias and one for the tail
.subckt quelt_pmirror VDD IBIAS OUT VSS
R1 VDD IBIAS 5k
R2 VDD OUT 100
.ends quelt_pmirror
