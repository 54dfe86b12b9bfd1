v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tailref: V-to-I tail reference, IREF = 4 V_tap / R_ref} -700 -1000 0 0 0.3 0.3 {}
C {ipin.sym} -700 -800 0 0 {name=p1 lab=TH}
C {ipin.sym} -700 -770 0 0 {name=p2 lab=TL}
C {ipin.sym} -700 -740 0 0 {name=p3 lab=RH}
C {ipin.sym} -700 -710 0 0 {name=p4 lab=RL}
C {opin.sym} -700 -680 0 0 {name=p5 lab=OTAO}
C {ipin.sym} -700 -650 0 0 {name=p6 lab=PG}
C {iopin.sym} -700 -620 0 0 {name=p7 lab=IREF}
C {iopin.sym} -700 -590 0 0 {name=p8 lab=VDDL}
C {iopin.sym} -700 -560 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -500 0 0 {name=MSH l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -530 0 0 {name=l1 lab=TH}
C {lab_pin.sym} -320 -500 0 0 {name=l2 lab=RH}
C {lab_pin.sym} -280 -470 0 0 {name=l3 lab=VP}
C {lab_pin.sym} -280 -500 0 0 {name=l4 lab=VSS}
T {Tap switch, high range: passes 0.3 V to the OTA gate, carries no current (V_GS 0.8 V at VDDL).} -240 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -300 0 0 {name=MSL l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -330 0 0 {name=l5 lab=TL}
C {lab_pin.sym} -320 -300 0 0 {name=l6 lab=RL}
C {lab_pin.sym} -280 -270 0 0 {name=l7 lab=VP}
C {lab_pin.sym} -280 -300 0 0 {name=l8 lab=VSS}
T {Tap switch, low range: passes 0.15 V, no current.} -240 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -600 0 0 {name=RT w=0.5e-6 l=194.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -630 0 0 {name=l9 lab=VDDL}
C {lab_pin.sym} 400 -570 0 0 {name=l10 lab=VS}
T {Stage 1 tail 100 kohm (l 194.3 um) from VDDL: 4-5 uA with VS at 0.6-0.75 V; not self-biased.} 440 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -350 0 0 {name=M1 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -380 0 0 {name=l11 lab=VS}
C {lab_pin.sym} 280 -350 0 0 {name=l12 lab=FB}
C {lab_pin.sym} 320 -320 0 0 {name=l13 lab=NM}
C {lab_pin.sym} 320 -350 0 0 {name=l14 lab=VDDL}
T {Stage 1 input on FB, W/L 8/2 um: weak inversion at 2 uA, W*L 16 um2 for offset about 1 mV (0.4 % of I_R high, 0.8 % low).} 360 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -350 0 0 {name=M2 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -380 0 0 {name=l15 lab=VS}
C {lab_pin.sym} 680 -350 0 0 {name=l16 lab=VP}
C {lab_pin.sym} 720 -320 0 0 {name=l17 lab=NO}
C {lab_pin.sym} 720 -350 0 0 {name=l18 lab=VDDL}
T {Stage 1 input on the tap VP; as M1. Its drain NO is the first stage's output.} 760 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=M3 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l19 lab=NM}
C {lab_pin.sym} 280 -100 0 0 {name=l20 lab=NM}
C {lab_pin.sym} 320 -70 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 320 -100 0 0 {name=l22 lab=VSS}
T {Stage 1 load mirror diode, 1/4 um: long for output resistance.} 360 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -100 0 0 {name=M4 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -130 0 0 {name=l23 lab=NO}
C {lab_pin.sym} 680 -100 0 0 {name=l24 lab=NM}
C {lab_pin.sym} 720 -70 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 720 -100 0 0 {name=l26 lab=VSS}
T {Stage 1 load mirror output, as M3: NO sits near V_GS(M5T), close to V_GS(M3) in both ranges, so the output level no longer sets the offset.} 760 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 -100 0 0 {name=CC model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -130 0 0 {name=l27 lab=OTAO}
C {lab_pin.sym} 1100 -70 0 0 {name=l28 lab=NZ}
T {Miller compensation CC 1 pF (25.8 x 25.8 um) from OTAO to NO through RZ: dominant pole at NO, unity gain about gm1/(2 pi CC).} 1140 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=MP l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 170 0 0 {name=l29 lab=PD}
C {lab_pin.sym} 680 200 0 0 {name=l30 lab=PG}
C {lab_pin.sym} 720 230 0 0 {name=l31 lab=FB}
C {lab_pin.sym} 720 200 0 0 {name=l32 lab=VSS}
T {Pass device 10/0.5 um (2 fingers): V_GS 0.15-0.35 V at 5-10 uA, so PG (0.3-0.65 V) keeps M5T saturated at fast.} 760 180 0 0 0.2 0.2 {}
T {PG: a port apart from OTAO (joined above) for the loop-gain bench; R_ref || 1/gm here sets the pole at FB.} 760 196 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 500 0 0 {name=RREF w=1e-6 l=131.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 470 0 0 {name=l33 lab=FB}
C {lab_pin.sym} 700 530 0 0 {name=l34 lab=VSS}
T {R_ref 34.0 kohm (w 1 um, l 131.3 um): I_R = 0.297 V / 34 k = 8.7 uA high, 4.4 uA low, spread of rppd only; IREF = 4 I_R = 35 uA, I_lsb = 4 IREF = 0.14 mA} 740 480 0 0 0.2 0.2 {}
T {at tt: the whole circuit's need (cal_high at tt: 3.65 mA at eta 0.82, R_diff 273 ohm) falls at about code 8 of 31 in the high range.} 740 496 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 300 0 0 {name=MM0 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 270 0 0 {name=l35 lab=VDDL}
C {lab_pin.sym} 1280 300 0 0 {name=l36 lab=PD}
C {lab_pin.sym} 1320 330 0 0 {name=l37 lab=PD}
C {lab_pin.sym} 1320 300 0 0 {name=l38 lab=VDDL}
T {PMOS mirror diode, 8/2 um (long against the V_DS difference between diode and IREF), carries I_R.} 1360 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 300 0 0 {name=MM1 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l39 lab=VDDL}
C {lab_pin.sym} 1480 300 0 0 {name=l40 lab=PD}
C {lab_pin.sym} 1520 330 0 0 {name=l41 lab=IREF}
C {lab_pin.sym} 1520 300 0 0 {name=l42 lab=VDDL}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 300 0 0 {name=MM2 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1670 270 0 0 {name=l43 lab=VDDL}
C {lab_pin.sym} 1630 300 0 0 {name=l44 lab=PD}
C {lab_pin.sym} 1670 330 0 0 {name=l45 lab=IREF}
C {lab_pin.sym} 1670 300 0 0 {name=l46 lab=VDDL}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 300 0 0 {name=MM3 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l47 lab=VDDL}
C {lab_pin.sym} 1780 300 0 0 {name=l48 lab=PD}
C {lab_pin.sym} 1820 330 0 0 {name=l49 lab=IREF}
C {lab_pin.sym} 1820 300 0 0 {name=l50 lab=VDDL}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 300 0 0 {name=MM4 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1970 270 0 0 {name=l51 lab=VDDL}
C {lab_pin.sym} 1930 300 0 0 {name=l52 lab=PD}
C {lab_pin.sym} 1970 330 0 0 {name=l53 lab=IREF}
C {lab_pin.sym} 1970 300 0 0 {name=l54 lab=VDDL}
T {MM1..MM4: mirror outputs, 4 units (separate instances): IREF = 4 I_R.} 1500 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 150 0 0 {name=M5T l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 120 0 0 {name=l60 lab=OTAO}
C {lab_pin.sym} 1080 150 0 0 {name=l61 lab=NO}
C {lab_pin.sym} 1120 180 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 1120 150 0 0 {name=l63 lab=VSS}
T {Stage 2 (M5T 2/4 um, 3-7 uA): common source into RL5; twice M3's W at about twice its current, so NO rests at M3's V_GS; loop gain about 70 dB.} 1160 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 -300 0 0 {name=RL5 w=0.5e-6 l=214e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -330 0 0 {name=l64 lab=VDDL}
C {lab_pin.sym} 1100 -270 0 0 {name=l65 lab=OTAO}
T {RL5 110 kohm (l 214 um): stage 2 load from VDDL; OTAO (= PG) at 0.45-0.65 V; not self-biased.} 1140 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 -100 0 0 {name=RZ w=0.5e-6 l=48.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -130 0 0 {name=l66 lab=NZ}
C {lab_pin.sym} 1300 -70 0 0 {name=l67 lab=NO}
T {RZ 25 kohm (l 48.5 um) in series with CC: above 1/gm(M5T) (about 12 kohm), so the Miller zero lies in the left half plane.} 1340 -120 0 0 0.2 0.2 {}
