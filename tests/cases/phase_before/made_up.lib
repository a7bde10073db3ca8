/* Made-up Liberty for the phase_before bench's tests: the constraint grid of tests/cases/min_clock/grid.lib
   (data slews 0.01 to 1 ns, clock slews 0.02 to 2 ns) and a rising_edge arc of Q. Entry (row r, column c) of
   cell_rise reads 0.08r + 0.001c ns and of cell_fall 0.07r + 0.001c ns, rows by clock slew and columns by load. */
library (made_up_phase) {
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
  lu_table_template (delay_template_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.2, 2");
    index_2 ("0.001, 0.01, 0.1");
  }
  lu_table_template (mpw_template_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.02, 0.2, 2");
  }
  cell (phase_stub) {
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
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_template_3x3) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.081, 0.082, 0.083", \
            "0.161, 0.162, 0.163", \
            "0.241, 0.242, 0.243" \
          );
        }
        cell_fall (delay_template_3x3) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.071, 0.072, 0.073", \
            "0.141, 0.142, 0.143", \
            "0.211, 0.212, 0.213" \
          );
        }
      }
    }
  }
}
