* Bench sources for Timbrel: every supply, reference and logic input through its source impedance.
* Nets that the benches use: VDD, VDDD, VREF (the IP's pins), EN, RANGE, CAP0..CAP2, CLK (logic pins).
* Parameters set by signoff from the corner: vdd, vddd, vref. Parameters set by each bench:
*   ten    time at which EN rises (s)          range  RANGE level, 1 = high range (0.8 V target)
*   en0    EN before ten (0; 1 holds EN high from the start, for operating points)
* CAP[2:0] and CODE[4:0] have sources of their own in each bench (static, stepped, or the logic's).
* Logic inputs swing 0..vddd with 200 ps edges through 500 ohm (the driver's output resistance).

* ---- supplies through their source impedance --------------------------------
VSUP  vdd_s  0 {vdd}
RSUP  vdd_s  VDD 0.5
VSUPD vddd_s 0 {vddd}
RSUPD vddd_s VDDD 1
VSREF vref_s 0 {vref}
RSREF vref_s VREF 1k

* ---- logic inputs: 500 ohm, 200 ps edges ------------------------------------
VEN    en_s 0 PWL(0 {en0*vddd} {ten} {en0*vddd} {ten+200p} {vddd})
REN    en_s EN 500
VRANGE range_s 0 {range*vddd}
RRANGE range_s RANGE 500
* 10 MHz calibration clock, 50 % duty, first rising edge at 50 ns.
VCLK   clk_s 0 PULSE(0 {vddd} 50n 200p 200p 49.8n 100n)
RCLK   clk_s CLK 500
