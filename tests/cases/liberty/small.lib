/* A two-by-two library for the reader's tests; its numbers are chosen, not simulated. */
library (small_typ) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2;
  operating_conditions (typ) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0966, 0.174");
    index_2 ("0.005, 0.024");
  }
  cell (fd_rc_t) {
    area : 7.2576;
    cell_footprint : "DLY";
    cell_leakage_power : 15;
    leakage_power () {
      value : 10;
      when : "!A";
    }
    leakage_power () {
      value : 20;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.002;
      rise_capacitance : 0.0021;
      fall_capacitance : 0.0019;
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 0.024;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.0966, 0.174");
          index_2 ("0.005, 0.024");
          values ( \
            "0.1, 0.3", \
            "0.2, 0.5" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.0966, 0.174");
          index_2 ("0.005, 0.024");
          values ( \
            "0.11, 0.31", \
            "0.21, 0.51" \
          );
        }
      }
    }
  }
}
