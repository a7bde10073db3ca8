/* Made-up Liberty for the sweep of the q_glitch bench, a second corner */
library (q_glitch_sweep_b) {
  time_unit : "1ns";
  cell (lc_dfxtp_tspc_1) {
    pin (CLK) {
      direction : input;
      max_transition : 0.5;
    }
  }
  cell (lc_mdfxtp_tspc_2b) {
    pin (CLK) {
      direction : input;
      max_transition : 0.3;
    }
  }
  cell (lc_test_order) {
    pin (CLK) {
      direction : input;
      max_transition : 0.6;
    }
  }
}
