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
L 4 -120 -80 120 -80 {}
L 4 120 -80 120 80 {}
L 4 120 80 -120 80 {}
L 4 -120 80 -120 -80 {}
L 7 -140 -40 -120 -40 {}
L 7 -140 0 -120 0 {}
L 7 140 -40 120 -40 {}
L 7 140 0 120 0 {}
L 7 140 40 120 40 {}
B 5 137.5 -42.5 142.5 -37.5 {name=LP dir=inout}
B 5 137.5 -2.5 142.5 2.5 {name=LN dir=inout}
B 5 -142.5 -42.5 -137.5 -37.5 {name=VTUNE dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=VDD dir=inout}
B 5 137.5 37.5 142.5 42.5 {name=VSS dir=inout}
T {VTUNE} -115 -47 0 0 0.2 0.2 {}
T {VDD} -115 -7 0 0 0.2 0.2 {}
T {LP} 115 -47 0 1 0.2 0.2 {}
T {LN} 115 -7 0 1 0.2 0.2 {}
T {VSS} 115 33 0 1 0.2 0.2 {}
T {@symname} -60 -75 0 0 0.25 0.25 {}
T {@name} -20 85 0 0 0.25 0.25 {}
