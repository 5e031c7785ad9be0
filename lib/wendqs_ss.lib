/* wendqs_ss.lib, written by wendqs/liberty.py: .venv/bin/python -m wendqs.liberty --out build/liberty */
/* Corner ss: 1.71 V, 125 C, transistor netlists in ngspice: tx_clkgen and tx_ser for the d and clock arcs, two samplers and deser for q, the whole macro for the settings. */
library (wendqs_ss) {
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
  nom_voltage : 1.71;
  nom_temperature : 125;
  operating_conditions (ss_1p71v_125c) {
    process : 1;
    voltage : 1.71;
    temperature : 125;
    tree_type : balanced_tree;
  }
  default_operating_conditions : ss_1p71v_125c;
  lu_table_template (wendqs_load) {
    variable_1 : total_output_net_capacitance;
    index_1 ("2.0000, 5.0000, 15.0000, 40.0000");
  }
  voltage_map (VDD_CLK, 1.71);
  voltage_map (VDD_SER, 1.71);
  voltage_map (VDD_DQ, 1.71);
  voltage_map (VDD_DQS, 1.71);
  voltage_map (VDD_STB, 1.71);
  voltage_map (VDD_RX, 1.71);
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
    q_earliest_delay : -0.0694;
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
      capacitance : 7.5981;
      rise_capacitance : 7.5934;
      fall_capacitance : 7.6027;
    }
    pin (ck_n) {
      related_power_pin : VDD_CLK;
      related_ground_pin : VSS;
      direction : input;
      clock : true;
      capacitance : 6.2736;
      rise_capacitance : 6.2692;
      fall_capacitance : 6.2780;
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
          values ("0.4798, 0.4850, 0.5019, 0.5433");
        }
        cell_fall (wendqs_load) {
          values ("0.5356, 0.5401, 0.5546, 0.5899");
        }
        rise_transition (wendqs_load) {
          values ("0.0801, 0.0844, 0.0990, 0.1359");
        }
        fall_transition (wendqs_load) {
          values ("0.0625, 0.0658, 0.0770, 0.1055");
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
          values ("0.6884, 0.6955, 0.7185, 0.7743");
        }
        cell_fall (wendqs_load) {
          values ("0.7459, 0.7521, 0.7720, 0.8198");
        }
        rise_transition (wendqs_load) {
          values ("0.0568, 0.0625, 0.0816, 0.1313");
        }
        fall_transition (wendqs_load) {
          values ("0.0452, 0.0496, 0.0646, 0.1034");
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
      capacitance : 4.0703;
      rise_capacitance : 3.9395;
      fall_capacitance : 4.2011;
      timing () {
        related_pin : "c4";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.0651");
        }
        fall_constraint (scalar) {
          values ("-0.0345");
        }
      }
      timing () {
        related_pin : "c4";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("-0.0487");
        }
        fall_constraint (scalar) {
          values ("0.0422");
        }
      }
    }
    pin (d1) {
      related_power_pin : VDD_SER;
      related_ground_pin : VSS;
      direction : input;
      capacitance : 4.0858;
      rise_capacitance : 3.9695;
      fall_capacitance : 4.2022;
      timing () {
        related_pin : "c4";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.0631");
        }
        fall_constraint (scalar) {
          values ("-0.0345");
        }
      }
      timing () {
        related_pin : "c4";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("-0.0487");
        }
        fall_constraint (scalar) {
          values ("0.0422");
        }
      }
    }
    pin (d2) {
      related_power_pin : VDD_SER;
      related_ground_pin : VSS;
      direction : input;
      capacitance : 4.0725;
      rise_capacitance : 3.9361;
      fall_capacitance : 4.2089;
      timing () {
        related_pin : "c4";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.0631");
        }
        fall_constraint (scalar) {
          values ("-0.0345");
        }
      }
      timing () {
        related_pin : "c4";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("-0.0487");
        }
        fall_constraint (scalar) {
          values ("0.0422");
        }
      }
    }
    pin (d3) {
      related_power_pin : VDD_SER;
      related_ground_pin : VSS;
      direction : input;
      capacitance : 4.0703;
      rise_capacitance : 3.9389;
      fall_capacitance : 4.2017;
      timing () {
        related_pin : "c4";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.0651");
        }
        fall_constraint (scalar) {
          values ("-0.0345");
        }
      }
      timing () {
        related_pin : "c4";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("-0.0487");
        }
        fall_constraint (scalar) {
          values ("0.0422");
        }
      }
    }
    pin (d4) {
      related_power_pin : VDD_SER;
      related_ground_pin : VSS;
      direction : input;
      capacitance : 1.5593;
      rise_capacitance : 1.5631;
      fall_capacitance : 1.5554;
      timing () {
        related_pin : "c4";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.0083");
        }
        fall_constraint (scalar) {
          values ("0.1526");
        }
      }
      timing () {
        related_pin : "c4";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.0169");
        }
        fall_constraint (scalar) {
          values ("-0.1489");
        }
      }
    }
    pin (d5) {
      related_power_pin : VDD_SER;
      related_ground_pin : VSS;
      direction : input;
      capacitance : 1.5586;
      rise_capacitance : 1.5621;
      fall_capacitance : 1.5552;
      timing () {
        related_pin : "c4";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.0083");
        }
        fall_constraint (scalar) {
          values ("0.1526");
        }
      }
      timing () {
        related_pin : "c4";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.0169");
        }
        fall_constraint (scalar) {
          values ("-0.1508");
        }
      }
    }
    pin (d6) {
      related_power_pin : VDD_SER;
      related_ground_pin : VSS;
      direction : input;
      capacitance : 1.5602;
      rise_capacitance : 1.5631;
      fall_capacitance : 1.5573;
      timing () {
        related_pin : "c4";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.0083");
        }
        fall_constraint (scalar) {
          values ("0.1526");
        }
      }
      timing () {
        related_pin : "c4";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.0169");
        }
        fall_constraint (scalar) {
          values ("-0.1508");
        }
      }
    }
    pin (d7) {
      related_power_pin : VDD_SER;
      related_ground_pin : VSS;
      direction : input;
      capacitance : 1.5593;
      rise_capacitance : 1.5631;
      fall_capacitance : 1.5554;
      timing () {
        related_pin : "c4";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.0083");
        }
        fall_constraint (scalar) {
          values ("0.1526");
        }
      }
      timing () {
        related_pin : "c4";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.0169");
        }
        fall_constraint (scalar) {
          values ("-0.1508");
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
          values ("-0.0478, -0.0299, 0.0187, 0.1298");
        }
        cell_fall (wendqs_load) {
          values ("-0.0048, 0.0206, 0.0862, 0.2257");
        }
        rise_transition (wendqs_load) {
          values ("0.0220, 0.0332, 0.0715, 0.1730");
        }
        fall_transition (wendqs_load) {
          values ("0.0295, 0.0433, 0.0859, 0.1968");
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
          values ("-0.0483, -0.0306, 0.0178, 0.1277");
        }
        cell_fall (wendqs_load) {
          values ("-0.0049, 0.0207, 0.0864, 0.2254");
        }
        rise_transition (wendqs_load) {
          values ("0.0218, 0.0330, 0.0713, 0.1730");
        }
        fall_transition (wendqs_load) {
          values ("0.0297, 0.0434, 0.0860, 0.1969");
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
          values ("-0.0497, -0.0318, 0.0168, 0.1279");
        }
        cell_fall (wendqs_load) {
          values ("-0.0049, 0.0206, 0.0863, 0.2260");
        }
        rise_transition (wendqs_load) {
          values ("0.0219, 0.0331, 0.0714, 0.1730");
        }
        fall_transition (wendqs_load) {
          values ("0.0296, 0.0433, 0.0859, 0.1969");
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
          values ("-0.0485, -0.0307, 0.0177, 0.1275");
        }
        cell_fall (wendqs_load) {
          values ("-0.0047, 0.0208, 0.0866, 0.2259");
        }
        rise_transition (wendqs_load) {
          values ("0.0219, 0.0330, 0.0713, 0.1729");
        }
        fall_transition (wendqs_load) {
          values ("0.0297, 0.0434, 0.0860, 0.1969");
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
          values ("-0.0491, -0.0312, 0.0173, 0.1271");
        }
        cell_fall (wendqs_load) {
          values ("-0.0050, 0.0205, 0.0862, 0.2259");
        }
        rise_transition (wendqs_load) {
          values ("0.0219, 0.0331, 0.0714, 0.1730");
        }
        fall_transition (wendqs_load) {
          values ("0.0296, 0.0433, 0.0859, 0.1969");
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
          values ("-0.0485, -0.0307, 0.0177, 0.1287");
        }
        cell_fall (wendqs_load) {
          values ("-0.0051, 0.0205, 0.0862, 0.2254");
        }
        rise_transition (wendqs_load) {
          values ("0.0218, 0.0329, 0.0713, 0.1729");
        }
        fall_transition (wendqs_load) {
          values ("0.0296, 0.0434, 0.0859, 0.1969");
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
          values ("-0.0465, -0.0282, 0.0207, 0.1321");
        }
        cell_fall (wendqs_load) {
          values ("-0.0001, 0.0257, 0.0921, 0.2323");
        }
        rise_transition (wendqs_load) {
          values ("0.0224, 0.0335, 0.0717, 0.1732");
        }
        fall_transition (wendqs_load) {
          values ("0.0302, 0.0441, 0.0867, 0.1974");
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
          values ("0.0872, 0.1068, 0.1577, 0.2704");
        }
        cell_fall (wendqs_load) {
          values ("0.0057, 0.0286, 0.0902, 0.2257");
        }
        rise_transition (wendqs_load) {
          values ("4.0773, 0.0358, 0.0733, 0.1743");
        }
        fall_transition (wendqs_load) {
          values ("0.0250, 0.0386, 0.0817, 0.1944");
        }
      }
    }
    pin (rst) {
      related_power_pin : VDD_CLK;
      related_ground_pin : VSS;
      direction : input;
      capacitance : 6.4713;
      rise_capacitance : 6.4241;
      fall_capacitance : 6.5185;
    }
    pin (en_b) {
      related_power_pin : VDD_DQ;
      related_ground_pin : VSS;
      direction : input;
      capacitance : 43.4482;
      rise_capacitance : 44.9420;
      fall_capacitance : 41.9544;
    }
    pin (en_rx) {
      related_power_pin : VDD_STB;
      related_ground_pin : VSS;
      direction : input;
      capacitance : 8.4108;
      rise_capacitance : 8.5190;
      fall_capacitance : 8.3026;
    }
    pin (rst_rx) {
      related_power_pin : VDD_RX;
      related_ground_pin : VSS;
      direction : input;
      capacitance : 5.3692;
      rise_capacitance : 5.4313;
      fall_capacitance : 5.3070;
    }
    pin (dl0) {
      related_power_pin : VDD_STB;
      related_ground_pin : VSS;
      direction : input;
      capacitance : 16.7637;
      rise_capacitance : 16.6760;
      fall_capacitance : 16.8514;
    }
    pin (dl1) {
      related_power_pin : VDD_STB;
      related_ground_pin : VSS;
      direction : input;
      capacitance : 16.7931;
      rise_capacitance : 16.8127;
      fall_capacitance : 16.7735;
    }
    pin (dl2) {
      related_power_pin : VDD_STB;
      related_ground_pin : VSS;
      direction : input;
      capacitance : 16.8006;
      rise_capacitance : 16.8300;
      fall_capacitance : 16.7712;
    }
    pin (dl3) {
      related_power_pin : VDD_STB;
      related_ground_pin : VSS;
      direction : input;
      capacitance : 16.7941;
      rise_capacitance : 16.8286;
      fall_capacitance : 16.7596;
    }
    pin (dl4) {
      related_power_pin : VDD_STB;
      related_ground_pin : VSS;
      direction : input;
      capacitance : 16.7808;
      rise_capacitance : 16.8287;
      fall_capacitance : 16.7330;
    }
    pin (dl5) {
      related_power_pin : VDD_STB;
      related_ground_pin : VSS;
      direction : input;
      capacitance : 16.7546;
      rise_capacitance : 16.8287;
      fall_capacitance : 16.6805;
    }
    pin (dl6) {
      related_power_pin : VDD_STB;
      related_ground_pin : VSS;
      direction : input;
      capacitance : 16.7018;
      rise_capacitance : 16.8311;
      fall_capacitance : 16.5725;
    }
    pin (dl7) {
      related_power_pin : VDD_STB;
      related_ground_pin : VSS;
      direction : input;
      capacitance : 16.6160;
      rise_capacitance : 16.8377;
      fall_capacitance : 16.3943;
    }
    pin (s0c0) {
      related_power_pin : VDD_RX;
      related_ground_pin : VSS;
      direction : input;
      capacitance : 274.9984;
      rise_capacitance : 269.8922;
      fall_capacitance : 280.1046;
    }
    pin (s0c1) {
      related_power_pin : VDD_RX;
      related_ground_pin : VSS;
      direction : input;
      capacitance : 188.6507;
      rise_capacitance : 183.4615;
      fall_capacitance : 193.8398;
    }
    pin (s0c2) {
      related_power_pin : VDD_RX;
      related_ground_pin : VSS;
      direction : input;
      capacitance : 116.3161;
      rise_capacitance : 113.9332;
      fall_capacitance : 118.6990;
    }
    pin (s0c3) {
      related_power_pin : VDD_RX;
      related_ground_pin : VSS;
      direction : input;
      capacitance : 81.7579;
      rise_capacitance : 80.3001;
      fall_capacitance : 83.2158;
    }
    pin (s0c4) {
      related_power_pin : VDD_RX;
      related_ground_pin : VSS;
      direction : input;
      capacitance : 57.8017;
      rise_capacitance : 57.2203;
      fall_capacitance : 58.3832;
    }
    pin (s1c0) {
      related_power_pin : VDD_RX;
      related_ground_pin : VSS;
      direction : input;
      capacitance : 278.0866;
      rise_capacitance : 274.9552;
      fall_capacitance : 281.2179;
    }
    pin (s1c1) {
      related_power_pin : VDD_RX;
      related_ground_pin : VSS;
      direction : input;
      capacitance : 187.8978;
      rise_capacitance : 182.3462;
      fall_capacitance : 193.4494;
    }
    pin (s1c2) {
      related_power_pin : VDD_RX;
      related_ground_pin : VSS;
      direction : input;
      capacitance : 116.1581;
      rise_capacitance : 113.6585;
      fall_capacitance : 118.6578;
    }
    pin (s1c3) {
      related_power_pin : VDD_RX;
      related_ground_pin : VSS;
      direction : input;
      capacitance : 81.7804;
      rise_capacitance : 80.3114;
      fall_capacitance : 83.2493;
    }
    pin (s1c4) {
      related_power_pin : VDD_RX;
      related_ground_pin : VSS;
      direction : input;
      capacitance : 58.0033;
      rise_capacitance : 57.7820;
      fall_capacitance : 58.2245;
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
