* Candidate fine-array element
* An lv NMOS capacitor with source and drain on VTUNE, its gate coupled to the tank through
* a MIM and biased from VB through rppd, so that its C-V step sits in the middle of VTUNE.
* The kit's m stands for the cell's devices instances of one varactor size, which it repeats line by line.
.subckt fine_element tank tune vb vss
+ mim=10 width=2 length=0.2 fingers=2 devices=4 resistor=20
xcoupling tank gate cap_cmim w={mim * 1u} l={mim * 1u}
xbias gate vb vss rppd w=0.5u l={resistor * 1u} b=0
xvaractor tune gate tune vss sg13_lv_nmos w={width * 1u} l={length * 1u} ng={fingers} m={devices}
.ends fine_element
