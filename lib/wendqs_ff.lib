/* wendqs_ff.lib, written by wendqs/liberty.py: .venv/bin/python -m wendqs.liberty --out build/liberty */
/* Corner ff: 1.89 V, -40 C, transistor netlists in ngspice: tx_clkgen and tx_ser for the d and clock arcs, two samplers and deser for q, the whole macro for the settings. */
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
  voltage_map (VDD_CLK, 1.89);
  voltage_map (VDD_SER, 1.89);
  voltage_map (VDD_DQ, 1.89);
  voltage_map (VDD_DQS, 1.89);
  voltage_map (VDD_STB, 1.89);
  voltage_map (VDD_RX, 1.89);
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
    q_earliest_delay : -0.0490;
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
      capacitance : 7.5858;
      rise_capacitance : 7.5813;
      fall_capacitance : 7.5902;
    }
    pin (ck_n) {
      related_power_pin : VDD_CLK;
      related_ground_pin : VSS;
      direction : input;
      clock : true;
      capacitance : 6.2608;
      rise_capacitance : 6.2569;
      fall_capacitance : 6.2648;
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
      related_power_pin : VDD_CLK;
      related_ground_pin : VSS;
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
      related_power_pin : VDD_SER;
      related_ground_pin : VSS;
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
      related_power_pin : VDD_SER;
      related_ground_pin : VSS;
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
      related_power_pin : VDD_SER;
      related_ground_pin : VSS;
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
      related_power_pin : VDD_SER;
      related_ground_pin : VSS;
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
      related_power_pin : VDD_SER;
      related_ground_pin : VSS;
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
      related_power_pin : VDD_SER;
      related_ground_pin : VSS;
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
      related_power_pin : VDD_SER;
      related_ground_pin : VSS;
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
          values ("-0.0327, -0.0198, 0.0180, 0.1097");
        }
        cell_fall (wendqs_load) {
          values ("-0.0174, -0.0026, 0.0337, 0.1069");
        }
        rise_transition (wendqs_load) {
          values ("0.0147, 0.0235, 0.0563, 0.1419");
        }
        fall_transition (wendqs_load) {
          values ("0.0178, 0.0251, 0.0470, 0.1026");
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
          values ("-0.0328, -0.0200, 0.0177, 0.1094");
        }
        cell_fall (wendqs_load) {
          values ("-0.0172, -0.0024, 0.0337, 0.1069");
        }
        rise_transition (wendqs_load) {
          values ("0.0146, 0.0234, 0.0563, 0.1419");
        }
        fall_transition (wendqs_load) {
          values ("0.0179, 0.0251, 0.0471, 0.1026");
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
          values ("-0.0339, -0.0211, 0.0167, 0.1084");
        }
        cell_fall (wendqs_load) {
          values ("-0.0183, -0.0034, 0.0330, 0.1065");
        }
        rise_transition (wendqs_load) {
          values ("0.0146, 0.0235, 0.0563, 0.1419");
        }
        fall_transition (wendqs_load) {
          values ("0.0179, 0.0251, 0.0470, 0.1026");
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
          values ("-0.0328, -0.0200, 0.0178, 0.1094");
        }
        cell_fall (wendqs_load) {
          values ("-0.0183, -0.0035, 0.0328, 0.1062");
        }
        rise_transition (wendqs_load) {
          values ("0.0146, 0.0235, 0.0563, 0.1419");
        }
        fall_transition (wendqs_load) {
          values ("0.0179, 0.0251, 0.0472, 0.1026");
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
          values ("-0.0336, -0.0208, 0.0170, 0.1086");
        }
        cell_fall (wendqs_load) {
          values ("-0.0185, -0.0036, 0.0327, 0.1062");
        }
        rise_transition (wendqs_load) {
          values ("0.0146, 0.0235, 0.0563, 0.1419");
        }
        fall_transition (wendqs_load) {
          values ("0.0178, 0.0250, 0.0471, 0.1026");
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
          values ("-0.0328, -0.0200, 0.0177, 0.1094");
        }
        cell_fall (wendqs_load) {
          values ("-0.0186, -0.0038, 0.0325, 0.1060");
        }
        rise_transition (wendqs_load) {
          values ("0.0146, 0.0234, 0.0563, 0.1419");
        }
        fall_transition (wendqs_load) {
          values ("0.0176, 0.0250, 0.0471, 0.1026");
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
          values ("-0.0329, -0.0199, 0.0179, 0.1096");
        }
        cell_fall (wendqs_load) {
          values ("-0.0166, -0.0016, 0.0351, 0.1089");
        }
        rise_transition (wendqs_load) {
          values ("0.0148, 0.0237, 0.0563, 0.1419");
        }
        fall_transition (wendqs_load) {
          values ("0.0181, 0.0254, 0.0475, 0.1029");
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
          values ("0.0346, 0.0482, 0.0866, 0.1785");
        }
        cell_fall (wendqs_load) {
          values ("-0.0264, -0.0135, 0.0201, 0.0911");
        }
        rise_transition (wendqs_load) {
          values ("0.0159, 0.0247, 0.0567, 0.1422");
        }
        fall_transition (wendqs_load) {
          values ("0.0143, 0.0217, 0.0439, 0.1004");
        }
      }
    }
    pin (rst) {
      related_power_pin : VDD_CLK;
      related_ground_pin : VSS;
      direction : input;
      capacitance : 6.3787;
      rise_capacitance : 6.3290;
      fall_capacitance : 6.4284;
    }
    pin (en_b) {
      related_power_pin : VDD_DQ;
      related_ground_pin : VSS;
      direction : input;
      capacitance : 44.7725;
      rise_capacitance : 45.8614;
      fall_capacitance : 43.6836;
    }
    pin (en_rx) {
      related_power_pin : VDD_STB;
      related_ground_pin : VSS;
      direction : input;
      capacitance : 8.6692;
      rise_capacitance : 8.7495;
      fall_capacitance : 8.5889;
    }
    pin (rst_rx) {
      related_power_pin : VDD_RX;
      related_ground_pin : VSS;
      direction : input;
      capacitance : 5.5803;
      rise_capacitance : 5.8148;
      fall_capacitance : 5.3457;
    }
    pin (dl0) {
      related_power_pin : VDD_STB;
      related_ground_pin : VSS;
      direction : input;
      capacitance : 16.8515;
      rise_capacitance : 16.8651;
      fall_capacitance : 16.8379;
    }
    pin (dl1) {
      related_power_pin : VDD_STB;
      related_ground_pin : VSS;
      direction : input;
      capacitance : 16.8411;
      rise_capacitance : 16.8144;
      fall_capacitance : 16.8677;
    }
    pin (dl2) {
      related_power_pin : VDD_STB;
      related_ground_pin : VSS;
      direction : input;
      capacitance : 16.8557;
      rise_capacitance : 16.8389;
      fall_capacitance : 16.8725;
    }
    pin (dl3) {
      related_power_pin : VDD_STB;
      related_ground_pin : VSS;
      direction : input;
      capacitance : 16.8586;
      rise_capacitance : 16.8417;
      fall_capacitance : 16.8756;
    }
    pin (dl4) {
      related_power_pin : VDD_STB;
      related_ground_pin : VSS;
      direction : input;
      capacitance : 16.8716;
      rise_capacitance : 16.8530;
      fall_capacitance : 16.8901;
    }
    pin (dl5) {
      related_power_pin : VDD_STB;
      related_ground_pin : VSS;
      direction : input;
      capacitance : 16.9451;
      rise_capacitance : 16.8646;
      fall_capacitance : 17.0256;
    }
    pin (dl6) {
      related_power_pin : VDD_STB;
      related_ground_pin : VSS;
      direction : input;
      capacitance : 16.9637;
      rise_capacitance : 16.8791;
      fall_capacitance : 17.0483;
    }
    pin (dl7) {
      related_power_pin : VDD_STB;
      related_ground_pin : VSS;
      direction : input;
      capacitance : 16.8795;
      rise_capacitance : 16.9387;
      fall_capacitance : 16.8203;
    }
    pin (s0c0) {
      related_power_pin : VDD_RX;
      related_ground_pin : VSS;
      direction : input;
      capacitance : 274.7148;
      rise_capacitance : 269.3530;
      fall_capacitance : 280.0766;
    }
    pin (s0c1) {
      related_power_pin : VDD_RX;
      related_ground_pin : VSS;
      direction : input;
      capacitance : 186.1865;
      rise_capacitance : 185.2846;
      fall_capacitance : 187.0883;
    }
    pin (s0c2) {
      related_power_pin : VDD_RX;
      related_ground_pin : VSS;
      direction : input;
      capacitance : 115.3067;
      rise_capacitance : 113.9423;
      fall_capacitance : 116.6711;
    }
    pin (s0c3) {
      related_power_pin : VDD_RX;
      related_ground_pin : VSS;
      direction : input;
      capacitance : 79.1242;
      rise_capacitance : 80.4416;
      fall_capacitance : 77.8067;
    }
    pin (s0c4) {
      related_power_pin : VDD_RX;
      related_ground_pin : VSS;
      direction : input;
      capacitance : 55.0800;
      rise_capacitance : 54.1803;
      fall_capacitance : 55.9798;
    }
    pin (s1c0) {
      related_power_pin : VDD_RX;
      related_ground_pin : VSS;
      direction : input;
      capacitance : 272.4025;
      rise_capacitance : 271.2237;
      fall_capacitance : 273.5813;
    }
    pin (s1c1) {
      related_power_pin : VDD_RX;
      related_ground_pin : VSS;
      direction : input;
      capacitance : 183.1695;
      rise_capacitance : 183.1095;
      fall_capacitance : 183.2294;
    }
    pin (s1c2) {
      related_power_pin : VDD_RX;
      related_ground_pin : VSS;
      direction : input;
      capacitance : 113.4414;
      rise_capacitance : 111.7452;
      fall_capacitance : 115.1375;
    }
    pin (s1c3) {
      related_power_pin : VDD_RX;
      related_ground_pin : VSS;
      direction : input;
      capacitance : 78.7566;
      rise_capacitance : 79.6899;
      fall_capacitance : 77.8233;
    }
    pin (s1c4) {
      related_power_pin : VDD_RX;
      related_ground_pin : VSS;
      direction : input;
      capacitance : 55.4678;
      rise_capacitance : 55.0178;
      fall_capacitance : 55.9178;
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
