v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -180 120 -180 {}
L 4 120 -180 120 180 {}
L 4 120 180 -120 180 {}
L 4 -120 180 -120 -180 {}
L 7 -140 -140 -120 -140 {}
L 7 -140 -100 -120 -100 {}
L 7 -140 -60 -120 -60 {}
L 7 -140 -20 -120 -20 {}
L 7 -140 20 -120 20 {}
L 7 -140 60 -120 60 {}
L 7 -140 100 -120 100 {}
L 7 -140 140 -120 140 {}
L 7 120 -140 140 -140 {}
L 7 120 -100 140 -100 {}
L 7 120 -60 140 -60 {}
L 7 120 -20 140 -20 {}
L 7 120 20 140 20 {}
L 7 120 100 140 100 {}
B 5 -142.5 -142.5 -137.5 -137.5 {name=VDD dir=inout}
B 5 137.5 97.5 142.5 102.5 {name=VSS dir=inout}
B 5 -142.5 -102.5 -137.5 -97.5 {name=IBIAS dir=inout}
B 5 -142.5 -62.5 -137.5 -57.5 {name=B0 dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=B1 dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=B2 dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=VTUNE dir=in}
B 5 137.5 -142.5 142.5 -137.5 {name=LP dir=inout}
B 5 137.5 -102.5 142.5 -97.5 {name=LN dir=inout}
B 5 137.5 -62.5 142.5 -57.5 {name=LCT dir=inout}
B 5 -142.5 97.5 -137.5 102.5 {name=VCC dir=inout}
B 5 -142.5 137.5 -137.5 142.5 {name=IBD dir=inout}
B 5 137.5 -22.5 142.5 -17.5 {name=OUTP dir=out}
B 5 137.5 17.5 142.5 22.5 {name=OUTN dir=out}
T {VDD} -115 -147 0 0 0.2 0.2 {}
T {IBIAS} -115 -107 0 0 0.2 0.2 {}
T {B0} -115 -67 0 0 0.2 0.2 {}
T {B1} -115 -27 0 0 0.2 0.2 {}
T {B2} -115 13 0 0 0.2 0.2 {}
T {VTUNE} -115 53 0 0 0.2 0.2 {}
T {VCC} -115 93 0 0 0.2 0.2 {}
T {IBD} -115 133 0 0 0.2 0.2 {}
T {LP} 115 -147 0 1 0.2 0.2 {}
T {LN} 115 -107 0 1 0.2 0.2 {}
T {LCT} 115 -67 0 1 0.2 0.2 {}
T {OUTP} 115 -27 0 1 0.2 0.2 {}
T {OUTN} 115 13 0 1 0.2 0.2 {}
T {VSS} 115 93 0 1 0.2 0.2 {}
T {@symname} -60 -175 0 0 0.25 0.25 {}
T {@name} -20 185 0 0 0.25 0.25 {}
