v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dbuf: hv inverter pair on VDDL, the way in for every digital signal to an analog block} -600 -400 0 0 0.25 0.25 {}
C {ipin.sym} -560 -228 0 0 {name=p1 lab=A}
C {opin.sym} -560 -208 0 0 {name=p2 lab=Y}
C {opin.sym} -560 -188 0 0 {name=p3 lab=YB}
C {iopin.sym} -560 -168 0 0 {name=p4 lab=VDDL}
C {iopin.sym} -560 -148 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 -28 0 0 {name=MN1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -58 0 0 {name=l1 lab=YB}
C {lab_pin.sym} -420 -28 0 0 {name=l2 lab=A}
C {lab_pin.sym} -380 2 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} -380 -28 0 0 {name=l4 lab=VSS}
T {MN1 4/0.45 hv: hv gates take A up to VDDD, so no lv gate sees it; input C ~15 fF on the pin;} -340 -88 0 0 0.2 0.2 {}
T {drives MP2/MN2 and CYB (~0.19 pF) in ~0.7 ns (tt).} -340 -72 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -28 0 0 {name=MP1 l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -58 0 0 {name=l5 lab=VDDL}
C {lab_pin.sym} 280 -28 0 0 {name=l6 lab=A}
C {lab_pin.sym} 320 2 0 0 {name=l7 lab=YB}
C {lab_pin.sym} 320 -28 0 0 {name=l8 lab=VDDL}
T {MP1 10/0.45 hv: 2.5 x MN1 for hv hole mobility,} 360 -88 0 0 0.2 0.2 {}
T {switching point ~VDDL/2.} 360 -72 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -28 0 0 {name=MN2 l=0.45u w=6u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -58 0 0 {name=l9 lab=Y}
C {lab_pin.sym} 980 -28 0 0 {name=l10 lab=YB}
C {lab_pin.sym} 1020 2 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 1020 -28 0 0 {name=l12 lab=VSS}
T {MN2 2 x 6/0.45 hv: ~0.3 mA at VGS = VDDL: fast edges for the comparator clock (0.1 pF + CY),} 1060 -88 0 0 0.2 0.2 {}
T {and the cap bank's MSB inverters (~0.3 pF) in a few ns.} 1060 -72 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -28 0 0 {name=MP2 l=0.45u w=10u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -58 0 0 {name=l13 lab=VDDL}
C {lab_pin.sym} 1680 -28 0 0 {name=l14 lab=YB}
C {lab_pin.sym} 1720 2 0 0 {name=l15 lab=Y}
C {lab_pin.sym} 1720 -28 0 0 {name=l16 lab=VDDL}
T {MP2 3 x 10/0.45 hv: 2.5 x MN2, equal edges.} 1760 -88 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 232 0 0 {name=CY model=cap_cmim w=11.55e-6 l=11.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 202 0 0 {name=l17 lab=Y}
C {lab_pin.sym} 1000 262 0 0 {name=l18 lab=VSS}
T {CY 200 fF (11.55 um square): a light load let the second stage kick Y 0.2-0.28 V past the rails, over the lv rating; with CY +-0.034 V (ss/-40 C/1.32 V, 20 fF beside it).} 1060 172 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 232 0 0 {name=CYB model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 202 0 0 {name=l19 lab=YB}
C {lab_pin.sym} 1700 262 0 0 {name=l20 lab=VSS}
T {CYB 100 fF (8.16 um square): the same on YB, beside the second stage's gates (+-0.032 V; +0.041 V at fast).} 1760 172 0 0 0.2 0.2 {}
