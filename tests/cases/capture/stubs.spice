* Capture stubs built from the schematic of lc_dfxtp_tspc_1

* lc_dfxtp_tspc_1's CDL with its devices as the kit's subcircuits
.subckt tspc_core CLK D Q VDD VSS
XMP1 n1 D VDD VDD sg13_lv_pmos w=840.00n l=130.00n
XMP2 x CLK n1 VDD sg13_lv_pmos w=840.00n l=130.00n
XMN1 x D VSS VSS sg13_lv_nmos w=420.00n l=130.00n
XMP3 y CLK VDD VDD sg13_lv_pmos w=420.00n l=130.00n
XMN2 y x n2 VSS sg13_lv_nmos w=740.00n l=130.00n
XMN3 n2 CLK VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XMP4 qn y VDD VDD sg13_lv_pmos w=1000.00n l=130.00n
XMN5 qn y n3 VSS sg13_lv_nmos w=420.00n l=130.00n
XMN4 n3 CLK VSS VSS sg13_lv_nmos w=420.00n l=130.00n
XMP5 Q qn VDD VDD sg13_lv_pmos w=1000.00n l=130.00n
XMN6 Q qn VSS VSS sg13_lv_nmos w=740.00n l=130.00n
.ends

* the core as it is: must pass
.subckt stub_good CLK D Q VDD VSS
X1 CLK D Q VDD VSS tspc_core
.ends

* an inverter after Q: must miss every edge
.subckt stub_inverted CLK D Q VDD VSS
X1 CLK D q0 VDD VSS tspc_core
XP Q q0 VDD VDD sg13_lv_pmos w=840.00n l=130.00n
XN Q q0 VSS VSS sg13_lv_nmos w=420.00n l=130.00n
.ends

* an inverter before CLK: captures on the falling edge and must miss
.subckt stub_falling CLK D Q VDD VSS
XP clkb CLK VDD VDD sg13_lv_pmos w=840.00n l=130.00n
XN clkb CLK VSS VSS sg13_lv_nmos w=420.00n l=130.00n
X1 clkb D Q VDD VSS tspc_core
.ends

* two bits, the second with its outputs swapped: bit 1 misses where D0 and D1 differ
.subckt stub_2b CLK D0 D1 Q0 Q1 VDD VSS
X0 CLK D0 Q1 VDD VSS tspc_core
X1 CLK D1 Q0 VDD VSS tspc_core
.ends

* a latch open while CLK is high (clocked inverter, then an inverter): must miss where D turns in the high phase
.subckt stub_latch_high CLK D Q VDD VSS
XPc clkb CLK VDD VDD sg13_lv_pmos w=840.00n l=130.00n
XNc clkb CLK VSS VSS sg13_lv_nmos w=420.00n l=130.00n
XP1 p1 D VDD VDD sg13_lv_pmos w=840.00n l=130.00n
XP2 qn clkb p1 VDD sg13_lv_pmos w=840.00n l=130.00n
XN2 qn CLK n1 VSS sg13_lv_nmos w=420.00n l=130.00n
XN1 n1 D VSS VSS sg13_lv_nmos w=420.00n l=130.00n
XP3 Q qn VDD VDD sg13_lv_pmos w=840.00n l=130.00n
XN3 Q qn VSS VSS sg13_lv_nmos w=420.00n l=130.00n
.ends

* the same latch open while CLK is low: must miss where D turns in the low phase
.subckt stub_latch_low CLK D Q VDD VSS
XPc clkb CLK VDD VDD sg13_lv_pmos w=840.00n l=130.00n
XNc clkb CLK VSS VSS sg13_lv_nmos w=420.00n l=130.00n
XP1 p1 D VDD VDD sg13_lv_pmos w=840.00n l=130.00n
XP2 qn CLK p1 VDD sg13_lv_pmos w=840.00n l=130.00n
XN2 qn clkb n1 VSS sg13_lv_nmos w=420.00n l=130.00n
XN1 n1 D VSS VSS sg13_lv_nmos w=420.00n l=130.00n
XP3 Q qn VDD VDD sg13_lv_pmos w=840.00n l=130.00n
XN3 Q qn VSS VSS sg13_lv_nmos w=420.00n l=130.00n
.ends
