/* A buffer without a footprint */
library (offer_no_footprint) {
  cell (fd_dly4_1) {
    area : 30;
    pin (A) {
      direction : input;
    }
    pin (X) {
      direction : output;
      function : "A";
    }
  }
}
