* lc_dfxtp_tspc_1 stores 0, then D rises 120 ps after a 2.5074 ns clock edge (hand-written check of hold_level)
* The test puts the kit's model line and the netlist's include after the title.
* Ramps are slew / 0.6: 31 ps for the 18.6 ps preset pulse, 4.179 ns for the 2.5074 ns edges.
* Preset: CLK rises 0.2 to 0.231 ns and falls 1.231 to 1.262 ns, with D at 0.
* Capture: CLK rises 2.262 to 6.441 ns (50% at 4.3515 ns), stays high for a 5.179 ns phase
* (falls 7.441 to 11.62 ns) and low for another, up to the next rising ramp at 12.62 ns.
* D rises 2.382 to 6.561 ns, so its 50% point is at 4.4715 ns.
* The run takes a 1 ps step, finer than the bench's 2 ps.
.temp 25
.option method=trap
.param vdd=1.2
.param rail=0

Vvdd VDD 0 {vdd}
Vvss VSS 0 0
Vclk CLK 0 PWL(0 0 0.2n 0 0.231n {vdd} 1.231n {vdd} 1.262n 0 2.262n 0 6.441n {vdd} 7.441n {vdd} 11.62n 0)
Vd D 0 PWL(0 0 2.382n 0 6.561n {vdd})
Xdut CLK D Q VDD VSS lc_dfxtp_tspc_1
Cq Q 0 1f

* distance of Q from the stored rail
Bdev dev 0 V=abs(V(Q)-rail)

.tran 1p 12.64n 0 1p
.meas tran q_stored FIND v(q) AT=2.262n
.meas tran dev_max MAX v(dev) FROM=4.3515n TO=12.62n
.meas tran dev_pct PARAM='dev_max/vdd*100'
.end
