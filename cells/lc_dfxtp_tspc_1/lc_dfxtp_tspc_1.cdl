* lc_dfxtp_tspc_1: TSPC rising-edge D flip-flop, IHP SG13G2 1.2 V devices

.SUBCKT lc_dfxtp_tspc_1 CLK D Q VDD VSS
*.PININFO CLK:I D:I Q:O VDD:B VSS:B
* p-latch: X follows !D while CLK is low
MP1 n1 D VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MP2 x CLK n1 VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MN1 x D VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
* n-precharged stage: Y high while CLK is low, !X after the rising edge
MP3 y CLK VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MN2 y x n2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 n2 CLK VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* n-latch: QN follows !Y while CLK is high
* MN5 sits on the qn side so that n3 stays charged while CLK is low, which keeps
* qn from dipping on the rising edge when Y is slow to fall.
MP4 qn y VDD VDD sg13_lv_pmos m=1 w=1000.00n l=130.00n ng=1
MN5 qn y n3 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN4 n3 CLK VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
* output inverter
MP5 Q qn VDD VDD sg13_lv_pmos m=1 w=1000.00n l=130.00n ng=1
MN6 Q qn VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
