v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pair: the Class-C core's hv cross-coupled pair, gates AC-coupled, with Ctail} -600 -900 0 0 0.3 0.3 {}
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
T {M1A 200/0.45 um as m = 10 devices of 2 fingers of 10 um (shared drain), own mismatch draw; M1 = M1A + M1B, M2 likewise, quad A B B A.} -340 -320 0 0 0.2 0.2 {}
T {W 400 um (889 squares) a side, kept for the tank budget and eta: I_spec 0.391 uA a square (ispec, tt) puts IC at 5.9 (high range code 7), 4.1 low.} -340 -304 0 0 0.2 0.2 {}
T {g_m about 19 mS a device (EKV at IC 6) against g_crit = 2/R_diff = 8 mS; C per node about 1.0 pF of the 1.3 pF budget (core_osc at 0.8 V).} -340 -288 0 0 0.2 0.2 {}
T {Devices, not fingers: the kit hv model puts 35 ohm (rgo) in each gate; one 20-finger device lost 0.42 of the pair's 0.54 mS, 2-finger devices 0.12 mS (tank_g).} -340 -272 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 -100 0 0 {name=M1B l=0.45u w=20u ng=2 m=10 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -130 0 0 {name=l5 lab=LP}
C {lab_pin.sym} -420 -100 0 0 {name=l6 lab=G1}
C {lab_pin.sym} -380 -70 0 0 {name=l7 lab=TAIL}
C {lab_pin.sym} -380 -100 0 0 {name=l8 lab=VSS}
T {M1B: as M1A, the other half of M1.} -340 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 100 0 0 {name=M2A l=0.45u w=20u ng=2 m=10 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 70 0 0 {name=l9 lab=LN}
C {lab_pin.sym} -420 100 0 0 {name=l10 lab=G2}
C {lab_pin.sym} -380 130 0 0 {name=l11 lab=TAIL}
C {lab_pin.sym} -380 100 0 0 {name=l12 lab=VSS}
T {M2A: as M1A, half of M2.} -340 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 300 0 0 {name=M2B l=0.45u w=20u ng=2 m=10 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 270 0 0 {name=l13 lab=LN}
C {lab_pin.sym} -420 300 0 0 {name=l14 lab=G2}
C {lab_pin.sym} -380 330 0 0 {name=l15 lab=TAIL}
C {lab_pin.sym} -380 300 0 0 {name=l16 lab=VSS}
T {M2B: as M1A, the other half of M2.} -340 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -300 0 0 {name=CC1 model=cap_cmim w=17.92e-6 l=26.74e-6 m=9 spiceprefix=X}
C {lab_pin.sym} 600 -330 0 0 {name=l17 lab=LN}
C {lab_pin.sym} 600 -270 0 0 {name=l18 lab=G1}
T {CC1 6.5 pF >= 9 x gate C (0.62 pF + routing): k about 0.9; top plate on LN. m = 9 units of 17.92 x 26.74 um, 3 x 3 (kit model 6.501 pF):} 640 -320 0 0 0.2 0.2 {}
T {unit sides <= 30 um (TopMetal1 without slots, Slt.c) and on the TopVia1 grid (MIM.e).} 640 -304 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -100 0 0 {name=CC2 model=cap_cmim w=17.92e-6 l=26.74e-6 m=9 spiceprefix=X}
C {lab_pin.sym} 600 -130 0 0 {name=l19 lab=LP}
C {lab_pin.sym} 600 -70 0 0 {name=l20 lab=G2}
T {CC2 6.5 pF, as CC1, top plate on LP.} 640 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 100 0 0 {name=RB1 w=0.5e-6 l=26.97e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 70 0 0 {name=l21 lab=VB}
C {lab_pin.sym} 600 130 0 0 {name=l22 lab=G1}
T {RB1 14 kohm (w 0.5 um, l 26.97 um): loss k^2/Rb = 0.06 mS per node; Rb Cc = 91 ns: >= 20/omega0 = 1.3 ns, <= 100 ns.} 640 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 300 0 0 {name=RB2 w=0.5e-6 l=26.97e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 270 0 0 {name=l23 lab=VB}
C {lab_pin.sym} 600 330 0 0 {name=l24 lab=G2}
T {RB2 14 kohm, as RB1.} 640 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -300 0 0 {name=CT model=cap_cmim w=19.18e-6 l=21.70e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 1400 -330 0 0 {name=l25 lab=TAIL}
C {lab_pin.sym} 1400 -270 0 0 {name=l26 lab=VSS}
T {Ctail 5 pF = 2.4 x C_diff (2.1 pF): holds TAIL over the cycle (6.5 ohm at 2 f0); tau_tail = Ctail/(2 g_m) = 0.13 ns < tau_env = 2 R_diff C_diff = 1.05 ns} 1440 -320 0 0 0.2 0.2 {}
T {(squegging limit). m = 8 units of 19.18 x 21.70 um, 2 x 2 at each end of the TAIL bus (kit model 5.021 pF); unit sides <= 30 um (Slt.c), TopVia1 grid (MIM.e).} 1440 -304 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -100 0 0 {name=CWP model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -130 0 0 {name=l27 lab=LP}
C {lab_pin.sym} 1400 -70 0 0 {name=l28 lab=VSS}
T {CWP: estimated wire load 0.1 pF, the LP route across the core to the tank (about 300 um of wide metal).} 1440 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 100 0 0 {name=CWN model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 70 0 0 {name=l29 lab=LN}
C {lab_pin.sym} 1400 130 0 0 {name=l30 lab=VSS}
T {CWN: estimated wire load 0.1 pF, the LN route, as CWP.} 1440 80 0 0 0.2 0.2 {}
