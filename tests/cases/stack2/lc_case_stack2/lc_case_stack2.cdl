* lc_case_stack2: two series NMOS of different widths sharing X

.SUBCKT lc_case_stack2 A B X Y VDD VSS
MN1 Y A X VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 X B VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
.ENDS
