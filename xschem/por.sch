v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {por: power-on reset of the search logic on its rail VDDDL; POR_N low until the rail can hold state, then for a hold time} -600 -400 0 0 0.25 0.25 {}
C {iopin.sym} -560 -228 0 0 {name=p1 lab=VDDDL}
C {opin.sym} -560 -208 0 0 {name=p2 lab=POR_N}
C {iopin.sym} -560 -188 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/rppd.sym} -400 0 0 0 {name=R1 w=0.5e-6 l=1150e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 -30 0 0 {name=l1 lab=G}
C {lab_pin.sym} -400 30 0 0 {name=l2 lab=VSS}
T {R1 598 kohm (w 0.5 um, l 1150 um): I_P = (VDDDL - V_SG(MPD))/R1, zero until the rail passes the lv PMOS} -340 -60 0 0 0.2 0.2 {}
T {threshold. Same w as R2, so their ratio holds over rppd corners; 575 um2 each, so their mismatch is negligible.} -340 -44 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MPD l=8u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l3 lab=VDDDL}
C {lab_pin.sym} 980 0 0 0 {name=l4 lab=G}
C {lab_pin.sym} 1020 30 0 0 {name=l5 lab=G}
C {lab_pin.sym} 1020 0 0 0 {name=l6 lab=VDDDL}
T {MPD 2 x 4/8 um: diode of I_P. W/L 0.5 keeps it near moderate inversion at ~1 uA; 64 um2 against mismatch:} 1060 -60 0 0 0.2 0.2 {}
T {at 1/2 um the trip's sigma was 96 mV over 30 samples at tt, at 4/8 um 6-10 mV at tt, slow and fast.} 1060 -44 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 260 0 0 {name=MP1 l=8u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 230 0 0 {name=l7 lab=VDDDL}
C {lab_pin.sym} -420 260 0 0 {name=l8 lab=G}
C {lab_pin.sym} -380 290 0 0 {name=l9 lab=X}
C {lab_pin.sym} -380 260 0 0 {name=l10 lab=VDDDL}
T {MP1 4 x 4/8 um: sources 2 I_P into X. X rises once 2 (V - V_SG,p)/R1 > (V - V_GS,n)/R2, near} -340 200 0 0 0.2 0.2 {}
T {V ~ 2 V_T,p - V_T,n: the two thresholds move together over process and temperature, so the trip holds at} -340 216 0 0 0.2 0.2 {}
T {0.53 / 0.64 / 0.72 V of VDDDL at fast / tt / slow (bench por, 10 us ramp), where V_T,p alone spans 0.29-0.46 V.} -340 232 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 260 0 0 {name=R2 w=0.5e-6 l=1045e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 230 0 0 {name=l11 lab=VDDDL}
C {lab_pin.sym} 1000 290 0 0 {name=l12 lab=H}
T {R2 543 kohm (l 1045 um): I_N = (VDDDL - V_GS(MND))/R2; flows from V ~ V_T,n, before I_P, so X is held low} 1060 200 0 0 0.2 0.2 {}
T {from the start of the ramp. 0.91 x R1 centres the trip in 0.50-0.75 V at corners and crossings (R2 = R1 sat ~0.1 V lower).} 1060 216 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 520 0 0 {name=MND l=8u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 490 0 0 {name=l13 lab=H}
C {lab_pin.sym} -420 520 0 0 {name=l14 lab=H}
C {lab_pin.sym} -380 550 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} -380 520 0 0 {name=l16 lab=VSS}
T {MND 2 x 2/8 um: diode of I_N, same density as MN1 (mirror 1:1), 32 um2 against mismatch.} -340 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 520 0 0 {name=MN1 l=8u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 490 0 0 {name=l17 lab=X}
C {lab_pin.sym} 980 520 0 0 {name=l18 lab=H}
C {lab_pin.sym} 1020 550 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1020 520 0 0 {name=l20 lab=VSS}
T {MN1 2 x 2/8 um: sinks I_N from X; after the trip it carries I_N with MP1 in triode (static current).} 1060 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 780 0 0 {name=MP3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 750 0 0 {name=l21 lab=VDDDL}
C {lab_pin.sym} -420 780 0 0 {name=l22 lab=X}
C {lab_pin.sym} -380 810 0 0 {name=l23 lab=XB}
C {lab_pin.sym} -380 780 0 0 {name=l24 lab=VDDDL}
T {MP3/MN3 0.5/0.5 um: inverter X -> XB; XB high (release held) while the rail is below the trip, and again at once} -340 720 0 0 0.2 0.2 {}
T {if the rail falls below it.} -340 736 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 780 0 0 {name=MN3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 750 0 0 {name=l25 lab=XB}
C {lab_pin.sym} 980 780 0 0 {name=l26 lab=X}
C {lab_pin.sym} 1020 810 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 1020 780 0 0 {name=l28 lab=VSS}
T {MN3 0.5/0.5 um: see MP3.} 1060 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 1040 0 0 {name=MP2 l=12u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 1010 0 0 {name=l29 lab=VDDDL}
C {lab_pin.sym} -420 1040 0 0 {name=l30 lab=G}
C {lab_pin.sym} -380 1070 0 0 {name=l31 lab=Q}
C {lab_pin.sym} -380 1040 0 0 {name=l32 lab=VDDDL}
T {MP2 1 x 4/12 um: the hold timer's charging current, ~I_P/3, a mirror of the resistor-defined current, so} -340 980 0 0 0.2 0.2 {}
T {the hold time follows R1*CH: 5.5-10.1 us after the trip at tt, slow and fast (bench por, 10 us ramp).} -340 996 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1040 0 0 {name=MP4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1010 0 0 {name=l33 lab=Q}
C {lab_pin.sym} 980 1040 0 0 {name=l34 lab=XB}
C {lab_pin.sym} 1020 1070 0 0 {name=l35 lab=D}
C {lab_pin.sym} 1020 1040 0 0 {name=l36 lab=VDDDL}
T {MP4 0.5/0.5 um: switch, passes MP2's current to CH once XB is low (the rail is above the trip).} 1060 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 1300 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 1270 0 0 {name=l37 lab=D}
C {lab_pin.sym} -420 1300 0 0 {name=l38 lab=XB}
C {lab_pin.sym} -380 1330 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} -380 1300 0 0 {name=l40 lab=VSS}
T {MN2 1/0.13 um: empties CH within a few tens of ns whenever XB is high, so a dip of the rail below the trip restarts the whole hold.} -340 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 1300 0 0 {name=CH model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1270 0 0 {name=l41 lab=D}
C {lab_pin.sym} 1000 1330 0 0 {name=l42 lab=VSS}
T {CH 2.4 pF (40 x 40 um at 1.5 fF/um2): MP2's current charges it to the Schmitt trigger's upper threshold} 1060 1240 0 0 0.2 0.2 {}
T {(~0.6 VDDDL): POR_N stays low >= 1.4 us after VDDDL reaches 90 % in a 1 us or a 10 us ramp at tt, slow} 1060 1256 0 0 0.2 0.2 {}
T {and fast (bench por, row por_hold).} 1060 1272 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 1560 0 0 {name=MS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 1530 0 0 {name=l43 lab=VDDDL}
C {lab_pin.sym} -420 1560 0 0 {name=l44 lab=D}
C {lab_pin.sym} -380 1590 0 0 {name=l45 lab=S1}
C {lab_pin.sym} -380 1560 0 0 {name=l46 lab=VDDDL}
T {MS1-MS6: Schmitt trigger on CH's slow ramp, so the release is one clean edge (no chatter on rail noise).} -340 1500 0 0 0.2 0.2 {}
T {MS1 1/0.13 um: lower PMOS of the stack (PMOS twice the NMOS width for hole mobility).} -340 1516 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1560 0 0 {name=MS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1530 0 0 {name=l47 lab=S1}
C {lab_pin.sym} 980 1560 0 0 {name=l48 lab=D}
C {lab_pin.sym} 1020 1590 0 0 {name=l49 lab=E}
C {lab_pin.sym} 1020 1560 0 0 {name=l50 lab=VDDDL}
T {MS2 1/0.13 um: upper PMOS of the stack.} 1060 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 1820 0 0 {name=MS3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 1790 0 0 {name=l51 lab=E}
C {lab_pin.sym} -420 1820 0 0 {name=l52 lab=D}
C {lab_pin.sym} -380 1850 0 0 {name=l53 lab=S3}
C {lab_pin.sym} -380 1820 0 0 {name=l54 lab=VSS}
T {MS3 0.5/0.13 um: upper NMOS of the stack.} -340 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1820 0 0 {name=MS4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1790 0 0 {name=l55 lab=S3}
C {lab_pin.sym} 980 1820 0 0 {name=l56 lab=D}
C {lab_pin.sym} 1020 1850 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 1020 1820 0 0 {name=l58 lab=VSS}
T {MS4 0.5/0.13 um: lower NMOS of the stack.} 1060 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 2080 0 0 {name=MS5 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 2050 0 0 {name=l59 lab=S1}
C {lab_pin.sym} -420 2080 0 0 {name=l60 lab=E}
C {lab_pin.sym} -380 2110 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} -380 2080 0 0 {name=l62 lab=VDDDL}
T {MS5 0.5/0.5 um: feedback to the PMOS stack's middle, lowers the falling threshold. L 0.5 um, not 0.13: with} -340 2020 0 0 0.2 0.2 {}
T {the strongest feedback the flip after microseconds of slow ramp lost step control in 1-3 of 90 mismatch runs.} -340 2036 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2080 0 0 {name=MS6 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2050 0 0 {name=l63 lab=S3}
C {lab_pin.sym} 980 2080 0 0 {name=l64 lab=E}
C {lab_pin.sym} 1020 2110 0 0 {name=l65 lab=VDDDL}
C {lab_pin.sym} 1020 2080 0 0 {name=l66 lab=VSS}
T {MS6 0.5/0.5 um: feedback to the NMOS stack's middle, raises the rising threshold (L: see MS5).} 1060 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 2340 0 0 {name=MO1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 2310 0 0 {name=l67 lab=VDDDL}
C {lab_pin.sym} -420 2340 0 0 {name=l68 lab=E}
C {lab_pin.sym} -380 2370 0 0 {name=l69 lab=POR_N}
C {lab_pin.sym} -380 2340 0 0 {name=l70 lab=VDDDL}
T {MO1/MO2 2/0.13 and 1/0.13 um: output inverter into the logic's reset net (~21 RESET_B pins at 5.1 fF and wire,} -340 2280 0 0 0.2 0.2 {}
T {~0.16 pF) in a few ns; POR_N swings 0..VDDDL, the rail of the cells it drives.} -340 2296 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2340 0 0 {name=MO2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2310 0 0 {name=l71 lab=POR_N}
C {lab_pin.sym} 980 2340 0 0 {name=l72 lab=E}
C {lab_pin.sym} 1020 2370 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 1020 2340 0 0 {name=l74 lab=VSS}
T {MO2 1/0.13 um: see MO1. Below ~0.3 V of rail every device is off: CH starts empty, E follows the rail through MS1/MS2,} 1060 2280 0 0 0.2 0.2 {}
T {so POR_N stays low as the rail rises.} 1060 2296 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -400 2600 0 0 {name=CWX model=cap_cmim w=3.65e-6 l=3.65e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -400 2570 0 0 {name=l75 lab=X}
C {lab_pin.sym} -400 2630 0 0 {name=l76 lab=VSS}
T {CWX, CWXB, CWE 20 fF each (3.65 um square): estimated wiring, ~100 um of Metal1/2 at 0.2 fF/um, on the nodes} -340 2540 0 0 0.2 0.2 {}
T {that switch.} -340 2556 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 2600 0 0 {name=CWXB model=cap_cmim w=3.65e-6 l=3.65e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 2570 0 0 {name=l77 lab=XB}
C {lab_pin.sym} 1000 2630 0 0 {name=l78 lab=VSS}
T {CWXB 20 fF: estimated wiring of XB (see CWX).} 1060 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -400 2860 0 0 {name=CWE model=cap_cmim w=3.65e-6 l=3.65e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -400 2830 0 0 {name=l79 lab=E}
C {lab_pin.sym} -400 2890 0 0 {name=l80 lab=VSS}
T {CWE 20 fF: estimated wiring of E (see CWX).} -340 2800 0 0 0.2 0.2 {}
T {Static current ~ I_P + 2 I_N: 3.6 uA at tt (2.5 slow, 4.8 fast; bench por), from VDDD through vdddl. Not self-biased:} -600 -360 0 0 0.2 0.2 {}
T {both currents start from rppd resistors to the rail, and the state at zero supply (CH empty) is the reset state.} -600 -344 0 0 0.2 0.2 {}
