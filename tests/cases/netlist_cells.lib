/* Liberty excerpt in the kit's layout, with made-up cells and values */
library (cases) {
  cell (cell_nand) {
    area : 5.4;
    pin (Y) {
      direction : output;
      function : "!(A&B)";
    }
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
  }
  cell (cell_flop) {
    area : 48.9;
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
      }
    }
    pin (QB) {
      direction : output;
      function : "IQN";
    }
    pin (CLK) {
      direction : input;
    }
    pin (D) {
      direction : input;
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
  }
  cell ("cell_latch") {
    pin (D) {
      direction : input;
    }
    pin (EN) {
      direction : input;
    }
    pin (STATE) {
      function : "IL";
      direction : output;
    }
    latch (IL,ILN) {
      enable : "EN";
      data_in : "D";
    }
  }
  cell (cell_scan) {
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    pin (D) {
      direction : input;
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    test_cell () {
      pin (Q) {
        direction : output;
        function : "IQ";
      }
      ff (IQ,IQN) {
        clocked_on : "CLK";
        next_state : "D";
      }
    }
  }
}
