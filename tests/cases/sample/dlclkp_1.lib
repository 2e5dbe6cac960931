/* dlclkp_1.lib: hand library of the sample planner tests, written for tests/test_sample.py */
library (sample_case) {
  cell ("sky130_fd_sc_hd__dlclkp_1") {
    pin ("GATE") {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : "setup_rising";
        rise_constraint ("constraint_template") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.25, 1.5");
          values ("0.1, 0.2, 0.3", "0.4, 0.5, 0.6", "0.7, 0.8, 0.9");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        rise_constraint ("constraint_template") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.1, 0.2, 0.3", "0.4, 0.5, 0.6", "0.7, 0.8, 0.9");
        }
        fall_constraint ("constraint_template") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.1, 0.2, 0.3", "0.4, 0.5, 0.6", "0.7, 0.8, 0.9");
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : "min_pulse_width";
        fall_constraint ("pulse_template") {
          index_1 ("0.01, 0.0531, 1.5");
          values ("0.1, 0.09, 2.5");
        }
      }
    }
    pin ("GCLK") {
      direction : "output";
      timing () {
        related_pin : "CLK";
        timing_type : "combinational";
        cell_rise ("delay_template") {
          index_1 ("0.01, 0.1, 1.5");
          index_2 ("0.0005, 0.01, 0.15");
          values ("0.1, 0.2, 0.3", "0.4, 0.5, 0.6", "0.7, 0.8, 0.9");
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.1, 1.5");
          index_2 ("0.0005, 0.01, 0.15");
          values ("0.1, 0.2, 0.3", "0.4, 0.5, 0.6", "0.7, 0.8, 0.9");
        }
      }
    }
  }
}
