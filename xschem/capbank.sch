v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {capbank: 3-bit binary switched cmim bank and the fixed tank cmim} -600 -400 0 0 0.25 0.25 {}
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
T {---- bit 0 (LSB): 1 unit cell; bit N is 2^N units (m), binary at every corner ----} -600 126 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -400 206 0 0 {name=CP0 model=cap_cmim w=12.10e-6 l=12.10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -400 176 0 0 {name=l1 lab=LP}
C {lab_pin.sym} -400 236 0 0 {name=l2 lab=PA0}
T {CP0 0.222 pF (12.10 um square): dC per node Cb^2/(Cb + Cp) = 0.142 pF at tt, Cp ~0.12 pF per plate (switch junction and overlap, pull-down);} -340 166 0 0 0.20 0.20 {}
T {off part Cb Cp/(Cb + Cp) ~0.08 pF a unit, 0.56 pF for the bank.} -340 182 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} -400 316 0 0 {name=CN0 model=cap_cmim w=12.10e-6 l=12.10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -400 286 0 0 {name=l3 lab=LN}
C {lab_pin.sym} -400 346 0 0 {name=l4 lab=PB0}
T {CN0: mirror of CP0 on LN.} -340 276 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 426 0 0 {name=MS0 l=0.45u w=25u ng=5 m=11 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 396 0 0 {name=l5 lab=PA0}
C {lab_pin.sym} -380 456 0 0 {name=l6 lab=PB0}
C {lab_pin.sym} -420 426 0 0 {name=l7 lab=G0}
C {lab_pin.sym} -380 426 0 0 {name=l8 lab=VSS}
T {MS0 275/0.45 um hv, 11 x 25 um of 5 fingers (shared diffusions: 0.42 fF/um off, against 0.58). Across the plates: A/2 each side, Ron/2 per node.} -340 386 0 0 0.20 0.20 {}
T {Gate at VDD: Ron 16 ohm tt, 21 ohm slow (29 at VDDL). G_on = (w0 Cb)^2 Ron/2 = 93 uS a unit tt, 143 slow: Q 27 tt, 19 slow (capbank_c q_bN).} -340 402 0 0 0.20 0.20 {}
T {W set by Q >= 20 at tt with 35 % left for wiring: more W adds Cp, which comes out of the fixed cmim, for little Q.} -340 418 0 0 0.20 0.20 {}
T {hv: no device of the bank sees more than VDD + A/2 (capbank_c vhv_max_v 1.66 V, limit 3.3 V); no lv device touches LP, LN or a plate.} -340 434 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 556 0 0 {name=MDA0 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 526 0 0 {name=l9 lab=PA0}
C {lab_pin.sym} -380 586 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} -420 556 0 0 {name=l11 lab=G0}
C {lab_pin.sym} -380 556 0 0 {name=l12 lab=VSS}
T {MDA0 8/0.45 um hv, 2 fingers: with MDB0 holds the plates at VSS when on, against junction leakage and channel charge (+-20 mV at slow);} -340 516 0 0 0.20 0.20 {}
T {discharges Cb + Cp (~0.34 pF) from VDD in ~4 ns at slow (t_on_ns 9.6 from the CAP pin); its drain adds 3.5 fF, 3 % of Cp.} -340 532 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 666 0 0 {name=MDB0 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 636 0 0 {name=l13 lab=PB0}
C {lab_pin.sym} -380 696 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} -420 666 0 0 {name=l15 lab=G0}
C {lab_pin.sym} -380 666 0 0 {name=l16 lab=VSS}
T {MDB0: as MDA0 on the LN plate.} -340 626 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} -400 776 0 0 {name=RA0 w=0.5e-6 l=77.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 746 0 0 {name=l17 lab=PA0}
C {lab_pin.sym} -400 806 0 0 {name=l18 lab=H0}
T {RA0 40 kohm (rppd 0.5 x 77.6 um): off, holds the plate at H = VDD: junctions reversed, switch VGS <= 0 while the plate swings to VDD + A/2.} -340 736 0 0 0.20 0.20 {}
T {Loss per node (Cb/(Cb + Cp))^2/R = 10 uS a unit, 0.04 mS differential for the bank (g_off_ms 0.062 with the junctions, limit 0.1).} -340 752 0 0 0.20 0.20 {}
T {Releases the plate with tau (R + 2 R_H)(Cb + Cp) ~19 ns at slow; a plate at 0.35 V adds < 0.05 LSB, so a reading 20 ns after a step holds.} -340 768 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} -400 886 0 0 {name=RB0 w=0.5e-6 l=77.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 856 0 0 {name=l19 lab=PB0}
C {lab_pin.sym} -400 916 0 0 {name=l20 lab=H0}
T {RB0: as RA0 on the LN plate. RA0 and RB0 carry opposite AC currents, so H0 carries none.} -340 846 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 996 0 0 {name=MPG0 l=0.45u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 966 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} -380 1026 0 0 {name=l22 lab=G0}
C {lab_pin.sym} -420 996 0 0 {name=l23 lab=B0B}
C {lab_pin.sym} -380 996 0 0 {name=l24 lab=VDD}
T {MPG0/MNG0 20/10 um /0.45 hv: inverter on VDD from B0B, so G0 = VDD when on, not VDDL; off from a 0..VDDL input (VGS = -0.08 VDD).} -340 956 0 0 0.20 0.20 {}
T {Drives ~0.63 pF of gates to VDD in ~3 ns at slow: enough, as the bank is set before EN (t_on_ns 9.6, t_off_ns 12.6 at slow). Input ~0.07 pF a unit.} -340 972 0 0 0.20 0.20 {}
T {Input from B0B, not from H0: no loop through the plates and RA/RB (a G from H latched at slow).} -340 988 0 0 0.20 0.20 {}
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
T {MPH0/MNH0 10/2 um /0.45 hv: inverter on VDD from B0, H0 = VDD when off. The PMOS (R_H ~5 kohm at slow) charges the plates through RA0/RB0;} -340 1176 0 0 0.20 0.20 {}
T {the NMOS only holds H0 at VSS, as the pull-downs discharge the plates.} -340 1192 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 1326 0 0 {name=MNH0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 1296 0 0 {name=l33 lab=H0}
C {lab_pin.sym} -380 1356 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} -420 1326 0 0 {name=l35 lab=B0}
C {lab_pin.sym} -380 1326 0 0 {name=l36 lab=VSS}
T {MNH0: the inverter's NMOS (see MPH0).} -340 1286 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 300 1326 0 0 {name=CH0 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 1296 0 0 {name=lch0a lab=H0}
C {lab_pin.sym} 300 1356 0 0 {name=lch0b lab=VSS}
T {CH0: estimated wire load of H0, ~60 fF a unit (it runs across the unit to both plates' resistors).} 360 1286 0 0 0.20 0.20 {}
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
T {CH1: estimated wire load of H1, ~60 fF a unit (it runs across the unit to both plates' resistors).} 360 2556 0 0 0.20 0.20 {}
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
T {CH2: estimated wire load of H2, ~60 fF a unit (it runs across the unit to both plates' resistors).} 360 3826 0 0 0.20 0.20 {}
T {---- fixed tank cap ----} -600 3956 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -400 4036 0 0 {name=CFP model=cap_cmim w=32.14e-6 l=32.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -400 4006 0 0 {name=l109 lab=LP}
C {lab_pin.sym} -400 4066 0 0 {name=l110 lab=VSS}
T {CFP/CFN 1.55 pF per node (32.14 um square): puts 2.44 GHz between CAP 3 and 4 at tt in the whole circuit (set on cal_high at tt, run A).} -340 3996 0 0 0.20 0.20 {}
T {Budget 4.21 pF per node at tt mid-code: pair 1.3, detector 0.28, load 0.02, wiring 0.2, this bank off + half switched 1.05 (0.15 over plan, out of this cmim).} -340 4012 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} -400 4166 0 0 {name=CFN model=cap_cmim w=32.14e-6 l=32.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -400 4136 0 0 {name=l111 lab=LN}
C {lab_pin.sym} -400 4196 0 0 {name=l112 lab=VSS}
T {CFN: fixed tank cap on LN, equal to CFP.} -340 4126 0 0 0.20 0.20 {}
