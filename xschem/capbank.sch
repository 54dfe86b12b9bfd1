v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {capbank: 3-bit binary differential switched cmim bank plus the fixed tank cmim.} -600 -400 0 0 0.25 0.25 {}
T {Ports: LP, LN (tank nodes, VDD +- A/2), B0..B2 (bit gates, 0..VDDL from dbuf Y; B2 MSB), B0B..B2B (inverse, dbuf YB),} -600 -378 0 0 0.25 0.25 {}
T {VDD (not used inside: off plates are biased from BnB = VDDL, see RA/RB), VSS. Code 7 = most capacitance.} -600 -356 0 0 0.25 0.25 {}
T {Each bit: Cb from LP and from LN to bottom plates PAn/PBn, one hv NMOS between the plates (differential: sees A/2 each side),} -600 -334 0 0 0.25 0.25 {}
T {plates biased through rppd from BnB: a resistor to VDD itself would hold the switch off (VGS = VDDL - VDD < 0) in its on state.} -600 -312 0 0 0.25 0.25 {}
T {Design figures (capbank_c, tt): dC per node 0.14 / 0.28 / 0.56 pF, off part ~0.48 pF, G on ~0.17 / 0.33 / 0.67 mS per node.} -600 -290 0 0 0.25 0.25 {}
C {iopin.sym} -560 -228 0 0 {name=p1 lab=LP}
C {iopin.sym} -560 -208 0 0 {name=p2 lab=LN}
C {ipin.sym} -560 -188 0 0 {name=p3 lab=B0}
C {ipin.sym} -560 -168 0 0 {name=p4 lab=B1}
C {ipin.sym} -560 -148 0 0 {name=p5 lab=B2}
C {ipin.sym} -560 -128 0 0 {name=p6 lab=B0B}
C {ipin.sym} -560 -108 0 0 {name=p7 lab=B1B}
C {ipin.sym} -560 -88 0 0 {name=p8 lab=B2B}
C {iopin.sym} -560 -68 0 0 {name=p9 lab=VDD}
C {iopin.sym} -560 -48 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -400 72 0 0 {name=CP0 model=cap_cmim w=11.71e-6 l=11.71e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -400 42 0 0 {name=l1 lab=LP}
C {lab_pin.sym} -400 102 0 0 {name=l2 lab=PA0}
T {CP0 0.206 pF (11.71 um square): bit 0 top plate on LP.} -340 12 0 0 0.2 0.2 {}
T {Switched dC per node = Cb^2/(Cb+Cj) = 1 x 0.14 pF (Cj ~0.65 fF/um of switch, 10 um units).} -340 28 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 72 0 0 {name=CN0 model=cap_cmim w=11.71e-6 l=11.71e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 42 0 0 {name=l3 lab=LN}
C {lab_pin.sym} 300 102 0 0 {name=l4 lab=PB0}
T {CN0: mirror of CP0 on LN.} 360 12 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 72 0 0 {name=MS0 l=0.45u w=10u ng=1 m=15 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 42 0 0 {name=l5 lab=PA0}
C {lab_pin.sym} 980 72 0 0 {name=l6 lab=B0}
C {lab_pin.sym} 1020 102 0 0 {name=l7 lab=PB0}
C {lab_pin.sym} 1020 72 0 0 {name=l8 lab=VSS}
T {MS0 150 um/0.45 hv as 15 x 10 um: Ron ~ 5.7 kohm*um/W = 38 ohm at VGS = VDDL;} 1060 12 0 0 0.2 0.2 {}
T {on, node sees Cb with Ron/2 to the differential virtual ground: G = w^2 Cb^2 Ron/2.} 1060 28 0 0 0.2 0.2 {}
T {Ron*Cb constant over bits; hv as the floating plates swing to VDDL + A/2.} 1060 44 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 72 0 0 {name=RA0 w=0.5e-6 l=77.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 42 0 0 {name=l9 lab=PA0}
C {lab_pin.sym} 1700 102 0 0 {name=l10 lab=B0B}
T {RA0 40 kohm: plate bias from B0B: bit off -> VDDL (junctions reversed by ~VDDL - 0.3 V swing),} 1760 12 0 0 0.2 0.2 {}
T {bit on -> 0 V (switch VGS = VDDL). R*(Cb+Cj) ~ 10 ns settling; loss off ~0.58/R per node.} 1760 28 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 332 0 0 {name=RB0 w=0.5e-6 l=77.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 302 0 0 {name=l11 lab=PB0}
C {lab_pin.sym} -400 362 0 0 {name=l12 lab=B0B}
T {RB0: as RA0 on the LN side.} -340 272 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 332 0 0 {name=CP1 model=cap_cmim w=16.57e-6 l=16.57e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 302 0 0 {name=l13 lab=LP}
C {lab_pin.sym} 300 362 0 0 {name=l14 lab=PA1}
T {CP1 0.412 pF (16.57 um square): bit 1 top plate on LP.} 360 272 0 0 0.2 0.2 {}
T {Switched dC per node = Cb^2/(Cb+Cj) = 2 x 0.14 pF (Cj ~0.65 fF/um of switch, 10 um units).} 360 288 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 332 0 0 {name=CN1 model=cap_cmim w=16.57e-6 l=16.57e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 302 0 0 {name=l15 lab=LN}
C {lab_pin.sym} 1000 362 0 0 {name=l16 lab=PB1}
T {CN1: mirror of CP1 on LN.} 1060 272 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 332 0 0 {name=MS1 l=0.45u w=10u ng=1 m=30 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 302 0 0 {name=l17 lab=PA1}
C {lab_pin.sym} 1680 332 0 0 {name=l18 lab=B1}
C {lab_pin.sym} 1720 362 0 0 {name=l19 lab=PB1}
C {lab_pin.sym} 1720 332 0 0 {name=l20 lab=VSS}
T {MS1 300 um/0.45 hv as 30 x 10 um: Ron ~ 5.7 kohm*um/W = 19 ohm at VGS = VDDL;} 1760 272 0 0 0.2 0.2 {}
T {on, node sees Cb with Ron/2 to the differential virtual ground: G = w^2 Cb^2 Ron/2.} 1760 288 0 0 0.2 0.2 {}
T {Ron*Cb constant over bits; hv as the floating plates swing to VDDL + A/2.} 1760 304 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 592 0 0 {name=RA1 w=0.5e-6 l=38.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 562 0 0 {name=l21 lab=PA1}
C {lab_pin.sym} -400 622 0 0 {name=l22 lab=B1B}
T {RA1 20 kohm: plate bias from B1B: bit off -> VDDL (junctions reversed by ~VDDL - 0.3 V swing),} -340 532 0 0 0.2 0.2 {}
T {bit on -> 0 V (switch VGS = VDDL). R*(Cb+Cj) ~ 10 ns settling; loss off ~0.58/R per node.} -340 548 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 592 0 0 {name=RB1 w=0.5e-6 l=38.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 562 0 0 {name=l23 lab=PB1}
C {lab_pin.sym} 300 622 0 0 {name=l24 lab=B1B}
T {RB1: as RA1 on the LN side.} 360 532 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 592 0 0 {name=CP2 model=cap_cmim w=23.43e-6 l=23.43e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 562 0 0 {name=l25 lab=LP}
C {lab_pin.sym} 1000 622 0 0 {name=l26 lab=PA2}
T {CP2 0.823 pF (23.43 um square): bit 2 top plate on LP.} 1060 532 0 0 0.2 0.2 {}
T {Switched dC per node = Cb^2/(Cb+Cj) = 4 x 0.14 pF (Cj ~0.65 fF/um of switch, 10 um units).} 1060 548 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 592 0 0 {name=CN2 model=cap_cmim w=23.43e-6 l=23.43e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 562 0 0 {name=l27 lab=LN}
C {lab_pin.sym} 1700 622 0 0 {name=l28 lab=PB2}
T {CN2: mirror of CP2 on LN.} 1760 532 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 852 0 0 {name=MS2 l=0.45u w=10u ng=1 m=60 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 822 0 0 {name=l29 lab=PA2}
C {lab_pin.sym} -420 852 0 0 {name=l30 lab=B2}
C {lab_pin.sym} -380 882 0 0 {name=l31 lab=PB2}
C {lab_pin.sym} -380 852 0 0 {name=l32 lab=VSS}
T {MS2 600 um/0.45 hv as 60 x 10 um: Ron ~ 5.7 kohm*um/W = 10 ohm at VGS = VDDL;} -340 792 0 0 0.2 0.2 {}
T {on, node sees Cb with Ron/2 to the differential virtual ground: G = w^2 Cb^2 Ron/2.} -340 808 0 0 0.2 0.2 {}
T {Ron*Cb constant over bits; hv as the floating plates swing to VDDL + A/2.} -340 824 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 852 0 0 {name=RA2 w=0.5e-6 l=19.19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 822 0 0 {name=l33 lab=PA2}
C {lab_pin.sym} 300 882 0 0 {name=l34 lab=B2B}
T {RA2 10 kohm: plate bias from B2B: bit off -> VDDL (junctions reversed by ~VDDL - 0.3 V swing),} 360 792 0 0 0.2 0.2 {}
T {bit on -> 0 V (switch VGS = VDDL). R*(Cb+Cj) ~ 10 ns settling; loss off ~0.58/R per node.} 360 808 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 852 0 0 {name=RB2 w=0.5e-6 l=19.19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 822 0 0 {name=l35 lab=PB2}
C {lab_pin.sym} 1000 882 0 0 {name=l36 lab=B2B}
T {RB2: as RA2 on the LN side.} 1060 792 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 852 0 0 {name=CFP model=cap_cmim w=34.74e-6 l=34.74e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 822 0 0 {name=l37 lab=LP}
C {lab_pin.sym} 1700 882 0 0 {name=l38 lab=VSS}
T {CFP/CFN: fixed tank cap, 1.81 pF per node (34.74 um square): sets 2.44 GHz between codes 3 and 4 at tt in the whole circuit (cal_high run A).} 1760 792 0 0 0.2 0.2 {}
T {Budget 4.21 pF per node at tt mid-code: pair 1.3, detector 0.28, load 0.02, wiring 0.2, this bank off + half switched ~0.8;} 1760 808 0 0 0.2 0.2 {}
T {1.5 pF from that budget left the whole circuit 0.3 pF short (2.443 GHz only at code 5); 1.81 pF after cal_high run A.} 1760 824 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -400 1112 0 0 {name=CFN model=cap_cmim w=34.74e-6 l=34.74e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -400 1082 0 0 {name=l39 lab=LN}
C {lab_pin.sym} -400 1142 0 0 {name=l40 lab=VSS}
T {CFN: fixed tank cap on LN, equal to CFP.} -340 1052 0 0 0.2 0.2 {}
