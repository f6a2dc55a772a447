/* Two buffers withheld by dont_use, one of them without a footprint, and one open */
library (offer_dont_use) {
  cell (fd_dly2_1) {
    area : 12;
    cell_footprint : "FDDLY2";
    dont_use : true;
    pin (A) {
      direction : input;
    }
    pin (X) {
      direction : output;
      function : "A";
    }
  }
  cell (fd_dly4_1) {
    area : 30;
    dont_use : true;
    pin (A) {
      direction : input;
    }
    pin (X) {
      direction : output;
      function : "A";
    }
  }
  cell (fd_hold_1) {
    area : 9;
    cell_footprint : "FDDLYHOLD";
    pin (A) {
      direction : input;
    }
    pin (X) {
      direction : output;
      function : "A";
    }
  }
}
