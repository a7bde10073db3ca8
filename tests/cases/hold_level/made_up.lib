/* Made-up hold tables for the hold_level bench's tests: data slews 0.01 to 1 ns, clock slews 0.02 to 2 ns. */
library (made_up) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  default_max_transition : 2;
  lu_table_template (constraint_template_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.01, 0.1, 1");
    index_2 ("0.02, 0.2, 2");
  }
  cell (hold_stub) {
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      clock : true;
      direction : input;
      max_transition : 2;
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.02, 0.2, 2");
          values ( \
            "0.011, 0.012, 0.013", \
            "0.021, 0.022, 0.023", \
            "0.031, 0.032, 0.033" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.02, 0.2, 2");
          values ( \
            "-0.111, -0.112, -0.113", \
            "-0.121, -0.122, -0.123", \
            "-0.131, -0.132, -0.133" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
  }
}
