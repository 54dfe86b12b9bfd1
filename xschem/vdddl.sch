v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vdddl: local rail VDDDL ~ 0.82*VDDD for the search logic's lv standard cells (VDDD = VDD, 1.08-1.32 V).} -600 -400 0 0 0.25 0.25 {}
T {Ports: VDDD (1.08-1.32 V, in), VDDDL (0.89-1.08 V, out), VSS (0 V).} -600 -378 0 0 0.25 0.25 {}
T {Why 0.82 and not VDDL's 0.92: inside the kit's reset flop (sg13g2_dfrbp_1) the stack nodes between two off NMOS} -600 -356 0 0 0.25 0.25 {}
T {(net9) are pushed 0.18-0.19 V below VSS by the falling internal clock, and others 0.16 V above the rail, so a cell} -600 -334 0 0 0.25 0.25 {}
T {sees rail + 0.17 V across one device. At 0.92*1.32 V that is 1.385 V (over the 1.32 V rating); at 0.82 it is 1.244 V.} -600 -312 0 0 0.25 0.25 {}
T {Load assumed: the search logic, ~60 cells at 10 MHz: ~10 uA average, ~0.3 pC at each clock edge.} -600 -290 0 0 0.25 0.25 {}
T {Passive divider: no bias loop, nothing to start up. Standing current VDDD/(RT+RB) = 144 uA at 1.2 V.} -600 -268 0 0 0.25 0.25 {}
C {iopin.sym} -560 -228 0 0 {name=p1 lab=VDDD}
C {opin.sym} -560 -208 0 0 {name=p2 lab=VDDDL}
C {iopin.sym} -560 -188 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/rppd.sym} -400 -68 0 0 {name=RT w=4e-6 l=22.84e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 -98 0 0 {name=l1 lab=VDDD}
C {lab_pin.sym} -400 -38 0 0 {name=l2 lab=VDDDL}
T {RT 1.50 kohm: 17.5 + 260*22.84/4.006 ohm (w 4 um as in vddl).} -340 -128 0 0 0.2 0.2 {}
T {R_th = 0.82*RT = 1.23 kohm: 10 uA average logic current drops 12 mV.} -340 -112 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -68 0 0 {name=RB w=4e-6 l=105.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -98 0 0 {name=l3 lab=VDDDL}
C {lab_pin.sym} 300 -38 0 0 {name=l4 lab=VSS}
T {RB 6.83 kohm = RT*0.82/0.18: VDDDL/VDDD = 0.82 unloaded.} 360 -128 0 0 0.2 0.2 {}
T {Same w as RT so the ratio holds over rppd corners.} 360 -112 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -68 0 0 {name=CL model=cap_cmim w=82e-6 l=82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -98 0 0 {name=l5 lab=VDDDL}
C {lab_pin.sym} 1000 -38 0 0 {name=l6 lab=VSS}
T {CL 10.1 pF (82 x 82 um): a 0.3 pC clock edge dips VDDDL 30 mV; R_th*CL = 12 ns recovery, within a 50 ns half period.} 1060 -128 0 0 0.2 0.2 {}
