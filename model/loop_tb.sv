// Drives the loop model from power-down and writes its bitstream and ota1 output.
`timescale 1ns / 1fs

module loop_tb;

  localparam real PI = 3.14159265358979;

  real tclk, trel, amplitude, frequency, offset, t_tone, idc;
  integer clocks, test_mode;
  string bits_file, trace_file, stimulus;
  integer bits_out, trace_out;

  logic clk = 1'b0;
  logic pd = 1'b1;
  logic test = 1'b0;
  real  iin = 0.0;
  real  itest = 0.0;
  logic bs;
  real  v2;

  fadc_model dut (.*);

  // STIMULUS, in A at time t in s
  // tone: offset + amplitude sin(2 pi f t); step_tone: idc until t_tone, then
  // idc cos(2 pi f (t - t_tone))
  function automatic real source(input real t);
    if (stimulus == "step_tone")
      return t < t_tone ? idc : idc * $cos(2.0 * PI * frequency * (t - t_tone));
    return offset + amplitude * $sin(2.0 * PI * frequency * t);
  endfunction

  initial begin
    if (!$value$plusargs("tclk=%f", tclk)) tclk = 7.8125;
    if (!$value$plusargs("clocks=%d", clocks)) $fatal(1, "loop_tb: +clocks is not given");
    if (!$value$plusargs("stimulus=%s", stimulus)) stimulus = "tone";
    if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.0;
    if (!$value$plusargs("frequency=%f", frequency)) frequency = 0.0;
    if (!$value$plusargs("offset=%f", offset)) offset = 0.0;
    if (!$value$plusargs("idc=%f", idc)) idc = 0.0;
    if (!$value$plusargs("t_tone=%f", t_tone)) t_tone = 0.0;
    if (!$value$plusargs("test=%d", test_mode)) test_mode = 0;
    if (!$value$plusargs("trel=%f", trel)) trel = 8 * tclk * 1e-9;
    if (!$value$plusargs("bits=%s", bits_file)) bits_file = "";
    if (!$value$plusargs("trace=%s", trace_file)) trace_file = "";
    if (stimulus != "tone" && stimulus != "step_tone") $fatal(1, "loop_tb: unknown stimulus %s", stimulus);

    bits_out = 0;
    trace_out = 0;
    if (bits_file != "") bits_out = $fopen(bits_file, "w");
    if (trace_file != "") trace_out = $fopen(trace_file, "w");
    test = test_mode[0];
  end

  // CLOCK AND RELEASE
  // Falling edges at multiples of tclk, as in the transistor benches
  always #(tclk / 2) clk = ~clk;

  initial begin
    #1;
    #(trel * 1e9 - 1) pd = 1'b0;
  end

  // The model reads iin at each edge for the half period before it, so iin
  // is set just after each edge to the source's value in the middle of the
  // coming half period.
  // $realtime is read alone, because in a product Verilator truncates it.
  real now;

  always @(posedge clk or negedge clk) begin
    #0.001;
    now = $realtime;
    if (test) itest = source((now + tclk * 0.25) * 1e-9);
    else iin = source((now + tclk * 0.25) * 1e-9);
  end

  // OUTPUT
  integer written = 0;
  real stamp;

  always @(negedge clk) begin
    #0.002;
    stamp = $realtime;
    if (trace_out != 0) $fdisplay(trace_out, "%.6e %.6e %0d", stamp * 1e-9, v2, bs);
    if (!pd) begin
      if (bits_out != 0) $fwrite(bits_out, "%0d", bs);
      written = written + 1;
      if (written == clocks) begin
        if (bits_out != 0) $fclose(bits_out);
        if (trace_out != 0) $fclose(trace_out);
        $finish;
      end
    end
  end

endmodule
