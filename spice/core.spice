* core: the drawn oscillator core of Timbrel: cross-coupled pair with Ctail (pair), its gate bias (gbias) and the
* tail current DAC (tail). Hand SPICE above the xschem leaves; the leaves come from build/netlist (make netlists).
*
* Ports (in order) and levels:
*   LP, LN      tank nodes, VDD +- A/2 (the inductor centre tap is at VDD; up to VDD + 0.45 V at a full-scale code)
*   IREF        tail reference current in (from tailref, about 41 uA high range / 20 uA low at tt), diode at ~0.48 V
*   EN, ENB     tail enable and complement, 0..VDDL from dbuf (EN = 1: tail on; EN = 0: tail off, bias stays on)
*   D0..D4      tail code, D4 = MSB, 0..VDDL from dbuf; D0B..D4B complements
*   RH, RL      range: RH = 1 high range (0.8 V), RL its complement, 0..VDDL from dbuf
*   VDD         1.08-1.32 V, feeds gbias (and the tank through the inductor, outside the core)
*   VDDL        local lv rail, about 0.92 VDD (TG wells of the tail DAC)
*   VSS         ground
* Internal nets: TAIL (pair sources, Ctail and the DAC drains, 0.2-0.6 V, < 1.32 V at every code), VB (gate bias).
* I_tail = (17 + CODE) x 4 x IREF: high range at tt 0.163 mA per LSB, 2.77 mA pedestal, 7.8 mA full scale.
.subckt core LP LN IREF EN ENB D0 D1 D2 D3 D4 D0B D1B D2B D3B D4B RH RL VDD VDDL VSS
xpair  LP LN TAIL VB VSS pair
xgbias RH RL VB VDD VSS gbias
xtail  TAIL IREF EN ENB D0 D1 D2 D3 D4 D0B D1B D2B D3B D4B VDDL VSS tail
.ends core
