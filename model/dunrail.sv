// Real-number model of the Dunrail regulator, with its parameters read from block simulations.

`timescale 1ns / 1ps

module dunrail (
  input  real  vin,
  input  real  iload,  // A, drawn from VOUT
  input  logic en,
  input  logic mode,
  output real  vout,
  output real  vx,
  output real  iin,    // A, drawn from VIN
  output real  bias    // 0 in low-power mode, 1 in fast mode
);
  // TIME STEP
  // 20 ps with forward Euler while the load moves. The fastest pole is A's, Cc / gm_cg, at 2.6 ns in fast
  // mode at ff_hot, and the local loop crosses over near 100 MHz (1.6 ns), so each spans 80 steps or more
  // and the load's 100 ns edge spans 5,000. At tt the fast-mode undershoot moved by 0.03 % between 10 and
  // 50 ps.
  // Once the load has held still for QUIET, the model takes 5 ns steps of linearly implicit Euler instead,
  // which damp the local loop's poles rather than follow them. On the model bench's parameters at tt (core
  // extracted), the 175 us of the mode change then take 35,000 steps instead of 8.8 million, and give an
  // excursion of 13.05 mV against 13.09 mV with 20 ps steps throughout.
  localparam real STEP = 20e-12;
  localparam real COARSE = 5e-9;
  localparam real QUIET = 1e-6;

  // PARAMETER FILE
  // Lines of "name value". Every name that the model asks for must be there, or the run stops.
  string names[$];
  real values[$];
  integer hint = 0;
  string line_name;
  real line_value;
  integer file, code;

  task load(input string path);
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open parameter file %s", path);
    while (!$feof(file)) begin
      code = $fscanf(file, "%s %f\n", line_name, line_value);
      if (code != 2) $fatal(1, "unreadable line in %s after %0d parameters", path, names.size());
      names.push_back(line_name);
      values.push_back(line_value);
    end
    $fclose(file);
  endtask

  // The search starts where the last one ended, because the table is read in the file's order.
  function real parameter_value(input string name);
    integer count, index;
    count = names.size();
    for (integer k = 0; k < count; k++) begin
      index = (hint + k) % count;
      if (names[index] == name) begin
        hint = index + 1;
        return values[index];
      end
    end
    $fatal(1, "missing parameter %s", name);
    return 0.0;
  endfunction

  // BIAS, LOW-POWER AND FAST
  real tail[2];           // first-stage tail current
  real cg[2];             // M10 and M11, four times ICG
  real offset[2];         // net current into X at balance, X at x_hold
  real gm[2];             // pair transconductance, into X
  real gx[2];             // conductance at X
  real cx_stage[2];       // capacitance of the stage at X
  real tau_a[2];          // Cc / gm_cg, the time constant of A
  real tau_pair[2];       // lag of the pair's current at X, mirrors and input RC
  real bleed[2];          // sink on VOUT
  real core[2];           // supply current of bias and first stage

  // RAMP OF THE BIAS AFTER A MODE EDGE, TIMES OF 10, 50 AND 90 %
  real rise[3];
  real fall[3];

  // PATHS OF ICG AFTER A RISING MODE EDGE
  // Change of each path's current from its low-power level, against the time from the edge: M12, the p11
  // line and M11 into X (with M6), and RD10 and M10 out of A (with M8). Held past the last point.
  integer path_count;
  real path_time[], path_source[], path_sink[];

  // LOOP
  real vref, beta, g_divider, x_hold, x_floor, cc, c_load, c_gate, c_gd;

  // PASS DEVICE TABLE
  // Drain current of MP on a grid of Vsg and Vsd, interpolated in both.
  real vsg_step, vsd_step;
  integer vsg_count, vsd_count;
  real drain_table[];

  real va;                // A, M9's source, from its balanced level
  real lagging;           // the pair's difference current as it reaches X and A

  // Values at the present bias level
  real level = -1;
  real itail, icg, istage, gm1, gx1, i9_balance, overdrive, ibleed, icore, k11, k12, k21, k22, pair_share;
  real source_x;          // M11 into X with the stage's offset
  real sink_a;            // M10 out of A
  real tau_a_now, tau_pair_now;
  real mode_edge_time;
  real bias_start;
  logic mode_now;
  logic running = 0;
  logic ramping = 0;
  logic following = 0;    // M10 and M11 follow the measured paths

  // Mode edge: the bias moves from where it stands along the measured ramp. A rise from settled low-power
  // mode also takes the two paths of ICG from their tables; any other edge moves M10 and M11 together.
  always @(mode) if (running && mode !== mode_now) begin
    mode_now = mode;
    mode_edge_time = $realtime * 1e-9;
    bias_start = bias;
    ramping = 1;
    following = mode_now && bias_start == 0.0;
  end

  function automatic real mix(input real low_power, input real fast, input real level);
    return low_power + (fast - low_power) * level;
  endfunction

  function real pass_current(input real vsg, input real vsd);
    real u, w, fu, fw;
    integer i, j;
    if (vsg <= 0.0 || vsd <= 0.0) return 0.0;
    u = vsg / vsg_step;
    w = vsd / vsd_step;
    i = $rtoi(u);
    j = $rtoi(w);
    if (i > vsg_count - 2) i = vsg_count - 2;
    if (j > vsd_count - 2) j = vsd_count - 2;
    fu = u - i;
    fw = w - j;
    return (1 - fu) * (1 - fw) * drain_table[j * vsg_count + i] + fu * (1 - fw) * drain_table[j * vsg_count + i + 1]
         + (1 - fu) * fw * drain_table[(j + 1) * vsg_count + i] + fu * fw * drain_table[(j + 1) * vsg_count + i + 1];
  endfunction

  // Share of the ramp done at ELAPSED after the edge, through the measured points
  function real ramp(input real elapsed, input real t10, input real t50, input real t90);
    real end_time;
    end_time = t90 + (t90 - t50) / 4;
    if (elapsed <= 0) return 0;
    if (elapsed < t10) return 0.1 * elapsed / t10;
    if (elapsed < t50) return 0.1 + 0.4 * (elapsed - t10) / (t50 - t10);
    if (elapsed < t90) return 0.5 + 0.4 * (elapsed - t50) / (t90 - t50);
    if (elapsed < end_time) return 0.9 + 0.1 * (elapsed - t90) / (end_time - t90);
    return 1;
  endfunction

  // FIRST STAGE
  // X at DC for a given VOUT: the stage's net current, pair plus offset, flows into gx
  function automatic real x_at_dc(input real out);
    real x;
    x = x_hold + (itail * $tanh(gm1 * (beta * out - vref) / itail) + source_x - sink_a) / gx1;
    if (x < x_floor) x = x_floor;
    if (x > vin) x = vin;
    return x;
  endfunction

  // DC OPERATING POINT
  // VOUT where the current that MP gives at the stage's X meets the load, bleed and divider.
  task automatic settle_dc;
    real low, high, middle, net;
    low = 0.0;
    high = vin;
    repeat (60) begin
      middle = (low + high) / 2;
      net = pass_current(vin - x_at_dc(middle), vin - middle) - iload - ibleed - g_divider * middle;
      if (net > 0) low = middle;
      else high = middle;
    end
    vout = (low + high) / 2;
    vx = x_at_dc(vout);
    va = 0;
    lagging = itail * $tanh(gm1 * (beta * vout - vref) / itail);
  endtask

  // PARAMETERS
  initial begin
    string path;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "no +params=FILE");
    load(path);
    foreach (tail[m]) begin
      string name;
      name = m ? "fast" : "lp";
      tail[m] = parameter_value({"tail_", name});
      cg[m] = parameter_value({"cg_", name});
      offset[m] = parameter_value({"offset_", name});
      gm[m] = parameter_value({"gm1_", name});
      gx[m] = parameter_value({"gx_", name});
      cx_stage[m] = parameter_value({"cx_", name});
      tau_a[m] = parameter_value({"tau_a_", name});
      tau_pair[m] = parameter_value({"tau_pair_", name});
      bleed[m] = parameter_value({"bleed_", name});
      core[m] = parameter_value({"core_", name});
    end
    rise[0] = parameter_value("ramp_rise_10");
    rise[1] = parameter_value("ramp_rise_50");
    rise[2] = parameter_value("ramp_rise_90");
    fall[0] = parameter_value("ramp_fall_10");
    fall[1] = parameter_value("ramp_fall_50");
    fall[2] = parameter_value("ramp_fall_90");
    vref = parameter_value("vref");
    beta = parameter_value("beta");
    g_divider = 1.0 / parameter_value("r_divider");
    x_hold = parameter_value("x_hold");
    x_floor = parameter_value("x_floor");
    cc = parameter_value("cc");
    c_load = parameter_value("c_load");
    c_gate = parameter_value("c_gate");
    c_gd = parameter_value("c_gd");
    vsg_step = parameter_value("pass_vsg_step");
    vsd_step = parameter_value("pass_vsd_step");
    vsg_count = $rtoi(parameter_value("pass_vsg_count"));
    vsd_count = $rtoi(parameter_value("pass_vsd_count"));
    drain_table = new[vsg_count * vsd_count];
    for (integer j = 0; j < vsd_count; j++)
      for (integer i = 0; i < vsg_count; i++)
        drain_table[j * vsg_count + i] = parameter_value($sformatf("pass_id_%0d_%0d", j, i));
    path_count = $rtoi(parameter_value("path_count"));
    if (path_count < 2) $fatal(1, "path tables need two points or more, not %0d", path_count);
    path_time = new[path_count];
    path_source = new[path_count];
    path_sink = new[path_count];
    for (integer k = 0; k < path_count; k++) begin
      path_time[k] = parameter_value($sformatf("path_time_%0d", k));
      path_source[k] = parameter_value($sformatf("path_source_%0d", k));
      path_sink[k] = parameter_value($sformatf("path_sink_%0d", k));
      if (k > 0 && path_time[k] <= path_time[k - 1]) $fatal(1, "path_time_%0d does not increase", k);
    end

    // Start settled in the mode that MODE selects, as the bias does when EN rises. The bench sets its
    // inputs at time 0, so they are read a step later.
    #(STEP * 1e9);
    mode_now = mode;
    bias = mode ? 1.0 : 0.0;
    bias_start = bias;
    mode_edge_time = -1.0;
    set_level(bias);
    settle_dc;
    running = 1;
  end

  // BIAS LEVEL
  // Everything that moves with the mode is worked out again only when the bias level moves.

  task set_level(input real new_level);
    real cxg, det;
    level = new_level;
    itail = mix(tail[0], tail[1], level);
    icg = mix(cg[0], cg[1], level);
    istage = icg + mix(offset[0], offset[1], level);
    gm1 = mix(gm[0], gm[1], level);
    gx1 = mix(gx[0], gx[1], level);
    ibleed = mix(bleed[0], bleed[1], level);
    icore = mix(core[0], core[1], level);
    tau_pair_now = mix(tau_pair[0], tau_pair[1], level);
    pair_share = STEP / tau_pair_now;
    tau_a_now = mix(tau_a[0], tau_a[1], level);
    source_x = istage;
    sink_a = icg;
    balance_m9;

    // X and VOUT, coupled by Cgd of MP: the inverse of their capacitance matrix, times the step
    cxg = mix(cx_stage[0], cx_stage[1], level) + c_gate - c_gd;
    det = (cxg + c_gd) * (c_load + c_gd) - c_gd * c_gd;
    k11 = (c_load + c_gd) / det * STEP;
    k12 = c_gd / det * STEP;
    k21 = c_gd / det * STEP;
    k22 = (cxg + c_gd) / det * STEP;
  endtask

  // M9, square law about its balanced current: gm_cg = cc / tau_a, so it is cut off once A rises by its
  // overdrive, 2 i9 / gm_cg. A's own capacitance is lumped into tau_a, so A follows VOUT through Cc above
  // 1 / tau_a and the local loop's zero sits there.
  task balance_m9;
    i9_balance = sink_a + itail / 2;
    overdrive = 2 * i9_balance * tau_a_now / cc;
  endtask

  // M10 and M11 from the path tables, ELAPSED after the edge. The tables hold the change of M6 and M8 as
  // well, which the pair's own terms already carry, so the tail's change is taken off both.
  integer path_index = 0;
  task follow(input real elapsed);
    real share, tail_change, source, sink;
    if (path_index > 0 && path_time[path_index] > elapsed) path_index = 0;
    while (path_index < path_count - 2 && path_time[path_index + 1] < elapsed) path_index++;
    share = (elapsed - path_time[path_index]) / (path_time[path_index + 1] - path_time[path_index]);
    if (share < 0) share = 0;
    if (share > 1) share = 1;
    source = path_source[path_index] + (path_source[path_index + 1] - path_source[path_index]) * share;
    sink = path_sink[path_index] + (path_sink[path_index + 1] - path_sink[path_index]) * share;
    tail_change = (itail - tail[0]) / 2;
    source_x = cg[0] + offset[0] + source - tail_change;
    sink_a = cg[0] + sink - tail_change;
    balance_m9;
  endtask

  // CURRENTS INTO X, VOUT AND A'S SIDE OF CC
  // M11, M6, M9 and the stage's conductance into X; MP, load, bleed, divider and Cc into VOUT
  real load_used;         // the load over the step being taken
  task automatic currents(input real x, input real out, input real a, input real lag,
                          output real into_x, output real into_out, output real into_a, output real pass);
    real i8, i9, drop;
    i8 = (itail - lag) / 2;
    drop = 1 - a / overdrive;
    i9 = drop > 0 ? i9_balance * drop * drop : 0.0;
    into_x = source_x + (itail + lag) / 2 - i9 - gx1 * (x - x_hold);
    into_a = i9 - sink_a - i8;
    pass = pass_current(vin - x, vin - out);
    into_out = pass - load_used - ibleed - g_divider * out + into_a;
  endtask

  // COARSE STEP
  // Linearly implicit Euler on X, VOUT, A and the pair's lag: (1 - h J) d = h f, with J by differences.
  // J and its factors are kept for AGE steps of one length, because they move slowly while the load holds
  // still.
  localparam integer AGE = 10;
  real state[0:3], slope[0:3], base[0:3], factors[0:15], delta[0:3];
  real perturbation[0:3] = '{1e-6, 1e-6, 1e-6, 1e-12};
  integer order[0:3];
  integer age = AGE;
  real factored_step = 0;
  logic pinned = 0;

  task slopes;
    real into_x, into_out, into_a, pass;
    currents(state[0], state[1], state[2], state[3], into_x, into_out, into_a, pass);
    slope[0] = (k11 * into_x + k12 * into_out) / STEP;
    slope[1] = (k21 * into_x + k22 * into_out) / STEP;
    slope[2] = slope[1] + into_a / cc;
    slope[3] = (itail * $tanh(gm1 * (beta * state[1] - vref) / itail) - state[3]) / tau_pair_now;
  endtask

  // 1 - h J at the present state, in place as LU with partial pivoting. X held at its floor or at VIN
  // takes no part in the step, or its clamped motion would move VOUT.
  task factor(input real h);
    real saved, pivot, swap;
    integer best, held;
    for (integer j = 0; j < 4; j++) begin
      saved = state[j];
      state[j] = saved + perturbation[j];
      slopes;
      for (integer i = 0; i < 4; i++)
        factors[i * 4 + j] = (i == j ? 1.0 : 0.0) - h * (slope[i] - base[i]) / perturbation[j];
      state[j] = saved;
    end
    if (pinned)
      for (integer j = 0; j < 4; j++) factors[j] = j == 0 ? 1.0 : 0.0;
    for (integer i = 0; i < 4; i++) order[i] = i;
    for (integer c = 0; c < 4; c++) begin
      best = c;
      for (integer r = c + 1; r < 4; r++)
        if ($abs(factors[r * 4 + c]) > $abs(factors[best * 4 + c])) best = r;
      if (best != c) begin
        for (integer j = 0; j < 4; j++) begin
          swap = factors[c * 4 + j];
          factors[c * 4 + j] = factors[best * 4 + j];
          factors[best * 4 + j] = swap;
        end
        held = order[c];
        order[c] = order[best];
        order[best] = held;
      end
      pivot = factors[c * 4 + c];
      for (integer r = c + 1; r < 4; r++) begin
        factors[r * 4 + c] /= pivot;
        for (integer j = c + 1; j < 4; j++) factors[r * 4 + j] -= factors[r * 4 + c] * factors[c * 4 + j];
      end
    end
  endtask

  task coarse_step(input real h);
    logic was_pinned;
    state[0] = vx;
    state[1] = vout;
    state[2] = va;
    state[3] = lagging;
    slopes;
    for (integer i = 0; i < 4; i++) base[i] = slope[i];
    was_pinned = pinned;
    pinned = (vx <= x_floor && base[0] < 0) || (vx >= vin && base[0] > 0);
    if (age >= AGE || pinned != was_pinned || h != factored_step) begin
      factor(h);
      factored_step = h;
      age = 0;
    end
    age++;

    for (integer i = 0; i < 4; i++) delta[i] = h * base[order[i]];
    if (pinned)
      for (integer i = 0; i < 4; i++) if (order[i] == 0) delta[i] = 0;
    for (integer r = 1; r < 4; r++)
      for (integer j = 0; j < r; j++) delta[r] -= factors[r * 4 + j] * delta[j];
    for (integer r = 3; r >= 0; r--) begin
      for (integer j = r + 1; j < 4; j++) delta[r] -= factors[r * 4 + j] * delta[j];
      delta[r] /= factors[r * 4 + r];
    end

    vx = vx + delta[0];
    vout = vout + delta[1];
    va = va + delta[2];
    lagging = lagging + delta[3];
  endtask

  // TRANSIENT
  // A coarse interval ends early when the load moves, and is integrated over the time that has passed
  // with the load that held during it. The 20 ps step then takes over from that instant.
  real now, difference, ix, iout, ia, ipass, dvout;
  real step_size = STEP;
  real last_step = 0;
  real load_seen = 0;
  real load_moved = 0;

  always begin
    if (step_size > STEP) begin
      fork : coarse_wait
        begin #(step_size * 1e9); disable coarse_wait; end
        begin @(iload); disable coarse_wait; end
      join
    end else #(STEP * 1e9);
    if (running) advance;
  end

  task advance;
    real elapsed;
    now = $realtime * 1e-9;
    elapsed = now - last_step;
    last_step = now;

    if (ramping) begin
      bias = mode_now ? bias_start + (1 - bias_start) * ramp(now - mode_edge_time, rise[0], rise[1], rise[2])
                      : bias_start * (1 - ramp(now - mode_edge_time, fall[0], fall[1], fall[2]));
      ramping = bias != (mode_now ? 1.0 : 0.0);
      set_level(bias);
    end
    if (following) begin
      follow(now - mode_edge_time);
      following = now - mode_edge_time < path_time[path_count - 1];
    end

    if (!en) begin
      // Bias off, X pulled to VIN, VOUT left to the divider and the load
      step_size = STEP;
      load_used = iload;
      vx = vin;
      va = 0;
      vout = vout - (iload + g_divider * vout) / c_load * STEP;
      if (vout < 0) vout = 0;
      iin = 0;
    end else if (step_size > STEP) begin
      load_used = load_seen;
      coarse_step(elapsed);
      if (vx < x_floor) vx = x_floor;
      if (vx > vin) vx = vin;
      iin = pass_current(vin - vx, vin - vout) + icore;
      if (iload != load_seen) begin
        load_seen = iload;
        load_moved = now;
        step_size = STEP;
      end
    end else begin
      if (iload != load_seen) begin
        load_seen = iload;
        load_moved = now;
      end
      load_used = iload;

      // Pair: M6 sources (itail + difference) / 2 into X, M8 sinks (itail - difference) / 2 from A
      difference = itail * $tanh(gm1 * (beta * vout - vref) / itail);
      lagging = lagging + (difference - lagging) * pair_share;
      currents(vx, vout, va, lagging, ix, iout, ia, ipass);

      // A moves with VOUT through Cc, less what M9 does not balance
      dvout = k21 * ix + k22 * iout;
      vx = vx + k11 * ix + k12 * iout;
      vout = vout + dvout;
      va = va + dvout + ia / cc * STEP;
      if (vx < x_floor) vx = x_floor;
      if (vx > vin) vx = vin;
      iin = ipass + icore;
      if (now - load_moved >= QUIET) begin
        step_size = COARSE;
        age = AGE;        // fresh factors for the coarse step
      end
    end
  endtask
endmodule

// BENCH
// One run of the model: a load step and a mode edge, both optional, with the figures that the sign-off
// compares. Times in seconds and currents in amperes, all from plusargs.
module dunrail_bench;
  real vin, iload;
  logic en, mode;
  real vout, vx, iin, bias;

  real load_low, load_high, step_at, load_edge, width, mode_at, stop;
  integer mode_start;

  dunrail dut (.vin(vin), .iload(iload), .en(en), .mode(mode), .vout(vout), .vx(vx), .iin(iin), .bias(bias));

  function automatic real plusarg(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "no +%s", name);
    return value;
  endfunction

  real vout_start, vout_step, lowest, highest_excursion, vout_mode, iin_start, now, after_step;
  real vx_last, x_rate_up;

  initial begin
    vin = plusarg("vin");
    load_low = plusarg("load_low");
    load_high = plusarg("load_high");
    step_at = plusarg("step_at");
    load_edge = plusarg("edge");
    width = plusarg("width");
    mode_start = $rtoi(plusarg("mode"));
    mode_at = plusarg("mode_at");
    stop = plusarg("stop");
    en = 1;
    mode = mode_start;
    iload = load_low;
    #1;
    vout_start = vout;
    iin_start = iin;
    vout_step = vout;
    vout_mode = vout;
    lowest = vout;
    highest_excursion = 0;
    vx_last = vx;
    x_rate_up = 0;
  end

  // STIMULUS AND FIGURES
  // Sampled every nanosecond; the undershoot is taken from VOUT at the start of the load_edge.
  always #1 begin
    now = $realtime * 1e-9;
    after_step = now - step_at;
    if (after_step < 0) iload = load_low;
    else if (after_step < load_edge) iload = load_low + (load_high - load_low) * after_step / load_edge;
    else if (after_step < width) iload = load_high;
    else if (after_step < width + load_edge) iload = load_high - (load_high - load_low) * (after_step - width) / load_edge;
    else iload = load_low;
    if (after_step < 0) vout_step = vout;
    else if (after_step < width && vout < lowest) lowest = vout;

    if (mode_at >= 0 && now >= mode_at && mode == mode_start) begin
      mode = !mode_start;
      vout_mode = vout;
    end
    if (mode_at >= 0 && now >= mode_at && $abs(vout - vout_mode) > highest_excursion)
      highest_excursion = $abs(vout - vout_mode);

    if (now > 1.5e-9 && (vx - vx_last) * 1e3 > x_rate_up) x_rate_up = (vx - vx_last) * 1e3;
    vx_last = vx;

    if (now >= stop) begin
      $display("model_vout_start = %.6g", vout_start);
      $display("model_iin_start_ua = %.6g", iin_start * 1e6);
      $display("model_vout_end = %.6g", vout);
      $display("model_undershoot_mv = %.6g", step_at < stop ? (vout_step - lowest) * 1e3 : 0.0);
      $display("model_mode_dv_mv = %.6g", highest_excursion * 1e3);
      $display("model_x_rise_v_per_us = %.6g", x_rate_up);
      $finish;
    end
  end
endmodule
