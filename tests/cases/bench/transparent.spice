* a latch that never stores: Q follows D through a resistor, whatever CLK does
.subckt transparent CLK D Q VDD VSS
Rq D Q 1k
Cclk CLK VSS 1f
.ends
