/* wendqs_tt.lib, written by wendqs/liberty.py: .venv/bin/python -m wendqs.liberty --out build/liberty */
/* Corner tt: 1.80 V, 27 C, transistor netlists in ngspice: tx_clkgen, tx_ser and deser for the arcs, the whole macro for the settings. */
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
  voltage_map (VDD_CLK, 1.80);
  voltage_map (VDD_SER, 1.80);
  voltage_map (VDD_DQ, 1.80);
  voltage_map (VDD_DQS, 1.80);
  voltage_map (VDD_STB, 1.80);
  voltage_map (VDD_RX, 1.80);
  voltage_map (VSS, 0);
  cell (wendqs_lane) {
    /* Area estimate while only the delay line is drawn (um2): the drawn line's outline,
       287.2 x 93.1 um (26738), plus the other leaves' MOS and MIM area (5719)
       over the fill that the drawn line reaches (0.186), plus their poly resistors (15012)
       at a fill of 0.5. The pads' bump landings sit over the circuits on their own shield. */
    area : 87484.9;
    dont_touch : true;
    dont_use : true;
    pg_pin (VDD_CLK) {
      voltage_name : VDD_CLK;
      pg_type : primary_power;
    }
    pg_pin (VDD_SER) {
      voltage_name : VDD_SER;
      pg_type : primary_power;
    }
    pg_pin (VDD_DQ) {
      voltage_name : VDD_DQ;
      pg_type : primary_power;
    }
    pg_pin (VDD_DQS) {
      voltage_name : VDD_DQS;
      pg_type : primary_power;
    }
    pg_pin (VDD_STB) {
      voltage_name : VDD_STB;
      pg_type : primary_power;
    }
    pg_pin (VDD_RX) {
      voltage_name : VDD_RX;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (ck_p) {
      related_power_pin : VDD_CLK;
      related_ground_pin : VSS;
      direction : input;
      clock : true;
      capacitance : 7.5430;
      rise_capacitance : 7.5400;
      fall_capacitance : 7.5461;
    }
    pin (ck_n) {
      related_power_pin : VDD_CLK;
      related_ground_pin : VSS;
      direction : input;
      clock : true;
      capacitance : 6.2254;
      rise_capacitance : 6.2224;
      fall_capacitance : 6.2284;
    }
    /* c4 and ck250 are inout only because OpenSTA warns on a timing group whose
       related pin is an output; the macro drives both and takes nothing in. */
    pin (c4) {
      related_power_pin : VDD_CLK;
      related_ground_pin : VSS;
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
      related_power_pin : VDD_CLK;
      related_ground_pin : VSS;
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
      related_power_pin : VDD_RX;
      related_ground_pin : VSS;
      direction : inout;
      clock : true;
      capacitance : 0;
    }
    pin (d0) {
      related_power_pin : VDD_SER;
      related_ground_pin : VSS;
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
      related_power_pin : VDD_SER;
      related_ground_pin : VSS;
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
      related_power_pin : VDD_SER;
      related_ground_pin : VSS;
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
      related_power_pin : VDD_SER;
      related_ground_pin : VSS;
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
      related_power_pin : VDD_SER;
      related_ground_pin : VSS;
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
      related_power_pin : VDD_SER;
      related_ground_pin : VSS;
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
      related_power_pin : VDD_SER;
      related_ground_pin : VSS;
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
      related_power_pin : VDD_SER;
      related_ground_pin : VSS;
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
      related_power_pin : VDD_RX;
      related_ground_pin : VSS;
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
      related_power_pin : VDD_RX;
      related_ground_pin : VSS;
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
      related_power_pin : VDD_RX;
      related_ground_pin : VSS;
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
      related_power_pin : VDD_RX;
      related_ground_pin : VSS;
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
      related_power_pin : VDD_RX;
      related_ground_pin : VSS;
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
      related_power_pin : VDD_RX;
      related_ground_pin : VSS;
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
      related_power_pin : VDD_RX;
      related_ground_pin : VSS;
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
      related_power_pin : VDD_RX;
      related_ground_pin : VSS;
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
    pin (rst) {
      related_power_pin : VDD_CLK;
      related_ground_pin : VSS;
      direction : input;
      capacitance : 6.3948;
      rise_capacitance : 6.3473;
      fall_capacitance : 6.4423;
    }
    pin (en_b) {
      related_power_pin : VDD_DQ;
      related_ground_pin : VSS;
      direction : input;
      capacitance : 44.0362;
      rise_capacitance : 45.4809;
      fall_capacitance : 42.5914;
    }
    pin (en_rx) {
      related_power_pin : VDD_STB;
      related_ground_pin : VSS;
      direction : input;
      capacitance : 8.4828;
      rise_capacitance : 8.6260;
      fall_capacitance : 8.3395;
    }
    pin (rst_rx) {
      related_power_pin : VDD_RX;
      related_ground_pin : VSS;
      direction : input;
      capacitance : 5.6102;
      rise_capacitance : 5.6532;
      fall_capacitance : 5.5673;
    }
    pin (dl0) {
      related_power_pin : VDD_STB;
      related_ground_pin : VSS;
      direction : input;
      capacitance : 16.7468;
      rise_capacitance : 16.6951;
      fall_capacitance : 16.7985;
    }
    pin (dl1) {
      related_power_pin : VDD_STB;
      related_ground_pin : VSS;
      direction : input;
      capacitance : 16.9085;
      rise_capacitance : 16.7635;
      fall_capacitance : 17.0535;
    }
    pin (dl2) {
      related_power_pin : VDD_STB;
      related_ground_pin : VSS;
      direction : input;
      capacitance : 16.9219;
      rise_capacitance : 16.7786;
      fall_capacitance : 17.0653;
    }
    pin (dl3) {
      related_power_pin : VDD_STB;
      related_ground_pin : VSS;
      direction : input;
      capacitance : 16.9302;
      rise_capacitance : 16.7794;
      fall_capacitance : 17.0811;
    }
    pin (dl4) {
      related_power_pin : VDD_STB;
      related_ground_pin : VSS;
      direction : input;
      capacitance : 16.9073;
      rise_capacitance : 16.7824;
      fall_capacitance : 17.0322;
    }
    pin (dl5) {
      related_power_pin : VDD_STB;
      related_ground_pin : VSS;
      direction : input;
      capacitance : 16.7521;
      rise_capacitance : 16.7884;
      fall_capacitance : 16.7158;
    }
    pin (dl6) {
      related_power_pin : VDD_STB;
      related_ground_pin : VSS;
      direction : input;
      capacitance : 16.7237;
      rise_capacitance : 16.8035;
      fall_capacitance : 16.6439;
    }
    pin (dl7) {
      related_power_pin : VDD_STB;
      related_ground_pin : VSS;
      direction : input;
      capacitance : 16.6647;
      rise_capacitance : 16.7865;
      fall_capacitance : 16.5428;
    }
    pin (s0c0) {
      related_power_pin : VDD_RX;
      related_ground_pin : VSS;
      direction : input;
      capacitance : 266.5437;
      rise_capacitance : 261.5764;
      fall_capacitance : 271.5111;
    }
    pin (s0c1) {
      related_power_pin : VDD_RX;
      related_ground_pin : VSS;
      direction : input;
      capacitance : 180.3519;
      rise_capacitance : 176.6752;
      fall_capacitance : 184.0286;
    }
    pin (s0c2) {
      related_power_pin : VDD_RX;
      related_ground_pin : VSS;
      direction : input;
      capacitance : 111.7302;
      rise_capacitance : 110.7490;
      fall_capacitance : 112.7115;
    }
    pin (s0c3) {
      related_power_pin : VDD_RX;
      related_ground_pin : VSS;
      direction : input;
      capacitance : 78.1937;
      rise_capacitance : 78.4976;
      fall_capacitance : 77.8898;
    }
    pin (s0c4) {
      related_power_pin : VDD_RX;
      related_ground_pin : VSS;
      direction : input;
      capacitance : 54.8023;
      rise_capacitance : 53.7257;
      fall_capacitance : 55.8788;
    }
    pin (s1c0) {
      related_power_pin : VDD_RX;
      related_ground_pin : VSS;
      direction : input;
      capacitance : 263.7298;
      rise_capacitance : 257.6562;
      fall_capacitance : 269.8034;
    }
    pin (s1c1) {
      related_power_pin : VDD_RX;
      related_ground_pin : VSS;
      direction : input;
      capacitance : 178.3343;
      rise_capacitance : 175.8230;
      fall_capacitance : 180.8456;
    }
    pin (s1c2) {
      related_power_pin : VDD_RX;
      related_ground_pin : VSS;
      direction : input;
      capacitance : 111.7484;
      rise_capacitance : 110.6910;
      fall_capacitance : 112.8059;
    }
    pin (s1c3) {
      related_power_pin : VDD_RX;
      related_ground_pin : VSS;
      direction : input;
      capacitance : 78.2900;
      rise_capacitance : 78.5773;
      fall_capacitance : 78.0028;
    }
    pin (s1c4) {
      related_power_pin : VDD_RX;
      related_ground_pin : VSS;
      direction : input;
      capacitance : 55.6502;
      rise_capacitance : 54.1694;
      fall_capacitance : 57.1310;
    }
    pin (dq_tx) {
      related_power_pin : VDD_DQ;
      related_ground_pin : VSS;
      direction : inout;
      is_analog : true;
    }
    pin (dqs_t_tx) {
      related_power_pin : VDD_DQS;
      related_ground_pin : VSS;
      direction : inout;
      is_analog : true;
    }
    pin (dqs_c_tx) {
      related_power_pin : VDD_DQS;
      related_ground_pin : VSS;
      direction : inout;
      is_analog : true;
    }
    pin (dq_rx) {
      related_power_pin : VDD_RX;
      related_ground_pin : VSS;
      direction : inout;
      is_analog : true;
    }
    pin (dqs_t_rx) {
      related_power_pin : VDD_STB;
      related_ground_pin : VSS;
      direction : inout;
      is_analog : true;
    }
    pin (dqs_c_rx) {
      related_power_pin : VDD_STB;
      related_ground_pin : VSS;
      direction : inout;
      is_analog : true;
    }
  }
}
