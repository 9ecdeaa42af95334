// =============================================================================
// tb_pudl.sv  Self-checking testbench of the PUDL model
// =============================================================================

`timescale 1ns / 1ps

module tb_pudl;

  localparam real STEP_S    = 1.0e-10;
  localparam real HALF_STEP = STEP_S * 1.0e9 / 2.0;
  localparam real EDGE_S    = 1.0e-6;

  // set point
  localparam real NOMINAL_V       = 1.2;
  localparam real CODE_STEP_V     = 4.0e-3;
  localparam real STEP_TOL_V      = 0.2e-3;
  localparam real WINDOW_LOW_V    = -30.0e-3;
  localparam real WINDOW_HIGH_V   = 34.0e-3;
  localparam real TRIM_LOAD_A     = 10.0e-3;
  localparam real CODE_SETTLE_S   = 20.0e-6;

  // start-up
  localparam real RAMP_S          = 10.0e-6;
  localparam real STARTUP_RUN_S   = 100.0e-6;
  localparam real STARTUP_LIMIT_S = 50.0e-6;
  localparam real PEAK_LIMIT_V    = 1.32;
  localparam real DISCHARGE_S     = 100.0e-6;

  // load step
  localparam real STANDING_OHM    = 12.0e3;
  localparam real SINK_LOW_A      = 0.9e-3;
  localparam real SINK_HIGH_A     = 19.9e-3;
  localparam real STEP_AT_S       = 20.0e-6;
  localparam real STEP_RUN_S      = 60.0e-6;
  localparam real UNDERSHOOT_LIMIT_V = 0.25;
  localparam real SETTLE_AFTER_S  = 20.0e-6;

  localparam real SETTLE_BAND     = 0.02;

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

  string params_path;
  real   corner_vdd_v;
  int    failures = 0;

  // present run: resistive load, sink edge and the steps taken
  real   load_ohm;
  real   sink_from_a, sink_to_a, sink_at_s;
  real   supply_to_v, supply_ramp_s;
  longint run_steps;
  longint nonfinite_steps;

  function automatic bit is_finite(input real x);
    return (x == x) && ((x - x) == 0.0);
  endfunction

  function automatic real abs_real(input real x);
    return (x < 0.0) ? -x : x;
  endfunction

  task automatic fail(input string what);
    failures++;
    $display("FAILED: %s", what);
  endtask

  task automatic set_code(input int code);
    {trim3, trim2, trim1, trim0} = 4'(code);
  endtask

  // settled point of the model's own equations: vout = v_set - rout*(i_pass - 10 mA)
  // with i_pass = vout/load_ohm + sink + vout/rdiv
  function automatic real dc_vout(input int code, input real ohm, input real sink_a);
    real v_set, conductance;
    v_set       = dut.v0_v + dut.code_step_v * real'(code);
    conductance = 1.0 / dut.rdiv_ohm + ((ohm > 0.0) ? 1.0 / ohm : 0.0);
    return (v_set - dut.rout_ohm * (sink_a - TRIM_LOAD_A)) / (1.0 + dut.rout_ohm * conductance);
  endfunction

  // ---------------------------------------------------------------------------
  // Stepping
  // ---------------------------------------------------------------------------

  task automatic begin_run(input real ohm, input real sink_a);
    load_ohm        = ohm;
    sink_from_a     = sink_a;
    sink_to_a       = sink_a;
    sink_at_s       = 0.0;
    supply_to_v     = vdd_v;
    supply_ramp_s   = 0.0;
    run_steps       = 0;
    nonfinite_steps = 0;
  endtask

  function automatic real run_time_s();
    return real'(run_steps) * STEP_S;
  endfunction

  // loads and supply for the next step, from the present time and vout
  task automatic apply_inputs();
    real t_s, sink_a;
    t_s = run_time_s();
    if (supply_ramp_s > 0.0)
      vdd_v = (t_s >= supply_ramp_s) ? supply_to_v : supply_to_v * t_s / supply_ramp_s;
    if (t_s <= sink_at_s)               sink_a = sink_from_a;
    else if (t_s >= sink_at_s + EDGE_S) sink_a = sink_to_a;
    else sink_a = sink_from_a + (sink_to_a - sink_from_a) * (t_s - sink_at_s) / EDGE_S;
    iload_a = sink_a + ((load_ohm > 0.0) ? vout_v / load_ohm : 0.0);
  endtask

  task automatic step();
    apply_inputs();
    #(HALF_STEP) clk = 1'b1;
    #(HALF_STEP) clk = 1'b0;
    run_steps++;
    if (!(is_finite(vout_v) && is_finite(idd_a))) nonfinite_steps++;
  endtask

  task automatic end_run(input string name);
    if (nonfinite_steps != 0)
      fail($sformatf("%s: vout or idd not finite in %0d of %0d steps", name, nonfinite_steps, run_steps));
  endtask

  // ---------------------------------------------------------------------------
  // (a) set point of every code at 10 mA
  // ---------------------------------------------------------------------------

  task automatic check_codes();
    real level_v[16];
    real step_v, offset_v;
    int  code;

    vdd_v = corner_vdd_v;
    set_code(-8);
    dut.start_settled(TRIM_LOAD_A);
    begin_run(0.0, TRIM_LOAD_A);
    for (code = -8; code <= 7; code++) begin
      set_code(code);
      repeat (int'(CODE_SETTLE_S / STEP_S)) step();
      level_v[code + 8] = vout_v;
      $display("code %2d: vout = %.6f V", code, vout_v);
    end
    end_run("set point");

    // the trim window of the untrimmed output, against the nominal code line
    for (code = -8; code <= 7; code++) begin
      offset_v = level_v[code + 8] - (NOMINAL_V + CODE_STEP_V * real'(code));
      if (!(offset_v >= WINDOW_LOW_V && offset_v <= WINDOW_HIGH_V))
        fail($sformatf("code %0d: vout %.6f V is %.3f mV off the code line, window %.0f to %.0f mV",
                       code, level_v[code + 8], 1.0e3 * offset_v,
                       1.0e3 * WINDOW_LOW_V, 1.0e3 * WINDOW_HIGH_V));
      if (code > -8) begin
        step_v = level_v[code + 8] - level_v[code + 7];
        if (!(abs_real(step_v - CODE_STEP_V) <= STEP_TOL_V))
          fail($sformatf("code %0d: step from code %0d is %.4f mV, not %.1f +- %.1f mV",
                         code, code - 1, 1.0e3 * step_v, 1.0e3 * CODE_STEP_V, 1.0e3 * STEP_TOL_V));
      end
    end
  endtask

  // ---------------------------------------------------------------------------
  // (b) start-up from a 10 us supply ramp
  // ---------------------------------------------------------------------------

  task automatic check_startup(input real ohm);
    real final_v, peak_v, outside_s;
    string name;

    name = $sformatf("start-up at %0g Ohm", ohm);
    set_code(0);

    // supply held off until the output has discharged
    vdd_v = 0.0;
    begin_run(ohm, 0.0);
    repeat (int'(DISCHARGE_S / STEP_S)) step();
    end_run({name, ", discharge"});

    begin_run(ohm, 0.0);
    supply_to_v   = corner_vdd_v;
    supply_ramp_s = RAMP_S;
    final_v   = dc_vout(0, ohm, 0.0);
    peak_v    = vout_v;
    outside_s = 0.0;
    repeat (int'(STARTUP_RUN_S / STEP_S)) begin
      step();
      if (vout_v > peak_v) peak_v = vout_v;
      if (!(abs_real(vout_v - final_v) <= SETTLE_BAND * final_v)) outside_s = run_time_s();
    end
    end_run(name);

    $display("%s: within %.0f %% of %.6f V from %.3f us, peak %.6f V",
             name, 100.0 * SETTLE_BAND, final_v, 1.0e6 * outside_s, peak_v);
    if (!(outside_s < STARTUP_LIMIT_S))
      fail($sformatf("%s: vout last outside %.0f %% of %.6f V at %.3f us, limit %.0f us",
                     name, 100.0 * SETTLE_BAND, final_v, 1.0e6 * outside_s, 1.0e6 * STARTUP_LIMIT_S));
    if (!(peak_v <= PEAK_LIMIT_V))
      fail($sformatf("%s: vout peaks at %.6f V, limit %.2f V", name, peak_v, PEAK_LIMIT_V));
  endtask

  // ---------------------------------------------------------------------------
  // (c) 1 to 20 mA load step
  // ---------------------------------------------------------------------------

  task automatic check_load_step();
    real final_v, before_v, low_v, worst_late_v;

    set_code(0);
    vdd_v = corner_vdd_v;
    dut.start_settled(dc_vout(0, STANDING_OHM, SINK_LOW_A) / STANDING_OHM + SINK_LOW_A);
    begin_run(STANDING_OHM, SINK_LOW_A);
    sink_to_a = SINK_HIGH_A;
    sink_at_s = STEP_AT_S;

    final_v      = dc_vout(0, STANDING_OHM, SINK_HIGH_A);
    before_v     = 0.0;
    low_v        = 1.0e9;
    worst_late_v = 0.0;
    repeat (int'(STEP_RUN_S / STEP_S)) begin
      step();
      if (run_steps == longint'(19.9e-6 / STEP_S)) before_v = vout_v;
      if (run_time_s() >= STEP_AT_S && vout_v < low_v) low_v = vout_v;
      if (run_time_s() >= STEP_AT_S + SETTLE_AFTER_S
          && !(abs_real(vout_v - final_v) <= worst_late_v))
        worst_late_v = abs_real(vout_v - final_v);
    end
    end_run("load step");

    $display("load step: undershoot %.3f mV, at most %.4f mV from %.6f V from %.0f us after the edge",
             1.0e3 * (before_v - low_v), 1.0e3 * worst_late_v, final_v, 1.0e6 * SETTLE_AFTER_S);
    if (!(before_v - low_v < UNDERSHOOT_LIMIT_V))
      fail($sformatf("load step: undershoot %.3f mV, limit %.0f mV",
                     1.0e3 * (before_v - low_v), 1.0e3 * UNDERSHOOT_LIMIT_V));
    if (!(worst_late_v <= SETTLE_BAND * final_v))
      fail($sformatf("load step: %.3f mV from %.6f V from %.0f us after the edge, limit %.0f %%",
                     1.0e3 * worst_late_v, final_v, 1.0e6 * SETTLE_AFTER_S, 100.0 * SETTLE_BAND));
  endtask

  // ---------------------------------------------------------------------------
  // Main
  // ---------------------------------------------------------------------------

  initial begin
    if (!$value$plusargs("params=%s", params_path))
      $fatal(1, "tb_pudl: +params=FILE is missing");
    if (!$value$plusargs("vdd=%f", corner_vdd_v)) corner_vdd_v = 2.5;
    dut.load_parameters(params_path);

    // the model starts off with vout at 0, so start-up runs first
    check_startup(STANDING_OHM);
    check_startup(60.0);
    check_codes();
    check_load_step();

    $display("testbench_failures = %0d", failures);
    $finish;
  end

endmodule
