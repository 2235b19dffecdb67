v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Assembled VCO: core with the output driver on the tank nodes} -100 -520 0 0 0.4 0.4 {}
T {LP and LN run from the core's tank buses to the driver's inputs. LCT goes out to the inductor's centre tap.} -100 -480 0 0 0.25 0.25 {}
T {Ports} -560 -420 0 0 0.3 0.3 {}
C {iopin.sym} -520 -360 0 0 {name=p1 lab=VDD}
C {iopin.sym} -520 -320 0 0 {name=p2 lab=VSS}
C {iopin.sym} -520 -280 0 0 {name=p3 lab=IBIAS}
C {ipin.sym} -520 -240 0 0 {name=p4 lab=B0}
C {ipin.sym} -520 -200 0 0 {name=p5 lab=B1}
C {ipin.sym} -520 -160 0 0 {name=p6 lab=B2}
C {ipin.sym} -520 -120 0 0 {name=p7 lab=VTUNE}
C {iopin.sym} -520 -80 0 0 {name=p8 lab=LP}
C {iopin.sym} -520 -40 0 0 {name=p9 lab=LN}
C {iopin.sym} -520 0 0 0 {name=p10 lab=LCT}
C {iopin.sym} -520 40 0 0 {name=p11 lab=VCC}
C {iopin.sym} -520 80 0 0 {name=p12 lab=IBD}
C {opin.sym} -500 120 0 0 {name=p13 lab=OUTP}
C {opin.sym} -500 160 0 0 {name=p14 lab=OUTN}
T {Core} -100 -420 0 0 0.3 0.3 {}
C {quelt_vco_core.sym} 100 -200 0 0 {name=xcore}
C {lab_pin.sym} -40 -300 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -40 -260 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} -40 -220 0 0 {name=l3 lab=B0}
C {lab_pin.sym} -40 -180 0 0 {name=l4 lab=B1}
C {lab_pin.sym} -40 -140 0 0 {name=l5 lab=B2}
C {lab_pin.sym} -40 -100 0 0 {name=l6 lab=VTUNE}
C {lab_pin.sym} 240 -300 0 1 {name=l7 lab=LP}
C {lab_pin.sym} 240 -260 0 1 {name=l8 lab=LN}
C {lab_pin.sym} 240 -220 0 1 {name=l9 lab=LCT}
C {lab_pin.sym} 240 -100 0 1 {name=l10 lab=VSS}
T {Output driver} 400 -420 0 0 0.3 0.3 {}
C {quelt_vco_drv.sym} 600 -240 0 0 {name=xdriver}
C {lab_pin.sym} 460 -300 0 0 {name=l11 lab=LP}
C {lab_pin.sym} 460 -260 0 0 {name=l12 lab=LN}
C {lab_pin.sym} 460 -200 0 0 {name=l13 lab=VCC}
C {lab_pin.sym} 460 -160 0 0 {name=l14 lab=IBD}
C {lab_pin.sym} 740 -300 0 1 {name=l15 lab=OUTP}
C {lab_pin.sym} 740 -260 0 1 {name=l16 lab=OUTN}
C {lab_pin.sym} 740 -160 0 1 {name=l17 lab=VSS}
