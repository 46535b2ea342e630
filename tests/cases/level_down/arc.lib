library (arc) {
  cell (bp_level_down) {
    pin (y) {
      direction : output;
      timing () {
        related_pin : "a";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.002, 0.008");
          values ( "0.1, 0.1", "RISE, RISE", "0.9, 0.9" );
        }
        cell_fall (delay) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.002, 0.008");
          values ( "0.3, 0.3", "FALL, FALL", "1.5, 1.5" );
        }
      }
    }
  }
}
