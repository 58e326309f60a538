// Production test logic that counts the ones of bs against a window.
module fadc_test (
  input  logic       clk,
  input  logic       pd,           // high = off, clears every flop
  input  logic       test,
  input  logic       bs,           // changes just after the falling clk edge
  input  logic [7:0] window_low,   // inclusive bounds on the count
  input  logic [7:0] window_high,
  output logic       done,
  output logic       pass
);

  // TEST SYNCHRONISER
  logic test_meta;
  logic test_sync;

  always_ff @(posedge clk or posedge pd)
    if (pd) begin
      test_meta <= 1'b0;
      test_sync <= 1'b0;
    end else begin
      test_meta <= test;
      test_sync <= test_meta;
    end

  // CLOCK GATE
  // The gate stays open for one clock after test_sync falls, so that the
  // logic clears itself and a new test never starts from an old result.
  logic [8:0] phase;               // gated clocks since test_sync rose
  logic       gate_enable;
  logic       gated_clk;

  assign gate_enable = test_sync | (|phase);

  sg13g2_lgcp_1 clock_gate (.CLK(clk), .GATE(gate_enable), .GCLK(gated_clk));

  // WAIT, COUNT AND COMPARE
  logic [7:0] ones;                // 0 to 128

  always_ff @(posedge gated_clk or posedge pd)
    if (pd) begin
      phase <= '0;
      ones  <= '0;
      done  <= 1'b0;
      pass  <= 1'b0;
    end else if (!test_sync) begin
      phase <= '0;
      ones  <= '0;
      done  <= 1'b0;
      pass  <= 1'b0;
    end else if (!done) begin
      if (phase[8]) begin
        done <= 1'b1;
        pass <= (ones >= window_low) && (ones <= window_high);
      end else begin
        phase <= phase + 9'd1;
        if (phase[7])
          ones <= ones + {7'd0, bs};
      end
    end

endmodule
