* Another cell
.subckt quelt_pmirror VDD IBIAS OUT VSS
X0 OUT IBIAS VDD VDD sg13_lv_pmos w=1u l=0.3u
.ends quelt_pmirror
