v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator: lv StrongARM with a PMOS input pair, then a NOR SR latch} -600 -400 0 0 0.25 0.25 {}
C {ipin.sym} -560 -250 0 0 {name=p1 lab=CLK}
C {ipin.sym} -560 -230 0 0 {name=p2 lab=PK}
C {ipin.sym} -560 -210 0 0 {name=p3 lab=REF}
C {opin.sym} -560 -190 0 0 {name=p4 lab=CMP}
C {iopin.sym} -560 -170 0 0 {name=p5 lab=VDDL}
C {iopin.sym} -560 -150 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -30 0 0 {name=MT l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -60 0 0 {name=l1 lab=VDDL}
C {lab_pin.sym} -420 -30 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} -380 0 0 0 {name=l3 lab=T}
C {lab_pin.sym} -380 -30 0 0 {name=l4 lab=VDDL}
T {MT 12/0.13 lv: tail switch, on while CLK is low; ~0.6 mA peak integrates in ~1 ns: decision 2.0-3.2 ns at tt (budget 5 ns).} -340 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -30 0 0 {name=M1 l=0.5u w=30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -60 0 0 {name=l5 lab=T}
C {lab_pin.sym} 280 -30 0 0 {name=l6 lab=PK}
C {lab_pin.sym} 320 0 0 0 {name=l7 lab=X1}
C {lab_pin.sym} 320 -30 0 0 {name=l8 lab=T}
T {M1 30/0.5 lv PMOS input (PK): 15 um2, sigma dVt 0.80 mV (2.2 mV.um x sqrt(2/15); 0.91-1.17 mV measured, 30 seeds); W/L 60 for gm/I, so latch offsets} 360 -90 0 0 0.2 0.2 {}
T {shrink referred to the input. PMOS as PK/REF sit at 0.15-0.6 V (at 0.6 V, V_SG nears V_T: 9 ns); well on T (no body effect). Apart from M2.} 360 -74 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -30 0 0 {name=M2 l=0.5u w=30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -60 0 0 {name=l9 lab=T}
C {lab_pin.sym} 980 -30 0 0 {name=l10 lab=REF}
C {lab_pin.sym} 1020 0 0 0 {name=l11 lab=X2}
C {lab_pin.sym} 1020 -30 0 0 {name=l12 lab=T}
T {M2 30/0.5 lv PMOS input (REF): matched to M1.} 1060 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -30 0 0 {name=M3 l=0.26u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -60 0 0 {name=l13 lab=X1}
C {lab_pin.sym} 1680 -30 0 0 {name=l14 lab=OB}
C {lab_pin.sym} 1720 0 0 0 {name=l15 lab=OA}
C {lab_pin.sym} 1720 -30 0 0 {name=l16 lab=VDDL}
T {M3/M4 4/0.26 lv: cross-coupled PMOS of the latch; small for speed (8/0.5 slowed the decision} 1760 -90 0 0 0.2 0.2 {}
T {at 0.47 V to 4 ns); their offset is divided by the input stage gain.} 1760 -74 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 230 0 0 {name=M4 l=0.26u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 200 0 0 {name=l17 lab=X2}
C {lab_pin.sym} -420 230 0 0 {name=l18 lab=OA}
C {lab_pin.sym} -380 260 0 0 {name=l19 lab=OB}
C {lab_pin.sym} -380 230 0 0 {name=l20 lab=VDDL}
T {M4: as M3.} -340 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 230 0 0 {name=M5 l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 200 0 0 {name=l21 lab=OA}
C {lab_pin.sym} 280 230 0 0 {name=l22 lab=OB}
C {lab_pin.sym} 320 260 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 320 230 0 0 {name=l24 lab=VSS}
T {M5/M6 2/0.26 lv: cross-coupled NMOS; hold the loser at 0.} 360 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 230 0 0 {name=M6 l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 200 0 0 {name=l25 lab=OB}
C {lab_pin.sym} 980 230 0 0 {name=l26 lab=OA}
C {lab_pin.sym} 1020 260 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 1020 230 0 0 {name=l28 lab=VSS}
T {M6: as M5.} 1060 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 230 0 0 {name=MR1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 200 0 0 {name=l29 lab=OA}
C {lab_pin.sym} 1680 230 0 0 {name=l30 lab=CLK}
C {lab_pin.sym} 1720 260 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1720 230 0 0 {name=l32 lab=VSS}
T {MR1-MR4 1/0.13 lv: reset OA, OB, X1, X2 to 0 while CLK is high} 1760 170 0 0 0.2 0.2 {}
T {(outputs low in reset: the NOR latch holds).} 1760 186 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 490 0 0 {name=MR2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 460 0 0 {name=l33 lab=OB}
C {lab_pin.sym} -420 490 0 0 {name=l34 lab=CLK}
C {lab_pin.sym} -380 520 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} -380 490 0 0 {name=l36 lab=VSS}
T {MR2: reset OB.} -340 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 490 0 0 {name=MR3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 460 0 0 {name=l37 lab=X1}
C {lab_pin.sym} 280 490 0 0 {name=l38 lab=CLK}
C {lab_pin.sym} 320 520 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 320 490 0 0 {name=l40 lab=VSS}
T {MR3: reset X1 (no memory of the last decision).} 360 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 490 0 0 {name=MR4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 460 0 0 {name=l41 lab=X2}
C {lab_pin.sym} 980 490 0 0 {name=l42 lab=CLK}
C {lab_pin.sym} 1020 520 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1020 490 0 0 {name=l44 lab=VSS}
T {MR4: reset X2.} 1060 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 490 0 0 {name=MD1 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 460 0 0 {name=l45 lab=X2}
C {lab_pin.sym} 1680 490 0 0 {name=l46 lab=PK}
C {lab_pin.sym} 1720 520 0 0 {name=l47 lab=X2}
C {lab_pin.sym} 1720 490 0 0 {name=l48 lab=VDDL}
T {MD1 10/0.13 lv dummy: gate PK, source and drain on X2 (20 um of overlap against M2's 30 um drain} 1760 430 0 0 0.2 0.2 {}
T {overlap): PK and REF see about the same charge from X1 and X2 (kickback common-mode).} 1760 446 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 750 0 0 {name=MD2 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 720 0 0 {name=l49 lab=X1}
C {lab_pin.sym} -420 750 0 0 {name=l50 lab=REF}
C {lab_pin.sym} -380 780 0 0 {name=l51 lab=X1}
C {lab_pin.sym} -380 750 0 0 {name=l52 lab=VDDL}
T {MD2 10/0.13 lv dummy: gate REF, source and drain on X1.} -340 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 750 0 0 {name=MLP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 720 0 0 {name=l53 lab=VDDL}
C {lab_pin.sym} 280 750 0 0 {name=l54 lab=OA}
C {lab_pin.sym} 320 780 0 0 {name=l55 lab=LA}
C {lab_pin.sym} 320 750 0 0 {name=l56 lab=VDDL}
T {NOR SR latch (R6: outputs low in reset = hold). CMP = NOR(OA, QB):} 360 690 0 0 0.2 0.2 {}
T {MLP1/MLP2 2/0.13 series PMOS, MLN1/MLN2 1/0.13 NMOS. OA high (PK < REF) resets CMP.} 360 706 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 750 0 0 {name=MLP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 720 0 0 {name=l57 lab=LA}
C {lab_pin.sym} 980 750 0 0 {name=l58 lab=QB}
C {lab_pin.sym} 1020 780 0 0 {name=l59 lab=CMP}
C {lab_pin.sym} 1020 750 0 0 {name=l60 lab=VDDL}
T {MLP2: series PMOS, gate QB.} 1060 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 750 0 0 {name=MLN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 720 0 0 {name=l61 lab=CMP}
C {lab_pin.sym} 1680 750 0 0 {name=l62 lab=OA}
C {lab_pin.sym} 1720 780 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1720 750 0 0 {name=l64 lab=VSS}
T {MLN1: OA pulls CMP low.} 1760 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 1010 0 0 {name=MLN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 980 0 0 {name=l65 lab=CMP}
C {lab_pin.sym} -420 1010 0 0 {name=l66 lab=QB}
C {lab_pin.sym} -380 1040 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} -380 1010 0 0 {name=l68 lab=VSS}
T {MLN2: QB pulls CMP low.} -340 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1010 0 0 {name=MLP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 980 0 0 {name=l69 lab=VDDL}
C {lab_pin.sym} 280 1010 0 0 {name=l70 lab=OB}
C {lab_pin.sym} 320 1040 0 0 {name=l71 lab=LB}
C {lab_pin.sym} 320 1010 0 0 {name=l72 lab=VDDL}
T {QB = NOR(OB, CMP): mirror of the CMP gate; OB (PK > REF) sets CMP.} 360 950 0 0 0.2 0.2 {}
T {OB loads the same gate position as OA: equal load on both latch outputs.} 360 966 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1010 0 0 {name=MLP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 980 0 0 {name=l73 lab=LB}
C {lab_pin.sym} 980 1010 0 0 {name=l74 lab=CMP}
C {lab_pin.sym} 1020 1040 0 0 {name=l75 lab=QB}
C {lab_pin.sym} 1020 1010 0 0 {name=l76 lab=VDDL}
T {MLP4: series PMOS, gate CMP.} 1060 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1010 0 0 {name=MLN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 980 0 0 {name=l77 lab=QB}
C {lab_pin.sym} 1680 1010 0 0 {name=l78 lab=OB}
C {lab_pin.sym} 1720 1040 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1720 1010 0 0 {name=l80 lab=VSS}
T {MLN3: OB pulls QB low.} 1760 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 1270 0 0 {name=MLN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 1240 0 0 {name=l81 lab=QB}
C {lab_pin.sym} -420 1270 0 0 {name=l82 lab=CMP}
C {lab_pin.sym} -380 1300 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} -380 1270 0 0 {name=l84 lab=VSS}
T {MLN4: CMP pulls QB low.} -340 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1270 0 0 {name=MCA l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1240 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 280 1270 0 0 {name=l86 lab=LA}
C {lab_pin.sym} 320 1300 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 320 1270 0 0 {name=l88 lab=VSS}
T {MCA 1/1 gate cap (~15 fF) on LA: when OA rises with MLP1 and MLP2 off, LA's gate-drain coupling kicked it} 360 1210 0 0 0.2 0.2 {}
T {0.17 V above VDDLC (MLP2 at 1.37 V, ss/-40 C/1.32 V); with MCA the kick is 0.03 V; more C slows the latch at slow.} 360 1226 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1270 0 0 {name=MCB l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1240 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 980 1270 0 0 {name=l90 lab=LB}
C {lab_pin.sym} 1020 1300 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 1020 1270 0 0 {name=l92 lab=VSS}
T {MCB: the same on LB (MLP4 1.41 V without it).} 1060 1210 0 0 0.2 0.2 {}
