v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {capbank: 3-bit binary differential switched cmim bank plus the fixed tank cmim.} -600 -400 0 0 0.25 0.25 {}
T {Ports: LP, LN (tank nodes, VDD +- A/2), B0..B2 (bit inputs, 0..VDDL from dbuf Y; B2 MSB), B0B..B2B (inverse, dbuf YB), VDD, VSS. Code 7 = most capacitance.} -600 -378 0 0 0.20 0.20 {}
T {Bit N is 2^N copies of one unit cell (each of its devices has m = 2^N times the unit's), so the weights are binary by construction at every corner.} -600 -360 0 0 0.20 0.20 {}
T {Unit: Cb from LP and from LN to the bottom plates PA, PB; one hv NMOS across the plates (differential: it sees A/2 each side, Ron/2 per node);} -600 -342 0 0 0.20 0.20 {}
T {two small hv NMOS pull-downs that hold the plates at VSS when on; rppd from each plate to H, which is VDD when the bit is off (plates at VDD: junctions} -600 -324 0 0 0.20 0.20 {}
T {reversed, switch VGS <= 0 while a plate swings to VDD + A/2) and VSS when on. Gate G from an hv inverter on VDD (input BnB): VGS = VDD when on, not VDDL.} -600 -306 0 0 0.20 0.20 {}
T {H from an hv inverter on VDD (input Bn). Inputs are 0..VDDL: an hv PMOS with its gate at VDDL and source at VDD is off (VGS = -0.08 VDD).} -600 -288 0 0 0.20 0.20 {}
T {No lv device touches LP, LN or the plates; no hv device sees more than VDD + A/2 across two terminals (capbank_c vhv_max_v 1.66 V at 1.0 V, limit 3.3 V).} -600 -270 0 0 0.20 0.20 {}
T {capbank_c, tt / slow / fast: dC per node 0.142 / 0.159 / 0.124 pF a unit (full 0.99 / 1.12 / 0.87 pF); Q of every bit 27 / 19 / 35; off loss 0.062 / 0.066 / 0.059 mS differential.} -600 -252 0 0 0.20 0.20 {}
C {iopin.sym} -560 -194 0 0 {name=p1 lab=LP}
C {iopin.sym} -560 -174 0 0 {name=p2 lab=LN}
C {ipin.sym} -560 -154 0 0 {name=p3 lab=B0}
C {ipin.sym} -560 -134 0 0 {name=p4 lab=B1}
C {ipin.sym} -560 -114 0 0 {name=p5 lab=B2}
C {ipin.sym} -560 -94 0 0 {name=p6 lab=B0B}
C {ipin.sym} -560 -74 0 0 {name=p7 lab=B1B}
C {ipin.sym} -560 -54 0 0 {name=p8 lab=B2B}
C {iopin.sym} -560 -34 0 0 {name=p9 lab=VDD}
C {iopin.sym} -560 -14 0 0 {name=p10 lab=VSS}
T {---- bit 0 (LSB): 1 unit cell ----} -600 126 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -400 206 0 0 {name=CP0 model=cap_cmim w=12.10e-6 l=12.10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -400 176 0 0 {name=l1 lab=LP}
C {lab_pin.sym} -400 236 0 0 {name=l2 lab=PA0}
T {CP0 0.222 pF (12.10 um square): the unit's top plate on LP. Switched dC per node = Cb^2/(Cb + Cp) = 0.142 pF at tt, Cp ~0.12 pF per plate} -340 166 0 0 0.20 0.20 {}
T {(the switch's reversed junction and overlap, 0.42 fF/um x 275 um, and the pull-down); off part Cb Cp/(Cb + Cp) ~0.08 pF a unit, 0.56 pF for the bank.} -340 182 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} -400 316 0 0 {name=CN0 model=cap_cmim w=12.10e-6 l=12.10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -400 286 0 0 {name=l3 lab=LN}
C {lab_pin.sym} -400 346 0 0 {name=l4 lab=PB0}
T {CN0: mirror of CP0 on LN.} -340 276 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 426 0 0 {name=MS0 l=0.45u w=25u ng=5 m=11 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 396 0 0 {name=l5 lab=PA0}
C {lab_pin.sym} -380 456 0 0 {name=l6 lab=PB0}
C {lab_pin.sym} -420 426 0 0 {name=l7 lab=G0}
C {lab_pin.sym} -380 426 0 0 {name=l8 lab=VSS}
T {MS0 275 um/0.45 hv as 11 x 25 um, 5 fingers of 5 um (shared diffusions: 0.42 fF/um off, against 0.58 with one finger). Gate at VDD: Ron = 16 ohm at tt} -340 386 0 0 0.20 0.20 {}
T {(4.4 kohm*um/W), 21 ohm at slow (1.08 V, -40 C; a gate at VDDL would give 29 ohm). Each node sees Cb with Ron/2: G_on = (w0 Cb)^2 Ron/2 = 93 uS a unit at tt,} -340 402 0 0 0.20 0.20 {}
T {143 uS at slow; Q = w0 dC/(G_on - G_off) = 27 tt, 19 slow (capbank_c q_bN; G_off ~12 uS is the bias loss the bit drops when on). W set by Q >= 20 at tt with} -340 418 0 0 0.20 0.20 {}
T {~35 % left for wiring and contacts: more W buys little, as Cp grows with W (Q tends to 2/(w0 r c) ~ 70 only as W grows without bound) and every fF of Cp} -340 434 0 0 0.20 0.20 {}
T {comes out of the fixed cmim.} -340 450 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 556 0 0 {name=MDA0 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 526 0 0 {name=l9 lab=PA0}
C {lab_pin.sym} -380 586 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} -420 556 0 0 {name=l11 lab=G0}
C {lab_pin.sym} -380 556 0 0 {name=l12 lab=VSS}
T {MDA0 8/0.45 hv, 2 fingers: with MDB0, holds the plates at VSS when on, against junction leakage and the channel charge} -340 516 0 0 0.20 0.20 {}
T {(capbank_c: plates within +-20 mV at 1.0 V swing, slow), and discharges Cb + Cp (~0.34 pF a unit) from VDD in ~4 ns at slow once G is up} -340 532 0 0 0.20 0.20 {}
T {(t_on_ns 9.6 from the CAP pin); its drain adds 3.5 fF, 3 % of Cp.} -340 548 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 666 0 0 {name=MDB0 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 636 0 0 {name=l13 lab=PB0}
C {lab_pin.sym} -380 696 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} -420 666 0 0 {name=l15 lab=G0}
C {lab_pin.sym} -380 666 0 0 {name=l16 lab=VSS}
T {MDB0: as MDA0 on the LN plate.} -340 626 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} -400 776 0 0 {name=RA0 w=0.5e-6 l=77.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 746 0 0 {name=l17 lab=PA0}
C {lab_pin.sym} -400 806 0 0 {name=l18 lab=H0}
T {RA0 40 kohm (rppd 0.5 x 77.6 um): off, holds the plate at H = VDD. Its loss per node is (Cb/(Cb + Cp))^2/R = 10 uS a unit, 0.04 mS differential for the bank} -340 736 0 0 0.20 0.20 {}
T {(g_off_ms 0.062 with the junctions, limit 0.1). It releases the plate with tau = (R + 2 R_H)(Cb + Cp) ~19 ns at slow (t_plate_ns 57 to 0.9 VDD): the switch is off} -340 752 0 0 0.20 0.20 {}
T {as soon as G falls, and a plate at 0.35 V instead of VDD adds ~5 fF a unit (< 0.05 LSB), so a reading 20 ns after a step (cal run A) is not disturbed.} -340 768 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} -400 886 0 0 {name=RB0 w=0.5e-6 l=77.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 856 0 0 {name=l19 lab=PB0}
C {lab_pin.sym} -400 916 0 0 {name=l20 lab=H0}
T {RB0: as RA0 on the LN plate. RA0 and RB0 carry opposite AC currents, so H0 carries none.} -340 846 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 996 0 0 {name=MPG0 l=0.45u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 966 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} -380 1026 0 0 {name=l22 lab=G0}
C {lab_pin.sym} -420 996 0 0 {name=l23 lab=B0B}
C {lab_pin.sym} -380 996 0 0 {name=l24 lab=VDD}
T {MPG0/MNG0 20/10 um /0.45 hv: inverter on VDD from B0B (dbuf YB), output G0. Drives the unit's gate load (~0.63 pF: 275 um x 2.2 fF/um and the pull-downs)} -340 956 0 0 0.20 0.20 {}
T {to VDD in ~3 ns at slow; a few ns are enough, as the bank is set before EN and static during calibration (t_on_ns 9.6, t_off_ns 12.6 at slow, CAP pin to the switch).} -340 972 0 0 0.20 0.20 {}
T {Input ~0.07 pF a unit on YB. Its input from BnB, not from H, leaves no loop through the plates and RA/RB (a G from H latched at slow).} -340 988 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 1106 0 0 {name=MNG0 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 1076 0 0 {name=l25 lab=G0}
C {lab_pin.sym} -380 1136 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} -420 1106 0 0 {name=l27 lab=B0B}
C {lab_pin.sym} -380 1106 0 0 {name=l28 lab=VSS}
T {MNG0: the inverter's NMOS (see MPG0).} -340 1066 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 1216 0 0 {name=MPH0 l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 1186 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} -380 1246 0 0 {name=l30 lab=H0}
C {lab_pin.sym} -420 1216 0 0 {name=l31 lab=B0}
C {lab_pin.sym} -380 1216 0 0 {name=l32 lab=VDD}
T {MPH0/MNH0 10/2 um /0.45 hv: inverter on VDD from B0 (dbuf Y), output H0 = VDD when off, VSS when on. The PMOS (R_H ~5 kohm at slow) sources the} -340 1176 0 0 0.20 0.20 {}
T {plates' charging current through RA0/RB0 (20 kohm for the pair); the NMOS only holds H0 at VSS, as the pull-downs discharge the plates.} -340 1192 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 1326 0 0 {name=MNH0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 1296 0 0 {name=l33 lab=H0}
C {lab_pin.sym} -380 1356 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} -420 1326 0 0 {name=l35 lab=B0}
C {lab_pin.sym} -380 1326 0 0 {name=l36 lab=VSS}
T {MNH0: the inverter's NMOS (see MPH0).} -340 1286 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 300 1326 0 0 {name=CH0 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 1296 0 0 {name=lch0a lab=H0}
C {lab_pin.sym} 300 1356 0 0 {name=lch0b lab=VSS}
T {CH0: estimated wire load of the H0 line (~60 fF a unit: it runs across the unit to both plates' resistors); drawn later as wiring.} 360 1286 0 0 0.20 0.20 {}
T {---- bit 1 (middle): 2 unit cells in parallel ----} -600 1416 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -400 1496 0 0 {name=CP1 model=cap_cmim w=12.10e-6 l=12.10e-6 m=2 spiceprefix=X}
C {lab_pin.sym} -400 1466 0 0 {name=l37 lab=LP}
C {lab_pin.sym} -400 1526 0 0 {name=l38 lab=PA1}
T {CP1: two units (m = 2): 0.443 pF on LP, dC 0.283 pF per node at tt.} -340 1456 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} -400 1606 0 0 {name=CN1 model=cap_cmim w=12.10e-6 l=12.10e-6 m=2 spiceprefix=X}
C {lab_pin.sym} -400 1576 0 0 {name=l39 lab=LN}
C {lab_pin.sym} -400 1636 0 0 {name=l40 lab=PB1}
T {CN1: mirror of CP1 on LN.} -340 1566 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 1716 0 0 {name=MS1 l=0.45u w=25u ng=5 m=22 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 1686 0 0 {name=l41 lab=PA1}
C {lab_pin.sym} -380 1746 0 0 {name=l42 lab=PB1}
C {lab_pin.sym} -420 1716 0 0 {name=l43 lab=G1}
C {lab_pin.sym} -380 1716 0 0 {name=l44 lab=VSS}
T {MS1: two units (m = 22), 550 um.} -340 1676 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 1826 0 0 {name=MDA1 l=0.45u w=8u ng=2 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 1796 0 0 {name=l45 lab=PA1}
C {lab_pin.sym} -380 1856 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} -420 1826 0 0 {name=l47 lab=G1}
C {lab_pin.sym} -380 1826 0 0 {name=l48 lab=VSS}
T {MDA1: two units (m = 2).} -340 1786 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 1936 0 0 {name=MDB1 l=0.45u w=8u ng=2 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 1906 0 0 {name=l49 lab=PB1}
C {lab_pin.sym} -380 1966 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} -420 1936 0 0 {name=l51 lab=G1}
C {lab_pin.sym} -380 1936 0 0 {name=l52 lab=VSS}
T {MDB1: as MDA1 on the LN plate.} -340 1896 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} -400 2046 0 0 {name=RA1 w=0.5e-6 l=77.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=2}
C {lab_pin.sym} -400 2016 0 0 {name=l53 lab=PA1}
C {lab_pin.sym} -400 2076 0 0 {name=l54 lab=H1}
T {RA1: two units (m = 2), 20 kohm.} -340 2006 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} -400 2156 0 0 {name=RB1 w=0.5e-6 l=77.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=2}
C {lab_pin.sym} -400 2126 0 0 {name=l55 lab=PB1}
C {lab_pin.sym} -400 2186 0 0 {name=l56 lab=H1}
T {RB1: as RA1 on the LN plate. RA1 and RB1 carry opposite AC currents, so H1 carries none.} -340 2116 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 2266 0 0 {name=MPG1 l=0.45u w=20u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 2236 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} -380 2296 0 0 {name=l58 lab=G1}
C {lab_pin.sym} -420 2266 0 0 {name=l59 lab=B1B}
C {lab_pin.sym} -380 2266 0 0 {name=l60 lab=VDD}
T {MPG1/MNG1: two units (m = 2).} -340 2226 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 2376 0 0 {name=MNG1 l=0.45u w=10u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 2346 0 0 {name=l61 lab=G1}
C {lab_pin.sym} -380 2406 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} -420 2376 0 0 {name=l63 lab=B1B}
C {lab_pin.sym} -380 2376 0 0 {name=l64 lab=VSS}
T {MNG1: the inverter's NMOS (see MPG1).} -340 2336 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 2486 0 0 {name=MPH1 l=0.45u w=10u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 2456 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} -380 2516 0 0 {name=l66 lab=H1}
C {lab_pin.sym} -420 2486 0 0 {name=l67 lab=B1}
C {lab_pin.sym} -380 2486 0 0 {name=l68 lab=VDD}
T {MPH1/MNH1: two units (m = 2).} -340 2446 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 2596 0 0 {name=MNH1 l=0.45u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 2566 0 0 {name=l69 lab=H1}
C {lab_pin.sym} -380 2626 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} -420 2596 0 0 {name=l71 lab=B1}
C {lab_pin.sym} -380 2596 0 0 {name=l72 lab=VSS}
T {MNH1: the inverter's NMOS (see MPH1).} -340 2556 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 300 2596 0 0 {name=CH1 model=cap_cmim w=6e-6 l=6e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 300 2566 0 0 {name=lch1a lab=H1}
C {lab_pin.sym} 300 2626 0 0 {name=lch1b lab=VSS}
T {CH1: estimated wire load of the H1 line (~60 fF a unit: it runs across the unit to both plates' resistors); drawn later as wiring.} 360 2556 0 0 0.20 0.20 {}
T {---- bit 2 (MSB): 4 unit cells in parallel ----} -600 2686 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -400 2766 0 0 {name=CP2 model=cap_cmim w=12.10e-6 l=12.10e-6 m=4 spiceprefix=X}
C {lab_pin.sym} -400 2736 0 0 {name=l73 lab=LP}
C {lab_pin.sym} -400 2796 0 0 {name=l74 lab=PA2}
T {CP2: four units (m = 4): 0.886 pF on LP, dC 0.567 pF per node at tt.} -340 2726 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} -400 2876 0 0 {name=CN2 model=cap_cmim w=12.10e-6 l=12.10e-6 m=4 spiceprefix=X}
C {lab_pin.sym} -400 2846 0 0 {name=l75 lab=LN}
C {lab_pin.sym} -400 2906 0 0 {name=l76 lab=PB2}
T {CN2: mirror of CP2 on LN.} -340 2836 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 2986 0 0 {name=MS2 l=0.45u w=25u ng=5 m=44 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 2956 0 0 {name=l77 lab=PA2}
C {lab_pin.sym} -380 3016 0 0 {name=l78 lab=PB2}
C {lab_pin.sym} -420 2986 0 0 {name=l79 lab=G2}
C {lab_pin.sym} -380 2986 0 0 {name=l80 lab=VSS}
T {MS2: four units (m = 44), 1100 um.} -340 2946 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 3096 0 0 {name=MDA2 l=0.45u w=8u ng=2 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 3066 0 0 {name=l81 lab=PA2}
C {lab_pin.sym} -380 3126 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} -420 3096 0 0 {name=l83 lab=G2}
C {lab_pin.sym} -380 3096 0 0 {name=l84 lab=VSS}
T {MDA2: four units (m = 4).} -340 3056 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 3206 0 0 {name=MDB2 l=0.45u w=8u ng=2 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 3176 0 0 {name=l85 lab=PB2}
C {lab_pin.sym} -380 3236 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} -420 3206 0 0 {name=l87 lab=G2}
C {lab_pin.sym} -380 3206 0 0 {name=l88 lab=VSS}
T {MDB2: as MDA2 on the LN plate.} -340 3166 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} -400 3316 0 0 {name=RA2 w=0.5e-6 l=77.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=4}
C {lab_pin.sym} -400 3286 0 0 {name=l89 lab=PA2}
C {lab_pin.sym} -400 3346 0 0 {name=l90 lab=H2}
T {RA2: four units (m = 4), 10 kohm.} -340 3276 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} -400 3426 0 0 {name=RB2 w=0.5e-6 l=77.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=4}
C {lab_pin.sym} -400 3396 0 0 {name=l91 lab=PB2}
C {lab_pin.sym} -400 3456 0 0 {name=l92 lab=H2}
T {RB2: as RA2 on the LN plate. RA2 and RB2 carry opposite AC currents, so H2 carries none.} -340 3386 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 3536 0 0 {name=MPG2 l=0.45u w=20u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 3506 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} -380 3566 0 0 {name=l94 lab=G2}
C {lab_pin.sym} -420 3536 0 0 {name=l95 lab=B2B}
C {lab_pin.sym} -380 3536 0 0 {name=l96 lab=VDD}
T {MPG2/MNG2: four units (m = 4).} -340 3496 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 3646 0 0 {name=MNG2 l=0.45u w=10u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 3616 0 0 {name=l97 lab=G2}
C {lab_pin.sym} -380 3676 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} -420 3646 0 0 {name=l99 lab=B2B}
C {lab_pin.sym} -380 3646 0 0 {name=l100 lab=VSS}
T {MNG2: the inverter's NMOS (see MPG2).} -340 3606 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 3756 0 0 {name=MPH2 l=0.45u w=10u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 3726 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} -380 3786 0 0 {name=l102 lab=H2}
C {lab_pin.sym} -420 3756 0 0 {name=l103 lab=B2}
C {lab_pin.sym} -380 3756 0 0 {name=l104 lab=VDD}
T {MPH2/MNH2: four units (m = 4).} -340 3716 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 3866 0 0 {name=MNH2 l=0.45u w=2u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 3836 0 0 {name=l105 lab=H2}
C {lab_pin.sym} -380 3896 0 0 {name=l106 lab=VSS}
C {lab_pin.sym} -420 3866 0 0 {name=l107 lab=B2}
C {lab_pin.sym} -380 3866 0 0 {name=l108 lab=VSS}
T {MNH2: the inverter's NMOS (see MPH2).} -340 3826 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 300 3866 0 0 {name=CH2 model=cap_cmim w=6e-6 l=6e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 300 3836 0 0 {name=lch2a lab=H2}
C {lab_pin.sym} 300 3896 0 0 {name=lch2b lab=VSS}
T {CH2: estimated wire load of the H2 line (~60 fF a unit: it runs across the unit to both plates' resistors); drawn later as wiring.} 360 3826 0 0 0.20 0.20 {}
T {---- fixed tank cap ----} -600 3956 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -400 4036 0 0 {name=CFP model=cap_cmim w=32.14e-6 l=32.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -400 4006 0 0 {name=l109 lab=LP}
C {lab_pin.sym} -400 4066 0 0 {name=l110 lab=VSS}
T {CFP/CFN: fixed tank cap, 1.55 pF per node (32.14 um square), set so that 2.44 GHz falls between CAP 3 and 4 at tt in the whole circuit. This bank's off part is 0.10 pF more than the first bank's} -340 3996 0 0 0.20 0.20 {}
T {(wider switches and the pull-downs: 0.56 against 0.46 pF per node), which came out of CFP (1.82 -> 1.71 pF); the pair as two-finger devices (xschem/pair.sch) then ran} -340 4012 0 0 0.20 0.20 {}
T {the whole circuit 1.9 % low at CAP 3.5 (cal_high at tt, run A at code 16: 2.451 / 2.414 GHz at CAP 2 / 3), so CFP lost 0.16 pF more.} -340 4028 0 0 0.20 0.20 {}
T {Budget 4.21 pF per node at tt mid-code: pair 1.3, detector 0.28, load 0.02, wiring 0.2, this bank off + half switched 1.05 (plan 0.9: the extra 0.15 pF} -340 4044 0 0 0.20 0.20 {}
T {comes out of this fixed cmim).} -340 4060 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} -400 4166 0 0 {name=CFN model=cap_cmim w=32.14e-6 l=32.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -400 4136 0 0 {name=l111 lab=LN}
C {lab_pin.sym} -400 4196 0 0 {name=l112 lab=VSS}
T {CFN: fixed tank cap on LN, equal to CFP.} -340 4126 0 0 0.20 0.20 {}
