/* wendqs_ff.lib, written by wendqs/liberty.py: .venv/bin/python -m wendqs.liberty --out build/liberty */
/* Corner ff: 1.89 V, -40 C, transistor netlists of tx_clkgen, tx_ser and deser in ngspice. */
library (wendqs_ff) {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, ff);
  slew_lower_threshold_pct_rise : 30;
  slew_upper_threshold_pct_rise : 70;
  slew_lower_threshold_pct_fall : 30;
  slew_upper_threshold_pct_fall : 70;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  nom_process : 1;
  nom_voltage : 1.89;
  nom_temperature : -40;
  operating_conditions (ff_1p89v_m40c) {
    process : 1;
    voltage : 1.89;
    temperature : -40;
    tree_type : balanced_tree;
  }
  default_operating_conditions : ff_1p89v_m40c;
  lu_table_template (wendqs_load) {
    variable_1 : total_output_net_capacitance;
    index_1 ("2.0000, 5.0000, 15.0000, 40.0000");
  }
  cell (wendqs_lane) {
    area : 0;
    dont_touch : true;
    dont_use : true;
    pin (ck_p) {
      direction : input;
      clock : true;
      capacitance : 7.5858;
      rise_capacitance : 7.5813;
      fall_capacitance : 7.5902;
    }
    pin (ck_n) {
      direction : input;
      clock : true;
      capacitance : 6.2608;
      rise_capacitance : 6.2569;
      fall_capacitance : 6.2648;
    }
    /* c4 and ck250 are inout only because OpenSTA warns on a timing group whose
       related pin is an output; the macro drives both and takes nothing in. */
    pin (c4) {
      direction : inout;
      clock : true;
      capacitance : 0;
      timing () {
        related_pin : "ck_p";
        timing_type : rising_edge;
        cell_rise (wendqs_load) {
          values ("0.3017, 0.3055, 0.3182, 0.3497");
        }
        cell_fall (wendqs_load) {
          values ("0.3328, 0.3355, 0.3441, 0.3649");
        }
        rise_transition (wendqs_load) {
          values ("0.0596, 0.0629, 0.0746, 0.1041");
        }
        fall_transition (wendqs_load) {
          values ("0.0377, 0.0396, 0.0457, 0.0618");
        }
      }
    }
    pin (cw) {
      direction : output;
      clock : true;
      timing () {
        related_pin : "ck_p";
        timing_type : rising_edge;
        cell_rise (wendqs_load) {
          values ("0.4291, 0.4346, 0.4525, 0.4967");
        }
        cell_fall (wendqs_load) {
          values ("0.4593, 0.4629, 0.4745, 0.5021");
        }
        rise_transition (wendqs_load) {
          values ("0.0422, 0.0468, 0.0630, 0.1042");
        }
        fall_transition (wendqs_load) {
          values ("0.0267, 0.0291, 0.0375, 0.0590");
        }
      }
    }
    /* ck250 comes from the strobe through the RX; it has no arc from ck_p. */
    pin (ck250) {
      direction : inout;
      clock : true;
      capacitance : 0;
    }
    pin (d0) {
      direction : input;
      capacitance : 3.7843;
      rise_capacitance : 3.7940;
      fall_capacitance : 3.7746;
      timing () {
        related_pin : "c4";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.0230");
        }
        fall_constraint (scalar) {
          values ("-0.0130");
        }
      }
      timing () {
        related_pin : "c4";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("-0.0170");
        }
        fall_constraint (scalar) {
          values ("0.0170");
        }
      }
    }
    pin (d1) {
      direction : input;
      capacitance : 3.7851;
      rise_capacitance : 3.7950;
      fall_capacitance : 3.7752;
      timing () {
        related_pin : "c4";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.0211");
        }
        fall_constraint (scalar) {
          values ("-0.0130");
        }
      }
      timing () {
        related_pin : "c4";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("-0.0170");
        }
        fall_constraint (scalar) {
          values ("0.0170");
        }
      }
    }
    pin (d2) {
      direction : input;
      capacitance : 3.7843;
      rise_capacitance : 3.7940;
      fall_capacitance : 3.7747;
      timing () {
        related_pin : "c4";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.0249");
        }
        fall_constraint (scalar) {
          values ("-0.0130");
        }
      }
      timing () {
        related_pin : "c4";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("-0.0204");
        }
        fall_constraint (scalar) {
          values ("0.0170");
        }
      }
    }
    pin (d3) {
      direction : input;
      capacitance : 3.7842;
      rise_capacitance : 3.7939;
      fall_capacitance : 3.7745;
      timing () {
        related_pin : "c4";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.0249");
        }
        fall_constraint (scalar) {
          values ("-0.0130");
        }
      }
      timing () {
        related_pin : "c4";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("-0.0204");
        }
        fall_constraint (scalar) {
          values ("0.0170");
        }
      }
    }
    pin (d4) {
      direction : input;
      capacitance : 1.5708;
      rise_capacitance : 1.5766;
      fall_capacitance : 1.5650;
      timing () {
        related_pin : "c4";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.0171");
        }
        fall_constraint (scalar) {
          values ("0.1138");
        }
      }
      timing () {
        related_pin : "c4";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.0215");
        }
        fall_constraint (scalar) {
          values ("-0.1113");
        }
      }
    }
    pin (d5) {
      direction : input;
      capacitance : 1.5708;
      rise_capacitance : 1.5766;
      fall_capacitance : 1.5650;
      timing () {
        related_pin : "c4";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.0171");
        }
        fall_constraint (scalar) {
          values ("0.1138");
        }
      }
      timing () {
        related_pin : "c4";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.0215");
        }
        fall_constraint (scalar) {
          values ("-0.1113");
        }
      }
    }
    pin (d6) {
      direction : input;
      capacitance : 1.5713;
      rise_capacitance : 1.5766;
      fall_capacitance : 1.5660;
      timing () {
        related_pin : "c4";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.0171");
        }
        fall_constraint (scalar) {
          values ("0.1138");
        }
      }
      timing () {
        related_pin : "c4";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.0215");
        }
        fall_constraint (scalar) {
          values ("-0.1113");
        }
      }
    }
    pin (d7) {
      direction : input;
      capacitance : 1.5708;
      rise_capacitance : 1.5766;
      fall_capacitance : 1.5650;
      timing () {
        related_pin : "c4";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.0171");
        }
        fall_constraint (scalar) {
          values ("0.1138");
        }
      }
      timing () {
        related_pin : "c4";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.0215");
        }
        fall_constraint (scalar) {
          values ("-0.1113");
        }
      }
    }
    pin (q0) {
      direction : output;
      timing () {
        related_pin : "ck250";
        timing_type : falling_edge;
        cell_rise (wendqs_load) {
          values ("-0.0317, -0.0188, 0.0190, 0.1107");
        }
        cell_fall (wendqs_load) {
          values ("-0.0168, -0.0018, 0.0346, 0.1078");
        }
        rise_transition (wendqs_load) {
          values ("0.0147, 0.0236, 0.0563, 0.1419");
        }
        fall_transition (wendqs_load) {
          values ("0.0180, 0.0251, 0.0471, 0.1026");
        }
      }
    }
    pin (q1) {
      direction : output;
      timing () {
        related_pin : "ck250";
        timing_type : falling_edge;
        cell_rise (wendqs_load) {
          values ("-0.0318, -0.0190, 0.0188, 0.1104");
        }
        cell_fall (wendqs_load) {
          values ("-0.0167, -0.0016, 0.0348, 0.1080");
        }
        rise_transition (wendqs_load) {
          values ("0.0146, 0.0235, 0.0562, 0.1419");
        }
        fall_transition (wendqs_load) {
          values ("0.0180, 0.0252, 0.0471, 0.1026");
        }
      }
    }
    pin (q2) {
      direction : output;
      timing () {
        related_pin : "ck250";
        timing_type : falling_edge;
        cell_rise (wendqs_load) {
          values ("-0.0317, -0.0188, 0.0190, 0.1107");
        }
        cell_fall (wendqs_load) {
          values ("-0.0186, -0.0037, 0.0327, 0.1061");
        }
        rise_transition (wendqs_load) {
          values ("0.0147, 0.0236, 0.0563, 0.1419");
        }
        fall_transition (wendqs_load) {
          values ("0.0177, 0.0250, 0.0471, 0.1026");
        }
      }
    }
    pin (q3) {
      direction : output;
      timing () {
        related_pin : "ck250";
        timing_type : falling_edge;
        cell_rise (wendqs_load) {
          values ("-0.0318, -0.0190, 0.0188, 0.1105");
        }
        cell_fall (wendqs_load) {
          values ("-0.0185, -0.0035, 0.0329, 0.1064");
        }
        rise_transition (wendqs_load) {
          values ("0.0147, 0.0235, 0.0562, 0.1419");
        }
        fall_transition (wendqs_load) {
          values ("0.0177, 0.0251, 0.0471, 0.1026");
        }
      }
    }
    pin (q4) {
      direction : output;
      timing () {
        related_pin : "ck250";
        timing_type : falling_edge;
        cell_rise (wendqs_load) {
          values ("-0.0317, -0.0188, 0.0190, 0.1107");
        }
        cell_fall (wendqs_load) {
          values ("-0.0186, -0.0037, 0.0327, 0.1061");
        }
        rise_transition (wendqs_load) {
          values ("0.0147, 0.0236, 0.0563, 0.1419");
        }
        fall_transition (wendqs_load) {
          values ("0.0176, 0.0250, 0.0471, 0.1026");
        }
      }
    }
    pin (q5) {
      direction : output;
      timing () {
        related_pin : "ck250";
        timing_type : falling_edge;
        cell_rise (wendqs_load) {
          values ("-0.0318, -0.0190, 0.0188, 0.1104");
        }
        cell_fall (wendqs_load) {
          values ("-0.0186, -0.0036, 0.0328, 0.1063");
        }
        rise_transition (wendqs_load) {
          values ("0.0146, 0.0235, 0.0562, 0.1419");
        }
        fall_transition (wendqs_load) {
          values ("0.0177, 0.0251, 0.0471, 0.1026");
        }
      }
    }
    pin (q6) {
      direction : output;
      timing () {
        related_pin : "ck250";
        timing_type : falling_edge;
        cell_rise (wendqs_load) {
          values ("-0.0313, -0.0184, 0.0194, 0.1111");
        }
        cell_fall (wendqs_load) {
          values ("-0.0165, -0.0013, 0.0355, 0.1092");
        }
        rise_transition (wendqs_load) {
          values ("0.0148, 0.0237, 0.0563, 0.1419");
        }
        fall_transition (wendqs_load) {
          values ("0.0183, 0.0255, 0.0475, 0.1029");
        }
      }
    }
    pin (q7) {
      direction : output;
      timing () {
        related_pin : "ck250";
        timing_type : falling_edge;
        cell_rise (wendqs_load) {
          values ("-0.0213, -0.0078, 0.0304, 0.1224");
        }
        cell_fall (wendqs_load) {
          values ("-0.0487, -0.0357, -0.0019, 0.0694");
        }
        rise_transition (wendqs_load) {
          values ("0.0155, 0.0244, 0.0567, 0.1421");
        }
        fall_transition (wendqs_load) {
          values ("0.0143, 0.0217, 0.0438, 0.1004");
        }
      }
    }
  }
}
