// Gain table reset values with one missing, for the generator's tests
  localparam logic [7:0] GAIN_RESET = 8'h00;
  localparam logic [7:0] GAIN_HIGH_RESET = 8'h55;
