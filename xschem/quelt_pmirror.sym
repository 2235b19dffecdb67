v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -120 -60 120 -60 {}
L 4 120 -60 120 60 {}
L 4 120 60 -120 60 {}
L 4 -120 60 -120 -60 {}
L 7 -140 -20 -120 -20 {}
L 7 -140 20 -120 20 {}
L 7 140 -20 120 -20 {}
L 7 140 20 120 20 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=VDD dir=inout}
B 5 -142.5 17.5 -137.5 22.5 {name=IBIAS dir=inout}
B 5 137.5 -22.5 142.5 -17.5 {name=OUT dir=inout}
B 5 137.5 17.5 142.5 22.5 {name=VSS dir=inout}
T {VDD} -115 -27 0 0 0.2 0.2 {}
T {IBIAS} -115 13 0 0 0.2 0.2 {}
T {OUT} 115 -27 0 1 0.2 0.2 {}
T {VSS} 115 13 0 1 0.2 0.2 {}
T {@symname} -60 -55 0 0 0.25 0.25 {}
T {@name} -20 65 0 0 0.25 0.25 {}
