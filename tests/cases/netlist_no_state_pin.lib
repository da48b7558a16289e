/* Liberty excerpt: a flop whose state reaches no output pin */
library (cases) {
  cell (cell_flop) {
    pin (Q) {
      direction : output;
      function : "D";
    }
    pin (D) {
      direction : input;
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
  }
}
