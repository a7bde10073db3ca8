* A dynamic latch, transparent while CLK is high: Q follows D through the whole high phase
.subckt stub_latch CLK D Q VDD VSS
XPC clkb CLK VDD VDD sg13_lv_pmos w=840.00n l=130.00n
XNC clkb CLK VSS VSS sg13_lv_nmos w=420.00n l=130.00n
XNT D CLK n VSS sg13_lv_nmos w=420.00n l=130.00n
XPT D clkb n VDD sg13_lv_pmos w=840.00n l=130.00n
XP1 nb n VDD VDD sg13_lv_pmos w=840.00n l=130.00n
XN1 nb n VSS VSS sg13_lv_nmos w=420.00n l=130.00n
XP2 Q nb VDD VDD sg13_lv_pmos w=840.00n l=130.00n
XN2 Q nb VSS VSS sg13_lv_nmos w=420.00n l=130.00n
.ends
