lc_dfxtp_tspc_1 hold with the clock stopped, one-off probe
.param vdd=1.2
.param dv=0
.param stophigh=0
.param tr=167p
.param tstop_clk={14n+stophigh*2n}
Vvdd VDD 0 {vdd}
Vvss VSS 0 0
Vclk CLK 0 PWL(0 0 2n 0 {2n+tr} {vdd} 4n {vdd} {4n+tr} 0 6n 0 {6n+tr} {vdd} 8n {vdd} {8n+tr} 0 10n 0 {10n+tr} {vdd} 12n {vdd} {12n+tr} 0 14n 0 {14n+tr} {stophigh*vdd})
Vd D 0 PWL(0 {dv*vdd} {tstop_clk+1n} {dv*vdd} {tstop_clk+1n+50p} {(1-dv)*vdd})
Xdut CLK D Q VDD VSS lc_dfxtp_tspc_1
Cq Q 0 5f
.control
tran 10p 20m 0 1u
let vh = v(vdd)[0]/2
let t0 = 16n
meas tran q_stored find v(q) at=15.9n
meas tran x_at_start find v(xdut.x) at=16n
meas tran y_at_start find v(xdut.y) at=16n
meas tran qn_at_start find v(xdut.qn) at=16n
meas tran x_half when v(xdut.x)=vh cross=1 from=16n
meas tran y_half when v(xdut.y)=vh cross=1 from=16n
meas tran qn_half when v(xdut.qn)=vh cross=1 from=16n
meas tran q_flip when v(q)=vh cross=1 from=16n
meas tran q_end find v(q) at=20m
.endc
.end
