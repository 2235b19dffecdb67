* npn pair as written by the package
.subckt npnpair C1 C2 B1 B2 E VSS
XQ1 C1 B1 E VSS npn13G2 Nx=5 le=0.9u
XQ2 C2 B2 E VSS npn13G2 Nx=5 le=0.9u
.ends npnpair
