`timescale 1ns / 1ps

// Reset test of the test logic, with test held high through power-down.
module reset_tb;

  localparam real PERIOD = 7.8125;

  logic       clk = 1'b0;
  logic       pd = 1'b1;
  logic       test = 1'b1;
  logic       bs = 1'b0;
  logic [7:0] window_low = 8'd70;
  logic [7:0] window_high = 8'd90;
  logic       done;
  logic       pass;

  fadc_test dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // BITSTREAM
  // A fixed pattern of density 5/8, moved just after each falling edge
  int unsigned position = 0;

  always @(negedge clk) begin
    bs <= #0.3 8'b10101101 >> (position % 8);
    position <= position + 1;
  end

  // CHECKS
  // Each output counts once, the first time it reads x or z after reset.
  logic done_unknown = 1'b0;
  logic pass_unknown = 1'b0;

  task automatic check_outputs;
    if ($isunknown(done)) done_unknown = 1'b1;
    if ($isunknown(pass)) pass_unknown = 1'b1;
  endtask

  initial begin
    repeat (4) @(posedge clk);
    #1 check_outputs();

    #(PERIOD * 10.3) pd = 1'b0;

    repeat (300) begin
      @(posedge clk);
      #1 check_outputs();
    end

    $display("unknown_outputs = %0d", done_unknown + pass_unknown);
    $finish(0);
  end

endmodule
