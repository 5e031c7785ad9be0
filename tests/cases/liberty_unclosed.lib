library (wendqs_tt) {
  time_unit : "1ns";
  cell (wendqs_lane) {
    pin (d0) {
      direction : input;
      capacitance : 2.5;
  }
