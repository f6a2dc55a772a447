/* Every buffer already a delay cell */
library (offer_all_offered) {
  cell (fd_dly2_1) {
    area : 12;
    cell_footprint : "FDDLY2";
    pin (A) {
      direction : input;
    }
    pin (X) {
      direction : output;
      function : "A";
    }
  }
}
