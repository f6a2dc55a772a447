/* fd_dfftgk_1 stand-in at the slow corner: into a 1.2 fF D pin, D rising sums 437.1 ps, D falling 419.1 ps */
library (chain_case) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294");
    index_2 ("0.001, 0.005, 0.02");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.0966, 0.3294");
    index_2 ("0.0186, 0.0966, 0.3294");
  }
  cell (fd_dfftgk_1) {
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0018;
    }
    pin (D) {
      direction : input;
      capacitance : 0.0012;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.0186, 0.0966, 0.3294");
          values ("0.11, 0.1, 0.08", "0.15, 0.14, 0.12", "0.22, 0.21, 0.19");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.0186, 0.0966, 0.3294");
          values ("0.03, 0.02, 0.01", "0.06, 0.05, 0.04", "0.12, 0.11, 0.1");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.0186, 0.0966, 0.3294");
          values ("0.5, 0.5, 0.5", "0.5, 0.5, 0.5", "0.5, 0.5, 0.5");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.0186, 0.0966, 0.3294");
          values ("0.5, 0.5, 0.5", "0.5, 0.5, 0.5", "0.5, 0.5, 0.5");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.02;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.005, 0.02");
          values ("0.3, 0.31, 0.38", "0.32, 0.33, 0.41", "0.39, 0.4, 0.48");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.005, 0.02");
          values ("0.37, 0.38, 0.45", "0.39, 0.4, 0.47", "0.46, 0.47, 0.55");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.005, 0.02");
          values ("0.05, 0.07, 0.15", "0.05, 0.07, 0.15", "0.06, 0.08, 0.16");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.005, 0.02");
          values ("0.04, 0.06, 0.13", "0.04, 0.06, 0.13", "0.05, 0.07, 0.14");
        }
      }
    }
  }
}
