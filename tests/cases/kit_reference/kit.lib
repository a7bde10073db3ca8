/* sg13g2_dfrbpq_1 cut down to the tables of the kit reference, with round values for hand calculation */
library (kit_reference_case) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  cell (sg13g2_dfrbpq_1) {
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.174");
          index_2 ("0.001, 0.039");
          values ( \
            "0.1, 0.2", \
            "0.3, 0.6" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.11, 0.12, 0.13", \
            "0.21, 0.22, 0.23", \
            "0.31, 0.32, 0.33" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.174");
          index_2 ("0.001, 0.039");
          values ( \
            "9, 9", \
            "9, 9" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      rise_capacitance : 0.003;
      fall_capacitance : 0.0025;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.1, 0.5, 1, 4" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.2, 0.6, 1.1, 4.1" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0, 0.01, 0.02, 0.03", \
            "0.1, 0.11, 0.12, 0.13", \
            "0.2, 0.21, 0.22, 0.23", \
            "0.3, 0.31, 0.32, 0.33" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "1, 1, 1, 1", \
            "1, 1, 1, 1", \
            "1, 1, 1, 1", \
            "1, 1, 1, 1" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.01, -0.02, -0.03, -0.04", \
            "-0.01, -0.02, -0.03, -0.04", \
            "-0.01, -0.02, -0.03, -0.04", \
            "-0.01, -0.02, -0.03, -0.04" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.05, 0.05, 0.05, 0.05", \
            "0.05, 0.05, 0.05, 0.05", \
            "0.05, 0.05, 0.05, 0.05", \
            "0.05, 0.05, 0.05, 0.05" \
          );
        }
      }
    }
  }
}
