Q movement of lc_dfxtp_tspc_1 at one clock slew
* tt, 1.2 V, 25 C, 2 fF on Q; the test sets slew_ps and writes the cell as lc_dfxtp_tspc_1.spice
.lib cornerMOSlv.lib mos_tt
.include lc_dfxtp_tspc_1.spice
.temp 25
.param slew_ps=1000

* clock of 2 ns flats and 20-80 % ramps; rising edge k starts at 2n + k*cycle
.param ramp={slew_ps*1e-12/0.6}
.param cycle={2*ramp+4n}
Vvdd VDD 0 1.2
Vvss VSS 0 0
Vclk CLK 0 PULSE(0 1.2 2n {ramp} {ramp} 2n {cycle})

* D rises 1 ns before edge 2 and falls 1 ns before edge 7
Vd D 0 PWL(0 0 {1n+2*cycle} 0 {1.05n+2*cycle} 1.2 {1n+7*cycle} 1.2 {1.05n+7*cycle} 0)
Xdut CLK D Q VDD VSS lc_dfxtp_tspc_1
Cq Q 0 2f
.tran 5p {1n+12*cycle} 0 5p

* extremes of Q over the fourth held edge of each D value, from the fall before it to its own fall
.meas tran q1_lo MIN v(q) FROM={4n+5*cycle+ramp} TO={4n+6*cycle+ramp}
.meas tran q1_hi MAX v(q) FROM={4n+5*cycle+ramp} TO={4n+6*cycle+ramp}
.meas tran q0_lo MIN v(q) FROM={4n+10*cycle+ramp} TO={4n+11*cycle+ramp}
.meas tran q0_hi MAX v(q) FROM={4n+10*cycle+ramp} TO={4n+11*cycle+ramp}

* the same from 1 ns after the loading ramp, as the bench reads its first slew
.meas tran l1_lo MIN v(q) FROM={3n+2*cycle+ramp} TO={4n+6*cycle+ramp}
.meas tran l1_hi MAX v(q) FROM={3n+2*cycle+ramp} TO={4n+6*cycle+ramp}
.meas tran l0_lo MIN v(q) FROM={3n+7*cycle+ramp} TO={4n+11*cycle+ramp}
.meas tran l0_hi MAX v(q) FROM={3n+7*cycle+ramp} TO={4n+11*cycle+ramp}
.end
