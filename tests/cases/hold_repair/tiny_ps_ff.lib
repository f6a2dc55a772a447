/* Two-point delay tables in ps and fF */
library (tiny_ps_ff) {
  time_unit : "1ps";
  capacitive_load_unit (1, ff);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("100, 200");
    index_2 ("1, 3");
  }
  cell (tiny_dly) {
    area : 10;
    cell_footprint : "DLY2";
    pin (A) {
      direction : input;
      capacitance : 2;
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          values ( \
            "100, 200", \
            "300, 400" \
          );
        }
        cell_fall (delay_2x2) {
          values ("500, 600", "700, 800");
        }
      }
    }
  }
}
