v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tail: 5-bit binary tail current DAC of sg13_lv_nmos unit devices with a 17-unit pedestal, mirrored from IREF.} -800 -1000 0 0 0.3 0.3 {}
T {Ports: TAIL (pair sources, 0.2-0.6 V, < 1.32 V at every code); IREF (current in from tailref, diode at about 0.48 V);} -800 -960 0 0 0.2 0.2 {}
T {EN, ENB (EN = 1 tail on); D0..D4, D0B..D4B (D4 = MSB), all 0..VDDL from dbuf; VDDL (TG PMOS wells); VSS.} -800 -935 0 0 0.2 0.2 {}
T {I_tail = (17 + CODE) * I_lsb, I_lsb = 4 * IREF less the V_DS difference: high range at tt IREF 44.9 uA, I_lsb 0.169 mA, I_ped 2.87 mA, full scale 48 LSB = 8.1 mA (bench tail_dac, TAIL at 0.35 V).} -800 -910 0 0 0.2 0.2 {}
T {Unit: W 10 um (4 fingers of 2.5 um), L 0.5 um: 0.163 mA at V_GS 0.48 V, V_DS,sat about 0.15 V (tail at rest 0.25-0.35 V);} -800 -885 0 0 0.2 0.2 {}
T {W*L 5 um2 per unit. The pedestal and each bit are one instance of m units (own mismatch draw a bit, the units of a bit share it,
 which overstates a bit's error); bits switch the unit gates (GE or VSS), no series switch.} -800 -860 0 0 0.2 0.2 {}
T {EN = 0: the unit gate line GE is cut from the diode and pulled to VSS; the diode keeps IREF (bias stays on).} -800 -835 0 0 0.2 0.2 {}
C {iopin.sym} -800 -780 0 0 {name=p1 lab=TAIL}
C {iopin.sym} -800 -750 0 0 {name=p2 lab=IREF}
C {ipin.sym} -800 -720 0 0 {name=p3 lab=EN}
C {ipin.sym} -800 -690 0 0 {name=p4 lab=ENB}
C {ipin.sym} -800 -660 0 0 {name=p5 lab=D0}
C {ipin.sym} -800 -630 0 0 {name=p6 lab=D1}
C {ipin.sym} -800 -600 0 0 {name=p7 lab=D2}
C {ipin.sym} -800 -570 0 0 {name=p8 lab=D3}
C {ipin.sym} -800 -540 0 0 {name=p9 lab=D4}
C {ipin.sym} -800 -510 0 0 {name=p10 lab=D0B}
C {ipin.sym} -800 -480 0 0 {name=p11 lab=D1B}
C {ipin.sym} -800 -450 0 0 {name=p12 lab=D2B}
C {ipin.sym} -800 -420 0 0 {name=p13 lab=D3B}
C {ipin.sym} -800 -390 0 0 {name=p14 lab=D4B}
C {iopin.sym} -800 -360 0 0 {name=p15 lab=VDDL}
C {iopin.sym} -800 -330 0 0 {name=p16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -200 0 0 {name=MD l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -230 0 0 {name=l1 lab=IREF}
C {lab_pin.sym} -420 -200 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} -380 -170 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} -380 -200 0 0 {name=l4 lab=VSS}
T {Mirror diode: one unit finger (W 2.5 um, L 0.5 um) = 1/4 unit, so I_lsb = 4 x IREF; at the unit current density.} -340 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 100 0 0 {name=MEN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 70 0 0 {name=l5 lab=IREF}
C {lab_pin.sym} -420 100 0 0 {name=l6 lab=EN}
C {lab_pin.sym} -380 130 0 0 {name=l7 lab=GE}
C {lab_pin.sym} -380 100 0 0 {name=l8 lab=VSS}
T {EN transmission gate NMOS (4/0.13): passes the mirror gate line (0.48 V) to GE; carries only gate charge.} -340 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 300 0 0 {name=MENP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 270 0 0 {name=l9 lab=IREF}
C {lab_pin.sym} -420 300 0 0 {name=l10 lab=ENB}
C {lab_pin.sym} -380 330 0 0 {name=l11 lab=GE}
C {lab_pin.sym} -380 300 0 0 {name=l12 lab=VDDL}
T {EN transmission gate PMOS (4/0.13): keeps the switch on at slow, where the NMOS alone is weak at 0.5 V.} -340 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 500 0 0 {name=MENPD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 470 0 0 {name=l13 lab=GE}
C {lab_pin.sym} -420 500 0 0 {name=l14 lab=ENB}
C {lab_pin.sym} -380 530 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} -380 500 0 0 {name=l16 lab=VSS}
T {EN = 0: GE to VSS, every unit off.} -340 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=MP l=0.5u w=10u ng=4 m=17 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l17 lab=TAIL}
C {lab_pin.sym} 380 -300 0 0 {name=l18 lab=GE}
C {lab_pin.sym} 420 -270 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 420 -300 0 0 {name=l20 lab=VSS}
T {MP: pedestal, 17 units (m=17) on GE (17 LSB = 2.87 mA high range at tt).} 400 -380 0 0 0.2 0.2 {}
T {Bit 0: 1 unit(s) (MB0, m=1) on GB0; TG to GE when D0 = 1 (MSN0 1/0.13, MSP0 2/0.13), MPD0 to VSS when D0 = 0.} 400 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MSN0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l85 lab=GE}
C {lab_pin.sym} 380 300 0 0 {name=l86 lab=D0}
C {lab_pin.sym} 420 330 0 0 {name=l87 lab=GB0}
C {lab_pin.sym} 420 300 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 300 0 0 {name=MSP0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 570 270 0 0 {name=l89 lab=GE}
C {lab_pin.sym} 530 300 0 0 {name=l90 lab=D0B}
C {lab_pin.sym} 570 330 0 0 {name=l91 lab=GB0}
C {lab_pin.sym} 570 300 0 0 {name=l92 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 300 0 0 {name=MPD0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 270 0 0 {name=l93 lab=GB0}
C {lab_pin.sym} 680 300 0 0 {name=l94 lab=D0B}
C {lab_pin.sym} 720 330 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 720 300 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MB0 l=0.5u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l97 lab=TAIL}
C {lab_pin.sym} 880 300 0 0 {name=l98 lab=GB0}
C {lab_pin.sym} 920 330 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 920 300 0 0 {name=l100 lab=VSS}
T {Bit 1: 2 unit(s) (MB1, m=2) on GB1; TG to GE when D1 = 1 (MSN1 1/0.13, MSP1 2/0.13), MPD1 to VSS when D1 = 0.} 400 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MSN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l101 lab=GE}
C {lab_pin.sym} 380 600 0 0 {name=l102 lab=D1}
C {lab_pin.sym} 420 630 0 0 {name=l103 lab=GB1}
C {lab_pin.sym} 420 600 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 600 0 0 {name=MSP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 570 570 0 0 {name=l105 lab=GE}
C {lab_pin.sym} 530 600 0 0 {name=l106 lab=D1B}
C {lab_pin.sym} 570 630 0 0 {name=l107 lab=GB1}
C {lab_pin.sym} 570 600 0 0 {name=l108 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 600 0 0 {name=MPD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 570 0 0 {name=l109 lab=GB1}
C {lab_pin.sym} 680 600 0 0 {name=l110 lab=D1B}
C {lab_pin.sym} 720 630 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 720 600 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MB1 l=0.5u w=10u ng=4 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l113 lab=TAIL}
C {lab_pin.sym} 880 600 0 0 {name=l114 lab=GB1}
C {lab_pin.sym} 920 630 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 920 600 0 0 {name=l116 lab=VSS}
T {Bit 2: 4 unit(s) (MB2, m=4) on GB2; TG to GE when D2 = 1 (MSN2 1/0.13, MSP2 2/0.13), MPD2 to VSS when D2 = 0.} 400 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=MSN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l121 lab=GE}
C {lab_pin.sym} 380 900 0 0 {name=l122 lab=D2}
C {lab_pin.sym} 420 930 0 0 {name=l123 lab=GB2}
C {lab_pin.sym} 420 900 0 0 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 900 0 0 {name=MSP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 570 870 0 0 {name=l125 lab=GE}
C {lab_pin.sym} 530 900 0 0 {name=l126 lab=D2B}
C {lab_pin.sym} 570 930 0 0 {name=l127 lab=GB2}
C {lab_pin.sym} 570 900 0 0 {name=l128 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 900 0 0 {name=MPD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 870 0 0 {name=l129 lab=GB2}
C {lab_pin.sym} 680 900 0 0 {name=l130 lab=D2B}
C {lab_pin.sym} 720 930 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 720 900 0 0 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 900 0 0 {name=MB2 l=0.5u w=10u ng=4 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 870 0 0 {name=l133 lab=TAIL}
C {lab_pin.sym} 880 900 0 0 {name=l134 lab=GB2}
C {lab_pin.sym} 920 930 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 920 900 0 0 {name=l136 lab=VSS}
T {Bit 3: 8 unit(s) (MB3, m=8) on GB3; TG to GE when D3 = 1 (MSN3 1/0.13, MSP3 2/0.13), MPD3 to VSS when D3 = 0.} 400 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MSN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l149 lab=GE}
C {lab_pin.sym} 380 1200 0 0 {name=l150 lab=D3}
C {lab_pin.sym} 420 1230 0 0 {name=l151 lab=GB3}
C {lab_pin.sym} 420 1200 0 0 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 1200 0 0 {name=MSP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 570 1170 0 0 {name=l153 lab=GE}
C {lab_pin.sym} 530 1200 0 0 {name=l154 lab=D3B}
C {lab_pin.sym} 570 1230 0 0 {name=l155 lab=GB3}
C {lab_pin.sym} 570 1200 0 0 {name=l156 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1200 0 0 {name=MPD3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1170 0 0 {name=l157 lab=GB3}
C {lab_pin.sym} 680 1200 0 0 {name=l158 lab=D3B}
C {lab_pin.sym} 720 1230 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 720 1200 0 0 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1200 0 0 {name=MB3 l=0.5u w=10u ng=4 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1170 0 0 {name=l161 lab=TAIL}
C {lab_pin.sym} 880 1200 0 0 {name=l162 lab=GB3}
C {lab_pin.sym} 920 1230 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 920 1200 0 0 {name=l164 lab=VSS}
T {Bit 4: 16 unit(s) (MB4, m=16) on GB4; TG to GE when D4 = 1 (MSN4 1/0.13, MSP4 2/0.13), MPD4 to VSS when D4 = 0.} 400 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=MSN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 0 {name=l193 lab=GE}
C {lab_pin.sym} 380 1500 0 0 {name=l194 lab=D4}
C {lab_pin.sym} 420 1530 0 0 {name=l195 lab=GB4}
C {lab_pin.sym} 420 1500 0 0 {name=l196 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 1500 0 0 {name=MSP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 570 1470 0 0 {name=l197 lab=GE}
C {lab_pin.sym} 530 1500 0 0 {name=l198 lab=D4B}
C {lab_pin.sym} 570 1530 0 0 {name=l199 lab=GB4}
C {lab_pin.sym} 570 1500 0 0 {name=l200 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1500 0 0 {name=MPD4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1470 0 0 {name=l201 lab=GB4}
C {lab_pin.sym} 680 1500 0 0 {name=l202 lab=D4B}
C {lab_pin.sym} 720 1530 0 0 {name=l203 lab=VSS}
C {lab_pin.sym} 720 1500 0 0 {name=l204 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1500 0 0 {name=MB4 l=0.5u w=10u ng=4 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1470 0 0 {name=l205 lab=TAIL}
C {lab_pin.sym} 880 1500 0 0 {name=l206 lab=GB4}
C {lab_pin.sym} 920 1530 0 0 {name=l207 lab=VSS}
C {lab_pin.sym} 920 1500 0 0 {name=l208 lab=VSS}
