/* One delay cell withheld, one offered, one inverter */
library (offer_mixed) {
  cell (fd_dly4_1) {
    area : 30;
    cell_footprint : "FDLONG4";
    pin (A) {
      direction : input;
    }
    pin (X) {
      direction : output;
      function : "A";
    }
  }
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
  cell (fd_inv_1) {
    area : 5;
    cell_footprint : "FDINV";
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
}
