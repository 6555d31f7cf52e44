// The logic's gain table left out, for the generator's tests
  localparam logic [3:0] ADDR_GAIN = 4'd12;
