/* Lane pins of wendqs_lane at ff, a small test case for wendqs.flow */
library (wendqs_lane_ff) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.89;
  nom_temperature : -40.0;

  lu_table_template (constraint_2x2) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.03, 0.25");
    index_2 ("0.03, 0.25");
  }
  lu_table_template (delay_1x3) {
    variable_1 : total_output_net_capacitance;
    index_1 ("0.002, 0.010, 0.040");
  }

  define (q_earliest_delay, cell, float);

  cell (wendqs_lane) {
    q_earliest_delay : 0.190;
    pin (c4) {
      direction : output;
      clock : true;
      timing () {
        related_pin : "ck_p";
        timing_type : rising_edge;
        cell_rise (delay_1x3) {
          values ("0.300, 0.305, 0.320");
        }
      }
    }
    pin (cw) {
      direction : output;
      clock : true;
      timing () {
        related_pin : "ck_p";
        timing_type : rising_edge;
        cell_rise (delay_1x3) {
          values ("0.430, 0.440, 0.450");
        }
      }
    }
    pin (ck250) {
      direction : output;
    }
    pin (d0) {
      direction : input;
      timing () {
        related_pin : "c4";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ("0.060, 0.080", "0.070, 0.090");
        }
        fall_constraint (constraint_2x2) {
          values ("0.070, 0.090", "0.080, 0.100");
        }
      }
      timing () {
        related_pin : "c4";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ("0.040, 0.030", "0.045, 0.035");
        }
        fall_constraint (constraint_2x2) {
          values ("0.055, 0.040", "0.050, 0.045");
        }
      }
    }
    pin (d1) {
      direction : input;
      timing () {
        related_pin : "c4";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ("0.062, 0.082", "0.072, 0.092");
        }
        fall_constraint (constraint_2x2) {
          values ("0.072, 0.092", "0.082, 0.102");
        }
      }
      timing () {
        related_pin : "c4";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ("0.040, 0.030", "0.045, 0.035");
        }
        fall_constraint (constraint_2x2) {
          values ("0.055, 0.040", "0.050, 0.045");
        }
      }
    }
    pin (d2) {
      direction : input;
      timing () {
        related_pin : "c4";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ("0.064, 0.084", "0.074, 0.094");
        }
        fall_constraint (constraint_2x2) {
          values ("0.074, 0.094", "0.084, 0.104");
        }
      }
      timing () {
        related_pin : "c4";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ("0.040, 0.030", "0.045, 0.035");
        }
        fall_constraint (constraint_2x2) {
          values ("0.055, 0.040", "0.050, 0.045");
        }
      }
    }
    pin (d3) {
      direction : input;
      timing () {
        related_pin : "c4";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ("0.066, 0.086", "0.076, 0.096");
        }
        fall_constraint (constraint_2x2) {
          values ("0.076, 0.096", "0.086, 0.106");
        }
      }
      timing () {
        related_pin : "c4";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ("0.040, 0.030", "0.045, 0.035");
        }
        fall_constraint (constraint_2x2) {
          values ("0.070, 0.040", "0.050, 0.045");
        }
      }
    }
    pin (d4) {
      direction : input;
      timing () {
        related_pin : "c4";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ("0.068, 0.088", "0.078, 0.098");
        }
        fall_constraint (constraint_2x2) {
          values ("0.078, 0.098", "0.088, 0.108");
        }
      }
      timing () {
        related_pin : "c4";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ("0.040, 0.030", "0.045, 0.035");
        }
        fall_constraint (constraint_2x2) {
          values ("0.055, 0.040", "0.050, 0.045");
        }
      }
    }
    pin (d5) {
      direction : input;
      timing () {
        related_pin : "c4";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ("0.070, 0.090", "0.080, 0.100");
        }
        fall_constraint (constraint_2x2) {
          values ("0.080, 0.100", "0.090, 0.110");
        }
      }
      timing () {
        related_pin : "c4";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ("0.040, 0.030", "0.045, 0.035");
        }
        fall_constraint (constraint_2x2) {
          values ("0.055, 0.040", "0.050, 0.045");
        }
      }
    }
    pin (d6) {
      direction : input;
      timing () {
        related_pin : "c4";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ("0.072, 0.092", "0.082, 0.102");
        }
        fall_constraint (constraint_2x2) {
          values ("0.082, 0.102", "0.092, 0.112");
        }
      }
      timing () {
        related_pin : "c4";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ("0.040, 0.030", "0.045, 0.035");
        }
        fall_constraint (constraint_2x2) {
          values ("0.055, 0.040", "0.050, 0.045");
        }
      }
    }
    pin (d7) {
      direction : input;
      timing () {
        related_pin : "c4";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ("0.074, 0.094", "0.084, 0.104");
        }
        fall_constraint (constraint_2x2) {
          values ("0.084, 0.104", "0.094, 0.114");
        }
      }
      timing () {
        related_pin : "c4";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ("0.040, 0.030", "0.045, 0.035");
        }
        fall_constraint (constraint_2x2) {
          values ("0.055, 0.040", "0.050, 0.045");
        }
      }
    }
    pin (q0) {
      direction : output;
      timing () {
        related_pin : "ck250";
        timing_type : falling_edge;
        timing_sense : non_unate;
        cell_rise (delay_1x3) {
          values ("0.200, 0.230, 0.300");
        }
        cell_fall (delay_1x3) {
          values ("0.180, 0.210, 0.280");
        }
      }
    }
    pin (q1) {
      direction : output;
      timing () {
        related_pin : "ck250";
        timing_type : falling_edge;
        timing_sense : non_unate;
        cell_rise (delay_1x3) {
          values ("0.204, 0.234, 0.304");
        }
        cell_fall (delay_1x3) {
          values ("0.184, 0.214, 0.284");
        }
      }
    }
    pin (q2) {
      direction : output;
      timing () {
        related_pin : "ck250";
        timing_type : falling_edge;
        timing_sense : non_unate;
        cell_rise (delay_1x3) {
          values ("0.208, 0.238, 0.308");
        }
        cell_fall (delay_1x3) {
          values ("0.188, 0.218, 0.288");
        }
      }
    }
    pin (q3) {
      direction : output;
      timing () {
        related_pin : "ck250";
        timing_type : falling_edge;
        timing_sense : non_unate;
        cell_rise (delay_1x3) {
          values ("0.212, 0.242, 0.312");
        }
        cell_fall (delay_1x3) {
          values ("0.192, 0.222, 0.292");
        }
      }
    }
    pin (q4) {
      direction : output;
      timing () {
        related_pin : "ck250";
        timing_type : falling_edge;
        timing_sense : non_unate;
        cell_rise (delay_1x3) {
          values ("0.216, 0.246, 0.316");
        }
        cell_fall (delay_1x3) {
          values ("0.196, 0.226, 0.296");
        }
      }
    }
    pin (q5) {
      direction : output;
      timing () {
        related_pin : "ck250";
        timing_type : falling_edge;
        timing_sense : non_unate;
        cell_rise (delay_1x3) {
          values ("0.220, 0.250, 0.320");
        }
        cell_fall (delay_1x3) {
          values ("0.200, 0.230, 0.300");
        }
      }
    }
    pin (q6) {
      direction : output;
      timing () {
        related_pin : "ck250";
        timing_type : falling_edge;
        timing_sense : non_unate;
        cell_rise (delay_1x3) {
          values ("0.224, 0.254, 0.324");
        }
        cell_fall (delay_1x3) {
          values ("0.204, 0.234, 0.304");
        }
      }
    }
    pin (q7) {
      direction : output;
      timing () {
        related_pin : "ck250";
        timing_type : falling_edge;
        timing_sense : non_unate;
        cell_rise (delay_1x3) {
          values ("0.228, 0.258, 0.328");
        }
        cell_fall (delay_1x3) {
          values ("0.208, 0.238, 0.308");
        }
      }
    }
  }
}
