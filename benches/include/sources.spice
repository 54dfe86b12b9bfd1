* Bench sources for Timbrel: every supply, reference and logic pin through its source impedance
* vdd, vddd, vref: set by signoff from the corner; ten (EN rise, s), en0 (1: EN high from the start), range (1: high):
* set by each bench. CAP and CODE: each bench's own sources.

* ---- supplies through their source impedance --------------------------------
VSUP  vdd_s  0 {vdd}
RSUP  vdd_s  VDD 0.5
VSUPD vddd_s 0 {vddd}
RSUPD vddd_s VDDD 1
VSREF vref_s 0 {vref}
RSREF vref_s VREF 1k

* ---- logic inputs: 500 ohm (the driver's output resistance), 200 ps edges -----
VEN    en_s 0 PWL(0 {en0*vddd} {ten} {en0*vddd} {ten+200p} {vddd})
REN    en_s EN 500
VRANGE range_s 0 {range*vddd}
RRANGE range_s RANGE 500
* 10 MHz calibration clock, 50 % duty, first rising edge at 50 ns.
VCLK   clk_s 0 PULSE(0 {vddd} 50n 200p 200p 49.8n 100n)
RCLK   clk_s CLK 500
