* Charge of one rising D edge of lc_dfxtp_tspc_1 with CLK high and 1 stored, written apart from the bench
* The test puts the corner's model section, temperature, supply and the extracted
* netlist in front of this text, sets the parameters vdd and slew, and writes the
* window of the rising D edge for FROM and TO.

* straight ramps of slew/0.6; CLK rises at 1.2 ns and captures the 1 on D,
* D falls at 1.7 ns and rises again at 2.4 ns, all times at the 50% point
.param ramp={slew/0.6}
Vvdd VDD 0 {vdd}
Vvss VSS 0 0
Vclk CLK 0 PWL(0 0 {1.2n-ramp/2} 0 {1.2n+ramp/2} {vdd} {3.2n-ramp/2} {vdd} {3.2n+ramp/2} 0)
Vd D 0 PWL(0 {vdd} {1.7n-ramp/2} {vdd} {1.7n+ramp/2} 0 {2.4n-ramp/2} 0 {2.4n+ramp/2} {vdd})
Xdut CLK D Q VDD VSS lc_dfxtp_tspc_1
Cload Q 0 1f

.control
tran 1p 3.12n 0 2p
* charge that the D source gives the cell, and Q at the end
meas tran given integ i(vd) from=FROM to=TO
meas tran q_level find v(q) at=3.1n
let capacitance = -given / vdd_value
print capacitance
.endc
.end
