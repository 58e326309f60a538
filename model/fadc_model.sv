// Real-number model of the filtering converter's loop, in differential quantities.
`timescale 1ns / 1fs

module fadc_model (
  input  logic clk,
  input  logic pd,              // high = off, every state cleared
  input  logic test,            // input switches open, itest injected
  input  real  iin,             // iinp - iinn, A
  input  real  itest,           // tester current, A
  output logic bs,
  output real  v2               // ota1 output, V
);

  // PARAMETERS
  real rs, ron, rtest, kinj, c1, r1, r2, c2;
  real ota1_a0, ota1_p1, ota1_p2;
  real rin1, rdac1, ci1, cv1, int1_a0, int1_gbw, int1_vlin;
  real r21, rdac2, cz, cv2, int2_a0, int2_gbw, int2_vlin;
  real kx2, kleg3, vleg, ifs;
  real t_odac_rise, t_odac_fall, tau_odac, q_odac_rise, q_odac_fall, q_odac_rise_slope, q_odac_fall_slope, t_leg1, t_leg2, t_leg3, tau_leg;
  real n_source, n_odac, n_r1, n_r2, n_ota1, n_int1, n_int2, n_legs, n_bias;
  integer noise, ideal, modulator_only, substeps, hold_clocks;
  longint unsigned rng;

  task automatic need(input string name, output real value);
    string format;
    format = {name, "=%f"};
    if (!$value$plusargs(format, value))
      $fatal(1, "fadc_model: parameter %s is not given", name);
  endtask

  initial begin
    need("rs", rs); need("ron", ron); need("rtest", rtest); need("kinj", kinj);
    need("c1", c1); need("r1", r1); need("r2", r2); need("c2", c2);
    need("ota1_a0", ota1_a0); need("ota1_p1", ota1_p1); need("ota1_p2", ota1_p2);
    need("rin1", rin1); need("rdac1", rdac1); need("ci1", ci1); need("cv1", cv1);
    need("int1_a0", int1_a0); need("int1_gbw", int1_gbw); need("int1_vlin", int1_vlin);
    need("r21", r21); need("rdac2", rdac2); need("cz", cz); need("cv2", cv2);
    need("int2_a0", int2_a0); need("int2_gbw", int2_gbw); need("int2_vlin", int2_vlin);
    need("kx2", kx2); need("kleg3", kleg3); need("vleg", vleg); need("ifs", ifs);
    need("t_odac_rise", t_odac_rise); need("t_odac_fall", t_odac_fall); need("tau_odac", tau_odac);
    need("q_odac_rise", q_odac_rise); need("q_odac_fall", q_odac_fall);
    need("q_odac_rise_slope", q_odac_rise_slope); need("q_odac_fall_slope", q_odac_fall_slope);
    need("t_leg1", t_leg1); need("t_leg2", t_leg2); need("t_leg3", t_leg3); need("tau_leg", tau_leg);
    need("n_source", n_source); need("n_odac", n_odac); need("n_r1", n_r1); need("n_r2", n_r2);
    need("n_ota1", n_ota1); need("n_int1", n_int1); need("n_int2", n_int2);
    need("n_legs", n_legs); need("n_bias", n_bias);
    if (!$value$plusargs("noise=%d", noise)) $fatal(1, "fadc_model: parameter noise is not given");
    if (!$value$plusargs("seed=%d", rng)) $fatal(1, "fadc_model: parameter seed is not given");
    if (!$value$plusargs("ideal=%d", ideal)) ideal = 0;
    if (!$value$plusargs("modulator_only=%d", modulator_only)) modulator_only = 0;
    if (!$value$plusargs("substeps=%d", substeps)) substeps = 64;
    if (!$value$plusargs("hold_clocks=%d", hold_clocks)) hold_clocks = 32;
    rng = rng * 64'd2654435761 + 64'd1442695040888963407;
  end

  // STATE
  // v1: C1 node; vc2: across C2; u1, v2: ota1's two poles; vg1, x1 and
  // vg2, x2: each integrator's virtual ground and output
  localparam int V1 = 0, VC2 = 1, U1 = 2, V2 = 3, VG1 = 4, X1 = 5, VG2 = 6, X2 = 7, N = 8;
  localparam real PI = 3.14159265358979;

  real y[N], dy[N], y0[N], k1[N], k2[N], k3[N], k4[N];
  real t_now;                   // s, end of the last step
  real noise_current;           // A into C1, held over a step
  int  hold;                    // falling edges still held after pd
  logic decision, bit_now, bit_before;

  // DAC waveforms: each level moves from the old bit's level to the new one
  // as a delayed exponential, 50% at the measured delay.
  real edge_time;
  real odac_delay;
  real odac_charge;             // C, beyond the exponential step, signed as the step

  function automatic real settle(input real from, input real to, input real t,
                                 input real delay, input real tau);
    real start;
    start = edge_time + delay - tau * $ln(2.0);
    if (t <= start) return from;
    return to + (from - to) * $exp(-(t - start) / tau);
  endfunction

  // odac's switches add a charge at each edge, which moves with the C1
  // voltage and is taken as an exponential pulse from the step's 50% point.
  function automatic real spike(input real t, input real delay, input real tau, input real charge);
    real start;
    start = edge_time + delay;
    if (t <= start || charge == 0.0) return 0.0;
    return charge / tau * $exp(-(t - start) / tau);
  endfunction

  function automatic real sign_of(input logic value);
    return value ? 1.0 : -1.0;
  endfunction

  // DERIVATIVES
  task automatic derivatives(input real t);
    real id, source_conductance, idac, leg1, leg2, vg, vin1, in1, in2, dx;

    // The mixer's Norton source reaches C1 through the input switch; in test
    // mode the injector drives C1 and the switch block terminates it.
    if (test) begin
      id = kinj * itest;
      source_conductance = 1.0 / rtest;
    end else begin
      id = iin * rs / (rs + ron);
      source_conductance = 1.0 / (rs + ron);
    end
    idac = ifs * settle(sign_of(bit_before), sign_of(bit_now), t, odac_delay, tau_odac)
           + spike(t, odac_delay, tau_odac, odac_charge);
    leg1 = -vleg * settle(sign_of(bit_before), sign_of(bit_now), t, t_leg1, tau_leg);
    leg2 = vleg * settle(sign_of(bit_before), sign_of(bit_now), t, t_leg2, tau_leg);

    for (int i = 0; i < N; i++) dy[i] = 0.0;

    if (hold > 0) begin
      // C1 parked, integrators shorted, odac away; ota1 settles on its own
      vg = y[V2] - y[VC2];
      dy[VC2] = (-(0.0 - vg) / r1 - y[VC2] / r2) / c2;
      dy[U1] = 2.0 * PI * ota1_p1 * (-ota1_a0 * vg - y[U1]);
      dy[V2] = 2.0 * PI * ota1_p2 * (y[U1] - y[V2]);
      return;
    end

    // C1, R1, R2, C2 and ota1
    if (ideal) begin
      dy[V1] = (id + noise_current - y[V1] * source_conductance - y[V1] / r1 - idac) / c1;
      dy[VC2] = (-y[V1] / r1 - y[VC2] / r2) / c2;
    end else begin
      vg = y[V2] - y[VC2];
      dy[V1] = (id + noise_current - y[V1] * source_conductance - (y[V1] - vg) / r1 - idac) / c1;
      dy[VC2] = (-(y[V1] - vg) / r1 - y[VC2] / r2) / c2;
      dy[U1] = 2.0 * PI * ota1_p1 * (-ota1_a0 * vg - y[U1]);
      dy[V2] = 2.0 * PI * ota1_p2 * (y[U1] - y[V2]);
    end

    // int1: the core inverts, so its output enters crossed over. Alone, the
    // modulator takes iin into Rin1.
    if (modulator_only) vin1 = id * rin1;
    else vin1 = ideal ? -y[VC2] : -y[V2];
    if (ideal) begin
      dy[X1] = -(vin1 / rin1 + leg1 / rdac1) / ci1;
    end else begin
      in1 = (vin1 - y[VG1]) / rin1 + (leg1 - y[VG1]) / rdac1;
      dx = -2.0 * PI * int1_gbw * (int1_vlin * $tanh(y[VG1] / int1_vlin) + y[X1] / int1_a0);
      dy[X1] = dx;
      dy[VG1] = (in1 + ci1 * dx) / (cv1 + ci1);
    end

    // int2
    if (ideal) begin
      dy[X2] = -(y[X1] / r21 + leg2 / rdac2) / cz;
    end else begin
      in2 = (y[X1] - y[VG2]) / r21 + (leg2 - y[VG2]) / rdac2;
      dx = -2.0 * PI * int2_gbw * (int2_vlin * $tanh(y[VG2] / int2_vlin) + y[X2] / int2_a0);
      dy[X2] = dx;
      dy[VG2] = (in2 + cz * dx) / (cv2 + cz);
    end
  endtask

  // NOISE
  // Each source is white, sized from .noise and referred to the input
  // current; a value held for dt has a density of 2 sigma^2 dt.
  function automatic real uniform();
    rng ^= rng << 13;
    rng ^= rng >> 7;
    rng ^= rng << 17;
    return (real'(rng >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * PI * uniform());
  endfunction

  function automatic real noise_sample(input real dt);
    real total;
    total = 0.0;
    total += n_source * gaussian();
    total += n_odac * gaussian();
    total += n_r1 * gaussian();
    total += n_r2 * gaussian();
    total += n_ota1 * gaussian();
    total += n_int1 * gaussian();
    total += n_int2 * gaussian();
    total += n_legs * gaussian();
    total += n_bias * gaussian();
    return total / $sqrt(2.0 * dt);
  endfunction

  // RUNGE-KUTTA STEPS UP TO t
  task automatic advance(input real t_end);
    real dt, t;
    dt = (t_end - t_now) / substeps;
    for (int step = 0; step < substeps; step++) begin
      t = t_now + step * dt;
      noise_current = noise ? noise_sample(dt) : 0.0;
      for (int i = 0; i < N; i++) y0[i] = y[i];
      derivatives(t);
      for (int i = 0; i < N; i++) begin k1[i] = dy[i]; y[i] = y0[i] + 0.5 * dt * dy[i]; end
      derivatives(t + 0.5 * dt);
      for (int i = 0; i < N; i++) begin k2[i] = dy[i]; y[i] = y0[i] + 0.5 * dt * dy[i]; end
      derivatives(t + 0.5 * dt);
      for (int i = 0; i < N; i++) begin k3[i] = dy[i]; y[i] = y0[i] + dt * dy[i]; end
      derivatives(t + dt);
      for (int i = 0; i < N; i++) begin
        k4[i] = dy[i];
        y[i] = y0[i] + dt / 6.0 * (k1[i] + 2.0 * k2[i] + 2.0 * k3[i] + k4[i]);
      end
    end
    t_now = t_end;
  endtask

  // CLOCK EDGES
  // The comparator decides on the rising edge; the retimed bit moves on the
  // falling edge and starts both DACs' transitions.
  initial begin
    for (int i = 0; i < N; i++) y[i] = 0.0;
    t_now = 0.0;
    hold = 0;
    decision = 1'b0;
    bit_now = 1'b0;
    bit_before = 1'b0;
    bs = 1'b0;
    edge_time = 0.0;
    odac_delay = 0.0;
    odac_charge = 0.0;
    noise_current = 0.0;
  end

  // $realtime is read alone, because in a product Verilator truncates it.
  real now;

  always @(posedge clk or negedge clk) begin
    now = $realtime;
    advance(now * 1e-9);

    if (pd) begin
      for (int i = 0; i < N; i++) y[i] = 0.0;
      hold = hold_clocks;
      decision = 1'b0;
      bit_now = 1'b0;
      bit_before = 1'b0;
    end else if (clk) begin
      if (hold == 0)
        decision = kx2 * y[X2]
                   - kleg3 * vleg * settle(sign_of(bit_before), sign_of(bit_now), t_now, t_leg3, tau_leg) > 0.0;
    end else begin
      edge_time = t_now;
      bit_before = bit_now;
      odac_charge = 0.0;
      if (hold > 0) begin
        hold = hold - 1;
        y[V1] = 0.0;
        y[VG1] = 0.0; y[X1] = 0.0; y[VG2] = 0.0; y[X2] = 0.0;
      end else begin
        odac_delay = (decision && !bit_now) ? t_odac_rise : t_odac_fall;
        if (decision != bit_now && !ideal)
          odac_charge = decision ? q_odac_rise + q_odac_rise_slope * y[V1]
                                 : -(q_odac_fall + q_odac_fall_slope * y[V1]);
        bit_now = decision;
      end
    end

    bs = bit_now;
    v2 = ideal ? y[VC2] : y[V2];
  end

endmodule
