/* the hand-made library with an unbalanced brace */
library (compare_small) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03");
    index_2 ("0.001, 0.005");
  }
  lu_table_template (delay_load_first) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.001, 0.009");
    index_2 ("0.02, 0.04");
  }
  cell (case_and2) {
    area : 4.5;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.003;
    }
    pin (X) {{
      direction : output;
      function : "(A*B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_2x2) {
          values ("0.1, 0.2", \
                  "0.3, 0.5");
        }
        cell_fall (delay_2x2) {
          values ("0.05, 0.06", "0.07, 0.08");
        }
        rise_transition (delay_2x2) {
          values ("0.02, 0.04", "0.03, 0.05");
        }
        fall_transition (delay_2x2) {
          values ("0.02, 0.04", "0.03, 0.05");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (delay_2x2) {
          values ("0.01, 0.02", "0.03, 0.04");
        }
        cell_fall (delay_2x2) {
          values ("0.1, 0.2", "0.3, 0.7");
        }
        rise_transition (delay_2x2) {
          values ("0.02, 0.04", "0.03, 0.05");
        }
        fall_transition (delay_2x2) {
          values ("0.02, 0.02", "0.02, 0.02");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.01, 0.02", "0.03, 0.04");
        }
        cell_fall (delay_2x2) {
          values ("0.01, 0.02", "0.03, 0.04");
        }
        rise_transition (delay_2x2) {
          values ("0.02, 0.04", "0.03, 0.05");
        }
        fall_transition (delay_2x2) {
          values ("0.02, 0.04", "0.03, 0.05");
        }
      }
    }
  }
  cell (case_latch) {
    area : 10.25;
    pin (D) {
      direction : input;
      capacitance : 0.002;
    }
    pin (GATE) {
      direction : input;
      capacitance : 0.001;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_load_first) {
          values ("0.2, 0.4", "0.6, 1.0");
        }
        cell_fall (delay_load_first) {
          values ("0.1, 0.3", "0.5, 0.9");
        }
        rise_transition (delay_load_first) {
          values ("0.02, 0.04", "0.03, 0.05");
        }
        fall_transition (delay_load_first) {
          values ("0.02, 0.04", "0.03, 0.05");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          values ("9, 9", "9, 9");
        }
      }
    }
    latch (IQ, IQN) {
      enable : "GATE";
      data_in : "D";
    }
  }
}
