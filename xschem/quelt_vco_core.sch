v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VCO core: cross-coupled pair, top mirror, coarse bank, fine array and the bank's off-state bias VB} -100 -620 0 0 0.4 0.4 {}
T {Sizes come from layout/sizes.tcl through xschem/sizes.tcl. The primitives' subcircuits are the ones their procedures write.} -100 -580 0 0 0.25 0.25 {}
T {The divider's unit count and the fixed MIM are checked against the drawn ones, so a change in layout/sizes.tcl fails the netlist.} -100 -555 0 0 0.25 0.25 {}
T {Ports} -560 -500 0 0 0.3 0.3 {}
C {iopin.sym} -520 -440 0 0 {name=p1 lab=VDD}
C {iopin.sym} -520 -400 0 0 {name=p2 lab=VSS}
C {iopin.sym} -520 -360 0 0 {name=p3 lab=IBIAS}
C {ipin.sym} -520 -320 0 0 {name=p4 lab=B0}
C {ipin.sym} -520 -280 0 0 {name=p5 lab=B1}
C {ipin.sym} -520 -240 0 0 {name=p6 lab=B2}
C {ipin.sym} -520 -200 0 0 {name=p7 lab=VTUNE}
C {iopin.sym} -520 -160 0 0 {name=p8 lab=LP}
C {iopin.sym} -520 -120 0 0 {name=p9 lab=LN}
C {iopin.sym} -520 -80 0 0 {name=p10 lab=LCT}
T {Pair and top mirror} -100 -500 0 0 0.3 0.3 {}
C {quelt_ccpair.sym} 100 -400 0 0 {name=xpair}
C {lab_pin.sym} -40 -420 0 0 {name=l1 lab=LP}
C {lab_pin.sym} -40 -380 0 0 {name=l2 lab=LN}
C {lab_pin.sym} 240 -420 0 1 {name=l3 lab=VSS}
C {quelt_pmirror.sym} 500 -400 0 0 {name=xmirror}
C {lab_pin.sym} 360 -420 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} 360 -380 0 0 {name=l5 lab=IBIAS}
C {lab_pin.sym} 640 -420 0 1 {name=l6 lab=LCT}
C {lab_pin.sym} 640 -380 0 1 {name=l7 lab=VSS}
T {Coarse bank and fine array} -100 -280 0 0 0.3 0.3 {}
C {quelt_capbank3.sym} 100 -120 0 0 {name=xbank}
C {lab_pin.sym} -40 -200 0 0 {name=l8 lab=B0}
C {lab_pin.sym} -40 -160 0 0 {name=l9 lab=B1}
C {lab_pin.sym} -40 -120 0 0 {name=l10 lab=B2}
C {lab_pin.sym} -40 -80 0 0 {name=l11 lab=VB}
C {lab_pin.sym} -40 -40 0 0 {name=l12 lab=VDD}
C {lab_pin.sym} 240 -200 0 1 {name=l13 lab=LP}
C {lab_pin.sym} 240 -160 0 1 {name=l14 lab=LN}
C {lab_pin.sym} 240 -120 0 1 {name=l15 lab=VSS}
C {quelt_finecap.sym} 500 -120 0 0 {name=xfine}
C {lab_pin.sym} 360 -160 0 0 {name=l16 lab=VTUNE}
C {lab_pin.sym} 360 -120 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 640 -160 0 1 {name=l18 lab=LP}
C {lab_pin.sym} 640 -120 0 1 {name=l19 lab=LN}
C {lab_pin.sym} 640 -80 0 1 {name=l20 lab=VSS}
T {Off-state bias VB: equal rppd units, 9 below VB and 3 above, decoupled by a MIM with its bottom plate on VB} -100 60 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 180 0 0 {name=RD1 w=0.5e-6 l="tcleval([quelt::size quelt_vco_core resistor][quelt::drawn quelt_vco_core lower 9][quelt::drawn quelt_vco_core upper 3]e-6)" model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 150 0 0 {name=l21 lab=DV1}
C {lab_pin.sym} 0 210 0 0 {name=l22 lab=VSS}
C {sg13g2_pr/rppd.sym} 80 180 0 0 {name=RD2 w=0.5e-6 l="tcleval([quelt::size quelt_vco_core resistor]e-6)" model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 150 0 0 {name=l23 lab=DV2}
C {lab_pin.sym} 80 210 0 0 {name=l24 lab=DV1}
C {sg13g2_pr/rppd.sym} 160 180 0 0 {name=RD3 w=0.5e-6 l="tcleval([quelt::size quelt_vco_core resistor]e-6)" model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 150 0 0 {name=l25 lab=DV3}
C {lab_pin.sym} 160 210 0 0 {name=l26 lab=DV2}
C {sg13g2_pr/rppd.sym} 240 180 0 0 {name=RD4 w=0.5e-6 l="tcleval([quelt::size quelt_vco_core resistor]e-6)" model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 150 0 0 {name=l27 lab=DV4}
C {lab_pin.sym} 240 210 0 0 {name=l28 lab=DV3}
C {sg13g2_pr/rppd.sym} 320 180 0 0 {name=RD5 w=0.5e-6 l="tcleval([quelt::size quelt_vco_core resistor]e-6)" model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 150 0 0 {name=l29 lab=DV5}
C {lab_pin.sym} 320 210 0 0 {name=l30 lab=DV4}
C {sg13g2_pr/rppd.sym} 400 180 0 0 {name=RD6 w=0.5e-6 l="tcleval([quelt::size quelt_vco_core resistor]e-6)" model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 150 0 0 {name=l31 lab=DV6}
C {lab_pin.sym} 400 210 0 0 {name=l32 lab=DV5}
C {sg13g2_pr/rppd.sym} 480 180 0 0 {name=RD7 w=0.5e-6 l="tcleval([quelt::size quelt_vco_core resistor]e-6)" model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 150 0 0 {name=l33 lab=DV7}
C {lab_pin.sym} 480 210 0 0 {name=l34 lab=DV6}
C {sg13g2_pr/rppd.sym} 560 180 0 0 {name=RD8 w=0.5e-6 l="tcleval([quelt::size quelt_vco_core resistor]e-6)" model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 150 0 0 {name=l35 lab=DV8}
C {lab_pin.sym} 560 210 0 0 {name=l36 lab=DV7}
C {sg13g2_pr/rppd.sym} 640 180 0 0 {name=RD9 w=0.5e-6 l="tcleval([quelt::size quelt_vco_core resistor]e-6)" model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 150 0 0 {name=l37 lab=VB}
C {lab_pin.sym} 640 210 0 0 {name=l38 lab=DV8}
C {sg13g2_pr/rppd.sym} 720 180 0 0 {name=RD10 w=0.5e-6 l="tcleval([quelt::size quelt_vco_core resistor]e-6)" model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 150 0 0 {name=l39 lab=DV10}
C {lab_pin.sym} 720 210 0 0 {name=l40 lab=VB}
C {sg13g2_pr/rppd.sym} 800 180 0 0 {name=RD11 w=0.5e-6 l="tcleval([quelt::size quelt_vco_core resistor]e-6)" model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 150 0 0 {name=l41 lab=DV11}
C {lab_pin.sym} 800 210 0 0 {name=l42 lab=DV10}
C {sg13g2_pr/rppd.sym} 880 180 0 0 {name=RD12 w=0.5e-6 l="tcleval([quelt::size quelt_vco_core resistor]e-6)" model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 150 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 880 210 0 0 {name=l44 lab=DV11}
C {sg13g2_pr/cap_cmim.sym} 1000 180 0 0 {name=CVB model=cap_cmim w="tcleval([quelt::size quelt_vco_core decap][quelt::drawn quelt_vco_core fixed 0]e-6)" l="tcleval([quelt::size quelt_vco_core decap]e-6)" m=1 spiceprefix=X}
C {lab_pin.sym} 1000 150 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 1000 210 0 0 {name=l46 lab=VB}
