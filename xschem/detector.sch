v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {detector: replica-cancelled source-follower peak detector and the rppd string on VREF} -600 -400 0 0 0.25 0.25 {}
C {iopin.sym} -560 -184 0 0 {name=p1 lab=LP}
C {iopin.sym} -560 -164 0 0 {name=p2 lab=LN}
C {ipin.sym} -560 -144 0 0 {name=p3 lab=VREF}
C {ipin.sym} -560 -124 0 0 {name=p4 lab=RH}
C {ipin.sym} -560 -104 0 0 {name=p5 lab=RL}
C {opin.sym} -560 -84 0 0 {name=p6 lab=PK}
C {opin.sym} -560 -64 0 0 {name=p7 lab=REF}
C {opin.sym} -560 -44 0 0 {name=p8 lab=TH}
C {opin.sym} -560 -24 0 0 {name=p9 lab=TL}
C {iopin.sym} -560 -4 0 0 {name=p10 lab=VDD}
C {iopin.sym} -560 16 0 0 {name=p11 lab=VDDL}
C {iopin.sym} -560 36 0 0 {name=p12 lab=VSS}
C {sg13g2_pr/rppd.sym} -400 156 0 0 {name=R1 w=2e-6 l=115.46e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 126 0 0 {name=l1 lab=VSS}
C {lab_pin.sym} -400 186 0 0 {name=l2 lab=TL}
T {R1 15.0 kohm: VSS-TL. R1 = R2 (same w, l): TL = TH/2 exactly.} -340 96 0 0 0.2 0.2 {}
T {w 2 um for all string segments: equal head resistance, ratio set by l; large area for matching.} -340 112 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 156 0 0 {name=R2 w=2e-6 l=115.46e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 126 0 0 {name=l3 lab=TL}
C {lab_pin.sym} 300 186 0 0 {name=l4 lab=TH}
T {R2 15.0 kohm: TL-TH; TH ~0.3 V (tail reference tap, high range).} 360 96 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 156 0 0 {name=R3 w=2e-6 l=385.50e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 126 0 0 {name=l5 lab=TH}
C {lab_pin.sym} 1000 186 0 0 {name=l6 lab=V0}
T {R3 50.0 kohm: TH-V0; V0 ~0.8 V, follower gate bias.} 1060 96 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 156 0 0 {name=R4 w=2e-6 l=181.20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 126 0 0 {name=l7 lab=V0}
C {lab_pin.sym} 1700 186 0 0 {name=l8 lab=TLO}
T {R4 23.52 kohm: V0-TLO. TLO = V0 + k_d*A_th,low/2 + Vgs residue; set on the loop's threshold (offset bench: detector and comparator} 1760 96 0 0 0.2 0.2 {}
T {clocked as in the circuit, decisions 250 ns after each step): A_th,low = 1.026*0.5 V = 513.0 mV at tt. The search keeps the code} 1760 112 0 0 0.2 0.2 {}
T {below the threshold, so the amplitude sits 0-1 LSB (3.8-5.2 %) under it: +2.6 % centres that window on 0.5 V.} 1760 128 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 416 0 0 {name=R5 w=2e-6 l=107.23e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 386 0 0 {name=l9 lab=TLO}
C {lab_pin.sym} -400 446 0 0 {name=l10 lab=THI}
T {R5 13.93 kohm: TLO-THI. THI = V0 + k_d*A_th,high/2 + residue, set on the loop: A_th,high about 1.014*0.8 V at tt (offset bench), so that at fast, where the loop reads about 1.2 % above the bench, the calibrated amplitude stays within 4 % of 0.8 V.} -340 356 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 416 0 0 {name=R6 w=2e-6 l=11.67e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 386 0 0 {name=l11 lab=THI}
C {lab_pin.sym} 300 446 0 0 {name=l12 lab=VREF}
T {R6 1.55 kohm: THI-VREF, takes what R4 and R5 gave up, so V0, TH and TL stay. String total 119.0 kohm: 10.0 uA from VREF} 360 356 0 0 0.2 0.2 {}
T {(<= 12 uA; 1 kohm source drop 10 mV).} 360 372 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 416 0 0 {name=CCP model=cap_cmim w=43.97e-6 l=43.97e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 386 0 0 {name=l13 lab=LP}
C {lab_pin.sym} 1000 446 0 0 {name=l14 lab=GP}
T {CCP 2.9 pF (44 um square): coupling LP -> GP; follower gate C ~0.29 pF at 2.44 GHz,} 1060 356 0 0 0.2 0.2 {}
T {so k_d = 2.9/3.19 ~ 0.91 (>= 9 x input C; 0.907 on detector_pk); tank sees 0.28 pF, 0.095 mS per node.} 1060 372 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 416 0 0 {name=CCN model=cap_cmim w=43.97e-6 l=43.97e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 386 0 0 {name=l15 lab=LN}
C {lab_pin.sym} 1700 446 0 0 {name=l16 lab=GN}
T {CCN: as CCP, LN -> GN.} 1760 356 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 676 0 0 {name=RGP w=0.5e-6 l=34.74e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 646 0 0 {name=l17 lab=GP}
C {lab_pin.sym} -400 706 0 0 {name=l18 lab=V0}
T {RGP 18 kohm (l 34.74 um): gate bias from V0; tau = RG*(CC + C_in) = 18k*3.2 pF = 58 ns, settled within a trial (300 ns);} -340 616 0 0 0.2 0.2 {}
T {loss k^2/RG = 0.046 mS per node.} -340 632 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 676 0 0 {name=RGN w=0.5e-6 l=34.74e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 646 0 0 {name=l19 lab=GN}
C {lab_pin.sym} 300 706 0 0 {name=l20 lab=V0}
T {RGN: as RGP.} 360 616 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 676 0 0 {name=CV0 model=cap_cmim w=30e-6 l=30e-6 m=22 spiceprefix=X}
C {lab_pin.sym} 2400 646 0 0 {name=lcv0a lab=V0}
C {lab_pin.sym} 2400 706 0 0 {name=lcv0b lab=VSS}
T {CV0 29.7 pF (22 units of 30 x 30 um) on V0: takes the charge the follower gates give up when the amplitude moves (into the ~27 kohm string: tau ~200 ns);} 2460 616 0 0 0.2 0.2 {}
T {the gates then settle through RG/2 into 2 CC, tau ~52 ns (detector_pk: threshold within 0.1 % of its 1 us value at 300 ns).} 2460 632 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 676 0 0 {name=MFP l=0.75u w=5u ng=1 m=40 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 646 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 980 676 0 0 {name=l22 lab=GP}
C {lab_pin.sym} 1020 706 0 0 {name=l23 lab=PK}
C {lab_pin.sym} 1020 676 0 0 {name=l24 lab=VSS}
T {MFP 40 x 5/0.75 hv (W*L 150 um2, one device: sigma Vt 0.57 mV): follower on LP, conducts} 1060 616 0 0 0.2 0.2 {}
T {at the positive peaks. Short L: gate loss at 2.44 GHz grows ~L^2 (0.85 mS at 30/5, 0.105 mS here);} 1060 632 0 0 0.2 0.2 {}
T {W/L 267: weak inversion at the ~10 uA peak.} 1060 648 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 676 0 0 {name=MFN l=0.75u w=5u ng=1 m=40 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 646 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 1680 676 0 0 {name=l26 lab=GN}
C {lab_pin.sym} 1720 706 0 0 {name=l27 lab=PK}
C {lab_pin.sym} 1720 676 0 0 {name=l28 lab=VSS}
T {MFN: as MFP on LN; MFP and MFN rectify both half-cycles onto PK.} 1760 616 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -400 936 0 0 {name=CPK model=cap_cmim w=25.82e-6 l=25.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -400 906 0 0 {name=l29 lab=PK}
C {lab_pin.sym} -400 966 0 0 {name=l30 lab=VSS}
T {CPK 1.0 pF hold (~1.3 pF with follower and comparator gates): droop 2.3 mV/ns at 3 uA; droop between} -340 876 0 0 0.2 0.2 {}
T {peaks 0.5 mV; the 2f0 ripple is ~2.5 mV p-p, a symmetric bump from follower Cgs at its conduction peak.} -340 892 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 936 0 0 {name=MR l=0.75u w=5u ng=1 m=40 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 906 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 280 936 0 0 {name=l32 lab=RG}
C {lab_pin.sym} 320 966 0 0 {name=l33 lab=REF}
C {lab_pin.sym} 320 936 0 0 {name=l34 lab=VSS}
T {MR 40 x 5/0.75 hv replica follower, as MFP/MFN (separate instance), gate on the RANGE-selected tap: REF = tap - Vgs at the followers' peak current} 360 876 0 0 0.2 0.2 {}
T {density, and tap - V0 = k_d A_th/2, so PK > REF exactly when A > A_th; Vgs and its temperature term cancel.} 360 892 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 936 0 0 {name=CREF model=cap_cmim w=25.82e-6 l=25.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 906 0 0 {name=l35 lab=REF}
C {lab_pin.sym} 1000 966 0 0 {name=l36 lab=VSS}
T {CREF 1.0 pF: same hold C on REF as on PK (same ripple/kick filtering).} 1060 876 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 936 0 0 {name=MTH l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 906 0 0 {name=l37 lab=THI}
C {lab_pin.sym} 1680 936 0 0 {name=l38 lab=RL}
C {lab_pin.sym} 1720 966 0 0 {name=l39 lab=RG}
C {lab_pin.sym} 1720 936 0 0 {name=l40 lab=VDD}
T {MTH 2/0.45 hv PMOS: passes THI (~1.17 V) to RG in the high range (RL = 0);} 1760 876 0 0 0.2 0.2 {}
T {well at VDD, never below its source; RG draws no DC, so size only sets settling.} 1760 892 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 1196 0 0 {name=MTL l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 1166 0 0 {name=l41 lab=TLO}
C {lab_pin.sym} -420 1196 0 0 {name=l42 lab=RH}
C {lab_pin.sym} -380 1226 0 0 {name=l43 lab=RG}
C {lab_pin.sym} -380 1196 0 0 {name=l44 lab=VDD}
T {MTL 2/0.45 hv PMOS: passes TLO (~1.03 V) in the low range (RH = 0); well at VDD.} -340 1136 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 1196 0 0 {name=RSB w=0.5e-6 l=409e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1166 0 0 {name=l45 lab=VDDL}
C {lab_pin.sym} 300 1226 0 0 {name=l46 lab=NB}
T {RSB 210 kohm: sink bias from VDDL (not self-biased): I_B = (VDDL - Vgs,MB)/RSB ~ 3 uA.} 360 1136 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1196 0 0 {name=MB l=20u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1166 0 0 {name=l47 lab=NB}
C {lab_pin.sym} 980 1196 0 0 {name=l48 lab=NB}
C {lab_pin.sym} 1020 1226 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 1020 1196 0 0 {name=l50 lab=VSS}
T {MB 4/20 lv diode at 3 uA (Vgs ~0.47 V); long L for mirror matching} 1060 1136 0 0 0.2 0.2 {}
T {and output resistance of the sinks.} 1060 1152 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1196 0 0 {name=MSK l=20u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1166 0 0 {name=l51 lab=PK}
C {lab_pin.sym} 1680 1196 0 0 {name=l52 lab=NB}
C {lab_pin.sym} 1720 1226 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 1720 1196 0 0 {name=l54 lab=VSS}
T {MSK 4/20 lv: PK sink 3 uA = MB (80 um2: sigma dI/I ~0.4 %, ~0.15 mV of follower Vgs).} 1760 1136 0 0 0.2 0.2 {}
T {Droop 3 uA/1.3 pF ~2.3 mV/ns; settling tau = C*n*Ut/I ~15 ns. Separate from the replica sinks.} 1760 1152 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 1456 0 0 {name=MRL l=20u w=13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 1426 0 0 {name=l55 lab=REF}
C {lab_pin.sym} -420 1456 0 0 {name=l56 lab=NB}
C {lab_pin.sym} -380 1486 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} -380 1456 0 0 {name=l58 lab=VSS}
T {MRL 13/20 lv: replica sink, both ranges: 9.75 uA = the followers' peak conduction} -340 1396 0 0 0.2 0.2 {}
T {in the low range (peak/average 6.5 per follower, each carrying I_PK/2).} -340 1412 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1456 0 0 {name=MRH l=20u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1426 0 0 {name=l59 lab=NH}
C {lab_pin.sym} 280 1456 0 0 {name=l60 lab=NB}
C {lab_pin.sym} 320 1486 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 320 1456 0 0 {name=l62 lab=VSS}
T {MRH 3.5/20 lv: adds 2.6 uA in the high range (peak/average 8.3): 12.4 uA in all.} 360 1396 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1456 0 0 {name=MRS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1426 0 0 {name=l63 lab=REF}
C {lab_pin.sym} 980 1456 0 0 {name=l64 lab=RH}
C {lab_pin.sym} 1020 1486 0 0 {name=l65 lab=NH}
C {lab_pin.sym} 1020 1456 0 0 {name=l66 lab=VSS}
T {MRS 1/0.13 lv: RANGE switch of MRH (RH = 1 high range); drop negligible at 2.6 uA.} 1060 1396 0 0 0.2 0.2 {}
