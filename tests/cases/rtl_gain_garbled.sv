// The logic's gain table garbled, for the generator's tests
  localparam logic [191:0] GAIN_TABLE = 192'h92492492492492492492492492Z924924924924924924924;
