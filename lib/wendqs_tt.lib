/* wendqs_tt.lib, written by wendqs/liberty.py: .venv/bin/python -m wendqs.liberty --out build/liberty */
/* Corner tt: 1.80 V, 27 C, transistor netlists of tx_clkgen, tx_ser and deser in ngspice. */
library (wendqs_tt) {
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
  nom_voltage : 1.80;
  nom_temperature : 27;
  operating_conditions (tt_1p80v_27c) {
    process : 1;
    voltage : 1.80;
    temperature : 27;
    tree_type : balanced_tree;
  }
  default_operating_conditions : tt_1p80v_27c;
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
      capacitance : 7.5430;
      rise_capacitance : 7.5400;
      fall_capacitance : 7.5461;
    }
    pin (ck_n) {
      direction : input;
      clock : true;
      capacitance : 6.2254;
      rise_capacitance : 6.2224;
      fall_capacitance : 6.2284;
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
          values ("0.3794, 0.3839, 0.3986, 0.4352");
        }
        cell_fall (wendqs_load) {
          values ("0.4179, 0.4213, 0.4321, 0.4583");
        }
        rise_transition (wendqs_load) {
          values ("0.0690, 0.0729, 0.0862, 0.1196");
        }
        fall_transition (wendqs_load) {
          values ("0.0468, 0.0492, 0.0572, 0.0778");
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
          values ("0.5416, 0.5477, 0.5679, 0.6173");
        }
        cell_fall (wendqs_load) {
          values ("0.5822, 0.5868, 0.6015, 0.6367");
        }
        rise_transition (wendqs_load) {
          values ("0.0483, 0.0535, 0.0711, 0.1162");
        }
        fall_transition (wendqs_load) {
          values ("0.0336, 0.0368, 0.0475, 0.0755");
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
      capacitance : 3.9423;
      rise_capacitance : 3.9412;
      fall_capacitance : 3.9434;
      timing () {
        related_pin : "c4";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.0487");
        }
        fall_constraint (scalar) {
          values ("-0.0234");
        }
      }
      timing () {
        related_pin : "c4";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("-0.0277");
        }
        fall_constraint (scalar) {
          values ("0.0263");
        }
      }
    }
    pin (d1) {
      direction : input;
      capacitance : 3.9437;
      rise_capacitance : 3.9444;
      fall_capacitance : 3.9430;
      timing () {
        related_pin : "c4";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.0487");
        }
        fall_constraint (scalar) {
          values ("-0.0234");
        }
      }
      timing () {
        related_pin : "c4";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("-0.0277");
        }
        fall_constraint (scalar) {
          values ("0.0263");
        }
      }
    }
    pin (d2) {
      direction : input;
      capacitance : 3.9456;
      rise_capacitance : 3.9426;
      fall_capacitance : 3.9485;
      timing () {
        related_pin : "c4";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.0506");
        }
        fall_constraint (scalar) {
          values ("-0.0234");
        }
      }
      timing () {
        related_pin : "c4";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("-0.0277");
        }
        fall_constraint (scalar) {
          values ("0.0263");
        }
      }
    }
    pin (d3) {
      direction : input;
      capacitance : 3.9422;
      rise_capacitance : 3.9412;
      fall_capacitance : 3.9433;
      timing () {
        related_pin : "c4";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.0506");
        }
        fall_constraint (scalar) {
          values ("-0.0234");
        }
      }
      timing () {
        related_pin : "c4";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("-0.0277");
        }
        fall_constraint (scalar) {
          values ("0.0263");
        }
      }
    }
    pin (d4) {
      direction : input;
      capacitance : 1.5565;
      rise_capacitance : 1.5639;
      fall_capacitance : 1.5491;
      timing () {
        related_pin : "c4";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.0168");
        }
        fall_constraint (scalar) {
          values ("0.1324");
        }
      }
      timing () {
        related_pin : "c4";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.0223");
        }
        fall_constraint (scalar) {
          values ("-0.1310");
        }
      }
    }
    pin (d5) {
      direction : input;
      capacitance : 1.5565;
      rise_capacitance : 1.5638;
      fall_capacitance : 1.5491;
      timing () {
        related_pin : "c4";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.0168");
        }
        fall_constraint (scalar) {
          values ("0.1324");
        }
      }
      timing () {
        related_pin : "c4";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.0223");
        }
        fall_constraint (scalar) {
          values ("-0.1310");
        }
      }
    }
    pin (d6) {
      direction : input;
      capacitance : 1.5571;
      rise_capacitance : 1.5639;
      fall_capacitance : 1.5503;
      timing () {
        related_pin : "c4";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.0168");
        }
        fall_constraint (scalar) {
          values ("0.1324");
        }
      }
      timing () {
        related_pin : "c4";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.0223");
        }
        fall_constraint (scalar) {
          values ("-0.1310");
        }
      }
    }
    pin (d7) {
      direction : input;
      capacitance : 1.5565;
      rise_capacitance : 1.5639;
      fall_capacitance : 1.5491;
      timing () {
        related_pin : "c4";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.0168");
        }
        fall_constraint (scalar) {
          values ("0.1324");
        }
      }
      timing () {
        related_pin : "c4";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.0223");
        }
        fall_constraint (scalar) {
          values ("-0.1310");
        }
      }
    }
    pin (q0) {
      direction : output;
      timing () {
        related_pin : "ck250";
        timing_type : falling_edge;
        cell_rise (wendqs_load) {
          values ("-0.0358, -0.0212, 0.0206, 0.1197");
        }
        cell_fall (wendqs_load) {
          values ("-0.0171, 0.0020, 0.0495, 0.1468");
        }
        rise_transition (wendqs_load) {
          values ("0.0173, 0.0271, 0.0622, 0.1541");
        }
        fall_transition (wendqs_load) {
          values ("0.0222, 0.0322, 0.0620, 0.1384");
        }
      }
    }
    pin (q1) {
      direction : output;
      timing () {
        related_pin : "ck250";
        timing_type : falling_edge;
        cell_rise (wendqs_load) {
          values ("-0.0361, -0.0216, 0.0202, 0.1192");
        }
        cell_fall (wendqs_load) {
          values ("-0.0173, 0.0019, 0.0494, 0.1467");
        }
        rise_transition (wendqs_load) {
          values ("0.0171, 0.0269, 0.0621, 0.1541");
        }
        fall_transition (wendqs_load) {
          values ("0.0223, 0.0323, 0.0621, 0.1384");
        }
      }
    }
    pin (q2) {
      direction : output;
      timing () {
        related_pin : "ck250";
        timing_type : falling_edge;
        cell_rise (wendqs_load) {
          values ("-0.0358, -0.0212, 0.0206, 0.1197");
        }
        cell_fall (wendqs_load) {
          values ("-0.0097, 0.0096, 0.0577, 0.1571");
        }
        rise_transition (wendqs_load) {
          values ("0.0173, 0.0271, 0.0622, 0.1541");
        }
        fall_transition (wendqs_load) {
          values ("0.0222, 0.0321, 0.0620, 0.1384");
        }
      }
    }
    pin (q3) {
      direction : output;
      timing () {
        related_pin : "ck250";
        timing_type : falling_edge;
        cell_rise (wendqs_load) {
          values ("-0.0361, -0.0216, 0.0202, 0.1192");
        }
        cell_fall (wendqs_load) {
          values ("-0.0095, 0.0098, 0.0580, 0.1574");
        }
        rise_transition (wendqs_load) {
          values ("0.0171, 0.0269, 0.0621, 0.1541");
        }
        fall_transition (wendqs_load) {
          values ("0.0223, 0.0322, 0.0621, 0.1384");
        }
      }
    }
    pin (q4) {
      direction : output;
      timing () {
        related_pin : "ck250";
        timing_type : falling_edge;
        cell_rise (wendqs_load) {
          values ("-0.0359, -0.0213, 0.0205, 0.1195");
        }
        cell_fall (wendqs_load) {
          values ("-0.0098, 0.0094, 0.0576, 0.1570");
        }
        rise_transition (wendqs_load) {
          values ("0.0173, 0.0271, 0.0621, 0.1541");
        }
        fall_transition (wendqs_load) {
          values ("0.0222, 0.0321, 0.0620, 0.1384");
        }
      }
    }
    pin (q5) {
      direction : output;
      timing () {
        related_pin : "ck250";
        timing_type : falling_edge;
        cell_rise (wendqs_load) {
          values ("-0.0362, -0.0217, 0.0201, 0.1191");
        }
        cell_fall (wendqs_load) {
          values ("-0.0097, 0.0096, 0.0578, 0.1572");
        }
        rise_transition (wendqs_load) {
          values ("0.0171, 0.0269, 0.0621, 0.1541");
        }
        fall_transition (wendqs_load) {
          values ("0.0223, 0.0322, 0.0621, 0.1384");
        }
      }
    }
    pin (q6) {
      direction : output;
      timing () {
        related_pin : "ck250";
        timing_type : falling_edge;
        cell_rise (wendqs_load) {
          values ("-0.0352, -0.0204, 0.0215, 0.1205");
        }
        cell_fall (wendqs_load) {
          values ("-0.0066, 0.0130, 0.0617, 0.1614");
        }
        rise_transition (wendqs_load) {
          values ("0.0176, 0.0273, 0.0622, 0.1542");
        }
        fall_transition (wendqs_load) {
          values ("0.0226, 0.0327, 0.0625, 0.1389");
        }
      }
    }
    pin (q7) {
      direction : output;
      timing () {
        related_pin : "ck250";
        timing_type : falling_edge;
        cell_rise (wendqs_load) {
          values ("-0.0197, -0.0041, 0.0387, 0.1383");
        }
        cell_fall (wendqs_load) {
          values ("-0.0562, -0.0389, 0.0061, 0.1032");
        }
        rise_transition (wendqs_load) {
          values ("0.0184, 0.0282, 0.0628, 0.1544");
        }
        fall_transition (wendqs_load) {
          values ("0.0184, 0.0283, 0.0583, 0.1361");
        }
      }
    }
  }
}
