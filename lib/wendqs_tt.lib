/* wendqs_tt.lib, written by wendqs/liberty.py: .venv/bin/python -m wendqs.liberty --out build/liberty */
/* Corner tt: 1.80 V, 27 C, transistor netlists in ngspice: tx_clkgen and tx_ser for the d and clock arcs, two samplers and deser for q, the whole macro for the settings. */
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
  /* the earliest crossing of any q after ck250's fall, for a hold check */
  define (q_earliest_delay, cell, float);
  cell (wendqs_lane) {
    /* Area estimate while only the delay line is drawn (um2): the drawn line's outline,
       287.2 x 93.1 um (26738), plus the other leaves' MOS and MIM area (5719)
       over the fill that the drawn line reaches (0.186), plus their poly resistors (15012)
       at a fill of 0.5. The pads' bump landings sit over the circuits on their own shield. */
    area : 87484.9;
    dont_touch : true;
    dont_use : true;
    /* q7 can cross twice in a word: deser's word latch passes S1's earlier bit as it
       opens and the word's last bit when S1 decides it.  Any q first crosses this long
       after ck250's fall (ns, negative: before it), at any load; the q tables give the
       settled edges. */
    q_earliest_delay : -0.0567;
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
    /* q: the latest edge of each pin over about 30 words of PRBS7 through rx's two
       samplers and deser, dq_in 250 mV either side of the taps, cksb rising through a
       150 ps ramp and cks through 40 ps: q7, which S1's last bit sets, comes latest. */
    pin (q0) {
      related_power_pin : VDD_RX;
      related_ground_pin : VSS;
      direction : output;
      timing () {
        related_pin : "ck250";
        timing_type : falling_edge;
        cell_rise (wendqs_load) {
          values ("-0.0368, -0.0222, 0.0195, 0.1188");
        }
        cell_fall (wendqs_load) {
          values ("-0.0100, 0.0091, 0.0572, 0.1560");
        }
        rise_transition (wendqs_load) {
          values ("0.0174, 0.0269, 0.0621, 0.1541");
        }
        fall_transition (wendqs_load) {
          values ("0.0221, 0.0321, 0.0619, 0.1383");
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
          values ("-0.0372, -0.0226, 0.0190, 0.1181");
        }
        cell_fall (wendqs_load) {
          values ("-0.0099, 0.0093, 0.0575, 0.1564");
        }
        rise_transition (wendqs_load) {
          values ("0.0173, 0.0268, 0.0620, 0.1541");
        }
        fall_transition (wendqs_load) {
          values ("0.0222, 0.0321, 0.0620, 0.1384");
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
          values ("-0.0383, -0.0237, 0.0180, 0.1173");
        }
        cell_fall (wendqs_load) {
          values ("-0.0098, 0.0093, 0.0574, 0.1568");
        }
        rise_transition (wendqs_load) {
          values ("0.0173, 0.0269, 0.0620, 0.1541");
        }
        fall_transition (wendqs_load) {
          values ("0.0221, 0.0321, 0.0620, 0.1383");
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
          values ("-0.0372, -0.0226, 0.0190, 0.1181");
        }
        cell_fall (wendqs_load) {
          values ("-0.0097, 0.0095, 0.0576, 0.1567");
        }
        rise_transition (wendqs_load) {
          values ("0.0174, 0.0268, 0.0620, 0.1541");
        }
        fall_transition (wendqs_load) {
          values ("0.0222, 0.0322, 0.0620, 0.1384");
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
          values ("-0.0380, -0.0233, 0.0184, 0.1174");
        }
        cell_fall (wendqs_load) {
          values ("-0.0101, 0.0091, 0.0571, 0.1565");
        }
        rise_transition (wendqs_load) {
          values ("0.0174, 0.0269, 0.0621, 0.1541");
        }
        fall_transition (wendqs_load) {
          values ("0.0221, 0.0321, 0.0619, 0.1383");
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
          values ("-0.0372, -0.0227, 0.0190, 0.1182");
        }
        cell_fall (wendqs_load) {
          values ("-0.0102, 0.0089, 0.0570, 0.1561");
        }
        rise_transition (wendqs_load) {
          values ("0.0174, 0.0269, 0.0620, 0.1541");
        }
        fall_transition (wendqs_load) {
          values ("0.0220, 0.0320, 0.0619, 0.1383");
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
          values ("-0.0368, -0.0220, 0.0200, 0.1193");
        }
        cell_fall (wendqs_load) {
          values ("-0.0067, 0.0127, 0.0613, 0.1611");
        }
        rise_transition (wendqs_load) {
          values ("0.0177, 0.0274, 0.0622, 0.1542");
        }
        fall_transition (wendqs_load) {
          values ("0.0226, 0.0325, 0.0625, 0.1388");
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
          values ("0.0597, 0.0755, 0.1185, 0.2183");
        }
        cell_fall (wendqs_load) {
          values ("-0.0142, 0.0028, 0.0476, 0.1438");
        }
        rise_transition (wendqs_load) {
          values ("4.0447, 0.0287, 0.0631, 0.1546");
        }
        fall_transition (wendqs_load) {
          values ("0.0183, 0.0280, 0.0583, 0.1360");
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
