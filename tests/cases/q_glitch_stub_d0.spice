* Q glitch stub: 15 % of VDD with D at 0, none with D at 1
.subckt lc_dfxtp_tspc_1 CLK D Q VDD VSS
* Q follows D, and with D at 0 rises to 15 % of VDD while CLK is high
Bq Q VSS V = v(D,VSS) + 0.15*v(CLK,VSS)*(1 - v(D,VSS)/v(VDD,VSS))
.ends
