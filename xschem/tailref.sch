v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tailref: V-to-I tail reference. A PMOS-input OTA forces the selected VREF tap across R_ref through an lv NMOS pass} -700 -1000 0 0 0.3 0.3 {}
T {device; a 1:4 lv PMOS mirror on VDDL sources IREF = 4 V_tap / R_ref into the tail diode. RANGE picks the tap at the OTA gate.} -700 -965 0 0 0.3 0.3 {}
T {Ports: TH (0.3 V tap), TL (0.15 V tap = TH/2 exactly), both from the detector string; RH (1 = high range), RL complement,} -700 -925 0 0 0.2 0.2 {}
T {0..VDDL; OTAO (OTA output) and PG (pass gate), joined at the level above, split for the loop-gain bench; IREF out to the tail} -700 -900 0 0 0.2 0.2 {}
T {diode (about 0.48 V); VDDL (about 1.1 V); VSS. IREF = 45 uA high, 23 uA low at tt: I_R = V_tap/R_ref = 11.3 / 5.7 uA.} -700 -875 0 0 0.2 0.2 {}
T {Loop: OTA gm1 / CC (dominant pole at OTAO) and the pass source follower; R_ref || 1/gm_pass sets the second pole at FB.} -700 -850 0 0 0.2 0.2 {}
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
T {OTA tail 100 kohm (l 194.3 um) from VDDL: 4-5 uA with VS at 0.6-0.75 V; not self-biased.} 440 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -350 0 0 {name=M1 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -380 0 0 {name=l11 lab=VS}
C {lab_pin.sym} 280 -350 0 0 {name=l12 lab=VP}
C {lab_pin.sym} 320 -320 0 0 {name=l13 lab=NM}
C {lab_pin.sym} 320 -350 0 0 {name=l14 lab=VDDL}
T {OTA input (+), W/L 8/2 um: weak inversion at 2 uA, W*L 16 um2 for offset about 1 mV (0.4 % of I_R high, 0.8 % low).} 360 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -350 0 0 {name=M2 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -380 0 0 {name=l15 lab=VS}
C {lab_pin.sym} 680 -350 0 0 {name=l16 lab=FB}
C {lab_pin.sym} 720 -320 0 0 {name=l17 lab=OTAO}
C {lab_pin.sym} 720 -350 0 0 {name=l18 lab=VDDL}
T {OTA input (-), R_ref feedback; as M1.} 760 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=M3 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l19 lab=NM}
C {lab_pin.sym} 280 -100 0 0 {name=l20 lab=NM}
C {lab_pin.sym} 320 -70 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 320 -100 0 0 {name=l22 lab=VSS}
T {OTA load mirror diode, 1/4 um: long for output resistance (loop gain about 30 dB, static error 1 %).} 360 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -100 0 0 {name=M4 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -130 0 0 {name=l23 lab=OTAO}
C {lab_pin.sym} 680 -100 0 0 {name=l24 lab=NM}
C {lab_pin.sym} 720 -70 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 720 -100 0 0 {name=l26 lab=VSS}
T {OTA load mirror output, as M3.} 760 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 -100 0 0 {name=CC model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -130 0 0 {name=l27 lab=OTAO}
C {lab_pin.sym} 1100 -70 0 0 {name=l28 lab=VSS}
T {Compensation 1 pF (25.8 x 25.8 um): dominant pole at OTAO, unity-gain about gm1/(2 pi CC).} 1140 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=MP l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 170 0 0 {name=l29 lab=PD}
C {lab_pin.sym} 680 200 0 0 {name=l30 lab=PG}
C {lab_pin.sym} 720 230 0 0 {name=l31 lab=FB}
C {lab_pin.sym} 720 200 0 0 {name=l32 lab=VSS}
T {Pass device 40/0.5 um: weak inversion at 10 uA, V_GS about 0.3 V, so PG (0.45-0.65 V) stays inside the OTA output range.} 760 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 500 0 0 {name=RREF w=1e-6 l=101.30e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 470 0 0 {name=l33 lab=FB}
C {lab_pin.sym} 700 530 0 0 {name=l34 lab=VSS}
T {R_ref 26.25 kohm (w 1 um, l 101.30 um): I_R = 0.297 V / 26.25 k = 11.3 uA high, 5.7 uA low; spread of rppd only. Set so that 24 LSB (code 7) give 0.8 V at tt (core_osc: the DAC runs 7 % below 4 x IREF at its V_DS).} 740 480 0 0 0.2 0.2 {}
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
