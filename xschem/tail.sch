v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tail: 5-bit tail current DAC with a 17-unit pedestal, its replica loop and gate-line driver} -800 -1000 0 0 0.3 0.3 {}
C {iopin.sym} -800 -720 0 0 {name=p1 lab=TAIL}
C {iopin.sym} -800 -690 0 0 {name=p2 lab=IREF}
C {ipin.sym} -800 -660 0 0 {name=p3 lab=EN}
C {ipin.sym} -800 -630 0 0 {name=p4 lab=ENB}
C {ipin.sym} -800 -600 0 0 {name=p5 lab=D0}
C {ipin.sym} -800 -570 0 0 {name=p6 lab=D1}
C {ipin.sym} -800 -540 0 0 {name=p7 lab=D2}
C {ipin.sym} -800 -510 0 0 {name=p8 lab=D3}
C {ipin.sym} -800 -480 0 0 {name=p9 lab=D4}
C {ipin.sym} -800 -450 0 0 {name=p10 lab=D0B}
C {ipin.sym} -800 -420 0 0 {name=p11 lab=D1B}
C {ipin.sym} -800 -390 0 0 {name=p12 lab=D2B}
C {ipin.sym} -800 -360 0 0 {name=p13 lab=D3B}
C {ipin.sym} -800 -330 0 0 {name=p14 lab=D4B}
C {iopin.sym} -800 -300 0 0 {name=p15 lab=VDDL}
C {iopin.sym} -800 -270 0 0 {name=p16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -140 0 0 {name=MR l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -170 0 0 {name=l1 lab=IREF}
C {lab_pin.sym} -420 -140 0 0 {name=l2 lab=GM}
C {lab_pin.sym} -380 -110 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} -380 -140 0 0 {name=l4 lab=VSS}
T {MR 2.5/0.5 um: one unit finger, 1/4 unit, so I_unit = 4 x IREF; its drain is IREF, held at V(TAIL) by the loop, so the units copy it at their own V_DS.} -340 -160 0 0 0.2 0.2 {}
T {V_DS tracking: I_unit/IREF stays 4 from TAIL 0.12 V to about 0.4 V (above that the amplifier's input range ends and the units, saturated, read a few % high).} -340 -138 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 -30 0 0 {name=RX w=1e-6 l=77e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 -60 0 0 {name=l5 lab=IREF}
C {lab_pin.sym} -400 0 0 0 {name=l6 lab=XR2}
T {RX 20 kohm (w 1 um, l 77 um): shunts the IREF node at the loop's crossover (its pole moves above 100 MHz, r_ds of MR alone gave 20-50 kohm by range);} -340 -50 0 0 0.2 0.2 {}
T {to XR2, a second low-pass of TAIL (RF2, CF2), so the amplifier's offset drives only offset/(RX + RF2) (< 0.1 uA) through it and XR stays at V(TAIL).} -340 -28 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 80 0 0 {name=RF2 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 50 0 0 {name=l7 lab=TAIL}
C {lab_pin.sym} -400 110 0 0 {name=l8 lab=XR2}
T {RF2 51 kohm: DC path of XR2 to TAIL.} -340 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -400 190 0 0 {name=CF2 model=cap_cmim w=20.44e-6 l=21.70e-6 m=6 spiceprefix=X}
C {lab_pin.sym} -400 160 0 0 {name=l9 lab=XR2}
C {lab_pin.sym} -400 220 0 0 {name=l10 lab=VSS}
T {CF2 4 pF (kit model 4.012 pF) as m = 6 units of 20.44 x 21.70 um, 3 x 2: AC ground of RX; the RX-CF2 zero (2 MHz) sits 3x below the loop crossover} -340 170 0 0 0.2 0.2 {}
T {(5-7 MHz): PM 68-82 deg. Unit sides <= 30 um (TopMetal1 without slots, Slt.c), on the TopVia1 grid (MIM.e).} -340 186 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 300 0 0 {name=RF w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 270 0 0 {name=l11 lab=TAIL}
C {lab_pin.sym} -400 330 0 0 {name=l12 lab=XR}
T {RF 51 kohm, CF: tail-node low-pass, 5 ns: the 4.9 GHz ripple at TAIL reaches XR 150 x smaller; no DC current.} -340 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -400 410 0 0 {name=CF model=cap_cmim w=4.06e-6 l=7.84e-6 m=2 spiceprefix=X}
C {lab_pin.sym} -400 380 0 0 {name=l13 lab=XR}
C {lab_pin.sym} -400 440 0 0 {name=l14 lab=VSS}
T {CF 97 fF (kit model 97.4 fF) as m = 2 units of 4.06 x 7.84 um on the TopVia1 grid (MIM.e).} -340 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 520 0 0 {name=RLS1 w=0.5e-6 l=280e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 490 0 0 {name=l15 lab=VDDL}
C {lab_pin.sym} -400 550 0 0 {name=l16 lab=XRS}
T {RLS1, RLS2 144 kohm: 2.5-4.5 uA into each level shifter, not self-biased.} -340 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 630 0 0 {name=MLS1 l=0.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 660 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} -420 630 0 0 {name=l18 lab=XR}
C {lab_pin.sym} -380 600 0 0 {name=l19 lab=XRS}
C {lab_pin.sym} -380 630 0 0 {name=l20 lab=VDDL}
T {MLS1, MLS2 3/0.5 um: PMOS followers, shift XR and IREF up by V_SG (0.35-0.5 V) into the NMOS pair's range; small, as their gate C loads the IREF node.} -340 610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 740 0 0 {name=RLS2 w=0.5e-6 l=280e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 710 0 0 {name=l21 lab=VDDL}
C {lab_pin.sym} -400 770 0 0 {name=l22 lab=XS}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 850 0 0 {name=MLS2 l=0.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 880 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} -420 850 0 0 {name=l24 lab=IREF}
C {lab_pin.sym} -380 820 0 0 {name=l25 lab=XS}
C {lab_pin.sym} -380 850 0 0 {name=l26 lab=VDDL}
T {MLS2: as MLS1, on the IREF (MR drain) side.} -340 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 960 0 0 {name=MN1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 930 0 0 {name=l27 lab=NM}
C {lab_pin.sym} -420 960 0 0 {name=l28 lab=XRS}
C {lab_pin.sym} -380 990 0 0 {name=l29 lab=NS}
C {lab_pin.sym} -380 960 0 0 {name=l30 lab=VSS}
T {MN1, MN2 2/2 um: NMOS input pair at 2 uA each; long for matching (W*L 4 um2) and for a low NS, so MN2 stays saturated with N1 at 0.3 V (slow).} -340 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 1070 0 0 {name=MN2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 1040 0 0 {name=l31 lab=N1}
C {lab_pin.sym} -420 1070 0 0 {name=l32 lab=XS}
C {lab_pin.sym} -380 1100 0 0 {name=l33 lab=NS}
C {lab_pin.sym} -380 1070 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/rppd.sym} -400 1180 0 0 {name=RNT w=0.5e-6 l=95e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 1150 0 0 {name=l35 lab=NS}
C {lab_pin.sym} -400 1210 0 0 {name=l36 lab=VSS}
T {RNT 49 kohm: pair tail, 3.5-4.5 uA with NS at 0.17-0.22 V; not self-biased.} -340 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 1290 0 0 {name=MP3 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 1320 0 0 {name=l37 lab=NM}
C {lab_pin.sym} -420 1290 0 0 {name=l38 lab=NM}
C {lab_pin.sym} -380 1260 0 0 {name=l39 lab=VDDL}
C {lab_pin.sym} -380 1290 0 0 {name=l40 lab=VDDL}
T {MP3, MP4 2/2 um: PMOS mirror load; N1 idles at VDDL - V_SG, where the PMOS gates of M5/M5R want it at every corner.} -340 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 1400 0 0 {name=MP4 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 1430 0 0 {name=l41 lab=N1}
C {lab_pin.sym} -420 1400 0 0 {name=l42 lab=NM}
C {lab_pin.sym} -380 1370 0 0 {name=l43 lab=VDDL}
C {lab_pin.sym} -380 1400 0 0 {name=l44 lab=VDDL}
C {sg13g2_pr/cap_cmim.sym} -400 1510 0 0 {name=CN model=cap_cmim w=12.88e-6 l=24.22e-6 m=2 spiceprefix=X}
C {lab_pin.sym} -400 1480 0 0 {name=l45 lab=N1}
C {lab_pin.sym} -400 1540 0 0 {name=l46 lab=VDDL}
T {CN 0.94 pF (kit model 0.9418 pF) to VDDL as m = 2 units of 12.88 x 24.22 um on the TopVia1 grid (MIM.e); with the M5 gates (2.2 pF) the dominant} -340 1490 0 0 0.2 0.2 {}
T {pole at N1: loop crossover 3-7 MHz, PM >= 68 deg (both ranges, tt/slow/fast).} -340 1506 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 1620 0 0 {name=M5R l=2u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 1650 0 0 {name=l47 lab=D5R}
C {lab_pin.sym} -420 1620 0 0 {name=l48 lab=N1}
C {lab_pin.sym} -380 1590 0 0 {name=l49 lab=VDDL}
C {lab_pin.sym} -380 1620 0 0 {name=l50 lab=VDDL}
T {M5R 6/2 um: replica output PMOS, 4-8 uA into M6R; wide so that N1 >= 0.34 V at slow (MN2 saturated).} -340 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 1730 0 0 {name=MSAR l=0.13u w=1.33u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 1760 0 0 {name=l51 lab=GM}
C {lab_pin.sym} -420 1730 0 0 {name=l52 lab=VSS}
C {lab_pin.sym} -380 1700 0 0 {name=l53 lab=D5R}
C {lab_pin.sym} -380 1730 0 0 {name=l54 lab=VDDL}
T {MSAR 1.33/0.13 um, gate at VSS: always-on copy (1/12) of the steering switch MSA, so M5R and M5 see the same V_DS.} -340 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 1840 0 0 {name=M6R l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 1810 0 0 {name=l55 lab=GM}
C {lab_pin.sym} -420 1840 0 0 {name=l56 lab=GM}
C {lab_pin.sym} -380 1870 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} -380 1840 0 0 {name=l58 lab=VSS}
T {M6R 1/2 um: replica diode; GM is the gate voltage at which MR carries IREF at V_DS = V(TAIL). W*L 2 um2: sigma(V_GS) about 2.5 mV.} -340 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 1950 0 0 {name=M5 l=2u w=6u ng=1 m=12 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 1980 0 0 {name=l59 lab=D5}
C {lab_pin.sym} -420 1950 0 0 {name=l60 lab=N1}
C {lab_pin.sym} -380 1920 0 0 {name=l61 lab=VDDL}
C {lab_pin.sym} -380 1950 0 0 {name=l62 lab=VDDL}
T {M5: 12 x M5R, 50-100 uA into the line (always on, steered by EN): the line driver never loads the loop.} -340 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 2060 0 0 {name=MSA l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 2090 0 0 {name=l63 lab=GE}
C {lab_pin.sym} -420 2060 0 0 {name=l64 lab=ENB}
C {lab_pin.sym} -380 2030 0 0 {name=l65 lab=D5}
C {lab_pin.sym} -380 2060 0 0 {name=l66 lab=VDDL}
T {MSA 16/0.13 um (2 fingers): EN = 1 steers M5 into GE; wide so that M5 stays saturated (D5 >= 0.55 V at slow).} -340 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 2170 0 0 {name=MSB l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 2200 0 0 {name=l67 lab=DD}
C {lab_pin.sym} -420 2170 0 0 {name=l68 lab=EN}
C {lab_pin.sym} -380 2140 0 0 {name=l69 lab=D5}
C {lab_pin.sym} -380 2170 0 0 {name=l70 lab=VDDL}
T {MSB: EN = 0 steers M5 into the dummy diode M6D at the same voltage: N1 sees no step, and the loop stays on (standby).} -340 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 2280 0 0 {name=M6D l=2u w=1u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 2250 0 0 {name=l71 lab=DD}
C {lab_pin.sym} -420 2280 0 0 {name=l72 lab=DD}
C {lab_pin.sym} -380 2310 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} -380 2280 0 0 {name=l74 lab=VSS}
T {M6D: dummy diode, as M6.} -340 2260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 2390 0 0 {name=M6 l=2u w=1u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 2360 0 0 {name=l75 lab=GE}
C {lab_pin.sym} -420 2390 0 0 {name=l76 lab=GE}
C {lab_pin.sym} -380 2420 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} -380 2390 0 0 {name=l78 lab=VSS}
T {M6: 12 x M6R, line diode: GE = V(GM); g_m 0.5-0.8 mS gives tau = C_GE/g_m of 3-5 ns on 1.5-2.6 pF of unit gates (33-48 units at 45 fF, TG and wire).} -340 2370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 2500 0 0 {name=MENPD l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 2470 0 0 {name=l79 lab=GE}
C {lab_pin.sym} -420 2500 0 0 {name=l80 lab=ENB}
C {lab_pin.sym} -380 2530 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} -380 2500 0 0 {name=l82 lab=VSS}
T {MENPD 2/0.13 um: EN = 0 pulls GE (and every unit gate through its bit switch or pull-down) to VSS: tail off.} -340 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 2610 0 0 {name=MIP l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 2640 0 0 {name=l83 lab=K}
C {lab_pin.sym} -420 2610 0 0 {name=l84 lab=GE}
C {lab_pin.sym} -380 2580 0 0 {name=l85 lab=VDDL}
C {lab_pin.sym} -380 2610 0 0 {name=l86 lab=VDDL}
T {MIP 0.3/4 um, MIN 2.5/0.5 um: skewed inverter on GE, threshold near the unit V_T (0.1 V below the line target at every corner);} -340 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 2720 0 0 {name=MIN l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 2690 0 0 {name=l87 lab=K}
C {lab_pin.sym} -420 2720 0 0 {name=l88 lab=GE}
C {lab_pin.sym} -380 2750 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} -380 2720 0 0 {name=l90 lab=VSS}
T {K = 1 while GE is low (EN rise); MIP leaks < 5 uA with GE at its target.} -340 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 2830 0 0 {name=MIP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 2860 0 0 {name=l91 lab=KB}
C {lab_pin.sym} -420 2830 0 0 {name=l92 lab=K}
C {lab_pin.sym} -380 2800 0 0 {name=l93 lab=VDDL}
C {lab_pin.sym} -380 2830 0 0 {name=l94 lab=VDDL}
T {MIP2, MIN2: second inverter, a driven gate for MB (an NMOS pull-up bootstraps its gate above VDDL).} -340 2810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 2940 0 0 {name=MIN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 2910 0 0 {name=l95 lab=KB}
C {lab_pin.sym} -420 2940 0 0 {name=l96 lab=K}
C {lab_pin.sym} -380 2970 0 0 {name=l97 lab=VSS}
C {lab_pin.sym} -380 2940 0 0 {name=l98 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 3050 0 0 {name=MBS l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 3080 0 0 {name=l99 lab=VB2}
C {lab_pin.sym} -420 3050 0 0 {name=l100 lab=ENB}
C {lab_pin.sym} -380 3020 0 0 {name=l101 lab=VDDL}
C {lab_pin.sym} -380 3050 0 0 {name=l102 lab=VDDL}
T {MBS 8/0.13 um: MB's supply only while EN = 1 (GE stays at VSS when EN = 0).} -340 3030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 3160 0 0 {name=MB l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 3190 0 0 {name=l103 lab=GE}
C {lab_pin.sym} -420 3160 0 0 {name=l104 lab=KB}
C {lab_pin.sym} -380 3130 0 0 {name=l105 lab=VB2}
C {lab_pin.sym} -380 3160 0 0 {name=l106 lab=VDDL}
T {MB 8/0.13 um: EN-rise pull-up, about 1 mA, charges the 33-unit line (1.5 pF) to the inverter threshold in about 1 ns; off near the target.} -340 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -400 3270 0 0 {name=CWG model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -400 3240 0 0 {name=l107 lab=GE}
C {lab_pin.sym} -400 3300 0 0 {name=l108 lab=VSS}
T {CWG: estimated wire load 0.1 pF, the gate line along the row of 48 units (about 600 um of Metal2).} -340 3250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 3380 0 0 {name=MP l=0.5u w=10u ng=4 m=17 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 3350 0 0 {name=l109 lab=TAIL}
C {lab_pin.sym} -420 3380 0 0 {name=l110 lab=GE}
C {lab_pin.sym} -380 3410 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} -380 3380 0 0 {name=l112 lab=VSS}
T {MP: pedestal, P = 17 units (m) on GE: 17 LSB = 2.8 mA high range at tt.} -340 3360 0 0 0.2 0.2 {}
T {Unit 10/0.5 um (4 fingers of 2.5 um, 5 um2): V_GS 0.51 V tt, 0.57 V slow at 0.163 mA, V_DSsat about 0.15 V; a bit's units share one instance (m).} -340 3376 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 3490 0 0 {name=MSN0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 3460 0 0 {name=l113 lab=GE}
C {lab_pin.sym} -420 3490 0 0 {name=l114 lab=S0}
C {lab_pin.sym} -380 3520 0 0 {name=l115 lab=GB0}
C {lab_pin.sym} -380 3490 0 0 {name=l116 lab=VSS}
T {Bit 0: 1 unit(s) (MB0, m=1) on GB0; TG MSN0 (gate S0) / MSP0 (gate P0) 4u/0.13 um to GE when D0 = 1, MPD0 2u/0.13 um to the park line GP when D0 = 0.} -340 3470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 3600 0 0 {name=MSP0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 3630 0 0 {name=l117 lab=GB0}
C {lab_pin.sym} -420 3600 0 0 {name=l118 lab=P0}
C {lab_pin.sym} -380 3570 0 0 {name=l119 lab=GE}
C {lab_pin.sym} -380 3600 0 0 {name=l120 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 3710 0 0 {name=MPD0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 3680 0 0 {name=l121 lab=GB0}
C {lab_pin.sym} -420 3710 0 0 {name=l122 lab=P0}
C {lab_pin.sym} -380 3740 0 0 {name=l123 lab=GP}
C {lab_pin.sym} -380 3710 0 0 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 3820 0 0 {name=MB0 l=0.5u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 3790 0 0 {name=l125 lab=TAIL}
C {lab_pin.sym} -420 3820 0 0 {name=l126 lab=GB0}
C {lab_pin.sym} -380 3850 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} -380 3820 0 0 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 3930 0 0 {name=MSN1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 3900 0 0 {name=l129 lab=GE}
C {lab_pin.sym} -420 3930 0 0 {name=l130 lab=S1}
C {lab_pin.sym} -380 3960 0 0 {name=l131 lab=GB1}
C {lab_pin.sym} -380 3930 0 0 {name=l132 lab=VSS}
T {Bit 1: 2 unit(s) (MB1, m=2) on GB1; TG MSN1 (gate S1) / MSP1 (gate P1) 8u/0.13 um to GE when D1 = 1, MPD1 4u/0.13 um to the park line GP when D1 = 0.} -340 3910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 4040 0 0 {name=MSP1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 4070 0 0 {name=l133 lab=GB1}
C {lab_pin.sym} -420 4040 0 0 {name=l134 lab=P1}
C {lab_pin.sym} -380 4010 0 0 {name=l135 lab=GE}
C {lab_pin.sym} -380 4040 0 0 {name=l136 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 4150 0 0 {name=MPD1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 4120 0 0 {name=l137 lab=GB1}
C {lab_pin.sym} -420 4150 0 0 {name=l138 lab=P1}
C {lab_pin.sym} -380 4180 0 0 {name=l139 lab=GP}
C {lab_pin.sym} -380 4150 0 0 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 4260 0 0 {name=MB1 l=0.5u w=10u ng=4 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 4230 0 0 {name=l141 lab=TAIL}
C {lab_pin.sym} -420 4260 0 0 {name=l142 lab=GB1}
C {lab_pin.sym} -380 4290 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} -380 4260 0 0 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 4370 0 0 {name=MSN2 l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 4340 0 0 {name=l145 lab=GE}
C {lab_pin.sym} -420 4370 0 0 {name=l146 lab=S2}
C {lab_pin.sym} -380 4400 0 0 {name=l147 lab=GB2}
C {lab_pin.sym} -380 4370 0 0 {name=l148 lab=VSS}
T {Bit 2: 4 unit(s) (MB2, m=4) on GB2; TG MSN2 (gate S2) / MSP2 (gate P2) 16u/0.13 um to GE when D2 = 1, MPD2 8u/0.13 um to the park line GP when D2 = 0.} -340 4350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 4480 0 0 {name=MSP2 l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 4510 0 0 {name=l149 lab=GB2}
C {lab_pin.sym} -420 4480 0 0 {name=l150 lab=P2}
C {lab_pin.sym} -380 4450 0 0 {name=l151 lab=GE}
C {lab_pin.sym} -380 4480 0 0 {name=l152 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 4590 0 0 {name=MPD2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 4560 0 0 {name=l153 lab=GB2}
C {lab_pin.sym} -420 4590 0 0 {name=l154 lab=P2}
C {lab_pin.sym} -380 4620 0 0 {name=l155 lab=GP}
C {lab_pin.sym} -380 4590 0 0 {name=l156 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 4700 0 0 {name=MB2 l=0.5u w=10u ng=4 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 4670 0 0 {name=l157 lab=TAIL}
C {lab_pin.sym} -420 4700 0 0 {name=l158 lab=GB2}
C {lab_pin.sym} -380 4730 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} -380 4700 0 0 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 4810 0 0 {name=MSN3 l=0.13u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 4780 0 0 {name=l161 lab=GE}
C {lab_pin.sym} -420 4810 0 0 {name=l162 lab=S3}
C {lab_pin.sym} -380 4840 0 0 {name=l163 lab=GB3}
C {lab_pin.sym} -380 4810 0 0 {name=l164 lab=VSS}
T {Bit 3: 8 unit(s) (MB3, m=8) on GB3; TG MSN3 (gate S3) / MSP3 (gate P3) 32u/0.13 um each (fingers <= 8 um) to GE when D3 = 1, MPD3 16u/0.13 um to the park line GP when D3 = 0.} -340 4790 0 0 0.2 0.2 {}
T {TG width in proportion to the bit: GB3 charges with about 3 ns at the TG's worst level (0.5-0.55 V at slow, where neither device is well on).} -340 4812 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 4920 0 0 {name=MSP3 l=0.13u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 4950 0 0 {name=l165 lab=GB3}
C {lab_pin.sym} -420 4920 0 0 {name=l166 lab=P3}
C {lab_pin.sym} -380 4890 0 0 {name=l167 lab=GE}
C {lab_pin.sym} -380 4920 0 0 {name=l168 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 5030 0 0 {name=MPD3 l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 5000 0 0 {name=l169 lab=GB3}
C {lab_pin.sym} -420 5030 0 0 {name=l170 lab=P3}
C {lab_pin.sym} -380 5060 0 0 {name=l171 lab=GP}
C {lab_pin.sym} -380 5030 0 0 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 5140 0 0 {name=MB3 l=0.5u w=10u ng=4 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 5110 0 0 {name=l173 lab=TAIL}
C {lab_pin.sym} -420 5140 0 0 {name=l174 lab=GB3}
C {lab_pin.sym} -380 5170 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} -380 5140 0 0 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 5250 0 0 {name=MSN4 l=0.13u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 5220 0 0 {name=l177 lab=GE}
C {lab_pin.sym} -420 5250 0 0 {name=l178 lab=S4}
C {lab_pin.sym} -380 5280 0 0 {name=l179 lab=GB4}
C {lab_pin.sym} -380 5250 0 0 {name=l180 lab=VSS}
T {Bit 4: 16 unit(s) (MB4, m=16) on GB4; TG MSN4 (gate S4) / MSP4 (gate P4) 64u/0.13 um each (fingers <= 8 um) to GE when D4 = 1, MPD4 32u/0.13 um to the park line GP when D4 = 0.} -340 5230 0 0 0.2 0.2 {}
T {TG width in proportion to the bit: GB4 charges with about 3 ns at the TG's worst level (0.5-0.55 V at slow, where neither device is well on).} -340 5252 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 5360 0 0 {name=MSP4 l=0.13u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 5390 0 0 {name=l181 lab=GB4}
C {lab_pin.sym} -420 5360 0 0 {name=l182 lab=P4}
C {lab_pin.sym} -380 5330 0 0 {name=l183 lab=GE}
C {lab_pin.sym} -380 5360 0 0 {name=l184 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 5470 0 0 {name=MPD4 l=0.13u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 5440 0 0 {name=l185 lab=GB4}
C {lab_pin.sym} -420 5470 0 0 {name=l186 lab=P4}
C {lab_pin.sym} -380 5500 0 0 {name=l187 lab=GP}
C {lab_pin.sym} -380 5470 0 0 {name=l188 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 5580 0 0 {name=MB4 l=0.5u w=10u ng=4 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 5550 0 0 {name=l189 lab=TAIL}
C {lab_pin.sym} -420 5580 0 0 {name=l190 lab=GB4}
C {lab_pin.sym} -380 5610 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} -380 5580 0 0 {name=l192 lab=VSS}

T {Break-before-make, one interlock a bit on VDDL: S = NOR(DkB, P), P = NOR(DLk, S), cross-coupled, DLk = NOT DkB. S (the TG NMOS gate) rises only once P has fallen,} 1460 3430 0 0 0.2 0.2 {}
T {and P (the pull-down and the TG PMOS gate) rises only once S has fallen. The interlock reads DkB alone, the dbuf's first stage and its earlier edge both ways, so no skew of Dk and DkB} 1460 3446 0 0 0.2 0.2 {}
T {enters it: Dk drives nothing here (at slow, on the vddl rail, the dbuf's second stage fell 15 ns after the pin, and a bit waiting for it was still on 20 ns after the step).} 1460 3462 0 0 0.2 0.2 {}
T {P drives the TG PMOS too: with the TG at the line level (0.44-0.6 V) that PMOS conducts only for P below GE - |V_tp| (about 0.1 V) and the pull-down only above V_tn:} 1460 3478 0 0 0.2 0.2 {}
T {one is off before the other comes on. No static current. NMOS 1/0.13, PMOS 2/0.13 (two in series): S and P drive the bit-4 TG (64 um a side, about 0.2 pF) in about 1 ns at tt.} 1460 3494 0 0 0.2 0.2 {}
T {MNSAk 1/5 um (MNSA4 1/3 um), the one long device of each interlock: S falls over a few ns, so a leaving bit stays on GE until the arriving bit (the next lower one in a search step) has taken its gate charge, and its TG's edge feeds GE slowly.} 1460 3512 0 0 0.2 0.2 {}
T {Bit 4 (S4 the most loaded) at 1/3 um: at 1/5 um it was still on 20 ns after 16 -> 8 at slow (tail_step's deck with the code pins then at VDD, extracted core, low range: 17.3 %; 0.4 % at 1/3 um). Without the delay (1/0.13 um) GE fell to 0.393 V at 16 -> 8 (tt, low).} 1460 3528 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 3490 0 0 {name=MNSA0 l=5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 3460 0 0 {name=l300 lab=S0}
C {lab_pin.sym} 1380 3490 0 0 {name=l301 lab=D0B}
C {lab_pin.sym} 1420 3520 0 0 {name=l302 lab=VSS}
C {lab_pin.sym} 1420 3490 0 0 {name=l303 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 3600 0 0 {name=MNSB0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 3570 0 0 {name=l304 lab=S0}
C {lab_pin.sym} 1380 3600 0 0 {name=l305 lab=P0}
C {lab_pin.sym} 1420 3630 0 0 {name=l306 lab=VSS}
C {lab_pin.sym} 1420 3600 0 0 {name=l307 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 3710 0 0 {name=MPSA0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 3740 0 0 {name=l308 lab=SM0}
C {lab_pin.sym} 1380 3710 0 0 {name=l309 lab=D0B}
C {lab_pin.sym} 1420 3680 0 0 {name=l310 lab=VDDL}
C {lab_pin.sym} 1420 3710 0 0 {name=l311 lab=VDDL}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 3820 0 0 {name=MPSB0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 3850 0 0 {name=l312 lab=S0}
C {lab_pin.sym} 1380 3820 0 0 {name=l313 lab=P0}
C {lab_pin.sym} 1420 3790 0 0 {name=l314 lab=SM0}
C {lab_pin.sym} 1420 3820 0 0 {name=l315 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 3930 0 0 {name=MNPA0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 3900 0 0 {name=l316 lab=P0}
C {lab_pin.sym} 1380 3930 0 0 {name=l317 lab=DL0}
C {lab_pin.sym} 1420 3960 0 0 {name=l318 lab=VSS}
C {lab_pin.sym} 1420 3930 0 0 {name=l319 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 4040 0 0 {name=MNPB0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 4010 0 0 {name=l320 lab=P0}
C {lab_pin.sym} 1380 4040 0 0 {name=l321 lab=S0}
C {lab_pin.sym} 1420 4070 0 0 {name=l322 lab=VSS}
C {lab_pin.sym} 1420 4040 0 0 {name=l323 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 4150 0 0 {name=MPPA0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 4180 0 0 {name=l324 lab=PM0}
C {lab_pin.sym} 1380 4150 0 0 {name=l325 lab=DL0}
C {lab_pin.sym} 1420 4120 0 0 {name=l326 lab=VDDL}
C {lab_pin.sym} 1420 4150 0 0 {name=l327 lab=VDDL}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 4260 0 0 {name=MPPB0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 4290 0 0 {name=l328 lab=P0}
C {lab_pin.sym} 1380 4260 0 0 {name=l329 lab=S0}
C {lab_pin.sym} 1420 4230 0 0 {name=l330 lab=PM0}
C {lab_pin.sym} 1420 4260 0 0 {name=l331 lab=VDDL}
T {Bit 0 interlock: MNSA0, MNSB0, MPSA0, MPSB0 make S0; MNPA0, MNPB0, MPPA0, MPPB0 make P0; MNI0, MPI0 (NMOS 1/0.13 but MNSA0 1/5, PMOS 2/0.13) make DL0.} 1460 3500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 4370 0 0 {name=MNSA1 l=5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 4340 0 0 {name=l332 lab=S1}
C {lab_pin.sym} 1380 4370 0 0 {name=l333 lab=D1B}
C {lab_pin.sym} 1420 4400 0 0 {name=l334 lab=VSS}
C {lab_pin.sym} 1420 4370 0 0 {name=l335 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 4480 0 0 {name=MNSB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 4450 0 0 {name=l336 lab=S1}
C {lab_pin.sym} 1380 4480 0 0 {name=l337 lab=P1}
C {lab_pin.sym} 1420 4510 0 0 {name=l338 lab=VSS}
C {lab_pin.sym} 1420 4480 0 0 {name=l339 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 4590 0 0 {name=MPSA1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 4620 0 0 {name=l340 lab=SM1}
C {lab_pin.sym} 1380 4590 0 0 {name=l341 lab=D1B}
C {lab_pin.sym} 1420 4560 0 0 {name=l342 lab=VDDL}
C {lab_pin.sym} 1420 4590 0 0 {name=l343 lab=VDDL}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 4700 0 0 {name=MPSB1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 4730 0 0 {name=l344 lab=S1}
C {lab_pin.sym} 1380 4700 0 0 {name=l345 lab=P1}
C {lab_pin.sym} 1420 4670 0 0 {name=l346 lab=SM1}
C {lab_pin.sym} 1420 4700 0 0 {name=l347 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 4810 0 0 {name=MNPA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 4780 0 0 {name=l348 lab=P1}
C {lab_pin.sym} 1380 4810 0 0 {name=l349 lab=DL1}
C {lab_pin.sym} 1420 4840 0 0 {name=l350 lab=VSS}
C {lab_pin.sym} 1420 4810 0 0 {name=l351 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 4920 0 0 {name=MNPB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 4890 0 0 {name=l352 lab=P1}
C {lab_pin.sym} 1380 4920 0 0 {name=l353 lab=S1}
C {lab_pin.sym} 1420 4950 0 0 {name=l354 lab=VSS}
C {lab_pin.sym} 1420 4920 0 0 {name=l355 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 5030 0 0 {name=MPPA1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 5060 0 0 {name=l356 lab=PM1}
C {lab_pin.sym} 1380 5030 0 0 {name=l357 lab=DL1}
C {lab_pin.sym} 1420 5000 0 0 {name=l358 lab=VDDL}
C {lab_pin.sym} 1420 5030 0 0 {name=l359 lab=VDDL}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 5140 0 0 {name=MPPB1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 5170 0 0 {name=l360 lab=P1}
C {lab_pin.sym} 1380 5140 0 0 {name=l361 lab=S1}
C {lab_pin.sym} 1420 5110 0 0 {name=l362 lab=PM1}
C {lab_pin.sym} 1420 5140 0 0 {name=l363 lab=VDDL}
T {Bit 1 interlock: MNSA1, MNSB1, MPSA1, MPSB1 make S1; MNPA1, MNPB1, MPPA1, MPPB1 make P1; MNI1, MPI1 (NMOS 1/0.13 but MNSA1 1/5, PMOS 2/0.13) make DL1.} 1460 4380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 5250 0 0 {name=MNSA2 l=5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 5220 0 0 {name=l364 lab=S2}
C {lab_pin.sym} 1380 5250 0 0 {name=l365 lab=D2B}
C {lab_pin.sym} 1420 5280 0 0 {name=l366 lab=VSS}
C {lab_pin.sym} 1420 5250 0 0 {name=l367 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 5360 0 0 {name=MNSB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 5330 0 0 {name=l368 lab=S2}
C {lab_pin.sym} 1380 5360 0 0 {name=l369 lab=P2}
C {lab_pin.sym} 1420 5390 0 0 {name=l370 lab=VSS}
C {lab_pin.sym} 1420 5360 0 0 {name=l371 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 5470 0 0 {name=MPSA2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 5500 0 0 {name=l372 lab=SM2}
C {lab_pin.sym} 1380 5470 0 0 {name=l373 lab=D2B}
C {lab_pin.sym} 1420 5440 0 0 {name=l374 lab=VDDL}
C {lab_pin.sym} 1420 5470 0 0 {name=l375 lab=VDDL}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 5580 0 0 {name=MPSB2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 5610 0 0 {name=l376 lab=S2}
C {lab_pin.sym} 1380 5580 0 0 {name=l377 lab=P2}
C {lab_pin.sym} 1420 5550 0 0 {name=l378 lab=SM2}
C {lab_pin.sym} 1420 5580 0 0 {name=l379 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 5690 0 0 {name=MNPA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 5660 0 0 {name=l380 lab=P2}
C {lab_pin.sym} 1380 5690 0 0 {name=l381 lab=DL2}
C {lab_pin.sym} 1420 5720 0 0 {name=l382 lab=VSS}
C {lab_pin.sym} 1420 5690 0 0 {name=l383 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 5800 0 0 {name=MNPB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 5770 0 0 {name=l384 lab=P2}
C {lab_pin.sym} 1380 5800 0 0 {name=l385 lab=S2}
C {lab_pin.sym} 1420 5830 0 0 {name=l386 lab=VSS}
C {lab_pin.sym} 1420 5800 0 0 {name=l387 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 5910 0 0 {name=MPPA2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 5940 0 0 {name=l388 lab=PM2}
C {lab_pin.sym} 1380 5910 0 0 {name=l389 lab=DL2}
C {lab_pin.sym} 1420 5880 0 0 {name=l390 lab=VDDL}
C {lab_pin.sym} 1420 5910 0 0 {name=l391 lab=VDDL}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 6020 0 0 {name=MPPB2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 6050 0 0 {name=l392 lab=P2}
C {lab_pin.sym} 1380 6020 0 0 {name=l393 lab=S2}
C {lab_pin.sym} 1420 5990 0 0 {name=l394 lab=PM2}
C {lab_pin.sym} 1420 6020 0 0 {name=l395 lab=VDDL}
T {Bit 2 interlock: MNSA2, MNSB2, MPSA2, MPSB2 make S2; MNPA2, MNPB2, MPPA2, MPPB2 make P2; MNI2, MPI2 (NMOS 1/0.13 but MNSA2 1/5, PMOS 2/0.13) make DL2.} 1460 5260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 6130 0 0 {name=MNSA3 l=5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 6100 0 0 {name=l396 lab=S3}
C {lab_pin.sym} 1380 6130 0 0 {name=l397 lab=D3B}
C {lab_pin.sym} 1420 6160 0 0 {name=l398 lab=VSS}
C {lab_pin.sym} 1420 6130 0 0 {name=l399 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 6240 0 0 {name=MNSB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 6210 0 0 {name=l400 lab=S3}
C {lab_pin.sym} 1380 6240 0 0 {name=l401 lab=P3}
C {lab_pin.sym} 1420 6270 0 0 {name=l402 lab=VSS}
C {lab_pin.sym} 1420 6240 0 0 {name=l403 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 6350 0 0 {name=MPSA3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 6380 0 0 {name=l404 lab=SM3}
C {lab_pin.sym} 1380 6350 0 0 {name=l405 lab=D3B}
C {lab_pin.sym} 1420 6320 0 0 {name=l406 lab=VDDL}
C {lab_pin.sym} 1420 6350 0 0 {name=l407 lab=VDDL}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 6460 0 0 {name=MPSB3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 6490 0 0 {name=l408 lab=S3}
C {lab_pin.sym} 1380 6460 0 0 {name=l409 lab=P3}
C {lab_pin.sym} 1420 6430 0 0 {name=l410 lab=SM3}
C {lab_pin.sym} 1420 6460 0 0 {name=l411 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 6570 0 0 {name=MNPA3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 6540 0 0 {name=l412 lab=P3}
C {lab_pin.sym} 1380 6570 0 0 {name=l413 lab=DL3}
C {lab_pin.sym} 1420 6600 0 0 {name=l414 lab=VSS}
C {lab_pin.sym} 1420 6570 0 0 {name=l415 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 6680 0 0 {name=MNPB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 6650 0 0 {name=l416 lab=P3}
C {lab_pin.sym} 1380 6680 0 0 {name=l417 lab=S3}
C {lab_pin.sym} 1420 6710 0 0 {name=l418 lab=VSS}
C {lab_pin.sym} 1420 6680 0 0 {name=l419 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 6790 0 0 {name=MPPA3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 6820 0 0 {name=l420 lab=PM3}
C {lab_pin.sym} 1380 6790 0 0 {name=l421 lab=DL3}
C {lab_pin.sym} 1420 6760 0 0 {name=l422 lab=VDDL}
C {lab_pin.sym} 1420 6790 0 0 {name=l423 lab=VDDL}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 6900 0 0 {name=MPPB3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 6930 0 0 {name=l424 lab=P3}
C {lab_pin.sym} 1380 6900 0 0 {name=l425 lab=S3}
C {lab_pin.sym} 1420 6870 0 0 {name=l426 lab=PM3}
C {lab_pin.sym} 1420 6900 0 0 {name=l427 lab=VDDL}
T {Bit 3 interlock: MNSA3, MNSB3, MPSA3, MPSB3 make S3; MNPA3, MNPB3, MPPA3, MPPB3 make P3; MNI3, MPI3 (NMOS 1/0.13 but MNSA3 1/5, PMOS 2/0.13) make DL3.} 1460 6140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 7010 0 0 {name=MNSA4 l=3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 6980 0 0 {name=l428 lab=S4}
C {lab_pin.sym} 1380 7010 0 0 {name=l429 lab=D4B}
C {lab_pin.sym} 1420 7040 0 0 {name=l430 lab=VSS}
C {lab_pin.sym} 1420 7010 0 0 {name=l431 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 7120 0 0 {name=MNSB4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 7090 0 0 {name=l432 lab=S4}
C {lab_pin.sym} 1380 7120 0 0 {name=l433 lab=P4}
C {lab_pin.sym} 1420 7150 0 0 {name=l434 lab=VSS}
C {lab_pin.sym} 1420 7120 0 0 {name=l435 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 7230 0 0 {name=MPSA4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 7260 0 0 {name=l436 lab=SM4}
C {lab_pin.sym} 1380 7230 0 0 {name=l437 lab=D4B}
C {lab_pin.sym} 1420 7200 0 0 {name=l438 lab=VDDL}
C {lab_pin.sym} 1420 7230 0 0 {name=l439 lab=VDDL}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 7340 0 0 {name=MPSB4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 7370 0 0 {name=l440 lab=S4}
C {lab_pin.sym} 1380 7340 0 0 {name=l441 lab=P4}
C {lab_pin.sym} 1420 7310 0 0 {name=l442 lab=SM4}
C {lab_pin.sym} 1420 7340 0 0 {name=l443 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 7450 0 0 {name=MNPA4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 7420 0 0 {name=l444 lab=P4}
C {lab_pin.sym} 1380 7450 0 0 {name=l445 lab=DL4}
C {lab_pin.sym} 1420 7480 0 0 {name=l446 lab=VSS}
C {lab_pin.sym} 1420 7450 0 0 {name=l447 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 7560 0 0 {name=MNPB4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 7530 0 0 {name=l448 lab=P4}
C {lab_pin.sym} 1380 7560 0 0 {name=l449 lab=S4}
C {lab_pin.sym} 1420 7590 0 0 {name=l450 lab=VSS}
C {lab_pin.sym} 1420 7560 0 0 {name=l451 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 7670 0 0 {name=MPPA4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 7700 0 0 {name=l452 lab=PM4}
C {lab_pin.sym} 1380 7670 0 0 {name=l453 lab=DL4}
C {lab_pin.sym} 1420 7640 0 0 {name=l454 lab=VDDL}
C {lab_pin.sym} 1420 7670 0 0 {name=l455 lab=VDDL}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 7780 0 0 {name=MPPB4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 7810 0 0 {name=l456 lab=P4}
C {lab_pin.sym} 1380 7780 0 0 {name=l457 lab=S4}
C {lab_pin.sym} 1420 7750 0 0 {name=l458 lab=PM4}
C {lab_pin.sym} 1420 7780 0 0 {name=l459 lab=VDDL}
T {Bit 4 interlock: MNSA4, MNSB4, MPSA4, MPSB4 make S4; MNPA4, MNPB4, MPPA4, MPPB4 make P4; MNI4, MPI4 (NMOS 1/0.13 but MNSA4 1/3, PMOS 2/0.13) make DL4.} 1460 7020 0 0 0.2 0.2 {}
T {MPDk half the TG width, in proportion to the bit: with its source on GP (0.26-0.39 V) it has little overdrive at slow (VDDL - GP about 0.54 V there), and 1-2 um left bit 4 on for 20 ns.} 1460 7800 0 0 0.2 0.2 {}
T {Park line GP for the unselected unit gates (MPDk pull them to GP, not VSS): M6P, four units as a diode, carries M5P = 4 x M5R, so M6R's current a unit (W/L 40 x M6R's),} 1460 7906 0 0 0.2 0.2 {}
T {and GP sits where a unit carries a small part of its current, 0.20-0.23 V below GE (tail_step, high range, slow and tt), tracking the units' threshold over corners. A bit switched on takes charge for GE - GP only: the dip of GE} 1460 7922 0 0 0.2 0.2 {}
T {at 16 -> 8 (low range, tt, tail_settle) is 39 mV, against 83 mV with the interlock and the gates held at VSS. Each off unit carries about 1/22 LSB (tail_dac, tt: code 0 2.70 mA, LSB 0.140 mA): monotonic.} 1460 7938 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 7950 0 0 {name=M5P l=2u w=6u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 7980 0 0 {name=l460 lab=GP}
C {lab_pin.sym} 1380 7950 0 0 {name=l461 lab=N1}
C {lab_pin.sym} 1420 7920 0 0 {name=l462 lab=VDDL}
C {lab_pin.sym} 1420 7950 0 0 {name=l463 lab=VDDL}
T {M5P 4 x 6/2 um: four times M5R (16-32 uA) straight into GP; four times, so that GP sinks within 20 ns the charge that every bit returns at 31 -> 0 (twice left 11 % at slow). Not steered by EN: its drain then moves by GP only (0.26 V), not by VDDL, and N1 keeps still.} 1460 7960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 8170 0 0 {name=M6P l=0.5u w=40u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 8140 0 0 {name=l468 lab=GP}
C {lab_pin.sym} 1380 8170 0 0 {name=l469 lab=GP}
C {lab_pin.sym} 1420 8200 0 0 {name=l470 lab=VSS}
C {lab_pin.sym} 1420 8170 0 0 {name=l471 lab=VSS}
T {M6P 40/0.5 um (16 fingers), four units as a diode: GP = V_GS of a unit at M5R current.} 1460 8180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 8280 0 0 {name=MGPD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 8250 0 0 {name=l472 lab=GP}
C {lab_pin.sym} 1380 8280 0 0 {name=l473 lab=ENB}
C {lab_pin.sym} 1420 8310 0 0 {name=l474 lab=VSS}
C {lab_pin.sym} 1420 8280 0 0 {name=l475 lab=VSS}
T {MGPD 1/0.13 um: EN = 0 pulls GP (and every off unit gate) to VSS against M5P (16-32 uA of standby current): tail off.} 1460 8290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 3490 0 0 {name=MNI0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 3460 0 0 {name=l600 lab=DL0}
C {lab_pin.sym} 2580 3490 0 0 {name=l601 lab=D0B}
C {lab_pin.sym} 2620 3520 0 0 {name=l602 lab=VSS}
C {lab_pin.sym} 2620 3490 0 0 {name=l603 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 3600 0 0 {name=MPI0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 3630 0 0 {name=l604 lab=DL0}
C {lab_pin.sym} 2580 3600 0 0 {name=l605 lab=D0B}
C {lab_pin.sym} 2620 3570 0 0 {name=l606 lab=VDDL}
C {lab_pin.sym} 2620 3600 0 0 {name=l607 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 3710 0 0 {name=MNI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 3680 0 0 {name=l608 lab=DL1}
C {lab_pin.sym} 2580 3710 0 0 {name=l609 lab=D1B}
C {lab_pin.sym} 2620 3740 0 0 {name=l610 lab=VSS}
C {lab_pin.sym} 2620 3710 0 0 {name=l611 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 3820 0 0 {name=MPI1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 3850 0 0 {name=l612 lab=DL1}
C {lab_pin.sym} 2580 3820 0 0 {name=l613 lab=D1B}
C {lab_pin.sym} 2620 3790 0 0 {name=l614 lab=VDDL}
C {lab_pin.sym} 2620 3820 0 0 {name=l615 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 3930 0 0 {name=MNI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 3900 0 0 {name=l616 lab=DL2}
C {lab_pin.sym} 2580 3930 0 0 {name=l617 lab=D2B}
C {lab_pin.sym} 2620 3960 0 0 {name=l618 lab=VSS}
C {lab_pin.sym} 2620 3930 0 0 {name=l619 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 4040 0 0 {name=MPI2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 4070 0 0 {name=l620 lab=DL2}
C {lab_pin.sym} 2580 4040 0 0 {name=l621 lab=D2B}
C {lab_pin.sym} 2620 4010 0 0 {name=l622 lab=VDDL}
C {lab_pin.sym} 2620 4040 0 0 {name=l623 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 4150 0 0 {name=MNI3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 4120 0 0 {name=l624 lab=DL3}
C {lab_pin.sym} 2580 4150 0 0 {name=l625 lab=D3B}
C {lab_pin.sym} 2620 4180 0 0 {name=l626 lab=VSS}
C {lab_pin.sym} 2620 4150 0 0 {name=l627 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 4260 0 0 {name=MPI3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 4290 0 0 {name=l628 lab=DL3}
C {lab_pin.sym} 2580 4260 0 0 {name=l629 lab=D3B}
C {lab_pin.sym} 2620 4230 0 0 {name=l630 lab=VDDL}
C {lab_pin.sym} 2620 4260 0 0 {name=l631 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 4370 0 0 {name=MNI4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 4340 0 0 {name=l632 lab=DL4}
C {lab_pin.sym} 2580 4370 0 0 {name=l633 lab=D4B}
C {lab_pin.sym} 2620 4400 0 0 {name=l634 lab=VSS}
C {lab_pin.sym} 2620 4370 0 0 {name=l635 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 4480 0 0 {name=MPI4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 4510 0 0 {name=l636 lab=DL4}
C {lab_pin.sym} 2580 4480 0 0 {name=l637 lab=D4B}
C {lab_pin.sym} 2620 4450 0 0 {name=l638 lab=VDDL}
C {lab_pin.sym} 2620 4480 0 0 {name=l639 lab=VDDL}