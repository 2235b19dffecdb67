* Candidate fine-array element
* An lv NMOS capacitor with source and drain on VTUNE, its gate coupled to the tank through
* a MIM and biased from VB through rppd, so that its C-V step sits in the middle of VTUNE.
.subckt fine_element tank tune vb vss
+ mim=16 width=2 length=3 fingers=1 resistor=20
xcoupling tank gate cap_cmim w={mim * 1u} l={mim * 1u}
xbias gate vb vss rppd w=0.5u l={resistor * 1u} b=0
xvaractor tune gate tune vss sg13_lv_nmos w={width * 1u} l={length * 1u} ng={fingers}
.ends fine_element
