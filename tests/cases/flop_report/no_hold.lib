/* fd_dfftgk_1 with setup and clock-to-Q but no hold arc */
library (finedelay_typ_1p20V_25C) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (constraint_1x1) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0966");
    index_2 ("0.0966");
  }
  lu_table_template (delay_1x1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0966");
    index_2 ("0.005");
  }
  cell (fd_dfftgk_1) {
    area : 50.8032;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_1x1) {
          index_1 ("0.0966");
          index_2 ("0.0966");
          values ("0.14215");
        }
        fall_constraint (constraint_1x1) {
          index_1 ("0.0966");
          index_2 ("0.0966");
          values ("0.10421");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_1x1) {
          index_1 ("0.0966");
          index_2 ("0.005");
          values ("0.273433");
        }
        cell_fall (delay_1x1) {
          index_1 ("0.0966");
          index_2 ("0.005");
          values ("0.296635");
        }
      }
    }
  }
}
