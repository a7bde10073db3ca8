* Q glitch stub of the two-bit cell: Q1 falls by 12 % of VDD with D1 at 1, Q0 never moves
.subckt lc_mdfxtp_tspc_2b CLK D0 D1 Q0 Q1 VDD VSS
Bq0 Q0 VSS V = v(D0,VSS)
Bq1 Q1 VSS V = v(D1,VSS) - 0.12*v(CLK,VSS)*v(D1,VSS)/v(VDD,VSS)
.ends
