Q glitch of lc_dfxtp_tspc_1
* defaults for a run by hand
.param vdd=1.2
.param tslew_ps=100

* clock timing
* The slew is 20-80 %, as in the kit's Liberty, so each linear ramp lasts slew/0.6.
.param tramp={tslew_ps*1e-12/0.6}
.param tflat=2n
.param tper={2*tramp+2*tflat}
.param td1={tflat+2*tper-tflat/2}
.param td0={tflat+7*tper-tflat/2}

* supplies
Vvdd VDD 0 {vdd}
Vvss VSS 0 0

* clock and data
* D is 0 for rising edges 0-1, 1 for edges 2-6 and 0 for edges 7-11.
Vclk CLK 0 PULSE(0 {vdd} {tflat} {tramp} {tramp} {tflat} {tper})
Vd D 0 PWL(0 0 {td1} 0 {td1+50p} {vdd} {td0} {vdd} {td0+50p} 0)

* cell at its lightest load
Xdut CLK D Q VDD VSS lc_dfxtp_tspc_1
Cq Q 0 2f

.control
let worst0 = 0
let worst1 = 0
* Sweep the clock slew up to 1 ns, where the cell still captures at every corner.
* A PULSE's ramps are fixed when the circuit is read, hence alterparam and reset.
foreach s 20 50 100 200 300 500 700 1000
  alterparam tslew_ps=$s
  reset
  let tr = $s*1e-12/0.6
  let per = 2*tr+4n
  let tstop = 2n+12*per-1n
  tran 5p $&tstop 0 5p
  * Take the peak deviation from the rail while D is held.
  * A window opens 1 ns after the ramp of the edge that loaded D and closes as D starts to move.
  let vsup = v(vdd)[0]
  let win1 = (time ge 2n+2*per+tr+1n) * (time le 2n+7*per-1n)
  let win0 = (time ge 2n+7*per+tr+1n) * (time le tstop)
  let dev1 = vecmax(abs(v(q)-vsup)*win1)/vsup*100
  let dev0 = vecmax(abs(v(q))*win0)/vsup*100
  echo "q_glitch_lc_dfxtp_tspc_1_d0_s{$s}ps_pct = $&dev0"
  echo "q_glitch_lc_dfxtp_tspc_1_d1_s{$s}ps_pct = $&dev1"
  if dev0 gt worst0
    let worst0 = dev0
  end
  if dev1 gt worst1
    let worst1 = dev1
  end
end

* worst over the sweep
let worst = worst0
if worst1 gt worst0
  let worst = worst1
end
echo "q_glitch_lc_dfxtp_tspc_1_d0_pct = $&worst0"
echo "q_glitch_lc_dfxtp_tspc_1_d1_pct = $&worst1"
echo "q_glitch_lc_dfxtp_tspc_1_pct = $&worst"
.endc
.end
