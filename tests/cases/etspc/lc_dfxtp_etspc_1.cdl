* lc_dfxtp_etspc_1 stand-in: the nets of the block graph on a plain E-TSPC flip-flop

.SUBCKT lc_dfxtp_etspc_1 CLK D Q VDD VSS
* input inverter
MP1 dn D VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MN1 dn D VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
* p-latches
MP2 p1 dn VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MP3 x1 CLK p1 VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MN2 x1 dn VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP4 p2 x1 VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MP5 x2 CLK p2 VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MN3 x2 x1 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
* n-precharged stage
MP6 y CLK VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MN4 y x2 s1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN5 s1 CLK VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* n-latch
MP7 qn y VDD VDD sg13_lv_pmos m=1 w=1000.00n l=130.00n ng=1
MN6 qn y s2 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN7 s2 CLK VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
* output inverter
MP8 Q qn VDD VDD sg13_lv_pmos m=1 w=1000.00n l=130.00n ng=1
MN8 Q qn VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
