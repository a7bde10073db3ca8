* lc_mdfxtp_tspc_2b: two TSPC bits on one clock inverter, rising edge on CLK, IHP SG13G2 1.2 V devices

.SUBCKT lc_mdfxtp_tspc_2b CLK D0 D1 Q0 Q1 VDD VSS
*.PININFO CLK:I D0:I D1:I Q0:O Q1:O VDD:B VSS:B
* shared clock inverter; each bit is a falling-edge stage on clkb
MP1 clkb CLK VDD VDD sg13_lv_pmos m=1 w=960.00n l=130.00n ng=1
MN1 clkb CLK VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* bit 0 n-latch: a0 follows !D0 while clkb is high
MP2 a0 D0 VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MN2 a0 clkb m0 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 m0 D0 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* bit 0 p-precharged stage: b0 low while clkb is high, !a0 after clkb falls
MP3 p0 clkb VDD VDD sg13_lv_pmos m=1 w=960.00n l=130.00n ng=1
MP4 b0 a0 p0 VDD sg13_lv_pmos m=1 w=960.00n l=130.00n ng=1
MN4 b0 clkb VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
* bit 0 p-latch: c0 follows !b0 while clkb is low
MP5 s0 clkb VDD VDD sg13_lv_pmos m=1 w=960.00n l=130.00n ng=1
MP6 c0 b0 s0 VDD sg13_lv_pmos m=1 w=960.00n l=130.00n ng=1
MN5 c0 b0 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
* bit 0 output inverter
MP7 Q0 c0 VDD VDD sg13_lv_pmos m=1 w=960.00n l=130.00n ng=1
MN6 Q0 c0 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* bit 1, the same
MP8 a1 D1 VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MN7 a1 clkb m1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN8 m1 D1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP9 p1 clkb VDD VDD sg13_lv_pmos m=1 w=960.00n l=130.00n ng=1
MP10 b1 a1 p1 VDD sg13_lv_pmos m=1 w=960.00n l=130.00n ng=1
MN9 b1 clkb VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP11 s1 clkb VDD VDD sg13_lv_pmos m=1 w=960.00n l=130.00n ng=1
MP12 c1 b1 s1 VDD sg13_lv_pmos m=1 w=960.00n l=130.00n ng=1
MN10 c1 b1 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP13 Q1 c1 VDD VDD sg13_lv_pmos m=1 w=960.00n l=130.00n ng=1
MN11 Q1 c1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
