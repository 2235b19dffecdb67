v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist ibd_mirror"
template="name=xmirror"
}
V {}
S {}
E {}
L 4 -60 -30 60 -30 {}
L 4 60 -30 60 30 {}
L 4 60 30 -60 30 {}
L 4 -60 30 -60 -30 {}
L 7 -80 0 -60 0 {}
L 7 60 0 80 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VCC dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
T {VCC} -55 -7 0 0 0.2 0.2 {}
T {OUT} 55 -7 0 1 0.2 0.2 {}
T {ibd_mirror} -50 -50 0 0 0.2 0.2 {}
T {@name} -30 35 0 0 0.2 0.2 {}
