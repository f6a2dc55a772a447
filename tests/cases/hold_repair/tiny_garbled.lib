/* Two-point delay tables in ns and pF, with an area left empty */
library (tiny_ns_pf) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2");
    index_2 ("0.001, 0.003");
  }
  cell (tiny_dly) {
    area : ;
    area : 10;
    cell_footprint : "DLY2";
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          values ( \
            "0.10, 0.20", \
            "0.30, 0.40" \
          );
        }
        cell_fall (delay_2x2) {
          values ("0.50, 0.60", "0.70, 0.80");
        }
      }
    }
  }
}
