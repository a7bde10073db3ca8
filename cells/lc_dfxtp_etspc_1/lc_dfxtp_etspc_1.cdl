* lc_dfxtp_etspc_1: E-TSPC rising-edge D flip-flop with two p-latches, IHP SG13G2 1.2 V devices

.SUBCKT lc_dfxtp_etspc_1 CLK D Q VDD VSS
*.PININFO CLK:I D:I Q:O VDD:B VSS:B
* input inverter
MP1 dn D VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MN1 dn D VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
* first p-latch: x1 follows !dn while CLK is low
MP2 n1 dn VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MP3 x1 CLK n1 VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MN2 x1 dn VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
* second p-latch: x2 follows !x1 while CLK is low and holds while CLK is high
MP4 n2 x1 VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MP5 x2 CLK n2 VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MN3 x2 x1 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
* n-precharged stage: y high while CLK is low, !x2 after the rising edge
MP6 y CLK VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MN4 y x2 n3 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN5 n3 CLK VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* n-latch: qn follows !y while CLK is high
MP7 qn y VDD VDD sg13_lv_pmos m=1 w=960.00n l=130.00n ng=1
MN6 qn y n4 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN7 n4 CLK VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
* output inverter
MP8 Q qn VDD VDD sg13_lv_pmos m=1 w=960.00n l=130.00n ng=1
MN8 Q qn VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
