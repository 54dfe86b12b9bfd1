* timbrel: the analog top; benches add the inductor, loads, sources and logic
* VDD VSS            analog supply 1.08-1.32 V, inductor centre tap at VDD
* VDDD VDDDL         logic supply (= VDD); the logic's local rail, ~0.82 VDDD
* VREF               1.2 V reference into the detector's string (<= 12 uA)
* LP LN              tank nodes, VDD +- A/2
* EN RANGE CAP0..2 CLK         logic pins, 0..VDDD
* CODE0..4           the logic's code (CODE4 MSB)
* CMP                comparator out, 0..VDDLC; 1: amplitude above the threshold
* ENL RANGEL CAPL0..2 CLKL     buffered pins to the logic, 0..VDDL (CLKL 0..VDDLC)
* POR_N              power-on reset to the logic, 0..VDDDL; low until VDDDL holds state, then for the hold time
.subckt timbrel VDD VSS VDDD VDDDL VREF LP LN EN RANGE CAP0 CAP1 CAP2 CLK
+ CODE0 CODE1 CODE2 CODE3 CODE4 CMP ENL RANGEL CAPL0 CAPL1 CAPL2 CLKL POR_N

* ---- local rails: lv circuits switch on ~0.92 VDD, so feedthrough stays under the 1.32 V rating; the logic's
* kit cells on ~0.82 VDDD, as their flops' stack nodes swing 0.17 V beyond the rails (xschem/vdddl.sch)
XVDDL  VDD  VDDL  VSS vddl
XVDDDL VDDD VDDDL VSS vdddl
* the comparator and its clock buffer on a rail of their own, so that the clock's edges stay off VDDL (xschem/vddlc.sch)
XVDDLC VDD  VDDLC VSS vddlc
* the logic's power-on reset, on its rail: POR_N low until VDDDL holds state, then for its hold time (xschem/por.sch)
XPOR   VDDDL POR_N VSS por

* ---- input buffers (hv inverter pairs on VDDL) ---------------------------------------------
XBEN  EN    ENL   ENB   VDDL VSS dbuf
XBRG  RANGE RANGEL RNGB VDDL VSS dbuf
XBC0  CAP0  CAPL0 B0B   VDDL VSS dbuf
XBC1  CAP1  CAPL1 B1B   VDDL VSS dbuf
XBC2  CAP2  CAPL2 B2B   VDDL VSS dbuf
XBCK  CLK   CLKL  CLKB  VDDLC VSS dbuf
XBD0  CODE0 D0 D0B VDDL VSS dbuf
XBD1  CODE1 D1 D1B VDDL VSS dbuf
XBD2  CODE2 D2 D2B VDDL VSS dbuf
XBD3  CODE3 D3 D3B VDDL VSS dbuf
XBD4  CODE4 D4 D4B VDDL VSS dbuf

* ---- core: pair, tail capacitor, gate bias, tail DAC (the drawn part) ------------------------
XCORE LP LN IREF ENL ENB D0 D1 D2 D3 D4 D0B D1B D2B D3B D4B RANGEL RNGB VDD VDDL VSS core

* ---- tail reference: V-to-I on a VREF tap; OTA output and pass gate joined here ---------------
XTREF TH TL RANGEL RNGB OTAO OTAO IREF VDDL VSS tailref

* ---- frequency bank, amplitude detector, comparator --------------------------------------------
XCAP  LP LN CAPL0 CAPL1 CAPL2 B0B B1B B2B VDD VSS capbank
XDET  LP LN VREF RANGEL RNGB PK REF TH TL VDD VDDL VSS detector
XCMP  CLKL PK REF CMP VDDLC VSS comparator

* ---- estimated wiring of the tank nets (extraction replaces it) --------------------------------
* 0.2 pF per node: ~400 um of wide Metal5 from the pair to the bank, detector and pins at ~0.5 fF/um
XCWP LP VSS cap_cmim w=11.5e-6 l=11.5e-6 m=1
XCWN LN VSS cap_cmim w=11.5e-6 l=11.5e-6 m=1

* ---- estimated wiring of the buffered control lines from the buffer row to their blocks ------------
* 30 fF each: ~150 um of minimum-width Metal2/3 at ~0.2 fF/um; a cmim of 4.47 x 4.47 um at 1.5 fF/um2
XCWENL ENL VSS cap_cmim w=4.47e-6 l=4.47e-6 m=1
XCWENB ENB VSS cap_cmim w=4.47e-6 l=4.47e-6 m=1
XCWRANGEL RANGEL VSS cap_cmim w=4.47e-6 l=4.47e-6 m=1
XCWRNGB RNGB VSS cap_cmim w=4.47e-6 l=4.47e-6 m=1
XCWCAPL0 CAPL0 VSS cap_cmim w=4.47e-6 l=4.47e-6 m=1
XCWCAPL1 CAPL1 VSS cap_cmim w=4.47e-6 l=4.47e-6 m=1
XCWCAPL2 CAPL2 VSS cap_cmim w=4.47e-6 l=4.47e-6 m=1
XCWB0B B0B VSS cap_cmim w=4.47e-6 l=4.47e-6 m=1
XCWB1B B1B VSS cap_cmim w=4.47e-6 l=4.47e-6 m=1
XCWB2B B2B VSS cap_cmim w=4.47e-6 l=4.47e-6 m=1
XCWCLKL CLKL VSS cap_cmim w=4.47e-6 l=4.47e-6 m=1
XCWCLKB CLKB VSS cap_cmim w=4.47e-6 l=4.47e-6 m=1
XCWD0 D0 VSS cap_cmim w=4.47e-6 l=4.47e-6 m=1
XCWD1 D1 VSS cap_cmim w=4.47e-6 l=4.47e-6 m=1
XCWD2 D2 VSS cap_cmim w=4.47e-6 l=4.47e-6 m=1
XCWD3 D3 VSS cap_cmim w=4.47e-6 l=4.47e-6 m=1
XCWD4 D4 VSS cap_cmim w=4.47e-6 l=4.47e-6 m=1
XCWD0B D0B VSS cap_cmim w=4.47e-6 l=4.47e-6 m=1
XCWD1B D1B VSS cap_cmim w=4.47e-6 l=4.47e-6 m=1
XCWD2B D2B VSS cap_cmim w=4.47e-6 l=4.47e-6 m=1
XCWD3B D3B VSS cap_cmim w=4.47e-6 l=4.47e-6 m=1
XCWD4B D4B VSS cap_cmim w=4.47e-6 l=4.47e-6 m=1
.ends timbrel
