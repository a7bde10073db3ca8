* lc_case: net fixture for the block graphs; each inner net and Q is a gate and a drain

.SUBCKT lc_case CLK D E Q VDD VSS
MNCLK VSS CLK VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MND VSS D VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MNE VSS E VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP1 n1 n1 VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP2 n2 n2 VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP3 n3 n3 VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP4 n4 n4 VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP5 n5 n5 VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP6 n6 n6 VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP7 n7 n7 VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP8 n8 n8 VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP9 n9 n9 VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MPQ Q Q VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
* g1 is only a gate and m1 only a drain
MNG VSS g1 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MNM m1 VDD VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
.ENDS
