`timescale 1ns / 1ps

// Test logic beside the real-number model in test mode, with its own count of bs.
module model_tb;

  localparam real PERIOD = 7.8125;
  localparam real FULL_SCALE = 19.7e-6;   // A, the normal full scale, since C1 is terminated in test mode
  localparam int  FIRST_COUNTED = 131;    // rising clk edges after pd falls
  localparam int  LAST_COUNTED = 258;
  localparam int  DONE_EDGE = 259;
  localparam int  TOLERANCE = 6;          // counts, 0.05 of 128

  logic       clk = 1'b0;
  logic       pd = 1'b1;
  logic       test = 1'b1;
  real        iin = 0.0;
  real        itest = 0.0;
  logic       bs;
  real        v2;
  logic [7:0] window_low = 8'd0;
  logic [7:0] window_high = 8'd128;
  logic       done;
  logic       pass;

  fadc_model model (.clk, .pd, .test, .iin, .itest, .bs, .v2);
  fadc_test dut (.clk, .pd, .test, .bs, .window_low, .window_high, .done, .pass);

  always #(PERIOD / 2) clk = ~clk;

  // ONE TESTER CASE
  // Each case starts with a pd pulse while test stays high, so a done left
  // high by the case before must clear. The count is taken from bs at the
  // same rising edges as the logic's, so a window can be set on it exactly.
  int cases = 0;
  int failures = 0;

  function automatic int clamp(input int count);
    return count < 0 ? 0 : (count > 128 ? 128 : count);
  endfunction

  task automatic run_case(input string name, input real share, input int low, input int high,
                          input bit expected, output int count);
    bit    good = 1'b1;
    string why = "";
    string verdict;

    low = clamp(low);
    high = clamp(high);

    // POWER-DOWN PULSE
    @(negedge clk);
    #1 pd = 1'b1;
    itest = share * FULL_SCALE;
    window_low = low[7:0];
    window_high = high[7:0];
    #1 if (done !== 1'b0 || pass !== 1'b0) begin
      good = 1'b0;
      why = {why, " done or pass not cleared by pd"};
    end
    repeat (4) @(negedge clk);
    #1 pd = 1'b0;

    // COUNT AND WAIT FOR DONE
    count = 0;
    for (int edge_number = 1; edge_number <= DONE_EDGE; edge_number++) begin
      @(posedge clk);
      if (edge_number >= FIRST_COUNTED && edge_number <= LAST_COUNTED) begin
        if (bs !== 1'b0 && bs !== 1'b1) begin
          good = 1'b0;
          why = {why, " bs unknown"};
        end
        count += (bs === 1'b1);
      end
      #1 if (edge_number < DONE_EDGE && done !== 1'b0) begin
        good = 1'b0;
        why = {why, $sformatf(" done %b at edge %0d", done, edge_number)};
        break;
      end
    end

    // CHECKS
    if (done !== 1'b1) begin
      good = 1'b0;
      why = {why, " no done at the 259th edge"};
    end
    if (pass !== expected) begin
      good = 1'b0;
      why = {why, " pass differs"};
    end
    if (((count >= low) && (count <= high)) != expected) begin
      good = 1'b0;
      why = {why, " count against the window differs"};
    end

    cases++;
    if (!good) failures++;
    if (good) verdict = "ok";
    else verdict = {"FAILED:", why};
    $display("case %-12s itest %6.3f uA  window %3d to %3d  count %3d  done %b  pass %b  expected %b  %s",
             name, itest * 1e6, low, high, count, done, pass, expected, verdict);
  endtask

  // CASES
  // The model runs without noise and restarts from the same state after
  // every pd pulse, so a count found in one case repeats in the next one at
  // the same current. The cases on the bounds rely on that.
  int low_count;
  int high_count;
  int count;

  initial begin
    repeat (4) @(posedge clk);

    run_case("25%", 0.25, 80 - TOLERANCE, 80 + TOLERANCE, 1'b1, low_count);
    run_case("75%", 0.75, 112 - TOLERANCE, 112 + TOLERANCE, 1'b1, high_count);
    run_case("50%", 0.50, 112 - TOLERANCE, 112 + TOLERANCE, 1'b0, count);

    run_case("low bound", 0.25, low_count, low_count + TOLERANCE, 1'b1, count);
    run_case("high bound", 0.25, low_count - TOLERANCE, low_count, 1'b1, count);
    run_case("above", 0.25, low_count + 1, low_count + TOLERANCE, 1'b0, count);
    run_case("below", 0.25, low_count - TOLERANCE, low_count - 1, 1'b0, count);
    run_case("both bounds", 0.75, high_count, high_count, 1'b1, count);

    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish(0);
  end

endmodule
