/* flop.lib : a small Liberty library with known setup tables, test input of
   tests/test_liberty.py. The unconditional setup_rising arc of DFFTEST's D
   pin holds rise = 10 + data slew / 10 - clock slew / 20 and fall = rise - 8,
   in ps; the conditional arc and the hold arc hold other values. */
library (flop_test) {
  time_unit : "1ps";
  capacitive_load_unit (1,ff);
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_rise : 90;
  lu_table_template (constraint_template_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("10, 20, 40");
    index_2 ("10, 20, 40");
  }
  lu_table_template (delay_template_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 20, 40");
    index_2 ("1, 2, 4");
  }
  cell (INVTEST) {
    area : 0.1
    pin (A) {
      direction : input;
      capacitance : 0.5;
    }
  }
  cell (DFFTEST) {
    area : 0.3;
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_3x3) {
          values ( \
            "-1, -1, -1", \
            "-1, -1, -1", \
            "-1, -1, -1" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          values ( \
            "-1, -1, -1", \
            "-1, -1, -1", \
            "-1, -1, -1" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        sdf_cond : "resetn";
        timing_type : setup_rising;
        when : "RESETN";
        rise_constraint (constraint_template_3x3) {
          values ( \
            "99, 99, 99", \
            "99, 99, 99", \
            "99, 99, 99" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          values ( \
            "99, 99, 99", \
            "99, 99, 99", \
            "99, 99, 99" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_3x3) {
          values ( \
            "10.5, 10, 9", \
            "11.5, 11, 10", \
            "13.5, 13, 12" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          values ( \
            "2.5, 2, 1", \
            "3.5, 3, 2", \
            "5.5, 5, 4" \
          );
        }
      }
    }
  }
}
