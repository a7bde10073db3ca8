/* Made-up Liberty for the sweep of the q_glitch bench: only the CLK pins are real */
library (q_glitch_sweep_a) {
  time_unit : "1ns";
  default_max_transition : 1.5;
  cell (lc_dfxtp_tspc_1) {
    pin (CLK) {
      direction : input;
      max_transition : 0.8;
    }
  }
  cell (lc_mdfxtp_tspc_2b) {
    pin (CLK) {
      direction : input;
      max_transition : 0.8;
    }
  }
  cell (lc_test_order) {
    pin (CLK) {
      direction : input;
      max_transition : 0.3;
    }
  }
  cell (lc_test_long) {
    pin (CLK) {
      direction : input;
      max_transition : 2.5074;
    }
  }
  cell (lc_test_none) {
    pin (CLK) {
      direction : input;
    }
    pin (D) {
      direction : input;
      max_transition : 0.8;
    }
  }
  cell (lc_test_garbled) {
    pin (CLK) {
      direction : input;
      max_transition : fast;
    }
  }
  cell (lc_test_noclk) {
    pin (CK) {
      direction : input;
      max_transition : 0.8;
    }
  }
}
