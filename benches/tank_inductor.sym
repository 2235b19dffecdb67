v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist tank_inductor"
template="name=xinductor"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 7 -80 -20 -60 -20 {}
L 7 -80 20 -60 20 {}
L 7 60 0 80 0 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=LP dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=LN dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=LCT dir=inout}
T {LP} -55 -27 0 0 0.2 0.2 {}
T {LN} -55 13 0 0 0.2 0.2 {}
T {LCT} 55 -7 0 1 0.2 0.2 {}
T {tank_inductor} -50 -60 0 0 0.2 0.2 {}
T {@name} -30 45 0 0 0.2 0.2 {}
