* Energy per clock cycle of lc_dfxtp_tspc_1 with D held at 0, written apart from the bench
* The test puts the corner's model section, temperature, supply and the extracted
* netlist in front of this text, sets the parameters vdd, slew and period, and
* writes the window of the fourth cycle for FROM, HALF and TO.

* straight clock ramps of slew/0.6 whose middles are half a period apart, D tied low
.param ramp={slew/0.6}
Vvdd VDD 0 {vdd}
Vvss VSS 0 0
Vclk CLK 0 PULSE(0 {vdd} 0.2n {ramp} {ramp} {period/2-ramp} {period})
Vd D 0 0
Xdut CLK D Q VDD VSS lc_dfxtp_tspc_1
Cload Q 0 1f

.control
tran 1p TO 0 5p
* charge that each source gives the cell: the supply over a cycle, the clock while it rises and is high
meas tran supply integ i(vvdd) from=FROM to=TO
meas tran clock integ i(vclk) from=FROM to=HALF
let energy = -vdd_value * (supply + clock)
print energy
.endc
.end
