* sg13g2_dfrbpq_1 ports as signoff extract writes them, with a stand-in body
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
Rq D Q 1k
Cclk CLK VSS 1f
Creset RESET_B VSS 1f
.ends sg13g2_dfrbpq_1
