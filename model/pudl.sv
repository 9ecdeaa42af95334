// =============================================================================
// pudl.sv  Real-number model of the PUDL regulator
// =============================================================================

`timescale 1ns / 1ps

// The fastest pole is near 2*pi*50 MHz, so w*dt stays below 0.04 at 0.1 ns,
// and every lag is updated by 1 - exp(-w*dt), which cannot overshoot.
module pudl_model #(parameter real STEP_S = 1.0e-10) (
  input  logic clk,
  input  real  vdd,
  input  real  iload,
  input  logic trim0, trim1, trim2, trim3,
  output real  vout,
  output real  idd
);

  localparam real PI          = 3.14159265358979;
  localparam real TRIM_LOAD_A = 10.0e-3;

  // ---------------------------------------------------------------------------
  // Parameters, named as in the parameter file
  // ---------------------------------------------------------------------------

  real v0_v, code_step_v, rout_ohm, rdiv_ohm, cload_f;
  real load0_a, load1_a, load2_a, load3_a;
  real fc0_hz, fc1_hz, fc2_hz, fc3_hz;
  real pm0_deg, pm1_deg, pm2_deg, pm3_deg;
  real fz0_hz, fz1_hz, fz2_hz, fz3_hz;
  real buffer_floor_a, buffer_share, cgate_f;
  real tail_floor_a, tail_share, cm_f;
  real iq0_a, kq;
  real von_v, tbias_s, softstart_v_per_s;
  real edge_rise_rate_v_per_s, edge_rise_gain_a_s_per_v;
  real edge_fall_rate_v_per_s, edge_fall_gain_a_s_per_v, edge_fall_cap_a;
  real edge_push_cap0_a, edge_push_share, edge_window_low_v, edge_window_high_v;

  bit  loaded = 1'b0;

  // ---------------------------------------------------------------------------
  // State
  // ---------------------------------------------------------------------------

  bit  running     = 1'b0;
  bit  ramp_done   = 1'b0;
  real bias_time_s = 0.0;
  real time_s      = 0.0;
  real vout_v      = 0.0;
  real v_target_v  = 0.0;
  real error_v     = 0.0;
  real i_cmd_a     = 0.0;
  real i_pass_a    = 0.0;
  real i_edge_a    = 0.0;
  real idd_a       = 0.0;
  bit  reported    = 1'b0;

  // loop figures at the present load, kept for inspection
  real w_c_rad_s, w_z_rad_s, w_2_rad_s, gain_a_per_v;
  real sr_ea_v_per_s, sr_buf_v_per_s;

  // the ports are written with the state, so that a value set by
  // start_settled is seen before the next clock
  task automatic drive_ports();
    vout = vout_v;
    idd  = idd_a;
  endtask

  // ---------------------------------------------------------------------------
  // Helpers
  // ---------------------------------------------------------------------------

  function automatic bit is_finite(input real x);
    return (x == x) && ((x - x) == 0.0);
  endfunction

  function automatic real clamp(input real x, input real low, input real high);
    return (x < low) ? low : ((x > high) ? high : x);
  endfunction

  function automatic int trim_code();
    logic signed [3:0] code;
    code = {trim3, trim2, trim1, trim0};
    return int'(code);
  endfunction

  function automatic real set_point_v();
    return v0_v + code_step_v * real'(trim_code());
  endfunction

  // linear in log(load), held at the end values outside the measured loads
  function automatic real at_load(input real i_a,
                                  input real y0, input real y1, input real y2, input real y3);
    real x, x0, x1, x2, x3;
    x  = $ln((i_a > load0_a) ? i_a : load0_a);
    x0 = $ln(load0_a);
    x1 = $ln(load1_a);
    x2 = $ln(load2_a);
    x3 = $ln(load3_a);
    if (x <= x0) return y0;
    if (x <= x1) return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
    if (x <= x2) return y1 + (y2 - y1) * (x - x1) / (x2 - x1);
    if (x <= x3) return y2 + (y3 - y2) * (x - x2) / (x3 - x2);
    return y3;
  endfunction

  // crossover, zero, second pole and gain of the loop at this pass current
  task automatic loop_at(input real i_a);
    real fc_hz, pm_deg, fz_hz, pole_angle_rad;
    // Crossover and zero follow the pass and amplifier currents as powers of
    // the load (fc near I^0.65 at tt), so they are interpolated as straight
    // lines on log-log axes. Linear in log(load) put the crossover 30 % high
    // between 1 and 10 mA, where the step's dip forms.
    fc_hz  = $exp(at_load(i_a, $ln(fc0_hz), $ln(fc1_hz), $ln(fc2_hz), $ln(fc3_hz)));
    pm_deg = at_load(i_a, pm0_deg, pm1_deg, pm2_deg, pm3_deg);
    fz_hz  = $exp(at_load(i_a, $ln(fz0_hz), $ln(fz1_hz), $ln(fz2_hz), $ln(fz3_hz)));

    w_c_rad_s = 2.0 * PI * fc_hz;
    w_z_rad_s = 2.0 * PI * fz_hz;

    // The zero alone gives a margin of atan(w_c/w_z); a second pole takes off
    // what is left above the measured margin. Where the zero alone already
    // falls short there is no pole, and the model's margin is below the run's.
    pole_angle_rad = $atan(w_c_rad_s / w_z_rad_s) - pm_deg * PI / 180.0;
    w_2_rad_s = (pole_angle_rad > 0.0) ? w_c_rad_s / $tan(pole_angle_rad) : 0.0;

    gain_a_per_v = w_c_rad_s * cload_f
                 * $sqrt(1.0 + ((w_2_rad_s > 0.0) ? (w_c_rad_s / w_2_rad_s) ** 2 : 0.0))
                 / $sqrt(1.0 + (w_z_rad_s / w_c_rad_s) ** 2);

    sr_ea_v_per_s  = (tail_floor_a + tail_share * i_a) / cm_f;
    sr_buf_v_per_s = (buffer_floor_a + buffer_share * i_a) / cgate_f;
  endtask

  // ---------------------------------------------------------------------------
  // Parameter file
  // ---------------------------------------------------------------------------

  function automatic bit is_space(input byte c);
    return c == " " || c == "\t" || c == "\n" || c == "\r";
  endfunction

  // decimal number with optional sign, fraction and exponent, nothing else
  function automatic bit is_number(input string s);
    int i, n, digits;
    n = s.len();
    i = 0;
    digits = 0;
    if (i < n && (s[i] == "+" || s[i] == "-")) i++;
    while (i < n && s[i] >= "0" && s[i] <= "9") begin i++; digits++; end
    if (i < n && s[i] == ".") begin
      i++;
      while (i < n && s[i] >= "0" && s[i] <= "9") begin i++; digits++; end
    end
    if (digits == 0) return 1'b0;
    if (i < n && (s[i] == "e" || s[i] == "E")) begin
      i++;
      if (i < n && (s[i] == "+" || s[i] == "-")) i++;
      digits = 0;
      while (i < n && s[i] >= "0" && s[i] <= "9") begin i++; digits++; end
      if (digits == 0) return 1'b0;
    end
    return i == n;
  endfunction

  task automatic load_parameters(input string path);
    int    fd, line_no, count, i, start;
    string line, name, value_text;
    string tokens[$];
    real   value;
    real   given[string];
    string names[$];

    names = '{"v0_v", "code_step_v", "rout_ohm", "rdiv_ohm", "cload_f",
              "load0_a", "load1_a", "load2_a", "load3_a",
              "fc0_hz", "fc1_hz", "fc2_hz", "fc3_hz",
              "pm0_deg", "pm1_deg", "pm2_deg", "pm3_deg",
              "fz0_hz", "fz1_hz", "fz2_hz", "fz3_hz",
              "buffer_floor_a", "buffer_share", "cgate_f",
              "tail_floor_a", "tail_share", "cm_f",
              "iq0_a", "kq", "von_v", "tbias_s", "softstart_v_per_s",
              "edge_rise_rate_v_per_s", "edge_rise_gain_a_s_per_v",
              "edge_fall_rate_v_per_s", "edge_fall_gain_a_s_per_v", "edge_fall_cap_a",
              "edge_push_cap0_a", "edge_push_share", "edge_window_low_v", "edge_window_high_v"};

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "pudl_model: cannot open parameter file '%s'", path);

    line_no = 0;
    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0) break;
      line_no++;

      // comment off, then split on white space
      for (i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          line = line.substr(0, i - 1);
          break;
        end
      tokens.delete();
      i = 0;
      while (i < line.len()) begin
        while (i < line.len() && is_space(line[i])) i++;
        start = i;
        while (i < line.len() && !is_space(line[i])) i++;
        if (i > start) tokens.push_back(line.substr(start, i - 1));
      end
      if (tokens.size() == 0) continue;

      if (tokens.size() != 2)
        $fatal(1, "pudl_model: %s line %0d: expected 'name value', found %0d fields",
               path, line_no, tokens.size());
      name       = tokens[0];
      value_text = tokens[1];

      count = 0;
      foreach (names[k]) if (names[k] == name) count++;
      if (count == 0)
        $fatal(1, "pudl_model: %s line %0d: unknown parameter '%s'", path, line_no, name);
      if (given.exists(name))
        $fatal(1, "pudl_model: %s line %0d: parameter '%s' given twice", path, line_no, name);
      if (!is_number(value_text))
        $fatal(1, "pudl_model: %s line %0d: value '%s' of '%s' is not a number",
               path, line_no, value_text, name);
      value = value_text.atoreal();
      if (!is_finite(value))
        $fatal(1, "pudl_model: %s line %0d: value '%s' of '%s' is not finite",
               path, line_no, value_text, name);

      // rout_ohm, kq and the edge path's threshold rates may be zero, a load
      // share may be of either sign (it
      // is checked with its floor below), every other figure must be positive
      if (name == "rout_ohm" || name == "kq" ||
          name == "edge_rise_rate_v_per_s" || name == "edge_fall_rate_v_per_s") begin
        if (value < 0.0)
          $fatal(1, "pudl_model: %s line %0d: '%s' is %g, must be zero or positive",
                 path, line_no, name, value);
      end else if (name != "buffer_share" && name != "tail_share" && value <= 0.0)
        $fatal(1, "pudl_model: %s line %0d: '%s' is %g, must be positive",
               path, line_no, name, value);

      given[name] = value;
    end
    $fclose(fd);

    foreach (names[k])
      if (!given.exists(names[k]))
        $fatal(1, "pudl_model: %s: parameter '%s' missing", path, names[k]);

    v0_v              = given["v0_v"];
    code_step_v       = given["code_step_v"];
    rout_ohm          = given["rout_ohm"];
    rdiv_ohm          = given["rdiv_ohm"];
    cload_f           = given["cload_f"];
    load0_a           = given["load0_a"];
    load1_a           = given["load1_a"];
    load2_a           = given["load2_a"];
    load3_a           = given["load3_a"];
    fc0_hz            = given["fc0_hz"];
    fc1_hz            = given["fc1_hz"];
    fc2_hz            = given["fc2_hz"];
    fc3_hz            = given["fc3_hz"];
    pm0_deg           = given["pm0_deg"];
    pm1_deg           = given["pm1_deg"];
    pm2_deg           = given["pm2_deg"];
    pm3_deg           = given["pm3_deg"];
    fz0_hz            = given["fz0_hz"];
    fz1_hz            = given["fz1_hz"];
    fz2_hz            = given["fz2_hz"];
    fz3_hz            = given["fz3_hz"];
    buffer_floor_a    = given["buffer_floor_a"];
    buffer_share      = given["buffer_share"];
    cgate_f           = given["cgate_f"];
    tail_floor_a      = given["tail_floor_a"];
    tail_share        = given["tail_share"];
    cm_f              = given["cm_f"];
    iq0_a             = given["iq0_a"];
    kq                = given["kq"];
    von_v             = given["von_v"];
    tbias_s           = given["tbias_s"];
    softstart_v_per_s = given["softstart_v_per_s"];
    edge_rise_rate_v_per_s   = given["edge_rise_rate_v_per_s"];
    edge_rise_gain_a_s_per_v = given["edge_rise_gain_a_s_per_v"];
    edge_fall_rate_v_per_s   = given["edge_fall_rate_v_per_s"];
    edge_fall_gain_a_s_per_v = given["edge_fall_gain_a_s_per_v"];
    edge_fall_cap_a          = given["edge_fall_cap_a"];
    edge_push_cap0_a         = given["edge_push_cap0_a"];
    edge_push_share          = given["edge_push_share"];
    edge_window_low_v        = given["edge_window_low_v"];
    edge_window_high_v       = given["edge_window_high_v"];

    if (!(load0_a < load1_a && load1_a < load2_a && load2_a < load3_a))
      $fatal(1, "pudl_model: %s: load0_a to load3_a must rise", path);
    if (buffer_floor_a + buffer_share * load3_a <= 0.0)
      $fatal(1, "pudl_model: %s: buffer_floor_a + buffer_share * load3_a must be positive", path);
    if (tail_floor_a + tail_share * load3_a <= 0.0)
      $fatal(1, "pudl_model: %s: tail_floor_a + tail_share * load3_a must be positive", path);

    loaded = 1'b1;
  endtask

  // ---------------------------------------------------------------------------
  // Regulating at a steady load
  // ---------------------------------------------------------------------------

  // vout = v_set - rout*(i_pass - 10 mA) with i_pass = iload + vout/rdiv
  task automatic start_settled(input real iload_a);
    if (!loaded) $fatal(1, "pudl_model: start_settled before load_parameters");
    vout_v      = (set_point_v() - rout_ohm * (iload_a - TRIM_LOAD_A)) / (1.0 + rout_ohm / rdiv_ohm);
    i_pass_a    = iload_a + vout_v / rdiv_ohm;
    i_cmd_a     = i_pass_a;
    v_target_v  = set_point_v();
    error_v     = 0.0;
    running     = 1'b1;
    ramp_done   = 1'b1;
    bias_time_s = tbias_s;
    idd_a       = i_pass_a + iq0_a - vout_v / rdiv_ohm + kq * (i_pass_a - vout_v / rdiv_ohm);
    drive_ports();
  endtask

  // ---------------------------------------------------------------------------
  // One step
  // ---------------------------------------------------------------------------

  always @(posedge clk) begin
    real v_set_v, e_v, de_v, slew_v_per_s, du_v, lag, rate_v_per_s;

    if (!loaded) $fatal(1, "pudl_model: clocked before load_parameters");
    time_s = time_s + STEP_S;
    v_set_v = set_point_v();

    // supply and bias
    if (vdd < von_v) begin
      running     = 1'b0;
      ramp_done   = 1'b0;
      bias_time_s = 0.0;
    end else if (!running) begin
      bias_time_s = bias_time_s + STEP_S;
      if (bias_time_s >= tbias_s) begin
        running    = 1'b1;
        v_target_v = (vout_v < v_set_v) ? vout_v : v_set_v;
        ramp_done  = 1'b0;
        error_v    = v_target_v - rout_ohm * (0.0 - TRIM_LOAD_A) - vout_v;
      end
    end
    if (!running) begin
      i_cmd_a  = 0.0;
      i_pass_a = 0.0;
    end

    // output node, and its rate for the load-edge path
    rate_v_per_s = vout_v;
    vout_v = vout_v + STEP_S / cload_f * (i_pass_a - iload - vout_v / rdiv_ohm);
    if (vout_v > vdd) vout_v = vdd;
    if (vout_v < 0.0) vout_v = 0.0;
    rate_v_per_s = (vout_v - rate_v_per_s) / STEP_S;

    if (running) begin
      loop_at(i_pass_a);

      // soft start, then the set point itself, so a trim change is a step
      if (!ramp_done) begin
        v_target_v = v_target_v + softstart_v_per_s * STEP_S;
        if (v_target_v >= v_set_v) ramp_done = 1'b1;
      end
      if (ramp_done) v_target_v = v_set_v;

      // error, with the load regulation read about the 10 mA trim point
      e_v     = v_target_v - rout_ohm * (i_pass_a - TRIM_LOAD_A) - vout_v;
      de_v    = e_v - error_v;
      error_v = e_v;

      // Cm carries de to n1 at once, the amplifier's integrating part slews
      // n1 through Cm, and the buffer's pull-up limits how fast the gate
      // rises to turn the pass device off
      slew_v_per_s = clamp(w_z_rad_s * e_v, -sr_ea_v_per_s, sr_ea_v_per_s);
      du_v = de_v + slew_v_per_s * STEP_S;

      // The load-edge path pushes n1 up while vout rises faster than its
      // threshold, unless vout is below its window, up to a cap that follows
      // the load; it pulls n1 down while vout falls, unless vout is above its
      // window, up to a fixed cap. Its current moves n1 through Cm.
      i_edge_a = 0.0;
      if (rate_v_per_s > edge_rise_rate_v_per_s && e_v < edge_window_low_v)
        i_edge_a = -clamp(edge_rise_gain_a_s_per_v * (rate_v_per_s - edge_rise_rate_v_per_s), 0.0,
                          edge_push_cap0_a + edge_push_share * (i_pass_a - load0_a));
      if (-rate_v_per_s > edge_fall_rate_v_per_s && e_v > -edge_window_high_v)
        i_edge_a = clamp(edge_fall_gain_a_s_per_v * (-rate_v_per_s - edge_fall_rate_v_per_s), 0.0,
                         edge_fall_cap_a);
      du_v = du_v + i_edge_a / cm_f * STEP_S;
      if (du_v < -sr_buf_v_per_s * STEP_S) du_v = -sr_buf_v_per_s * STEP_S;

      // A pass device cannot sink, and with vout at the supply it carries no
      // more than the load takes, which also keeps the integrator from winding up.
      i_cmd_a = i_cmd_a + gain_a_per_v * du_v;
      if (i_cmd_a < 0.0) i_cmd_a = 0.0;
      if (vout_v >= vdd && i_cmd_a > iload + vout_v / rdiv_ohm)
        i_cmd_a = clamp(iload + vout_v / rdiv_ohm, 0.0, i_cmd_a);

      // second pole, exact first-order lag
      lag      = (w_2_rad_s > 0.0) ? 1.0 - $exp(-w_2_rad_s * STEP_S) : 1.0;
      i_pass_a = i_pass_a + (i_cmd_a - i_pass_a) * lag;

      // the divider current is in i_pass and in iq0, so it is taken out once
      idd_a = i_pass_a + iq0_a - vout_v / rdiv_ohm + kq * (i_pass_a - vout_v / rdiv_ohm);
    end else
      idd_a = 0.0;
    drive_ports();

    // no X on real: a non-finite output is passed on and reported once
    if (!reported && !(is_finite(vout_v) && is_finite(idd_a))) begin
      $display("pudl_model: non-finite output at %g s: vout %g V, idd %g A", time_s, vout_v, idd_a);
      reported = 1'b1;
    end
  end

endmodule
