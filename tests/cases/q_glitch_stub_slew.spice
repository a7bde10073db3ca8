* Q glitch stub: Q follows D through 2 kOhm and CLK through 1 fF, so each clock ramp moves Q by its slope times 2 ps
.subckt lc_dfxtp_tspc_1 CLK D Q VDD VSS
Rd Q D 2k
Cclk CLK Q 1f
.ends
