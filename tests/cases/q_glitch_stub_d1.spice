* Q glitch stub: 8 % of VDD with D at 1, none with D at 0
.subckt lc_dfxtp_tspc_1 CLK D Q VDD VSS
* Q follows D, and with D at 1 falls by 8 % of VDD while CLK is high
Bq Q VSS V = v(D,VSS) - 0.08*v(CLK,VSS)*v(D,VSS)/v(VDD,VSS)
.ends
