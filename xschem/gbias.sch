v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gbias: the pair's gate bias VB = VDD - alpha (VDD - V_GS,rep), alpha by RANGE} -600 -900 0 0 0.3 0.3 {}
C {ipin.sym} -600 -680 0 0 {name=p1 lab=RH}
C {ipin.sym} -600 -650 0 0 {name=p2 lab=RL}
C {opin.sym} -600 -620 0 0 {name=p3 lab=VB}
C {iopin.sym} -600 -590 0 0 {name=p4 lab=VDD}
C {iopin.sym} -600 -560 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/rppd.sym} -400 -300 0 0 {name=RF w=0.5e-6 l=41.57e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 -330 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -400 -270 0 0 {name=l2 lab=REP}
T {RF 21.5 kohm (w 0.5, l 41.57 um): feeds the replica 20 uA from VDD, 31.9 uA with the string (gbias_dc, tt); not self-biased, always on: VB settles before EN.} -360 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 0 0 0 {name=MR l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -30 0 0 {name=l3 lab=REP}
C {lab_pin.sym} -420 0 0 0 {name=l4 lab=REP}
C {lab_pin.sym} -380 30 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} -380 0 0 0 {name=l6 lab=VSS}
T {Replica: one pair finger (W 10 um, L 0.45 um) as a diode at 31 uA (3.1 uA/um, near the pair at rest): V_GS,rep about 0.78 V, tracks the pair threshold.} -340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -400 0 0 {name=R1 w=0.5e-6 l=3.62e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -430 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 400 -370 0 0 {name=l8 lab=TAPL}
T {String 2 kohm (l 3.62 um): TAPL at alpha = 0.05 below VDD: VB about 1.18 V at VDD 1.2 V, under the low range's 1.45 V deep-triode bound.} 440 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -200 0 0 {name=R2 w=0.5e-6 l=11.40e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -230 0 0 {name=l9 lab=TAPL}
C {lab_pin.sym} 400 -170 0 0 {name=l10 lab=TAPH}
T {String 6 kohm (l 11.40 um): TAPH at alpha = 0.20: VB about 1.11 V at VDD 1.2 V, under the 1.16 V at which the pair's current peak enters deep} 440 -220 0 0 0.2 0.2 {}
T {triode (VDD - (1+k) A/2 + V_T + V_ov,pk/2), and enough to start: VB - V_GS = 0.275 V at code 16 against the tail's 0.15 V V_DS,sat (gbias_dc).} 440 -204 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R3 w=0.5e-6 l=62.00e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l11 lab=TAPH}
C {lab_pin.sym} 400 30 0 0 {name=l12 lab=REP}
T {String 32 kohm (l 62.00 um): 40 kohm in all, 11 uA across VDD - V_GS,rep.} 440 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -400 0 0 {name=MSH l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 0 {name=l13 lab=TAPH}
C {lab_pin.sym} 1180 -400 0 0 {name=l14 lab=RL}
C {lab_pin.sym} 1220 -370 0 0 {name=l15 lab=VBS}
C {lab_pin.sym} 1220 -400 0 0 {name=l16 lab=VDD}
T {hv PMOS tap switch (high range, on when RL = 0): passes 1.1 V from a 0..VDDL gate; W 1 um, carries no DC current; well at VDD.} 1260 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -150 0 0 {name=MSL l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -180 0 0 {name=l17 lab=TAPL}
C {lab_pin.sym} 1180 -150 0 0 {name=l18 lab=RH}
C {lab_pin.sym} 1220 -120 0 0 {name=l19 lab=VBS}
C {lab_pin.sym} 1220 -150 0 0 {name=l20 lab=VDD}
T {hv PMOS tap switch (low range, on when RH = 0); off with its gate at VDDL, V_SG <= 0.1 V.} 1260 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 100 0 0 {name=RV w=0.5e-6 l=19.19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 70 0 0 {name=l21 lab=VBS}
C {lab_pin.sym} 1200 130 0 0 {name=l22 lab=VB}
T {RC low-pass on VB, 10 kohm (l 19.19 um) and CV 2 pF (20 ns): filters the divider noise and the 2 f0 current that the Rb return.} 1240 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 300 0 0 {name=CV model=cap_cmim w=15.40e-6 l=21.70e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1200 270 0 0 {name=l23 lab=VB}
C {lab_pin.sym} 1200 330 0 0 {name=l24 lab=VSS}
T {CV 2 pF (kit model 2.017 pF) as m = 4 units of 15.40 x 21.70 um, 2 x 2: unit sides <= 30 um (TopMetal1 without slots, Slt.c) and on the TopVia1 grid (MIM.e).} 1240 280 0 0 0.2 0.2 {}
