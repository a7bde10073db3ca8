* lc_dfxtp_tspc_1 stores 0, then captures 1 with D at its tt setup limit and CLK high for its minimum pulse (hand-written check of min_clock)
* The test puts the kit's model line and the extracted netlist's include after the title.
* Liberty at the fastest slews (18.6 ps, so every ramp is 31 ps): setup of a rising D 41.5313 ps,
* minimum pulse 72.625 ps high and 90.5 ps low.
* Preset: CLK rises 0.2 to 0.231 ns with D at 0 and falls 1.231 to 1.262 ns (50% at 1.2465 ns),
* so the low phase before the capture edge lasts 90.5 ps.
* Capture: CLK rises 1.3215 to 1.3525 ns (50% at 1.337 ns) and falls 1.394125 to 1.425125 ns (50% at 1.409625 ns).
* D rises 1.2799687 to 1.3109687 ns (50% 41.5313 ps before the edge) and falls back 1.8215 to 1.8525 ns.
* The low phase is cut to 2 ns here, and the run takes a 0.5 ps step with the trapezoidal method.
.temp 25
.option method=trap
.param vdd=1.2

Vvdd VDD 0 {vdd}
Vvss VSS 0 0
Vclk CLK 0 PWL(0 0 0.2n 0 0.231n {vdd} 1.231n {vdd} 1.262n 0 1.3215n 0 1.3525n {vdd} 1.394125n {vdd} 1.425125n 0)
Vd D 0 PWL(0 0 1.2799687n 0 1.3109687n {vdd} 1.8215n {vdd} 1.8525n 0)
Xdut CLK D Q VDD VSS lc_dfxtp_tspc_1
Cq Q 0 1f

.tran 0.5p 2.5n 0 0.5p
.meas tran q_stored FIND v(q) AT=1.2n
.meas tran q_half FIND v(q) AT=1.909625n
.meas tran q_one FIND v(q) AT=2.409625n
.meas tran q_half_pct PARAM='q_half/vdd*100'
.meas tran q_one_pct PARAM='q_one/vdd*100'
.end
