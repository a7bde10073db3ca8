* a flop without RESET_B under the kit cell's name
.subckt sg13g2_dfrbpq_1 Q CLK D VDD VSS
Rq D Q 1k
Cclk CLK VSS 1f
.ends sg13g2_dfrbpq_1
