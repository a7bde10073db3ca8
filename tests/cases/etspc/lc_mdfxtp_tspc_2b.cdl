* lc_mdfxtp_tspc_2b stand-in: the nets of the block graph on two bits behind one clock inverter

.SUBCKT lc_mdfxtp_tspc_2b CLK D0 D1 Q0 Q1 VDD VSS
* clock inverter, no block of the graph
MP0 clkb CLK VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MN0 clkb CLK VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* bit 0: n-latch, p-precharged stage, p-latch, output inverter
MP01 a0 D0 VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MN01 a0 clkb m0 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN02 m0 D0 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP02 p0 clkb VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MP03 b0 a0 p0 VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MN03 b0 clkb VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP04 s0 clkb VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MP05 c0 b0 s0 VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MN04 c0 b0 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP06 Q0 c0 VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MN05 Q0 c0 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* bit 1: n-latch, p-precharged stage, p-latch, output inverter
MP11 a1 D1 VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MN11 a1 clkb m1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN12 m1 D1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP12 p1 clkb VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MP13 b1 a1 p1 VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MN13 b1 clkb VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP14 s1 clkb VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MP15 c1 b1 s1 VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MN14 c1 b1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP16 Q1 c1 VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MN15 Q1 c1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
