v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -100 120 -100 {}
L 4 120 -100 120 100 {}
L 4 120 100 -120 100 {}
L 4 -120 100 -120 -100 {}
L 7 -140 -60 -120 -60 {}
L 7 -140 -20 -120 -20 {}
L 7 120 -60 140 -60 {}
L 7 120 -20 140 -20 {}
L 7 -140 40 -120 40 {}
L 7 -140 80 -120 80 {}
L 7 120 80 140 80 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=INP dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=INN dir=in}
B 5 137.5 -62.5 142.5 -57.5 {name=OUTP dir=out}
B 5 137.5 -22.5 142.5 -17.5 {name=OUTN dir=out}
B 5 -142.5 37.5 -137.5 42.5 {name=VCC dir=inout}
B 5 -142.5 77.5 -137.5 82.5 {name=IBD dir=inout}
B 5 137.5 77.5 142.5 82.5 {name=VSS dir=inout}
T {INP} -115 -67 0 0 0.2 0.2 {}
T {INN} -115 -27 0 0 0.2 0.2 {}
T {OUTP} 115 -67 0 1 0.2 0.2 {}
T {OUTN} 115 -27 0 1 0.2 0.2 {}
T {VCC} -115 33 0 0 0.2 0.2 {}
T {IBD} -115 73 0 0 0.2 0.2 {}
T {VSS} 115 73 0 1 0.2 0.2 {}
T {@symname} -60 -95 0 0 0.25 0.25 {}
T {@name} -20 105 0 0 0.25 0.25 {}
