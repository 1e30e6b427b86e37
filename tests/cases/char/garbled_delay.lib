library (garbled) {
  cell (usg_ckpair_1) {
    pin (CKA) {
      direction : output;
      timing () {
        related_pin : "CK0";
        cell_fall (delay_usg_ckpair_1) {
          index_1 ("0.4, 1.1");
          index_2 ("0.012, 0.071");
          values ("-0.014357, 0.052281", \
                  "-0.11792, -0.01591x");
        }
      }
    }
  }
}
