// Broken control logic

module curlew_ctrl (input logic clk_ctrl
endmodule
