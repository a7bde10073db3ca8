* sg13g2_dfrbp_1 ports as signoff extract writes them, with a stand-in body
.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
Rq D Q 1k
Rqn Q Q_N 1k
Cclk CLK VSS 1f
Creset RESET_B VSS 1f
.ends sg13g2_dfrbp_1
