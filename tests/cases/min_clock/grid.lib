/* Made-up constraint grid for the min_clock bench's tests: data slews 0.01 to 1 ns, clock slews 0.02 to 2 ns.
   Entry (row r, column c) reads 0.1rc in the setup rise table, 0.2rc in setup fall, 0.3rc in hold rise and
   -0.4rc in hold fall; the pulse widths are 0.5c high and 0.6c low. */
library (made_up_grid) {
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
  lu_table_template (mpw_template_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.02, 0.2, 2");
  }
  cell (grid_stub) {
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      clock : true;
      direction : input;
      max_transition : 2;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_template_3) {
          index_1 ("0.02, 0.2, 2");
          values ( \
            "0.51, 0.52, 0.53" \
          );
        }
        fall_constraint (mpw_template_3) {
          index_1 ("0.02, 0.2, 2");
          values ( \
            "0.61, 0.62, 0.63" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.02, 0.2, 2");
          values ( \
            "0.111, 0.112, 0.113", \
            "0.121, 0.122, 0.123", \
            "0.131, 0.132, 0.133" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.02, 0.2, 2");
          values ( \
            "0.211, 0.212, 0.213", \
            "0.221, 0.222, 0.223", \
            "0.231, 0.232, 0.233" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.02, 0.2, 2");
          values ( \
            "0.311, 0.312, 0.313", \
            "0.321, 0.322, 0.323", \
            "0.331, 0.332, 0.333" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.02, 0.2, 2");
          values ( \
            "-0.411, -0.412, -0.413", \
            "-0.421, -0.422, -0.423", \
            "-0.431, -0.432, -0.433" \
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
