// =============================================================================
// run_pudl.sv  PUDL model runs: load step and digital bursts
// =============================================================================

`timescale 1ns / 1ps

module run_pudl;

  localparam real STEP_S      = 1.0e-10;
  localparam real HALF_STEP   = STEP_S * 1.0e9 / 2.0;
  localparam int  ROW_STEPS   = 100;

  localparam real STANDING_OHM = 12.0e3;
  localparam real EDGE_S       = 1.0e-6;

  // load step of the transistor bench's first edge
  localparam real STEP_SINK_LOW_A  = 0.9e-3;
  localparam real STEP_SINK_HIGH_A = 19.9e-3;
  localparam real STEP_AT_S        = 20.0e-6;
  localparam real STEP_END_S       = 60.0e-6;

  // bursts
  localparam real BURST_VDD_V      = 2.5;
  localparam real BURST_SINK_A     = 19.9e-3;
  localparam real BURST_RUN_S      = 1.0e-3;
  localparam real BURST_MIN_S      = 2.0e-6;
  localparam real BURST_MAX_S      = 8.0e-6;
  localparam real BURST_GAP_MAX_S  = 40.0e-6;
  localparam int  BURST_LIMIT      = 1000;

  logic clk = 1'b0;
  logic trim0 = 1'b0, trim1 = 1'b0, trim2 = 1'b0, trim3 = 1'b0;
  real  vdd_v   = 0.0;
  real  iload_a = 0.0;
  real  vout_v, idd_a;

  pudl_model #(.STEP_S(STEP_S)) dut (
    .clk(clk), .vdd(vdd_v), .iload(iload_a),
    .trim0(trim0), .trim1(trim1), .trim2(trim2), .trim3(trim3),
    .vout(vout_v), .idd(idd_a)
  );

  string params_path, case_name, out_path, wave_path;
  int    out_fd, wave_fd;
  int    seed;
  real   corner_vdd_v;

  function automatic bit is_finite(input real x);
    return (x == x) && ((x - x) == 0.0);
  endfunction

  task automatic step();
    #(HALF_STEP) clk = 1'b1;
    #(HALF_STEP) clk = 1'b0;
    if (!(is_finite(vout_v) && is_finite(idd_a)))
      $fatal(1, "run_pudl: non-finite output at %0t: vout %g V, idd %g A", $time, vout_v, idd_a);
  endtask

  // 1 us linear edge from low to high starting at edge_s
  function automatic real ramp(input real t_s, input real edge_s, input real low_a, input real high_a);
    if (t_s <= edge_s) return low_a;
    if (t_s >= edge_s + EDGE_S) return high_a;
    return low_a + (high_a - low_a) * (t_s - edge_s) / EDGE_S;
  endfunction

  // settled at the standing resistor plus a sink; the resistor's share
  // depends on vout, so the settled point is solved twice
  task automatic settle(input real sink_a);
    dut.start_settled(1.2 / STANDING_OHM + sink_a);
    repeat (2) dut.start_settled(vout_v / STANDING_OHM + sink_a);
  endtask

  // ---------------------------------------------------------------------------
  // Load step, rows every 10 ns
  // ---------------------------------------------------------------------------

  task automatic run_loadstep();
    int  n, n_end;
    real t_s, v_before_v, v_low_v;

    vdd_v = corner_vdd_v;
    settle(STEP_SINK_LOW_A);
    $fdisplay(out_fd, "time_s vout_v idd_a");

    n_end      = int'(STEP_END_S / STEP_S);
    v_before_v = 0.0;
    v_low_v    = 1.0e9;
    for (n = 0; n <= n_end; n++) begin
      t_s = real'(n) * STEP_S;
      if (n > 0) step();
      if (n % ROW_STEPS == 0) begin
        $fdisplay(out_fd, "%.6e %.9e %.9e", t_s, vout_v, idd_a);
        if (n == int'(19.9e-6 / STEP_S)) v_before_v = vout_v;
        if (t_s >= STEP_AT_S && vout_v < v_low_v) v_low_v = vout_v;
      end
      iload_a = vout_v / STANDING_OHM + ramp(t_s, STEP_AT_S, STEP_SINK_LOW_A, STEP_SINK_HIGH_A);
    end

    $display("undershoot_mv = %.4f", 1.0e3 * (v_before_v - v_low_v));
  endtask

  // ---------------------------------------------------------------------------
  // Bursts
  // ---------------------------------------------------------------------------

  // xorshift32, so every simulator draws the same bursts from one seed
  bit [31:0] rng_state;

  function automatic real uniform();
    rng_state = rng_state ^ (rng_state << 13);
    rng_state = rng_state ^ (rng_state >> 17);
    rng_state = rng_state ^ (rng_state << 5);
    return real'(rng_state) / 4294967296.0;
  endfunction

  task automatic run_burst();
    real start_s[$], width_s[$];
    real t_s, next_s, sink_a, v_idle_v, under_v, over_v, charge_c;
    int  n, n_end, k, bursts;

    // each burst is a gap then a width, both drawn in that order
    rng_state = (seed == 0) ? 32'h2545_f491 : seed;
    next_s    = 0.0;
    while (start_s.size() < BURST_LIMIT) begin
      next_s = next_s + BURST_GAP_MAX_S * uniform();
      if (next_s >= BURST_RUN_S) break;
      start_s.push_back(next_s);
      width_s.push_back(BURST_MIN_S + (BURST_MAX_S - BURST_MIN_S) * uniform());
      next_s = next_s + width_s[$] + EDGE_S;
    end
    bursts = start_s.size();

    vdd_v = BURST_VDD_V;
    settle(0.0);
    v_idle_v = vout_v;
    if (wave_fd != 0) $fdisplay(wave_fd, "time_s vout_v idd_a iload_a");

    n_end    = int'(BURST_RUN_S / STEP_S);
    under_v  = 0.0;
    over_v   = 0.0;
    charge_c = 0.0;
    k        = 0;
    for (n = 0; n <= n_end; n++) begin
      t_s = real'(n) * STEP_S;
      if (n > 0) begin
        step();
        charge_c = charge_c + idd_a * STEP_S;
        if (v_idle_v - vout_v > under_v) under_v = v_idle_v - vout_v;
        if (vout_v - v_idle_v > over_v)  over_v  = vout_v - v_idle_v;
      end
      if (wave_fd != 0 && n % ROW_STEPS == 0)
        $fdisplay(wave_fd, "%.6e %.9e %.9e %.9e", t_s, vout_v, idd_a, iload_a);

      while (k < bursts && t_s > start_s[k] + width_s[k] + EDGE_S) k++;
      sink_a = 0.0;
      if (k < bursts)
        sink_a = ramp(t_s, start_s[k], 0.0, BURST_SINK_A)
               - ramp(t_s, start_s[k] + width_s[k], 0.0, BURST_SINK_A);
      iload_a = vout_v / STANDING_OHM + sink_a;
    end

    report_line("seed", real'(seed));
    report_line("bursts", real'(bursts));
    report_line("worst_undershoot_mv", 1.0e3 * under_v);
    report_line("worst_overshoot_mv", 1.0e3 * over_v);
    report_line("worst_deviation_mv", 1.0e3 * ((under_v > over_v) ? under_v : over_v));
    report_line("supply_charge_nc", 1.0e9 * charge_c);
    report_line("mean_supply_current_ma", 1.0e3 * charge_c / BURST_RUN_S);
  endtask

  task automatic report_line(input string name, input real value);
    $display("%s = %.6g", name, value);
    $fdisplay(out_fd, "%s = %.6g", name, value);
  endtask

  // ---------------------------------------------------------------------------
  // Command line
  // ---------------------------------------------------------------------------

  initial begin
    if (!$value$plusargs("params=%s", params_path))
      $fatal(1, "run_pudl: +params=FILE is missing");
    if (!$value$plusargs("case=%s", case_name))
      $fatal(1, "run_pudl: +case=loadstep or +case=burst is missing");
    if (!$value$plusargs("out=%s", out_path))
      $fatal(1, "run_pudl: +out=FILE is missing");
    if (!$value$plusargs("vdd=%f", corner_vdd_v)) corner_vdd_v = 2.5;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("wave=%s", wave_path)) wave_path = "";

    dut.load_parameters(params_path);

    out_fd = $fopen(out_path, "w");
    if (out_fd == 0) $fatal(1, "run_pudl: cannot write '%s'", out_path);
    wave_fd = 0;
    if (wave_path != "") begin
      wave_fd = $fopen(wave_path, "w");
      if (wave_fd == 0) $fatal(1, "run_pudl: cannot write '%s'", wave_path);
    end

    if (case_name == "loadstep") run_loadstep();
    else if (case_name == "burst") run_burst();
    else $fatal(1, "run_pudl: unknown case '%s', expected loadstep or burst", case_name);

    $fclose(out_fd);
    if (wave_fd != 0) $fclose(wave_fd);
    $finish;
  end

endmodule
