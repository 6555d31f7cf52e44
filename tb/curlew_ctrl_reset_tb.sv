// Curlew control reset test

`timescale 1ps/1ps

module curlew_ctrl_reset_tb;

  // 250 MHz reference, so clk_ctrl at 8 ns
  localparam int CLOCK_HALF = 4000;
  localparam int FEEDBACK_HALF = 4000;
  localparam int RESET_EDGES = 8;
  localparam int CHECKED_EDGES = 64;
  localparam int OUTPUT_BITS = 26;

  logic clk_ctrl = 1'b0;
  logic rst_n = 1'b0;
  logic en, standby, fb_half, phase_ok, vctrl_hi, vctrl_lo, reg_we;
  logic [3:0] reg_addr;
  logic [7:0] reg_wdata;
  wire [7:0] reg_rdata;
  wire [3:0] band;
  wire [1:0] div_band;
  wire [2:0] icp_trim;
  wire en_vco, en_div, en_cp, en_out, div_rst, hold, lock, cal_fail;

  curlew_ctrl control (.*);

  // Run clk_ctrl
  always #(CLOCK_HALF) clk_ctrl = ~clk_ctrl;

  // Gather the outputs
  wire [OUTPUT_BITS-1:0] outputs = {reg_rdata, band, div_band, icp_trim,
                                    en_vco, en_div, en_cp, en_out, div_rst, hold, lock, cal_fail};

  logic [OUTPUT_BITS-1:0] unknown = '0;
  int edges = 0;
  int unknown_bits = 0;

  initial begin
    // Leave the inputs undriven or unknown in reset
    en = 1'bx;
    standby = 1'bz;
    fb_half = 1'bx;
    phase_ok = 1'bz;
    vctrl_hi = 1'bx;
    vctrl_lo = 1'bz;
    reg_we = 1'bx;
    reg_addr = 4'bxxzz;
    reg_wdata = 8'bxxxxzzzz;
    $display("reset_test: holding rst_n low for %0d edges", RESET_EDGES);
    repeat (RESET_EDGES) @(posedge clk_ctrl);

    // Drive the inputs and release reset
    #(CLOCK_HALF / 2);
    en = 1'b1;
    standby = 1'b0;
    fb_half = 1'b0;
    phase_ok = 1'b0;
    vctrl_hi = 1'b0;
    vctrl_lo = 1'b0;
    reg_we = 1'b0;
    reg_addr = 4'd0;
    reg_wdata = 8'd0;
    rst_n = 1'b1;
    $display("reset_test: released, checking %0d edges", CHECKED_EDGES);

    // Check each output bit shortly after each edge
    repeat (CHECKED_EDGES) begin
      @(posedge clk_ctrl);
      #100;
      for (int i = 0; i < OUTPUT_BITS; i++)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
      edges = edges + 1;
      // Step the read address over every register
      reg_addr = reg_addr + 4'd1;
    end

    // Report one line
    for (int i = 0; i < OUTPUT_BITS; i++) unknown_bits = unknown_bits + (unknown[i] ? 1 : 0);
    $display("reset_test edges=%0d unknown_bits=%0d", edges, unknown_bits);
    $finish;
  end

  // Run the feedback once released
  initial begin
    wait (rst_n === 1'b1);
    forever #(FEEDBACK_HALF) fb_half = ~fb_half;
  end

endmodule
