// Control logic with a latch

`timescale 1ps/1ps

module curlew_ctrl (input logic clk_ctrl, input logic en, input logic [3:0] reg_addr, output logic [3:0] band);

  // Hold band while en is low
  always_latch begin
    if (en) band = reg_addr;
  end

endmodule
