/* Lane pins of wendqs_lane at ss, a small test case for wendqs.flow */
library (wendqs_lane_ss) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.71;
  nom_temperature : 125.0;

  lu_table_template (constraint_2x2) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.05, 0.40");
    index_2 ("0.05, 0.40");
  }
  lu_table_template (delay_1x3) {
    variable_1 : total_output_net_capacitance;
    index_1 ("0.002, 0.010, 0.040");
  }

  define (q_earliest_delay, cell, float);

  cell (wendqs_lane) {
    q_earliest_delay : 0.370;
    pin (c4) {
      direction : output;
      clock : true;
      timing () {
        related_pin : "ck_p";
        timing_type : rising_edge;
        cell_rise (delay_1x3) {
          values ("0.480, 0.485, 0.500");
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
          values ("0.690, 0.700, 0.720");
        }
      }
    }
    pin (ck250) {
      direction : output;
    }
    pin (d0) {
      direction : input;
      capacitance : 0.003;
      timing () {
        related_pin : "c4";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ("0.110, 0.140", \
                  "0.120, 0.150");
        }
        fall_constraint (constraint_2x2) {
          values ("0.130, 0.170", "0.140, 0.180");
        }
      }
      timing () {
        related_pin : "c4";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ("0.020, 0.010", "0.030, 0.015");
        }
        fall_constraint (constraint_2x2) {
          values ("0.040, 0.020", "0.045, 0.025");
        }
      }
    }
    pin (d1) {
      direction : input;
      capacitance : 0.003;
      timing () {
        related_pin : "c4";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ("0.115, 0.145", "0.125, 0.155");
        }
        fall_constraint (constraint_2x2) {
          values ("0.135, 0.200", "0.145, 0.185");
        }
      }
      timing () {
        related_pin : "c4";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ("0.020, 0.010", "0.030, 0.015");
        }
        fall_constraint (constraint_2x2) {
          values ("0.040, 0.020", "0.050, 0.025");
        }
      }
    }
    pin (d2) {
      direction : input;
      capacitance : 0.003;
      timing () {
        related_pin : "c4";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ("0.114, 0.144", "0.124, 0.154");
        }
        fall_constraint (constraint_2x2) {
          values ("0.134, 0.174", "0.144, 0.184");
        }
      }
      timing () {
        related_pin : "c4";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ("0.020, 0.010", "0.030, 0.015");
        }
        fall_constraint (constraint_2x2) {
          values ("0.040, 0.020", "0.045, 0.025");
        }
      }
    }
    pin (d3) {
      direction : input;
      capacitance : 0.003;
      timing () {
        related_pin : "c4";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ("0.116, 0.146", "0.126, 0.156");
        }
        fall_constraint (constraint_2x2) {
          values ("0.136, 0.176", "0.146, 0.186");
        }
      }
      timing () {
        related_pin : "c4";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ("0.020, 0.010", "0.030, 0.015");
        }
        fall_constraint (constraint_2x2) {
          values ("0.040, 0.020", "0.045, 0.025");
        }
      }
    }
    pin (d4) {
      direction : input;
      capacitance : 0.003;
      timing () {
        related_pin : "c4";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ("0.118, 0.148", "0.128, 0.158");
        }
        fall_constraint (constraint_2x2) {
          values ("0.138, 0.178", "0.148, 0.188");
        }
      }
      timing () {
        related_pin : "c4";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ("0.020, 0.010", "0.030, 0.015");
        }
        fall_constraint (constraint_2x2) {
          values ("0.040, 0.020", "0.045, 0.025");
        }
      }
    }
    pin (d5) {
      direction : input;
      capacitance : 0.003;
      timing () {
        related_pin : "c4";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ("0.120, 0.150", "0.130, 0.160");
        }
        fall_constraint (constraint_2x2) {
          values ("0.140, 0.180", "0.150, 0.190");
        }
      }
      timing () {
        related_pin : "c4";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ("0.020, 0.010", "0.030, 0.015");
        }
        fall_constraint (constraint_2x2) {
          values ("0.040, 0.020", "0.045, 0.025");
        }
      }
    }
    pin (d6) {
      direction : input;
      capacitance : 0.003;
      timing () {
        related_pin : "c4";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ("0.122, 0.152", "0.132, 0.162");
        }
        fall_constraint (constraint_2x2) {
          values ("0.142, 0.182", "0.152, 0.192");
        }
      }
      timing () {
        related_pin : "c4";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ("0.020, 0.010", "0.030, 0.015");
        }
        fall_constraint (constraint_2x2) {
          values ("0.040, 0.020", "0.045, 0.025");
        }
      }
    }
    pin (d7) {
      direction : input;
      capacitance : 0.003;
      timing () {
        related_pin : "c4";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ("0.124, 0.154", "0.134, 0.164");
        }
        fall_constraint (constraint_2x2) {
          values ("0.144, 0.184", "0.154, 0.194");
        }
      }
      timing () {
        related_pin : "c4";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ("0.020, 0.010", "0.030, 0.015");
        }
        fall_constraint (constraint_2x2) {
          values ("0.040, 0.020", "0.045, 0.025");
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
          values ("0.420, 0.470, 0.630");
        }
        cell_fall (delay_1x3) {
          values ("0.390, 0.440, 0.590");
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
          values ("0.425, 0.475, 0.635");
        }
        cell_fall (delay_1x3) {
          values ("0.395, 0.445, 0.595");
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
          values ("0.430, 0.480, 0.640");
        }
        cell_fall (delay_1x3) {
          values ("0.400, 0.450, 0.600");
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
          values ("0.435, 0.485, 0.645");
        }
        cell_fall (delay_1x3) {
          values ("0.405, 0.455, 0.605");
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
          values ("0.440, 0.490, 0.650");
        }
        cell_fall (delay_1x3) {
          values ("0.410, 0.460, 0.610");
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
          values ("0.445, 0.495, 0.655");
        }
        cell_fall (delay_1x3) {
          values ("0.415, 0.465, 0.615");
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
          values ("0.450, 0.500, 0.660");
        }
        cell_fall (delay_1x3) {
          values ("0.420, 0.470, 0.620");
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
          values ("0.455, 0.505, 0.665");
        }
        cell_fall (delay_1x3) {
          values ("0.425, 0.475, 0.625");
        }
      }
    }
  }
}
