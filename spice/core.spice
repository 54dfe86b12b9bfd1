* core: the drawn oscillator core, pair, gate bias and tail DAC
* LP LN              tank nodes, VDD +- A/2 (up to VDD + 0.45 V at full scale)
* IREF               tail reference current in, from tailref
* EN ENB             tail enable and complement, 0..VDDL (EN = 0: tail off, bias on)
* D0..D4 D0B..D4B    tail code (D4 MSB) and complements, 0..VDDL
* RH RL              range (RH = 1: high) and complement, 0..VDDL
* VDD VDDL VSS       1.08-1.32 V; local lv rail, ~0.92 VDD; ground
.subckt core LP LN IREF EN ENB D0 D1 D2 D3 D4 D0B D1B D2B D3B D4B RH RL VDD VDDL VSS
xpair  LP LN TAIL VB VSS pair
xgbias RH RL VB VDD VSS gbias
xtail  TAIL IREF EN ENB D0 D1 D2 D3 D4 D0B D1B D2B D3B D4B VDDL VSS tail
.ends core
