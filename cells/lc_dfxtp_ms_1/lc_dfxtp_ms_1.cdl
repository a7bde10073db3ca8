* lc_dfxtp_ms_1: static master-slave D flip-flop with a clocked-inverter input, IHP SG13G2 1.2 V devices

.SUBCKT lc_dfxtp_ms_1 CLK D Q VDD VSS
*.PININFO CLK:I D:I Q:O VDD:B VSS:B
* local clock inverters: clkn = !CLK, clkp = CLK
MP1 clkn CLK VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MN1 clkn CLK VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP2 clkp clkn VDD VDD sg13_lv_pmos m=1 w=960.00n l=130.00n ng=1
MN2 clkp clkn VSS VSS sg13_lv_nmos m=1 w=540.00n l=130.00n ng=1
* master input: a clocked inverter, so that D drives gates only; its delay keeps the hold below zero
MP12 x D VDD VDD sg13_lv_pmos m=1 w=360.00n l=130.00n ng=1
MP3 ma clkp x VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MN12 y D VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN3 ma clkn y VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
* master: ma = !D while CLK is low
MP4 mb ma VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN4 mb ma VSS VSS sg13_lv_nmos m=1 w=540.00n l=130.00n ng=1
* master feedback: clocked inverter from mb back to ma while CLK is high
MP5 n1 mb VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP6 ma clkn n1 VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MN5 n2 mb VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN6 ma clkp n2 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
* slave: transparent while CLK is high
MP7 sa clkn mb VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN7 sa clkp mb VSS sg13_lv_nmos m=1 w=540.00n l=130.00n ng=1
MP8 sb sa VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MN8 sb sa VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
* slave feedback: clocked inverter from sb back to sa while CLK is low
MP9 n3 sb VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP10 sa clkp n3 VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MN9 n4 sb VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN10 sa clkn n4 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
* output inverter on the slave's inner node, close to the widest that keeps the N-well and pSD enclosures (1.24 and 0.96 um)
MP11 Q sb VDD VDD sg13_lv_pmos m=1 w=1.20u l=130.00n ng=1
MN11 Q sb VSS VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
.ENDS
