* Netlist that ngspice cannot read
.subckt lc_dfxtp_tspc_1 CLK D Q VDD VSS
* a resistor with one node
R1 Q
.ends
