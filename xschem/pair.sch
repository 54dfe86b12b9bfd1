v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pair: hv NMOS cross-coupled pair of the Class-C core, gates AC-coupled, biased from VB; Ctail on TAIL.} -600 -900 0 0 0.3 0.3 {}
T {Ports: LP, LN tank nodes (VDD +- A/2, up to VDD + 0.45 V); TAIL (0.2-0.6 V, the tail DAC drains);} -600 -860 0 0 0.2 0.2 {}
T {VB gate bias from gbias (1.1-1.2 V, high impedance); VSS.} -600 -835 0 0 0.2 0.2 {}
T {Sizing (tt, 27 C): I_spec per square of sg13_hv_nmos = 0.391 uA at L 0.45 um (bench ispec, gm/ID method, n = 1.38).} -600 -812 0 0 0.2 0.2 {}
T {M1 = M1A + M1B, M2 = M2A + M2B: W 400 um, L 0.45 um (889 squares) each; ABBA quad in layout: A B B A. Devices (m), not fingers (ng):} -600 -790 0 0 0.2 0.2 {}
T {the kit hv model puts a fixed 35 ohm gate resistance (rgo) in each device; 20 fingers in one device left ~37 ohm a half, whose loss through the gate C was 0.42 of the pair's 0.54 mS (tail off); as 10 devices of 2 fingers the pair takes 0.12 mS (tank_g, tt).} -600 -768 0 0 0.2 0.2 {}
T {IC = I_D / (I_spec * W/L) = 2.05 mA / 348 uA = 5.9 at the high range code 7 (4.1 mA tail), 4.1 low (code 14, 2.85 mA): moderate inversion.} -600 -746 0 0 0.2 0.2 {}
T {(The plan asked IC 8-10 at W 400 um from I_spec 0.2 uA; the measured I_spec is 0.39 uA, so W 400 um, kept for the tank budget and eta, sits at IC 6.)} -600 -724 0 0 0.2 0.2 {}
T {C per node (gate C 0.62 pF of one device at V_GS 0.8 V + C_db + 4 C_gd) about 1.0 pF of the 1.3 pF budget (from f in core_osc at 0.8 V).} -600 -702 0 0 0.2 0.2 {}
T {g_m per device at the balanced point about 19 mS (EKV at IC 6) against g_crit = 2/R_diff = 8 mS.} -600 -680 0 0 0.2 0.2 {}
C {iopin.sym} -600 -640 0 0 {name=p1 lab=LP}
C {iopin.sym} -600 -610 0 0 {name=p2 lab=LN}
C {iopin.sym} -600 -580 0 0 {name=p3 lab=TAIL}
C {ipin.sym} -600 -550 0 0 {name=p4 lab=VB}
C {iopin.sym} -600 -520 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 -300 0 0 {name=M1A l=0.45u w=20u ng=2 m=10 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -330 0 0 {name=l1 lab=LP}
C {lab_pin.sym} -420 -300 0 0 {name=l2 lab=G1}
C {lab_pin.sym} -380 -270 0 0 {name=l3 lab=TAIL}
C {lab_pin.sym} -380 -300 0 0 {name=l4 lab=VSS}
T {W 200 um as m = 10 devices of 2 fingers of 10 um (shared drain), L 0.45 um: half of one pair device (ABBA quad), own mismatch draw} -340 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 -100 0 0 {name=M1B l=0.45u w=20u ng=2 m=10 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -130 0 0 {name=l5 lab=LP}
C {lab_pin.sym} -420 -100 0 0 {name=l6 lab=G1}
C {lab_pin.sym} -380 -70 0 0 {name=l7 lab=TAIL}
C {lab_pin.sym} -380 -100 0 0 {name=l8 lab=VSS}
T {W 200 um as m = 10 devices of 2 fingers of 10 um (shared drain), L 0.45 um: half of one pair device (ABBA quad), own mismatch draw} -340 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 100 0 0 {name=M2A l=0.45u w=20u ng=2 m=10 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 70 0 0 {name=l9 lab=LN}
C {lab_pin.sym} -420 100 0 0 {name=l10 lab=G2}
C {lab_pin.sym} -380 130 0 0 {name=l11 lab=TAIL}
C {lab_pin.sym} -380 100 0 0 {name=l12 lab=VSS}
T {W 200 um as m = 10 devices of 2 fingers of 10 um (shared drain), L 0.45 um: half of one pair device (ABBA quad), own mismatch draw} -340 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 300 0 0 {name=M2B l=0.45u w=20u ng=2 m=10 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 270 0 0 {name=l13 lab=LN}
C {lab_pin.sym} -420 300 0 0 {name=l14 lab=G2}
C {lab_pin.sym} -380 330 0 0 {name=l15 lab=TAIL}
C {lab_pin.sym} -380 300 0 0 {name=l16 lab=VSS}
T {W 200 um as m = 10 devices of 2 fingers of 10 um (shared drain), L 0.45 um: half of one pair device (ABBA quad), own mismatch draw} -340 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -300 0 0 {name=CC1 model=cap_cmim w=17.92e-6 l=26.74e-6 m=9 spiceprefix=X}
C {lab_pin.sym} 600 -330 0 0 {name=l17 lab=LN}
C {lab_pin.sym} 600 -270 0 0 {name=l18 lab=G1}
T {Cc 6.5 pF >= 9 x gate C (0.62 pF + routing): coupling k about 0.9. Top plate on LN. m = 9 units of 17.92 x 26.74 um (3 x 3 array): one 65.8 um plate is over the 30 um TopMetal1 width that Magic allows without slots (Slt.c); units on the TopVia1 grid (1.26 m + 1.54 um, so Magic reads the plate's contacts back over the whole TopMetal1 plate, MIM.e); kit cmim model (area + perimeter) 6.501 pF against 6.505 pF.} 640 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -100 0 0 {name=CC2 model=cap_cmim w=17.92e-6 l=26.74e-6 m=9 spiceprefix=X}
C {lab_pin.sym} 600 -130 0 0 {name=l19 lab=LP}
C {lab_pin.sym} 600 -70 0 0 {name=l20 lab=G2}
T {Cc 6.5 pF, as CC1 (m = 9 units of 17.92 x 26.74 um), top plate on LP.} 640 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 100 0 0 {name=RB1 w=0.5e-6 l=26.97e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 70 0 0 {name=l21 lab=VB}
C {lab_pin.sym} 600 130 0 0 {name=l22 lab=G1}
T {Rb 14 kohm (w 0.5 um, l 26.97 um): loss k^2/Rb = 0.06 mS per node; Rb*Cc = 91 ns: >= 20/omega0 = 1.3 ns, <= 100 ns.} 640 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 300 0 0 {name=RB2 w=0.5e-6 l=26.97e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 270 0 0 {name=l23 lab=VB}
C {lab_pin.sym} 600 330 0 0 {name=l24 lab=G2}
T {Rb 14 kohm, as RB1.} 640 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -300 0 0 {name=CT model=cap_cmim w=19.18e-6 l=21.70e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 1400 -330 0 0 {name=l25 lab=TAIL}
C {lab_pin.sym} 1400 -270 0 0 {name=l26 lab=VSS}
T {Ctail 5 pF = 2.4 x C_diff (2.1 pF): holds TAIL over the cycle (6.5 ohm at 2 f0); tau_tail = Ctail/(2 g_m) = 0.13 ns < tau_env = 2 R_diff C_diff = 1.05 ns (squegging limit). m = 8 units of 19.18 x 21.70 um (2 x 2 at each end of the TAIL bus): one 57.7 um plate is over Magic's 30 um TopMetal1 limit (Slt.c); units on the TopVia1 grid (1.26 m + 1.54 um, so Magic reads the plate's contacts back over the whole TopMetal1 plate, MIM.e); kit cmim model 5.021 pF against 5.003 pF.} 1440 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -100 0 0 {name=CWP model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -130 0 0 {name=l27 lab=LP}
C {lab_pin.sym} 1400 -70 0 0 {name=l28 lab=VSS}
T {Estimated wire load 0.1 pF: the LP route across the core to the tank (about 300 um of wide metal).} 1440 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 100 0 0 {name=CWN model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 70 0 0 {name=l29 lab=LN}
C {lab_pin.sym} 1400 130 0 0 {name=l30 lab=VSS}
T {Estimated wire load 0.1 pF: the LN route, as CWP.} 1440 80 0 0 0.2 0.2 {}
