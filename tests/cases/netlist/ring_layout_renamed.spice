* ring with its label renamed
.subckt ring VDD
.ends
